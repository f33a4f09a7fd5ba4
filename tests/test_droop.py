import os
import re
import subprocess

import pytest

DECK = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "droop.sp")

# An ideal cell: the switch opens on the rise of sample_b, so the fall of
# sample then puts exactly 2 fF x vdd onto the hold node, and a fixed current
# charges it through the line.
STAND_IN = """
.subckt sample_hold vdd vss ib_sh vc out sample sample_b
rdiode vdd ib_sh 2.5meg
ifollower vdd vss {follower}
sswitch vc hold vdd sample_b ideal
.model ideal sw vt=1.65 vh=0.1 ron=1k roff=1e18
chold hold vss 2p
cinjection sample hold 2f
ileak vss hold {leak}
bout out vss v=v(hold)+0.62
.ends
"""

def run(tmp_path, leak="4p", follower="1.44u", drop=None):
    with open(DECK) as handle:
        title, body = handle.read().split("\n", 1)
    cell = STAND_IN.replace("{leak}", leak).replace("{follower}", follower)
    if drop:
        cell = "\n".join(line for line in cell.split("\n") if not line.startswith(drop))
    deck = tmp_path / "droop.sp"
    deck.write_text(title + "\n.param vdd=3.3\n" + cell + body)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"^(\w+_mv) = (\S+)$", result.stdout, re.M))
    return result, {name: float(value) for name, value in figures.items()}


def test_known_step_and_droop(tmp_path):
    result, figures = run(tmp_path)
    assert result.returncode == 0
    assert figures["hold_step_mv"] == pytest.approx(-1000 * 3.3 * 2e-15 / 2.002e-12, rel=0.01)
    assert figures["droop_signed_mv"] == pytest.approx(1000 * 4e-12 * 259e-6 / 2.002e-12, rel=0.01)
    assert figures["droop_mv"] == pytest.approx(figures["droop_signed_mv"], rel=1e-4)


def test_falling_output_keeps_its_sign_and_magnitude(tmp_path):
    _, figures = run(tmp_path, leak="-8p")
    assert figures["droop_signed_mv"] == pytest.approx(-1000 * 8e-12 * 259e-6 / 2.002e-12, rel=0.01)
    assert figures["droop_mv"] == pytest.approx(-figures["droop_signed_mv"], rel=1e-4)


def test_start_without_follower_current_gives_no_figure(tmp_path):
    result, figures = run(tmp_path, follower="0")
    assert result.returncode != 0
    assert "start refused" in result.stdout
    assert figures == {}


def test_undriven_output_gives_no_figure(tmp_path):
    result, figures = run(tmp_path, drop="bout")
    assert result.returncode != 0
    assert figures == {}
