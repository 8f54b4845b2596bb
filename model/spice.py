# ------------------------------------------------------------------------
# spice.py: ngspice runs, corner headers and printed figures
# ------------------------------------------------------------------------

import fcntl
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "lane.limits.toml"
CROSSED = ROOT / "benches" / "crossed_corners.toml"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SpiceError(RuntimeError):
    pass


# ------------------------------------------------------------------------
# Corners and headers
# ------------------------------------------------------------------------

def corners():
    """The corners of the locked limits and the crossed corners, by name."""
    found = {}
    for path in (LIMITS, CROSSED):
        if not path.is_file():
            raise SpiceError(f"no corner table: {path} is missing")
        try:
            table = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise SpiceError(f"{path}: {error}") from None
        for point in table.get("corner", []):
            if point["name"] in found:
                raise SpiceError(f"{path}: corner {point['name']} is defined twice")
            found[point["name"]] = point
    return found


def corner(name):
    found = corners()
    if name not in found:
        raise SpiceError(f"unknown corner '{name}'; the corners are {', '.join(found)}")
    return found[name]


def models_folder():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SpiceError("PDK_ROOT is not set")
    folder = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not folder.is_dir():
        raise SpiceError(f"the kit's models are not at {folder}")
    return folder


def header(name, seed=None):
    """Models, temperature and parameters of one corner, as signoff writes them."""
    point = corner(name)
    folder = models_folder()
    process = point["process"]
    end = "_mismatch" if seed else ""
    sections = {
        "MOSlv": f"mos_{process}{end}",
        "MOShv": f"mos_{process}{end}",
        "RES":   f"res_{point.get('res', 'typ')}{end}",
        "CAP":   f"cap_{point.get('cap', 'typ')}{end}",
        "HBT":   f"hbt_{point.get('hbt', 'typ')}{end}",
        "DIO":   f"dio_{process if process in ('ss', 'ff') else 'tt'}",
    }
    lines = [f".lib {folder}/corner{file}.lib {section}" for file, section in sections.items()]
    lines += [f".include {folder}/sg13g2_bondpad.lib"]
    lines += [f".option seed={seed or 1}", f".temp {point['temp']}", f".param vdd={point['vdd']}"]
    lines += [f".param {key}={value}" for key, value in point.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def corner_values(name):
    """vdd, temp and parameters of a corner, from signoff's variables where it runs us."""
    if os.environ.get("SIGNOFF_CORNER"):
        values = {"name": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"]),
                  "temp": float(os.environ["SIGNOFF_TEMP"])}
        for key in ("vddq", "vref"):
            if f"SIGNOFF_{key.upper()}" not in os.environ:
                raise SpiceError(f"SIGNOFF_{key.upper()} is not set for corner {values['name']}")
            values[key] = float(os.environ[f"SIGNOFF_{key.upper()}"])
        return values
    point = corner(name)
    return {"name": name, "vdd": point["vdd"], "temp": point["temp"], **point.get("params", {})}


def spiceinit(folder):
    """A start-up file with the kit's OSDI models, for runs outside signoff."""
    osdi = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    files = sorted(osdi.glob("*.osdi"))
    if not files:
        raise SpiceError(f"no OSDI models in {osdi}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in files]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------
# Cells a deck needs
# ------------------------------------------------------------------------

KIT_CELLS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "rppd", "rhigh", "rsil",
             "cap_cmim", "cap_rfcmim", "diodevdd_2kv", "diodevss_2kv", "diodevdd_4kv", "diodevss_4kv",
             "ptap1", "ntap1", "dantenna", "dpantenna"}


def instances(text):
    """Subcircuit names of the X lines in a netlist, continuation lines joined."""
    text = re.sub(r"\n\s*\+", " ", "\n".join(re.split(r"\s[$;]", line)[0] for line in text.split("\n")))
    names = []
    for line in text.split("\n"):
        words = line.split()
        if words and words[0][0] in "xX":
            plain = [word for word in words[1:] if "=" not in word]
            if plain:
                names.append(plain[-1].lower())
    return names


def defined(text):
    return {match.lower() for match in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def cell_files(text, stand_ins=()):
    """circuits/NAME.sp for every subcircuit the text instantiates, children first. A stand-in comes
    from benches/behavioural/NAME.sp, and a name no file is called after must be defined in one
    of the files taken."""
    order, seen, unresolved = [], set(), set()

    def included(body):
        names = set()
        for path in re.findall(r"(?im)^\s*\.include\s+\"?([^\s\"]+)", body):
            if Path(path).is_file():
                names |= defined(Path(path).read_text())
        return names

    def find(name):
        # Behavioural parts are reached only when a stand-in was asked for, so a missing block
        # fails rather than being replaced quietly.
        folders = [ROOT / "benches" / "behavioural"] if name in stand_ins else []
        folders += [ROOT / "circuits", ROOT / "benches" / "include"]
        folders += [ROOT / "benches" / "behavioural"] if stand_ins else []
        for folder in folders:
            if (folder / f"{name}.sp").is_file():
                return folder / f"{name}.sp"
        for path in sorted((ROOT / "circuits").glob("*.sp")):
            if name in defined(path.read_text()):
                return path
        return None

    def visit(body):
        local = defined(body) | included(body)
        for name in instances(body):
            if name in seen or name in KIT_CELLS or name in local:
                continue
            seen.add(name)
            path = find(name)
            if path is None:
                unresolved.add(name)
                continue
            if path in order:
                continue
            visit(path.read_text())
            order.append(path)

    visit(text)
    provided = set().union(*(defined(path.read_text()) for path in order)) if order else set()
    if missing := sorted(unresolved - provided):
        raise SpiceError(f"no subcircuit {', '.join(missing)}: no file in circuits/ or benches/ defines it")
    return order


# ------------------------------------------------------------------------
# Running a deck
# ------------------------------------------------------------------------

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|"
                   r"^Undefined parameter|Unable to open input file|Too (few|many) parameters for subcircuit|"
                   r"could not find a valid modelname|unknown subckt", re.I)
FAILED = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!|(\S+)\s*=\s*failed)", re.I)
NGSPICE_STATISTICS = {"stack"}
VALUE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)")


def failed_measures(text):
    return [next(group for group in match.groups() if group) for line in text.split("\n") if (match := FAILED.match(line))]


def errors(text):
    return [line.strip() for line in text.split("\n") if ERROR.search(line) and not FAILED.match(line)]


def values(text):
    """Every 'name = number' line; the last one printed under a name wins."""
    found = {}
    for line in text.split("\n"):
        if (match := VALUE.match(line)) and match[1].lower() not in NGSPICE_STATISTICS:
            found[match[1].lower()] = float(match[2])
    return found


# Run control
# RUN_CONTROL=reference runs a deck at the reference of the convergence study (make converge): the
# same deck with its largest step halved, trtol 1 and reltol 1e-4. Every deck states its largest
# step on its tran line, so that the halving is exact.
REFERENCE_TRTOL  = 1
REFERENCE_RELTOL = 1e-4
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
TRAN = re.compile(r"(?im)^([ \t]*\.?tran)[ \t]+(.*)$")
OPTIONS = re.compile(r"(?im)^[ \t]*\.?options?\b.*$")


def seconds(text):
    """A SPICE time such as 10p or 2.5e-11, in seconds."""
    match = re.fullmatch(rf"({NUMBER})([fpnum]?)s?", text.strip().lower())
    if not match:
        raise SpiceError(f"'{text}' is not a time")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def largest_step(deck):
    """The largest step a deck's one tran line states."""
    found = TRAN.findall(deck)
    if len(found) != 1:
        raise SpiceError(f"a deck under a run-control study needs exactly one tran line, not {len(found)}")
    words = found[0][1].split()
    if len(words) < 4:
        raise SpiceError(f"the tran line '{' '.join(found[0])}' states no largest step")
    return seconds(words[3])


def controlled(deck, trtol, reltol, step, method=None):
    """The deck at a truncation limit, a relative tolerance and a largest step, and at an
    integration method if one is given."""
    largest_step(deck)

    def stepped(match):
        words = match[2].split()
        words[3] = f"{step / 1e-12:.6g}p"
        return f"{match[1]} {' '.join(words)}"

    deck = TRAN.sub(stepped, deck)
    names = "trtol|reltol|method" if method else "trtol|reltol"
    deck = OPTIONS.sub(lambda match: re.sub(rf"(?i)\s({names})\s*=\s*\S+", "", match[0]), deck)
    options = f".options trtol={trtol:g} reltol={reltol:g}{f' method={method}' if method else ''}\n"
    found = [match.start() for match in re.finditer(r"(?im)^[ \t]*\.(control|end)\b", deck)]
    if not found:
        raise SpiceError("the deck has neither .control nor .end to put the run control ahead of")
    return deck[:found[0]] + options + deck[found[0]:]


def reference_control(deck):
    """The deck at the reference control: largest step halved, trtol 1, reltol 1e-4."""
    return controlled(deck, REFERENCE_TRTOL, REFERENCE_RELTOL, largest_step(deck) / 2)


def trial_control(text):
    """(trtol, reltol, step, method) of a control written as trtol=1,reltol=1e-4,step=20p with an
    optional method=gear or method=trap."""
    try:
        found = dict(item.split("=") for item in text.split(","))
        if not {"trtol", "reltol", "step"} <= set(found) <= {"trtol", "reltol", "step", "method"} \
                or found.get("method", "gear") not in ("gear", "trap"):
            raise ValueError
        return float(found["trtol"]), float(found["reltol"]), seconds(found["step"]), found.get("method")
    except (ValueError, SpiceError):
        raise SpiceError(f"RUN_CONTROL '{text}' is not own, reference or trtol=T,reltol=R,step=S") from None


def run_control(deck):
    """The deck as RUN_CONTROL asks: unchanged, or at the reference control."""
    control = os.environ.get("RUN_CONTROL", "own")
    if control == "own":
        return deck
    trial = None if control == "reference" else trial_control(control)
    if os.environ.get("SIGNOFF_CORNER"):
        raise SpiceError("RUN_CONTROL is for the convergence study; under signoff every deck runs at its own control")
    return reference_control(deck) if trial is None else controlled(deck, *trial)


def run(deck, folder, name="run"):
    """Run one deck in folder; raise on any error or failed measure, return the log."""
    return execute(deck, folder, name)[0]


def execute(deck, folder, name="run"):
    """As run, and the CPU seconds (user) of this ngspice run alone. A deck that ngspice has run
    before with every file it reads unchanged is not run again: its log and data are copied from
    the stored run (see Shared runs below)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, OPENBLAS_NUM_THREADS="1")
    if not os.environ.get("SPICE_USERINIT_DIR"):
        spiceinit(folder)
        environment["SPICE_USERINIT_DIR"] = str(folder)
    path = folder / f"{name}.sp"
    path.write_text(run_control(deck))
    # What this run writes is removed first, so that a file left by an earlier run is never taken
    # as its output.
    outputs = OUTPUT.findall(deck)
    for output in (f"{name}.log", f"{name}.shared", *outputs):
        (folder / output).unlink(missing_ok=True)

    key = run_key(path, Path(environment["SPICE_USERINIT_DIR"]))
    store = store_folder()
    store.mkdir(parents=True, exist_ok=True)
    with open(store / f"{key}.lock", "w") as lock:
        # Held while the run goes on, so that a second bench asking for the same run waits for it
        # and copies it rather than running it beside the first.
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (store / key / "run.json").is_file():
            text, cpu = shared_run(store / key, folder, name)
            code = 0                             # stored only because it ran clean
        else:
            text, cpu, code = ngspice(path, folder, environment)
            (folder / f"{name}.log").write_text(text)
            if code == 0 and not errors(text) and not failed_measures(text):
                keep_run(store, key, folder, name, text, cpu, [file for file in outputs if (folder / file).is_file()])
    if code != 0:
        raise SpiceError(f"ngspice exited with {code} on {path}; see {name}.log")
    if found := errors(text):
        raise SpiceError(f"ngspice: {found[0]} ({path})")
    if found := failed_measures(text):
        raise SpiceError(f"measure {', '.join(found)} failed in {path}")
    return text, cpu


def ngspice(path, folder, environment):
    """(log, CPU seconds, exit code) of one ngspice run of the deck at path."""
    # The child is reaped with wait4 here, so that its own rusage is read even while other
    # threads run decks at the same time.
    with subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as process:
        text = process.stdout.read()
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    return text, usage.ru_utime, process.returncode


# ------------------------------------------------------------------------
# Shared runs
# ------------------------------------------------------------------------
# The lane and model benches run the same block decks at each corner, in run folders of their own
# and at the same time. Each clean run is stored under a digest of all that ngspice reads: the deck
# with every file it includes (.include, .lib) replaced by that file's own digest, the other files
# of its run folder, the start-up file with its OSDI models, and the ngspice program. A run whose
# digest is stored is not run again; its log and the files it wrote are copied into the new folder,
# beside a NAME.shared file that names the folder where it ran. A run's files are those its wrdata
# and write lines name. A run that failed is never stored.

OUTPUT  = re.compile(r"(?im)^[ \t]*(?:wrdata|write)[ \t]+([\w.]+)")
INCLUDE = re.compile(r"(?im)^[ \t]*\.(include|inc|lib)[ \t]+(\"[^\"]*\"|'[^']*'|\S+)(?:[ \t]+(\S+))?")
DIGESTS = {}
TEXTS   = {}


def store_folder():
    """Where runs are stored: SPICE_STORE, or build/spice_store in the project."""
    return Path(os.environ.get("SPICE_STORE") or ROOT / "build" / "spice_store")


def text_digest(text, folder, seen=()):
    """Digest of a netlist's text with each included file's digest in place of its path, so that
    the same file reached by two paths gives the same digest. In an included file, which has no
    title line, comment lines are left out (signoff heads each bench's copy of the cells with the
    bench's name)."""
    if seen:
        text = re.sub(r"(?m)^[ \t]*\*.*\n?", "", text)
    def replace(match):
        kind, target, section = match[1].lower(), match[2].strip("\"'"), match[3]
        if kind == "lib" and section is None:
            return match[0]                      # a section header inside a library file
        return f".{kind} {file_digest(Path(folder, target), seen)} {section or ''}"
    return hashlib.sha256(INCLUDE.sub(replace, text).encode()).hexdigest()


def file_digest(path, seen=()):
    """Digest of an included file, taken again at each call, so that a file it includes in turn is
    read as it stands now; only the text of each file is kept, under its path, time and size."""
    path = Path(path).resolve()
    if not path.is_file() or path in seen:
        return f"unread:{path}"                  # ngspice meets it and fails; a failed run is not stored
    stat = path.stat()
    mark = (str(path), stat.st_mtime_ns, stat.st_size)
    if mark not in TEXTS:
        TEXTS[mark] = path.read_text(errors="replace")
    return text_digest(TEXTS[mark], path.parent, (*seen, path))


def run_key(deck, init_folder):
    """Digest of all that ngspice reads for the deck at path deck."""
    program = shutil.which("ngspice")
    if program is None:
        raise SpiceError("ngspice is not on PATH")
    parts = [file_mark(Path(program)), text_digest(deck.read_text(), deck.parent)]
    outputs = {deck.name, f"{deck.stem}.log", f"{deck.stem}.shared"}
    for file in sorted(deck.parent.iterdir()):
        if file.is_file() and file.name not in outputs:
            parts.append(f"{file.name} {hashlib.sha256(file.read_bytes()).hexdigest()}")
    init = Path(init_folder, ".spiceinit")
    if init.is_file():
        text = init.read_text()
        parts.append(hashlib.sha256(text.encode()).hexdigest())
        parts += [file_mark(Path(word.strip("'\""))) for word in re.findall(r"(?im)^\s*osdi\s+(\S+)", text)]
    return hashlib.sha256("\n".join(parts).encode()).hexdigest()[:32]


def file_mark(path):
    """A program or compiled model by content."""
    if not path.is_file():
        raise SpiceError(f"{path} does not exist")
    stat = path.stat()
    mark = (str(path.resolve()), stat.st_mtime_ns, stat.st_size)
    if mark not in DIGESTS:
        DIGESTS[mark] = hashlib.sha256(path.read_bytes()).hexdigest()
    return DIGESTS[mark]


def keep_run(store, key, folder, name, text, cpu, files):
    staging = store / f"{key}.{os.getpid()}.part"
    shutil.rmtree(staging, ignore_errors=True)
    staging.mkdir()
    for file in files:
        shutil.copyfile(folder / file, staging / file)
    (staging / "log").write_text(text)
    (staging / "run.json").write_text(json.dumps({"folder": str(folder), "name": name, "cpu_seconds": cpu,
                                                  "files": files}, indent=1) + "\n")
    os.rename(staging, store / key)


def shared_run(stored, folder, name):
    """(log, CPU seconds) of a stored run, with its files copied into folder."""
    record = json.loads((stored / "run.json").read_text())
    for file in record["files"]:
        shutil.copyfile(stored / file, folder / file)
    text = (stored / "log").read_text()
    (folder / f"{name}.log").write_text(text)
    (folder / f"{name}.shared").write_text(
        f"{name}.sp and every file it reads are the same as a run of {record['name']}.sp in {record['folder']},\n"
        f"which took {record['cpu_seconds']:.6g} CPU s; its log and the files it wrote were copied here, not run again.\n")
    return text, record["cpu_seconds"]


# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------

def main(argv):
    """spice.py DECK --corner NAME [--dir FOLDER]: the deck with the corner's header, figures printed."""
    if len(argv) < 1 or argv[0].startswith("-"):
        raise SpiceError("usage: python3 -m model.spice DECK [--corner tt|slow|fast] [--dir FOLDER] [--stand-in BLOCK,...]")
    deck_path = Path(argv[0])
    options = dict(zip(argv[1::2], argv[2::2]))
    unknown = set(options) - {"--corner", "--dir", "--stand-in"}
    if unknown or len(argv[1:]) % 2:
        raise SpiceError(f"unknown or incomplete options: {' '.join(argv[1:])}")
    if not deck_path.is_file():
        raise SpiceError(f"no deck at {deck_path}")
    name = options.get("--corner", "tt")
    folder = Path(options.get("--dir", ROOT / "build" / "runs" / f"{deck_path.stem}_{name}"))
    text = deck_path.read_text()
    lines = text.split("\n")
    title, body = lines[0], "\n".join(lines[1:])
    stand_ins = [word for word in options.get("--stand-in", "").split(",") if word]
    cells = "".join(f".include {path}\n" for path in cell_files(body, stand_ins))
    deck = f"{title}\n{header(name)}{cells}{body}"
    log, seconds = execute(deck, folder, deck_path.stem)
    for key, value in values(log).items():
        print(f"{key} = {value:.6g}")
    print(f"ngspice_cpu_seconds = {seconds:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except SpiceError as error:
        sys.exit(f"spice: {error}")
