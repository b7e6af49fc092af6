"""Datasheet plots, drawn from the signoff sim runs that make plots leaves under build/plots."""

import argparse
import dataclasses
import datetime
import math
import re
import subprocess
import sys
from pathlib import Path

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
import numpy as np

from argbeat import measure, post
from argbeat.measure import MeasureError
from argbeat.post import read_table

GENERATOR = "argbeat/plots.py"
CORE = "tia_core"
AC_CORNERS = ("tt", "ss_cold", "ff_hot")
NOISE_TEMP = 125
CHANNEL_TONE_HZ = 2e6
LEAKAGE_STEP_S = 5e-6
OFFSET_CORNER = "ss_cold"

SIZE_IN = (6.0, 4.0)
DPI = 100


class PlotError(ValueError):
    """A run or an input file cannot give its plot."""


# Provenance

@dataclasses.dataclass(frozen=True)
class Stamp:
    date: str
    commit: str


@dataclasses.dataclass(frozen=True)
class Run:
    folder: Path
    corner: str
    vdd: float
    temp: float
    extracted: tuple
    schematic: tuple
    seed: int


def commit():
    """Short commit, and whether the tracked files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], check=True,
                              capture_output=True, text=True).stdout.strip()
        # The pictures are left out, since every make plots rewrites them.
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no",
                                  "--", ".", ":(exclude)doc/img"],
                                 check=True, capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise PlotError(f"git cannot name the commit ({error})") from None
    return head + " with uncommitted changes" * bool(changed)


def write_stamp(folder):
    date = datetime.datetime.now(datetime.timezone.utc).date().isoformat()
    path = Path(folder) / "run.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"date = {date}\ncommit = {commit()}\n", encoding="utf-8")
    return path


def _read(path):
    try:
        return path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{path} cannot be read ({error})") from None


def read_stamp(folder):
    path = Path(folder) / "run.txt"
    text = _read(path)
    entries = dict(re.findall(r"(?m)^(date|commit) = (\S.*?)\s*$", text))
    if set(entries) != {"date", "commit"}:
        raise PlotError(f"{path} must give both date and commit")
    if not re.fullmatch(r"\d{4}-\d{2}-\d{2}", entries["date"]):
        raise PlotError(f"{path}: {entries['date']!r} is not a date")
    return Stamp(entries["date"], entries["commit"])


TEMP = re.compile(r"(?m)^\.temp (\S+)\s*$")
VDD = re.compile(r"(?m)^\.param vdd=(\S+)\s*$")
SEED = re.compile(r"(?m)^\.option seed=(\d+)\s*$")
CELL = re.compile(r"\* (?P<name>\w+)(?P<extracted>, extracted by \w+)?")


def _float(text, what):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise PlotError(f"{what} {text!r} is not a number")
    return value


def _one(pattern, text, what, path):
    """The value of a setting that the deck may repeat, but only unchanged."""
    found = set(pattern.findall(text))
    if len(found) != 1:
        raise PlotError(f"{path} sets {what} to {len(found)} values, expected one")
    return found.pop()


def describe_run(folder, corner):
    """Supply, temperature, seed and netlists of one run folder of signoff sim.

    A deck bench leaves its deck as run.sp; a command bench such as the model
    leaves the corner's settings as header.spice.
    """
    folder = Path(folder)
    deck_path = folder / "run.sp"
    if not deck_path.exists():
        deck_path = folder / "header.spice"
    try:
        deck = deck_path.read_text(encoding="utf-8")
        cells = (folder / "cells.spice").read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"run {folder} cannot be read ({error})") from None
    vdd = _float(_one(VDD, deck, "vdd", deck_path), f"{deck_path}: vdd")
    temp = _float(_one(TEMP, deck, ".temp", deck_path), f"{deck_path}: .temp")
    seed = int(_one(SEED, deck, "the seed", deck_path))

    # signoff names each cell in the comment line above its .subckt
    extracted, schematic = [], []
    lines = cells.splitlines()
    for above, line in zip([""] + lines, lines):
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt":
            continue
        label = CELL.fullmatch(above.strip())
        if not label or label["name"] != words[1]:
            raise PlotError(f"{folder / 'cells.spice'} does not say where {words[1]} came from")
        (extracted if label["extracted"] else schematic).append(words[1])
    if CORE not in extracted + schematic:
        raise PlotError(f"{folder / 'cells.spice'} holds no {CORE}")

    return Run(folder, corner, vdd, temp, tuple(extracted), tuple(schematic), seed)


def run_folder(runs, bench, corner, temp=None):
    name = corner if temp is None else f"{corner}_temp_{temp:g}"
    return Path(runs) / bench / "spec" / bench / name


def _joined(words):
    words = list(words)
    return ", ".join(words[:-1]) + " and " * (len(words) > 1) + words[-1]


def netlists(run):
    parts = []
    if run.extracted:
        parts.append(f"{_joined(run.extracted)} extracted")
    if run.schematic:
        parts.append(f"{_joined(run.schematic)} from schematic")
    return ", ".join(parts)


def caption(stamp, runs, extra=""):
    """The run behind a figure, printed under it."""
    places = _joined(f"{run.corner} ({run.vdd:g} V, {run.temp:g} °C)" for run in runs)
    kinds = sorted({netlists(run) for run in runs})
    text = (f"Generated by {GENERATOR}. Run on {stamp.date}, commit {stamp.commit}, "
            f"{places}, {'; '.join(kinds)}.")
    return text + (f" {extra}" if extra else "")


# Readers

def read_ac(folder):
    data = _table(folder, "ac.txt", 3)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def read_noise(folder):
    data = _table(folder, "noise.txt", 2)
    if np.any(data[:, 1] <= 0):
        raise PlotError(f"{folder / 'noise.txt'} holds a noise density that is not positive")
    return data[:, 0], data[:, 1]


def read_leakage_step(folder):
    try:
        time, vdiff, _ = post.read_channel(str(folder), "leakage_step.txt")
    except MeasureError as error:
        raise PlotError(str(error)) from None
    return time, vdiff


def _table(folder, name, columns):
    try:
        return read_table(str(folder), name, columns)
    except MeasureError as error:
        raise PlotError(str(error)) from None


def period_means(time, values, frequency):
    """Mean over each whole period from the start of the record, and its mid time."""
    time = measure.check_scale(time, values)
    values = np.asarray(values, dtype=float)
    period = 1.0 / frequency
    count = int(np.floor((time[-1] - time[0]) / period + 1e-6))
    if count < 1:
        raise PlotError(f"the record is shorter than one period of {frequency:g} Hz")
    begins = time[0] + period * np.arange(count)
    means = [measure.window_mean(time, values, begin, begin + period, frequency)
             for begin in begins]
    return begins + period / 2, np.array(means)


VOS = re.compile(r"(?m)^vos_mv = (\S+)\s*$")


def read_offset(folder):
    """The one vos_mv that a sample of offset_mc printed, in mV."""
    path = Path(folder) / "run.log"
    try:
        text = path.read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise PlotError(f"{path} cannot be read ({error})") from None
    found = VOS.findall(text)
    if len(found) != 1:
        raise PlotError(f"{path} holds {len(found)} vos_mv lines, expected one")
    return _float(found[0], f"{path}: vos_mv")


def sample_folders(runs, bench, corner):
    """Each Monte Carlo sample's run folder, in sample order."""
    base = Path(runs) / bench / "spec" / bench
    pattern = re.compile(re.escape(corner) + r"_sample_(\d+)")
    found = []
    if base.is_dir():
        found = [(int(match[1]), path) for path in base.iterdir()
                 if (match := pattern.fullmatch(path.name))]
    if not found:
        raise PlotError(f"{base} holds no sample of {corner}")
    return [path for _, path in sorted(found)]


RUN_LINE = re.compile(r"(?m)^(Run on .*?\.)(?:\s|$)")


def _run_sentence(text, path):
    found = RUN_LINE.search(text)
    if not found:
        raise PlotError(f"{path} names no run (a line that begins with 'Run on')")
    return found[1]


def _hd3_rows(path):
    """Header and body of the markdown table of an HD3 sweep, and the file's text."""
    text = _read(path)
    rows = [[cell.strip() for cell in line.strip().strip("|").split("|")]
            for line in text.splitlines() if line.strip().startswith("|")]
    if len(rows) < 4:
        raise PlotError(f"{path} holds no table of at least two rows")
    header, rule, body = rows[0], rows[1], rows[2:]
    if not all(re.fullmatch(r":?-+:?", cell) for cell in rule):
        raise PlotError(f"{path}: the table's second line is not a rule")
    for number, row in enumerate(body, 1):
        if len(row) != len(header):
            raise PlotError(f"{path} table row {number} has {len(row)} cells, "
                            f"expected {len(header)}")
    return header, body, text


def hd3_ranges(path):
    """The ranges of an HD3 table in their order, or [None] for a table of one range."""
    header, body, _ = _hd3_rows(Path(path))
    if "Range" not in header:
        return [None]
    column = header.index("Range")
    return list(dict.fromkeys(row[column] for row in body))


def read_hd3_table(path, range_name=None):
    """Amplitude in Vpp and HD3 in dBc from a markdown table, and its run.

    A table with a Range column is read for one range, named by range_name.
    """
    path = Path(path)
    header, body, text = _hd3_rows(path)

    if ("Range" in header) != (range_name is not None):
        raise PlotError(f"{path}: a range must be named exactly where the table has a Range column")
    if range_name is not None:
        column = header.index("Range")
        body = [row for row in body if row[column] == range_name]
        if len(body) < 2:
            raise PlotError(f"{path} holds fewer than two rows of the {range_name} range")

    # The sweep's table gives the swing it set and the swing it measured;
    # the measured one is plotted.
    amplitude = [k for k, name in enumerate(header) if "vpp" in name.lower()]
    if len(amplitude) > 1:
        amplitude = [k for k in amplitude if "measured" in header[k].lower()]
    hd3 = [k for k, name in enumerate(header) if "hd3" in name.lower() and "dbc" in name.lower()]
    if len(amplitude) != 1 or len(hd3) != 1:
        raise PlotError(f"{path} needs one amplitude column in Vpp (the measured one, where "
                        f"there are two) and one HD3 column in dBc, not {header}")

    values = np.array([[_float(row[column], f"{path} table row {number}:")
                        for column in (amplitude[0], hd3[0])]
                       for number, row in enumerate(body, 1)])
    if not np.all(np.diff(values[:, 0]) > 0):
        raise PlotError(f"{path}: the amplitudes do not rise from row to row")
    return values[:, 0], values[:, 1], _run_sentence(text, path)


def read_range_profile(path):
    """Bin and level in dBV, as the model bench writes them under a '#' header."""
    path = Path(path)
    text = _read(path)
    lines = [line.lstrip("#").split() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != ["bin", "level_dbv"]:
        raise PlotError(f"{path} does not begin with the header 'bin level_dbv'")
    if any(line.lstrip().startswith("#") for line in text.splitlines()[1:]):
        raise PlotError(f"{path} has a comment after its header")
    data = np.array([[_float(word, f"{path} row {number}:") for word in row]
                     for number, row in enumerate(lines[1:], 1) if len(row) == 2])
    if len(data) != len(lines) - 1 or len(data) < 2:
        raise PlotError(f"{path} needs at least two rows of exactly two numbers")
    if not np.all(data[:, 0] == np.round(data[:, 0])) or not np.all(np.diff(data[:, 0]) > 0):
        raise PlotError(f"{path}: the bins are not rising whole numbers")
    return data[:, 0], data[:, 1]


# Drawing

def _figure():
    figure = Figure(figsize=SIZE_IN, dpi=DPI)
    FigureCanvasAgg(figure)
    axes = figure.add_axes((0.12, 0.27, 0.84, 0.63))
    axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    return figure, axes


def _save(figure, text, path):
    figure.text(0.015, 0.015, text, fontsize=6.5, wrap=True, va="bottom", ha="left")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    return path


def plot_transimpedance(curves, text, path):
    """curves: (run, frequency, complex transimpedance) for each corner."""
    figure, axes = _figure()
    for run, frequency, z in curves:
        axes.semilogx(frequency, np.abs(z) / 1e3, label=f"{run.corner}, {run.temp:g} °C")
    axes.set_title("Differential transimpedance")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("|Z| (kΩ)")
    axes.legend(fontsize=8)
    return _save(figure, text, path)


def plot_noise(curves, text, path):
    """curves: (run, frequency, input noise density in A/rtHz) for each corner."""
    figure, axes = _figure()
    for run, frequency, density in curves:
        axes.semilogx(frequency, density * 1e12, label=f"{run.corner}, {run.temp:g} °C")
    axes.set_title("Input-referred current noise density")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Noise (pA/√Hz)")
    axes.set_ylim(bottom=0)
    axes.legend(fontsize=8)
    return _save(figure, text, path)


def plot_leakage_step(time, mean, text, path):
    figure, axes = _figure()
    axes.plot(time * 1e6, mean * 1e3)
    axes.axvline(LEAKAGE_STEP_S * 1e6, color="grey", linestyle="--", linewidth=0.8)
    axes.set_title("Servo response to a 50 µA leakage step at 5 µs")
    axes.set_xlabel("Time (µs)")
    axes.set_ylabel("Output, mean over each tone period (mV)")
    return _save(figure, text, path)


def plot_offset_histogram(offsets, text, path):
    offsets = np.asarray(offsets, dtype=float)
    mean, sigma = np.mean(offsets), np.std(offsets, ddof=1)
    figure, axes = _figure()
    axes.hist(offsets, bins=20, edgecolor="black", linewidth=0.5)
    for edge in (mean - 3 * sigma, mean + 3 * sigma):
        axes.axvline(edge, color="grey", linestyle="--", linewidth=0.8)
    axes.set_title(f"Output offset, {offsets.size} samples: mean {mean:.2f} mV, "
                   f"sigma {sigma:.2f} mV", fontsize=10)
    axes.set_xlabel("Differential output offset (mV), dashed at mean ± 3 sigma")
    axes.set_ylabel("Samples")
    return _save(figure, text, path)


def plot_hd3_amplitude(table_path, path):
    """HD3 against output amplitude, from a markdown table with amplitude in Vpp and HD3 in dBc."""
    figure, axes = _figure()
    ranges = hd3_ranges(table_path)
    for range_name in ranges:
        amplitude, hd3, run = read_hd3_table(table_path, range_name)
        axes.plot(amplitude, hd3, marker="o", label=f"{range_name} range" if range_name else None)
    if ranges != [None]:
        axes.legend()
    axes.set_title("Third harmonic at 1 MHz against output amplitude")
    axes.set_xlabel("Differential output amplitude (Vpp)")
    axes.set_ylabel("HD3 (dBc)")
    return _save(figure, f"Generated by {GENERATOR} from {Path(table_path).name}. {run}", path)


def plot_range_profile(profile_path, text, path):
    """Range profile of one chirp, from a table of bin and level in dBV."""
    bins, level = read_range_profile(profile_path)
    figure, axes = _figure()
    axes.set_position((0.12, 0.27, 0.50, 0.63))
    axes.plot(bins, level, linewidth=0.6)
    axes.set_title("One chirp through the channel model")
    axes.set_xlabel("Range bin")
    axes.set_ylabel("Level (dBV)")

    # the two targets one cell apart, bins 666 and 667
    close = figure.add_axes((0.69, 0.27, 0.28, 0.63))
    close.grid(True, linewidth=0.4, alpha=0.5)
    near = (bins >= 640) & (bins <= 693)
    close.plot(bins[near], level[near], marker=".", markersize=3, linewidth=0.6)
    close.set_title("Car 666, bicycle 667")
    close.set_xlabel("Range bin")
    return _save(figure, text, path)


# Datasheet set

def draw(runs, out, hd3_table=None, range_profile=None):
    """Every plot of the runs, and of each input that is named; anything
    missing fails."""
    runs, out = Path(runs), Path(out)
    stamp = read_stamp(runs)
    written = []

    curves = []
    for corner in AC_CORNERS:
        run = describe_run(run_folder(runs, "ac", corner), corner)
        curves.append((run, *read_ac(run.folder)))
    written.append(plot_transimpedance(
        curves, caption(stamp, [curve[0] for curve in curves]), out / "transimpedance.png"))

    curves = []
    for corner in AC_CORNERS:
        run = describe_run(run_folder(runs, "noise", corner, NOISE_TEMP), corner)
        curves.append((run, *read_noise(run.folder)))
    written.append(plot_noise(
        curves, caption(stamp, [curve[0] for curve in curves], "Mixer noise excluded."),
        out / "input_noise.png"))

    run = describe_run(run_folder(runs, "leakage_step", "tt"), "tt")
    time, vdiff = read_leakage_step(run.folder)
    middle, mean = period_means(time, vdiff, CHANNEL_TONE_HZ)
    written.append(plot_leakage_step(
        middle, mean, caption(stamp, [run], "2 MHz, 100 µA beat tone averaged out."),
        out / "leakage_step.png"))

    folders = sample_folders(runs, "offset_mc", OFFSET_CORNER)
    samples = [describe_run(folder, OFFSET_CORNER) for folder in folders]
    offsets = [read_offset(folder) for folder in folders]
    seeds = [sample.seed for sample in samples]
    if len(set(seeds)) != len(seeds):
        raise PlotError(f"the samples of offset_mc do not each have their own seed: {seeds}")
    extra = f"Mismatch seeds {min(seeds)} to {max(seeds)}, 50 µA of leakage."
    written.append(plot_offset_histogram(offsets, caption(stamp, samples[:1], extra),
                                         out / "offset_histogram.png"))

    if hd3_table:
        written.append(plot_hd3_amplitude(hd3_table, out / "hd3_amplitude.png"))

    # The profile sits in the model bench's run folder, which names its run.
    if range_profile:
        if not Path(range_profile).is_file():
            raise PlotError(f"{range_profile} does not exist")
        folder = Path(range_profile).parent
        run = describe_run(folder, folder.name)
        written.append(plot_range_profile(
            range_profile, caption(stamp, [run], "Channel model fitted from this run's blocks."),
            out / "range_profile.png"))
    return written


# Command line

def build_parser():
    parser = argparse.ArgumentParser(prog="argbeat.plots", description="Draw the datasheet plots.")
    kinds = parser.add_subparsers(dest="kind", required=True)
    stamp = kinds.add_parser("stamp", help="record the date and commit of the runs to come")
    stamp.add_argument("runs", help="folder of the runs")
    plots = kinds.add_parser("draw", help="draw every plot from the runs")
    plots.add_argument("--runs", required=True, help="folder of the runs")
    plots.add_argument("--out", required=True, help="folder for the PNG files")
    plots.add_argument("--hd3-table", help="markdown table of HD3 against amplitude")
    plots.add_argument("--range-profile", help="range_profile.txt in a run folder of the model bench")
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        if args.kind == "stamp":
            print(write_stamp(args.runs))
            return 0
        written = draw(args.runs, args.out, args.hd3_table, args.range_profile)
    except (PlotError, MeasureError) as error:
        print(f"argbeat.plots {args.kind}: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
