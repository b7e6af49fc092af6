"""Tables of the longer sweeps, from the points that signoff sim printed."""

import argparse
import dataclasses
import datetime
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

TARGET_KOHM = 2.0
CODES = range(16)
CORE = "tia_core"
# the deck parameter of the range, and each range's name in the tables
RANGE = "short_range"
RANGE_NAMES = {0: "long", 1: "short"}


class SweepError(ValueError):
    """The log of a sweep cannot give its table."""


@dataclasses.dataclass(frozen=True)
class Point:
    corner: str
    value: float | None = None
    range: int = 0
    figures: dict = dataclasses.field(default_factory=dict)
    failure: str = ""


@dataclasses.dataclass(frozen=True)
class Run:
    points: list
    schematic: list


# Log of signoff sim

POINT = re.compile(r"(?P<bench>\w[\w-]*) (?P<corner>\w+)(?P<changes>(?: \w+=[^\s:]+)*): (?P<summary>.*)")
FIGURE = re.compile(r"(\w+)=(\S+)")
FOOTER = re.compile(r"Not a sign-off\. (?:Schematic of (?P<cells>.+?)|Configured netlists); runs in \S+")


def _number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def _figures(summary):
    """Figures of a summary of name=value pairs, or None where it is a failure."""
    items = summary.split(", ")
    pairs = [FIGURE.fullmatch(item) for item in items]
    if not all(pairs):
        return None
    return {pair[1]: pair[2] for pair in pairs}


def _range(changes, name):
    """The range a point ran in: 0 unless it sets short_range to 0 or 1."""
    if RANGE not in changes:
        return 0
    number = _number(changes.pop(RANGE))
    if number not in RANGE_NAMES:
        raise SweepError(f"point {name!r} sets {RANGE} to neither 0 nor 1")
    return int(number)


def _point(match, parameter, needed):
    changes = dict(FIGURE.findall(match["changes"]))
    name = match[0].split(':')[0]
    range_ = _range(changes, name)
    if parameter is None:
        value = None
        if changes:
            raise SweepError(f"point {name!r} sets {', '.join(changes)}, "
                             f"which this sweep does not vary")
    else:
        if set(changes) != {parameter}:
            raise SweepError(f"point {name!r} does not set {parameter} alone")
        value = _number(changes[parameter])
        if value is None:
            raise SweepError(f"{parameter}={changes[parameter]} is not a number")

    printed = _figures(match["summary"])
    if printed is None:
        return Point(match["corner"], value, range_, failure=match["summary"].strip() or "no reason printed")
    figures, missing = {}, []
    for name in needed:
        number = _number(printed.get(name, ""))
        if number is None:
            missing.append(f"{name}={printed[name]}" if name in printed else f"no {name}")
        figures[name] = number
    if missing:
        return Point(match["corner"], value, range_, failure="no single value: " + ", ".join(missing))
    return Point(match["corner"], value, range_, figures)


def parse_log(text, bench, parameter, needed, corners, values=(None,), ranges=(0,)):
    """Every expected point of one signoff sim run, in the order asked for:
    by corner, then range, then value."""
    footer = [FOOTER.fullmatch(line) for line in text.splitlines() if line.startswith("Not a sign-off.")]
    if len(footer) != 1 or footer[0] is None:
        raise SweepError("the log has no closing 'Not a sign-off.' line, so the run did not finish")
    listed = footer[0]["cells"]
    schematic = listed.split(", ") if listed else []
    if any(" more" in cell for cell in schematic):
        raise SweepError(f"the schematic cells are cut short: {listed}")

    found = {}
    for line in text.splitlines():
        if not line.startswith(bench + " "):
            continue
        match = POINT.fullmatch(line)
        if match is None or match["bench"] != bench:
            raise SweepError(f"cannot read the line {line!r}")
        point = _point(match, parameter, needed)
        key = (point.corner, point.range, point.value)
        if key in found:
            raise SweepError(f"the point {line.split(':')[0]} is printed twice")
        found[key] = point

    wanted = [(corner, range_, value) for corner in corners for range_ in ranges for value in values]
    if missing := [key for key in wanted if key not in found]:
        corner, range_, value = missing[0]
        where = corner + f" {RANGE}={range_}" * bool(range_)
        where += "" if parameter is None else f" {parameter}={value:g}"
        raise SweepError(f"no line for {bench} {where} ({len(missing)} of {len(wanted)} points missing)")
    if extra := [key for key in found if key not in wanted]:
        raise SweepError(f"the log holds points that were not asked for: {extra}")
    points = [found[key] for key in wanted]
    if all(point.failure for point in points):
        raise SweepError(f"no point of {bench} simulated; the first failed with: {points[0].failure}")
    return Run(points, schematic)


def read_log(path, *args):
    try:
        text = Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise SweepError(f"{path} does not exist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SweepError(f"{path} cannot be read ({error})") from None
    return parse_log(text, *args)


def nearest_code(figures, target=TARGET_KOHM):
    """Code whose transimpedance is nearest the target; the lower code on a tie."""
    return min(CODES, key=lambda code: (abs(figures[f"z_code{code}_kohm"] - target), code))


# Where and how the run was made

def corners_of(config):
    """Corners of a configuration and the files it includes, by name."""
    found, todo = {}, [Path(config)]
    while todo:
        path = todo.pop()
        try:
            settings = tomllib.loads(path.read_text(encoding="utf-8"))
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise SweepError(f"{path} cannot be read ({error})") from None
        included = settings.get("include", [])
        todo += [Path(name) for name in ([included] if isinstance(included, str) else included)]
        for corner in settings.get("corner", []):
            found[corner["name"]] = corner
    return found


def commit():
    """Short commit, and whether anything that the runs read differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], check=True,
                              capture_output=True, text=True).stdout.strip()
        # The tables are left out, since each sweep rewrites its own.
        changed = subprocess.run(["git", "status", "--porcelain", "--", ".", ":(exclude)doc/sweeps"],
                                 check=True, capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise SweepError(f"git cannot name the commit ({error})") from None
    return head + " with uncommitted changes" * bool(changed)


def describe_corner(corner):
    return f"{corner['name']} ({corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} °C)"


def _joined(words):
    return ", ".join(words[:-1]) + " and " * (len(words) > 1) + words[-1]


def provenance(run, corners, commit_text, date, seconds, jobs):
    if CORE in run.schematic:
        netlists = f"{CORE} from its schematic"
    else:
        netlists = f"{CORE} extracted from its layout"
    if others := [cell for cell in run.schematic if cell != CORE]:
        netlists += f", {_joined(others)} from {'its' if len(others) == 1 else 'their'} schematic" + "s" * (len(others) > 1)
    places = _joined([describe_corner(corner) for corner in corners])
    return (f"Run on {date} at commit {commit_text}, at {places}, with {netlists}. "
            f"It took {seconds / 60:.1f} min of wall time with {jobs} simulations at a time.")


# Tables

def _cell(point, name, form):
    return "failed" if point.failure else format(point.figures[name], form)


def _status(point):
    return "failed: " + point.failure.replace("|", "\\|") if point.failure else "simulated"


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(row) + " |" for row in rows]


def render_hd3(run):
    rows = [[RANGE_NAMES[point.range], f"{point.value:.1f}", _cell(point, "out_vpp", ".3f"),
             _cell(point, "hd3_dbc", ".1f"), _status(point)]
            for point in run.points]
    return _table(["Range", "Swing set, Vpp", "Swing measured, Vpp", "HD3, dBc", "Status"], rows)


def render_leak(run):
    rows = [[RANGE_NAMES[point.range], f"{point.value:g}", _cell(point, "residual_mv", "#.3g"),
             _cell(point, "servo_vint_end", ".3f"), _cell(point, "z_kohm", ".3f"),
             _cell(point, "error_pct", "#.3g"), _status(point)]
            for point in run.points]
    return _table(["Range", "Leakage, µA", "Residual, mV", "Integrator at the end, V", "Transimpedance, kΩ",
                   "Channel error, %", "Status"], rows)


def render_codes(run, corners):
    lines = _table(["Corner", "Process", "Supply, V", "Temperature, °C", "Status"],
                   [[point.corner, corners[point.corner]["process"], f"{corners[point.corner]['vdd']:g}",
                     f"{corners[point.corner]['temp']:g}", _status(point)] for point in run.points])
    rows = [[str(code)] + [_cell(point, f"z_code{code}_kohm", ".3f") for point in run.points] for code in CODES]
    rows.append([f"nearest {TARGET_KOHM:.1f} kΩ"]
                + ["" if point.failure else str(nearest_code(point.figures)) for point in run.points])
    return lines + [""] + _table(["Code"] + [f"{point.corner}, kΩ" for point in run.points], rows)


@dataclasses.dataclass(frozen=True)
class Sweep:
    title: str
    bench: str
    parameter: str
    needed: tuple
    about: str


SWEEPS = {
    "hd3": Sweep(
        "HD3 against output swing", "hd3", "swing_vpp", ("hd3_dbc", "out_vpp"),
        "The hd3 bench scales its 1 MHz input in an ac run to each differential output swing, "
        "with 50 µA of leakage nulled by the servo, and takes the third harmonic over the last "
        "5 µs of an 8 µs transient, in the long range (2.0 kΩ) and the short range (1.0 kΩ). The "
        "specification's limit is -50 dBc at 0.8 Vpp (stretch -60 dBc)."),
    "codes": Sweep(
        "Transimpedance at each gain trim code", "codes", None,
        tuple(f"z_code{code}_kohm" for code in CODES),
        "The codes bench sets each of the 16 codes directly, without the trim search, and takes the "
        "differential transimpedance at 1 MHz at the corner's own temperature. Code 8 is nominal, and "
        "the trim search picks its code at 27 °C and holds it over temperature."),
    "leak": Sweep(
        "Leakage residual against leakage", "channel", "leakage_ua",
        ("residual_mv", "servo_vint_end", "z_kohm", "error_pct"),
        "The channel bench holds the differential leakage from its operating point on, runs the "
        "2 MHz, 100 µA beat tone, and takes the output's mean over whole tone periods from 1.5 µs to "
        "6.5 µs as the residual, in the long range (2.0 kΩ) and the short range (1.0 kΩ). The channel error is the "
        "figure of the function rows (at most 10 %), the larger of the gain error against the range's "
        "transimpedance and the residual against 100 mV."),
}


def document(kind, run, corners, header):
    sweep = SWEEPS[kind]
    body = render_codes(run, corners) if kind == "codes" else (render_hd3 if kind == "hd3" else render_leak)(run)
    lines = [f"# {sweep.title}", "",
             f"Generated by `python3 -m argbeat.sweeps {kind}` from `make sweep-{kind}`. Do not edit it by hand.", "",
             sweep.about, "", header, "", *body]
    return "\n".join(lines) + "\n"


# Command line

def _list(text, convert):
    try:
        return [convert(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list with commas") from None


def build_parser():
    parser = argparse.ArgumentParser(prog="argbeat.sweeps", description="Write the table of one sweep.")
    parser.add_argument("kind", choices=sorted(SWEEPS))
    parser.add_argument("--log", required=True, help="what signoff sim printed")
    parser.add_argument("--out", required=True, help="markdown table to write")
    parser.add_argument("--config", default="signoff/tia.toml")
    parser.add_argument("--corners", required=True, type=lambda text: _list(text, str))
    parser.add_argument("--values", type=lambda text: _list(text, float),
                        help="the swept parameter's values, in the order of the table")
    parser.add_argument("--ranges", type=lambda text: _list(text, int), default=[0],
                        help="the ranges that the log holds, 0 (long) and 1 (short)")
    parser.add_argument("--started", type=float, required=True, help="start of the runs, in s since the epoch")
    parser.add_argument("--jobs", type=int, required=True, help="simulations at a time")
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    sweep = SWEEPS[args.kind]
    try:
        if (args.values is None) != (sweep.parameter is None):
            raise SweepError(f"--values is {'not ' * (sweep.parameter is None)}taken by the {args.kind} sweep")
        if unknown := [value for value in args.ranges if value not in RANGE_NAMES]:
            raise SweepError(f"--ranges takes 0 and 1, not {unknown[0]}")
        run = read_log(args.log, sweep.bench, sweep.parameter, sweep.needed, args.corners,
                       args.values or (None,), args.ranges)
        # The log's last write is the end of the runs, so a table written again
        # from the same log keeps their date and wall time.
        finished = Path(args.log).stat().st_mtime
        if finished < args.started:
            raise SweepError(f"{args.log} is older than the start of the runs, so it is an earlier run's")
        corners = corners_of(args.config)
        if unknown := [name for name in args.corners if name not in corners]:
            raise SweepError(f"{args.config} has no corner {', '.join(unknown)}")
        date = datetime.datetime.fromtimestamp(finished, datetime.timezone.utc).date().isoformat()
        header = provenance(run, [corners[name] for name in args.corners], commit(), date,
                            finished - args.started, args.jobs)
        text = document(args.kind, run, corners, header)
    except SweepError as error:
        print(f"argbeat.sweeps {args.kind}: {error}", file=sys.stderr)
        return 1

    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text, encoding="utf-8")
    failed = sum(bool(point.failure) for point in run.points)
    print(f"{args.out}: {len(run.points)} points, {failed} failed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
