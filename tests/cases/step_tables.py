# ------------------------------------------------------------------------
# step_tables.py: four step-setting data tables from one
# ------------------------------------------------------------------------

import argparse
import json
import sys
from pathlib import Path

# unit share of each deskew step setting, 0 finest
SHARES = (0.41, 0.59, 0.77, 1.0)
MID    = 32
CODES  = 64


def spread(table):
    """The coarsest setting's table scaled about code 32 into each setting's."""
    if not isinstance(table, list) or len(table) != CODES or not all(isinstance(value, (int, float)) for value in table):
        raise ValueError(f"a data table must hold {CODES} numbers")
    middle = table[MID]
    return [[round(middle + share * (value - middle), 4) for value in table] for share in SHARES]


def convert(found):
    for key in ("data_rise_ps", "data_fall_ps"):
        if key not in found:
            raise ValueError(f"no {key}")
        found[key] = spread(found[key])
    for entry in found.get("data_memory", []):
        if entry.get("code") != MID:
            raise ValueError(f"memory entry at code {entry.get('code')}: only code {MID} serves every setting")
        found["data_memory"] = [{"step": len(SHARES) - 1, **entry}]
    found["source"] += ("; the data tables of step settings 0 to 2 are the table above scaled about code 32 by "
                        "0.41, 0.59 and 0.77 (tests/cases/step_tables.py)")
    return found


def main(argv):
    parser = argparse.ArgumentParser(description="Rewrite block or timing files with four step-setting data tables")
    parser.add_argument("files", nargs="+", type=Path)
    for path in parser.parse_args(argv).files:
        try:
            found = convert(json.loads(path.read_text()))
        except (OSError, ValueError) as error:
            sys.exit(f"step_tables: {path}: {error}")
        lines = [f" {json.dumps(key)}: {json.dumps(value)}" for key, value in found.items()]
        path.write_text("{\n" + ",\n".join(lines) + "\n}\n")


if __name__ == "__main__":
    main(sys.argv[1:])
