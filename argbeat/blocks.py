"""Block simulations that the channel model takes its parameters from."""

import os
import re
import subprocess

from argbeat.measure import MeasureError

DECKS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                     "benches", "model")

# The same start-up lines as signoff's own runs: one thread, and a failed
# operating point falls back to a 1 ms transient, long enough for the servo.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
optran 1 1 1 1u 1m 0
"""

# What each deck must leave behind
OUTPUTS = {
    "core": ["core_ac.txt", "core_noise.txt", "core_tran.txt"],
    "servo": ["servo_dc.txt", "servo_ac.txt", "servo_admittance.txt", "servo_noise.txt"],
    "channel": ["channel_noise.txt"],
}

INCLUDE = re.compile(r"^(\s*\.include\s+)(\S+)\s*$", re.IGNORECASE)

# ngspice reports these and still exits with 0
FAILURES = re.compile(r"^\s*(error\b|.*\berror:|.*timestep too small|.*simulation\(s\) aborted"
                      r"|.*no such vector|.*singular matrix)", re.IGNORECASE | re.MULTILINE)


class SimulationError(MeasureError):
    """A block simulation did not run to its end."""


def environment(env=None):
    env = os.environ if env is None else env
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"]
    missing = [name for name in names if not env.get(name)]
    if missing:
        raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(env[name]):
            raise SimulationError(f"{name} names {env[name]}, which does not exist")
    try:
        temp = float(env["SIGNOFF_TEMP"])
    except ValueError:
        raise SimulationError(f"SIGNOFF_TEMP is {env['SIGNOFF_TEMP']!r}") from None
    return env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], temp


def deck_text(name, header, netlist):
    """The deck with signoff's header and cells, its own includes made absolute."""
    path = os.path.join(DECKS, name + ".sp")
    with open(path, encoding="ascii") as stream:
        lines = stream.read().splitlines()
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match and not os.path.isabs(match.group(2)):
            line = match.group(1) + os.path.normpath(os.path.join(DECKS, match.group(2)))
        body.append(line)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


def simulate(name, folder, header, netlist, timeout_s=1800):
    """Run one block deck in its own folder; return that folder."""
    run = os.path.join(folder, name)
    os.makedirs(run, exist_ok=True)
    for output in OUTPUTS[name]:
        if os.path.exists(os.path.join(run, output)):
            os.remove(os.path.join(run, output))
    with open(os.path.join(run, ".spiceinit"), "w", encoding="ascii") as stream:
        stream.write(SPICEINIT)
    with open(os.path.join(run, name + ".sp"), "w", encoding="ascii") as stream:
        stream.write(deck_text(name, header, netlist))

    log = os.path.join(run, name + ".log")
    with open(log, "w", encoding="ascii") as stream:
        try:
            result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=run, stdout=stream,
                                    stderr=subprocess.STDOUT, timeout=timeout_s, check=False)
        except FileNotFoundError:
            raise SimulationError("ngspice is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{name} deck ran past {timeout_s} s") from None

    with open(log, encoding="ascii", errors="replace") as stream:
        text = stream.read()
    if result.returncode != 0:
        raise SimulationError(f"{name} deck: ngspice exited with {result.returncode}, see {log}")
    failure = FAILURES.search(text)
    if failure:
        raise SimulationError(f"{name} deck: {failure.group(0).strip()} (in {log})")
    for output in OUTPUTS[name]:
        if not os.path.isfile(os.path.join(run, output)):
            raise SimulationError(f"{name} deck wrote no {output}, see {log}")
    return run


def echoed(run, name, figure):
    """A figure that a deck printed as 'figure = value'."""
    path = os.path.join(run, name + ".log")
    with open(path, encoding="ascii", errors="replace") as stream:
        found = re.findall(rf"^{re.escape(figure)}\s*=\s*(\S+)\s*$", stream.read(), re.MULTILINE)
    if len(found) != 1:
        raise SimulationError(f"{path} prints {figure} {len(found)} times, expected once")
    try:
        return float(found[0])
    except ValueError:
        raise SimulationError(f"{path}: {figure} = {found[0]} is not a number") from None
