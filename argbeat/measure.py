"""Figures of the sign-off benches, computed from plain numpy arrays."""

import numpy as np


class MeasureError(ValueError):
    """The data cannot give the figure asked for."""


# Checks

def check_scale(scale, *columns):
    scale = np.asarray(scale, dtype=float)
    if scale.ndim != 1 or scale.size < 2:
        raise MeasureError("need at least two points")
    for column in columns:
        if np.shape(column) != scale.shape:
            raise MeasureError("columns differ in length from the scale")
        if not np.all(np.isfinite(column)):
            raise MeasureError("data are not all finite numbers")
    if not np.all(np.isfinite(scale)):
        raise MeasureError("scale is not all finite numbers")
    if not np.all(np.diff(scale) > 0):
        raise MeasureError("scale is not strictly increasing")
    return scale


def _positive(value, name):
    if not (np.isfinite(value) and value > 0):
        raise MeasureError(f"{name} must be a positive number, not {value}")


# Windows of whole periods

def periods_after(time, frequency, start, minimum):
    """Largest window of whole periods that begins at start."""
    _positive(frequency, "frequency")
    period = 1.0 / frequency
    if not (np.isfinite(start) and time[0] <= start < time[-1]):
        raise MeasureError(f"window start {start:g} s is outside the record "
                           f"({time[0]:g} s to {time[-1]:g} s)")
    # The small allowance keeps a record that ends exactly on a period
    # boundary from losing that period to rounding in the printed times.
    count = int(np.floor((time[-1] - start) / period + 1e-6))
    if count < minimum:
        raise MeasureError(f"only {count} whole periods of {frequency:g} Hz after "
                           f"{start:g} s, need {minimum}")
    return start, min(start + count * period, time[-1])


def periods_before_end(time, frequency, minimum):
    """Largest window of whole periods that ends at the last sample."""
    _positive(frequency, "frequency")
    period = 1.0 / frequency
    count = int(np.floor((time[-1] - time[0]) / period + 1e-6))
    if count < minimum:
        raise MeasureError(f"only {count} whole periods of {frequency:g} Hz in the "
                           f"record, need {minimum}")
    return max(time[-1] - count * period, time[0]), time[-1]


def _window(time, values, begin, end, highest_hz):
    first = np.searchsorted(time, begin, side="right") - 1
    last = np.searchsorted(time, end, side="left")
    step = np.max(np.diff(time[first:last + 1]))
    # Eight points a period keep the trapezoid sum close to the coherent DFT
    # even when the record was not linearized.
    if step > 1.0 / (8 * highest_hz):
        raise MeasureError(f"time step {step:g} s is too coarse for {highest_hz:g} Hz")

    inside = (time > begin) & (time < end)
    t = np.concatenate(([begin], time[inside], [end]))
    x = np.concatenate(([np.interp(begin, time, values)], values[inside],
                        [np.interp(end, time, values)]))
    return t, x


def tone(time, values, frequency, begin, end):
    """Complex peak amplitude at frequency over [begin, end].

    The window must hold whole periods. On a uniform grid that fits the window
    this is exactly the single-bin DFT.
    """
    t, x = _window(time, values, begin, end, frequency)
    phase = np.exp(-2j * np.pi * frequency * (t - begin))
    return 2.0 * np.trapezoid(x * phase, t) / (end - begin)


def window_mean(time, values, begin, end, highest_hz):
    t, x = _window(time, values, begin, end, highest_hz)
    return np.trapezoid(x, t) / (end - begin)


# Channel transient

def channel(time, vdiff, tone_hz, tone_amp, start, target_ohm, full_scale_v,
            minimum_periods=10):
    """Beat-tone transimpedance and leakage residual of the whole channel.

    The error is the larger magnitude of the two relative errors, so a gain
    that is low cannot be offset by a residual of the other sign.
    """
    time = check_scale(time, vdiff)
    vdiff = np.asarray(vdiff, dtype=float)
    _positive(tone_amp, "tone amplitude")
    _positive(target_ohm, "target transimpedance")
    _positive(full_scale_v, "residual full scale")

    begin, end = periods_after(time, tone_hz, start, minimum_periods)
    amplitude = abs(tone(time, vdiff, tone_hz, begin, end))
    residual = window_mean(time, vdiff, begin, end, tone_hz)

    z = amplitude / tone_amp
    error = max(abs(z / target_ohm - 1.0), abs(residual) / full_scale_v)
    return {
        "z_kohm": z / 1e3,
        "residual_mv": residual * 1e3,
        "error_pct": 100.0 * error,
    }


# Settling after a range change

def _sliding(time, values, frequency, starts, length):
    """Tone amplitude and mean over [start, start + length] for every start.

    The length must be whole periods of the tone. Both figures come from
    cumulative trapezoid integrals, so a window that begins and ends on
    samples is exactly the single-bin DFT of those samples.
    """
    rotated = values * np.exp(-2j * np.pi * frequency * time)
    step = np.diff(time)
    tone_sum = np.concatenate(([0], np.cumsum(step * (rotated[1:] + rotated[:-1]) / 2)))
    mean_sum = np.concatenate(([0], np.cumsum(step * (values[1:] + values[:-1]) / 2)))

    def integral(points, samples, sums):
        k = np.clip(np.searchsorted(time, points, side="right") - 1, 0, time.size - 2)
        into = points - time[k]
        at = samples[k] + (samples[k + 1] - samples[k]) * into / step[k]
        return sums[k] + into * (samples[k] + at) / 2

    ends = starts + length
    amplitude = 2.0 * np.abs(integral(ends, rotated, tone_sum)
                             - integral(starts, rotated, tone_sum)) / length
    mean = (integral(ends, values, mean_sum) - integral(starts, values, mean_sum)) / length
    return amplitude, mean


def range_switch(time, vdiff, tone_hz, tone_amp, edges, ratios, reference_periods=10,
                 amplitude_tolerance=0.01, mean_tolerance_v=10e-3, ratio_tolerance=0.05):
    """Settling time after each range edge, and the transimpedance it settles to.

    The record is cut into segments at the edges, and each segment's reference
    is the tone amplitude over its last reference_periods periods. The
    reference after an edge over the one before it must be that edge's entry
    in ratios (new transimpedance over old) within ratio_tolerance, so a run
    whose range never changes fails. Windows of one period slide from one
    period before each edge, a sample at a time. A window is settled when its
    tone is within amplitude_tolerance of the reference of the segment after
    the edge and its mean within mean_tolerance_v of zero. The settling time
    runs from the edge to the end of the last unsettled window, or to the end
    of the segment when a window inside the reference span is still unsettled.
    """
    time = check_scale(time, vdiff)
    vdiff = np.asarray(vdiff, dtype=float)
    _positive(tone_hz, "tone frequency")
    _positive(tone_amp, "tone amplitude")
    period = 1.0 / tone_hz
    span = reference_periods * period
    step = np.max(np.diff(time))
    # Fifty points a period keep the sliding DFT well inside the 1 % tolerance
    # even where a window does not end on a sample.
    if step > period / 50:
        raise MeasureError(f"time step {step:g} s is too coarse for {tone_hz:g} Hz")

    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0 or not np.all(np.isfinite(edges)):
        raise MeasureError("edges must be one or more finite times")
    if not np.all(np.diff(edges) > 0):
        raise MeasureError("edges must be given in rising order")
    ratios = np.asarray(ratios, dtype=float)
    if ratios.shape != edges.shape:
        raise MeasureError(f"{edges.size} edges need as many ratios, not {ratios.size}")
    for ratio in ratios:
        _positive(ratio, "expected ratio")
    # a thousandth of a step absorbs the rounding of the printed times
    slack = 1e-3 * step
    if edges[0] - period < time[0] - slack or edges[-1] >= time[-1]:
        raise MeasureError(f"edges {edges[0]:g} s to {edges[-1]:g} s need one period before "
                           f"the first and must lie inside the record "
                           f"({time[0]:g} s to {time[-1]:g} s)")

    # references, the first segment's included
    bounds = np.concatenate(([time[0]], edges, [time[-1]]))
    references = []
    for number, (begin, end) in enumerate(zip(bounds[:-1], bounds[1:])):
        where = f"after edge {number}" if number else "before edge 1"
        if end - span < begin - slack:
            raise MeasureError(f"the segment {where} holds only {(end - begin) / period:.1f} "
                               f"periods, need {reference_periods}")
        reference = _sliding(time, vdiff, tone_hz, np.array([end - span]), span)[0][0]
        if reference == 0:
            raise MeasureError(f"no tone at {tone_hz:g} Hz {where}")
        references.append(reference)

    found = np.array(references[1:]) / np.array(references[:-1])
    for number, (ratio, expected) in enumerate(zip(found, ratios), 1):
        if abs(ratio - expected) > ratio_tolerance * expected:
            raise MeasureError(f"edge {number} changes the tone by a ratio of {ratio:.4g}, "
                               f"expected {expected:g} within {100 * ratio_tolerance:g} %")

    settle = []
    for edge, end, reference in zip(edges, bounds[2:], references[1:]):
        starts = time[(time >= edge - period - slack) & (time <= end - period + slack)]
        amplitude, mean = _sliding(time, vdiff, tone_hz, starts, period)
        settled = ((np.abs(amplitude - reference) <= amplitude_tolerance * reference)
                   & (np.abs(mean) <= mean_tolerance_v))
        if np.all(settled):
            seconds = 0.0
        elif starts[~settled][-1] >= end - span - slack:
            seconds = end - edge
        else:
            seconds = starts[~settled][-1] + period - edge
        settle.append(seconds)

    figures = {"settle_us": 1e6 * max(settle)}
    for number, seconds in enumerate(settle, 1):
        figures[f"settle_edge{number}_us"] = 1e6 * seconds
    figures["z_before_kohm"] = references[0] / tone_amp / 1e3
    for number, reference in enumerate(references[1:], 1):
        figures[f"z_edge{number}_kohm"] = reference / tone_amp / 1e3
    for number, ratio in enumerate(found, 1):
        figures[f"ratio_edge{number}"] = ratio
    return figures


# Range ratio over trim codes

def range_ratio(codes, z_long, z_short, searched, nominal):
    """Short-range over long-range transimpedance at each trim code, and the worst.

    The worst is the ratio farthest from nominal on either side. searched marks
    the code that the trim search settled on with 1, and every other with 0.
    """
    codes = check_scale(codes, z_long, z_short, searched)
    z_long = np.asarray(z_long, dtype=float)
    z_short = np.asarray(z_short, dtype=float)
    searched = np.asarray(searched, dtype=float)
    _positive(nominal, "nominal ratio")
    if not np.all((codes == np.round(codes)) & (codes >= 0) & (codes <= 15)):
        raise MeasureError("codes must be whole numbers from 0 to 15")
    if not (np.all(z_long > 0) and np.all(z_short > 0)):
        raise MeasureError("transimpedance is not positive at every code")
    if not np.all((searched == 0) | (searched == 1)):
        raise MeasureError("the searched column must hold 0 or 1 on every row")
    if np.count_nonzero(searched) != 1:
        raise MeasureError(f"{np.count_nonzero(searched)} rows are marked searched, "
                           f"expected exactly one")

    ratios = z_short / z_long
    worst = np.argmax(np.abs(ratios - nominal))
    mark = np.argmax(searched)
    figures = {
        "ratio": ratios[worst],
        "ratio_searched": ratios[mark],
        "z_long_kohm": z_long[mark] / 1e3,
        "z_short_kohm": z_short[mark] / 1e3,
        "worst_code": codes[worst],
    }
    for code, ratio in zip(codes, ratios):
        figures[f"ratio_code{code:.0f}"] = ratio
    return figures


# Third harmonic

def hd3(time, vdiff, f0, minimum_periods=4):
    time = check_scale(time, vdiff)
    vdiff = np.asarray(vdiff, dtype=float)

    begin, end = periods_before_end(time, f0, minimum_periods)
    first = abs(tone(time, vdiff, f0, begin, end))
    third = abs(tone(time, vdiff, 3 * f0, begin, end))

    if first == 0:
        raise MeasureError(f"no fundamental at {f0:g} Hz")
    if third == 0:
        raise MeasureError(f"third harmonic at {3 * f0:g} Hz is exactly zero")
    return {
        "hd3_dbc": 20.0 * np.log10(third / first),
        "out_vpp": 2.0 * first,
    }


# Noise density

def density_at(freq, density, at_hz):
    """Noise density at at_hz, interpolated in log frequency and log density."""
    freq = check_scale(freq, density)
    density = np.asarray(density, dtype=float)
    if freq[0] <= 0:
        raise MeasureError("frequencies must be positive")
    if np.any(density <= 0):
        raise MeasureError("noise density is not positive everywhere")
    if not freq[0] <= at_hz <= freq[-1]:
        raise MeasureError(f"sweep {freq[0]:g} Hz to {freq[-1]:g} Hz misses {at_hz:g} Hz")
    return 10 ** np.interp(np.log10(at_hz), np.log10(freq), np.log10(density))


# Ac band edges

def _first_at_or_below(log_f, level_db, reference_log_f, reference_db, upward):
    """Where the curve first falls to 0 dB, moving away from the reference.

    level_db is the curve less the threshold, so the reference point sits
    above zero. Crossings are interpolated in log frequency and dB.
    """
    if upward:
        keep = log_f > reference_log_f
        x = np.concatenate(([reference_log_f], log_f[keep]))
        y = np.concatenate(([reference_db], level_db[keep]))
    else:
        keep = log_f < reference_log_f
        x = np.concatenate(([reference_log_f], log_f[keep][::-1]))
        y = np.concatenate(([reference_db], level_db[keep][::-1]))

    hits = np.nonzero(y <= 0)[0]
    if hits.size == 0:
        return None
    k = hits[0]
    return x[k - 1] + (x[k] - x[k - 1]) * y[k - 1] / (y[k - 1] - y[k])


def ac_band(freq, z, mid_hz=1e6, drop_db=3.0, band_hz=(100e3, 20e6), leakage_hz=2e3):
    """Mid-band transimpedance, the two edges drop_db under it, the values at
    the band's ends, the highest point below the band against mid-band, and
    the level at the leakage beat against mid-band."""
    freq = check_scale(freq, np.real(z), np.imag(z))
    if freq[0] <= 0:
        raise MeasureError("frequencies must be positive")
    for needed in (mid_hz, *band_hz, leakage_hz):
        if not freq[0] <= needed <= freq[-1]:
            raise MeasureError(f"sweep {freq[0]:g} Hz to {freq[-1]:g} Hz misses {needed:g} Hz")
    magnitude = np.abs(z)
    if np.any(magnitude == 0):
        raise MeasureError("transimpedance is exactly zero somewhere in the sweep")

    log_f = np.log10(freq)
    db = 20.0 * np.log10(magnitude)
    log_mid = np.log10(mid_hz)
    mid_db = np.interp(log_mid, log_f, db)

    level = db - (mid_db - drop_db)
    low = _first_at_or_below(log_f, level, log_mid, drop_db, upward=False)
    high = _first_at_or_below(log_f, level, log_mid, drop_db, upward=True)
    if low is None:
        raise MeasureError(f"no lower -{drop_db:g} dB edge in the sweep "
                           f"(it starts at {freq[0]:g} Hz)")
    if high is None:
        raise MeasureError(f"no upper -{drop_db:g} dB edge in the sweep "
                           f"(it stops at {freq[-1]:g} Hz)")

    band_low, band_high = (np.interp(np.log10(f), log_f, db) for f in band_hz)
    below = np.concatenate((db[freq < band_hz[0]], [band_low]))
    leakage_db = np.interp(np.log10(leakage_hz), log_f, db)
    return {
        "zmid_kohm": 10 ** (mid_db / 20.0) / 1e3,
        "flow_khz": 10 ** low / 1e3,
        "fhigh_mhz": 10 ** high / 1e6,
        "z_100k_kohm": 10 ** (band_low / 20.0) / 1e3,
        "z_20m_kohm": 10 ** (band_high / 20.0) / 1e3,
        "peak_pct": 100.0 * (10 ** ((np.max(below) - mid_db) / 20.0) - 1.0),
        "z_2k_db": leakage_db - mid_db,
    }


# Loop gain

def mode_half(p, n, mode):
    """Half-circuit quantity of a differential pair: dm or cm."""
    if mode == "dm":
        return (np.asarray(p) - np.asarray(n)) / 2.0
    if mode == "cm":
        return (np.asarray(p) + np.asarray(n)) / 2.0
    raise MeasureError(f"mode must be dm or cm, not {mode!r}")


def tian_loop_gain(v_run_node, v_run_current, i_run_node, i_run_current):
    """Loop gain T from the two ac runs of a Tian probe.

    The loop is opened at one node, split into a driving side (the amplifier
    output) and a driven side. The probe node x is the driving side. Vx is
    placed from x to the driven side with its positive terminal at x, and Ix
    pushes current from ground into x. We record v(x) and i(Vx), which in SPICE
    is the current from x through Vx into the driven side. Run "v" has Vx at
    AC 1 and Ix at 0, and run "i" has Ix at AC 1 and Vx at 0:

        A = v(x), B = i(Vx) in run v      C = v(x), D = i(Vx) in run i
        X = A + D - 2 (AD - BC)
        T = X / (1 - X)

    T is the return ratio, so it is positive at low frequency for a
    negative-feedback loop, and the closed-loop poles are the zeros of 1 + T.
    Written with the two sides as a two-port (port 1 at x, port 2 at the driven
    side), T = (y12 + y21) / (y11 + y22). Reverse transmission counts like
    forward transmission, so the probe can be turned round (x on the driven
    side, same rules) without changing T. For a one-way loop T is Bode's return
    ratio of the amplifier, whatever the loading on either side. Moving Ix to
    the driven node, or flipping the sign of Vx, Ix or the current convention
    alone, gives a wrong T, not just a wrong sign.

    One probe, leg p of the core, where the OTA output drives the feedback
    network:

        vxp ota_outp outp dc 0 ac 0
        ixp 0 ota_outp dc 0 ac 0

    Leg n takes vxn and ixn the same way between ota_outn and outn. For a
    differential pair, both legs are driven together (antiphase for dm, in phase
    for cm) and the half quantities from mode_half() go in here.
    """
    a = np.asarray(v_run_node, dtype=complex)
    b = np.asarray(v_run_current, dtype=complex)
    c = np.asarray(i_run_node, dtype=complex)
    d = np.asarray(i_run_current, dtype=complex)
    x = a + d - 2.0 * (a * d - b * c)
    with np.errstate(divide="ignore", invalid="ignore"):
        return x / (1.0 - x)


INTEGRATOR_LAG_DEG = 5.0


def phase_margin(freq, gain):
    """Unity-gain frequency and phase margin in degrees of a loop gain.

    The first fall of |T| through 1 is used. The phase is unwrapped from the
    lowest frequency, where a negative-feedback loop must sit within 90 deg
    of 0 deg, and the margin is 180 deg plus the phase at the crossing.
    """
    gain = np.asarray(gain, dtype=complex)
    freq = check_scale(freq, gain.real, gain.imag)
    if freq[0] <= 0:
        raise MeasureError("frequencies must be positive")

    magnitude = np.abs(gain)
    if magnitude[0] < 1:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} is below 1 at the lowest "
                           f"frequency {freq[0]:g} Hz")

    # An integrating loop sits a little past -90 deg, from the lag of its
    # higher poles, so the window is shifted by that allowance. A loop of the
    # wrong sign reads near 180 deg, or just under +90 deg for an integrator.
    start = np.degrees(np.angle(gain[0]))
    if not -90.0 - INTEGRATOR_LAG_DEG <= start <= 90.0 - INTEGRATOR_LAG_DEG:
        raise MeasureError(f"loop gain has a phase of {start:.1f} deg at the lowest frequency "
                           f"{freq[0]:g} Hz, so it is not negative feedback there")

    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError(f"loop gain stays above 1 up to {freq[-1]:g} Hz")

    k = below[0]
    log_f = np.log10(freq[k - 1:k + 1])
    db = 20.0 * np.log10(np.maximum(magnitude[k - 1:k + 1], 1e-300))
    fraction = db[0] / (db[0] - db[1])
    log_unity = log_f[0] + fraction * (log_f[1] - log_f[0])

    phase = np.unwrap(np.angle(gain))
    phase_unity = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return 10 ** log_unity, 180.0 + np.degrees(phase_unity)
