import os
import shutil

import numpy as np
import pytest

from argbeat import blocks, chirp, fit, model
from argbeat.measure import MeasureError
from argbeat.model import Channel, Core, Servo, integrate_rms

CASES = os.path.join(os.path.dirname(__file__), "cases", "model")


def write_table(path, names, columns):
    with open(path, "w", encoding="ascii") as stream:
        stream.write(" ".join(names) + "\n")
        for row in np.column_stack(columns):
            stream.write(" ".join(f"{value:.12e}" for value in row) + "\n")


@pytest.fixture
def core_run(tmp_path):
    """A core block's files, as ngspice writes them, for a known core."""
    core = make_core()
    f = np.logspace(3, 9, 241)
    z = core.transimpedance(f)
    write_table(tmp_path / "core_ac.txt", ["frequency", "zr", "zi"], [f, z.real, z.imag])
    channel = Channel(core, make_servo(), 27.0, 8)
    noise = np.abs(z) * np.sqrt(channel.resistor_noise(f) ** 2 + (core.voltage_noise(f) * np.abs(
        1 / 2000 + 2j * np.pi * f * 0.5e-12 + 1 / 2000)) ** 2)
    fn = np.logspace(4, 9, 201)
    write_table(tmp_path / "core_noise.txt", ["frequency", "onoise_spectrum"],
                [fn, np.interp(np.log(fn), np.log(f), noise)])
    t = np.arange(2e-6, 6e-6 + 1e-10, 1e-9)
    x = 0.4 * np.sin(2 * np.pi * 1e6 * t)
    write_table(tmp_path / "core_tran.txt", ["time", "vdiff"], [t, x - 0.01 * x**3])
    (tmp_path / "core.log").write_text("trim_code = 8\ncore_offset_mv = 1.5\n")
    return tmp_path


def make_core(**change):
    values = dict(zmid_ohm=2000.0, natural_hz=50e6, q=1 / np.sqrt(2), offset_v=0.0,
                  cubic_per_v2=-0.01, en_white=5e-9, en_corner_hz=300e3, en_slope=1.0)
    values.update(change)
    return Core(**values)


def make_servo(**change):
    v = np.linspace(-0.1, 0.1, 2001)
    g = 0.3
    values = dict(gdc_siemens=g, poles_hz=(15.0,), out_siemens=0.0, out_farad=0.0,
                  curve_v=v, curve_a=np.clip(-g * v, -90e-6, 90e-6), offset_v=0.0,
                  in_white=0.0, vn_white=0.0)
    values.update(change)
    return Servo(**values)


# Transfer

def test_butterworth_core_falls_3db_at_its_natural_frequency():
    channel = Channel(make_core(), make_servo(), 27.0, 8)
    assert channel.band()["fhigh_mhz"] == pytest.approx(50.0, rel=5e-3)
    assert channel.band()["zmid_kohm"] == pytest.approx(2.0, rel=1e-3)


def test_first_order_servo_gives_its_closed_form_lower_edge():
    # Z / (1 + Z g / (1 + s/p)) falls 3 dB at f = p sqrt((1 + Z g)^2 - 2)
    z, g, pole = 2000.0, 0.01, 400.0
    channel = Channel(make_core(), make_servo(gdc_siemens=g, poles_hz=(pole,)), 27.0, 8)
    expected = pole * np.sqrt((1 + z * g) ** 2 - 2) / 1e3
    assert channel.band()["flow_khz"] == pytest.approx(expected, rel=5e-3)


def test_gain_error_sign():
    low = Channel(make_core(zmid_ohm=1900.0, natural_hz=1e12), make_servo(gdc_siemens=1e-12), 27, 8)
    high = Channel(make_core(zmid_ohm=2100.0, natural_hz=1e12), make_servo(gdc_siemens=1e-12), 27, 8)
    assert low.gain_error_pct() == pytest.approx(-5.0, abs=1e-3)
    assert high.gain_error_pct() == pytest.approx(5.0, abs=1e-3)


# DC

@pytest.mark.parametrize("leak", [50e-6, -50e-6])
def test_residual_inside_the_servo_range(leak):
    channel = Channel(make_core(), make_servo(), 27.0, 8)
    assert channel.residual_v(leak) == pytest.approx(2000 * leak / (1 + 2000 * 0.3), rel=1e-4)


def test_residual_beyond_the_servo_range_grows_with_the_excess():
    channel = Channel(make_core(), make_servo(), 27.0, 8)
    assert channel.residual_v(100e-6) == pytest.approx(2000 * 10e-6, rel=1e-3)


# Linearity and noise

def test_hd3_of_a_cubic_term():
    channel = Channel(make_core(cubic_per_v2=-0.02), make_servo(), 27.0, 8)
    assert channel.hd3_dbc(0.8) == pytest.approx(20 * np.log10(0.02 * 0.16 / 4), abs=1e-9)
    assert channel.hd3_dbc(0.4) == pytest.approx(channel.hd3_dbc(0.8) - 20 * np.log10(4), abs=1e-9)


def test_resistor_noise_alone_is_4kT_over_Z():
    channel = Channel(make_core(en_white=0.0), make_servo(), 127.0, 8)
    expected = np.sqrt(4 * 1.380649e-23 * 400.15 / 2000)
    assert channel.input_noise(np.array([1e6]))[0] == pytest.approx(expected, rel=1e-9, abs=0)


def test_amplifier_noise_goes_through_the_noise_gain():
    channel = Channel(make_core(en_corner_hz=0.0), make_servo(), 27.0, 8)
    # at low frequency 1/Zs + 1/Z = 1/2k + 1/2k
    noise = channel.amplifier_noise(np.array([1e3]))[0]
    assert noise == pytest.approx(5e-9 * 1e-3, rel=1e-4, abs=0)


def test_white_noise_integrates_to_its_bandwidth():
    f = np.logspace(4, 8, 161)
    density = np.full_like(f, 10e-9)
    assert integrate_rms(f, density, 100e3, 20e6) == pytest.approx(10e-9 * np.sqrt(19.9e6), rel=1e-9)


def test_flicker_noise_integrates_to_a_logarithm():
    f = np.logspace(4, 8, 41)
    density = np.sqrt(1e-14 / f)
    assert integrate_rms(f, density, 100e3, 20e6) == pytest.approx(np.sqrt(1e-14 * np.log(200)),
                                                                    rel=1e-9)


def test_noise_band_outside_the_sweep_fails():
    f = np.logspace(5.5, 8, 41)
    with pytest.raises(MeasureError):
        integrate_rms(f, np.ones_like(f), 100e3, 20e6)


# Fits of the block simulations

def test_cubic_of_a_known_curve_both_signs():
    t = np.arange(0, 4e-6, 1e-9)
    x = 0.4 * np.sin(2 * np.pi * 1e6 * t + 0.3)
    for c in (-0.02, 0.005):
        assert fit.cubic(t, x + c * x**3) == pytest.approx(c, rel=0.02)


def test_second_order_fit_recovers_its_parameters():
    f = np.logspace(3, 9, 241)
    z = make_core(natural_hz=57e6, q=0.6).transimpedance(f)
    natural_hz, q = fit.second_order(z, f, 2000.0)
    assert natural_hz == pytest.approx(57e6, rel=1e-3)
    assert q == pytest.approx(0.6, rel=1e-3)


def test_servo_poles_fit_recovers_them():
    f = np.logspace(1, 9, 321)
    gs = make_servo(poles_hz=(15.0, 80e3, 2e6)).transconductance(f)
    gdc, poles = fit.servo_poles(f, gs)
    assert gdc == pytest.approx(0.3, rel=1e-3)
    assert poles == pytest.approx((15.0, 80e3, 2e6), rel=1e-2)


def test_noise_fit_recovers_white_level_and_corner():
    f = np.logspace(4, 9, 201)
    core = make_core()
    channel = Channel(core, make_servo(), 27.0, 8)
    # the core block has no servo: its source is the mixer alone
    output = np.abs(core.transimpedance(f)) * np.sqrt(
        channel.resistor_noise(f) ** 2
        + (core.voltage_noise(f) * np.abs(1 / 2000 + 2j * np.pi * f * 0.5e-12 + 1 / 2000)) ** 2)
    white, corner, slope = fit.voltage_noise(f, output, core, 27.0)
    assert white == pytest.approx(5e-9, rel=1e-3)
    assert corner == pytest.approx(300e3, rel=1e-2)
    assert slope == pytest.approx(1.0, rel=1e-2)


def test_large_signal_curve_must_be_monotonic():
    dc = np.array([[-1e-6, -0.01, 1e-6], [0.0, 0.0, 0.0], [1e-6, -0.005, -1e-6]])
    with pytest.raises(MeasureError):
        fit.large_signal(dc)


def test_missing_block_file_fails(core_run):
    os.remove(core_run / "core_tran.txt")
    with pytest.raises(MeasureError, match="core_tran.txt"):
        fit.core_from(str(core_run), 27.0)


def test_garbled_block_file_fails(core_run):
    shutil.copy(os.path.join(CASES, "garbled_table.txt"), core_run / "core_ac.txt")
    with pytest.raises(MeasureError, match="line 3"):
        fit.core_from(str(core_run), 27.0)


def test_core_case_reads_back(core_run):
    core = fit.core_from(str(core_run), 27.0)
    assert core.zmid_ohm == pytest.approx(2000.0, rel=1e-3)
    assert core.natural_hz == pytest.approx(50e6, rel=1e-2)
    assert core.cubic_per_v2 == pytest.approx(-0.01, rel=0.02)
    assert core.offset_v == pytest.approx(1.5e-3)


def test_echoed_figure_missing_or_repeated_fails(tmp_path):
    (tmp_path / "core.log").write_text("trim_code = 8\ntrim_code = 9\nother = 1\n")
    with pytest.raises(MeasureError):
        blocks.echoed(str(tmp_path), "core", "trim_code")
    with pytest.raises(MeasureError):
        blocks.echoed(str(tmp_path), "core", "core_offset_mv")


def test_not_run_by_signoff_fails():
    with pytest.raises(MeasureError):
        blocks.environment({"SIGNOFF_DIR": "/tmp"})


def test_ngspice_error_lines_are_failures():
    assert blocks.FAILURES.search("Error: no such vector zr\n")
    assert blocks.FAILURES.search("doAnalyses: TRAN:  Timestep too small; time = 1e-6\n")
    assert not blocks.FAILURES.search("trim_code = 8\nNo. of Data Rows : 321\n")


def test_deck_includes_become_absolute():
    text = blocks.deck_text("core", "/h.spice", "/n.spice")
    lines = text.splitlines()
    assert lines[1:3] == [".include /h.spice", ".include /n.spice"]
    includes = [line.split()[1] for line in lines if line.lower().startswith(".include")]
    assert all(os.path.isabs(path) and os.path.exists(path) for path in includes[2:])


# The chirp through the model

def test_target_currents_follow_the_radar_equation():
    car, bicycle = model.TARGETS
    ranges = chirp.bin_range_m(car.bin), chirp.bin_range_m(bicycle.bin)
    expected = np.sqrt(100 / 2) * (ranges[1] / ranges[0]) ** 2
    assert car.current_a() / bicycle.current_a() == pytest.approx(expected, rel=1e-6)
    assert 80e-9 < car.current_a() < 95e-9


@pytest.mark.parametrize("strong_bin, weak_bin", [(666, 667), (667, 666)])
def test_each_target_reads_at_its_own_bin_in_both_orders(strong_bin, weak_bin):
    channel = Channel(make_core(), make_servo(), 27.0, 8)
    weak = model.Target("weak", weak_bin, 2.0)
    targets = (model.Target("strong", strong_bin, 100.0), weak)
    figures, profile = model.range_figures(channel, 7, targets)
    assert figures["snr_strong_db"] - figures["snr_weak_db"] == pytest.approx(17.0, abs=1.0)

    # the weak figure comes from the weak target's own bin, which holds its tone
    floor = model.target_floor(targets)
    assert figures["snr_weak_db"] == pytest.approx(chirp.bin_snr_db(profile, weak_bin, floor),
                                                   abs=1e-9)
    tone_v = weak.current_a() * abs(channel.transimpedance(weak_bin * chirp.BIN_HZ))
    assert profile[weak_bin] == pytest.approx(tone_v, rel=0.15, abs=0)
    assert profile[strong_bin] > 5 * profile[weak_bin]


def test_floor_keeps_clear_of_the_targets():
    floor = model.target_floor(model.TARGETS)
    assert floor.size > 50
    assert np.min(np.abs(floor[:, None] - np.array([665, 666, 667, 668]))) >= model.FLOOR_GUARD
    assert floor.min() >= 666 - model.FLOOR_SPAN and floor.max() <= 667 + model.FLOOR_SPAN
    assert chirp.PROFILE_BINS > floor.max()
