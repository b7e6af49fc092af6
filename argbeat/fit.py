"""Parameters of the channel model, fitted to the block simulations."""

import numpy as np
from scipy.optimize import least_squares

from argbeat import blocks, measure
from argbeat.measure import MeasureError
from argbeat.model import BOLTZMANN, KELVIN, MIXER_FARAD, MIXER_OHM, Core, Servo
from argbeat.post import read_table

# the servo deck's ideal core, 1 kOhm a side
IDEAL_CORE_OHM = 2.0e3

NOISE_FIT_HZ = (30e3, 30e6)
SERVO_FIT_HZ = (10.0, 300e3)
ADMITTANCE_HZ = (1e6, 20e6)


def _complex(data, real, imag):
    return data[:, real] + 1j * data[:, imag]


def _span(f, low, high, name):
    keep = (f >= low * 0.999) & (f <= high * 1.001)
    if np.count_nonzero(keep) < 5:
        raise MeasureError(f"{name} has fewer than 5 points from {low:g} Hz to {high:g} Hz")
    return keep


def _log_fit(model, start, f, data):
    """Least squares on the complex log, so magnitude and phase weigh alike."""
    def residual(p):
        r = np.log(model(p, f) / data)
        return np.concatenate((r.real, r.imag))

    solution = least_squares(residual, start)
    if not solution.success:
        raise MeasureError(f"fit did not converge: {solution.message}")
    return solution.x


# Core

def second_order(z, f, zmid):
    """Natural frequency and Q of the core's closed-loop response."""
    magnitude = np.abs(z) / zmid
    above = np.nonzero((f > 1e6) & (magnitude < 1 / np.sqrt(2)))[0]
    if above.size == 0:
        raise MeasureError("the core's response never falls 3 dB in the sweep")
    f3db = f[above[0]]
    keep = _span(f, 1e6, min(2 * f3db, f[-1]), "core ac")

    def response(p, f):
        x = f / np.exp(p[0])
        return 1.0 / (1.0 - x**2 + 1j * x / np.exp(p[1]))

    p = _log_fit(response, [np.log(f3db), np.log(0.7)], f[keep], z[keep] / zmid)
    return float(np.exp(p[0])), float(np.exp(p[1]))


def cubic(time, vdiff, f0=1e6):
    """c in y = x + c x**3, from the third harmonic of a sine: P3 = c P1**3 / 4."""
    time = measure.check_scale(time, vdiff)
    begin, end = measure.periods_before_end(time, f0, 3)
    first = measure.tone(time, vdiff, f0, begin, end)
    third = measure.tone(time, vdiff, 3 * f0, begin, end)
    if first == 0:
        raise MeasureError("the core's record holds no fundamental")
    ratio = third / first**3
    return float(4.0 * abs(ratio) * np.sign(ratio.real))


def voltage_noise(f, output, core, temp_c):
    """White level, 1/f corner and slope of the core's input voltage noise.

    The feedback resistors' 4kT/Z is taken out first; the rest is referred
    through the noise gain |1/Zs + 1/Z| of the core block's own source.
    """
    keep = _span(f, *NOISE_FIT_HZ, "core noise")
    f, output = f[keep], output[keep]
    current = output / np.abs(core.transimpedance(f))
    resistors = 4.0 * BOLTZMANN * (temp_c + KELVIN) / core.zmid_ohm
    rest = current**2 - resistors
    if np.any(rest <= 0):
        raise MeasureError("the core's noise is below its feedback resistors' own")
    gain = np.abs(1.0 / MIXER_OHM + 2j * np.pi * f * MIXER_FARAD + 1.0 / core.zmid_ohm)
    en = np.sqrt(rest) / gain

    def residual(p):
        white, corner, slope = np.exp(p)
        return np.log(white**2 * (1 + (corner / f) ** slope)) - np.log(en**2)

    solution = least_squares(residual, [np.log(np.min(en)), np.log(1e5), 0.0])
    if not solution.success:
        raise MeasureError(f"noise fit did not converge: {solution.message}")
    return tuple(float(value) for value in np.exp(solution.x))


def core_from(run, temp_c):
    ac = read_table(run, "core_ac.txt", 3)
    f, z = ac[:, 0], _complex(ac, 1, 2)
    if not f[0] <= 1e5 <= f[-1]:
        raise MeasureError("the core's ac sweep misses 100 kHz")
    zmid = float(np.interp(np.log10(1e5), np.log10(f), np.abs(z)))
    natural_hz, q = second_order(z, f, zmid)

    tran = read_table(run, "core_tran.txt", 2)
    core = Core(zmid_ohm=zmid, natural_hz=natural_hz, q=q,
                offset_v=1e-3 * blocks.echoed(run, "core", "core_offset_mv"),
                cubic_per_v2=cubic(tran[:, 0], tran[:, 1]),
                en_white=0.0, en_corner_hz=0.0, en_slope=1.0)

    noise = read_table(run, "core_noise.txt", 2)
    core.en_white, core.en_corner_hz, core.en_slope = voltage_noise(
        noise[:, 0], noise[:, 1], core, temp_c)
    return core


# Servo

def transconductance(ac):
    """The servo's Gs = -I / V at its own pins."""
    f = ac[:, 0]
    return f, -_complex(ac, 3, 4) / _complex(ac, 1, 2)


def servo_poles(f, gs):
    keep = _span(f, *SERVO_FIT_HZ, "servo ac")

    def response(p, f):
        g = np.exp(p[0]) * np.ones(f.shape, dtype=complex)
        for log_pole in p[1:]:
            g = g / (1.0 + 1j * f / np.exp(log_pole))
        return g

    start = [np.log(abs(gs[0])), np.log(20.0), np.log(50e3), np.log(300e3)]
    p = _log_fit(response, start, f[keep], gs[keep])
    return float(np.exp(p[0])), tuple(sorted(float(pole) for pole in np.exp(p[1:])))


def large_signal(dc):
    """Servo current against output voltage, from the leakage sweep."""
    v, i = dc[:, 1], dc[:, 2]
    if not np.all(np.diff(v) > 0):
        raise MeasureError("the servo's output voltage is not monotonic in the leakage")
    return v, i


def servo_from(run):
    f, gs = transconductance(read_table(run, "servo_ac.txt", 5))
    gdc, poles = servo_poles(f, gs)
    curve_v, curve_a = large_signal(read_table(run, "servo_dc.txt", 3))

    admittance = read_table(run, "servo_admittance.txt", 3)
    keep = _span(admittance[:, 0], *ADMITTANCE_HZ, "servo admittance")
    y = -_complex(admittance, 1, 2)[keep]
    out_siemens = float(np.median(y.real))
    out_farad = float(np.median(y.imag / (2 * np.pi * admittance[keep, 0])))

    servo = Servo(gdc_siemens=gdc, poles_hz=poles, out_siemens=out_siemens,
                  out_farad=out_farad, curve_v=curve_v, curve_a=curve_a,
                  offset_v=1e-3 * blocks.echoed(run, "servo", "servo_offset_mv"),
                  in_white=0.0, vn_white=0.0)

    # The ideal core's output noise, brought back to a current at the inputs.
    noise = read_table(run, "servo_noise.txt", 2)
    fn = noise[:, 0]
    keep = _span(fn, 10e3, 100e6, "servo noise")
    fn, vo = fn[keep], noise[keep, 1]
    loop = IDEAL_CORE_OHM * (np.interp(np.log(fn), np.log(f), gs.real)
                             + 1j * np.interp(np.log(fn), np.log(f), gs.imag))
    current = vo * np.abs(1.0 + loop) / IDEAL_CORE_OHM

    # in^2 = iw^2 + vn^2 |Gs|^2, linear in the two squares; relative weights
    basis = np.column_stack((np.ones_like(fn), np.abs(servo.transconductance(fn)) ** 2))
    weights = 1.0 / current**2
    squares, *_ = np.linalg.lstsq(basis * weights[:, None], current**2 * weights, rcond=None)
    if np.any(squares <= 0):
        raise MeasureError(f"servo noise fit gave a negative square: {squares}")
    servo.in_white, servo.vn_white = (float(value) for value in np.sqrt(squares))
    return servo


def channel_noise(run):
    data = read_table(run, "channel_noise.txt", 2)
    return data[:, 0], data[:, 1]
