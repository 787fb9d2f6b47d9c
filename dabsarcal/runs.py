"""Block runs inside a command bench."""

import math
import os
import re
import resource
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

# figures that the model reads from each block bench
MODEL_FIGURES = {
    "dac": ("alpha", "sampling_gain", "full_scale_ratio", "fraction_units"),
    "driver": ("settle_error_lsb", "residue_driver_ratio"),
    "switch": ("droop_in_range_lsb", "droop_lsb_case0", "droop_lsb_case4", *(f"ron_at_{step}" for step in range(11))),
    "comparator_offset": ("offset_mv",),
    "comparator_noise": ("noise_mv",),
    "comparator_delay": ("decision_ns",),
    # The model looks up the history bench's figures by name, so none is required here.
    "comparator_history": (),
}

PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class RunError(Exception):
    pass


def note(text):
    print(text, file=sys.stderr, flush=True)


def environment(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise RunError(f"SIGNOFF_{name} is not set: block runs belong to a signoff command bench")
    return value


def folder(name):
    """The run folder of bench NAME under this command's own folder."""
    path = Path(environment("DIR")) / name
    path.mkdir(parents=True, exist_ok=True)
    return path


def write_deck(name, params=()):
    """Run deck of bench NAME: the corner's header and netlist, then the bench itself."""
    body = BENCHES / f"{name}.cir"
    if not body.exists():
        raise RunError(f"there is no bench {body}")
    lines = [f"* {name} at {os.environ.get('SIGNOFF_CORNER', '?')}",
             f".include {environment('HEADER')}",
             f".include {environment('NETLIST')}",
             *params,
             # ngspice looks for the bench's own relative includes beside benches/NAME.cir
             f".include {body}",
             ".end"]
    deck = folder(name) / "run.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def printed(text):
    """Last value of each 'name = value' line, nan where the value is no number."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                found[match[1].lower()] = math.nan
    return found


def simulate(deck, minutes):
    """Run ngspice on deck in its folder, one thread, and return the log's text and its CPU seconds."""
    log = deck.with_name("run.log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdin=subprocess.DEVNULL,
                                   stdout=output, stderr=subprocess.STDOUT, start_new_session=True,
                                   env=os.environ | {"OMP_NUM_THREADS": "1"})
        try:
            status = process.wait(minutes * 60)
        except subprocess.TimeoutExpired:
            try:
                os.killpg(process.pid, signal.SIGKILL)
            except ProcessLookupError:
                pass
            process.wait()
            raise RunError(f"ngspice ran over {minutes} minutes; see {log}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if status != 0:
        raise RunError(f"ngspice exited with {status}; see {log}")
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return log.read_text(errors="replace"), seconds


def run(name, figures=(), minutes=30, params=()):
    """Every finite figure that bench NAME prints at this corner, after checking the named ones."""
    deck = write_deck(name, params)
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    note(f"block {name} at {corner}: running in {deck.parent}")
    text, seconds = simulate(deck, minutes)
    note(f"block {name} at {corner}: {seconds:.1f} CPU seconds")

    values = printed(text)
    for figure in figures:
        if figure not in values:
            raise RunError(f"{name} printed no {figure}; see {deck.with_name('run.log')}")
        if not math.isfinite(values[figure]):
            raise RunError(f"{name} printed {figure} = {values[figure]}; see {deck.with_name('run.log')}")
    return {figure: value for figure, value in values.items() if math.isfinite(value)}


def run_blocks(names, minutes=30):
    """{bench: {figure: value}} of the named block benches, each in its own folder."""
    return {name: run(name, MODEL_FIGURES[name], minutes) for name in names}
