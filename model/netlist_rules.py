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
    scopes = scoped_lines(text)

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
    local = subcircuits("\n".join(["*"] + text.split("\n")[1:]))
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
    return check_decks(folder, "*.sp", "bench decks", circuits, bias_sources)


def check_decks(folder, pattern, kind, circuits, rule):
    """{deck name: problems} of a rule over the decks of a folder, given the circuits' ports."""
    decks = sorted(Path(folder).glob(pattern))
    if not decks:
        raise RuleError(f"no {kind} in {folder}")
    ports = {}
    for path in sorted(Path(circuits).glob("*.sp")):
        ports |= subcircuits(path.read_text())
    return {path.name: rule(path.read_text(), ports) for path in decks}


# ------------------------------------------------------------------------
# Stand-ins for blocks in bench decks
# ------------------------------------------------------------------------

BIAS_OUTPUTS = {"ib_pre_dq": "rx_preamp", "ib_lc_dq": "rx_lc", "ib_pre_dqs": "rx_preamp",
                "ib_lc_dqs": "rx_lc", "ib_delay": "dqs_delay"}
CLOCK_PINS   = {"slicer": ["clk"], "lane_dq": ["clk", "clkb"], "bit_clock_load": ["clk", "clkb"]}
TREE_OUTPUTS = ("clk", "clkb")
SCALE        = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
WAVEFORM     = re.compile(r"\b(pulse|sin|sffm|am)\s*\(", re.I)


def number(text):
    """A SPICE value such as 4.45u or 4.45e-6, or None."""
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)([fpnum]?)", text.strip().lower())
    return float(match[1]) * SCALE.get(match[2], 1.0) if match else None


def device(line):
    """(name, plain words, parameters) of an element line."""
    words = line.split()
    plain = [word.lower() for word in words if "=" not in word]
    parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
    return plain[0], plain, parameters


def scoped_lines(text):
    """{scope: [(number, line)]}: the deck's top level under '' and each of its own subcircuits,
    control blocks left out."""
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
    return scopes


def input_diodes(texts):
    """{block: (w, l)} of the diode-connected PMOS on the bias input of rx_preamp, rx_lc and
    dqs_delay, from the circuit files' text."""
    found = {}
    for text in texts:
        scope = None
        for _, line in logical_lines(text):
            words = line.split()
            first = words[0].lower()
            if first == ".subckt":
                scope = words[1].lower()
                ports = [word.lower() for word in words[2:] if "=" not in word]
                pin = BIAS_INPUTS.get(scope)
            elif first == ".ends":
                scope = None
            elif scope in BIAS_INPUTS and first[0] == "x" and pin in ports:
                _, plain, parameters = device(line)
                if plain[-1] == "sg13_lv_pmos" and plain[1] == plain[2] == pin:
                    found[scope] = (number(parameters.get("w", "")), number(parameters.get("l", "")))
    missing = sorted(set(BIAS_INPUTS) - set(found))
    if missing:
        raise RuleError(f"no diode on the bias input of {', '.join(missing)} in the circuit files")
    return found


def joined(lines):
    """{net: group}: nets joined by 0 V sources (ammeters) share a group."""
    group = {}

    def find(net):
        while group.get(net, net) != net:
            net = group[net]
        return net

    for _, line in lines:
        words = line.split()
        if words[0][0].lower() == "v" and len(words) == 4 and number(words[3]) == 0.0:
            group[find(words[1].lower())] = find(words[2].lower())
    return find


def stand_in_diodes(text, ports, diodes):
    """Diode loads on a bias block output whose device is not the input diode of the block the
    output feeds in the lane."""
    if "bias" not in ports:
        raise RuleError("no bias block in the circuit files")
    found = []
    for lines in scoped_lines(text).values():
        find = joined(lines)
        outputs = {}
        for _, line in lines:
            _, plain, _ = device(line)
            if plain[0][0] == "x" and plain[-1] == "bias":
                for port, net in zip(ports["bias"], plain[1:-1]):
                    if port in BIAS_OUTPUTS:
                        outputs[find(net)] = BIAS_OUTPUTS[port]
        for number_, line in lines:
            name, plain, parameters = device(line)
            if name[0] != "x" or plain[-1] != "sg13_lv_pmos" or len(plain) < 6 or plain[1] != plain[2]:
                continue
            block = outputs.get(find(plain[1]))
            if block is None:
                continue
            size = (number(parameters.get("w", "")), number(parameters.get("l", "")))
            want = diodes[block]
            if not all(value and abs(value / goal - 1) < 1e-6 for value, goal in zip(size, want)):
                found.append(f"line {number_}: {line.split()[0]} stands for the {block} bias input but is "
                             f"w={parameters.get('w')} l={parameters.get('l')}, not its input diode "
                             f"w={want[0] * 1e6:g}u l={want[1] * 1e6:g}u")
    return found


def stand_in_clocks(text, ports):
    """In a block run, capacitors on a clock tree output other than wire estimates, and slicer
    clock pins driven from a waveform source, directly or through one resistor."""
    found = []
    for lines in scoped_lines(text).values():
        trees, pins, sources = set(), set(), set()
        for _, line in lines:
            name, plain, _ = device(line)
            if name[0] == "x" and plain[-1] == "dqs_tree":
                trees |= {net for port, net in zip(ports["dqs_tree"], plain[1:-1]) if port in TREE_OUTPUTS}
            elif name[0] == "x" and plain[-1] in CLOCK_PINS:
                pins |= {net for port, net in zip(ports[plain[-1]], plain[1:-1]) if port in CLOCK_PINS[plain[-1]]}
            elif name[0] == "v" and WAVEFORM.search(line):
                sources |= set(plain[1:3]) - {"0"}
        driven = set(sources)
        for _, line in lines:
            name, plain, _ = device(line)
            if name[0] == "r" and set(plain[1:3]) & sources:
                driven |= set(plain[1:3]) - {"0"}
        for number_, line in lines:
            name, plain, _ = device(line)
            if name[0] == "c" and not ESTIMATE.match(name) and set(plain[1:3]) & trees:
                found.append(f"line {number_}: {line.split()[0]} stands for the clock tree's load")
            if name[0] in "vr" and set(plain[1:3]) & pins & driven:
                found.append(f"line {number_}: {line.split()[0]} clocks slicers from a source in place of the tree")
    return found


def check_stand_ins(folder, circuits):
    """{deck name: stand-ins} for every .sp deck in a folder: diode loads of the wrong size on bias
    outputs in every deck, and clock stand-ins in the block runs (block_*.sp)."""
    decks = sorted(Path(folder).glob("*.sp"))
    if not decks:
        raise RuleError(f"no bench decks in {folder}")
    texts = [path.read_text() for path in sorted(Path(circuits).glob("*.sp"))]
    ports = {}
    for text in texts:
        ports |= subcircuits(text)
    diodes = input_diodes(texts)
    found = {}
    for path in decks:
        text = path.read_text()
        found[path.name] = stand_in_diodes(text, ports, diodes)
        if path.name.startswith("block_"):
            found[path.name] += stand_in_clocks(text, ports)
    return found


# ------------------------------------------------------------------------
# Clock and load pins held by sources in block runs
# ------------------------------------------------------------------------
# A static level counts as well as a waveform, because in the lane the tree
# and the divider hold idle slicers and the load line at rest.

HELD_PINS = {"slicer": ["clk"], "lane_dq": ["clk", "clkb", "load"], "bit_clock_load": ["clk", "clkb", "load"],
             "demux": ["clk", "clkb", "load"], "demux_clock": ["clk", "clkb", "load"]}
SOURCES   = "vebhigf"


def is_ammeter(line):
    _, plain, _ = device(line)
    return plain[0][0] == "v" and len(plain) == 4 and number(plain[3]) == 0.0 and "0" not in plain[1:3]


def held_clocks(text, ports):
    """Ideal sources on a slicer clock pin or a demux load pin, directly, behind ammeters or through
    one resistor, whatever their waveform."""
    found = []
    for lines in scoped_lines(text).values():
        # A 0 V source to ground holds its node at 0 V, so only one between two nets is an ammeter.
        ammeters = [(number_, line) for number_, line in lines if is_ammeter(line)]
        find = joined(ammeters)
        pins, sources = set(), set()
        for _, line in lines:
            name, plain, _ = device(line)
            if name[0] == "x" and plain[-1] in HELD_PINS:
                pins |= {find(net) for port, net in zip(ports[plain[-1]], plain[1:-1]) if port in HELD_PINS[plain[-1]]}
        for _, line in lines:
            name, plain, _ = device(line)
            if name[0] in SOURCES and not is_ammeter(line):
                sources |= {find(net) for net in plain[1:3]} - {"0"}
        for number_, line in lines:
            name, plain, _ = device(line)
            nets = {find(net) for net in plain[1:3]}
            if (name[0] in SOURCES and nets & pins & sources) or (name[0] == "r" and nets & pins and nets & sources):
                found.append(f"line {number_}: {line.split()[0]} holds a clock or load pin from a source")
    return found


def check_held_clocks(folder, circuits):
    """{deck name: held pins} for every block run deck (block_*.sp) in a folder."""
    return check_decks(folder, "block_*.sp", "block run decks", circuits, held_clocks)
