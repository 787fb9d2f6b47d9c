"""Block runs inside a command bench, on small decks."""

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from dabsarcal import blocks

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """The environment of a command bench, with the small header and netlist."""
    start = tmp_path / "spice"
    start.mkdir()
    (start / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "blocks_cells.spice").read_text())
    for name, value in {"HEADER": CASES / "blocks_header.spice", "NETLIST": netlist, "DIR": tmp_path,
                        "CORNER": "tt", "TEMP": "27"}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(start))
    return tmp_path


def run(bench, name, figures=("ratio",), **options):
    print(f"running {name}")
    return blocks.run_blocks({name: figures}, bench / "runs", benches=CASES, cache=bench / "cache", **options)


def test_good_deck_gives_its_figures_from_the_netlist_cells(bench):
    found = run(bench, "block_good")
    assert found["block_good"]["ratio"] == pytest.approx(1.0, rel=1e-3)
    deck = (bench / "runs" / "block_good" / "run.sp").read_text()
    assert deck.startswith("* tt\n")
    assert "5k" not in deck and "Divider" not in deck
    assert deck.index(".include cells.spice") < deck.index("xdivider")
    assert deck.rstrip().endswith(".end")


def test_second_request_reads_the_cache(bench, capsys):
    first = run(bench, "block_good")
    (bench / "runs" / "block_good" / "run.log").unlink()
    assert run(bench, "block_good") == first
    assert not (bench / "runs" / "block_good" / "run.log").exists()
    assert "figures from" in capsys.readouterr().err


@pytest.mark.parametrize("name, says", [
    ("block_error", "unknown subckt"),
    ("block_failed_measure", "measure crossing failed"),
    ("block_missing", "printed no ratio"),
    ("block_kit_cell", "lacks"),
])
def test_failed_run_raises(bench, name, says):
    with pytest.raises(blocks.BlockError, match=says):
        run(bench, name)
    assert not list((bench / "cache").glob("*.json"))


def test_time_out_raises(bench):
    with pytest.raises(blocks.BlockError, match="had not finished"):
        run(bench, "block_hang", minutes=0.05)


def test_unknown_bench_raises(bench):
    with pytest.raises(blocks.BlockError, match="no block bench"):
        run(bench, "no_such_bench")


def key_with(netlist, bench):
    print(f"hashing the run deck with {netlist}")
    Path(os.environ["SIGNOFF_NETLIST"]).write_text((CASES / netlist).read_text())
    folder = bench / "key"
    return blocks.cache_key(blocks.assemble(CASES / "block_good.sp", folder), folder)


def test_key_follows_the_netlist(bench):
    first = key_with("blocks_cells.spice", bench)
    assert key_with("blocks_cells.spice", bench) == first
    assert key_with("blocks_cells_changed.spice", bench) != first


def test_key_ignores_the_netlist_comments_and_order(bench):
    assert key_with("blocks_cells_reordered.spice", bench) == key_with("blocks_cells.spice", bench)


def test_changed_netlist_simulates_again(bench):
    assert run(bench, "block_good")["block_good"]["ratio"] == pytest.approx(1.0, rel=1e-3)
    Path(os.environ["SIGNOFF_NETLIST"]).write_text((CASES / "blocks_cells_changed.spice").read_text())
    assert run(bench, "block_good")["block_good"]["ratio"] == pytest.approx(1.5, rel=1e-3)


def test_concurrent_requests_simulate_once(bench):
    print("starting two requests for one key, each a second long")
    script = ("import json, sys; from pathlib import Path; from dabsarcal import blocks; "
              "found = blocks.run_blocks({'block_slow': ('ratio',)}, Path(sys.argv[1]), benches=Path(sys.argv[2]), cache=Path(sys.argv[3])); "
              "print(json.dumps(found))")
    environment = os.environ | {"PYTHONPATH": str(ROOT)}
    processes = [subprocess.Popen([sys.executable, "-c", script, str(bench / f"request{number}"), str(CASES), str(bench / "cache")],
                                  env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True) for number in (1, 2)]
    outputs = [process.communicate(timeout=120) for process in processes]
    assert [process.returncode for process in processes] == [0, 0], outputs
    assert json.loads(outputs[0][0]) == json.loads(outputs[1][0])
    logs = list(bench.glob("request*/block_slow/run.log"))
    assert len(logs) == 1
    assert len(list((bench / "cache").glob("*.json"))) == 1
    assert sum("figures from" in error for _, error in outputs) == 1


def test_key_follows_the_corner(bench, monkeypatch):
    first = key_with("blocks_cells.spice", bench)
    hot = bench / "hot.spice"
    hot.write_text((CASES / "blocks_header.spice").read_text().replace(".temp 27", ".temp 85"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(hot))
    assert key_with("blocks_cells.spice", bench) != first
