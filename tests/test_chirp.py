import numpy as np
import pytest

from argbeat import chirp
from argbeat.chirp import BIN_HZ, SAMPLE_HZ, SAMPLES

# car at minimum range, 77 GHz SiGe BiCMOS FMCW RADAR for Automotive
# Applications, Section 3.1.2 (Tables 2 and 3)
CAR_TX_W = 10**(1 / 10) * 1e-3
CAR_GAIN = 100.0
CAR_RCS_M2 = 100.0
CAR_RANGE_M = 100.0
CARRIER_HZ = 77e9


def tones(levels, bins, phases=(0.3, -1.1)):
    t = chirp.sample_times()
    return sum(a * np.cos(2 * np.pi * k * BIN_HZ * t + phase)
               for a, k, phase in zip(levels, bins, phases))


def white(density):
    return lambda f: np.full_like(f, density)


def in_band(density):
    return lambda f: np.where(f <= SAMPLE_HZ / 2, density, 0.0)


# Chirp and range

def test_chirp_timing():
    assert SAMPLES == 2048
    assert BIN_HZ == pytest.approx(19531.25)
    assert chirp.sample_times()[1] == pytest.approx(25e-9)


def test_bin_ranges():
    assert chirp.bin_range_m(666) == pytest.approx(99.90, abs=1e-9)
    assert chirp.bin_range_m(667) == pytest.approx(100.05, abs=1e-9)
    assert chirp.beat_hz(100.0) == pytest.approx(13.02e6, rel=1e-3)
    assert chirp.beat_hz(chirp.bin_range_m(667)) == pytest.approx(667 * BIN_HZ)


# Echo level

def test_radar_equation_car():
    # 1 dBm, 20 dBi, 77 GHz, 100 m^2 at 100 m: -100.16 dBm
    power = chirp.received_power_w(CAR_TX_W, CAR_GAIN, CAR_RCS_M2, CAR_RANGE_M, CARRIER_HZ)
    assert power == pytest.approx(9.630e-14, rel=1e-3, abs=0)
    half_range = chirp.received_power_w(CAR_TX_W, CAR_GAIN, CAR_RCS_M2, CAR_RANGE_M / 2, CARRIER_HZ)
    assert half_range / power == pytest.approx(16.0)


def test_mixer_current_car():
    # 3.103 uV peak on 50 Ohm, 35 dB of voltage gain, over 2 kOhm
    current = chirp.mixer_current_a(9.630e-14, 30.0, 5.0)
    assert current == pytest.approx(87.25e-9, rel=1e-3)
    assert chirp.mixer_current_a(9.630e-14, 30.0, 5.0, source_ohm=1000.0) == pytest.approx(2 * current)


def test_echo_inputs_must_be_positive():
    with pytest.raises(ValueError):
        chirp.received_power_w(CAR_TX_W, CAR_GAIN, CAR_RCS_M2, 0.0, CARRIER_HZ)
    with pytest.raises(ValueError):
        chirp.mixer_current_a(-1e-13, 30.0, 5.0)
    with pytest.raises(ValueError):
        chirp.mixer_current_a(1e-13, np.nan, 5.0)


# Range profile

@pytest.mark.parametrize("levels", [(1.0e-3, 0.4e-3), (0.4e-3, 1.0e-3)])
def test_adjacent_tones_read_back(levels):
    profile = chirp.range_profile(tones(levels, (666, 667)))
    assert chirp.level_db(profile[666], levels[0]) == pytest.approx(0.0, abs=0.1)
    assert chirp.level_db(profile[667], levels[1]) == pytest.approx(0.0, abs=0.1)
    assert profile.shape == (SAMPLES // 2 + 1,)


def test_floor_bins_keep_clear_of_targets():
    floor = chirp.floor_bins([666, 667], guard=4)
    assert floor[0] == 1 and floor[-1] == SAMPLES // 2 - 1
    assert 662 in floor and 671 in floor
    assert not np.any((floor > 662) & (floor < 671))


# Noise

def test_white_noise_floor_and_snr():
    density = 1e-14
    floor = chirp.floor_bins([], guard=1)
    noise = chirp.noise_samples(in_band(density), seed=7)
    profile = chirp.range_profile(noise)
    assert np.mean(profile[floor]**2) == pytest.approx(2 * density * BIN_HZ, rel=0.08)

    amplitude = 2e-3
    profile = chirp.range_profile(noise + tones((amplitude,), (666,)))
    expected = 10 * np.log10(amplitude**2 / (2 * density * BIN_HZ))
    snr = chirp.bin_snr_db(profile, 666, chirp.floor_bins([666], guard=4))
    assert snr == pytest.approx(expected, abs=0.5)


def test_noise_repeats_with_its_seed():
    psd = white(1e-14)
    assert np.array_equal(chirp.noise_samples(psd, seed=3), chirp.noise_samples(psd, seed=3))
    assert not np.array_equal(chirp.noise_samples(psd, seed=3), chirp.noise_samples(psd, seed=4))


def test_noise_above_nyquist_folds_in():
    density = 1e-14
    band_variance = density * SAMPLE_HZ / 2
    for oversample in (1, 8):
        noise = chirp.noise_samples(in_band(density), seed=5, oversample=oversample)
        assert np.var(noise) == pytest.approx(band_variance, rel=0.1)
    assert np.var(chirp.noise_samples(white(density), seed=5, oversample=8)) == pytest.approx(8 * band_variance, rel=0.1)


# Garbled input

def test_record_must_be_finite_and_whole():
    record = tones((1e-3,), (666,))
    record[100] = np.nan
    with pytest.raises(ValueError):
        chirp.range_profile(record)
    with pytest.raises(ValueError):
        chirp.range_profile(np.zeros(SAMPLES - 1))


def test_floor_must_be_clear_of_target_and_not_empty():
    profile = chirp.range_profile(tones((1e-3,), (666,)) + chirp.noise_samples(white(1e-14), seed=1))
    with pytest.raises(ValueError):
        chirp.bin_snr_db(profile, 666, chirp.floor_bins([600], guard=4))
    with pytest.raises(ValueError):
        chirp.bin_snr_db(profile, 666, np.array([], dtype=int))
    profile[10] = np.inf
    with pytest.raises(ValueError):
        chirp.bin_snr_db(profile, 666, chirp.floor_bins([666], guard=4))


def test_bad_noise_and_levels_fail():
    with pytest.raises(ValueError):
        chirp.noise_samples(lambda f: -np.ones_like(f), seed=1)
    with pytest.raises(ValueError):
        chirp.noise_samples(white(1e-14), seed=1, oversample=0)
    with pytest.raises(ValueError):
        chirp.level_db(0.0, 1.0)
    with pytest.raises(ValueError):
        chirp.level_db(1.0, np.nan)
