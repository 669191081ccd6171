"""Known answers for the datasheet generator's record readers (tools/datasheet.py).

The cases are small records in tests/cases/datasheet_*: an adc command.log as benches/adc.py prints it, a
dll_dnl run log (sample 1 of a 16-sample run at tt), and values.csv files as `signoff sim` writes them. A
missing or garbled record must raise, never give an empty or partial result.
"""

import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

_spec = importlib.util.spec_from_file_location("datasheet", ROOT / "tools" / "datasheet.py")
ds = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(ds)


def case(name):
    return (CASES / name).read_text()


def run_folder(tmp_path, values_case, table=True):
    """A run folder as `signoff sim` leaves it: spec/values.csv and spec/table.md."""
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True)
    shutil.copy(CASES / values_case, spec / "values.csv")
    if table:
        (spec / "table.md").write_text("| Row |\n")
    return spec.parent


# adc command.log

def test_level_lines_in_printed_order():
    levels = ds.parse_levels(case("datasheet_adc_command.log"))
    assert len(levels) == 16
    assert levels[0] == (60, 61) and levels[-1] == (76, 74)
    assert max(abs(c - t) for t, c in levels) == 2


def test_garbled_level_line_raises():
    with pytest.raises(ds.RecordError, match="garbled level line"):
        ds.parse_levels(case("datasheet_adc_level_garbled.log"))


def test_fifteen_levels_raise():
    with pytest.raises(ds.RecordError, match="15 level lines"):
        ds.parse_levels(case("datasheet_adc_level_short.log"))


def test_empty_command_log_raises():
    # a run stopped before the bench printed: command.log exists and is empty
    with pytest.raises(ds.RecordError):
        ds.parse_levels("")
    with pytest.raises(ds.RecordError):
        ds.parse_series("", "lock run phase errors (LSB)")


def test_lock_phase_errors_keep_a_failed_conversion_as_nan():
    errors = ds.parse_series(case("datasheet_adc_command.log"), "lock run phase errors (LSB)")
    assert len(errors) == 10
    assert errors[0] == pytest.approx(7.41) and errors[-1] == pytest.approx(0.02)
    assert np.isnan(errors[7])


def test_garbled_phase_error_raises():
    with pytest.raises(ds.RecordError, match="not a number"):
        ds.parse_series(case("datasheet_adc_lock_garbled.log"), "lock run phase errors (LSB)")


def test_figures():
    figures = ds.parse_figures(case("datasheet_adc_command.log"))
    assert figures["power_mw"] == pytest.approx(0.435)
    assert figures["lock_cycles"] == 1000
    assert figures["trim"] == pytest.approx(0.661)
    with pytest.raises(ds.RecordError, match="printed twice"):
        ds.parse_figures("power_mw = 0.4\npower_mw = 0.5\n")
    with pytest.raises(ds.RecordError, match="not a number"):
        ds.parse_figures("power_mw = 0.4.5\n")
    with pytest.raises(ds.RecordError, match="no line for residual_lsb"):
        ds.need({"power_mw": 0.4}, ["power_mw", "residual_lsb"], "command.log")


def test_missing_command_log_raises(tmp_path):
    with pytest.raises(ds.RecordError, match="missing record"):
        ds.read_text(tmp_path / "command.log")


# lock.edges.txt

def test_edges_record_read_by_name(tmp_path):
    path = tmp_path / "lock.edges.txt"
    path.write_text(" time v(clk) v(vctrl)\n 0.0 0.0 0.5\n 1.0e-9 1.2 0.55\n 2.0e-9 0.0 0.6\n")
    edges = ds.read_edges(path, ["time", "v(vctrl)"], 2.0e-9)
    assert list(edges["v(vctrl)"]) == [0.5, 0.55, 0.6]


def test_stopped_or_garbled_edges_record_raises(tmp_path):
    path = tmp_path / "lock.edges.txt"
    path.write_text(" time v(vctrl)\n 0.0 0.5\n 1.0e-9 0.55\n")
    with pytest.raises(ds.RecordError, match="the run was stopped"):
        ds.read_edges(path, ["time", "v(vctrl)"], 2.0e-9)
    path.write_text(" time v(vctrl)\n 0.0 0.5\n 1.0e-9 0.5x5\n")
    with pytest.raises(ds.RecordError, match="garbled"):
        ds.read_edges(path, ["time", "v(vctrl)"], 1.0e-9)
    path.write_text(" time v(clk)\n 0.0 0.5\n 1.0e-9 0.55\n")
    with pytest.raises(ds.RecordError, match="no column v\\(vctrl\\)"):
        ds.read_edges(path, ["time", "v(vctrl)"], 1.0e-9)
    with pytest.raises(ds.RecordError, match="missing record"):
        ds.read_edges(tmp_path / "absent.txt", ["time"], 0.0)


# dll_dnl run log

def test_taps_and_dnl_of_a_sample():
    taps, dnl = ds.parse_taps(case("datasheet_dnl_run.log"))
    assert taps.size == 65
    assert (taps[-1] - taps[0]) * 1e9 == pytest.approx(11.072, abs=1e-3)
    assert dnl == pytest.approx(0.0404624)
    # the printed worst follows from the printed taps within their 1 ps resolution
    assert np.max(np.abs(ds.spacing_dnl(taps))) == pytest.approx(dnl, abs=ds.TAP_RESOLUTION_LSB)
    assert np.mean(ds.spacing_dnl(taps)) == pytest.approx(0.0, abs=1e-12)


def test_missing_tap_raises():
    with pytest.raises(ds.RecordError, match="64 tap lines"):
        ds.parse_taps(case("datasheet_dnl_run_short.log"))
    with pytest.raises(ds.RecordError, match="no line for dnl_lsb"):
        ds.parse_taps(case("datasheet_dnl_run.log").replace("dnl_lsb", "dnl_x"))


def test_spacing_dnl_known_answer():
    # spacings 1, 1, 2, 0.5 ... over a mean of 1.125: DNL -0.111, -0.111, 0.778, -0.556
    taps = np.cumsum([0.0, 1.0, 1.0, 2.0, 0.5])
    assert ds.spacing_dnl(taps) == pytest.approx([-1 / 9, -1 / 9, 7 / 9, -5 / 9])


# values.csv and the rows table

def test_values_of_a_run(tmp_path):
    values = ds.read_values(run_folder(tmp_path, "datasheet_values.csv"))
    assert len(values) == 6
    assert values[1] == {"row": "code_error", "where": "ss_cold", "value": 14.0, "unit": "LSB",
                         "netlist": "schematic", "run": str(tmp_path / "run")}
    assert values[3]["where"] == "tt sample 6"


@pytest.mark.parametrize("name, message", [("datasheet_values_garbled.csv", "not a number"),
                                           ("datasheet_values_short.csv", "4 fields"),
                                           ("datasheet_values_unit.csv", "unit 'uW'")])
def test_garbled_values_raise(tmp_path, name, message):
    with pytest.raises(ds.RecordError, match=message):
        ds.read_values(run_folder(tmp_path, name))


def test_unfinished_or_missing_run_raises(tmp_path):
    with pytest.raises(ds.RecordError, match="table.md"):
        ds.read_values(run_folder(tmp_path, "datasheet_values.csv", table=False))
    with pytest.raises(ds.RecordError, match="table.md"):
        ds.read_values(tmp_path / "absent")


def test_every_limits_row_is_in_the_table(tmp_path):
    rows = ds.read_rows()
    names = [row["name"] for row in rows]
    assert names[:3] == ["function_tt", "code_error", "power"]
    assert "flow_hold" in names and "flash_threshold" in names
    table = ds.row_table(rows, ds.read_values(run_folder(tmp_path, "datasheet_values.csv"), rows))
    lines = table.splitlines()
    assert len(lines) == 2 + len(rows)
    by_name = dict(zip(names, lines[2:]))
    # the worst of two corners, with its corner, status and run folder
    assert "| 14 | LSB | ss_cold | missed | schematic |" in by_name["code_error"]
    assert "| 0.05164 | LSB | tt sample 6 | met | schematic |" in by_name["phase_dnl"]
    # a lower limit: the least value is the worst
    assert "| 39.2 | dB | ss_hot | missed | model |" in by_name["sndr"]
    assert "| not measured |" in by_name["power"]
    assert "not measured (stretch)" in by_name["model_dnl_stretch"]
    assert str(tmp_path / "run") in by_name["code_error"]


def test_replace_block():
    text = "a\n<!-- rows begin -->\nold\n<!-- rows end -->\nb\n"
    assert ds.replace_block(text, "rows", "new") == "a\n<!-- rows begin -->\nnew\n<!-- rows end -->\nb\n"
    with pytest.raises(RuntimeError):
        ds.replace_block("a\n<!-- rows begin -->\n", "rows", "new")


def test_table_only_run_and_an_absent_model(tmp_path, capsys):
    # no plot is asked for: the rows are filled, and the absent model run is said on a printed line
    sheet = tmp_path / "datasheet.md"
    shutil.copy(ROOT / "docs" / "datasheet.md", sheet)
    run = run_folder(tmp_path, "datasheet_values.csv")
    ds.main(["--run", str(run), "--model", str(tmp_path / "no_model"), "--out", str(tmp_path / "png"),
             "--datasheet", str(sheet)])
    assert "model record absent" in capsys.readouterr().out
    text = sheet.read_text()
    assert "| 14 | LSB | ss_cold | missed |" in text
    assert "Model spectrum and transfer: not yet run." in text
    assert not (tmp_path / "png").exists()


def test_an_unfinished_model_run_fails(tmp_path):
    sheet = tmp_path / "datasheet.md"
    shutil.copy(ROOT / "docs" / "datasheet.md", sheet)
    (tmp_path / "model" / "spec" / "adc_model" / "tt").mkdir(parents=True)
    with pytest.raises(ds.RecordError):
        ds.main(["--model", str(tmp_path / "model"), "--out", str(tmp_path / "png"), "--datasheet", str(sheet)])


# adc_model records

def test_model_record_pairs(tmp_path):
    path = tmp_path / "sine.txt"
    path.write_text("64 0.800000000\n65 0.803200000\n\n127 1.01\n")
    codes, vin = ds.read_code_pairs(path, 3)
    assert list(codes) == [64, 65, 127] and vin[1] == pytest.approx(0.8032)
    with pytest.raises(ds.RecordError, match="expected 4"):
        ds.read_code_pairs(path, 4)
    path.write_text("64 0.8\n65x 0.8032\n127 1.01\n")
    with pytest.raises(ds.RecordError, match="not a number"):
        ds.read_code_pairs(path, 3)
    path.write_text("64 0.8\n128 0.8032\n127 1.01\n")
    with pytest.raises(ds.RecordError, match="0..127"):
        ds.read_code_pairs(path, 3)


def test_ramp_error_of_an_ideal_and_an_offset_quantiser():
    # four conversions an LSB from code 0 to 7: the ideal quantiser's mean error is zero, one a code high +1
    lsb = ds.LSB_V
    vin = 0.6 + (np.arange(32) + 0.5) * lsb / 4
    ideal = np.floor((vin - 0.6) / lsb)
    v, err = ds.ramp_error(vin, ideal, 4)
    assert v.size == 8 and np.allclose(err, 0.0)
    assert v[0] == pytest.approx(0.6 + lsb / 2)
    _, err = ds.ramp_error(vin, ideal + 1, 4)
    assert np.allclose(err, 1.0)


def test_row_with_its_own_corners_is_judged_there_alone():
    row = {"name": "power", "about": "Power", "unit": "mW", "min": None, "max": 0.5, "stretch": False,
           "samples": 0, "bench": "adc", "figure": "power_mw", "own": False, "corners": ["tt"]}
    at_tt = {"row": "power", "where": "tt", "value": 0.43, "unit": "mW", "netlist": "schematic", "run": "r"}
    at_ff = {"row": "power", "where": "ff_cold", "value": 0.56, "unit": "mW", "netlist": "schematic", "run": "r"}
    for values in ([at_tt, at_ff], [at_ff, at_tt]):
        line = ds.row_table([row], values).splitlines()[-1]
        assert "| 0.43 |" in line and "| met |" in line and "ff_cold" not in line
    row["corners"] = None
    line = ds.row_table([row], [at_tt, at_ff]).splitlines()[-1]
    assert "| 0.56 |" in line and "| missed |" in line


def test_trio_figures_among_repeated_measurements():
    text = "t_in = 1.0e-07\nt_in = 1.7e-07\noffset_lsb = 0.13\ngain_lsb = 0.30\nerr_lsb = 0.5\n"
    got = ds.parse_figures(text, "run.log", only=["offset_lsb", "gain_lsb", "err_lsb"])
    assert got == {"offset_lsb": 0.13, "gain_lsb": 0.30, "err_lsb": 0.5}
    with pytest.raises(ds.RecordError):
        ds.parse_figures(text + "offset_lsb = 0.2\n", "run.log", only=["offset_lsb"])
    with pytest.raises(ds.RecordError):
        ds.parse_figures(text, "run.log")
