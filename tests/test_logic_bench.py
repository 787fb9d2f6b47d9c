"""Logic bench charge model and result reading."""

import math

import pytest

from dabsarcal import constants as k
from dabsarcal import controller
from dabsarcal import logic_bench as bench
from dabsarcal import sar

# inputs in LSB, clear of every decision threshold
INPUTS = [x + 0.37 for x in range(-530, 530, 9)]


def milli(x):
    return round(bench.INPUT_SCALE * x)


def float_decisions(x, caps, held, swap=None):
    """Decisions from the residue in LSB, in floating point, one unit of the nominal array an LSB."""
    scale = {side: bench.LEVEL_SCALE / bench.INPUT_SCALE / sum(caps[side]) for side in "pn"}
    residue = x
    for side, sign in (("p", -1), ("n", 1)):
        residue += sign * scale[side] * sum(c * h for c, h in zip(caps[side], held[side]))
    taken = []
    for drives in sar._steps(swap):
        d = 1 if residue > 0 else -1
        taken.append(d)
        for side, element in drives:
            residue -= d * scale[side] * caps[side][element]
    taken.append(1 if residue > 0 else -1)
    return taken


def dither_shift(dither):
    """Residue moved by a dither on the nominal array, in LSB."""
    units = [c / bench.CAP_SCALE for c in bench.nominal_caps()["p"]]
    levels_p, levels_n = dither
    return sum(u * (n - p) for u, p, n in zip(units, levels_p, levels_n))


def test_seed_dithers_the_lower_elements_of_both_sides_in_the_first_pair():
    levels_p, levels_n = controller.pair_plans(1)[0].dither
    lower = slice(k.UNARY_ELEMENTS, controller.ELEMENTS_PER_SIDE)
    print("first pair, elements 31 to 35:", levels_p[lower], levels_n[lower])
    assert sum(map(abs, levels_p[lower])) >= 2 and sum(map(abs, levels_n[lower])) >= 2
    assert levels_p[lower] != levels_n[lower]


@pytest.mark.parametrize("index, phase", [(0, 0), (1, 0), (77, 0), (1, 9), (77, 31)])
def test_dither_takes_the_lfsr_bits_of_each_element(index, phase):
    print(f"reading the levels of pair {index} at phase {phase}")
    state = controller.LFSR_SEED
    for _ in range(32 * index):
        state = ((state << 1) | ((state >> 30 ^ state >> 27) & 1)) & ((1 << 31) - 1)
    bit = lambda n: state >> n & 1
    levels_p, levels_n = controller.pair_plan(index, state, phase).dither
    unary_bit = {16: 0, 17: 1, 18: 1, 19: 2, 20: 2, 21: 2, 22: 2}
    total = sum(bit(3 + place) << place for place in range(5)) + phase
    window, carry = total % 32, total // 32
    for element in range(controller.ELEMENTS_PER_SIDE):
        if element in unary_bit:
            want_p = 1 if bit(unary_bit[element]) else -1
            want_n = -want_p
        elif element == 23:
            want_p = 1 if carry else -1
            want_n = -want_p
        elif 31 <= element < 35:
            want_p = levels_p[element]
            want_n = -1 if window >= 16 else 1
        elif element == 35:
            want_p = bit(8) - bit(9)
            want_n = bit(10) - bit(11)
        else:
            want_p = want_n = 0
        assert (levels_p[element], levels_n[element]) == (want_p, want_n), element
    assert sum(level * units for level, units in zip(levels_p[31:35], (4, 2, 1, 1))) == window % 16 - 8
    lower = sum(units * (p - n) for p, n, units in zip(levels_p[31:35], levels_n[31:35], (4, 2, 1, 1)))
    assert lower == window - 16


def test_phase_moves_by_the_code_the_window_and_the_fraction():
    print("stepping the phase from pairs with known bits")
    # window 11, fraction levels p +1 and n -1 round 1.226 + 0.5 to 2
    lfsr = 11 << 3 | 0b1001 << 8
    assert controller.phase_step(lfsr) == 11 + 1 + 2
    assert controller.next_phase(30, lfsr, 700) == (30 + 14 + 700) % 32
    # fraction levels p -1 and n +1 round -1.226 + 0.5 to -1
    assert controller.phase_step(0b0110 << 8) == 0
    assert controller.phase_step(31 << 3) == 0


def test_phase_puts_the_window_of_a_dc_input_on_carries():
    print("converting a DC input on the nominal array through two phase updates")
    caps = bench.nominal_caps()
    for x in (16.9, -17.1, 0.3, 100.3, -205.75):
        model = controller.Controller(phase_pairs=4)
        for _ in range(12):
            pair = model.next_pair()
            normal, swapped = bench.convert_frame(milli(x), caps, pair, droop=0)
            model.calibrate(pair, normal, swapped)
        phase = model.phase
        # One code places the input to within about an LSB, so the window of the next pair
        # starts within 1.5 LSB of a multiple of 32 LSB.
        lowest = x - (phase + 111)
        assert abs((lowest + 16) % 32 - 16) < 1.5, (x, phase)


def test_fine_code_holds_the_code_in_its_upper_bits():
    model = controller.Controller()
    values = [v << 19 for v in range(-4200, 4200)] + [-(1 << 35), (1 << 35) - 1, -1, 0, 1]
    for value in values:
        fine = controller.code_fine_of(value)
        assert 0 <= fine < 4096 and fine >> 2 == controller.code_of(value), value
    # On the nominal array D lies half an LSB above floor(x), up to the ends of the range.
    for x in INPUTS:
        decisions = bench.decisions(milli(x), bench.nominal_caps(), bench.held_levels(None))
        assert model.convert_fine(decisions) == 4 * min(max(math.floor(x), -512), 511) + 2050, x


def test_integer_model_decides_as_the_conversion_model():
    caps = bench.nominal_caps()
    held = bench.held_levels(None)
    for x in INPUTS:
        assert bench.decisions(milli(x), caps, held) == sar.convert(x)[2], x


@pytest.mark.parametrize("index", [0, 17, 40, 93])
def test_swapped_and_dithered_decisions_follow_the_conversion_model(index):
    pair = controller.pair_plans(index + 1)[index]
    caps = bench.nominal_caps()
    held = bench.held_levels(pair.dither)
    shift = dither_shift(pair.dither)
    for x in INPUTS:
        assert bench.decisions(milli(x), caps, held) == sar.convert(x + shift)[2], x
        swapped = sar.convert(x + shift, swap=pair.swap)[2]
        assert bench.decisions(milli(x), caps, held, pair.swap) == swapped, x


def test_mismatched_arrays_decide_as_the_conversion_model():
    case = bench.draw_case()
    pair = controller.pair_plans(45)[44]
    held = bench.held_levels(pair.dither)
    for x in INPUTS:
        model = float_decisions(x, case.caps, held, pair.swap)
        assert bench.decisions(milli(x), case.caps, held, pair.swap) == model, x


def test_nominal_codes_match_the_conversion_model():
    caps = bench.nominal_caps()
    held = bench.held_levels(None)
    model = controller.Controller()
    for x in INPUTS:
        assert model.convert(bench.decisions(milli(x), caps, held)) == sar.convert(x)[0], x


def test_droop_reaches_only_the_later_conversion():
    caps = bench.nominal_caps()
    pairs = controller.pair_plans(3 * k.UNARY_ELEMENTS)
    held = bench.held_levels(pairs[0].dither)
    x = milli(40.1)
    normal, swapped = bench.convert_frame(x, caps, pairs[0], droop=300)
    assert normal == bench.decisions(x, caps, held)
    assert swapped == bench.decisions(x - 300, caps, held, pairs[0].swap)

    late = pairs[2 * k.UNARY_ELEMENTS]
    assert late.swapped_first
    held = bench.held_levels(late.dither)
    normal, swapped = bench.convert_frame(x, caps, late, droop=300)
    assert normal == bench.decisions(x - 300, caps, held)
    assert swapped == bench.decisions(x, caps, held, late.swap)


def test_case_covers_both_sides_both_orders_and_the_skip_limits():
    case = bench.draw_case()
    assert case == bench.draw_case()
    plans = controller.pair_plans(case.pair_limit)
    assert {(plan.side, plan.swapped_first) for plan in plans} == {("p", False), ("n", False), ("p", True), ("n", True)}

    want = bench.run_model(case)
    normal = [code for code, swapped, calibrating, _ in want.codes if calibrating and not swapped]
    assert len(normal) == case.pair_limit
    assert {15, 16, 1007, 1008} <= set(normal)
    assert want.frozen
    assert all(w % (1 << 10) == 0 for w in want.weights[-1])
    assert want.codes[-1][2] == 0


def write_result(path, want, lines=None, off_vcm=0):
    rows = [f"code {c} {s} {k_} {f}" for c, s, k_, f in want.codes]
    rows += [f"weights {frame} " + " ".join(map(str, weights)) for frame, weights in enumerate(want.weights)]
    rows += [f"held {frame} " + " ".join(map(str, held["p"] + held["n"])) for frame, held in enumerate(want.held)]
    rows += [f"frozen {int(want.frozen)}", f"pairs {want.pairs}", f"off_vcm {off_vcm}", "end"]
    path.write_text("\n".join(lines if lines is not None else rows) + "\n")
    return rows


@pytest.fixture(scope="module")
def want():
    return bench.run_model(bench.draw_case())


def test_exact_result_has_no_mismatch(tmp_path, want):
    write_result(tmp_path / "result.txt", want)
    assert bench.compare(want, bench.read_result(tmp_path / "result.txt")) == []


def test_each_wrong_code_and_weight_counts(tmp_path, want):
    rows = write_result(tmp_path / "result.txt", want)
    words = rows[3].split()
    words[4] = str(int(words[4]) ^ 1)
    rows[3] = " ".join(words)
    frame = len(want.codes) + 5
    words = rows[frame].split()
    words[2] = str(int(words[2]) + 1)
    words[7] = str(int(words[7]) + 1024)
    rows[frame] = " ".join(words)
    write_result(tmp_path / "result.txt", want, rows)
    assert len(bench.compare(want, bench.read_result(tmp_path / "result.txt"))) == 3


def test_wrong_held_level_and_a_plate_off_vcm_count(tmp_path, want):
    rows = write_result(tmp_path / "result.txt", want, off_vcm=2)
    first_pair = next(frame for frame, held in enumerate(want.held) if any(held["p"]))
    line = len(want.codes) + len(want.weights) + first_pair
    words = rows[line].split()
    assert words[:2] == ["held", str(first_pair)]
    fraction = 2 + controller.FRACTION_ELEMENT
    words[fraction] = "0" if words[fraction] != "0" else "1"
    rows[line] = " ".join(words)
    write_result(tmp_path / "result.txt", want, rows)
    mismatches = bench.compare(want, bench.read_result(tmp_path / "result.txt"))
    print(mismatches)
    assert len(mismatches) == 2


def test_truncated_result_fails(tmp_path, want):
    rows = write_result(tmp_path / "result.txt", want)
    write_result(tmp_path / "result.txt", want, rows[:100])
    mismatches = bench.compare(want, bench.read_result(tmp_path / "result.txt"))
    assert len(mismatches) > len(want.codes) - 100


def test_garbled_line_fails(tmp_path, want):
    rows = write_result(tmp_path / "result.txt", want)
    write_result(tmp_path / "result.txt", want, rows[:-1] + ["pairs one", "end"])
    assert len(bench.compare(want, bench.read_result(tmp_path / "result.txt"))) >= 1


def test_missing_plate_check_fails(tmp_path, want):
    rows = write_result(tmp_path / "result.txt", want)
    write_result(tmp_path / "result.txt", want, [row for row in rows if not row.startswith("off_vcm")])
    assert len(bench.compare(want, bench.read_result(tmp_path / "result.txt"))) == 1


def test_missing_result_is_an_error(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_result(tmp_path / "result.txt")
