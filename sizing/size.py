# ------------------------------------------------------------------------
# size.py: first-cut sizes of every block
# ------------------------------------------------------------------------

import argparse
import importlib
import sys
import traceback
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.spice import SpiceError  # noqa: E402
from sizing.tables import TableError, Tables, folder, sweep  # noqa: E402

NOT_BLOCKS = {"__init__", "tables", "size"}


def block_modules():
    return sorted(path.stem for path in (ROOT / "sizing").glob("*.py") if path.stem not in NOT_BLOCKS)


def check(block, rows):
    if not isinstance(rows, list) or not rows:
        raise TypeError(f"{block}.sizes() must return a non-empty list")
    for row in rows:
        missing = {"instance", "w", "l", "reason"} - set(row)
        if missing:
            raise TypeError(f"{block}.sizes() row {row} lacks {', '.join(sorted(missing))}")
        if not (float(row["w"]) > 0 and float(row["l"]) > 0):
            raise ValueError(f"{block}.sizes() gives {row['instance']} a size that is not positive")
    return rows


def main(argv):
    parser = argparse.ArgumentParser(description="Sweep the tables and print every block's first-cut sizes.")
    parser.add_argument("--corner", default="tt")
    options = parser.parse_args(argv)

    try:
        sweep(options.corner)
        tables = Tables.read(folder(options.corner))
    except (SpiceError, TableError) as error:
        sys.exit(f"size: {error}")

    # Collect every block before failing, so one report lists them all
    rows, failures = [], []
    for block in block_modules():
        try:
            module = importlib.import_module(f"sizing.{block}")
            for row in check(block, module.sizes(tables)):
                rows.append((block, row))
        except Exception as error:
            failures.append(f"{block}: {type(error).__name__}: {error}")
            traceback.print_exc(file=sys.stderr)

    print(f"{'block':<12} {'instance':<16} {'w um':>8} {'l um':>6}  reason")
    for block, row in rows:
        print(f"{block:<12} {row['instance']:<16} {float(row['w']):>8.3f} {float(row['l']):>6.3f}  {row['reason']}")
    if failures:
        sys.exit("size: sizes() failed in " + "; ".join(failures))


if __name__ == "__main__":
    main(sys.argv[1:])
