"""Block benches inside a command bench."""

import fcntl
import hashlib
import json
import math
import os
import re
import resource
import signal
import subprocess
import sys
from pathlib import Path

BENCHES = Path("benches")

# Block runs cost 13 to 110 CPU-seconds each, and both the converter bench and
# the model bench need some of them at every corner, so each run's figures are
# kept under build/blocks. The key hashes the whole run deck and every file
# that it reads, so a changed circuit, corner or deck never reuses a result.
CACHE = Path("build/blocks")
CACHE_FORMAT = "dabsarcal blocks 2"

# figures that each block bench must print
FIGURES = {
    "dac": ("alpha", "sampling_gain", "full_scale"),
    "driver": ("settle_error_lsb", "tau_vref_ns", "tau_ground_ns", "tau_vcm_ns", "residue_ratio",
               "residue_driver_ratio", "overlap_ns"),
    "switch": ("ron_max_ohm", "boost_drive_min_v", "droop_lsb", "droop_in_range_lsb", "line_error_100_lsb",
               "line_error_1k_lsb", "gain_100", "gain_1k", "vox_max_v"),
    "comparator_offset": ("offset_mv",),
    "comparator_delay": ("trip_mv", "sampled_share", "decision_ns"),
    "comparator_noise": ("t_int_ns", "noise_mv"),
    "comparator_history": ("trip_after_high_mv", "trip_after_low_mv", "history_spread_mv"),
}

# as signoff reads decks
KIT_MODELS = re.compile(r"/libs\.tech/|/sky130_fd_pr/|/asap7/models/|sky130\.lib\.spice$|corner(MOS[lh]v|RES|CAP|HBT|DIO)\.lib$|"
                        r"^(diodes|sg13g2_\w+)\.lib$|sg13g2_stdcell\.spice$")
KIT_CELL = re.compile(r"sky130_(fd|ef)_sc_|sg13g2_|\w+_ASAP7_75t_", re.I)
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|Timestep too small|"
                   r"no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                   r"Message: .*(failed to|cannot open|mismatched)|^Too (few|many) parameters for subcircuit")
WARNING = re.compile(r"(?m)^Warning(?: from checkvalid: .*|: (?:upper|lower) limit .*| : IC on non-existent node .*)")
FAILED_MEASURE = re.compile(r"\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)
VALUE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BlockError(Exception):
    pass


def note(text):
    print(text, file=sys.stderr, flush=True)


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise BlockError(f"SIGNOFF_{name} is not set: block benches run inside a signoff command bench")
    return value


# Deck assembly

def deck_lines(path, root, parents=()):
    """The deck with the project's .include files read in, less its title, comments, .end and kit model lines."""
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(root), path.read_text(errors="replace"))
    lines = [line.strip() for line in text.split("\n")]
    if not parents and not lines[0].startswith("."):
        lines = lines[1:]
    text = "\n".join(re.sub(r"\s+(\$\s|;).*", "", line) for line in lines if line and line[0] != "*")
    for line in text.replace("\n+", " ").split("\n"):
        match = re.match(r"""\.(inc\w*|lib)\s+['"]?([^'"\s]+)""", line, re.I)
        if not match:
            if line.lower() not in ("", ".end"):
                yield line
            continue
        name = os.path.expandvars(match[2])
        if KIT_MODELS.search(name):
            continue
        if match[1].lower() == "lib":
            raise BlockError(f"{path}: '{line}': a deck loads no .lib of its own")
        other = path.parent / name if (path.parent / name).exists() else root / name
        if not other.exists():
            raise BlockError(f"{path}: the included file {name} is missing")
        if other not in (*parents, path):
            yield from deck_lines(other, root, (*parents, path))


def subcircuits(netlist):
    """{lower-case name: [body lines]} of the netlist's .subckt definitions."""
    found, inside = {}, None
    for line in netlist.replace("\n+", " ").split("\n"):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1:
            inside = found.setdefault(words[1].lower(), [])
        elif words[0].lower() == ".ends":
            inside = None
        elif inside is not None:
            inside.append(line)
    return found


def model_name(line):
    """The subcircuit or model that an instance line names, in lower case."""
    return (re.split(r"(?i)\s+(?:params:|\S+\s*=)", line)[0].split() or [""])[-1].lower()


def without_copies(lines, cells):
    """Drop the deck's own definitions of the netlist's cells and of kit cells, so that the netlist's are simulated."""
    inside, kept, control = [""], [], False
    for line in lines:
        words = re.split(r"(?i)\s+(?:params:|\S+\s*=)", line)[0].split() or [""]
        first = words[0].lower()
        control = first == ".control" or control and first != ".endc"
        if first == ".subckt" and len(words) > 1:
            inside.append(words[1].lower())
        if not any(name in cells or KIT_CELL.match(name) for name in inside):
            kept.append(line)
            used = words[-1].lower()
            if not control and first[:1] == "x" and KIT_CELL.match(used) and used not in cells:
                raise BlockError(f"the deck uses {words[-1]}, which $SIGNOFF_NETLIST lacks: add it to the bench's cell list")
        if first == ".ends" and len(inside) > 1:
            inside.pop()
    return kept


def flat_nodes(deck, cells):
    """Rename a probed node xdut.x1.n to xdut.x1_n in every cell with no subcircuit of the netlist under it.

    Such a cell is an extracted one, whose inner hierarchy Magic has flattened into node names.
    """
    defined = subcircuits(cells)
    for cell, body in defined.items():
        if any(line[:1] in "xX" and model_name(line) in defined for line in body):
            continue
        for instance in re.findall(rf"(?im)^(x\S*)[ \t].*[ \t]{re.escape(cell)}(?!\S)", deck):
            deck = re.sub(rf"(?i)(?<![\w.])({re.escape(instance)}\.)((?:x[\w\[\]]*\.)+)",
                          lambda match: match[1] + match[2].replace(".", "_"), deck)
    return deck


def model_files(deck, folder, root):
    """Link each d_cosim file into the run folder.

    ngspice lowers the case of a path in sim_args, and can hang when Icarus then
    finds no file, so the deck names a short link in the run folder instead.
    """

    def link(match):
        target = Path(match[2])
        if not target.exists():
            raise BlockError(f"the d_cosim file {target} is missing: run make rtl")
        place = folder / f"cosim{match.start()}"
        place.unlink(missing_ok=True)
        place.symlink_to(target)
        return f"{match[1]}./{place.name}"

    return re.sub(rf'(?im)^(\.model(?=.*ivlng).*sim_args\s*=\s*\[\s*")({re.escape(str(root))}/[^"]+)', link, deck)


def assemble(deck, folder, root=None):
    """Write the run deck of one deck bench into folder, as signoff assembles it, and return its text."""
    root = Path(root or Path.cwd())
    header = Path(setting("HEADER")).read_text()
    cells = Path(setting("NETLIST")).read_text()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)

    # deck body
    body = "\n".join(without_copies(deck_lines(Path(deck), root), subcircuits(cells)))
    body = model_files(flat_nodes(body, cells), folder, root)

    # The last .param wins, so the corner's parameters follow the deck's defaults.
    params = [line for line in header.split("\n") if line.startswith(".param")]
    # With a parameter defined twice, ngspice loses one of the last ones unless more follow.
    spare = ".param " + " ".join(f"signoff_spare{number}=0" for number in range(100))
    text = header + "\n".join([".include cells.spice", body, *params, spare]) + "\n.end\n"
    (folder / "run.sp").write_text(text)
    return text


def plain_netlist(text):
    """The netlist less its comments, with its subcircuits in name order where no name is defined twice.

    Each bench's netlist names its bench in a comment and lists its own cells
    in its own order, which would keep two benches from sharing a block run.
    """
    outside, parts, part = [], [], None
    for line in text.replace("\n+", " ").split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            part = [line]
            parts.append(part)
        elif part is not None:
            part.append(line)
            part = None if words[0].lower() == ".ends" else part
        else:
            outside.append(line)
    names = [part[0].split()[1].lower() for part in parts if len(part[0].split()) > 1]
    if len(names) == len(parts) == len(set(names)):
        parts.sort(key=lambda part: part[0].split()[1].lower())
    return "\n".join(outside + [line for part in parts for line in part])


def cache_key(text, folder):
    """Hash of the run deck, the files that it reads, and ngspice's start-up file."""
    digest = hashlib.sha256(CACHE_FORMAT.encode())
    digest.update(text.encode())
    kit = os.environ.get("PDK_ROOT") or "/nonexistent"
    for name in re.findall(r"""(?im)^\.(?:inc\w*|lib)\s+['"]?([^'"\s]+)""", text) + re.findall(r'sim_args\s*=\s*\[\s*"([^"]+)', text):
        path = folder / name
        digest.update(name.encode())
        if name == "cells.spice":
            digest.update(plain_netlist(path.read_text(errors="replace")).encode())
        elif not str(path.resolve()).startswith(kit) and path.exists():
            digest.update(path.read_bytes())
    start = Path(os.environ.get("SPICE_USERINIT_DIR", "."), ".spiceinit")
    if start.exists():
        digest.update(start.read_bytes())
    return digest.hexdigest()[:32]


# Simulation and its log

def errors(text):
    """Error lines of an ngspice log, failed measures aside."""
    text = re.sub(r"(?m)^(Error on line.*)\n(.*)\n(.*)", lambda match: f"Error: {match[3].strip()}: {match[2].strip()}", text)
    found = [line.strip()[:200] for line in text.split("\n") if ERROR.search(line) and not FAILED_MEASURE.match(line)]
    return found + [line.strip()[:200] for line in WARNING.findall(text)]


def failed_measures(text):
    names = [(match[1] or match[2]).lower() for match in map(FAILED_MEASURE.match, text.split("\n")) if match]
    return list(dict.fromkeys(names + re.findall(r"(?m)^(\w+) *= +failed *$", text)))


def printed(text):
    """{name in lower case: [values]} of every 'name = number' line; nan where the value is no number."""
    found = {}
    for match in filter(None, map(VALUE.match, text.split("\n"))):
        real = re.fullmatch(rf"({NUMBER})(,-?0\.0*e\+00)?", match[2])
        if match[3].strip() != "bytes.":
            found.setdefault(match[1].lower(), []).append(float(real[1]) if real else math.nan)
    return found


def spice_number(word):
    """A SPICE number's value, or None for an expression."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)[a-z]*", word.lower())
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18, "": 1}
    return float(match[1]) * scales[match[2]] if match else None


def empty_windows(text, deck):
    """Measures that print exactly 0 for a window outside the run, as ngspice does."""
    empty = []
    for name, rest in re.findall(r"(?m)^(\w+) *= +-?0\.0+e\+00 +((?:at|from|with)=.*)", text):
        times = [float(time) for time in re.findall(NUMBER, rest)]
        asked = re.search(rf"(?im)^\.?meas\w*\s+\w+\s+{name}\s+(\w+).*\bfrom\s*=\s*(\S+)", deck)
        if asked and spice_number(asked[2]) != 0 and ("nan" in rest or times == [0] or times[0] > times[-1] or asked[1].lower() == "pp"):
            empty.append(name)
    return empty


def simulate(folder, minutes=30):
    """Run ngspice on folder/run.sp. Returns the log's text and the CPU seconds; any failure raises."""
    if not os.environ.get("SPICE_USERINIT_DIR"):
        raise BlockError("SPICE_USERINIT_DIR is not set, so ngspice would miss the kit's models and run more than one thread")
    log = folder / "run.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "wb") as stream:
        # Without stdbuf a message on stderr can land in the middle of a printed number.
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                                   stdout=stream, stderr=subprocess.STDOUT, start_new_session=True)
        try:
            code = process.wait(minutes * 60)
        except subprocess.TimeoutExpired:
            code = None
        finally:
            try:
                os.killpg(process.pid, signal.SIGKILL)
            except ProcessLookupError:
                pass
            process.wait()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    text = log.read_text(errors="replace")
    if code is None:
        raise BlockError(f"ngspice had not finished after {minutes:g} minutes; see {log}")
    if code != 0:
        cause = "; ".join(errors(text)[:2]) or (signal.Signals(-code).name if code < 0 else "no error line")
        raise BlockError(f"ngspice exited with {code} ({cause}); see {log}")
    return text, seconds


def check(text, deck, log):
    """Raise on whatever voids a run: an error line, a failed measure, no analysis, another temperature."""
    if failed := failed_measures(text):
        raise BlockError(f"the measure {', '.join(failed[:3])} failed; see {log}")
    if found := errors(text):
        raise BlockError(f"ngspice: {'; '.join(found[:2])}; see {log}")
    if empty := empty_windows(text, deck):
        raise BlockError(f"the measure {', '.join(empty)} is exactly 0, as for a window outside the run; see {log}")
    temperatures = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
    if not temperatures:
        raise BlockError(f"the deck ran no analysis; see {log}")
    wanted = os.environ.get("SIGNOFF_TEMP")
    if wanted and all(abs(used - float(wanted)) > 0.01 for used in temperatures):
        raise BlockError(f"the deck ran at {sorted(temperatures)} C, not {wanted} C; see {log}")


def figures_of(values, required, name):
    """The last value of each printed name, after every required figure is found finite."""
    for figure in required:
        if figure not in values:
            raise BlockError(f"bench {name} printed no {figure}")
        if not all(map(math.isfinite, values[figure])):
            raise BlockError(f"bench {name} printed {figure} = {values[figure][-1]}")
    found = {figure: every[-1] for figure, every in values.items() if math.isfinite(every[-1])}
    if not found:
        raise BlockError(f"bench {name} printed no figure")
    return found


# Runs with the cache

def run_deck(name, deck, folder, required=(), minutes=30, cache=CACHE, root=None):
    """Figures of one deck bench at this command's corner, simulated in folder or taken from the cache."""
    text = assemble(deck, folder, root)
    key = cache_key(text, folder)
    cache = Path(cache)
    cache.mkdir(parents=True, exist_ok=True)
    entry = cache / f"{key}.json"
    corner = os.environ.get("SIGNOFF_CORNER", "")

    # One process simulates a key while the others wait for its file.
    with open(cache / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if entry.exists():
            record = json.loads(entry.read_text())
            note(f"block {name} at {corner}: figures from {entry}, simulated in {record['folder']}")
            return figures_of(record["values"], required, name)

        note(f"block {name} at {corner}: simulating in {folder}")
        log, seconds = simulate(folder, minutes)
        check(log, text, folder / "run.log")
        values = printed(log)
        figures = figures_of(values, required, name)
        note(f"block {name} at {corner}: {seconds:.1f} CPU seconds")

        # Write beside the entry and rename, so that no reader sees half a file.
        record = {"bench": name, "corner": corner, "folder": str(folder), "cpu_seconds": round(seconds, 2), "values": values}
        partial = entry.with_name(f"{key}.{os.getpid()}.partial")
        partial.write_text(json.dumps(record, indent=1) + "\n")
        os.replace(partial, entry)
        return figures


def run_blocks(names, folder, benches=BENCHES, cache=CACHE, minutes=30):
    """{bench: {figure: value}} of the named block benches at this command's corner.

    names is a list of benches/NAME.sp decks, each of which must print its
    figures in FIGURES, or a mapping of names to the figures required. Each
    runs in folder/NAME. A name printed more than once gives its last value.
    """
    wanted = names if isinstance(names, dict) else {name: FIGURES.get(name, ()) for name in names}
    found = {}
    for name, required in wanted.items():
        deck = Path(benches) / f"{name}.sp"
        if not deck.exists():
            raise BlockError(f"there is no block bench {deck}")
        found[name] = run_deck(name, deck, Path(folder) / name, required, minutes, cache)
    return found
