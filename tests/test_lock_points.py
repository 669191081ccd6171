import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def _load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


adc = _load("adc", ROOT / "benches" / "adc.py")
tool = _load("lock_points", ROOT / "tools" / "lock_points.py")


def test_table_reads_each_corner():
    points = adc.lock_points(CASES / "lock_points.csv")
    assert points == {"tt": pytest.approx(0.619756336, abs=1e-12), "ss_hot": pytest.approx(0.612111719, abs=1e-12)}


@pytest.mark.parametrize("name", ["lock_points_garbled.csv", "lock_points_repeated.csv",
                                  "lock_points_header.csv", "no_such_table.csv"])
def test_table_bad_or_missing_fails(name):
    with pytest.raises(RuntimeError):
        adc.lock_points(CASES / name)


def test_tool_takes_the_last_vctrl_of_each_lock_run():
    lines = tool.table([CASES / "lock_points_run"], "made-up runs")
    body = [line for line in lines if not line.startswith("#")]
    # ff_cold has a levels record only, so no line; the final value, not the first or the smallest
    assert body == ["corner,vctrl_v", "ss_hot,0.747000001", "tt,0.612345678"]
    assert any("made-up runs" in line for line in lines if line.startswith("#"))


def test_tool_output_reads_back(tmp_path):
    path = tmp_path / "points.csv"
    path.write_text("\n".join(tool.table([CASES / "lock_points_run"], "made-up runs")) + "\n")
    assert adc.lock_points(path) == {"ss_hot": pytest.approx(0.747000001, abs=1e-12),
                                     "tt": pytest.approx(0.612345678, abs=1e-12)}


@pytest.mark.parametrize("run", ["lock_points_garbled_run", "lock_points_novctrl_run",
                                 "lock_points_short_run", "no_such_run"])
def test_tool_bad_or_missing_run_fails(run):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "lock_points.py"), "--label", "x",
                             str(CASES / run)], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


def test_tool_refuses_a_corner_twice_and_no_label():
    with pytest.raises(RuntimeError):
        tool.table([CASES / "lock_points_run", CASES / "lock_points_run"], "x")
    with pytest.raises(RuntimeError):
        tool.table([CASES / "lock_points_run"], "  ")


def test_tool_holds_each_corner_to_its_own_lock_run_length(tmp_path):
    """A record that ends after ss_cold's 12 conversions but before 16: ss_cold's end, not ss_hot's."""
    path = tmp_path / "lock.edges.txt"
    end_ns = adc.FIRST_EDGE_NS + adc.PERIOD_NS * adc.lock_conversions("ss_cold") - 1.0
    assert adc.lock_conversions("ss_cold") < adc.lock_conversions("ss_hot")
    path.write_text(f" time v(vctrl)\n 0.0 0.6\n {end_ns * 1e-9:.6e} 0.6705\n")
    assert tool.final_vctrl(path, "ss_cold") == pytest.approx(0.6705, abs=1e-12)
    with pytest.raises(RuntimeError):
        tool.final_vctrl(path, "ss_hot")
