"""Controller logic bench."""

import dataclasses
import math
import os
import random
import resource
import shutil
import subprocess
import sys
from pathlib import Path

from . import constants as k
from . import controller
from . import sar

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TESTBENCH = ROOT / "benches" / "logic_tb.sv"
RESET_TESTBENCH = ROOT / "benches" / "logic_reset_tb.sv"
CASE_FILE = "logic_case.txt"
RESULT_FILE = "logic_result.txt"

# Capacitances are integers in thousandths of a unit, inputs in thousandths of an LSB.
# One unit moved by one level is one LSB on the nominal array, whose total is the
# level scale in thousandths.
CAP_SCALE = 1000
INPUT_SCALE = 1000
FRACTION_UNITS = 0.61
ELEMENTS = controller.ELEMENTS_PER_SIDE
NOMINAL_UNITS = [k.UNARY_UNITS] * k.UNARY_ELEMENTS + list(k.LOWER_UNITS) + [FRACTION_UNITS]
LEVEL_SCALE = round(CAP_SCALE * sum(NOMINAL_UNITS)) * INPUT_SCALE // CAP_SCALE

SEED = 1021
MISMATCH = 0.03
PASSES = 4
PAIRS = PASSES * k.UNARY_ELEMENTS
LEADING_FRAMES = 6
TRAILING_FRAMES = 40
AMPLITUDE_LSB = 505.0
CYCLES_PER_FRAME = 0.0913
PHASE = 0.4

# The testbench moves the dither's phase every 2^5 pairs, so that its pairs see the phase move.
PHASE_PAIRS = 1 << 5

# The held input droops by 0.25 LSB before the later conversion of a pair, so that the
# order of the two conversions shows in the codes.
DROOP = 250

# normal codes on either side of the skip limits, each placed in the first pair from the
# given one where the two conversions differ
EDGE_TARGETS = [(20, 15), (21, 16), (50, 1007), (51, 1008), (80, 16), (81, 15), (110, 1008), (111, 1007)]

TIMEOUT_S = 300


class BenchError(Exception):
    pass


@dataclasses.dataclass
class Case:
    caps: dict
    inputs: list
    requests: list
    pair_limit: int
    droop: int = DROOP


def nominal_caps():
    return {side: [round(CAP_SCALE * u) for u in NOMINAL_UNITS] for side in "pn"}


def draw_case(seed=SEED):
    """Mismatched arrays, a sine sampled once a frame and the frames that request a pair."""
    rng = random.Random(seed)
    units = [k.UNARY_UNITS] * k.UNARY_ELEMENTS + list(k.LOWER_UNITS)
    caps = {}
    for side in "pn":
        caps[side] = [sum(round(CAP_SCALE * (1 + MISMATCH * rng.gauss(0, 1))) for _ in range(n)) for n in units]
    for side in "pn":
        caps[side].append(round(CAP_SCALE * FRACTION_UNITS * (1 + MISMATCH * rng.gauss(0, 1))))

    frames = LEADING_FRAMES + PAIRS + TRAILING_FRAMES
    inputs = [round(INPUT_SCALE * AMPLITUDE_LSB * math.sin(2 * math.pi * CYCLES_PER_FRAME * i + PHASE)) for i in range(frames)]

    # a request at the end of a frame makes the next one a pair, until the weights freeze
    requests = [i >= LEADING_FRAMES - 1 for i in range(frames)]
    case = Case(caps, inputs, requests, PAIRS)
    placer = EdgePlacer()
    run_model(case, placer)
    if placer.pending:
        raise BenchError(f"no pair took the skip-limit codes {[target for _, target in placer.pending]}")
    return case


class EdgePlacer:
    """Moves the input of a few pairs so that their normal code lands on either side of the skip limits."""

    def __init__(self):
        self.pending = list(EDGE_TARGETS)

    def __call__(self, case, model, pair):
        for entry in self.pending:
            first, target = entry
            if pair.index < first:
                continue
            x = edge_input(case, model, pair, target)
            if x is not None:
                self.pending.remove(entry)
                return x
        return None


def edge_input(case, model, pair, target):
    """Input that gives the normal code target and unequal conversions in this pair, or None.

    An equal pair would update by nothing. The search runs in 0.02 LSB steps around the
    dither's shift of the sample.
    """
    held = held_levels(pair.dither)
    total = {side: sum(case.caps[side]) for side in "pn"}
    shift = {side: sum(c * h for c, h in zip(case.caps[side], held[side])) * LEVEL_SCALE / INPUT_SCALE / total[side]
             for side in "pn"}
    start = round(INPUT_SCALE * (target + 0.5 - k.CODES // 2 + shift["p"] - shift["n"]))
    hits = []
    for step in range(-150, 151):
        x = start + step * INPUT_SCALE // 50
        normal, swapped = convert_frame(x, case.caps, pair, case.droop)
        value = model.value(normal)
        if controller.code_of(value) == target and value != model.value(swapped, pair.swap):
            hits.append(x)
    return hits[len(hits) // 2] if hits else None


def write_case(case, path):
    lines = [f"scale {LEVEL_SCALE}", f"droop {case.droop}", f"limit {case.pair_limit}", f"frames {len(case.inputs)}"]
    for side in "pn":
        lines.append(f"caps_{side} " + " ".join(str(c) for c in case.caps[side]))
    for index, (value, request) in enumerate(zip(case.inputs, case.requests)):
        lines.append(f"frame {index} {value} {int(request)}")
    path.write_text("\n".join(lines) + "\n")


def held_levels(dither):
    """Bottom-plate levels at the end of tracking, from a pair's dither or none."""
    if dither is None:
        return {side: [0] * ELEMENTS for side in "pn"}
    return {side: list(levels) for side, levels in zip("pn", dither)}


def decisions(x, caps, held, swap=None):
    """Ten decisions of +1 or -1 for input x (1/1000 LSB) on arrays caps (1/1000 unit).

    The top-plate difference is x + S * shift_p / total_p - S * shift_n / total_n, with S
    the nominal total and shift the sum of C * (level - held level) over a side. It is
    compared multiplied by 1000 * total_p * total_n, in integers, as the testbench does.
    """
    total = {side: sum(caps[side]) for side in "pn"}
    shift = {side: -sum(c * h for c, h in zip(caps[side], held[side])) for side in "pn"}

    def decide():
        charge = x * total["p"] * total["n"] + LEVEL_SCALE * (shift["p"] * total["n"] - shift["n"] * total["p"])
        return 1 if charge > 0 else -1

    taken = []
    for drives in sar._steps(swap):
        d = decide()
        taken.append(d)

        # a positive decision lowers the p plate and raises the n plate
        for side, element in drives:
            shift[side] += caps[side][element] * (-d if side == "p" else d)
    taken.append(decide())
    return taken


def convert_frame(x, caps, pair=None, droop=DROOP):
    """Decisions of one frame: the normal conversion's, and the swapped one's for a pair."""
    if pair is None:
        return decisions(x, caps, held_levels(None)), None
    held = held_levels(pair.dither)
    later = x - droop
    normal_input, swapped_input = (later, x) if pair.swapped_first else (x, later)
    return decisions(normal_input, caps, held), decisions(swapped_input, caps, held, pair.swap)


@dataclasses.dataclass
class Expected:
    codes: list
    weights: list
    frozen: bool
    pairs: int
    updates: int
    held: list = None


def run_model(case, adjust=None):
    """Codes, weights of each frame and the final ones, and pair count that the controller must give.

    adjust(case, model, pair) may return a new input for the frame of each pair.
    """
    model = controller.Controller(pair_limit=case.pair_limit, phase_pairs=PHASE_PAIRS)
    codes = []
    weights = []
    held = []
    updates = 0
    request = False
    for frame, next_request in enumerate(case.requests):
        pair = model.next_pair() if request else None
        weights.append(list(model.weights))
        held.append(held_levels(pair and pair.dither))
        if pair is not None and adjust is not None:
            moved = adjust(case, model, pair)
            if moved is not None:
                case.inputs[frame] = moved

        normal, swapped = convert_frame(case.inputs[frame], case.caps, pair, case.droop)
        if pair is None:
            codes.append((model.convert(normal), 0, 0, model.convert_fine(normal)))
        else:
            code_normal, code_swapped, fine_normal, fine_swapped = model.calibrate(pair, normal, swapped)
            codes += [(code_normal, 0, 1, fine_normal), (code_swapped, 1, 1, fine_swapped)]
            updates += controller.SKIP_MARGIN <= code_normal < k.CODES - controller.SKIP_MARGIN
        request = next_request

    # the frame after the last one
    pair = model.next_pair() if request else None
    weights.append(list(model.weights))
    held.append(held_levels(pair and pair.dither))
    return Expected(codes, weights, model.frozen, model.pairs, updates, held)


@dataclasses.dataclass
class Result:
    codes: list = dataclasses.field(default_factory=list)
    weights: list = dataclasses.field(default_factory=list)
    held: list = dataclasses.field(default_factory=list)
    frozen: int = None
    pairs: int = None
    off_vcm: int = None
    complete: bool = False
    unreadable: list = dataclasses.field(default_factory=list)


def read_result(path):
    result = Result()
    if not path.exists():
        raise BenchError(f"{path} is missing: the testbench wrote no result")
    for line in path.read_text().splitlines():
        words = line.split()
        try:
            if words[0] == "code" and len(words) == 5:
                result.codes.append(tuple(int(w) for w in words[1:]))
            elif words[0] == "weights" and len(words) == 2 + k.UNARY_ELEMENTS and int(words[1]) == len(result.weights):
                result.weights.append([int(w) for w in words[2:]])
            elif words[0] == "held" and len(words) == 2 + 2 * ELEMENTS and int(words[1]) == len(result.held):
                levels = [int(w) for w in words[2:]]
                if not set(levels) <= {-1, 0, 1}:
                    raise ValueError
                result.held.append({"p": levels[:ELEMENTS], "n": levels[ELEMENTS:]})
            elif words[0] == "frozen" and len(words) == 2:
                result.frozen = int(words[1])
            elif words[0] == "pairs" and len(words) == 2:
                result.pairs = int(words[1])
            elif words[0] == "off_vcm" and len(words) == 2:
                result.off_vcm = int(words[1])
            elif words == ["end"]:
                result.complete = True
            else:
                raise ValueError
        except (ValueError, IndexError):
            result.unreadable.append(line)
    return result


def describe(codes, index):
    code, swapped, calibrating, fine = codes[index]
    kind = "swapped" if swapped else "normal" if calibrating else "plain"
    return f"{code}, fine {fine} ({kind})"


def describe_levels(levels):
    return " ".join(f"{side}:" + "".join("+-"[level < 0] if level else "0" for level in levels[side][16:]) for side in "pn")


def compare(want, got):
    """Mismatches between the model and the RTL, each as a line; one for any unreadable output."""
    mismatches = []
    if got.unreadable or not got.complete:
        mismatches.append(f"result incomplete or unreadable: {len(got.unreadable)} bad lines, end line {'found' if got.complete else 'missing'}")
        for line in got.unreadable[:10]:
            print(f"  unreadable: {line!r}")

    for index in range(max(len(want.codes), len(got.codes))):
        if index >= len(got.codes):
            mismatches.append(f"code {index}: RTL gave none, model {describe(want.codes, index)}")
        elif index >= len(want.codes):
            mismatches.append(f"code {index}: RTL {describe(got.codes, index)}, model gave none")
        elif want.codes[index] != got.codes[index]:
            mismatches.append(f"code {index}: RTL {describe(got.codes, index)}, model {describe(want.codes, index)}")

    # weights that each frame converts with, the final ones last, one count an element
    for element in range(k.UNARY_ELEMENTS):
        differ = []
        for frame, weights in enumerate(want.weights):
            rtl = got.weights[frame][element] if frame < len(got.weights) else None
            if rtl != weights[element]:
                differ.append((frame, rtl, weights[element]))
        if differ:
            frame, rtl, model = differ[0]
            mismatches.append(f"weight {element}: differs in {len(differ)} of {len(want.weights)} frames, "
                              f"first in frame {frame}: RTL {rtl}, model {model}")
    # Levels at the end of tracking, from element 16 on, in every frame. The random-decision
    # test has no analog side and expects none.
    if want.held is not None:
        differ = [frame for frame, levels in enumerate(want.held) if frame >= len(got.held) or got.held[frame] != levels]
        if differ:
            frame = differ[0]
            rtl = describe_levels(got.held[frame]) if frame < len(got.held) else "none"
            mismatches.append(f"held levels: differ in {len(differ)} of {len(want.held)} frames, "
                              f"first in frame {frame}: RTL {rtl}, model {describe_levels(want.held[frame])}")
        if got.off_vcm != 0:
            mismatches.append(f"conversions starting with elements off VCM: {got.off_vcm}")
    if got.frozen != int(want.frozen):
        mismatches.append(f"frozen: RTL {got.frozen}, model {int(want.frozen)}")
    if got.pairs != want.pairs:
        mismatches.append(f"pairs: RTL {got.pairs}, model {want.pairs}")
    return mismatches


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def run(command, folder):
    print("running", " ".join(str(part) for part in command), flush=True)
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{Path(command[0]).name} timed out after {TIMEOUT_S} s") from None
    for line in done.stdout.splitlines():
        print("  " + line)
    if done.returncode != 0 or "ERROR" in done.stdout:
        sys.stderr.write(done.stderr)
        raise BenchError(f"{Path(command[0]).name} failed with exit code {done.returncode}")
    return done.stdout


def simulate(testbench, top, folder, *arguments):
    image = folder / f"{top}.vvp"
    run([tool("iverilog"), "-g2012", "-o", image, "-s", top, *RTL, testbench], folder)
    return run([tool("vvp"), "-n", image, *arguments], folder)


def logic_test(folder):
    """Codes and weights of the RTL against the model; the number of mismatches."""
    print(f"drawing the mismatch case, seed {SEED}, {MISMATCH:.0%} unit mismatch", flush=True)
    case = draw_case()
    write_case(case, folder / CASE_FILE)

    print("computing the expected codes with dabsarcal/controller.py", flush=True)
    want = run_model(case)
    print(f"  {len(case.inputs)} frames, {want.pairs} pairs, {want.updates} updates, "
          f"{len(want.codes)} codes, frozen {want.frozen}")
    lsb = [w / (1 << controller.WEIGHT_FRACTION) for w in want.weights[-1]]
    print(f"  final weights {min(lsb):.4f} to {max(lsb):.4f} LSB")

    (folder / RESULT_FILE).unlink(missing_ok=True)
    simulate(TESTBENCH, "logic_tb", folder, f"+case={CASE_FILE}", f"+result={RESULT_FILE}")
    got = read_result(folder / RESULT_FILE)

    print(f"comparing {len(want.codes)} codes and fine codes, the weights and held levels of {len(want.weights)} frames, "
          "the freeze and the pair count", flush=True)
    mismatches = compare(want, got)
    for line in mismatches:
        print("  mismatch:", line)
    return len(mismatches)


def reset_test(folder):
    output = simulate(RESET_TESTBENCH, "logic_reset_tb", folder)
    found = [line.split() for line in output.splitlines() if line.startswith("unknown_bits ")]
    if len(found) != 1 or len(found[0]) != 2 or not found[0][1].isdigit():
        raise BenchError("the reset test printed no count of unknown output bits")
    return int(found[0][1])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)
    folder = folder.resolve()
    status = 0

    try:
        failures = logic_test(folder)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        failures = 1
        status = 1
    print(f"failures = {failures}", flush=True)

    try:
        print(f"unknown_outputs = {reset_test(folder)}", flush=True)
    except BenchError as error:
        print(f"reset test: {error}", file=sys.stderr)
        status = 1

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"CPU time {cpu.ru_utime + cpu.ru_stime + own.ru_utime + own.ru_stime:.1f} s")
    return status


if __name__ == "__main__":
    sys.exit(main())
