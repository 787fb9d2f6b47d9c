"""Converter model and controller arithmetic."""

import numpy as np
import pytest

from dabsarcal import constants as k
from dabsarcal import controller
from dabsarcal import model
from dabsarcal import sar


def lfsr_by_shifts(state, shifts=controller.LFSR_STEPS):
    for _ in range(shifts):
        feedback = ((state >> 30) ^ (state >> 27)) & 1
        state = ((state << 1) | feedback) & ((1 << controller.LFSR_BITS) - 1)
    return state


def test_lfsr_matches_one_shift_at_a_time():
    print("comparing the pair's LFSR step with 32 single shifts")
    state = controller.LFSR_SEED
    for _ in range(5000):
        assert controller.lfsr_advance(state) == lfsr_by_shifts(state)
        state = lfsr_by_shifts(state)


def test_pair_plan_alternates_side_every_pass_and_order_every_two():
    print("reading the plans of the first five passes")
    plans = controller.pair_plans(5 * k.UNARY_ELEMENTS)
    firsts = [plans[index * k.UNARY_ELEMENTS] for index in range(5)]
    assert [plan.side for plan in firsts] == ["p", "n", "p", "n", "p"]
    assert [plan.swapped_first for plan in firsts] == [False, False, True, True, False]
    assert [plan.element for plan in plans[:33]] == list(range(31)) + [0, 1]


def test_dither_moves_the_sample_over_the_lower_window_and_inside_the_lsb():
    print("reading the dither of 4096 pairs")
    converter = model.Converter(model.Parameters(alpha=1.0, fraction_units=0.613), *model.nominal_units())
    plans = controller.pair_plans(4096)
    levels_p = np.array([plan.dither[0] for plan in plans])
    levels_n = np.array([plan.dither[1] for plan in plans])
    unary = list(k.UNARY_GROUPS[1])
    assert np.all(levels_p[:, unary] == -levels_n[:, unary])
    assert set(np.unique(levels_p[:, 31:])) == {-1, 0, 1}
    assert not np.array_equal(levels_p[:, 31:], levels_n[:, 31:])
    lower = levels_p[:, 31:35] @ [4, 2, 1, 1] - levels_n[:, 31:35] @ [4, 2, 1, 1]
    print("lower array shifts", np.unique(lower))
    assert np.ptp(lower) >= 24 and len(np.unique(lower)) >= 25
    shift = -converter.dither_shift(model.plan_table(plans))
    print("shift range", shift.min(), shift.max())
    assert shift.max() > 100 and shift.min() < -100
    fractions = np.unique(np.round(shift % 1, 3) % 1)
    print("places inside an LSB", fractions)
    assert len(fractions) == 5


def test_first_pair_dithers_the_lower_elements_on_both_sides():
    plan = controller.pair_plans(1)[0]
    for levels in plan.dither:
        assert sum(level != 0 for level in levels[31:]) >= 2
    assert plan.dither[0][31:] != plan.dither[1][31:]


def test_fine_code_holds_the_code_in_its_upper_bits():
    print("comparing fine codes with codes over and beyond the range")
    one = 1 << controller.VALUE_FRACTION
    for value in range(-520 * one, 520 * one, one // 8 + 12345):
        assert controller.code_fine_of(value) >> 2 == controller.code_of(value)
    assert controller.code_fine_of(0) == 2048
    assert controller.code_fine_of(one // 4) == 2049
    assert controller.code_fine_of(-1) == 2047


def test_code_centre_gives_its_own_code():
    print("converting code centres with nominal capacitors")
    converter = model.Converter(model.Parameters(), *model.nominal_units())
    state = controller.Controller()
    codes = np.array([0, 1, 15, 16, 255, 256, 511, 512, 767, 1007, 1008, 1022, 1023])
    assert list(model.codes_of(state, converter.convert_normal(codes - 511.5))) == list(codes)


@pytest.mark.parametrize("swap", [None, (0, "p"), (17, "n"), (30, "p")])
def test_model_decides_as_the_charge_equations(swap):
    print(f"comparing decisions with sar.convert, swap {swap}")
    # without a top-plate parasitic, as the charge equations have none
    units_p, units_n = model.draw_units(3)
    converter = model.Converter(model.Parameters(alpha=1.0), units_p, units_n)
    levels = np.linspace(-500.3, 500.7, 41)
    dither = controller.pair_plans(3)[2].dither
    if swap is None:
        decisions = converter.convert_normal(levels)
        expected = [sar.convert(x, list(units_p), list(units_n))[2] for x in levels]
    else:
        plan = controller.Pair(0, swap[0], swap[1], False, dither)
        _, decisions = converter.convert_pairs([plan] * len(levels), levels)
        expected = [sar.convert(x, list(units_p), list(units_n), swap=swap, dither=dither)[2] for x in levels]
    assert decisions.tolist() == expected


def test_controller_value_is_the_charge_equations_value():
    print("comparing D with sar.convert at nominal weights")
    state = controller.Controller()
    for x in np.linspace(-520, 520, 57):
        for swap in (None, (4, "p"), (29, "n")):
            _, value, decisions = sar.convert(x, swap=swap)
            assert state.value(decisions, swap) == int(value * 2 ** controller.VALUE_FRACTION)


def test_freeze_rounds_to_twelve_fraction_bits():
    print("freezing weights half a step either side of a 9.12 value")
    state = controller.Controller(pair_limit=0)
    half = 1 << 9
    state.weights = [controller.NOMINAL + half, controller.NOMINAL + half - 1] + [controller.NOMINAL] * 29
    assert state.next_pair() is None
    assert state.frozen
    assert state.weights[:2] == [controller.NOMINAL + 2 * half, controller.NOMINAL]


def test_pairs_near_the_ends_make_no_update():
    # The first pair's dither adds 69 LSB to the held value.
    print("calibrating element 0 on pairs that end near either end")
    for level, moves in ((-574.0, False), (-554.0, True), (416.0, True), (436.0, False)):
        units_p, units_n = model.nominal_units()
        units_p[0] += 2
        converter = model.Converter(model.Parameters(), units_p, units_n)
        state = controller.Controller()
        plan = state.next_pair()
        normal, swapped = converter.convert_pairs([plan], np.array([level]))
        code, *_ = state.calibrate(plan, normal[0].tolist(), swapped[0].tolist())
        assert (state.weights[0] != controller.NOMINAL) == moves, (level, code)


def test_agreement_with_the_model_itself_is_exact():
    print("feeding the model's own codes back as transistor codes")
    parameters = model.Parameters()
    first = model.compare_with_transistors(parameters, [64, 192, 258, 509, 514, 765, 832, 960], (0, 0))
    pair = (first["model_pair_normal_code"], first["model_pair_swapped_code"])
    print("model pair codes", pair)
    figures = model.compare_with_transistors(parameters, [64, 192, 258, 509, 514, 765, 832, 960], pair)
    assert figures["model_ramp_difference_lsb"] == 0
    assert figures["model_pair_difference_lsb"] == 0
    assert figures["model_pair_normal_code"] - figures["model_pair_swapped_code"] == -8
    shifted = model.compare_with_transistors(parameters, [64, 192, 258, 511, 514, 765, 832, 960], (pair[0], pair[1] + 2))
    assert shifted["model_ramp_difference_lsb"] == 2
    assert shifted["model_pair_difference_lsb"] == 2


def test_a_difference_in_the_later_conversion_cancels_with_the_order():
    print("calibrating with 0.034 LSB sgn(x) added to the later conversion of each pair")
    units_p, units_n = model.draw_units(1)
    signal, _ = model.test_sine()
    times = model.pair_times_ns(controller.RESET_PAIR_LIMIT)
    converter = model.Converter(model.Parameters(), units_p, units_n)
    state, _ = model.calibrate(converter, signal, noisy=False, later_shift=0.034 * np.sign(signal(times)))
    errors = model.group_errors(state, converter)
    print("group errors", np.round(errors, 3))
    assert np.all(np.abs(errors) < 0.1)


def test_ideal_capacitors_keep_unbiased_weights_under_noise():
    print("calibrating ideal capacitors with 0.3 mV of comparator noise")
    parameters = model.Parameters(noise_mv=0.3)
    converter = model.Converter(parameters, *model.nominal_units(), seed=5)
    signal, _ = model.test_sine()
    state, _ = model.calibrate(converter, signal)
    errors = model.weight_errors(state, converter)
    print("mean unary weight error", errors.mean())
    assert abs(errors.mean()) < 0.02
    assert np.all(np.abs(errors) < 0.25)


def test_array_is_read_from_the_netlist():
    print("reading cap_array's capacitors from its netlist")
    with open("circuits/cap_array.spice") as netlist:
        text = netlist.read()
    array = model.array_capacitors(text)
    assert [len(element) for element in array] == [8] * 31 + [4, 2, 1, 1, 1]
    assert all(size == pytest.approx(1.0) for element in array[:35] for size in element)
    assert array[35][0] == pytest.approx(model.FRACTION_UNITS)
    slipped = text.replace("xe32u1 top b32", "xe32u1 top b33")
    assert [len(element) for element in model.array_capacitors(slipped)][31:] == [4, 1, 2, 1, 1]
    with pytest.raises(ValueError, match="no cap_array"):
        model.array_capacitors(text.replace("cap_array", "cap_other"))


def test_calibration_of_many_matches_the_controller():
    print("calibrating three converters together and one at a time with the controller")
    parameters = model.Parameters(noise_mv=0.4, droop_lsb=0.5, settle_fraction=1e-4)
    signal, _ = model.test_sine()
    pairs = 3 * k.UNARY_ELEMENTS * 4 + 7
    converters = [model.Converter(parameters, *model.draw_units(seed), seed=seed) for seed in (1, 2, 3)]
    together = model.calibrate_many(converters, [signal, model.dc(310.0), model.dc(-500.0)], pairs)

    # the same draws again, pair by pair through the controller
    for (state, _), seed, lane_signal in zip(together, (1, 2, 3), [signal, model.dc(310.0), model.dc(-500.0)]):
        converter = model.Converter(parameters, *model.draw_units(seed), seed=seed)
        plans = controller.pair_plans(pairs)
        times = model.pair_times_ns(pairs)
        held = converter.sample(lane_signal, times, True)
        normal, swapped = converter.convert_pairs(plans, held, lane_signal, times, True)
        reference = controller.Controller(pair_limit=pairs)
        for plan, one, two in zip(plans, normal.tolist(), swapped.tolist()):
            reference.calibrate(plan, one, two)
        assert reference.frozen
        assert state.weights == reference.weights


def test_trip_point_follows_the_state_and_the_last_decision():
    print("reading the trip point at the history bench's own states, ff_hot figures of its sweep")
    points = ((0, 0, -0.049), (64, 0, -0.034), (128, 0, -0.020), (248, 0, -0.058),
              (0, 64, 0.306), (0, 128, 0.293), (0, 248, 0.250))
    parameters = model.Parameters(history=points, sampling_gain=1.0)
    converter = model.Converter(parameters, *model.nominal_units())
    volts_per_lsb = k.FS / 512 * 1e3
    trip = lambda a, b, previous: converter.trip_shift_lsb(np.array([a]), np.array([b]), np.array([previous]))[0] * volts_per_lsb - 0.049
    assert trip(0, 0, 0) == pytest.approx(-0.049)
    for a, b, value in points[1:4]:
        assert trip(a, b, -1) == pytest.approx(value)
    for a, b, value in points[4:]:
        assert trip(a, b, 1) == pytest.approx(value)
    # a mixed state after a low decision starts from the VREF axis and adds the ground axis's change from 64 units
    assert trip(128, 248, -1) == pytest.approx(-0.020 + 0.250 - 0.306)
    assert trip(128, 248, 1) == pytest.approx(0.250 + -0.020 - -0.034)
    with pytest.raises(ValueError, match="each axis"):
        model.Converter(model.Parameters(history=points[:4]), *model.nominal_units())


def test_calibration_in_blocks_follows_the_controller_through_a_phase_update():
    print("calibrating a DC input past the first phase update, together and pair by pair")
    pairs = controller.PHASE_PAIRS + 2 * k.UNARY_ELEMENTS
    parameters = model.Parameters(alpha=0.96)
    converter = model.Converter(parameters, *model.draw_units(4))
    signal = model.dc(16.9)
    (state, _), = model.calibrate_many([converter], [signal], pairs, noisy=False)

    reference = controller.Controller(pair_limit=pairs)
    times = model.pair_times_ns(pairs)
    phases = set()
    while (plan := reference.next_pair()) is not None:
        phases.add(reference.phase)
        normal, swapped = converter.convert_pairs([plan], np.array([16.9]), signal, times[plan.index:plan.index + 1])
        reference.calibrate(plan, normal[0].tolist(), swapped[0].tolist())
    print("phases", sorted(phases))
    assert len(phases) == 2
    assert state.weights == reference.weights
