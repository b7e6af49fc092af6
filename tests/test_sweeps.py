import os
import subprocess
import sys
from pathlib import Path

import pytest

from argbeat import sweeps
from argbeat.sweeps import SweepError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
HD3 = ("hd3", "swing_vpp", ("hd3_dbc", "out_vpp"))
LEAK = ("channel", "leakage_ua", ("residual_mv", "servo_vint_end", "z_kohm", "error_pct"))
CODES = ("codes", None, tuple(f"z_code{code}_kohm" for code in range(16)))


def hd3_run(text=None, values=(0.2, 0.4, 0.8)):
    if text is None:
        return sweeps.read_log(CASES / "sweep_hd3.log", *HD3, ["ss_cold"], values)
    return sweeps.parse_log(text, *HD3, ["ss_cold"], values)


def case_text(name):
    return (CASES / name).read_text()


# Known logs

def test_hd3_points_in_order_with_their_figures():
    run = hd3_run()
    assert [point.value for point in run.points] == [0.2, 0.4, 0.8]
    assert run.points[0].figures == {"hd3_dbc": -88.412, "out_vpp": 0.19925}
    assert run.points[2].figures == {"hd3_dbc": -63.298, "out_vpp": 0.79699}
    assert run.schematic == ["servo", "bias"]


def test_hd3_failed_point_is_a_failed_row():
    run = hd3_run()
    assert run.points[1].failure.startswith("ngspice: ERROR: fatal error")
    lines = sweeps.render_hd3(run)
    assert "| long | 0.2 | 0.199 | -88.4 | simulated |" in lines
    assert lines[3].startswith("| long | 0.4 | failed | failed | failed: ngspice: ERROR")
    assert "| long | 0.8 | 0.797 | -63.3 | simulated |" in lines
    assert len(lines) == 5


def test_leak_keeps_the_residual_sign():
    run = sweeps.read_log(CASES / "sweep_leak.log", *LEAK, ["ss_cold"], [0, 50, 100])
    residuals = [point.figures["residual_mv"] for point in run.points]
    assert residuals == [-0.2875, 0.43126, 35.017]
    lines = sweeps.render_leak(run)
    assert "| long | 0 | -0.287 | 0.713 | 1.960 | 1.99 | simulated |" in lines
    assert "| long | 50 | 0.431 | 1.180 | 1.959 | 2.07 | simulated |" in lines
    assert "| long | 100 | 35.0 | 1.521 | 1.901 | 35.0 | simulated |" in lines


def test_codes_columns_and_failed_corner():
    run = sweeps.read_log(CASES / "sweep_codes.log", *CODES, ["tt", "ss_cold", "ff_hot"])
    assert run.points[0].figures["z_code0_kohm"] == 2.4632
    assert run.points[1].figures["z_code15_kohm"] == 2.0077
    assert "Timestep too small" in run.points[2].failure
    corners = {"tt": {"process": "tt", "vdd": 1.8, "temp": 27},
               "ss_cold": {"process": "ss", "vdd": 1.62, "temp": -40},
               "ff_hot": {"process": "ff", "vdd": 1.98, "temp": 125}}
    lines = sweeps.render_codes(run, corners)
    assert "| ss_cold | ss | 1.62 | -40 | simulated |" in lines
    assert any(line.startswith("| ff_hot | ff | 1.98 | 125 | failed: ngspice:") for line in lines)
    assert "| 0 | 2.463 | 2.910 | failed |" in lines
    assert "| 8 | 1.987 | 2.349 | failed |" in lines
    assert "| nearest 2.0 kΩ | 8 | 15 |  |" in lines


SHORT_HD3 = """\
hd3 ss_cold swing_vpp=0.4: hd3_dbc=-69.4, out_vpp=0.399
hd3 ss_cold short_range=1 swing_vpp=0.4: hd3_dbc=-68.3, out_vpp=0.398
hd3 ss_cold swing_vpp=0.8: hd3_dbc=-63.4, out_vpp=0.797
hd3 ss_cold short_range=1.0 swing_vpp=0.8: hd3_dbc=-60.7, out_vpp=0.796
Not a sign-off. Schematic of servo, bias; runs in build/signoff/tia.sim.hd3/spec
"""


def test_points_of_both_ranges_by_range_then_value():
    run = sweeps.parse_log(SHORT_HD3, *HD3, ["ss_cold"], [0.4, 0.8], [0, 1])
    assert [(point.range, point.value) for point in run.points] == [(0, 0.4), (0, 0.8), (1, 0.4), (1, 0.8)]
    assert run.points[3].figures["hd3_dbc"] == -60.7
    lines = sweeps.render_hd3(run)
    assert lines[2] == "| long | 0.4 | 0.399 | -69.4 | simulated |"
    assert lines[5] == "| short | 0.8 | 0.796 | -60.7 | simulated |"


def test_short_points_that_were_not_asked_for_fail():
    with pytest.raises(SweepError, match="not asked for"):
        sweeps.parse_log(SHORT_HD3, *HD3, ["ss_cold"], [0.4, 0.8])


def test_a_missing_short_point_fails():
    text = SHORT_HD3.replace("hd3 ss_cold short_range=1 swing_vpp=0.4: hd3_dbc=-68.3, out_vpp=0.398\n", "")
    with pytest.raises(SweepError, match="no line for hd3 ss_cold short_range=1 swing_vpp=0.4"):
        sweeps.parse_log(text, *HD3, ["ss_cold"], [0.4, 0.8], [0, 1])


@pytest.mark.parametrize("flag", ["2", "0.5", "yes"])
def test_a_range_that_is_neither_0_nor_1_fails(flag):
    text = SHORT_HD3.replace("short_range=1 swing_vpp=0.4", f"short_range={flag} swing_vpp=0.4")
    with pytest.raises(SweepError, match="neither 0 nor 1"):
        sweeps.parse_log(text, *HD3, ["ss_cold"], [0.4, 0.8], [0, 1])


@pytest.mark.parametrize("low, high, nearest", [(1.95, 2.03, 1), (2.03, 1.95, 0), (2.2, 1.7, 0)])
def test_nearest_code_in_both_orders(low, high, nearest):
    figures = {f"z_code{code}_kohm": 3.0 + 0.1 * code for code in range(16)}
    figures["z_code0_kohm"], figures["z_code1_kohm"] = low, high
    assert sweeps.nearest_code(figures) == nearest


# Missing and garbled input

def test_missing_log_fails(tmp_path):
    with pytest.raises(SweepError, match="does not exist"):
        sweeps.read_log(tmp_path / "absent.log", *HD3, ["ss_cold"], [0.8])


def test_log_without_its_closing_line_fails():
    text = "\n".join(case_text("sweep_hd3.log").splitlines()[:3])
    with pytest.raises(SweepError, match="did not finish"):
        hd3_run(text)


def test_point_that_was_never_printed_fails():
    with pytest.raises(SweepError, match="no line for hd3 ss_cold swing_vpp=1.2"):
        hd3_run(values=(0.2, 0.4, 0.8, 1.2))


def test_point_that_was_not_asked_for_fails():
    with pytest.raises(SweepError, match="not asked for"):
        hd3_run(values=(0.2, 0.8))


def test_point_printed_twice_fails():
    text = case_text("sweep_hd3.log")
    first = text.splitlines()[0]
    with pytest.raises(SweepError, match="printed twice"):
        hd3_run(first + "\n" + text)


def test_unreadable_point_line_fails():
    text = case_text("sweep_hd3.log").replace("hd3 ss_cold swing_vpp=0.2:", "hd3 ss_cold swing_vpp=0.2")
    with pytest.raises(SweepError, match="cannot read the line"):
        hd3_run(text)


@pytest.mark.parametrize("printed, why", [("hd3_dbc=none", "hd3_dbc=none"),
                                          ("hd3_dbc=-63.3..-63.1(sigma", "hd3_dbc=-63.3..-63.1(sigma"),
                                          ("hd3_dbc=nan", "hd3_dbc=nan"),
                                          ("hd3_db=-63.298", "no hd3_dbc")])
def test_figure_without_one_value_is_a_failed_row(printed, why):
    text = case_text("sweep_hd3.log").replace("hd3_dbc=-63.298", printed)
    point = hd3_run(text).points[2]
    assert point.failure == f"no single value: {why}"
    assert sweeps.render_hd3(hd3_run(text))[4].startswith("| long | 0.8 | failed | failed | failed: no single value")


def test_sweep_with_no_simulated_point_fails():
    text = case_text("sweep_hd3.log")
    lines = [line for line in text.splitlines() if "swing_vpp=0.4" in line or line.startswith("Not a")]
    with pytest.raises(SweepError, match="no point of hd3 simulated"):
        hd3_run("\n".join(lines), values=(0.4,))


def test_core_on_its_schematic_is_named_so():
    text = case_text("sweep_hd3.log").replace("Schematic of servo, bias", "Schematic of tia_core, servo, bias")
    corners = [{"name": "ss_cold", "process": "ss", "vdd": 1.62, "temp": -40}]
    header = sweeps.provenance(hd3_run(text), corners, "abc1234", "2026-01-02", 600, 3)
    assert "with tia_core from its schematic, servo and bias from their schematics" in header
    header = sweeps.provenance(hd3_run(), corners, "abc1234", "2026-01-02", 600, 3)
    assert "at ss_cold (ss, 1.62 V, -40 °C), with tia_core extracted from its layout" in header
    assert "10.0 min" in header


# Command line

def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "argbeat.sweeps", *args], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def copied_log(tmp_path, finished):
    log = tmp_path / "hd3.log"
    log.write_text(case_text("sweep_hd3.log"))
    os.utime(log, (finished, finished))
    return log


def test_cli_writes_a_generated_table(tmp_path):
    out = tmp_path / "hd3.md"
    # 2026-01-02 00:10 UTC, ten minutes after the start
    log = copied_log(tmp_path, 1767312600)
    result = run_cli("hd3", "--log", str(log), "--out", str(out), "--corners", "ss_cold",
                     "--values", "0.2,0.4,0.8", "--started", "1767312000", "--jobs", "3")
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert "Generated by `python3 -m argbeat.sweeps hd3`" in text
    assert "Run on 2026-01-02 at commit " in text
    assert "ss_cold (ss, 1.62 V, -40 °C)" in text
    assert "It took 10.0 min of wall time with 3 simulations at a time." in text
    assert "| long | 0.4 | failed | failed | failed: ngspice" in text


def test_cli_refuses_a_log_older_than_the_runs(tmp_path):
    out = tmp_path / "hd3.md"
    log = copied_log(tmp_path, 1767312000)
    result = run_cli("hd3", "--log", str(log), "--out", str(out), "--corners", "ss_cold",
                     "--values", "0.2,0.4,0.8", "--started", "1767312600", "--jobs", "3")
    assert result.returncode == 1
    assert "earlier run" in result.stderr
    assert not out.exists()


def test_cli_fails_on_a_missing_log_and_writes_nothing(tmp_path):
    out = tmp_path / "hd3.md"
    result = run_cli("hd3", "--log", str(tmp_path / "absent.log"), "--out", str(out), "--corners", "ss_cold",
                     "--values", "0.8", "--started", "0", "--jobs", "3")
    assert result.returncode == 1
    assert "does not exist" in result.stderr
    assert not out.exists()
