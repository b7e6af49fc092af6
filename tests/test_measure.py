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


def test_ac_band_leakage_beat_against_mid_band():
    # first-order high-pass at 10 kHz under a 40 MHz pole, in closed form
    freq = np.logspace(2, 9, 351)
    figures = measure.ac_band(freq, band_pass(freq, 2000, 10e3, 40e6))
    high_pass_db = 20 * np.log10(0.2 / np.sqrt(1 + 0.2**2)) - 20 * np.log10(100 / np.sqrt(1 + 100**2))
    low_pass_db = 10 * np.log10(1 + (1e6 / 40e6) ** 2) - 10 * np.log10(1 + (2e3 / 40e6) ** 2)
    assert figures["z_2k_db"] == pytest.approx(high_pass_db + low_pass_db, abs=0.01)
    assert figures["z_2k_db"] == pytest.approx(-14.147, abs=0.01)


# Sweeps that miss the lower edge, the upper edge, 20 MHz, 100 kHz and 2 kHz,
# each with everything else inside
@pytest.mark.parametrize("start_decade, stop_decade, low_hz, high_hz, reason", [
    (3, 9, 300, 40e6, "no lower"),
    (2, 9, 20e3, 5e9, "no upper"),
    (2, 7.2, 20e3, 5e6, "misses 2e[+]07 Hz"),
    (5.1, 9, 300e3, 40e6, "misses 100000 Hz"),
    (3.5, 9, 20e3, 40e6, "misses 2000 Hz"),
])
def test_ac_band_fails_on_a_sweep_that_misses(start_decade, stop_decade, low_hz, high_hz, reason):
    freq = np.logspace(start_decade, stop_decade, 201)
    z = band_pass(freq, 2000, low_hz, high_hz)
    with pytest.raises(MeasureError, match=reason):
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


def radian_loop(freq, gain, p1, p2):
    s = 2j * np.pi * freq
    return gain / ((1 + s / p1) * (1 + s / p2))


def radian_loop_margin(gain, p1, p2):
    # |T| = 1 where (1 + w^2/p1^2)(1 + w^2/p2^2) = gain^2, a quadratic in w^2
    a, b = 1 / p1**2, 1 / p2**2
    w = np.sqrt((-(a + b) + np.sqrt((a + b) ** 2 + 4 * a * b * (gain**2 - 1))) / (2 * a * b))
    return w / (2 * np.pi), 180 - np.degrees(np.arctan(w / p1) + np.arctan(w / p2))


def test_phase_margin_of_the_right_sign():
    freq = np.logspace(1, 10, 1801)
    unity, margin = measure.phase_margin(freq, radian_loop(freq, 1000, 1e4, 5e6))
    expected_unity, expected_margin = radian_loop_margin(1000, 1e4, 5e6)
    assert unity == pytest.approx(expected_unity, rel=1e-3)
    assert margin == pytest.approx(expected_margin, abs=0.05)
    assert expected_margin == pytest.approx(38.8, abs=0.1)


def test_phase_margin_rejects_the_wrong_sign():
    freq = np.logspace(1, 10, 1801)
    with pytest.raises(MeasureError, match="not negative feedback"):
        measure.phase_margin(freq, radian_loop(freq, -1000, 1e4, 5e6))


def test_phase_margin_rejects_an_integrator_of_the_wrong_sign():
    freq = np.logspace(2, 10, 1601)
    s = 1j * freq
    with pytest.raises(MeasureError, match="not negative feedback"):
        measure.phase_margin(freq, -1e6 / s / (1 + s / 1e7))


# a servo-like loop at 100 Hz: -70 deg from a pole at 36 Hz, and a bare integrator
@pytest.mark.parametrize("first_pole_hz", [100 / np.tan(np.radians(70)), 0])
def test_phase_margin_keeps_integrating_loops(first_pole_hz):
    freq = np.logspace(2, 9, 1401)
    s = 1j * freq
    gain = 1e5 / (s + first_pole_hz) / (1 + s / 1e5)
    unity = brentq(lambda f: abs(1e5 / (1j * f + first_pole_hz) / (1 + 1j * f / 1e5)) - 1, 1e2, 1e9)
    expected = 180 - np.degrees(np.arctan2(unity, first_pole_hz) + np.arctan(unity / 1e5))
    assert np.degrees(np.angle(gain[0])) < -69
    assert measure.phase_margin(freq, gain)[1] == pytest.approx(expected, abs=0.05)


def servo_inside(freq):
    """An amplifier loop with a servo path that overrides it at low frequency."""
    s = 1j * freq
    return 100 / ((1 + s / 4e5) * (1 + s / 2e8)) - 300 / (1 + s / 3e3)


def test_phase_margin_of_a_loop_with_the_servo_inside():
    # below the servo's corner the loop reads -180 deg, so it is swept from 100 kHz
    from_100_hz = np.logspace(2, 9, 1121)
    with pytest.raises(MeasureError, match="not negative feedback"):
        measure.phase_margin(from_100_hz, servo_inside(from_100_hz))

    freq = np.logspace(5, 9, 641)
    unity, margin = measure.phase_margin(freq, servo_inside(freq))
    expected_unity = brentq(lambda f: abs(servo_inside(f)) - 1, 1e6, 1e9)
    assert unity == pytest.approx(expected_unity, rel=1e-3)
    assert margin == pytest.approx(180 + np.degrees(np.angle(servo_inside(expected_unity))),
                                   abs=0.05)


def test_phase_margin_needs_a_crossing():
    freq = np.logspace(2, 9, 351)
    with pytest.raises(MeasureError):
        measure.phase_margin(freq, two_pole(freq, 1e9, 1e4, 5e6))
    with pytest.raises(MeasureError):
        measure.phase_margin(freq, two_pole(freq, 0.5, 1e4, 5e6))


# Noise density

# ten points a decade, with 1 MHz halfway between two of them
OFF_GRID = 10 ** np.arange(5.05, 7.3, 0.1)


def test_noise_density_of_a_flat_spectrum():
    density = np.full_like(OFF_GRID, 5e-12)
    assert 1e12 * measure.density_at(OFF_GRID, density, 1e6) == pytest.approx(5, rel=1e-12)


def test_noise_density_of_a_power_law_is_read_in_log_log():
    freq = OFF_GRID
    density = 3e-12 * (freq / 1e5) ** -0.7
    picked = 1e12 * measure.density_at(freq, density, 1e6)
    assert picked == pytest.approx(3 * 10**-0.7, rel=1e-9)
    assert picked == pytest.approx(0.5986, rel=1e-4)


@pytest.mark.parametrize("start, stop", [(1.1e6, 20e6), (100e3, 0.9e6)])
def test_noise_density_fails_where_the_sweep_misses(start, stop):
    freq = np.logspace(np.log10(start), np.log10(stop), 30)
    with pytest.raises(MeasureError, match="misses"):
        measure.density_at(freq, np.full_like(freq, 5e-12), 1e6)


def test_noise_density_must_be_positive():
    freq = np.logspace(5, 7, 41)
    density = np.full_like(freq, 5e-12)
    density[20] = 0
    with pytest.raises(MeasureError):
        measure.density_at(freq, density, 1e6)


# Settling after a range change

TONE_HZ, PERIOD = 2e6, 0.5e-6
LONG_V, SHORT_V = 0.2, 0.1
RATIOS = [0.5, 2]


def range_record(tau=(1.5e-6, 0.6e-6), offset=(0.0, 0.0), offset_tau=(1e-6, 1e-6),
                 edges=(10e-6, 30e-6), step=5e-9, stop=50e-6, levels=(LONG_V, SHORT_V, LONG_V)):
    """Tone of 100 uA through 2 kOhm, then 1 kOhm after the first edge and
    2 kOhm after the second (levels in volts), each relaxing to its new
    amplitude with its own time constant, and a mean that decays from offset
    after each edge."""
    time = np.arange(0, stop + step / 2, step)
    amplitude = np.full_like(time, levels[0])
    mean = np.zeros_like(time)
    bounds = list(edges) + [np.inf]
    for k, edge in enumerate(edges):
        inside = (time >= edge) & (time < bounds[k + 1])
        since = time[inside] - edge
        amplitude[inside] = levels[k + 1] + (levels[k] - levels[k + 1]) * np.exp(-since / tau[k])
        mean[inside] = offset[k] * np.exp(-since / offset_tau[k])
    return time, amplitude * np.sin(2 * np.pi * TONE_HZ * time + 0.4) + mean


def amplitude_time(tau, start_v, end_v):
    return tau * np.log(abs(start_v - end_v) / (0.01 * end_v))


def test_range_switch_amplitude_settling_time():
    figures = measure.range_switch(*range_record(), TONE_HZ, 100e-6, [10e-6, 30e-6], RATIOS)
    assert list(figures) == ["settle_us", "settle_edge1_us", "settle_edge2_us", "z_before_kohm",
                             "z_edge1_kohm", "z_edge2_kohm", "ratio_edge1", "ratio_edge2"]
    to_short = amplitude_time(1.5e-6, LONG_V, SHORT_V)
    to_long = amplitude_time(0.6e-6, SHORT_V, LONG_V)
    # a window's amplitude averages one period, so it reads up to a period late
    assert to_short <= figures["settle_edge1_us"] * 1e-6 <= to_short + PERIOD
    assert to_long <= figures["settle_edge2_us"] * 1e-6 <= to_long + PERIOD
    assert figures["settle_us"] == figures["settle_edge1_us"]
    assert figures["z_before_kohm"] == pytest.approx(2.0, rel=1e-3)
    assert figures["z_edge1_kohm"] == pytest.approx(1.0, rel=1e-3)
    assert figures["z_edge2_kohm"] == pytest.approx(2.0, rel=1e-3)
    assert figures["ratio_edge1"] == pytest.approx(0.5, rel=1e-3)
    assert figures["ratio_edge2"] == pytest.approx(2.0, rel=1e-3)


def test_range_switch_reads_each_ratio():
    # 2, 0.8 and 1.8 kOhm, so neither ratio is the other's inverse
    record = range_record(levels=(0.2, 0.08, 0.18))
    figures = measure.range_switch(*record, TONE_HZ, 100e-6, [10e-6, 30e-6], [0.4, 2.25])
    assert figures["z_before_kohm"] == pytest.approx(2.0, rel=1e-3)
    assert figures["z_edge1_kohm"] == pytest.approx(0.8, rel=1e-3)
    assert figures["z_edge2_kohm"] == pytest.approx(1.8, rel=1e-3)
    assert figures["ratio_edge1"] == pytest.approx(0.4, rel=1e-3)
    assert figures["ratio_edge2"] == pytest.approx(2.25, rel=1e-3)


def test_range_switch_fails_a_range_that_never_changes():
    record = range_record(levels=(LONG_V, LONG_V, LONG_V))
    with pytest.raises(MeasureError, match=r"edge 1 .*ratio of 1, expected 0.5"):
        measure.range_switch(*record, TONE_HZ, 100e-6, [10e-6, 30e-6], RATIOS)


def test_range_switch_fails_swapped_ratios():
    with pytest.raises(MeasureError, match=r"edge 1 .*ratio of 0.5, expected 2"):
        measure.range_switch(*range_record(), TONE_HZ, 100e-6, [10e-6, 30e-6], [2, 0.5])


@pytest.mark.parametrize("factor", [0.952, 1.048])
def test_range_switch_ratio_just_inside_the_tolerance(factor):
    record = range_record(levels=(LONG_V, SHORT_V, factor * LONG_V))
    figures = measure.range_switch(*record, TONE_HZ, 100e-6, [10e-6, 30e-6], RATIOS)
    assert figures["ratio_edge2"] == pytest.approx(2 * factor, rel=1e-4)


@pytest.mark.parametrize("factor", [0.948, 1.052])
def test_range_switch_ratio_just_outside_the_tolerance(factor):
    record = range_record(levels=(LONG_V, SHORT_V, factor * LONG_V))
    with pytest.raises(MeasureError, match="edge 2"):
        measure.range_switch(*record, TONE_HZ, 100e-6, [10e-6, 30e-6], RATIOS)


def test_range_switch_needs_reference_periods_before_the_first_edge():
    # eight periods before the first edge
    record = range_record(edges=(4e-6, 30e-6))
    figures = measure.range_switch(*record, TONE_HZ, 100e-6, [4e-6, 30e-6], RATIOS,
                                   reference_periods=8)
    assert figures["z_before_kohm"] == pytest.approx(2.0, rel=1e-3)
    with pytest.raises(MeasureError, match="before edge 1"):
        measure.range_switch(*record, TONE_HZ, 100e-6, [4e-6, 30e-6], RATIOS)


@pytest.mark.parametrize("ratios", [[0.5], [0.5, 2, 2], [0.5, 0], [0.5, np.nan]])
def test_range_switch_rejects_ratios(ratios):
    with pytest.raises(MeasureError):
        measure.range_switch(*range_record(), TONE_HZ, 100e-6, [10e-6, 30e-6], ratios)


def test_range_switch_catches_a_time_constant_twice_as_long():
    fast = measure.range_switch(*range_record(tau=(0.75e-6, 0.6e-6)), TONE_HZ, 100e-6,
                                [10e-6, 30e-6], RATIOS)
    slow = measure.range_switch(*range_record(tau=(1.5e-6, 0.6e-6)), TONE_HZ, 100e-6,
                                [10e-6, 30e-6], RATIOS)
    to_short = amplitude_time(0.75e-6, LONG_V, SHORT_V)
    assert to_short <= fast["settle_edge1_us"] * 1e-6 <= to_short + PERIOD
    assert slow["settle_edge1_us"] - fast["settle_edge1_us"] > 2.5


def test_range_switch_mean_settling_time():
    # an instant switch, and 50 mV decaying to the 10 mV bound after the first edge
    record = range_record(tau=(1e-12, 1e-12), offset=(50e-3, 0.0), offset_tau=(2e-6, 1e-6))
    figures = measure.range_switch(*record, TONE_HZ, 100e-6, [10e-6, 30e-6], RATIOS)
    expected = 2e-6 * np.log(5)
    assert expected <= figures["settle_edge1_us"] * 1e-6 <= expected + PERIOD
    assert 0 < figures["settle_edge2_us"] <= 0.5


@pytest.mark.parametrize("slow_edge", [1, 2])
def test_range_switch_takes_the_worse_edge(slow_edge):
    tau = (2e-6, 0.4e-6) if slow_edge == 1 else (0.4e-6, 2e-6)
    figures = measure.range_switch(*range_record(tau=tau), TONE_HZ, 100e-6, [10e-6, 30e-6], RATIOS)
    slow_time = amplitude_time(2e-6, *((LONG_V, SHORT_V) if slow_edge == 1 else (SHORT_V, LONG_V)))
    assert figures["settle_us"] == figures[f"settle_edge{slow_edge}_us"]
    assert figures[f"settle_edge{3 - slow_edge}_us"] < 2.5
    assert slow_time <= figures["settle_us"] * 1e-6 <= slow_time + PERIOD


def test_range_switch_that_never_settles_reads_the_segment():
    # 20 mV left on the output until the second edge
    record = range_record(offset=(20e-3, 0.0), offset_tau=(1.0, 1e-6))
    figures = measure.range_switch(*record, TONE_HZ, 100e-6, [10e-6, 30e-6], RATIOS)
    assert figures["settle_edge1_us"] == pytest.approx(20.0, rel=1e-9)
    assert figures["settle_us"] == pytest.approx(20.0, rel=1e-9)
    to_long = amplitude_time(0.6e-6, SHORT_V, LONG_V)
    assert to_long <= figures["settle_edge2_us"] * 1e-6 <= to_long + PERIOD


def test_range_switch_on_a_grid_that_misses_the_windows():
    record = range_record(step=7.3e-9)
    figures = measure.range_switch(*record, TONE_HZ, 100e-6, [10e-6, 30e-6], RATIOS)
    to_short = amplitude_time(1.5e-6, LONG_V, SHORT_V)
    assert to_short <= figures["settle_edge1_us"] * 1e-6 <= to_short + PERIOD


@pytest.mark.parametrize("edges", [
    [10e-6, 60e-6], [-5e-6, 30e-6], [0.2e-6, 30e-6], [30e-6, 10e-6], [10e-6, 46e-6], [],
])
def test_range_switch_rejects_edges(edges):
    with pytest.raises(MeasureError):
        measure.range_switch(*range_record(), TONE_HZ, 100e-6, edges, RATIOS[:len(edges)])


def test_range_switch_rejects_a_coarse_record():
    with pytest.raises(MeasureError, match="coarse"):
        measure.range_switch(*range_record(step=20e-9), TONE_HZ, 100e-6, [10e-6, 30e-6], RATIOS)


# Range ratio over trim codes

RATIO_CODES = [0, 1, 2, 4, 8, 15]


def ratio_table(ratios, searched_code=8, codes=RATIO_CODES):
    z_long = 1800.0 + 40.0 * np.asarray(codes, dtype=float)
    return (np.array(codes, dtype=float), z_long, np.asarray(ratios) * z_long,
            np.array([code == searched_code for code in codes], dtype=float))


def test_range_ratio_known_answer():
    codes = [0, 1, 2, 4, 8, 14, 15]
    ratios = [0.501, 0.499, 0.503, 0.498, 0.5, 0.4995, 0.502]
    figures = measure.range_ratio(*ratio_table(ratios, 14, codes), 0.5)
    assert list(figures) == ["ratio", "ratio_searched", "z_long_kohm", "z_short_kohm", "worst_code",
                             *(f"ratio_code{code}" for code in codes)]
    assert figures["ratio"] == pytest.approx(0.503, rel=1e-12)
    assert figures["worst_code"] == 2
    assert figures["ratio_searched"] == pytest.approx(0.4995, rel=1e-12)
    assert figures["z_long_kohm"] == pytest.approx(2.36, rel=1e-12)
    assert figures["z_short_kohm"] == pytest.approx(2.36 * 0.4995, rel=1e-12)
    for code, ratio in zip(codes, ratios):
        assert figures[f"ratio_code{code}"] == pytest.approx(ratio, rel=1e-12)


# the worst above and below nominal, each with a smaller miss on the other side
@pytest.mark.parametrize("ratios, worst_code, worst", [
    ([0.506, 0.499, 0.5, 0.501, 0.5, 0.495], 0, 0.506),
    ([0.495, 0.499, 0.5, 0.501, 0.5, 0.506], 15, 0.506),
    ([0.494, 0.499, 0.5, 0.501, 0.5, 0.505], 0, 0.494),
    ([0.505, 0.499, 0.5, 0.501, 0.5, 0.494], 15, 0.494),
])
def test_range_ratio_takes_the_farthest_from_nominal(ratios, worst_code, worst):
    figures = measure.range_ratio(*ratio_table(ratios), 0.5)
    assert figures["worst_code"] == worst_code
    assert figures["ratio"] == pytest.approx(worst, rel=1e-12)
    assert figures["ratio_searched"] == pytest.approx(0.5, rel=1e-12)


def edited_table(column, row, value):
    table = [np.copy(part) for part in ratio_table([0.5] * 6)]
    table[column][row] = value
    return table


@pytest.mark.parametrize("table", [
    edited_table(0, 2, 1),
    edited_table(0, 5, 16),
    edited_table(0, 0, -1),
    edited_table(0, 1, 1.5),
    edited_table(1, 3, 0),
    edited_table(2, 3, -900),
    edited_table(2, 3, np.inf),
    edited_table(1, 3, np.nan),
    edited_table(3, 4, 0),
    edited_table(3, 0, 1),
    edited_table(3, 4, 0.5),
    edited_table(3, 4, 2),
])
def test_range_ratio_rejects(table):
    with pytest.raises(MeasureError):
        measure.range_ratio(*table, 0.5)
