"""Controller arithmetic, bit for bit."""

import dataclasses
import operator

from . import constants as k

# Unary pair weights live in 31-bit accumulators of 9 integer and 22 fraction bits.
# Conversion values carry one more fraction bit, so the half weights of the swapped
# conversion stay exact.
WEIGHT_FRACTION = 22
VALUE_FRACTION = 23
ACCUMULATOR_BITS = 31
FROZEN_FRACTION = 12
NOMINAL = (2 * k.UNARY_UNITS) << WEIGHT_FRACTION
ONE = 1 << VALUE_FRACTION

# The update is 2^-10 of the pair difference, taken from 2^-23 to 2^-22 units.
STEP_SHIFT = 10 + VALUE_FRACTION - WEIGHT_FRACTION

RESET_PAIR_LIMIT = 1 << 18
SKIP_MARGIN = 16

# Each side holds the 31 unary elements, the lower array (31 to 34) and a fraction
# element that only the dither moves.
ELEMENTS_PER_SIDE = 36
FRACTION_ELEMENT = k.FRACTION_ELEMENT
FINE_FRACTION = 2
FINE_CODES = k.CODES << FINE_FRACTION

# The LFSR steps at every falling edge of a calibration pair, 32 times a pair.
LFSR_SEED = 0x5A5A5A5A
LFSR_BITS = 31
LFSR_TAPS = (30, 27)
LFSR_STEPS = 32

# Elements 16, 17 and 18, and 19 to 22 take lfsr[0], lfsr[1] and lfsr[2], complementary
# on the two sides, and element 23 takes the carry of the lower window. The lower window
# is lfsr[7:3] plus the phase, mod 32: side p's lower array takes its low four bits as a
# two's complement number with the fourth bit inverted, and side n's lower array VREF or
# ground from its fifth bit. The fraction elements take a pair of bits each, lfsr[9:8] on
# side p and lfsr[11:10] on side n.
UNARY_DITHER = ((16,), (17, 18), (19, 20, 21, 22))
CARRY_ELEMENT = 23
LOWER_FIRST_BIT = 3
LOWER_BITS = 5
FRACTION_FIRST_BIT = {"p": 8, "n": 10}

# The phase puts both ends of the dither's 256 LSB window on carries of the unary
# groups, 32 LSB apart. It is taken again after the normal conversion of every 4096th
# pair, from that pair's code, lower window and fraction levels.
PHASE_BITS = 5
PHASE_PAIRS = 1 << 12

# whole LSB nearest to 0.5 + 0.613 a, for a = -2 to 2 fraction levels of p less n
FRACTION_ROUNDING = (-1, 0, 0, 1, 2)


def lfsr_shift(state, steps):
    """Up to 28 shifts of the LFSR at once.

    After j shifts the taps still hold old bits 30 - j and 27 - j as long as j <= 27,
    so each of the first 28 feedback bits is an XOR of two bits of the old state.
    """
    if not 0 <= steps <= LFSR_TAPS[1] + 1:
        raise ValueError(f"at most {LFSR_TAPS[1] + 1} shifts at once, not {steps}")
    high, low = LFSR_TAPS
    feedback = ((state >> (high + 1 - steps)) ^ (state >> (low + 1 - steps))) & ((1 << steps) - 1)
    return ((state << steps) | feedback) & ((1 << LFSR_BITS) - 1)


def lfsr_advance(state):
    """The 32 shifts of one pair, in two blocks of 16.

    A calibration of 2^18 pairs takes 2^23 shifts, which one at a time would take
    longer than the rest of pair_plans.
    """
    return lfsr_shift(lfsr_shift(state, LFSR_STEPS // 2), LFSR_STEPS // 2)


def _levels(bits, phase):
    """Levels of the 36 elements of sides p and n for the low twelve bits of the LFSR and a phase."""
    levels = {side: [0] * ELEMENTS_PER_SIDE for side in "pn"}
    for bit, elements in enumerate(UNARY_DITHER):
        for element in elements:
            levels["p"][element] = 1 if bits >> bit & 1 else -1

    # lower window and its carry
    total = (bits >> LOWER_FIRST_BIT & ((1 << LOWER_BITS) - 1)) + phase
    window = total & ((1 << LOWER_BITS) - 1)
    levels["p"][CARRY_ELEMENT] = 1 if total >> LOWER_BITS else -1
    for element in list(sum(UNARY_DITHER, ())) + [CARRY_ELEMENT]:
        levels["n"][element] = -levels["p"][element]

    # Side p's number v = 4 b2 + 2 b1 + b0 - 8 b3 is 4 (b2 - b3) + 2 (b1 - b3) + (b0 - b3) - b3,
    # and with side n's eight units the lower shift is the window less 16.
    number = [window & 1, window >> 1 & 1, window >> 2 & 1, 1 - (window >> 3 & 1)]
    levels["p"][31:35] = [number[2] - number[3], number[1] - number[3], number[0] - number[3], -number[3]]
    levels["n"][31:35] = [-1 if window >> 4 & 1 else 1] * 4

    for side, first in FRACTION_FIRST_BIT.items():
        levels[side][FRACTION_ELEMENT] = (bits >> first & 1) - (bits >> (first + 1) & 1)
    return tuple(levels["p"]), tuple(levels["n"])


# Look the levels up in a table, so that the plans of a whole calibration take seconds.
_DITHER_BITS = 12
_LEVELS = {}


def dither_levels(lfsr, phase=0):
    """Levels (+1 VREF, 0 VCM, -1 ground) of the 36 elements of sides p and n while a pair tracks."""
    key = (lfsr & ((1 << _DITHER_BITS) - 1), phase)
    if key not in _LEVELS:
        _LEVELS[key] = _levels(*key)
    return _LEVELS[key]


def phase_step(lfsr):
    """What a pair adds to the phase besides its code: lower window bits, one, and the fraction."""
    window = lfsr >> LOWER_FIRST_BIT & ((1 << LOWER_BITS) - 1)
    fraction = [(lfsr >> first & 1) - (lfsr >> (first + 1) & 1) for first in FRACTION_FIRST_BIT.values()]
    return (window + 1 + FRACTION_ROUNDING[fraction[0] - fraction[1] + 2]) & ((1 << PHASE_BITS) - 1)


def next_phase(phase, lfsr, code_normal):
    """Phase after a pair with LFSR state lfsr and normal code code_normal.

    The input is about floor(D) plus the pair's dither shift, which is 32 K + window +
    phase - 144 LSB, and the code is floor(D) mod 32. The next window, from 111 + phase
    to phase - 144 LSB below the input, then starts on a multiple of 32 LSB.
    """
    return (phase + phase_step(lfsr) + code_normal) & ((1 << PHASE_BITS) - 1)


def code_of(value):
    """Code from a conversion value in 2^-23 LSB: floor(D) + 512, clipped."""
    return min(max((value >> VALUE_FRACTION) + k.CODES // 2, 0), k.CODES - 1)


def code_fine_of(value):
    """Fine code from a conversion value in 2^-23 LSB: floor(4 D) + 2048, clipped."""
    return min(max((value >> (VALUE_FRACTION - FINE_FRACTION)) + FINE_CODES // 2, 0), FINE_CODES - 1)


@dataclasses.dataclass(frozen=True)
class Pair:
    """What one calibration pair does: element under test, calibrated side, order, dither.

    dither holds the levels of sides p and n while the pair tracks, 36 each.
    """

    index: int
    element: int
    side: str
    swapped_first: bool
    dither: tuple

    @property
    def swap(self):
        return (self.element, self.side)


def pair_plan(index, lfsr, phase=0):
    """Plan of pair number index (from reset), whose dither comes from the LFSR state lfsr and the phase."""
    element = index % k.UNARY_ELEMENTS
    passes = index // k.UNARY_ELEMENTS
    return Pair(index, element, "n" if passes & 1 else "p", bool(passes >> 1 & 1), dither_levels(lfsr, phase))


def lfsr_states(count):
    """LFSR state at the start of each of the first count pairs after reset."""
    lfsr = LFSR_SEED
    states = []
    for _ in range(count):
        states.append(lfsr)
        lfsr = lfsr_advance(lfsr)
    return states


def pair_plans(count, phase=0):
    """Plans of the first count pairs after reset, all with one phase."""
    return [pair_plan(index, lfsr, phase) for index, lfsr in enumerate(lfsr_states(count))]


GROUP_OF = tuple(step for step, group in enumerate(k.UNARY_GROUPS) for _ in group)


def group_of(element):
    return GROUP_OF[element]


class Controller:
    """Weights, pair counter and freeze of the controller, and the codes it computes."""

    def __init__(self, pair_limit=RESET_PAIR_LIMIT, phase_pairs=PHASE_PAIRS):
        self.weights = [NOMINAL] * k.UNARY_ELEMENTS
        self.pair_limit = pair_limit
        self.phase_pairs = phase_pairs
        self.pairs = 0
        self.lfsr = LFSR_SEED
        self.phase = 0
        self.frozen = False
        self._groups = None

    def next_pair(self):
        """Plan of the next calibration pair, or None once the weights are frozen.

        The RTL compares the count with the limit at every frame end. Here that happens
        after each pair and whenever a pair is asked for, which is the same wherever the
        limit is loaded before calibration starts.
        """
        if not self.frozen and self.pairs >= self.pair_limit:
            self.freeze()
        if self.frozen:
            return None
        return pair_plan(self.pairs, self.lfsr, self.phase)

    def step_weights(self, swap=None):
        """Weight of each of the ten decisions, in 2^-23 LSB."""
        if self._groups is None:
            self._groups = [sum(2 * self.weights[e] for e in group) for group in k.UNARY_GROUPS]
        groups = list(self._groups)
        if swap is None:
            return groups + [8 * ONE, 4 * ONE, 2 * ONE, ONE, ONE // 2]

        # the reference stands in for half of the element under test
        element, _ = swap
        groups[group_of(element)] += 8 * ONE - self.weights[element]
        return groups + [self.weights[element], 4 * ONE, 2 * ONE, ONE, ONE // 2]

    def value(self, decisions, swap=None):
        """D in 2^-23 LSB from ten decisions of +1 or -1."""
        if len(decisions) != 10 or not set(decisions) <= {1, -1}:
            raise ValueError(f"ten decisions of +1 or -1 expected, not {decisions}")
        return sum(map(operator.mul, decisions, self.step_weights(swap)))

    def convert(self, decisions):
        return code_of(self.value(decisions))

    def convert_fine(self, decisions):
        return code_fine_of(self.value(decisions))

    def calibrate(self, pair, normal, swapped):
        """Codes and fine codes of one pair from the decisions of its two conversions; updates.

        Returns (code_normal, code_swapped, fine_normal, fine_swapped).
        """
        if self.frozen or pair.index != self.pairs:
            raise ValueError(f"pair {pair.index} is not the controller's next pair")
        value_normal = self.value(normal)
        value_swapped = self.value(swapped, pair.swap)
        code_normal = code_of(value_normal)

        # update the element under test unless the pair ends near either end of the range
        if SKIP_MARGIN <= code_normal < k.CODES - SKIP_MARGIN:
            difference = value_normal - value_swapped
            if normal[group_of(pair.element)] < 0:
                difference = -difference
            old = self.weights[pair.element]
            self.weights[pair.element] = (old - (difference >> STEP_SHIFT)) & ((1 << ACCUMULATOR_BITS) - 1)
            if self._groups is not None:
                self._groups[group_of(pair.element)] += 2 * (self.weights[pair.element] - old)

        if (pair.index + 1) % self.phase_pairs == 0:
            self.phase = next_phase(self.phase, self.lfsr, code_normal)
        self.pairs += 1
        self.lfsr = lfsr_advance(self.lfsr)
        if self.pairs >= self.pair_limit:
            self.freeze()
        return code_normal, code_of(value_swapped), code_fine_of(value_normal), code_fine_of(value_swapped)

    def freeze(self):
        """Round every weight to 9.12 and stop calibrating."""
        drop = WEIGHT_FRACTION - FROZEN_FRACTION
        wrap = (1 << ACCUMULATOR_BITS) - 1
        self.weights = [(((w + (1 << (drop - 1))) >> drop) << drop) & wrap for w in self.weights]
        self._groups = None
        self.frozen = True

    def weights_lsb(self):
        return [w / (1 << WEIGHT_FRACTION) for w in self.weights]
