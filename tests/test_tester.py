import conftest
import pytest

from dawnreadout import tester
from dawnreadout.ngspice import SpiceError


def test_worst_keeps_sign_both_orders():
    assert tester.worst([12.0, -40.0, 30.0]) == -40.0
    assert tester.worst([-40.0, 12.0, 30.0]) == -40.0
    assert tester.worst([40.0, -12.0]) == 40.0
    assert tester.worst([-12.0, 40.0]) == 40.0


def test_worst_of_nothing_fails():
    with pytest.raises(tester.TesterError):
        tester.worst([])


def test_environment_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(tester.TesterError, match="not run by signoff"):
        tester.environment()


def test_deck_with_missing_file_fails(tmp_path):
    with pytest.raises(tester.TesterError, match="missing"):
        tester.deck(str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"))


def test_deck_orders_header_before_project_files(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt ctia\n.ends\n")
    text = tester.deck(str(header), str(cells))
    assert text.index(".temp 25") < text.index(".subckt ctia") < text.index(".subckt channel")
    assert "$ROOT" not in text


# START CHECK

def good_start():
    start = {name: 0.0 for name in tester.THERMAL_NODES}
    start.update({"v(out)": 1.9, "v(vdd)": 2.7, "v(vlogic)": 1.08,
                  tester.BIAS_DROP: 0.054, tester.HOLD_NODE: 1.05,
                  "v(row_en)": 0.0, "v(ctia_rst)": 1.08, "v(sample)": 0.0,
                  "v(xchannel.vga)": 1.6205, "v(xchannel.vgar)": 1.6205,
                  "v(xchannel.vgb)": 0.8723, "v(xchannel.vgbr)": 0.8723})
    return start


def test_good_start_is_accepted():
    assert tester.check_start(good_start(), 2.7, 1.08) == []


def test_supply_not_as_set_is_refused():
    start = good_start()
    start["v(vdd)"] = 0.0
    problems = tester.check_start(start, 2.7, 1.08)
    assert len(problems) == 1 and "v(vdd)" in problems[0]
    start = good_start()
    start["v(vlogic)"] = 1.2
    assert "v(vlogic)" in tester.check_start(start, 2.7, 1.08)[0]


def test_supply_two_millivolts_off_is_refused():
    start = good_start()
    start["v(vdd)"] = 2.702
    assert tester.check_start(start, 2.7, 1.08)


def test_bias_off_or_runaway_is_refused():
    for drop in (1e-4, 0.0, -0.054, 1.2):
        start = good_start()
        start[tester.BIAS_DROP] = drop
        problems = tester.check_start(start, 2.7, 1.08)
        assert len(problems) == 1 and "bias core" in problems[0]


def test_thermal_node_off_its_start_is_refused():
    for name in tester.THERMAL_NODES:
        for offset in (1e-3, -1e-3):
            start = good_start()
            start[name] = offset
            problems = tester.check_start(start, 2.7, 1.08)
            assert len(problems) == 1 and name in problems[0]


def test_hold_node_off_its_start_is_refused():
    start = good_start()
    start[tester.HOLD_NODE] = 0.0
    problems = tester.check_start(start, 2.7, 1.08)
    assert len(problems) == 1 and "hold node" in problems[0]


def test_every_fault_is_reported():
    start = good_start()
    start["v(vdd)"] = 0.0
    start[tester.BIAS_DROP] = 0.0
    start[tester.HOLD_NODE] = 3.0
    assert len(tester.check_start(start, 2.7, 1.08)) == 3


def test_garbled_or_missing_vector_is_refused():
    for garbled in (float("nan"), float("inf"), "1.05", None):
        start = good_start()
        start[tester.HOLD_NODE] = garbled
        problems = tester.check_start(start, 2.7, 1.08)
        assert problems and "not a number" in problems[0]
    start = good_start()
    del start[tester.BIAS_DROP]
    assert "no value" in tester.check_start(start, 2.7, 1.08)[0]


# READ PHASE AT THE START

def test_row_en_high_at_the_start_is_refused():
    start = good_start()
    start["v(row_en)"] = 1.08
    problems = tester.check_start(start, 2.7, 1.08)
    assert len(problems) == 1 and "v(row_en)" in problems[0] and "low" in problems[0]


def test_row_en_halfway_is_refused():
    start = good_start()
    start["v(row_en)"] = 0.54
    assert tester.check_start(start, 2.7, 1.08)


def test_reset_open_or_sample_high_at_the_start_is_refused():
    start = good_start()
    start["v(ctia_rst)"] = 0.0
    problems = tester.check_start(start, 2.7, 1.08)
    assert len(problems) == 1 and "v(ctia_rst)" in problems[0]
    start = good_start()
    start["v(sample)"] = 1.08
    problems = tester.check_start(start, 2.7, 1.08)
    assert len(problems) == 1 and "v(sample)" in problems[0]


def test_row_en_start_asked_for_high():
    start = good_start()
    start["v(row_en)"] = 1.08
    assert tester.check_start(start, 2.7, 1.08, controls=tester.ROW_EN_HIGH) == []
    problems = tester.check_start(good_start(), 2.7, 1.08, controls=tester.ROW_EN_HIGH)
    assert len(problems) == 1 and "v(row_en)" in problems[0] and "high" in problems[0]


def test_missing_or_garbled_control_is_refused():
    start = good_start()
    del start["v(row_en)"]
    assert "no value for v(row_en)" in tester.check_start(start, 2.7, 1.08)[0]
    start = good_start()
    start["v(row_en)"] = float("nan")
    assert "not a number" in tester.check_start(start, 2.7, 1.08)[0]


class FakeSpice(conftest.FakeSpice):

    def value_at(self, name, time):
        return {tester.MID_SCALE_READ: 1.0, tester.INTEGRATED_READ: 1.25}[time]


def fake_tester(start):
    fake = object.__new__(tester.Tester)
    fake.env = {"vlogic": 1.08}
    fake.thermal_nodes = tester.THERMAL_NODES
    fake.params = {}
    fake.reruns = []
    fake.spice = FakeSpice(start)
    return fake


def test_line_starts_in_the_read_phase():
    fake = fake_tester(good_start())
    assert fake.line(2.7, 0.0, 16, 3) == (1.0, 1.25)
    commands = fake.spice.commands
    assert "alterparam row_en_start=0" in commands
    assert commands.index("alterparam row_en_start=0") < commands.index("reset")


def test_line_from_row_en_high_is_asked_for_and_checked():
    start = good_start()
    start["v(row_en)"] = 1.08
    fake = fake_tester(start)
    fake.line(2.7, 0.0, 16, 3, read_phase=False)
    assert "alterparam row_en_start=1" in fake.spice.commands
    with pytest.raises(tester.TesterError, match="v\\(row_en\\)"):
        fake.line(2.7, 0.0, 16, 3)


def test_line_whose_row_en_starts_high_is_refused():
    start = good_start()
    start["v(row_en)"] = 1.08
    with pytest.raises(tester.TesterError, match="start refused.*v\\(row_en\\)"):
        fake_tester(start).line(2.7, 0.0, 16, 3)


def test_decks_start_row_en_low_and_raise_it_after_the_first_steps():
    for bench in ("benches/lib/tester.spice", "benches/lib/pairs.spice"):
        with open(f"{tester.ROOT}/{bench}") as handle:
            source = [line for line in handle if line.startswith("vrow_en ")]
        assert len(source) == 1
        assert source[0].split("pwl(")[1].startswith(("0 0 20n 0 25n {vlogic}",
                                                       "0 {vlogic*row_en_start} 20n {vlogic*row_en_start} 25n {vlogic}"))


# GATE FILTERS AT THE START

def test_gate_off_its_replica_is_refused_either_way():
    for gate, replica in tester.GATE_FILTERS:
        for offset in (2.3e-3, -2.3e-3, 0.3e-3):
            start = good_start()
            start[gate] = start[replica] + offset
            problems = tester.check_start(start, 2.7, 1.08)
            assert len(problems) == 1 and gate in problems[0] and "not settled" in problems[0]
        start = good_start()
        start[replica] += 2.3e-3
        assert tester.check_start(start, 2.7, 1.08)


def test_gate_within_a_tenth_of_a_millivolt_is_accepted():
    start = good_start()
    start["v(xchannel.vgb)"] += 0.1e-3
    assert tester.check_start(start, 2.7, 1.08) == []


def test_missing_gate_filter_node_is_refused():
    start = good_start()
    del start["v(xchannel.vgbr)"]
    assert "v(xchannel.vgbr)" in tester.check_start(start, 2.7, 1.08)[0]


# TRANSIENTS THAT STOP ON A STEP TOO SMALL

class StallingSpice(FakeSpice):
    """Fails the first count transients with the given message."""

    def __init__(self, start, message, count):
        super().__init__(start)
        self.message = message
        self.count = count

    def command(self, text):
        super().command(text)
        if text.startswith("tran") and self.count:
            self.count -= 1
            raise SpiceError(self.message)


def stalling_tester(message, count):
    fake = fake_tester(good_start())
    fake.spice = StallingSpice(good_start(), message, count)
    return fake


def test_step_too_small_is_rerun_once_at_tight_trtol():
    fake = stalling_tester("doAnalyses: TRAN:  Timestep too small; time = 2.15e-08", 1)
    assert fake.line(2.7, 0.0, 5, 3) == (1.0, 1.25)
    assert len(fake.reruns) == 1 and "trim 5" in fake.reruns[0]
    commands = fake.spice.commands
    trans = [n for n, text in enumerate(commands) if text.startswith("tran")]
    assert len(trans) == 2
    assert commands[trans[0] + 1] == "option trtol=1"
    assert commands[trans[1] + 1] == "option trtol=7"


def test_line_that_stalls_twice_fails():
    fake = stalling_tester("doAnalyses: TRAN:  Timestep too small; time = 2.15e-08", 2)
    with pytest.raises(tester.TesterError, match="Timestep too small"):
        fake.line(2.7, 0.0, 5, 3)
    assert fake.spice.commands[-1] == "option trtol=7"


def test_other_spice_errors_are_not_rerun():
    fake = stalling_tester("singular matrix", 1)
    with pytest.raises(tester.TesterError, match="singular matrix"):
        fake.line(2.7, 0.0, 5, 3)
    assert fake.reruns == []
    assert sum(text.startswith("tran") for text in fake.spice.commands) == 1


# LINEAR SOLVER

def test_deck_takes_the_solver_after_the_header(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".option seed=1 reltol=1e-4 method=gear klu\n")
    netlist.write_text("* cells\n")
    default = tester.deck(str(header), str(netlist))
    assert ".options method=gear reltol=1e-4\n" in default
    sparse = tester.deck(str(header), str(netlist), solver=tester.SPARSE)
    assert sparse.index("klu") < sparse.index(".options method=gear reltol=1e-4 sparse")
