import os

import pytest

from dawnreadout import sequencer
from dawnreadout.sequencer import SequencerError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_known_answer():
    result = sequencer.figures(sequencer.parse(case("sequencer_failing.log")))
    assert result["failures"] == 9
    assert result["unknown_outputs"] == 3
    assert result["lines"] == 150


def test_unfinished_run_fails():
    with pytest.raises(SequencerError, match="did not run to its end"):
        sequencer.parse(case("sequencer_truncated.log"))


def test_garbled_count_fails():
    with pytest.raises(SequencerError, match="garbled"):
        sequencer.parse(case("sequencer_garbled.log"))


def test_missing_count_fails():
    text = case("sequencer_failing.log").replace("order_errors = 2\n", "")
    with pytest.raises(SequencerError, match="order_errors"):
        sequencer.parse(text)


def test_repeated_count_fails():
    text = case("sequencer_failing.log").replace("mismatches = 7\n", "mismatches = 7\nmismatches = 0\n")
    with pytest.raises(SequencerError, match="twice"):
        sequencer.parse(text)


def test_missing_long_reset_count_fails():
    text = case("sequencer_failing.log").replace("long_reset_checks = 1600\n", "")
    with pytest.raises(SequencerError, match="no count of long_reset_checks"):
        sequencer.parse(text)


def test_uncovered_long_reset_fails():
    text = case("sequencer_failing.log").replace("long_reset_checks = 1600", "long_reset_checks = 0")
    with pytest.raises(SequencerError, match="long_reset_checks"):
        sequencer.figures(sequencer.parse(text))


def test_uncovered_wrap_fails():
    with pytest.raises(SequencerError, match="blind_wraps"):
        sequencer.figures(sequencer.parse(case("sequencer_no_wrap.log")))


def test_short_run_fails():
    text = case("sequencer_failing.log").replace("lines = 150", "lines = 69")
    with pytest.raises(SequencerError, match="69 lines"):
        sequencer.figures(sequencer.parse(text))


def test_missing_source_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sequencer, "SOURCES", ("rtl/no_such_testbench.sv",))
    with pytest.raises(SequencerError, match="iverilog exited"):
        sequencer.simulate(str(tmp_path))
