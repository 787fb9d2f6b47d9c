"""Logic bench charge model and result reading."""

import pytest

from dabsarcal import constants as k
from dabsarcal import controller
from dabsarcal import logic_bench as bench
from dabsarcal import sar

# inputs in LSB, clear of every decision threshold
INPUTS = [x + 0.37 for x in range(-530, 530, 9)]


def milli(x):
    return round(bench.INPUT_SCALE * x)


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
    for x in INPUTS:
        assert bench.decisions(milli(x), caps, held) == sar.convert(x, dither=pair.dither)[2], x
        swapped = sar.convert(x, swap=pair.swap, dither=pair.dither)[2]
        assert bench.decisions(milli(x), caps, held, pair.swap) == swapped, x


def test_mismatched_arrays_decide_as_the_conversion_model():
    case = bench.draw_case()
    units = {side: [c / bench.CAP_SCALE for c in case.caps[side]] for side in "pn"}
    pair = controller.pair_plans(45)[44]
    held = bench.held_levels(pair.dither)
    for x in INPUTS:
        model = sar.convert(x, units["p"], units["n"], swap=pair.swap, dither=pair.dither)[2]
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
    normal = [code for code, swapped, calibrating in want.codes if calibrating and not swapped]
    assert len(normal) == case.pair_limit
    assert {15, 16, 1007, 1008} <= set(normal)
    assert want.frozen
    assert all(w % (1 << 10) == 0 for w in want.weights[-1])
    assert want.codes[-1][2] == 0


def write_result(path, want, lines=None):
    rows = [f"code {c} {s} {k_}" for c, s, k_ in want.codes]
    rows += [f"weights {frame} " + " ".join(map(str, weights)) for frame, weights in enumerate(want.weights)]
    rows += [f"frozen {int(want.frozen)}", f"pairs {want.pairs}", "end"]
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
    rows[3] = "code 1 0 0" if not rows[3].startswith("code 1 ") else "code 2 0 0"
    frame = len(want.codes) + 5
    words = rows[frame].split()
    words[2] = str(int(words[2]) + 1)
    words[7] = str(int(words[7]) + 1024)
    rows[frame] = " ".join(words)
    write_result(tmp_path / "result.txt", want, rows)
    assert len(bench.compare(want, bench.read_result(tmp_path / "result.txt"))) == 3


def test_truncated_result_fails(tmp_path, want):
    rows = write_result(tmp_path / "result.txt", want)
    write_result(tmp_path / "result.txt", want, rows[:100])
    mismatches = bench.compare(want, bench.read_result(tmp_path / "result.txt"))
    assert len(mismatches) > len(want.codes) - 100


def test_garbled_line_fails(tmp_path, want):
    rows = write_result(tmp_path / "result.txt", want)
    write_result(tmp_path / "result.txt", want, rows[:-1] + ["pairs one", "end"])
    assert len(bench.compare(want, bench.read_result(tmp_path / "result.txt"))) >= 1


def test_missing_result_is_an_error(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_result(tmp_path / "result.txt")
