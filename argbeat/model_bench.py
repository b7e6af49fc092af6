"""The model's command bench: block simulations, fit, comparison and chirp.

Run by signoff once for each corner. Exits non-zero when a simulation or a
fit fails.
"""

import json
import os
import sys

import numpy as np

from argbeat import blocks, chirp, fit
from argbeat.measure import MeasureError
from argbeat.model import LEAKAGE_A, Channel, integrate_rms, range_figures
from argbeat.post import finite, print_figures

NOISE_BAND_HZ = (100e3, 20e6)
SEED = 20261
HD3_VPP = 0.8


def compare_noise(channel, f, transistor):
    model = channel.output_noise(f)
    model_uv = integrate_rms(f, model, *NOISE_BAND_HZ)
    transistor_uv = integrate_rms(f, transistor, *NOISE_BAND_HZ)
    return {
        "model_out_uv": 1e6 * model_uv,
        "channel_out_uv": 1e6 * transistor_uv,
        "noise_error_db": abs(20.0 * np.log10(model_uv / transistor_uv)),
    }


def figures_of(channel):
    band = channel.band()
    offset = channel.residual_v(0.0)
    return {
        "model_trim_code": channel.trim_code,
        "model_zmid_kohm": band["zmid_kohm"],
        "model_flow_khz": band["flow_khz"],
        "model_fhigh_mhz": band["fhigh_mhz"],
        "model_z_20m_kohm": band["z_20m_kohm"],
        "model_gain_error_pct": channel.gain_error_pct(),
        "model_offset_mv": 1e3 * offset,
        "model_residual_mv": 1e3 * channel.residual_v(LEAKAGE_A),
        "model_hd3_dbc": channel.hd3_dbc(HD3_VPP),
        "model_in_1mhz_pa": 1e12 * float(channel.input_noise(np.array([1e6]))[0]),
    }


def write_outputs(folder, channel, f, transistor, profile):
    np.savetxt(os.path.join(folder, "range_profile.txt"),
               np.column_stack((np.arange(profile.size), 20 * np.log10(np.maximum(profile, 1e-12)))),
               fmt=["%d", "%.4f"], header="bin level_dbv")
    np.savetxt(os.path.join(folder, "model_noise.txt"),
               np.column_stack((f, channel.input_noise(f), channel.output_noise(f), transistor)),
               header="frequency model_in model_out channel_out")
    parameters = {
        "temp_c": channel.temp_c,
        "trim_code": channel.trim_code,
        "core": {key: value for key, value in vars(channel.core).items()},
        "servo": {key: (value.tolist() if isinstance(value, np.ndarray) else value)
                  for key, value in vars(channel.servo).items()},
    }
    with open(os.path.join(folder, "model_parameters.json"), "w", encoding="ascii") as stream:
        json.dump(parameters, stream, indent=1)


def main():
    try:
        folder, header, netlist, temp_c = blocks.environment()
        runs = {name: blocks.simulate(name, folder, header, netlist) for name in blocks.OUTPUTS}

        core = fit.core_from(runs["core"], temp_c)
        servo = fit.servo_from(runs["servo"])
        code = blocks.echoed(runs["core"], "core", "trim_code")
        if code != blocks.echoed(runs["channel"], "channel", "trim_code"):
            raise MeasureError("the core and the channel found different trim codes")
        channel = Channel(core, servo, temp_c, int(code))

        f, transistor = fit.channel_noise(runs["channel"])
        figures = figures_of(channel)
        figures.update(compare_noise(channel, f, transistor))
        chirp_figures, profile = range_figures(channel, SEED)
        figures.update({"model_" + name: value for name, value in chirp_figures.items()})
        write_outputs(folder, channel, f, transistor, profile)
        finite(figures)
    except (MeasureError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
