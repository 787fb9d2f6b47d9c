"""SAR controller testbench and d_cosim smoke test."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from dabsarcal import controller
from dabsarcal import logic_bench as bench

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "rtl"
TESTBENCH = ROOT / "tests" / "rtl" / "tb_sar_controller.sv"
RANDOM_TESTBENCH = ROOT / "tests" / "rtl" / "tb_random_decisions.sv"
SMOKE_DECK = ROOT / "tests" / "rtl" / "cosim_smoke.sp"
COSIM_IMAGE = BUILD / "sar_cosim.vvp"
COSIM_SOURCES = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "benches" / "sar_controller_cosim.sv"]

PERIOD = 31.25e-9
FIRST_FRAME = 2 * PERIOD


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def run(command, timeout, cwd=ROOT):
    print("running", " ".join(str(part) for part in command), flush=True)
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout)


def test_controller_testbench():
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    BUILD.mkdir(parents=True, exist_ok=True)
    image = BUILD / "tb_sar_controller.vvp"

    sources = sorted((ROOT / "rtl").glob("*.sv")) + [TESTBENCH]
    built = run([iverilog, "-g2012", "-o", image, "-s", "tb_sar_controller", *sources], 120)
    assert built.returncode == 0, built.stderr

    result = run([vvp, "-n", image], 300)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert "MISMATCH" not in result.stdout
    assert "RESULT: PASS" in result.stdout


def replay(records, leading_frames, pair_limit):
    """Codes and weights that dabsarcal/controller.py gives for the recorded decisions."""
    model = controller.Controller(pair_limit=pair_limit)
    codes = []
    weights = []
    updates = 0
    for frame, taken in enumerate(records):
        pair = model.next_pair() if frame >= leading_frames else None
        weights.append(list(model.weights))
        decisions = [1 if bit == "1" else -1 for bit in taken]
        if pair is None:
            assert len(decisions) == 10, f"frame {frame} took {len(decisions)} decisions"
            codes.append((model.convert(decisions), 0, 0, model.convert_fine(decisions)))
            continue
        assert len(decisions) == 20, f"pair in frame {frame} took {len(decisions)} decisions"
        first, second = decisions[:10], decisions[10:]
        normal, swapped = (second, first) if pair.swapped_first else (first, second)
        code_normal, code_swapped, fine_normal, fine_swapped = model.calibrate(pair, normal, swapped)
        codes += [(code_normal, 0, 1, fine_normal), (code_swapped, 1, 1, fine_swapped)]
        updates += controller.SKIP_MARGIN <= code_normal < 1024 - controller.SKIP_MARGIN
    weights.append(list(model.weights))
    return bench.Expected(codes, weights, model.frozen, model.pairs, updates)


def test_random_decisions_match_the_model(tmp_path):
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    image = tmp_path / "tb_random_decisions.vvp"
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [RANDOM_TESTBENCH]
    built = run([iverilog, "-g2012", "-o", image, "-s", "tb_random_decisions", *sources], 120)
    assert built.returncode == 0, built.stderr

    result = run([vvp, "-n", image, "+result=result.txt", "+decisions=decisions.txt"], 300, cwd=tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert "ERROR" not in result.stdout

    # replay the decisions of each frame through the model, frame 3 being the first pair
    records = []
    for line in (tmp_path / "decisions.txt").read_text().splitlines():
        words = line.split()
        assert len(words) == 3 and words[0] == "frame" and int(words[1]) == len(records), line
        records.append(words[2])
    want = replay(records, leading_frames=3, pair_limit=70)
    got = bench.read_result(tmp_path / "result.txt")
    print(f"{len(records)} frames, {want.pairs} pairs, {want.updates} updates, {len(want.codes)} codes")
    mismatches = bench.compare(want, got)
    for line in mismatches:
        print("mismatch:", line)
    assert want.frozen and want.updates > 0
    assert mismatches == []


def measurements(text):
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def test_cosim_smoke(tmp_path):
    ngspice = tool("ngspice")
    if not COSIM_IMAGE.exists():
        pytest.fail(f"{COSIM_IMAGE.relative_to(ROOT)} is missing, run make rtl")
    newest = max(source.stat().st_mtime for source in COSIM_SOURCES)
    if COSIM_IMAGE.stat().st_mtime < newest:
        pytest.fail(f"{COSIM_IMAGE.relative_to(ROOT)} is older than its sources, run make rtl")

    # run in a scratch folder, where the wrapper writes its code record
    deck = tmp_path / SMOKE_DECK.name
    deck.write_text(SMOKE_DECK.read_text().replace('"build/rtl/', f'"{BUILD}/'))
    result = run([ngspice, "-b", deck], 300, cwd=tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    values = measurements(result.stdout)
    print("measured", values)

    # one conversion with decisions 1010101010, D = 170.5
    assert values.get("code") == pytest.approx(682, abs=0.01)
    assert values.get("code_fine") == pytest.approx(2730, abs=0.01)

    # routed delays plus 10 ps input bridges and half of a 100 ps output edge
    assert 0.2e-9 < values["sample_delay"] < 0.35e-9
    assert 0.2e-9 < values["comp_clk_delay"] < 0.35e-9
    assert 1.6e-9 < values["hi_delay"] < 1.75e-9
    assert 1.6e-9 < values["lo_delay"] < 1.75e-9

    # decision 10 in cycle 13 of the first frame
    assert values["comp_clk_rise_10"] == pytest.approx(FIRST_FRAME + 13 * PERIOD, abs=0.5e-9)
