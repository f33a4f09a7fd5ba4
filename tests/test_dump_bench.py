import os
import shutil
import subprocess

import pytest

from dawnreadout import figures

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "dump.sp")
NAMES = ["dump_offset_mv", "dump_offset_code0_mv", "dump_offset_code16_mv", "dump_offset_code31_mv"]

# Kit devices as bare gate capacitors, and injection_bias as ideal sources:
# dump sits at vcm + offset and leans on its load through 1 Mohm, so a net
# 1.5 nA a code gives 1.5 mV a code.
STAND_IN = """
.param vdd={vdd} vcm=1.0 ib_inj=0.5u
.subckt sg13_hv_nmos d g s b w=1u l=1u ng=1 m=1
cgate g s 1p
.ends
.subckt sg13_hv_pmos d g s b w=1u l=1u ng=1 m=1
cgate g s 1p
.ends
.subckt injection_bias vdd vss ib_inj vcm vgar vga na vgbr vgb nb dump
rinj vdd ib_inj {pin}
vspr vdd spr 0.5
vtail tail vcm 0.7
vna na vss {column}
vgar vgar na 0.7
rga vgar vga 1k
vnb vdd nb 0.8
vgbr nb vgbr 0.7
rgb vgbr vgb 1k
voffset middle vcm {offset}
rdump dump middle 1meg
.ends
"""


def run(tmp_path, offset=0.0, column=0.8, vdd=3.3, pin="2.6meg"):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    with open(DECK) as handle:
        title, body = handle.read().split("\n", 1)
    deck = tmp_path / "dump.sp"
    deck.write_text(title + "\n" + STAND_IN.format(vdd=vdd, pin=pin, column=column, offset=offset) + body)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def test_known_offset_and_load(tmp_path):
    status, log = run(tmp_path, offset=2e-3)
    assert status == 0, log
    found = figures.read(log, NAMES)
    assert found["dump_offset_code0_mv"] == pytest.approx(26.0, abs=0.01)
    assert found["dump_offset_code16_mv"] == pytest.approx(2.0, abs=0.01)
    assert found["dump_offset_code31_mv"] == pytest.approx(-20.5, abs=0.01)
    assert found["dump_offset_mv"] == pytest.approx(26.0, abs=0.01)


def test_worst_taken_from_either_end(tmp_path):
    status, log = run(tmp_path, offset=-5e-3)
    assert status == 0, log
    found = figures.read(log, NAMES)
    assert found["dump_offset_code0_mv"] == pytest.approx(19.0, abs=0.01)
    assert found["dump_offset_code31_mv"] == pytest.approx(-27.5, abs=0.01)
    assert found["dump_offset_mv"] == pytest.approx(27.5, abs=0.01)


@pytest.mark.parametrize("fault", [{"column": 0.0}, {"vdd": 1.0}, {"pin": "20meg"}])
def test_bad_start_prints_no_figure(tmp_path, fault):
    status, log = run(tmp_path, offset=2e-3, **fault)
    assert status != 0
    assert "start refused" in log
    with pytest.raises(figures.FigureError):
        figures.read(log, NAMES)
