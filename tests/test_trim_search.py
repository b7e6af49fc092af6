"""The 27 C trim search moves off code 8 where the resistors move (design review R1)."""

import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


CORNERS = ["ss_cold", "tt", "ff_hot"]


@pytest.fixture(scope="module")
def ac_runs():
    """One signoff sim of the ac bench at the three corners, its runs side by side."""
    subprocess.run(["signoff", "sim", "signoff/tia.toml", "ac", "--corner", ",".join(CORNERS),
                    "-j", "8"],
                   cwd=ROOT, check=True, capture_output=True, text=True, timeout=600)
    return ROOT / "build/signoff/tia.sim.ac/spec/ac"


def trim_code(runs, corner):
    """Code that the ac bench's search settles on at a corner, from the deck's own log."""
    log = runs / corner / "run.log"
    codes = re.findall(r"(?m)^trim_code = (\d+)\s*$", log.read_text())
    assert len(codes) == 1, f"{log}: expected one trim_code line, found {codes}"
    return int(codes[0])


@pytest.mark.parametrize("corner, low, high", [("ss_cold", 9, 14), ("tt", 7, 9), ("ff_hot", 1, 7)])
def test_search_follows_the_resistor_corner(ac_runs, corner, low, high):
    # High resistors need more parallel branches, low ones fewer, and neither
    # end may pin the search at the edge of the trim range.
    assert low <= trim_code(ac_runs, corner) <= high
