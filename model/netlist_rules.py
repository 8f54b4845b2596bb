# ------------------------------------------------------------------------
# netlist_rules.py: what circuit files and bench decks may hold
# ------------------------------------------------------------------------

import re
from pathlib import Path

KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh", "rsil", "cap_cmim",
               "diodevdd_2kv", "diodevss_2kv", "diodevdd_4kv", "diodevss_4kv"}
ESTIMATE = re.compile(r"^c(w|pad)\w*$", re.I)


class RuleError(ValueError):
    pass


def logical_lines(text):
    """Lines with continuations joined and comments dropped, each with its first line number."""
    lines = []
    for number, raw in enumerate(text.split("\n"), 1):
        line = re.split(r"\s[$;]", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise RuleError(f"line {number}: a continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line.lstrip()[1:])
        else:
            lines.append((number, line.strip()))
    return lines


def subcircuits(text):
    """{name: ports} of every .subckt in the text."""
    found = {}
    for _, line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            if len(words) < 2:
                raise RuleError(f"a .subckt line with no name: {line}")
            found[words[1].lower()] = [word.lower() for word in words[2:] if "=" not in word]
    return found


def violations(text, known):
    """Every element that is not a kit device, a known block or a named wire or pad estimate."""
    found = []
    depth = 0
    for number, line in logical_lines(text):
        words = line.split()
        first = words[0].lower()
        if first == ".subckt":
            depth += 1
            continue
        if first == ".ends":
            depth -= 1
            continue
        if first in (".param",):
            continue
        if first.startswith("."):
            found.append(f"line {number}: control line {words[0]} in a circuit file")
            continue
        if depth != 1:
            found.append(f"line {number}: element {words[0]} outside a subcircuit")
            continue
        if first[0] == "x":
            plain = [word for word in words[1:] if "=" not in word]
            model = plain[-1].lower() if plain else ""
            if model not in KIT_DEVICES and model not in known:
                found.append(f"line {number}: {words[0]} instantiates {model or 'nothing'}, neither a kit device nor a block")
        elif first[0] == "c" and ESTIMATE.match(first):
            if len(words) < 4:
                found.append(f"line {number}: {words[0]} has no value")
        else:
            found.append(f"line {number}: {words[0]} is an ideal element, not a kit device")
    if depth != 0:
        found.append("unbalanced .subckt and .ends")
    return found


def check_folder(folder):
    """{file name: violations} for every .sp in a folder; blocks may use each other."""
    paths = sorted(Path(folder).glob("*.sp"))
    if not paths:
        raise RuleError(f"no circuit files in {folder}")
    known = set()
    for path in paths:
        known |= set(subcircuits(path.read_text()))
    return {path.name: violations(path.read_text(), known) for path in paths}


# ------------------------------------------------------------------------
# Bench decks
# ------------------------------------------------------------------------

BIAS_INPUTS = {"rx_preamp": "ibias", "rx_lc": "ibias", "dqs_delay": "ibias"}


def current_source_nodes(line):
    """The two nodes of an ideal current source (I, G, F, or B with i=), else none."""
    words = line.split()
    kind = words[0][0].lower()
    if kind in "igf" or (kind == "b" and re.search(r"\si\s*=", line, re.I)):
        return [word.lower() for word in words[1:3]]
    return []


def bias_sources(text, ports):
    """Ideal current sources on a bias input of rx_preamp, rx_lc or dqs_delay in a bench deck,
    through the deck's own subcircuits too. ports holds the blocks' ports from circuits/."""
    body = "\n".join(["*"] + text.split("\n")[1:])
    scopes, scope, control = {"": []}, "", False
    for number, line in logical_lines(body):
        first = line.split()[0].lower()
        if first in (".control", ".endc"):
            control = first == ".control"
        elif control:
            continue
        elif first == ".subckt":
            scope = line.split()[1].lower()
            scopes[scope] = []
        elif first == ".ends":
            scope = ""
        else:
            scopes[scope].append((number, line))

    inputs = {}
    for block, pin in BIAS_INPUTS.items():
        if pin not in ports.get(block, []):
            raise RuleError(f"{block} has no port {pin} in the circuit files")
        inputs[block] = {ports[block].index(pin)}

    def biased(lines):
        nets = set()
        for _, line in lines:
            plain = [word.lower() for word in line.split() if "=" not in word]
            if plain[0][0] == "x" and len(plain) > 2:
                nets |= {plain[1:-1][index] for index in inputs.get(plain[-1], ()) if index < len(plain) - 2}
        return nets

    # a port of the deck's own subcircuit counts once it reaches a bias input inside
    local = subcircuits(body)
    while True:
        grown = False
        for name, lines in scopes.items():
            reach = {index for index, port in enumerate(local.get(name, [])) if port in biased(lines)}
            if name and not reach <= inputs.get(name, set()):
                inputs[name] = inputs.get(name, set()) | reach
                grown = True
        if not grown:
            break

    found = []
    for lines in scopes.values():
        nets = biased(lines)
        for number, line in lines:
            for node in current_source_nodes(line):
                if node in nets:
                    found.append(f"line {number}: {line.split()[0]} is an ideal current source on bias input {node}")
    return found


def check_benches(folder, circuits):
    """{deck name: ideal current sources on bias inputs} for every .sp deck in a folder."""
    decks = sorted(Path(folder).glob("*.sp"))
    if not decks:
        raise RuleError(f"no bench decks in {folder}")
    ports = {}
    for path in sorted(Path(circuits).glob("*.sp")):
        ports |= subcircuits(path.read_text())
    return {path.name: bias_sources(path.read_text(), ports) for path in decks}
