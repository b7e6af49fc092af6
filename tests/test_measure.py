import numpy as np
import pytest
from scipy.optimize import brentq

from argbeat import measure
from argbeat.measure import MeasureError


def two_pole(freq, gain, p1_hz, p2_hz):
    s = 1j * freq
    return gain / ((1 + s / p1_hz) * (1 + s / p2_hz))


def two_pole_margin(gain, p1_hz, p2_hz):
    unity = brentq(lambda f: abs(two_pole(f, gain, p1_hz, p2_hz)) - 1, p1_hz, 1e12)
    return unity, 180 - np.degrees(np.arctan(unity / p1_hz) + np.arctan(unity / p2_hz))


def probe_runs(y, turned=False):
    """v(x) and i(Vx) of both Tian runs on a two-port, probe as documented.

    Port 1 (node a) is the driving side and port 2 (node b) the driven side.
    turned puts the probe node on the driven side instead.
    """
    def solve(vx, ix):
        # unknowns va, vb and the current from a to b through Vx
        x_is_a = not turned
        matrix = np.array([
            [1, -1, 0],
            [y[0][0], y[0][1], 1],
            [y[1][0], y[1][1], -1],
        ], dtype=complex)
        rhs = np.array([vx if x_is_a else -vx,
                        ix if x_is_a else 0,
                        0 if x_is_a else ix], dtype=complex)
        va, vb, a_to_b = np.linalg.solve(matrix, rhs)
        return (va, a_to_b) if x_is_a else (vb, -a_to_b)

    return solve(1, 0) + solve(0, 1)


# Scale checks

def test_scale_must_increase():
    with pytest.raises(MeasureError):
        measure.check_scale([0.0, 1.0, 1.0, 2.0])
    with pytest.raises(MeasureError):
        measure.check_scale([0.0, 2.0, 1.0])


def test_data_must_be_finite():
    with pytest.raises(MeasureError):
        measure.check_scale([0.0, 1.0, 2.0], [1.0, np.nan, 2.0])
    with pytest.raises(MeasureError):
        measure.check_scale([0.0, np.inf])


# Period windows

def test_window_after_start_is_whole_periods():
    time = np.arange(0, 10.35e-6, 1e-9)
    begin, end = measure.periods_after(time, 1e6, 0.3e-6, 10)
    assert begin == pytest.approx(0.3e-6)
    assert end - begin == pytest.approx(10e-6, rel=1e-9)


def test_window_after_start_needs_enough_periods():
    time = np.arange(0, 10.35e-6, 1e-9)
    with pytest.raises(MeasureError):
        measure.periods_after(time, 1e6, 0.5e-6, 10)
    with pytest.raises(MeasureError):
        measure.periods_after(time, 1e6, -1e-6, 1)


def test_window_before_end_is_whole_periods():
    time = np.arange(0, 4.7e-6 + 0.5e-9, 1e-9)
    begin, end = measure.periods_before_end(time, 1e6, 4)
    assert end == time[-1]
    assert end - begin == pytest.approx(4e-6, rel=1e-9)
    with pytest.raises(MeasureError):
        measure.periods_before_end(time, 1e6, 5)


# Tone and mean

def test_tone_amplitude_and_phase():
    time = np.arange(0, 20e-6 + 0.5e-9, 1e-9)
    values = 0.3 + 0.25 * np.cos(2 * np.pi * 1e6 * time + 0.4) + 0.1 * np.cos(2 * np.pi * 2e6 * time)
    amplitude = measure.tone(time, values, 1e6, 0, 20e-6)
    assert abs(amplitude) == pytest.approx(0.25, rel=1e-9)
    assert np.angle(amplitude) == pytest.approx(0.4, abs=1e-9)
    assert measure.window_mean(time, values, 0, 20e-6, 1e6) == pytest.approx(0.3, rel=1e-9)


def test_tone_rejects_coarse_sampling():
    time = np.arange(0, 20e-6, 0.2e-6)
    values = np.cos(2 * np.pi * 1e6 * time)
    with pytest.raises(MeasureError):
        measure.tone(time, values, 1e6, 0, 19e-6)


# Channel

def channel_record(z_ohm, residual_v, tone_amp=100e-6, tone_hz=2e6, start=300e-6):
    time = start - 4e-6 + np.arange(2061) * 5e-9
    tone = z_ohm * tone_amp * np.sin(2 * np.pi * tone_hz * time + 0.7)
    settling = np.where(time < start - 0.1e-6, 0.05 + 0.4 * np.sin(2 * np.pi * 0.3e6 * time), 0.0)
    return time, tone + residual_v + settling


def test_channel_low_gain_is_not_hidden_by_small_residual():
    time, vdiff = channel_record(0.88 * 2000, 0.005 * 0.1)
    figures = measure.channel(time, vdiff, 2e6, 100e-6, 300e-6, 2000, 0.1)
    assert figures["z_kohm"] == pytest.approx(1.76, rel=1e-6)
    assert figures["residual_mv"] == pytest.approx(0.5, rel=1e-4)
    assert figures["error_pct"] == pytest.approx(12, rel=1e-5)


def test_channel_residual_can_be_the_worse_term():
    time, vdiff = channel_record(1.03 * 2000, -0.08 * 0.1)
    figures = measure.channel(time, vdiff, 2e6, 100e-6, 300e-6, 2000, 0.1)
    assert figures["z_kohm"] == pytest.approx(2.06, rel=1e-6)
    assert figures["residual_mv"] == pytest.approx(-8, rel=1e-6)
    assert figures["error_pct"] == pytest.approx(8, rel=1e-5)


def test_channel_needs_ten_periods():
    time, vdiff = channel_record(2000, 0)
    with pytest.raises(MeasureError):
        measure.channel(time, vdiff, 2e6, 100e-6, 301.5e-6, 2000, 0.1)


# Third harmonic

def test_hd3_of_cubic_nonlinearity():
    # y = x - 0.05 x^3 + 0.02 x^2 on x = 0.4 cos(wt), after a startup burst
    f0, amplitude, cubic = 1e6, 0.4, -0.05
    time = np.arange(0, 10.5e-6 + 0.5e-9, 1e-9)
    x = amplitude * np.cos(2 * np.pi * f0 * time)
    vdiff = x + cubic * x**3 + 0.02 * x**2
    vdiff[time < 0.4e-6] += 0.3

    first = amplitude + 0.75 * cubic * amplitude**3
    third = 0.25 * abs(cubic) * amplitude**3
    figures = measure.hd3(time, vdiff, f0)
    assert figures["hd3_dbc"] == pytest.approx(20 * np.log10(third / first), abs=0.01)
    assert figures["hd3_dbc"] == pytest.approx(-53.93, abs=0.01)
    assert figures["out_vpp"] == pytest.approx(2 * first, rel=1e-6)


def test_hd3_needs_four_periods():
    time = np.arange(0, 3.9e-6, 1e-9)
    vdiff = np.cos(2 * np.pi * 1e6 * time)
    with pytest.raises(MeasureError):
        measure.hd3(time, vdiff, 1e6)


# Ac band

def band_pass(freq, z0, low_hz, high_hz):
    s = 1j * freq
    return z0 * (s / low_hz) / (1 + s / low_hz) / (1 + s / high_hz)


def edge(function, below, above):
    target = 20 * np.log10(abs(function(1e6))) - 3
    return brentq(lambda f: 20 * np.log10(abs(function(f))) - target, below, above)


def test_ac_band_edges():
    freq = np.logspace(2, 9, 351)
    z = band_pass(freq, 2000, 20e3, 40e6)
    figures = measure.ac_band(freq, z)

    function = lambda f: band_pass(f, 2000, 20e3, 40e6)
    assert figures["zmid_kohm"] == pytest.approx(abs(function(1e6)) / 1e3, rel=1e-4)
    assert figures["flow_khz"] == pytest.approx(edge(function, 1e3, 1e6) / 1e3, rel=2e-3)
    assert figures["fhigh_mhz"] == pytest.approx(edge(function, 1e6, 1e9) / 1e6, rel=2e-3)
    assert figures["flow_khz"] == pytest.approx(20, rel=0.01)
    assert figures["fhigh_mhz"] == pytest.approx(40, rel=0.01)


def resonant_band(freq, z0, low_hz, quality, high_hz):
    s = 1j * freq / low_hz
    return z0 * s**2 / (s**2 + s / quality + 1) / (1 + 1j * freq / high_hz)


def test_ac_band_ends_and_peak_below_the_band():
    # A high-pass of Q = 1 peaks at Q / sqrt(1 - 1 / 4Q^2) = 1.1547 times
    # mid-band, at 1.414 times its corner.
    freq = np.logspace(2, 9, 701)
    function = lambda f: resonant_band(f, 2000, 20e3, 1.0, 40e6)
    figures = measure.ac_band(freq, function(freq))
    mid = abs(function(1e6))
    assert figures["z_100k_kohm"] == pytest.approx(abs(function(1e5)) / 1e3, rel=1e-4)
    assert figures["z_20m_kohm"] == pytest.approx(abs(function(2e7)) / 1e3, rel=1e-4)
    assert figures["z_20m_kohm"] == pytest.approx(2000 / np.sqrt(1.25) / 1e3, rel=1e-3)
    assert figures["peak_pct"] == pytest.approx(100 * (1.1547 * 2000 / mid - 1), abs=0.05)


def test_ac_band_peak_is_negative_for_a_flat_high_pass():
    freq = np.logspace(2, 9, 351)
    function = lambda f: band_pass(f, 2000, 20e3, 40e6)
    figures = measure.ac_band(freq, function(freq))
    assert figures["peak_pct"] == pytest.approx(100 * (abs(function(1e5)) / abs(function(1e6)) - 1),
                                                rel=1e-3)
    assert figures["peak_pct"] < -1.8


def test_ac_band_takes_the_edges_nearest_mid_band():
    freq = np.array([1e2, 1e3, 1e4, 1e5, 1e6, 1e7, 1e8, 1e9])
    db = np.array([0, 20, 0, 20, 20, 20, 0, 20])
    figures = measure.ac_band(freq, 10 ** (db / 20))
    assert figures["zmid_kohm"] == pytest.approx(10e-3)
    assert figures["flow_khz"] == pytest.approx(10 ** (4 + 17 / 20) / 1e3)
    assert figures["fhigh_mhz"] == pytest.approx(10 ** (7 + 3 / 20) / 1e6)


# Sweeps that miss the lower edge, the upper edge, 20 MHz (both edges inside)
# and 100 kHz (likewise)
@pytest.mark.parametrize("start_decade, stop_decade, low_hz, high_hz", [
    (5, 9, 20e3, 40e6), (2, 7, 20e3, 40e6), (2, 7.2, 20e3, 5e6), (5.1, 9, 300e3, 40e6)])
def test_ac_band_fails_on_a_sweep_that_misses(start_decade, stop_decade, low_hz, high_hz):
    freq = np.logspace(start_decade, stop_decade, 201)
    z = band_pass(freq, 2000, low_hz, high_hz)
    with pytest.raises(MeasureError, match="misses|no lower|no upper"):
        measure.ac_band(freq, z)


def test_ac_band_needs_one_megahertz_in_the_sweep():
    freq = np.logspace(2, 5.9, 100)
    with pytest.raises(MeasureError):
        measure.ac_band(freq, band_pass(freq, 2000, 20e3, 40e6))


# Tian probe

def test_tian_gives_return_ratio_of_a_loaded_one_way_loop():
    y_out, y_in, gm = 1 / 1e3 + 2e-4j, 1 / 3e3 + 1e-4j, 0.2 - 0.05j
    y = [[y_out, gm], [0, y_in]]
    gain = measure.tian_loop_gain(*probe_runs(y))
    assert gain == pytest.approx(gm / (y_out + y_in), rel=1e-12)


def test_tian_does_not_depend_on_probe_orientation():
    y = [[2e-3 + 1e-4j, 0.05 - 0.01j], [3e-4 - 2e-4j, 5e-4 + 3e-4j]]
    expected = (y[0][1] + y[1][0]) / (y[0][0] + y[1][1])
    assert measure.tian_loop_gain(*probe_runs(y)) == pytest.approx(expected, rel=1e-12)
    assert measure.tian_loop_gain(*probe_runs(y, turned=True)) == pytest.approx(expected, rel=1e-12)


def test_tian_detects_a_flipped_current_convention():
    y = [[1e-3, 0.1], [0, 1e-3]]
    node_v, current_v, node_i, current_i = probe_runs(y)
    right = measure.tian_loop_gain(node_v, current_v, node_i, current_i)
    wrong = measure.tian_loop_gain(node_v, -current_v, node_i, -current_i)
    assert right == pytest.approx(50)
    assert abs(wrong - right) > 1


def test_mode_half():
    p, n = np.array([3.0, 1j]), np.array([1.0, -1j])
    assert measure.mode_half(p, n, "dm") == pytest.approx([1.0, 1j])
    assert measure.mode_half(p, n, "cm") == pytest.approx([2.0, 0])
    with pytest.raises(MeasureError):
        measure.mode_half(p, n, "diff")


# Phase margin

def test_phase_margin_of_two_pole_loop():
    freq = np.logspace(1, 10, 1801)
    for gain, p1, p2 in [(1000, 1e4, 5e6), (150, 1e4, 3e6)]:
        unity, margin = measure.phase_margin(freq, two_pole(freq, gain, p1, p2))
        expected_unity, expected_margin = two_pole_margin(gain, p1, p2)
        assert unity == pytest.approx(expected_unity, rel=1e-3)
        assert margin == pytest.approx(expected_margin, abs=0.05)


def test_phase_margin_goes_negative_past_180_degrees():
    freq = np.logspace(1, 10, 1801)
    s = 1j * freq
    gain = 1e4 / ((1 + s / 1e3) * (1 + s / 1e5) * (1 + s / 2e5))
    unity = brentq(lambda f: abs(1e4 / ((1 + 1j * f / 1e3) * (1 + 1j * f / 1e5)
                                        * (1 + 1j * f / 2e5))) - 1, 1e3, 1e9)
    expected = 180 - np.degrees(np.arctan(unity / 1e3) + np.arctan(unity / 1e5)
                                + np.arctan(unity / 2e5))
    assert expected < -30
    assert measure.phase_margin(freq, gain)[1] == pytest.approx(expected, abs=0.05)


def test_phase_margin_of_integrator_loop():
    freq = np.logspace(1, 10, 1801)
    s = 1j * 2 * np.pi * freq
    gain = 2 * np.pi * 1e6 / s / (1 + s / (2 * np.pi * 1e6))
    unity, margin = measure.phase_margin(freq, gain)
    expected_unity = 1e6 * np.sqrt((np.sqrt(5) - 1) / 2)
    assert unity == pytest.approx(expected_unity, rel=1e-3)
    assert margin == pytest.approx(90 - np.degrees(np.arctan(expected_unity / 1e6)), abs=0.05)


def test_phase_margin_needs_a_crossing():
    freq = np.logspace(2, 9, 351)
    with pytest.raises(MeasureError):
        measure.phase_margin(freq, two_pole(freq, 1e9, 1e4, 5e6))
    with pytest.raises(MeasureError):
        measure.phase_margin(freq, two_pole(freq, 0.5, 1e4, 5e6))
