import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from argbeat.measure import MeasureError
from argbeat.post import parse_table

ROOT = Path(__file__).resolve().parents[1]


def run_post(folder, *args, use_env=True):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    env.pop("SIGNOFF_DIR", None)
    if use_env:
        env["SIGNOFF_DIR"] = str(folder)
        cwd = ROOT
    else:
        cwd = folder
    return subprocess.run([sys.executable, "-m", "argbeat.post", *args], cwd=cwd, env=env,
                          capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    pairs = [line.split(" = ") for line in result.stdout.splitlines()]
    return {name: float(value) for name, value in pairs}


def write_table(path, names, *columns):
    lines = [" ".join(f"{name:<15}" for name in names)]
    for row in zip(*columns):
        lines.append(" ".join(f"{value: .8e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


# Bench records

def channel_record(z_ohm=1760.0, residual_v=0.5e-3):
    time = 296e-6 + np.arange(2061) * 5e-9
    vdiff = z_ohm * 100e-6 * np.sin(2 * np.pi * 2e6 * time + 0.7) + residual_v
    vdiff[time < 299.9e-6] += 0.08
    return time, vdiff


def hd3_record():
    time = np.arange(0, 10.5e-6 + 0.5e-9, 1e-9)
    x = 0.4 * np.cos(2 * np.pi * 1e6 * time)
    return time, x - 0.05 * x**3


def z_at(freq):
    s = 1j * freq
    return 2000 * (s / 20e3) / (1 + s / 20e3) / (1 + s / 40e6)


def ac_record(start=1e2, stop=1e9):
    freq = np.logspace(np.log10(start), np.log10(stop), int(50 * np.log10(stop / start)) + 1)
    return freq, z_at(freq)


TIAN_NAMES = ["frequency", "v(ota_outp)", "v(ota_outp)", "v(ota_outn)", "v(ota_outn)",
              "i(vxp)", "i(vxp)", "i(vxn)", "i(vxn)"]


def write_tian(folder, tag, mode, gain, p1_hz, p2_hz, start=1e2, stop=1e9):
    """Both runs of a probe pair on a loop with T = gain / ((1 + s/p1)(1 + s/p2)).

    Each half circuit is a one-way loop with 1 mS of output and 0.33 mS of
    input loading. The other mode gets an unrelated response that the half
    quantities must cancel.
    """
    freq = np.logspace(np.log10(start), np.log10(stop), int(50 * np.log10(stop / start)) + 1)
    s = 1j * freq
    loop = gain / ((1 + s / p1_hz) * (1 + s / p2_hz))
    y_out, y_in = 1e-3, 1 / 3e3
    forward = loop * (y_out + y_in)
    total = y_out + forward + y_in

    runs = {
        "v": ((forward + y_in) / total, -y_out * y_in / total),
        "i": (1 / total, y_in / total),
    }
    other = 0.2 + 0.1j * freq / (freq + 1e6)
    sign = -1 if mode == "dm" else 1
    for run, (node, current) in runs.items():
        vp, vn = node + other, sign * (node - other)
        ip, in_ = current + other, sign * (current - other)
        write_table(folder / f"tian_{run}_{tag}.txt", TIAN_NAMES, freq,
                    vp.real, vp.imag, vn.real, vn.imag, ip.real, ip.imag, in_.real, in_.imag)


def two_pole_margin(gain, p1_hz, p2_hz):
    unity = brentq(lambda f: gain / abs((1 + 1j * f / p1_hz) * (1 + 1j * f / p2_hz)) - 1,
                   p1_hz, 1e12)
    return unity, 180 - np.degrees(np.arctan(unity / p1_hz) + np.arctan(unity / p2_hz))


# Tables

def test_parse_table_reads_by_position():
    text = " frequency vr vi\n 1.0e3 1.0 -2.0\n\n 2.0e3 0.5 -1.5 \n"
    data = parse_table(text, 3, "ac.txt")
    assert data.tolist() == [[1e3, 1.0, -2.0], [2e3, 0.5, -1.5]]


@pytest.mark.parametrize("text", [
    "",
    " \n\n",
    " time vdiff\n",
    " time vdiff\n 0 1\n",
    " time vdiff\n 0 1\n 1 2 3\n",
    " time vdiff\n 0 1\n 1 nan\n",
    " time vdiff\n 0 1\n 1 -inf\n",
    " time vdiff\n 0 1\n 1 1.0.0\n",
    " time vdiff\n 0 1\n 0 2\n",
    " time vdiff other\n 0 1\n 1 2\n",
    " 0 1\n 1 2\n 2 3\n",
])
def test_parse_table_rejects(text):
    with pytest.raises(MeasureError):
        parse_table(text, 2, "channel.txt")


# Commands

def write_channel_record(path, time, vdiff, short_range=0):
    write_table(path, ["time", "vdiff", "short_range"], time, vdiff, np.full_like(time, short_range))


def test_channel_low_gain_is_not_hidden_by_small_residual(tmp_path):
    write_channel_record(tmp_path / "channel.txt", *channel_record(0.88 * 2000, 0.5e-3))
    result = run_post(tmp_path, "channel", "--tone-hz", "2e6", "--tone-amp", "100e-6",
                      "--from", "300e-6", "--file", "channel.txt")
    values = figures(result)
    assert list(values) == ["z_kohm", "residual_mv", "error_pct"]
    assert values["z_kohm"] == pytest.approx(1.76, rel=1e-5)
    assert values["residual_mv"] == pytest.approx(0.5, rel=1e-3)
    assert values["error_pct"] == pytest.approx(12, rel=1e-5)


def test_channel_residual_can_be_the_worse_term(tmp_path):
    write_channel_record(tmp_path / "channel.txt", *channel_record(1.97 * 1000, -6e-3))
    values = figures(run_post(tmp_path, "channel", "--tone-hz", "2e6", "--tone-amp", "100e-6",
                              "--from", "300e-6"))
    assert values["residual_mv"] == pytest.approx(-6, rel=1e-5)
    assert values["error_pct"] == pytest.approx(6, rel=1e-5)


@pytest.mark.parametrize("short_range, error_pct", [(1, 3.0), (0, 51.5)])
def test_channel_judges_the_range_it_ran_in(tmp_path, short_range, error_pct):
    write_channel_record(tmp_path / "channel.txt", *channel_record(970, 0.2e-3), short_range)
    values = figures(run_post(tmp_path, *CHANNEL))
    assert values["z_kohm"] == pytest.approx(0.97, rel=1e-5)
    assert values["error_pct"] == pytest.approx(error_pct, rel=1e-4)


def test_hd3_command_reads_current_folder(tmp_path):
    write_table(tmp_path / "hd3.txt", ["time", "vdiff"], *hd3_record())
    values = figures(run_post(tmp_path, "hd3", "--f0", "1e6", use_env=False))
    first = 0.4 - 0.75 * 0.05 * 0.4**3
    third = 0.25 * 0.05 * 0.4**3
    assert list(values) == ["hd3_dbc", "out_vpp"]
    assert values["hd3_dbc"] == pytest.approx(20 * np.log10(third / first), abs=0.01)
    assert values["out_vpp"] == pytest.approx(2 * first, rel=1e-5)


def test_ac_command(tmp_path):
    freq, z = ac_record()
    write_table(tmp_path / "ac.txt", ["frequency", "zr", "zi"], freq, z.real, z.imag)
    values = figures(run_post(tmp_path, "ac"))
    assert list(values) == ["zmid_kohm", "flow_khz", "fhigh_mhz", "z_100k_kohm", "z_20m_kohm",
                            "peak_pct", "z_2k_db"]
    assert values["zmid_kohm"] == pytest.approx(2.0, rel=1e-3)
    assert values["flow_khz"] == pytest.approx(20, rel=5e-3)
    assert values["fhigh_mhz"] == pytest.approx(40, rel=5e-3)
    assert values["z_2k_db"] == pytest.approx(20 * np.log10(abs(z_at(2e3)) / abs(z_at(1e6))), abs=0.01)
    assert values["z_2k_db"] == pytest.approx(-20.04, abs=0.01)


@pytest.mark.parametrize("mode", ["dm", "cm"])
@pytest.mark.parametrize("tags", ["code0,code15", "code15,code0"])
def test_loop_prints_the_worst_margin(tmp_path, mode, tags):
    write_tian(tmp_path, "code0", mode, 150, 1e4, 3e6)
    write_tian(tmp_path, "code15", mode, 750, 1e4, 5e6)
    values = figures(run_post(tmp_path, "loop", "--mode", mode, "--tags", tags))

    names = []
    for tag in tags.split(","):
        names += [f"pm_{tag}_deg", f"ugf_{tag}_mhz"]
    assert list(values) == names + ["pm_deg"]

    unity_0, margin_0 = two_pole_margin(150, 1e4, 3e6)
    unity_15, margin_15 = two_pole_margin(750, 1e4, 5e6)
    assert values["pm_code0_deg"] == pytest.approx(margin_0, abs=0.2)
    assert values["pm_code15_deg"] == pytest.approx(margin_15, abs=0.2)
    assert values["ugf_code0_mhz"] == pytest.approx(unity_0 / 1e6, rel=2e-3)
    assert values["ugf_code15_mhz"] == pytest.approx(unity_15 / 1e6, rel=2e-3)
    assert values["pm_deg"] == pytest.approx(margin_15, abs=0.2)


def noise_record(density_at, start=1e5, stop=20e6, per_decade=20, offset=0.5):
    """A noise sweep whose points fall between the decades' round numbers."""
    decades = np.log10(start) + (np.arange(int(per_decade * np.log10(stop / start))) + offset) / per_decade
    freq = 10**decades
    return freq, density_at(freq)


@pytest.mark.parametrize("density_at, expected_pa", [
    (lambda f: np.full_like(f, 5e-12), 5.0),
    (lambda f: 3e-12 * (f / 1e5) ** -0.7, 3 * 10**-0.7),
])
def test_noise_reads_the_input_noise_at_one_megahertz(tmp_path, density_at, expected_pa):
    freq, density = noise_record(density_at)
    assert not np.any(np.isclose(freq, 1e6, rtol=1e-3))
    write_table(tmp_path / "noise.txt", ["frequency", "inoise_spectrum"], freq, density)
    values = figures(run_post(tmp_path, "noise", "--file", "noise.txt"))
    assert list(values) == ["in_1mhz_pa"]
    assert values["in_1mhz_pa"] == pytest.approx(expected_pa, rel=1e-5)


def write_noise(folder, start=1e5, stop=20e6):
    freq, density = noise_record(lambda f: np.full_like(f, 5e-12), start, stop)
    write_table(folder / "noise.txt", ["frequency", "inoise_spectrum"], freq, density)


def range_switch_record(tau_short=1.5e-6, tau_long=0.6e-6):
    """2 kOhm, then 1 kOhm from 10 us and 2 kOhm again from 30 us, each step
    relaxing with its own time constant, 100 uA of tone at 2 MHz."""
    time = np.arange(10001) * 5e-9
    amplitude = np.full_like(time, 0.2)
    short = (time >= 10e-6) & (time < 30e-6)
    amplitude[short] = 0.1 + 0.1 * np.exp(-(time[short] - 10e-6) / tau_short)
    back = time >= 30e-6
    amplitude[back] = 0.2 - 0.1 * np.exp(-(time[back] - 30e-6) / tau_long)
    return time, amplitude * np.sin(2 * np.pi * 2e6 * time)


def steady_record():
    """The same tone through 2 kOhm from start to end, as if the range pin never moved."""
    time = np.arange(10001) * 5e-9
    return time, 0.2 * np.sin(2 * np.pi * 2e6 * time)


SWITCH_OPTIONS = ["range_switch", "--tone-hz", "2e6", "--tone-amp", "100e-6"]
RANGE_SWITCH = [*SWITCH_OPTIONS, "--edges", "10e-6,30e-6", "--ratios", "0.5,2",
                "--file", "range_switch.txt"]


def write_range_switch(folder, edit=None, record=range_switch_record):
    write_table(folder / "range_switch.txt", ["time", "vdiff"], *record())
    if edit:
        lines = (folder / "range_switch.txt").read_text().splitlines()
        (folder / "range_switch.txt").write_text("\n".join(edit(lines)) + "\n")


def test_range_switch_command(tmp_path):
    write_range_switch(tmp_path)
    values = figures(run_post(tmp_path, *RANGE_SWITCH))
    assert list(values) == ["settle_us", "settle_edge1_us", "settle_edge2_us", "z_before_kohm",
                            "z_edge1_kohm", "z_edge2_kohm", "ratio_edge1", "ratio_edge2"]
    to_short = 1.5 * np.log(0.1 / 0.001)
    to_long = 0.6 * np.log(0.1 / 0.002)
    assert to_short <= values["settle_edge1_us"] <= to_short + 0.5
    assert to_long <= values["settle_edge2_us"] <= to_long + 0.5
    assert values["settle_us"] == values["settle_edge1_us"]
    assert values["z_before_kohm"] == pytest.approx(2.0, rel=1e-3)
    assert values["z_edge1_kohm"] == pytest.approx(1.0, rel=1e-3)
    assert values["z_edge2_kohm"] == pytest.approx(2.0, rel=1e-3)
    assert values["ratio_edge1"] == pytest.approx(0.5, rel=1e-3)
    assert values["ratio_edge2"] == pytest.approx(2.0, rel=1e-3)


def write_range_ratio(folder, rows, header="code z_long z_short searched"):
    lines = [header] + [" ".join(str(value) for value in row) for row in rows]
    (folder / "range_ratio.txt").write_text("\n".join(lines) + "\n")


# ratios 0.501, 0.499, 0.497, 0.5, 0.5012 and 0.5025, searched code 8
RATIO_ROWS = [
    (0, 1800, 901.8, 0),
    (1, 1850, 923.15, 0),
    (2, 1900, 944.3, 0),
    (4, 2000, 1000, 0),
    (8, 2100, 1052.52, 1),
    (15, 2300, 1155.75, 0),
]
RANGE_RATIO = ["range_ratio", "--nominal", "0.5"]


def test_range_ratio_command(tmp_path):
    write_range_ratio(tmp_path, RATIO_ROWS)
    values = figures(run_post(tmp_path, *RANGE_RATIO))
    assert list(values) == ["ratio", "ratio_searched", "z_long_kohm", "z_short_kohm", "worst_code",
                            "ratio_code0", "ratio_code1", "ratio_code2", "ratio_code4",
                            "ratio_code8", "ratio_code15"]
    assert values["ratio"] == pytest.approx(0.497, rel=1e-6)
    assert values["worst_code"] == 2
    assert values["ratio_searched"] == pytest.approx(0.5012, rel=1e-6)
    assert values["z_long_kohm"] == pytest.approx(2.1, rel=1e-6)
    assert values["z_short_kohm"] == pytest.approx(1.05252, rel=1e-6)
    for row, ratio in zip(RATIO_ROWS, [0.501, 0.499, 0.497, 0.5, 0.5012, 0.5025]):
        assert values[f"ratio_code{row[0]}"] == pytest.approx(ratio, rel=1e-6)


def test_range_ratio_worst_can_be_the_searched_code(tmp_path):
    rows = [row if row[0] != 8 else (8, 2100, 1065.75, 1) for row in RATIO_ROWS]
    write_range_ratio(tmp_path, rows)
    values = figures(run_post(tmp_path, *RANGE_RATIO, "--file", "range_ratio.txt"))
    assert values["worst_code"] == 8
    assert values["ratio"] == values["ratio_searched"] == pytest.approx(0.5075, rel=1e-6)


def edit_ratio_rows(number, row):
    rows = list(RATIO_ROWS)
    rows[number] = row
    return lambda folder: write_range_ratio(folder, rows)


# Failures: a reason on stderr, a non-zero exit and no figure

CHANNEL = ["channel", "--tone-hz", "2e6", "--tone-amp", "100e-6", "--from", "300e-6"]


def write_channel(folder, edit=None, short_range=0):
    write_channel_record(folder / "channel.txt", *channel_record(), short_range)
    if edit:
        lines = (folder / "channel.txt").read_text().splitlines()
        (folder / "channel.txt").write_text("\n".join(edit(lines)) + "\n")


def write_ac(folder, start=1e2, stop=1e9):
    freq, z = ac_record(start, stop)
    write_table(folder / "ac.txt", ["frequency", "zr", "zi"], freq, z.real, z.imag)


def replace_line(number, text):
    def edit(lines):
        lines[number] = text
        return lines
    return edit


def write_garbled_tian(folder):
    write_tian(folder, "code0", "dm", 750, 1e4, 5e6)
    path = folder / "tian_i_code0.txt"
    path.write_text(path.read_text().replace("frequency", "frequency extra", 1))


def write_tian_other_sweep(folder):
    write_tian(folder, "code0", "dm", 750, 1e4, 5e6)
    write_tian(folder, "code15", "dm", 750, 1e4, 5e6, stop=2e9)
    (folder / "tian_i_code0.txt").write_text((folder / "tian_i_code15.txt").read_text())


FAILURES = {
    "channel missing": (CHANNEL, lambda folder: None),
    "channel empty": (CHANNEL, lambda folder: (folder / "channel.txt").write_text("")),
    "channel header only": (CHANNEL, lambda folder: write_channel(folder, lambda lines: lines[:1])),
    "channel short row": (CHANNEL, lambda folder: write_channel(folder, replace_line(900, " 3.0e-04 0.1"))),
    "channel long row": (CHANNEL, lambda folder: write_channel(folder, replace_line(900, " 3.0e-04 0.1 0 0.2"))),
    "channel nan": (CHANNEL, lambda folder: write_channel(folder, replace_line(1500, " 3.035e-04 nan 0"))),
    "channel inf": (CHANNEL, lambda folder: write_channel(folder, replace_line(1500, " 3.035e-04 inf 0"))),
    "channel word": (CHANNEL, lambda folder: write_channel(folder, replace_line(1500, " 3.035e-04 high 0"))),
    "channel no range column": (CHANNEL, lambda folder: write_table(
        folder / "channel.txt", ["time", "vdiff"], *channel_record())),
    "channel mixed range": (CHANNEL, lambda folder: write_channel(
        folder, lambda lines: lines[:1500] + [line.rsplit(None, 1)[0] + " 1" for line in lines[1500:]])),
    "channel range 2": (CHANNEL, lambda folder: write_channel(folder, short_range=2)),
    "channel range half": (CHANNEL, lambda folder: write_channel(folder, short_range=0.5)),
    "channel time repeats": (CHANNEL, lambda folder: write_channel(
        folder, lambda lines: lines[:1000] + [lines[999]] + lines[1000:])),
    "channel header count": (CHANNEL, lambda folder: write_channel(
        folder, replace_line(0, " time vdiff short_range vcm"))),
    "channel no header": (CHANNEL, lambda folder: write_channel(folder, lambda lines: lines[1:])),
    "channel nine periods": (["channel", "--tone-hz", "2e6", "--tone-amp", "100e-6",
                              "--from", "301.6e-6"], write_channel),
    "channel from past end": (["channel", "--tone-hz", "2e6", "--tone-amp", "100e-6",
                               "--from", "400e-6"], write_channel),
    "channel zero tone": (["channel", "--tone-hz", "2e6", "--tone-amp", "0",
                           "--from", "300e-6"], write_channel),
    "channel no options": (["channel"], write_channel),
    "hd3 three periods": (["hd3", "--f0", "3e5"], lambda folder: write_table(
        folder / "hd3.txt", ["time", "vdiff"], *hd3_record())),
    "hd3 missing": (["hd3", "--f0", "1e6"], lambda folder: None),
    "ac no lower edge": (["ac"], lambda folder: write_ac(folder, start=1e5)),
    "ac no upper edge": (["ac"], lambda folder: write_ac(folder, stop=1e7)),
    "ac misses 1 MHz": (["ac"], lambda folder: write_ac(folder, stop=9e5)),
    "ac misses 2 kHz": (["ac"], lambda folder: write_ac(folder, start=3e3)),
    "loop missing run": (["loop", "--mode", "dm", "--tags", "code0"], lambda folder: (
        write_tian(folder, "code0", "dm", 750, 1e4, 5e6), (folder / "tian_i_code0.txt").unlink())),
    "loop garbled run": (["loop", "--mode", "dm", "--tags", "code0"], write_garbled_tian),
    "loop sweeps differ": (["loop", "--mode", "dm", "--tags", "code0"], write_tian_other_sweep),
    "loop no crossing": (["loop", "--mode", "dm", "--tags", "code0"], lambda folder: write_tian(
        folder, "code0", "dm", 1e9, 1e4, 5e6)),
    "loop below one": (["loop", "--mode", "dm", "--tags", "code0"], lambda folder: write_tian(
        folder, "code0", "dm", 0.5, 1e4, 5e6)),
    "loop one bad tag": (["loop", "--mode", "dm", "--tags", "code0,code15"], lambda folder: (
        write_tian(folder, "code0", "dm", 750, 1e4, 5e6),
        write_tian(folder, "code15", "dm", 1e9, 1e4, 5e6))),
    "loop empty tag": (["loop", "--mode", "dm", "--tags", "code0,,code15"], lambda folder: (
        write_tian(folder, "code0", "dm", 750, 1e4, 5e6),
        write_tian(folder, "code15", "dm", 150, 1e4, 3e6))),
    "loop wrong mode": (["loop", "--mode", "cm", "--tags", "code0"], lambda folder: write_tian(
        folder, "code0", "dm", 750, 1e4, 5e6)),
    "loop wrong sign": (["loop", "--mode", "dm", "--tags", "code0"], lambda folder: write_tian(
        folder, "code0", "dm", -750, 1e4, 5e6)),
    "noise missing": (["noise", "--file", "noise.txt"], lambda folder: None),
    "noise starts above 1 MHz": (["noise"], lambda folder: write_noise(folder, start=1.1e6)),
    "noise stops below 1 MHz": (["noise"], lambda folder: write_noise(folder, stop=0.9e6)),
    "noise word": (["noise"], lambda folder: (write_noise(folder), (folder / "noise.txt").write_text(
        (folder / "noise.txt").read_text().replace("e-12", "e-1x", 1)))),
    "noise extra column": (["noise"], lambda folder: (write_noise(folder), (folder / "noise.txt").write_text(
        (folder / "noise.txt").read_text().replace("inoise_spectrum", "inoise_spectrum onoise_spectrum")))),
    "noise zero density": (["noise"], lambda folder: (write_noise(folder), (folder / "noise.txt").write_text(
        (folder / "noise.txt").read_text().replace(" 5.00000000e-12", " 0.00000000e+00", 1)))),
    "range_switch missing": (RANGE_SWITCH, lambda folder: None),
    "range_switch word": (RANGE_SWITCH, lambda folder: write_range_switch(
        folder, replace_line(3000, " 1.4995e-05 high"))),
    "range_switch short row": (RANGE_SWITCH, lambda folder: write_range_switch(
        folder, replace_line(3000, " 1.4995e-05"))),
    "range_switch edge past the end": (
        [*SWITCH_OPTIONS, "--edges", "10e-6,60e-6", "--ratios", "0.5,2"], write_range_switch),
    "range_switch edge before the start": (
        [*SWITCH_OPTIONS, "--edges=-1e-6,30e-6", "--ratios", "0.5,2"], write_range_switch),
    "range_switch edges not a list": (
        [*SWITCH_OPTIONS, "--edges", "10e-6;30e-6", "--ratios", "0.5,2"], write_range_switch),
    "range_switch no edges": ([*SWITCH_OPTIONS, "--ratios", "0.5,2"], write_range_switch),
    "range_switch no ratios": ([*SWITCH_OPTIONS, "--edges", "10e-6,30e-6"], write_range_switch),
    "range_switch one ratio": ([*SWITCH_OPTIONS, "--edges", "10e-6,30e-6", "--ratios", "0.5"],
                               write_range_switch),
    "range_switch three ratios": (
        [*SWITCH_OPTIONS, "--edges", "10e-6,30e-6", "--ratios", "0.5,2,2"], write_range_switch),
    "range_switch ratios swapped": (
        [*SWITCH_OPTIONS, "--edges", "10e-6,30e-6", "--ratios", "2,0.5"], write_range_switch),
    "range_switch range never changes": (RANGE_SWITCH, lambda folder: write_range_switch(
        folder, record=steady_record)),
    "range_switch short first segment": (
        [*SWITCH_OPTIONS, "--edges", "4e-6,30e-6", "--ratios", "0.5,2"], write_range_switch),
    "range_ratio missing": (RANGE_RATIO, lambda folder: None),
    "range_ratio no nominal": (["range_ratio"], lambda folder: write_range_ratio(folder, RATIO_ROWS)),
    "range_ratio word": (RANGE_RATIO, edit_ratio_rows(2, (2, 1900, "high", 0))),
    "range_ratio missing column": (RANGE_RATIO, edit_ratio_rows(2, (2, 1900, 0))),
    "range_ratio three columns": (RANGE_RATIO, lambda folder: write_range_ratio(
        folder, [row[:3] for row in RATIO_ROWS], header="code z_long z_short")),
    "range_ratio code repeats": (RANGE_RATIO, edit_ratio_rows(2, (1, 1900, 944.3, 0))),
    "range_ratio codes fall": (RANGE_RATIO, lambda folder: write_range_ratio(folder, RATIO_ROWS[::-1])),
    "range_ratio code 16": (RANGE_RATIO, edit_ratio_rows(5, (16, 2300, 1155.75, 0))),
    "range_ratio code -1": (RANGE_RATIO, edit_ratio_rows(0, (-1, 1800, 901.8, 0))),
    "range_ratio code 2.5": (RANGE_RATIO, edit_ratio_rows(2, (2.5, 1900, 944.3, 0))),
    "range_ratio zero z": (RANGE_RATIO, edit_ratio_rows(2, (2, 0, 944.3, 0))),
    "range_ratio negative z": (RANGE_RATIO, edit_ratio_rows(2, (2, 1900, -944.3, 0))),
    "range_ratio infinite z": (RANGE_RATIO, edit_ratio_rows(2, (2, "inf", 944.3, 0))),
    "range_ratio nan z": (RANGE_RATIO, edit_ratio_rows(2, (2, 1900, "nan", 0))),
    "range_ratio none searched": (RANGE_RATIO, edit_ratio_rows(4, (8, 2100, 1052.52, 0))),
    "range_ratio two searched": (RANGE_RATIO, edit_ratio_rows(2, (2, 1900, 944.3, 1))),
    "range_ratio searched 2": (RANGE_RATIO, edit_ratio_rows(4, (8, 2100, 1052.52, 2))),
}


# argparse exits with 2, a MeasureError with 1
USAGE_ERRORS = {"channel no options", "range_switch edges not a list", "range_switch no edges",
                "range_switch no ratios", "range_ratio no nominal"}


@pytest.mark.parametrize("case", FAILURES)
def test_failure_prints_no_figure(tmp_path, case):
    args, prepare = FAILURES[case]
    prepare(tmp_path)
    result = run_post(tmp_path, *args)
    assert result.returncode == (2 if case in USAGE_ERRORS else 1)
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
