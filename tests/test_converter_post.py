"""Converter bench post-processing."""

import pytest

from dabsarcal import constants as k
from dabsarcal import converter_post as post
from dabsarcal import sar


def write(folder, ramp, pair=(600, 592)):
    lines = [f"{500 * (i + 1)} {code} 0 0" for i, code in enumerate(ramp)]
    lines += [f"5000 {pair[0]} 0 1", f"5031.25 {pair[1]} 1 1"]
    (folder / post.CODES_FILE).write_text("\n".join(lines) + "\n")


def test_code_centres_are_their_own_codes():
    for code in (0, 1, 64, 511, 512, 960, 1022, 1023):
        assert post.ideal_code(k.code_centre(code)) == code
        assert sar.convert(code - 511.5)[0] == code


def test_exact_ramp_gives_zero(tmp_path):
    write(tmp_path, k.RAMP_CODES)
    values = post.figures(post.read_codes(tmp_path / post.CODES_FILE))
    assert values["ramp_error_lsb"] == 0
    assert values["pair_difference_lsb"] == 8


@pytest.mark.parametrize("first, second", [(2, -3), (-3, 2)])
def test_worst_error_is_taken_in_either_order(tmp_path, first, second):
    ramp = list(k.RAMP_CODES)
    ramp[1] += first
    ramp[6] += second
    write(tmp_path, ramp, pair=(592, 600))
    values = post.figures(post.read_codes(tmp_path / post.CODES_FILE))
    assert values["ramp_error_lsb"] == 3
    assert values["pair_difference_lsb"] == -8


def test_missing_file_fails(tmp_path, capsys):
    assert post.main(tmp_path) == 1
    assert "missing" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["500 64 0\n", "500 sixty 0 0\n", "500 2048 0 0\n", "500 64 2 0\n"])
def test_garbled_line_fails(tmp_path, text):
    (tmp_path / post.CODES_FILE).write_text(text)
    assert post.main(tmp_path) == 1


def test_missing_pair_fails(tmp_path):
    write(tmp_path, k.RAMP_CODES)
    lines = (tmp_path / post.CODES_FILE).read_text().splitlines()[:-1]
    (tmp_path / post.CODES_FILE).write_text("\n".join(lines) + "\n")
    with pytest.raises(post.BenchError):
        post.figures(post.read_codes(tmp_path / post.CODES_FILE))


def test_short_ramp_fails(tmp_path):
    write(tmp_path, k.RAMP_CODES[:-1])
    with pytest.raises(post.BenchError):
        post.figures(post.read_codes(tmp_path / post.CODES_FILE))


def test_model_pair_with_four_extra_units_gives_eight():
    # first dither pattern of the controller's LFSR, seed 0x5A5A5A
    seed = 0x5A5A5A
    dither = {16 + bit: (seed >> bit) & 1 for bit in range(8)} | {31: (seed >> 8) & 1}
    units_n = sar.nominal_units()
    units_p = list(units_n)
    units_p[k.PAIR_ELEMENT] += k.PAIR_EXTRA_UNITS
    x = k.PAIR_CODE - 511.5
    normal = sar.convert(x, units_p, units_n, dither=dither)[0]
    swapped = sar.convert(x, units_p, units_n, swap=(k.PAIR_ELEMENT, k.PAIR_SIDE), dither=dither)[0]
    assert normal - swapped == -8
    assert sar.convert(x, dither=dither)[0] == sar.convert(x, swap=(0, "p"), dither=dither)[0]
