"""Post commands that print the figures of one sign-off bench run."""

import argparse
import os
import re
import sys

import numpy as np

from argbeat import measure
from argbeat.measure import MeasureError

# target transimpedance of each range, by the deck's short_range flag
RANGE_OHM = {0: 2.0e3, 1: 1.0e3}
UNNULLED_V = 100e-3
NOISE_HZ = 1e6
TIAN_COLUMNS = 9


# Tables written by wrdata

def _number(token):
    try:
        return float(token)
    except ValueError:
        return None


def parse_table(text, columns, name):
    """Rows of a wrdata table, read by position under a header of names."""
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasureError(f"{name} is empty")

    header_line, header = lines[0]
    if all(_number(field) is not None for field in header):
        raise MeasureError(f"{name} has no header line")
    if len(header) != columns:
        raise MeasureError(f"{name} header has {len(header)} columns, expected {columns}")
    if len(lines) < 3:
        raise MeasureError(f"{name} has {len(lines) - 1} data rows, need at least 2")

    data = np.empty((len(lines) - 1, columns))
    for row, (number, fields) in enumerate(lines[1:]):
        if len(fields) != columns:
            raise MeasureError(f"{name} line {number} holds {len(fields)} values, "
                               f"expected {columns}")
        values = [_number(field) for field in fields]
        if any(value is None or not np.isfinite(value) for value in values):
            raise MeasureError(f"{name} line {number} holds a value that is not a "
                               f"finite number")
        data[row] = values

    if not np.all(np.diff(data[:, 0]) > 0):
        raise MeasureError(f"{name} scale is not strictly increasing")
    return data


def read_table(folder, file, columns):
    path = os.path.join(folder, file)
    try:
        with open(path, encoding="ascii") as stream:
            text = stream.read()
    except FileNotFoundError:
        raise MeasureError(f"{path} does not exist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path} cannot be read ({error})") from None
    return parse_table(text, columns, file)


def read_channel(folder, file):
    """Time, output and target transimpedance of a channel record."""
    data = read_table(folder, file, 3)
    flags = np.unique(data[:, 2])
    if flags.size != 1 or flags[0] not in RANGE_OHM:
        shown = ", ".join(f"{flag:g}" for flag in flags[:4])
        raise MeasureError(f"{file} short_range column holds {shown}, expected one value, "
                           f"0 or 1, on every row")
    return data[:, 0], data[:, 1], RANGE_OHM[int(flags[0])]


# Commands

def run_channel(args, folder):
    time, vdiff, target_ohm = read_channel(folder, args.file)
    return measure.channel(time, vdiff, args.tone_hz, args.tone_amp, args.start,
                           target_ohm, UNNULLED_V)


def run_range_switch(args, folder):
    data = read_table(folder, args.file, 2)
    return measure.range_switch(data[:, 0], data[:, 1], args.tone_hz, args.tone_amp, args.edges,
                                args.ratios)


def run_range_ratio(args, folder):
    data = read_table(folder, args.file, 4)
    return measure.range_ratio(data[:, 0], data[:, 1], data[:, 2], data[:, 3], args.nominal)


def run_noise(args, folder):
    data = read_table(folder, args.file, 2)
    return {"in_1mhz_pa": 1e12 * measure.density_at(data[:, 0], data[:, 1], NOISE_HZ)}


def run_hd3(args, folder):
    data = read_table(folder, args.file, 2)
    return measure.hd3(data[:, 0], data[:, 1], args.f0)


def run_ac(args, folder):
    data = read_table(folder, args.file, 3)
    return measure.ac_band(data[:, 0], data[:, 1] + 1j * data[:, 2])


def _leg_halves(table, mode):
    vp = table[:, 1] + 1j * table[:, 2]
    vn = table[:, 3] + 1j * table[:, 4]
    ip = table[:, 5] + 1j * table[:, 6]
    in_ = table[:, 7] + 1j * table[:, 8]
    return measure.mode_half(vp, vn, mode), measure.mode_half(ip, in_, mode)


def run_loop(args, folder):
    tags = args.tags.split(",")
    for tag in tags:
        if not re.fullmatch(r"[A-Za-z0-9_]+", tag):
            raise MeasureError(f"tag {tag!r} must be letters, digits or underscores")
    if len(set(tags)) != len(tags):
        raise MeasureError("a tag is given twice")

    figures = {}
    margins = []
    for tag in tags:
        voltage_run = read_table(folder, f"tian_v_{tag}.txt", TIAN_COLUMNS)
        current_run = read_table(folder, f"tian_i_{tag}.txt", TIAN_COLUMNS)
        if (voltage_run.shape != current_run.shape
                or not np.allclose(voltage_run[:, 0], current_run[:, 0], rtol=1e-6, atol=0)):
            raise MeasureError(f"tian_v_{tag}.txt and tian_i_{tag}.txt have different sweeps")

        node_v, current_v = _leg_halves(voltage_run, args.mode)
        node_i, current_i = _leg_halves(current_run, args.mode)
        gain = measure.tian_loop_gain(node_v, current_v, node_i, current_i)
        try:
            unity_hz, margin = measure.phase_margin(voltage_run[:, 0], gain)
        except MeasureError as error:
            raise MeasureError(f"{tag}: {error}") from None

        figures[f"pm_{tag}_deg"] = margin
        figures[f"ugf_{tag}_mhz"] = unity_hz / 1e6
        margins.append(margin)

    figures["pm_deg"] = min(margins)
    return figures


# Command line

class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


def numbers(text):
    try:
        return [float(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of numbers with commas") from None


def build_parser():
    parser = Parser(prog="argbeat.post", description="Print the figures of one bench run.")
    kinds = parser.add_subparsers(dest="kind", required=True)

    channel = kinds.add_parser("channel", help="beat-tone gain and leakage residual")
    channel.add_argument("--tone-hz", type=float, required=True)
    channel.add_argument("--tone-amp", type=float, required=True,
                         help="differential current amplitude of the tone, in A")
    channel.add_argument("--from", dest="start", type=float, required=True,
                         help="window start, in s")
    channel.add_argument("--file", default="channel.txt")
    channel.set_defaults(run=run_channel)

    switch = kinds.add_parser("range_switch", help="settling after each range change")
    switch.add_argument("--tone-hz", type=float, required=True)
    switch.add_argument("--tone-amp", type=float, required=True,
                        help="differential current amplitude of the tone, in A")
    switch.add_argument("--edges", type=numbers, required=True,
                        help="comma-separated times of the range changes, in s")
    switch.add_argument("--ratios", type=numbers, required=True,
                        help="comma-separated transimpedance ratios, new over old, one an edge")
    switch.add_argument("--file", default="range_switch.txt")
    switch.set_defaults(run=run_range_switch)

    ratio = kinds.add_parser("range_ratio", help="short over long range at several trim codes")
    ratio.add_argument("--nominal", type=float, required=True)
    ratio.add_argument("--file", default="range_ratio.txt")
    ratio.set_defaults(run=run_range_ratio)

    hd3 = kinds.add_parser("hd3", help="third harmonic of a sine output")
    hd3.add_argument("--f0", type=float, required=True)
    hd3.add_argument("--file", default="hd3.txt")
    hd3.set_defaults(run=run_hd3)

    ac = kinds.add_parser("ac", help="mid-band transimpedance and -3 dB edges")
    ac.add_argument("--file", default="ac.txt")
    ac.set_defaults(run=run_ac)

    noise = kinds.add_parser("noise", help="input noise density at 1 MHz")
    noise.add_argument("--file", default="noise.txt")
    noise.set_defaults(run=run_noise)

    loop = kinds.add_parser("loop", help="phase margin with a pair of Tian probes")
    loop.add_argument("--mode", choices=["dm", "cm"], required=True)
    loop.add_argument("--tags", required=True, help="comma-separated run tags")
    loop.set_defaults(run=run_loop)
    return parser


def finite(figures):
    """The figures, once every one is a finite number."""
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} came out as {value}")
    return figures


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    args = build_parser().parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()

    # Check every figure before printing any, to avoid a partial result on stdout.
    try:
        figures = finite(args.run(args, folder))
    except MeasureError as error:
        print(f"argbeat.post {args.kind}: {error}", file=sys.stderr)
        return 1

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
