"""Timing, echo level, ADC noise and range profile of one FMCW chirp."""

import numpy as np

# Chirp and ADC

SWEEP_HZ = 1.0e9
CHIRP_S = 51.2e-6
SAMPLE_HZ = 40.0e6
SAMPLES = round(CHIRP_S * SAMPLE_HZ)
BIN_HZ = 1.0 / CHIRP_S

# Rounded as in 77 GHz SiGe BiCMOS FMCW RADAR for Automotive Applications,
# Section 2.1.1, so a range cell is exactly 15 cm and bin 667 is 100.05 m. The
# exact value would move every range down by 0.07 %.
SPEED_OF_LIGHT = 3.0e8

PROFILE_BINS = SAMPLES // 2 + 1


def _finite(values, name):
    values = np.asarray(values)
    if np.iscomplexobj(values) or not np.all(np.isfinite(values)):
        raise ValueError(f"{name} must be finite real numbers")
    return values.astype(float)


def _positive(value, name):
    value = np.asarray(value)
    if np.iscomplexobj(value) or not np.all(np.isfinite(value) & (value > 0)):
        raise ValueError(f"{name} must be a positive number, not {value}")


# Range and beat frequency

def bin_range_m(k):
    """Range of FFT bin k, R = f c T / (2 B).

    77 GHz SiGe BiCMOS FMCW RADAR for Automotive Applications, Section 2.1.1.
    """
    return np.asarray(k) * BIN_HZ * SPEED_OF_LIGHT * CHIRP_S / (2 * SWEEP_HZ)


def beat_hz(range_m):
    """Beat frequency of a target at range_m, the inverse of bin_range_m."""
    return 2 * SWEEP_HZ * np.asarray(range_m) / (SPEED_OF_LIGHT * CHIRP_S)


# Echo level

def received_power_w(tx_w, antenna_gain, rcs_m2, range_m, carrier_hz):
    """Echo power at the receive antenna port, losses set to 1.

    Pr = Pt G^2 lambda^2 sigma / ((4 pi)^3 R^4), the radar equation of
    77 GHz SiGe BiCMOS FMCW RADAR for Automotive Applications, Section 2.2.1,
    with the same antenna gain G for transmit and receive.
    """
    for value, name in ((tx_w, "tx_w"), (antenna_gain, "antenna_gain"), (rcs_m2, "rcs_m2"),
                        (range_m, "range_m"), (carrier_hz, "carrier_hz")):
        _positive(value, name)
    wavelength = SPEED_OF_LIGHT / carrier_hz
    return tx_w * antenna_gain**2 * wavelength**2 * rcs_m2 / ((4 * np.pi)**3 * range_m**4)


def mixer_current_a(received_w, lna_gain_db, mixer_gain_db, source_ohm=2000.0, port_ohm=50.0):
    """Peak IF current of the mixer's Norton source into a virtual ground.

    We take the echo as a sine of power received_w on the port_ohm antenna
    port, so its peak voltage is sqrt(2 P R). Both gains are taken as voltage
    gains (20 log10), the LNA's from that port to the mixer's RF input and the
    mixer's from there to its open-circuit IF voltage. That voltage sits behind
    source_ohm (2 kOhm differential, as in the bench's mixer model), and the
    TIA's virtual ground turns it into the current V / source_ohm. Gains given
    as power gains into other impedances would shift the result by several dB.
    """
    _positive(received_w, "received_w")
    _positive(source_ohm, "source_ohm")
    _positive(port_ohm, "port_ohm")
    for value, name in ((lna_gain_db, "lna_gain_db"), (mixer_gain_db, "mixer_gain_db")):
        if not np.isfinite(value):
            raise ValueError(f"{name} must be a finite number, not {value}")
    port_peak_v = np.sqrt(2 * received_w * port_ohm)
    if_peak_v = port_peak_v * 10**(lna_gain_db / 20) * 10**(mixer_gain_db / 20)
    return if_peak_v / source_ohm


# Record and noise

def sample_times():
    return np.arange(SAMPLES) / SAMPLE_HZ


def noise_samples(psd, seed, oversample=8):
    """One chirp of noise with the one-sided PSD psd(f) in V^2/Hz.

    The noise is drawn on a grid oversample times finer and then decimated
    without a filter, so noise above SAMPLE_HZ / 2 folds into the record as it
    does in a sampling ADC.
    """
    if not (isinstance(oversample, (int, np.integer)) and oversample >= 1):
        raise ValueError(f"oversample must be a whole number of at least 1, not {oversample}")
    fine_hz = oversample * SAMPLE_HZ
    fine_samples = oversample * SAMPLES
    freq = np.fft.rfftfreq(fine_samples, 1.0 / fine_hz)
    density = _finite(np.broadcast_to(psd(freq), freq.shape), "psd")
    if np.any(density < 0):
        raise ValueError("psd must not be negative")

    # white noise of unit variance has the one-sided PSD 2 / fine_hz
    white = np.random.default_rng(seed).standard_normal(fine_samples)
    shaped = np.fft.irfft(np.fft.rfft(white) * np.sqrt(density * fine_hz / 2), fine_samples)
    return shaped[::oversample]


# Range profile

def range_profile(samples):
    """Peak amplitude in each bin from 0 to SAMPLES / 2, rectangular window.

    A tone of peak amplitude A centred on bin k reads A there. No Hann window
    is used, because it would smear two targets one cell apart into each other.
    """
    samples = _finite(samples, "samples")
    if samples.shape != (SAMPLES,):
        raise ValueError(f"a chirp has {SAMPLES} samples, not shape {samples.shape}")
    profile = 2 * np.abs(np.fft.rfft(samples)) / SAMPLES
    profile[0] /= 2
    profile[-1] /= 2
    return profile


def floor_bins(exclude, guard):
    """Bins at least guard bins from every bin in exclude, without bin 0 and the top bin."""
    if not (isinstance(guard, (int, np.integer)) and guard >= 1):
        raise ValueError(f"guard must be a whole number of at least 1, not {guard}")
    exclude = np.atleast_1d(np.asarray(exclude, dtype=int))
    bins = np.arange(1, PROFILE_BINS - 1)
    if exclude.size == 0:
        return bins
    distance = np.min(np.abs(bins[:, None] - exclude[None, :]), axis=1)
    return bins[distance >= guard]


def bin_snr_db(profile, k, floor):
    """Tone power in bin k against the mean noise power per bin over floor.

    Both are read as peak amplitudes, so the A^2 / 2 of the tone and the
    mean square / 2 of the floor share the factor 1/2, which cancels.
    """
    profile = _finite(profile, "profile")
    if profile.shape != (PROFILE_BINS,):
        raise ValueError(f"a profile has {PROFILE_BINS} bins, not shape {profile.shape}")
    floor = np.asarray(floor)
    if floor.size == 0:
        raise ValueError("the noise floor has no bins")
    if not np.issubdtype(floor.dtype, np.integer) or floor.min() < 0 or floor.max() >= PROFILE_BINS:
        raise ValueError("floor bins must be whole numbers within the profile")
    if not (isinstance(k, (int, np.integer)) and 0 <= k < PROFILE_BINS):
        raise ValueError(f"bin {k} is not within the profile")
    if np.any(floor == k):
        raise ValueError(f"the noise floor contains the tone's own bin {k}")

    tone_power = profile[k]**2 / 2
    noise_power = np.mean(profile[floor]**2) / 2
    if not (tone_power > 0 and noise_power > 0):
        raise ValueError("tone or noise power is zero, so the SNR is not finite")
    return 10 * np.log10(tone_power / noise_power)


def level_db(amplitude, reference):
    """20 log10 of amplitude / reference."""
    _positive(amplitude, "amplitude")
    _positive(reference, "reference")
    return 20 * np.log10(amplitude / reference)
