import conftest
import pytest

from dawnreadout import pairs, tester


class FakeSpice(conftest.FakeSpice):
    """Held output of 1 V at each mid-scale read and 1 V + 10 mV x (line + 1) at each integrated read."""

    def value_at(self, name, time):
        line, offset = divmod(time, pairs.LINE)
        if abs(offset - pairs.MID_SCALE_READ) < 1e-9:
            return 1.0
        if abs(offset - pairs.INTEGRATED_READ) < 1e-9:
            return 1.0 + 0.01 * (line + 1)
        raise AssertionError(f"read at {time} s, which is no read instant")


def bench(start):
    fake = object.__new__(pairs.Pairs)
    fake.env = {"vlogic": 1.2}
    fake.thermal_nodes = pairs.THERMAL_NODES
    fake.params = {}
    fake.reruns = []
    fake.spice = FakeSpice(start)
    return fake


def good_start():
    start = {name: 0.0 for name in pairs.THERMAL_NODES}
    start.update({"v(vdd)": 3.3, "v(vlogic)": 1.2, tester.BIAS_DROP: 0.054, tester.HOLD_NODE: 1.05,
                  "v(row_en)": 0.0, "v(ctia_rst)": 1.2, "v(sample)": 0.0,
                  "v(xchannel.vga)": 1.6, "v(xchannel.vgar)": 1.6,
                  "v(xchannel.vgb)": 0.9, "v(xchannel.vgbr)": 0.9})
    return start


def test_three_lines_read_in_order():
    assert bench(good_start()).lines(3.3, 25.0, 0, (5, 26, 5), pairs.THREE_LINES) == pytest.approx([10, 20, 30])


def test_one_line():
    assert bench(good_start()).lines(3.3, 25.0, 1, (26, 26, 26), pairs.ONE_LINE) == pytest.approx([10])


def test_codes_and_mode_reach_the_deck():
    start = good_start()
    start["v(vdd)"] = 3.6
    fake = bench(start)
    fake.lines(3.6, 50.0, 1, (5, 26, 7), pairs.ONE_LINE)
    said = " ".join(fake.spice.commands)
    for expected in ("first=1", "code0=5", "code1=26", "code2=7", "range_code=1", "option temp=50.0"):
        assert expected in said


def test_thermal_node_of_the_second_pair_is_checked():
    start = good_start()
    start["v(xblind_b.xbolo.y)"] = 0.01
    with pytest.raises(tester.TesterError, match="xblind_b"):
        bench(start).lines(3.3, 25.0, 0, (16, 16, 16), pairs.ONE_LINE)


def test_run_that_starts_with_row_en_high_is_refused():
    start = good_start()
    start["v(row_en)"] = 1.2
    with pytest.raises(tester.TesterError, match="row_en"):
        bench(start).lines(3.3, 25.0, 1, (16, 16, 16), pairs.ONE_LINE)


def test_line_start_error_is_pair_b_in_the_run_less_its_own_line():
    values = pairs.figures([-10.0, -40.0, 5.0], -4.0)
    assert values["line_start_error_mv"] == pytest.approx(-36.0)
    assert values["pedestal_b_mv"] == -40.0
    assert pairs.figures([-10.0, 4.0, 5.0], 40.0)["line_start_error_mv"] == pytest.approx(-36.0)


def test_worst_of_the_run_both_orders():
    assert pairs.figures([-10.0, 60.0, -70.0], 0.0)["pedestal_mv"] == -70.0
    assert pairs.figures([-70.0, 60.0, -10.0], 0.0)["pedestal_mv"] == -70.0
    assert pairs.figures([10.0, -60.0, 70.0], 0.0)["pedestal_mv"] == 70.0


def test_run_without_three_lines_fails():
    for read in ([], [1.0, 2.0], [1.0, 2.0, 3.0, 4.0]):
        with pytest.raises(tester.TesterError, match="not 3"):
            pairs.figures(read, 0.0)
