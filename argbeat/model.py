"""Behavioural model of the argbeat-tia channel.

Currents are differential (into inp, out of inn), voltages are outp - outn.
The core is a second-order transimpedance, the servo a transconductance from
the output back into the inputs, and every noise source is referred to the
input as a current.
"""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from argbeat import chirp, measure
from argbeat.measure import MeasureError

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# bench mixer: 2 kOhm across the pair, 1 pF a side
MIXER_OHM = 2.0e3
MIXER_FARAD = 0.5e-12

TARGET_OHM = 2.0e3
UNNULLED_V = 100e-3
LEAKAGE_A = 50e-6
LEAKAGE_HZ = 2e3


@dataclass
class Core:
    """The core with its bias, without the servo."""
    zmid_ohm: float
    natural_hz: float
    q: float
    offset_v: float
    cubic_per_v2: float          # y = x + cubic * x**3 at the output
    en_white: float              # V/rtHz, input-referred, all but the feedback resistors
    en_corner_hz: float
    en_slope: float

    def transimpedance(self, f):
        x = np.asarray(f, dtype=float) / self.natural_hz
        return self.zmid_ohm / (1.0 - x**2 + 1j * x / self.q)

    def voltage_noise(self, f):
        f = np.asarray(f, dtype=float)
        return self.en_white * np.sqrt(1.0 + (self.en_corner_hz / f) ** self.en_slope)


@dataclass
class Servo:
    """The servo from the output voltage to the current it drives into the inputs."""
    gdc_siemens: float
    poles_hz: tuple
    out_siemens: float           # output conductance at the virtual grounds
    out_farad: float
    curve_v: np.ndarray          # large-signal transfer, current against output voltage
    curve_a: np.ndarray
    offset_v: float
    in_white: float              # A/rtHz of the output stage
    vn_white: float              # V/rtHz at the sense inputs, integrated like the signal

    def transconductance(self, f):
        s = 1j * np.asarray(f, dtype=float)
        g = self.gdc_siemens * np.ones_like(s)
        for pole in self.poles_hz:
            g = g / (1.0 + s / pole)
        return g

    def admittance(self, f):
        return self.out_siemens + 2j * np.pi * np.asarray(f, dtype=float) * self.out_farad

    def current(self, v):
        """Correcting current at a DC output voltage, held at its ends beyond the sweep."""
        return np.interp(v, self.curve_v, self.curve_a)

    def current_noise(self, f):
        return np.sqrt(self.in_white**2 + (self.vn_white * np.abs(self.transconductance(f))) ** 2)


@dataclass
class Channel:
    core: Core
    servo: Servo
    temp_c: float
    trim_code: int

    # Transfer

    def transimpedance(self, f):
        """Core closed by the servo: Z / (1 + Z Gs)."""
        z = self.core.transimpedance(f)
        return z / (1.0 + z * self.servo.transconductance(f))

    def band(self):
        f = np.logspace(1, 9, 1601)
        return measure.ac_band(f, self.transimpedance(f))

    def gain_error_pct(self):
        return 100.0 * (abs(self.transimpedance(1e6)) / TARGET_OHM - 1.0)

    # DC: leakage and offset

    def residual_v(self, leakage_a):
        """Output voltage v that solves v = Zmid (I_leak + I_servo(v))."""
        z = self.core.zmid_ohm

        def balance(v):
            return v - z * (leakage_a + self.servo.current(v))

        span = z * (abs(leakage_a) + np.max(np.abs(self.servo.curve_a))) + 1.0
        return brentq(balance, -span, span, xtol=1e-9)

    # Linearity

    def hd3_dbc(self, vpp):
        amplitude = vpp / 2.0
        return 20.0 * np.log10(abs(self.core.cubic_per_v2) * amplitude**2 / 4.0)

    # Noise, referred to the input as a differential current

    def resistor_noise(self, f):
        temp_k = self.temp_c + KELVIN
        return np.sqrt(4.0 * BOLTZMANN * temp_k / self.core.zmid_ohm) * np.ones_like(f)

    def source_admittance(self, f):
        """What the core's input sees: the mixer and the servo's outputs."""
        f = np.asarray(f, dtype=float)
        mixer = 1.0 / MIXER_OHM + 2j * np.pi * f * MIXER_FARAD
        return mixer + self.servo.admittance(f)

    def amplifier_noise(self, f):
        gain = np.abs(self.source_admittance(f) + 1.0 / self.core.zmid_ohm)
        return self.core.voltage_noise(f) * gain

    def input_noise(self, f):
        return np.sqrt(self.resistor_noise(f) ** 2 + self.amplifier_noise(f) ** 2
                       + self.servo.current_noise(f) ** 2)

    def output_noise(self, f):
        return np.abs(self.transimpedance(f)) * self.input_noise(f)


# Integration of a noise density

def integrate_rms(f, density, low_hz, high_hz):
    """RMS of a density over [low_hz, high_hz], each step a power law in f.

    ngspice integrates its own noise the same way, so a white or 1/f
    density is exact between points.
    """
    f = measure.check_scale(f, density)
    density = np.asarray(density, dtype=float)
    if np.any(density <= 0) or f[0] <= 0:
        raise MeasureError("noise density and frequency must be positive")
    if not (f[0] <= low_hz < high_hz <= f[-1]):
        raise MeasureError(f"noise from {f[0]:g} Hz to {f[-1]:g} Hz misses "
                           f"{low_hz:g} Hz to {high_hz:g} Hz")

    log_f = np.log(f)
    log_p = np.log(density**2)
    edges = np.concatenate(([low_hz], f[(f > low_hz) & (f < high_hz)], [high_hz]))
    power = np.exp(np.interp(np.log(edges), log_f, log_p))

    total = 0.0
    for (f1, f2), (p1, p2) in zip(zip(edges[:-1], edges[1:]), zip(power[:-1], power[1:])):
        exponent = np.log(p2 / p1) / np.log(f2 / f1)
        if abs(exponent + 1.0) < 1e-9:
            total += p1 * f1 * np.log(f2 / f1)
        else:
            total += p1 * f1 / (exponent + 1.0) * ((f2 / f1) ** (exponent + 1.0) - 1.0)
    return np.sqrt(total)


# The chirp

@dataclass
class Target:
    name: str
    bin: int
    rcs_m2: float

    def current_a(self):
        """Beat current of the target at its bin's range (radar equation, 1 dBm,
        20 dBi at 77 GHz, 30 dB of LNA and 5 dB of mixer gain)."""
        received = chirp.received_power_w(1e-3 * 10 ** 0.1, 100.0, self.rcs_m2,
                                          chirp.bin_range_m(self.bin), 77e9)
        return chirp.mixer_current_a(received, 30.0, 5.0)


# a car, and a bicycle one range cell behind it
TARGETS = (Target("car", 666, 100.0), Target("bicycle", 667, 2.0))
# The floor is read near the targets, as a radar's detector reads its
# reference cells, and clear of their IM3 products at bins 665 and 668.
FLOOR_SPAN = 64
FLOOR_GUARD = 8


def chirp_record(channel, seed, targets=TARGETS, leakage_a=LEAKAGE_A):
    """One chirp at the ADC: tones through the channel's response, noise
    from its output spectrum, then the cubic term."""
    rng = np.random.default_rng(seed)
    t = chirp.sample_times()
    output = np.zeros_like(t)

    tones = [(target.bin * chirp.BIN_HZ, target.current_a()) for target in targets]
    tones.append((LEAKAGE_HZ, leakage_a))
    for frequency, current in tones:
        z = channel.transimpedance(frequency)
        phase = rng.uniform(0.0, 2.0 * np.pi)
        output += current * abs(z) * np.cos(2 * np.pi * frequency * t + phase + np.angle(z))

    def psd(f):
        f = np.maximum(f, chirp.BIN_HZ)
        return channel.output_noise(f) ** 2

    output += chirp.noise_samples(psd, seed + 1)
    return output + channel.core.cubic_per_v2 * output**3


def target_floor(targets):
    bins = [target.bin for target in targets]
    exclude = range(min(bins) - 1, max(bins) + 2)
    floor = chirp.floor_bins(exclude, FLOOR_GUARD)
    return floor[(floor >= min(bins) - FLOOR_SPAN) & (floor <= max(bins) + FLOOR_SPAN)]


def range_figures(channel, seed, targets=TARGETS):
    record = chirp_record(channel, seed, targets)
    profile = chirp.range_profile(record)
    floor = target_floor(targets)
    figures = {}
    for target in targets:
        figures[f"snr_{target.name}_db"] = chirp.bin_snr_db(profile, target.bin, floor)
        figures[f"{target.name}_na"] = 1e9 * target.current_a()
    remaining = abs(channel.transimpedance(LEAKAGE_HZ)) * LEAKAGE_A
    figures["leak_mv"] = 1e3 * remaining
    figures["leak_db"] = chirp.level_db(remaining, UNNULLED_V)
    figures["leak_profile_db"] = chirp.level_db(np.max(np.abs(profile[:2])), UNNULLED_V)
    return figures, profile
