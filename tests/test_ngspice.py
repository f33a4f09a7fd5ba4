import math
import os

import pytest

from dawnreadout.ngspice import Session, SpiceError

RC_DECK = """rc step
v1 a 0 pulse(0 1 1u 1n 1n 1 2)
r1 a b 1k
c1 b 0 1n
.end"""


@pytest.fixture(scope="module")
def spice(tmp_path_factory):
    # libngspice allows one session in a process, so the tests share it
    return Session(os.path.join(tmp_path_factory.mktemp("spice"), "ngspice.log"))


def test_rc_step_known_answer(spice):
    spice.load(RC_DECK)
    spice.command("tran 10n 5u")
    assert spice.value_at("v(b)", 2e-6) == pytest.approx(1 - math.exp(-1), rel=2e-3)
    assert spice.value_at("v(b)", 0.5e-6) == pytest.approx(0.0, abs=1e-9)


def test_alter_between_runs(spice):
    spice.load(RC_DECK)
    spice.command("alter r1 = 2k")
    spice.command("tran 10n 5u")
    assert spice.value_at("v(b)", 3e-6) == pytest.approx(1 - math.exp(-1), rel=2e-3)


def test_failed_command_raises(spice):
    spice.load(RC_DECK)
    with pytest.raises(SpiceError):
        spice.command("tran 10n")


def test_missing_vector_raises(spice):
    spice.load(RC_DECK)
    spice.command("tran 10n 5u")
    with pytest.raises(SpiceError):
        spice.vector("v(nowhere)")


def test_time_outside_run_raises(spice):
    spice.load(RC_DECK)
    spice.command("tran 10n 5u")
    with pytest.raises(SpiceError):
        spice.value_at("v(b)", 6e-6)


def test_garbled_deck_raises(spice):
    with pytest.raises(SpiceError):
        spice.load("garbled\nr1 a\n.end")


def test_second_session_refused(tmp_path, spice):
    with pytest.raises(SpiceError):
        Session(str(tmp_path / "second.log"))
