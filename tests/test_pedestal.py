import pytest

from dawnreadout import pedestal, tester


def test_mode_of_the_ambient():
    assert pedestal.range_for(0.0) == 0
    assert pedestal.range_for(25.0) == 0
    assert pedestal.range_for(35.0) == 0
    assert pedestal.range_for(35.5) == 1
    assert pedestal.range_for(50.0) == 1


def test_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(tester.TesterError):
        pedestal.main([])


# LINE-START PEDESTAL

def test_line_start_charge_known_answers():
    assert pedestal.line_start_fc(-27.3, 0) == pytest.approx(54.6)
    assert pedestal.line_start_fc(-27.3, 1) == pytest.approx(218.4)
    assert pedestal.line_start_fc(10.0, 0) == pytest.approx(-20.0)


def test_line_start_charge_of_garbled_input_fails():
    for kick in (float("nan"), float("inf"), None, "-27.3"):
        with pytest.raises(tester.TesterError, match="not a number"):
            pedestal.line_start_fc(kick, 0)
    with pytest.raises(tester.TesterError, match="no gain mode"):
        pedestal.line_start_fc(-27.3, 2)


class FakeTester:
    """Pedestal of 10 mV a code below 16, plus a kick by condition when the line goes through row_en's rise."""

    KICK = {(3.3, 25.0): -20.0, (2.7, 0.0): -6.0, (3.6, 50.0): -44.0}

    def __init__(self):
        self.lines = []

    def set_params(self, **params):
        pass

    def line(self, vdd, temp, trim, gain, range_mode=0, read_phase=True):
        self.lines.append((vdd, temp, trim, read_phase))
        pedestal_mv = (16 - trim) * 10.0 + (self.KICK[(vdd, temp)] if read_phase else 0.0)
        return 1.0, 1.0 + pedestal_mv / 1e3


def printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_line_start_at_each_condition_of_the_case(capsys):
    fake = FakeTester()
    pedestal.run_case(fake, pedestal.LINE_START_CASE, "plus", [(2.7, 0.0), (3.6, 50.0)])
    figures = printed(capsys)
    assert figures["trim_code_plus"] == 14
    assert figures["line_start_33dv_25c_mv"] == pytest.approx(-20.0)
    assert figures["line_start_33dv_25c_fc"] == pytest.approx(40.0)
    assert figures["line_start_27dv_0c_mv"] == pytest.approx(-6.0)
    assert figures["line_start_27dv_0c_fc"] == pytest.approx(12.0)
    assert figures["line_start_36dv_50c_mv"] == pytest.approx(-44.0)
    assert figures["line_start_36dv_50c_fc"] == pytest.approx(352.0)
    old_start = [line for line in fake.lines if not line[3]]
    assert old_start == [(3.3, 25.0, 14, False), (2.7, 0.0, 14, False), (3.6, 50.0, 14, False)]


def test_line_start_once_where_the_corner_is_the_trim_condition(capsys):
    fake = FakeTester()
    pedestal.run_case(fake, pedestal.LINE_START_CASE, "plus", [(3.3, 25.0)])
    assert [line for line in fake.lines if not line[3]] == [(3.3, 25.0, 14, False)]
    assert printed(capsys)["line_start_33dv_25c_mv"] == pytest.approx(-20.0)


def test_other_case_runs_no_extra_line(capsys):
    fake = FakeTester()
    pedestal.run_case(fake, -pedestal.LINE_START_CASE, "minus", [(2.7, 0.0), (3.6, 50.0)])
    assert all(line[3] for line in fake.lines)
    assert not [name for name in printed(capsys) if name.startswith("line_start")]
