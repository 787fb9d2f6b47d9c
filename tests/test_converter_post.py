"""Converter bench post-processing."""

import pytest

from dabsarcal import constants as k
from dabsarcal import controller
from dabsarcal import converter_post as post
from dabsarcal import sar


def write(folder, ramp, pair=(600, 592)):
    lines = [f"{500 * (i + 1)} {code} 0 0 {4 * code + i % 4}" for i, code in enumerate(ramp)]
    lines += [f"5000 {pair[0]} 0 1 {4 * pair[0] + 1}", f"5031.25 {pair[1]} 1 1 {4 * pair[1] + 2}"]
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
    assert [values[f"ramp_fine_code{index}"] for index in range(8)] == [4 * code + index % 4 for index, code in enumerate(k.RAMP_CODES)]
    assert (values["pair_normal_fine_code"], values["pair_swapped_fine_code"]) == (2401, 2370)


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


@pytest.mark.parametrize("text", ["500 64 0\n", "500 sixty 0 0 256\n", "500 2048 0 0 8192\n", "500 64 2 0 256\n",
                                  "500 64 0 0\n", "500 64 0 0 25x\n", "500 64 0 0 256.5\n", "500 64 0 0 256 1\n",
                                  "500 64 0 0 -1\n", "500 64 0 0 4096\n"])
def test_garbled_line_fails(tmp_path, text):
    print(f"reading {text.strip()!r}")
    (tmp_path / post.CODES_FILE).write_text(text)
    assert post.main(tmp_path) == 1


@pytest.mark.parametrize("fine", [255, 260, 4 * 65])
def test_fine_code_of_another_code_fails(tmp_path, fine):
    (tmp_path / post.CODES_FILE).write_text(f"500 64 0 0 {fine}\n")
    with pytest.raises(post.BenchError, match="does not begin with"):
        post.read_codes(tmp_path / post.CODES_FILE)


def test_fine_code_with_the_code_is_read(tmp_path):
    (tmp_path / post.CODES_FILE).write_text("500 64 0 0 256\n531.25 64 0 0 259\n")
    assert [row[4] for row in post.read_codes(tmp_path / post.CODES_FILE)] == [256, 259]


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
    plan = controller.pair_plans(1)[0]
    assert plan.swap == (k.PAIR_ELEMENT, k.PAIR_SIDE)
    assert any(levels[k.FRACTION_ELEMENT] for levels in plan.dither)
    units_n = sar.nominal_units()
    units_p = list(units_n)
    units_p[k.PAIR_ELEMENT] += k.PAIR_EXTRA_UNITS
    print("converting the pair level and 5 LSB either side of it with the first pair's dither")

    # the level and the level 5 LSB either side of it
    for offset in (-5, 0, 5):
        x = k.PAIR_CODE + offset - 511.5
        normal = sar.convert(x, units_p, units_n, dither=plan.dither)[0]
        swapped = sar.convert(x, units_p, units_n, swap=(k.PAIR_ELEMENT, k.PAIR_SIDE), dither=plan.dither)[0]
        assert normal - swapped == -8, f"pair level {k.PAIR_CODE + offset}"
    x = k.PAIR_CODE - 511.5
    assert sar.convert(x, dither=plan.dither)[0] == sar.convert(x, swap=(k.PAIR_ELEMENT, k.PAIR_SIDE), dither=plan.dither)[0]
