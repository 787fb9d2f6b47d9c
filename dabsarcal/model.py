"""Converter model."""

import dataclasses
import functools
import math
import os
import re

import numpy as np

from . import constants as k
from . import controller
from . import measure
from . import sar

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19

# frame timing
CLOCK_NS = 31.25
NORMAL_FIRST_DECISION = 4
PAIR_FIRST_DECISIONS = (5, 18)
# The switches open on the falling edge of cycle 3, and the comparator clock rises at the
# start of each decision cycle.
SAMPLE_NS = 3.5 * CLOCK_NS

# The controller registers q on the falling edge, but the flow times q only for a decision
# that is ready 5 ns after comp_clk rises. A later decision is taken as missed, and the SR
# latch then still holds the decision before it.
CAPTURE_AFTER_CLOCK_NS = 5.0


def unit_farad(width_um, length_um):
    """A cap_cmim at the kit's typical 1.5 fF/um2 and 40 aF/um of edge."""
    return 1.5e-15 * width_um * length_um + 40e-18 * 2 * (width_um + length_um)


UNIT_FARAD = unit_farad(1.7, 1.7)
UNITS_PER_SIDE = 256
UNIT_MISMATCH = 0.03
SEEDS = tuple(range(1, 9))

# Each seed has its own random streams, so that kT/C and comparator noise, the unit
# draws and the comparator offset are independent of one another.
UNIT_STREAM = 0
NOISE_STREAM = 1
OFFSET_STREAM = 2

# Decisions of every conversion, in order: five unary groups, 4C, 2C, C, termination, last.
STEPS = 10
ELEMENTS = controller.ELEMENTS_PER_SIDE
LOWER = range(k.UNARY_ELEMENTS, k.UNARY_ELEMENTS + len(k.LOWER_UNITS))
FRACTION = controller.FRACTION_ELEMENT
FRACTION_UNITS = unit_farad(1.32, 1.32) / UNIT_FARAD

# units of side p that each unary decision moves, for the comparator's trip point
GROUP_UNITS = np.array([k.UNARY_UNITS * len(group) for group in k.UNARY_GROUPS], dtype=float)


def stream(seed, kind, *more):
    return np.random.default_rng((seed, kind, *more))


@dataclasses.dataclass(frozen=True)
class Parameters:
    """Block figures at one corner, in the converter's own terms.

    history holds the comparator's trip point at states of the array, as (units of side p
    on VREF, units of side p on ground, trip point in mV) with side n mirrored.
    """

    temperature: float = 27.0
    alpha: float = k.ALPHA_TT
    full_scale_ratio: float = 1.0
    sampling_gain: float = 1.0
    fraction_units: float = FRACTION_UNITS
    settle_fraction: float = 0.0
    return_fraction: float = 0.0
    droop_lsb: float = 0.0
    droop_slope_v: float = 0.04
    ron_ohm: tuple = ()
    offset_mv: float = 0.0
    history: tuple = ()
    noise_mv: float = 0.0
    decision_ns: float = 0.0
    vdd: float = 1.2

    @classmethod
    def from_blocks(cls, blocks, temperature, vdd):
        """Parameters from the figures of the block benches, {bench: {figure: value}}."""

        def figure(bench, name):
            try:
                return float(blocks[bench][name])
            except KeyError:
                raise KeyError(f"the {bench} bench gave no {name}") from None

        values = dict(
            temperature=temperature,
            vdd=vdd,
            alpha=figure("dac", "alpha"),
            full_scale_ratio=figure("dac", "full_scale_ratio"),
            sampling_gain=figure("dac", "sampling_gain"),
            fraction_units=figure("dac", "fraction_units"),
            settle_fraction=figure("driver", "settle_error_lsb") / UNITS_PER_SIDE,
            return_fraction=figure("driver", "residue_driver_ratio"),
            droop_lsb=figure("switch", "droop_in_range_lsb"),
            ron_ohm=tuple(figure("switch", f"ron_at_{step}") for step in range(11)),
            offset_mv=figure("comparator_offset", "offset_mv"),
        )

        # Take the subthreshold slope of the off switch from its droop with the top plate
        # 0.12 V below ground against at ground, both with the input at 1 V.
        below, at_ground = figure("switch", "droop_lsb_case0"), figure("switch", "droop_lsb_case4")
        if not below > at_ground > 0:
            raise ValueError(f"the switch bench's droops of {below} and {at_ground} LSB give no subthreshold slope")
        values["droop_slope_v"] = 0.12 / math.log(below / at_ground)

        if "comparator_noise" in blocks:
            values["noise_mv"] = figure("comparator_noise", "noise_mv")
        if "comparator_delay" in blocks:
            values["decision_ns"] = figure("comparator_delay", "decision_ns")
        if "comparator_history" in blocks:
            count = int(figure("comparator_history", "history_points"))
            values["history"] = tuple(
                tuple(figure("comparator_history", f"history_{name}{point}{unit}")
                      for name, unit in (("vref_units", ""), ("ground_units", ""), ("trip", "_mv")))
                for point in range(count))
            history_axes(values["history"])
        return cls(**values)

    @property
    def lsb_volts(self):
        return k.FS / 512

    def top_to_lsb(self, millivolts):
        """A top-plate difference in mV as an input-referred number of LSB."""
        return millivolts * 1e-3 / (self.sampling_gain * self.lsb_volts)


def history_axes(points):
    """The sign decision's trip point, and the trip points along each axis of the array's state.

    Returns (t00, (units on VREF, trips)) and (units on ground, trips), each axis without (0, 0).
    """
    origin = [trip for a, b, trip in points if a == 0 and b == 0]
    on_vref = sorted((a, trip) for a, b, trip in points if b == 0 and a > 0)
    on_ground = sorted((b, trip) for a, b, trip in points if a == 0 and b > 0)
    if len(origin) != 1 or not on_vref or not on_ground:
        raise ValueError(f"the history points {points} do not hold (0, 0) and a point on each axis")
    return origin[0], np.array(on_vref).T, np.array(on_ground).T


def array_capacitors(netlist):
    """Capacitors of each element of cap_array in a netlist, in units, from their drawn sizes."""
    match = re.search(r"(?ims)^\.subckt\s+cap_array\s+(\S+)\s+(.*?)$(.*?)^\.ends", netlist)
    if not match:
        raise ValueError("the netlist holds no cap_array")
    top, ports, body = match[1].lower(), match[2].lower().split(), match[3]
    elements = [[] for _ in ports]
    for line in body.splitlines():
        words = line.lower().split()
        if len(words) < 4 or words[0][0] != "x" or words[3] != "cap_cmim":
            continue
        size = dict(word.split("=") for word in words[4:] if "=" in word)
        width, length = (float(size[key].rstrip("u")) for key in ("w", "l"))
        if words[1] != top or words[2] not in ports:
            raise ValueError(f"cap_array: {line.strip()} does not join the top plate to an element")
        elements[ports.index(words[2])].append(unit_farad(width, length) / UNIT_FARAD)
    if len(elements) != ELEMENTS or not all(elements):
        raise ValueError(f"cap_array has {len(elements)} elements, some of them empty")
    return elements


NOMINAL_ARRAY = [[1.0] * size for size in [k.UNARY_UNITS] * k.UNARY_ELEMENTS + list(k.LOWER_UNITS)] + [[FRACTION_UNITS]]


def with_fraction(array, fraction_units):
    """The array with the fraction element's capacitor as the dac bench gives it at the corner."""
    return [list(element) for element in array[:FRACTION]] + [[fraction_units]]


def draw_units(seed, array=NOMINAL_ARRAY, sigma=UNIT_MISMATCH):
    """Units of each element on sides p and n, each capacitor its own draw."""
    rng = stream(seed, UNIT_STREAM)

    def side():
        return np.array([sum(size * (1 + sigma / math.sqrt(size) * rng.standard_normal()) for size in element)
                         for element in array])

    return side(), side()


def nominal_units(array=NOMINAL_ARRAY):
    units = np.array([sum(element) for element in array])
    return units, units.copy()


@dataclasses.dataclass(frozen=True)
class PlanTable:
    """Pair plans as arrays: swaps[0] is the normal plan, swap_of indexes the swapped one.

    dither_p and dither_n hold the tracking levels of the elements in dithered, a row a pair.
    """

    swaps: tuple
    swap_of: np.ndarray
    swapped_first: np.ndarray
    dithered: np.ndarray
    dither_p: np.ndarray
    dither_n: np.ndarray


_TABLES = {}


def plan_table(plans):
    """The arrays of a sequence of plans, kept for the last sequences asked for."""
    known = _TABLES.get(id(plans))
    if known and known[0] is plans:
        return known[1]
    swaps = (None,) + tuple(dict.fromkeys(plan.swap for plan in plans))
    number = {swap: index for index, swap in enumerate(swaps)}
    levels = np.array([plan.dither for plan in plans], dtype=np.int8).reshape(len(plans), 2, ELEMENTS)
    dithered = np.flatnonzero(np.any(levels != 0, axis=(0, 1)))
    table = PlanTable(
        swaps,
        np.array([number[plan.swap] for plan in plans]),
        np.array([plan.swapped_first for plan in plans]),
        dithered,
        levels[:, 0, dithered].astype(float),
        levels[:, 1, dithered].astype(float),
    )
    if len(_TABLES) > 3:
        _TABLES.clear()
    _TABLES[id(plans)] = (plans, table)
    return table


class Converter:
    """One converter: its two arrays, and the block figures of its corner."""

    def __init__(self, parameters, units_p, units_n, seed=None):
        self.parameters = parameters
        self.units = {"p": np.asarray(units_p, float), "n": np.asarray(units_n, float)}
        if any(len(units) != ELEMENTS for units in self.units.values()):
            raise ValueError(f"each side needs {ELEMENTS} elements")

        # The dac bench's alpha counts the fraction capacitor with the parasitic.
        nominal = UNITS_PER_SIDE + parameters.fraction_units
        parasitic = UNITS_PER_SIDE / parameters.alpha - nominal

        # one element moved by one level shifts the residue by its share of the plate
        self.step = {
            side: parameters.full_scale_ratio * units * (nominal + parasitic) / (units.sum() + parasitic)
            for side, units in self.units.items()
        }
        self.plate_farad = {side: (units.sum() + parasitic) * UNIT_FARAD for side, units in self.units.items()}
        self.rng = np.random.default_rng(seed) if seed is not None else None
        self._step_sizes = {}
        self._history = history_axes(parameters.history) if parameters.history else None

    # drive plans

    def step_sizes(self, swap):
        """Residue moved by each of the ten decisions, for a normal (None) or swapped plan."""
        if swap not in self._step_sizes:
            sizes = [sum(self.step[side][element] for side, element in drives) for drives in sar._steps(swap)]
            self._step_sizes[swap] = np.array(sizes + [0.0])
        return self._step_sizes[swap]

    def true_weights(self):
        """Weights the calibration should reach: each half against its own side's reference."""
        reference = {side: self.step[side][LOWER].sum() for side in "pn"}
        return np.array([8 * (self.step["p"][e] / reference["p"] + self.step["n"][e] / reference["n"])
                         for e in range(k.UNARY_ELEMENTS)])

    # analog conversion

    def sample(self, signal, times_ns, noisy):
        """Held differential input in LSB: tracking delay of each switch, then kT/C."""
        p = self.parameters
        volts = p.lsb_volts
        held = np.zeros(len(times_ns))
        for side, sign in (("p", 1), ("n", -1)):
            level = k.VCM + sign * signal(times_ns) * volts / 2
            if p.ron_ohm:
                delay_ns = np.interp(level, np.linspace(0, 1, len(p.ron_ohm)), p.ron_ohm) * self.plate_farad[side] * 1e9
                level = k.VCM + sign * signal(times_ns - delay_ns) * volts / 2
            held += sign * (level - k.VCM) / volts
        if noisy and self.rng is not None:
            kelvin = p.temperature + 273.15
            sigma = math.sqrt(sum(BOLTZMANN * kelvin / c for c in self.plate_farad.values())) / volts
            held += sigma * self.rng.standard_normal(len(held))
        return held

    def droop(self, residue, source, elapsed_ns):
        """Change of the residue from the off switches' leakage over elapsed_ns."""
        p = self.parameters
        if not p.droop_lsb:
            return 0.0
        volts = p.lsb_volts
        thermal = BOLTZMANN * (p.temperature + 273.15) / ELECTRON
        change = np.zeros_like(residue)
        for sign in (1, -1):
            top = k.VCM + sign * residue * volts / 2
            node = k.VCM + sign * source * volts / 2
            across = node - top
            # Subthreshold leakage with the gate at ground: the lower terminal is the source.
            rate = p.droop_lsb / 400 * np.exp(-np.minimum(top, node) / p.droop_slope_v) * (1 - np.exp(-np.abs(across) / thermal))
            change += sign * np.sign(across) * rate * elapsed_ns
        return change

    def trip_shift_lsb(self, on_vref, on_ground, previous):
        """Move of the comparator's trip point from the sign decision's, in LSB.

        on_vref and on_ground are the units of side p that the decisions so far have taken
        to VREF and to ground, and previous the last decision (0 for none). The comparator
        leans away from its last decision, and the history bench reaches its VREF axis by low
        decisions and its ground axis by high ones. The state's trip point therefore starts
        from the axis of the last decision and adds the other axis's change from that axis's
        first point, which fits the bench's mixed states.
        """
        if self._history is None:
            return 0.0
        origin, (vref_units, vref_trips), (ground_units, ground_trips) = self._history
        after_low = np.interp(on_vref, np.r_[0, vref_units], np.r_[origin, vref_trips])
        after_high = np.interp(on_ground, ground_units, ground_trips)
        vref_change = np.interp(on_vref, np.r_[0, vref_units], np.r_[0, vref_trips - vref_trips[0]])
        ground_change = np.interp(on_ground, np.r_[0, ground_units], np.r_[0, ground_trips - ground_trips[0]])
        trip = np.where(previous > 0, after_high + vref_change, after_low + ground_change)
        return self.parameters.top_to_lsb(trip - origin)

    def convert(self, held, swaps, first_decision, signal=None, sample_times_ns=None, noisy=False, start=None, since_ns=0.0,
                plan_of=None):
        """Decisions (samples x 10, +1 or -1) of one conversion of each held value.

        swaps: the drive plans (None or (element, side)), and plan_of the plan of each sample,
        by default the first; first_decision: the frame cycle of decision 1; start: residue already added on the plates, and since_ns the
        time after sampling up to which droop is already in it. Returns the decisions, the
        droop added, and the residue that the DAC moved.
        """
        p = self.parameters
        count = len(held)
        table = np.array([self.step_sizes(swap) for swap in swaps])
        sizes = np.broadcast_to(table[0], (count, table.shape[1])) if plan_of is None else table[plan_of]
        residue = np.array(held, float) + (0 if start is None else start)
        decisions = np.zeros((count, STEPS), dtype=int)
        drooped = np.zeros(count)
        moved_total = np.zeros(count)
        previous = np.zeros(count)
        offset = p.top_to_lsb(p.offset_mv)
        noise = p.top_to_lsb(p.noise_mv)
        on_vref = np.zeros(count)
        on_ground = np.zeros(count)
        elapsed = since_ns
        for step in range(STEPS):
            # let the plates droop until this decision
            now = (first_decision + step) * CLOCK_NS - SAMPLE_NS
            if signal is not None:
                change = self.droop(residue, signal(sample_times_ns + now), now - elapsed)
                residue = residue + change
                drooped += change
            elapsed = now

            # compare what the plates hold, with the last step still settling
            seen = residue + p.settle_fraction * previous
            threshold = offset + self.trip_shift_lsb(on_vref, on_ground, decisions[:, step - 1] if step else 0)
            if noisy and self.rng is not None and noise:
                seen = seen + noise * self.rng.standard_normal(count)
            decision = np.where(seen > threshold, 1, -1)

            # A decision not ready at the capture leaves the latch's last one, which for the
            # first decision belongs to another frame and is taken as wrong.
            if p.decision_ns:
                late = self.decision_time_ns(np.abs(seen - threshold)) > CAPTURE_AFTER_CLOCK_NS
                held_over = decisions[:, step - 1] if step else -decision
                decision = np.where(late, held_over, decision)
            decisions[:, step] = decision

            # A positive unary decision takes side p's elements to ground, a negative one to VREF.
            if step < len(GROUP_UNITS):
                on_ground += (decision > 0) * GROUP_UNITS[step]
                on_vref += (decision < 0) * GROUP_UNITS[step]

            moved = decision * sizes[:, step]
            residue = residue - moved
            moved_total += moved
            previous = moved
        return decisions, drooped, moved_total

    def decision_time_ns(self, overdrive_lsb):
        """Regeneration from the 1 mV decision time, with every ns of it taken as regeneration."""
        p = self.parameters
        millivolts = np.maximum(overdrive_lsb * p.sampling_gain * p.lsb_volts * 1e3, 1e-30)
        tau = p.decision_ns / math.log(p.vdd / 2 / 1e-3)
        return p.decision_ns + tau * np.log(1.0 / millivolts)

    def dither_shift(self, table):
        """Residue moved when the dither elements return to VCM after sampling, from their levels.

        An element of side p held at VREF lowers the p plate when it returns, and one of side
        n raises the difference.
        """
        columns = table.dithered
        return table.dither_p @ self.step["p"][columns] - table.dither_n @ self.step["n"][columns]

    def convert_normal(self, held, signal=None, sample_times_ns=None, noisy=False):
        decisions, _, _ = self.convert(held, [None], NORMAL_FIRST_DECISION, signal, sample_times_ns, noisy)
        return decisions

    def convert_pairs(self, plans, held, signal=None, sample_times_ns=None, noisy=False, later_shift=0.0):
        """Decisions of the normal and the swapped conversion of each pair.

        later_shift adds a residue to the later conversion of each pair only, for tests of
        the order's alternation.
        """
        table = plans if isinstance(plans, PlanTable) else plan_table(plans)
        held = held - self.dither_shift(table)
        swapped_first = table.swapped_first
        first, second = PAIR_FIRST_DECISIONS

        # first conversion, then the second on the plates that the return left
        one, drooped, moved = self.convert(held, table.swaps, first, signal, sample_times_ns, noisy,
                                           plan_of=np.where(swapped_first, table.swap_of, 0))
        start = drooped - self.parameters.return_fraction * moved + later_shift
        last_ns = (first + STEPS - 1) * CLOCK_NS - SAMPLE_NS
        two, _, _ = self.convert(held, table.swaps, second, signal, sample_times_ns, noisy, start=start,
                                 since_ns=last_ns, plan_of=np.where(swapped_first, 0, table.swap_of))
        normal = np.where(swapped_first[:, None], two, one)
        swapped = np.where(swapped_first[:, None], one, two)
        return normal, swapped


# Calibration and figures

PAIR_CYCLES = 32
NORMAL_CYCLES = 16
# Weights are frozen every 2^12 pairs to find where the calibration has settled.
SNAPSHOT_PAIRS = 1 << 12
SETTLE_DB = 0.5


@functools.lru_cache(maxsize=2)
def _lfsr_states(count):
    return tuple(controller.lfsr_states(count))


@functools.lru_cache(maxsize=2)
def _plans(count):
    return tuple(controller.pair_plan(index, lfsr) for index, lfsr in enumerate(_lfsr_states(count)))


# the elements that the controller's dither moves, and their levels for every 12 LFSR bits at one phase
DITHERED = np.array(sorted(set(sum(controller.UNARY_DITHER, ())) | {controller.CARRY_ELEMENT}
                           | set(range(k.UNARY_ELEMENTS, ELEMENTS))))


@functools.lru_cache(maxsize=1 << controller.PHASE_BITS)
def _phase_levels(phase):
    levels = np.array([controller.dither_levels(bits, phase) for bits in range(1 << 12)], dtype=np.int8)
    return levels[:, 0, DITHERED].astype(float), levels[:, 1, DITHERED].astype(float)


def phase_table(base, bits, phase):
    """The plans of base with the controller's dither at one phase, from the low 12 LFSR bits of each pair."""
    levels_p, levels_n = _phase_levels(int(phase))
    return dataclasses.replace(base, dithered=DITHERED, dither_p=levels_p[bits], dither_n=levels_n[bits])


def block_of(table, first, last):
    """The rows first to last of a plan table."""
    return dataclasses.replace(table, swap_of=table.swap_of[first:last], swapped_first=table.swapped_first[first:last],
                               dither_p=table.dither_p[first:last], dither_n=table.dither_n[first:last])


def pair_times_ns(count):
    return np.arange(count) * PAIR_CYCLES * CLOCK_NS + SAMPLE_NS


def frozen(weights, pairs):
    """A controller frozen at pairs with these accumulator weights, rounded by its own freeze."""
    state = controller.Controller(pair_limit=pairs)
    state.weights = [int(weight) for weight in weights]
    state.pairs = pairs
    state.freeze()
    return state


def calibrate(converter, signal, pairs=controller.RESET_PAIR_LIMIT, noisy=True, later_shift=0.0):
    """Run the start-up calibration on signal(t_ns); return the frozen controller and its snapshots."""
    (state, snapshots), = calibrate_many([converter], [signal], pairs, noisy, [later_shift])
    return state, snapshots


def calibrate_many(converters, signals, pairs=controller.RESET_PAIR_LIMIT, noisy=True, later_shifts=None,
                   snapshot_pairs=SNAPSHOT_PAIRS, plans=None):
    """Calibrate several converters at once, each on its own signal.

    The arithmetic is the controller's (dabsarcal/controller.py), done on every converter
    together with 64-bit integers, a converter a column. The pairs run in blocks of the
    controller's phase period, because each block's dither follows the phase that the
    last normal code of the block before left. plans, where given, replaces the
    controller's plans and their dither for trials, with no phase. Returns, for each
    converter, the frozen controller and its snapshots: (pairs, controller frozen there)
    every snapshot_pairs pairs from reset, the last one at the freeze.
    """
    base = plan_table(plans if plans is not None else _plans(pairs))
    states = _lfsr_states(pairs)
    bits = np.array(states) & ((1 << 12) - 1)
    times = pair_times_ns(pairs)
    lanes = len(converters)
    later_shifts = later_shifts or [0.0] * lanes
    held = [converter.sample(signal, times, noisy) for converter, signal in zip(converters, signals)]

    one = controller.ONE
    lower = np.array([8 * one, 4 * one, 2 * one, one, one // 2], dtype=np.int64)
    wrap = (1 << controller.ACCUMULATOR_BITS) - 1
    reference = 8 * one
    low_margin = controller.SKIP_MARGIN - k.CODES // 2
    high_margin = k.CODES // 2 - controller.SKIP_MARGIN
    weights = np.full((k.UNARY_ELEMENTS, lanes), controller.NOMINAL, dtype=np.int64)
    sums = np.array([[2 * controller.NOMINAL * len(group)] * lanes for group in k.UNARY_GROUPS], dtype=np.int64)
    phases = np.zeros(lanes, dtype=int)
    snapshots = [(0, weights.copy())]

    for first in range(0, pairs, controller.PHASE_PAIRS):
        last = min(first + controller.PHASE_PAIRS, pairs)
        count = last - first

        # the parts of both values that no weight bears on, for every pair of the block
        unary_normal = np.empty((count, 5, lanes), dtype=np.int8)
        unary_swapped = np.empty((count, 5, lanes), dtype=np.int8)
        sixth_swapped = np.empty((count, lanes), dtype=np.int64)
        fixed_normal = np.empty((count, lanes), dtype=np.int64)
        fixed_swapped = np.empty((count, lanes), dtype=np.int64)
        for lane, (converter, signal) in enumerate(zip(converters, signals)):
            table = block_of(base, first, last)
            if plans is None:
                table = phase_table(table, bits[first:last], phases[lane])
            later = later_shifts[lane][first:last] if np.ndim(later_shifts[lane]) else later_shifts[lane]
            normal, swapped = converter.convert_pairs(table, held[lane][first:last], signal, times[first:last], noisy,
                                                      later)
            unary_normal[:, :, lane] = normal[:, :5]
            unary_swapped[:, :, lane] = swapped[:, :5]
            sixth_swapped[:, lane] = swapped[:, 5]
            fixed_normal[:, lane] = normal[:, 5:] @ lower
            fixed_swapped[:, lane] = swapped[:, 6:] @ lower[1:]

        for index in range(first, last):
            element = index % k.UNARY_ELEMENTS
            group = controller.group_of(element)
            row = index - first
            n, s = unary_normal[row], unary_swapped[row]
            own = weights[element]

            # both values, the swapped one with the reference for half the element
            value_normal = (n * sums).sum(axis=0) + fixed_normal[row]
            value_swapped = ((s * sums).sum(axis=0) + s[group] * (reference - own) + sixth_swapped[row] * own
                             + fixed_swapped[row])

            # update unless the normal code lies within the margin of either end
            level = value_normal >> controller.VALUE_FRACTION
            update = (level >= low_margin) & (level < high_margin)
            difference = (value_normal - value_swapped) * n[group]
            changed = np.where(update, (own - (difference >> controller.STEP_SHIFT)) & wrap, own)
            sums[group] += 2 * (changed - own)
            weights[element] = changed
            if (index + 1) % snapshot_pairs == 0 or index + 1 == pairs:
                snapshots.append((index + 1, weights.copy()))

        # phase for the next block from the last normal code
        if last % controller.PHASE_PAIRS == 0:
            code = np.clip(level + k.CODES // 2, 0, k.CODES - 1)
            phases = controller.next_phase(phases, states[last - 1], code)

    results = []
    for lane in range(lanes):
        taken = [(count, frozen(every[:, lane], count)) for count, every in snapshots]
        results.append((taken[-1][1], taken))
    return results


def weight_errors(state, converter):
    return np.array(state.weights_lsb()) - converter.true_weights()


def group_errors(state, converter):
    errors = weight_errors(state, converter)
    return np.array([errors[list(group)].sum() for group in k.UNARY_GROUPS])


def values_of(state, decisions):
    """Conversion values D in 2^-23 LSB of normal conversions with the controller's weights."""
    weights = np.array(state.step_weights(), dtype=object)
    return decisions.astype(object) @ weights


def codes_from(values, rule):
    return np.array([rule(int(value)) for value in values])


def codes_of(state, decisions):
    """Codes of normal conversions with the controller's present weights."""
    return codes_from(values_of(state, decisions), controller.code_of)


def sine(amplitude_lsb, frequency_hz, phase=0.0):
    omega = 2 * math.pi * frequency_hz * 1e-9
    return lambda t_ns: amplitude_lsb * np.sin(omega * np.asarray(t_ns) + phase)


def dc(level_lsb):
    return lambda t_ns: np.full(np.shape(t_ns), float(level_lsb))


SAMPLE_RATE_HZ = 1e9 / (NORMAL_CYCLES * CLOCK_NS)
RECORD = 4096
NYQUIST_SHARE = 0.49
AMPLITUDE_DBFS = -0.5

# DC levels for calibration, spread over the range and over the place inside an LSB, and
# two levels half a 32 LSB carry spacing from mid-scale, where the window of an unaligned
# dither straddles the carries
DC_LEVELS_LSB = (-440.95, -327.35, -205.75, -96.55, 0.3, 100.3, 163.85, 221.15, 345.55, 452.75, -17.1, 16.9)

# Draw 110 is one whose groups 1 and 2 ended 0.4 LSB apart after a calibration at 16.9 LSB.
DC_SEEDS = SEEDS + (110,)


def normal_times_ns(count):
    return np.arange(count) * NORMAL_CYCLES * CLOCK_NS + SAMPLE_NS


def test_sine(record=RECORD, share=NYQUIST_SHARE):
    """The coherent sine near Nyquist, its bin and its amplitude in LSB."""
    signal_bin = measure.coherent_bin(record, share)
    amplitude = k.CODES / 2 * 10 ** (AMPLITUDE_DBFS / 20)
    return sine(amplitude, signal_bin / record * SAMPLE_RATE_HZ), signal_bin


def convert_record(converter, state, signal, count, noisy=True):
    """Codes and fine codes of count normal conversions of signal."""
    times = normal_times_ns(count)
    held = converter.sample(signal, times, noisy)
    values = values_of(state, converter.convert_normal(held, signal, times, noisy))
    return codes_from(values, controller.code_of), codes_from(values, controller.code_fine_of)


def sine_figures(converter, state, record=RECORD, share=NYQUIST_SHARE, noisy=True, noise_seed=None):
    """Figures of the test sine on the fine code and on the code: (fine, code).

    noise_seed gives the conversion its own noise, the same for every call with that seed.
    """
    if noise_seed is not None:
        converter.rng = np.random.default_rng(noise_seed)
    signal, signal_bin = test_sine(record, share)
    codes, fine = convert_record(converter, state, signal, record, noisy)
    codes = measure.check_codes(codes, record)
    fine = measure.check_codes(fine, record, controller.FINE_CODES)
    return measure.sine_figures(fine, signal_bin), measure.sine_figures(codes, signal_bin)


def settle_pairs(converter, snapshots, noise_seed, within_db=SETTLE_DB):
    """Pairs after which weights frozen at any later snapshot convert the sine within within_db
    of the SNDR at the freeze. Returns the count and the SNDR at each snapshot."""
    sndr = [sine_figures(converter, state, noise_seed=noise_seed)[0].sndr_db for _, state in snapshots]
    settled = snapshots[-1][0]
    for (count, _), value in reversed(list(zip(snapshots, sndr))):
        if abs(value - sndr[-1]) > within_db:
            break
        settled = count
    return settled, sndr


def ramp_linearity(converter, state, per_code=32, noisy=False):
    """DNL and INL of the 10-bit code from a slow ramp over more than the full range."""
    count = per_code * (k.CODES + 16)
    span = (k.CODES + 16) / 2
    levels = np.linspace(-span, span, count)
    held = converter.sample(lambda t: np.interp(t, normal_times_ns(count), levels), normal_times_ns(count), noisy)
    return measure.ramp_linearity(codes_of(state, converter.convert_normal(held, None, None, noisy)))


def transfer_error(converter, state, per_code=32, margin=8):
    """Error of D from its best straight line over a slow ramp, averaged over each LSB of input.

    D takes only 1024 values, so a histogram of the fine code says nothing of its linearity.
    Returns the code that each LSB of input falls in and the mean error there, in LSB.
    """
    count = per_code * (k.CODES - 2 * margin)
    levels = (np.arange(count) + 0.5) / per_code - k.CODES / 2 + margin
    values = values_of(state, converter.convert_normal(levels)).astype(float) / controller.ONE
    error = values - np.polyval(np.polyfit(levels, values, 1), levels)
    return np.arange(count // per_code) + margin, error.reshape(-1, per_code).mean(axis=1)


def with_offset(parameters, seed, sigma_mv):
    """The corner's parameters with a random comparator offset of one mismatch draw."""
    draw = stream(seed, OFFSET_STREAM).standard_normal()
    return dataclasses.replace(parameters, offset_mv=parameters.offset_mv + sigma_mv * draw)


# Model against the transistors

def corner_inputs(blocks):
    """Parameters and array of the corner that a command bench's environment gives."""
    parameters = Parameters.from_blocks(blocks, float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]))
    with open(os.environ["SIGNOFF_NETLIST"]) as netlist:
        array = array_capacitors(netlist.read())
    return parameters, with_fraction(array, parameters.fraction_units)


def agreement(blocks, ramp_codes, pair_codes):
    """Agreement figures inside a command bench, whose environment gives the corner."""
    parameters, array = corner_inputs(blocks)
    shift = float(os.environ.get("DABSARCAL_LEVEL_SHIFT_LSB", 0))
    return compare_with_transistors(parameters, ramp_codes, pair_codes, array, shift)


def compare_with_transistors(parameters, ramp_codes, pair_codes, array=NOMINAL_ARRAY, level_shift_lsb=0.0):
    """Model codes of the converter bench's ramp and pair, and their differences from the transistors'.

    The model converts the same levels with nominal capacitors and weights, and the first
    calibration pair after reset with four units added to element 0 on side p, without
    noise or kT/C, which the transient does not simulate.
    """
    units_p, units_n = nominal_units(array)
    state = controller.Controller()
    converter = Converter(parameters, units_p, units_n)
    # Each level is held through its own frame, so the switches leak towards it.
    levels = np.array([code - 511.5 + level_shift_lsb for code in k.RAMP_CODES])
    times = normal_times_ns(len(levels))
    frame_ns = NORMAL_CYCLES * CLOCK_NS
    held_level = lambda t_ns: levels[np.clip(((np.asarray(t_ns) - SAMPLE_NS) // frame_ns).astype(int), 0, len(levels) - 1)]
    model_ramp = codes_of(state, converter.convert_normal(levels, held_level, times))

    # the pair level is held through both conversions
    units_p = units_p.copy()
    units_p[k.PAIR_ELEMENT] += k.PAIR_EXTRA_UNITS
    plan = controller.pair_plans(1)[0]
    pair_converter = Converter(parameters, units_p, units_n)
    level = k.PAIR_CODE - 511.5 + level_shift_lsb
    normal, swapped = pair_converter.convert_pairs([plan], np.array([level]), dc(level), np.zeros(1))
    model_pair = state.calibrate(plan, normal[0].tolist(), swapped[0].tolist())

    ramp_codes = list(ramp_codes)
    if len(ramp_codes) != len(model_ramp):
        raise ValueError(f"{len(ramp_codes)} transistor ramp codes, expected {len(model_ramp)}")
    figures = {
        "model_ramp_difference_lsb": max(abs(int(a) - int(b)) for a, b in zip(model_ramp, ramp_codes)),
        "model_pair_difference_lsb": abs((model_pair[0] - model_pair[1]) - (pair_codes[0] - pair_codes[1])),
        "model_pair_normal_code": model_pair[0],
        "model_pair_swapped_code": model_pair[1],
    }
    figures |= {f"model_ramp_code{index}": int(code) for index, code in enumerate(model_ramp)}
    return figures
