"""Measurement code on known records."""

from pathlib import Path

import numpy as np
import pytest

from dabsarcal import measure

CASES = Path(__file__).resolve().parent / "cases"
LENGTH = 4096
AMPLITUDE = 512 * 10 ** (-0.5 / 20)
IDEAL_EDGES = np.arange(1, 1024) - 512.0


def sine(signal_bin, harmonic_dbc=None):
    phase = 2 * np.pi * signal_bin * np.arange(LENGTH) / LENGTH
    wave = AMPLITUDE * np.sin(phase)
    if harmonic_dbc is not None:
        wave += AMPLITUDE * 10 ** (-harmonic_dbc / 20) * np.sin(3 * phase)
    return wave


def ramp(edges, start=-520.0, stop=520.0):
    # sweep at 16 samples per LSB, so every ideal code gets exactly 16
    count = round((stop - start) * 16)
    levels = start + (np.arange(count) + 0.5) / 16
    return np.searchsorted(edges, levels, side="right")


def test_coherent_bin():
    print("coherent bins near 0.49 of 4096 and 0.485 of 3000")
    assert measure.coherent_bin(4096, 0.49) == 2007
    assert measure.coherent_bin(3000, 0.485) == 1453


def test_ideal_sine_sndr():
    signal_bin = measure.coherent_bin(LENGTH, 0.49)
    codes = np.clip(np.floor(sine(signal_bin)) + 512, 0, 1023)
    figures = measure.sine_figures(codes, signal_bin)
    expected = 6.02 * 10 + 1.76 - 0.5
    print(f"ideal 10-bit sine at -0.5 dBFS in bin {signal_bin}: SNDR {figures.sndr_db:.2f} dB, expected {expected:.2f}")
    assert figures.sndr_db == pytest.approx(expected, abs=0.3)
    assert figures.enob == pytest.approx((expected - 1.76) / 6.02, abs=0.05)


@pytest.mark.parametrize("harmonic_dbc", [60, 54])
def test_third_harmonic_sfdr(harmonic_dbc):
    signal_bin = measure.coherent_bin(LENGTH, 0.49)
    figures = measure.sine_figures(sine(signal_bin, harmonic_dbc), signal_bin)
    folded = 3 * signal_bin % LENGTH
    image = min(folded, LENGTH - folded)
    print(f"sine in bin {signal_bin} with HD3 at -{harmonic_dbc} dBc, folded to bin {image}: "
          f"SFDR {figures.sfdr_db:.2f} dB in bin {figures.spur_bin}")
    assert figures.sfdr_db == pytest.approx(harmonic_dbc, abs=0.3)
    assert figures.spur_bin == image


def test_nyquist_spur_counts_once():
    # a tone at Nyquist has no image, so its bin alone holds its power
    signal_bin = measure.coherent_bin(LENGTH, 0.25)
    spur = AMPLITUDE * 10 ** (-60 / 20) / np.sqrt(2) * (-1) ** np.arange(LENGTH)
    figures = measure.sine_figures(sine(signal_bin) + spur, signal_bin)
    print(f"sine in bin {signal_bin} with a -60 dBc tone at Nyquist: SFDR {figures.sfdr_db:.2f} dB")
    assert figures.sfdr_db == pytest.approx(60, abs=0.3)
    assert figures.spur_bin == LENGTH // 2


@pytest.mark.parametrize("samples, signal_bin", [(32, 5), (LENGTH, 0), (LENGTH, LENGTH // 2), (LENGTH, 3000)])
def test_sine_arguments_fail(samples, signal_bin):
    print(f"sine figures of {samples} samples in bin {signal_bin}")
    with pytest.raises(ValueError):
        measure.sine_figures(np.sin(np.arange(samples)), signal_bin)


def test_constant_record_fails():
    print("sine figures of a constant record")
    with pytest.raises(measure.RecordError, match="no signal or no noise"):
        measure.sine_figures(np.full(LENGTH, 512), 2007)


def test_ideal_ramp():
    linearity = measure.ramp_linearity(ramp(IDEAL_EDGES))
    print(f"ideal ramp: worst DNL {np.abs(linearity.dnl).max():.3g}, worst INL {np.abs(linearity.inl).max():.3g} LSB")
    assert linearity.codes[0] == 1 and linearity.codes[-1] == 1022
    assert np.abs(linearity.dnl).max() < 1e-12
    assert np.abs(linearity.inl).max() < 1e-12


@pytest.mark.parametrize("width, moved, dnl_expected", [
    ("twice as wide", slice(700, None), 1.0),
    ("missing", slice(699, 700), -1.0),
])
def test_one_code_out_of_width(width, moved, dnl_expected):
    # edge i is the lower edge of code i + 1
    edges = IDEAL_EDGES.copy()
    edges[moved] += 1
    linearity = measure.ramp_linearity(ramp(edges))
    index = 700 - 1
    step = linearity.inl[index] - linearity.inl[index - 1]
    print(f"ramp with code 700 {width}: DNL {linearity.dnl[index]:+.3f} at code 700, "
          f"INL step {step:+.3f}")
    assert linearity.dnl[index] == pytest.approx(dnl_expected, abs=0.01)
    assert step == pytest.approx(dnl_expected, abs=0.01)
    others = np.delete(linearity.dnl, [index - 1, index, index + 1])
    assert np.abs(others).max() < 0.002


def test_ramp_inside_range_fails():
    print("ramp from -500 to +500 LSB")
    with pytest.raises(measure.RecordError, match="code 0 never appears"):
        measure.ramp_linearity(ramp(IDEAL_EDGES, -500.0, 500.0))


@pytest.mark.parametrize("values", [[3.0, 1.0], [1.0, 3.0]])
def test_worst(values):
    print(f"worst of {values}")
    low = values.index(1.0)
    high = values.index(3.0)
    assert measure.worst(values, higher_is_better=True) == (1.0, low)
    assert measure.worst(values, higher_is_better=False) == (3.0, high)


def test_worst_of_nan_fails():
    print("worst of a list with NaN")
    with pytest.raises(ValueError):
        measure.worst([60.0, float("nan"), 58.0], higher_is_better=True)


def test_good_record():
    print("reading codes_good.txt")
    codes = measure.read_codes(CASES / "codes_good.txt", 4)
    assert codes.dtype.kind == "i"
    assert codes.tolist() == [0, 511, 512, 1023]
    assert measure.read_codes(CASES / "codes_good.txt", 2).tolist() == [0, 511]


@pytest.mark.parametrize("name, message", [
    ("codes_absent.txt", "codes_absent.txt: the record is missing"),
    ("codes_short.txt", "codes_short.txt is short: 3 codes, expected 4"),
    ("codes_nan.txt", "codes_nan.txt:3: nan is not finite"),
    ("codes_inf.txt", "codes_inf.txt:4: inf is not finite"),
    ("codes_fraction.txt", "codes_fraction.txt:2: 511.5 is not an integer"),
    ("codes_above.txt", "codes_above.txt:4: code 1024 is outside 0..1023"),
    ("codes_below.txt", "codes_below.txt:2: code -1 is outside 0..1023"),
    ("codes_word.txt", "codes_word.txt:3: can't read '5l2'"),
    ("codes_blank.txt", "codes_blank.txt:3: can't read ''"),
])
def test_bad_record_fails(name, message):
    print(f"reading {name}, expecting '{message}'")
    with pytest.raises(measure.RecordError) as error:
        measure.read_codes(CASES / name, 4)
    assert message in str(error.value)


@pytest.mark.parametrize("codes, message", [
    ([0, 512, float("nan")], "sample 2: nan is not finite"),
    ([0, 1024, 512], "sample 1: code 1024 is outside 0..1023"),
    ([0, 512], "the code record is short: 2 codes, expected 3"),
])
def test_bad_codes_fail(codes, message):
    print(f"checking {codes}, expecting '{message}'")
    with pytest.raises(measure.RecordError) as error:
        measure.check_codes(codes, 3)
    assert message in str(error.value)


def test_fine_ramp_counts_every_fine_code():
    print("ramp of fine codes, one of them twice as wide")
    levels = np.repeat(np.arange(4096), 8)
    levels = np.concatenate([levels[:8 * 1000], np.full(8, 1000), levels[8 * 1000:]])
    linearity = measure.ramp_linearity(levels, 4096)
    assert linearity.codes[0] == 1 and linearity.codes[-1] == 4094
    assert linearity.dnl[999] == pytest.approx(1.0, abs=0.01)
    with pytest.raises(measure.RecordError, match="outside 0..1023"):
        measure.ramp_linearity(levels)
