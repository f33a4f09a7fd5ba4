import pytest

from dawnreadout import shifter
from dawnreadout.figures import FigureError

VDD = 3.3
VLOGIC = 1.2
LOG = "vdd_v = 3.3\nvlogic_v = 1.2\nstart_ok = 1\n"
STEP = 0.1e-9
RISE, FALL = 20e-9, 320e-9      # input edges, 1 ns each
SLOPE = 4e-9                    # output edges


def ramp(time, start, duration, low, high):
    if time <= start:
        return low
    if time >= start + duration:
        return high
    return low + (high - low) * (time - start) / duration


def pulse(time, up, down, duration, high):
    """Low, a ramp up whose middle is at up, then a ramp down whose middle is at down."""
    if time < (up + down) / 2:
        return ramp(time, up - duration / 2, duration, 0.0, high)
    return ramp(time, down - duration / 2, duration, high, 0.0)


def waveform(out_rise=1e-9, out_fall=2e-9, out_b_fall=3e-9, out_b_rise=4e-9, end=620e-9):
    rows = []
    for index in range(int(round(end / STEP)) + 1):
        t = index * STEP
        middle_rise, middle_fall = RISE + 0.5e-9, FALL + 0.5e-9
        rows.append([t,
                     pulse(t, middle_rise, middle_fall, 1e-9, VLOGIC),
                     pulse(t, middle_rise + out_rise, middle_fall + out_fall, SLOPE, VDD),
                     VDD - pulse(t, middle_rise + out_b_fall, middle_fall + out_b_rise, SLOPE, VDD)])
    return rows


def test_known_answer():
    delays = shifter.evaluate(LOG, waveform())
    assert delays["out_rise"] == pytest.approx(1e-9, abs=1e-13)
    assert delays["out_fall"] == pytest.approx(2e-9, abs=1e-13)
    assert delays["out_b_fall"] == pytest.approx(3e-9, abs=1e-13)
    assert delays["out_b_rise"] == pytest.approx(4e-9, abs=1e-13)


def test_outputs_are_read_at_half_of_vdd():
    # the same waveform judged against a 1.8 V supply puts out's 50 % point earlier on its slow edge
    delays = shifter.evaluate(LOG.replace("vdd_v = 3.3", "vdd_v = 1.8"), waveform())
    assert delays["out_rise"] == pytest.approx(1e-9 - SLOPE * (0.5 - 0.9 / VDD), abs=1e-13)


def test_worst_in_both_orders():
    assert shifter.worst(shifter.evaluate(LOG, waveform(1e-9, 2e-9, 3e-9, 7e-9))) == ("out_b_rise", pytest.approx(7e-9))
    assert shifter.worst(shifter.evaluate(LOG, waveform(7e-9, 3e-9, 2e-9, 1e-9))) == ("out_rise", pytest.approx(7e-9))
    assert shifter.worst(shifter.evaluate(LOG, waveform(1e-9, 7e-9, 2e-9, 3e-9)))[0] == "out_fall"
    assert shifter.worst(shifter.evaluate(LOG, waveform(1e-9, 2e-9, 7e-9, 3e-9)))[0] == "out_b_fall"


def test_swapped_outputs_fail():
    rows = [[t, a, c, b] for t, a, b, c in waveform()]
    with pytest.raises(FigureError):
        shifter.evaluate(LOG, rows)


def test_output_before_its_input_fails():
    with pytest.raises(FigureError, match="follow"):
        shifter.evaluate(LOG, waveform(out_rise=-2e-9))


def test_missing_edge_fails():
    rows = [[t, a, min(b, VDD) if t < 200e-9 else VDD, c] for t, a, b, c in waveform()]
    with pytest.raises(FigureError, match="out should rise then fall"):
        shifter.evaluate(LOG, rows)


def test_glitch_fails():
    rows = [[t, a, b, VDD * 0.7 if 100e-9 <= t < 101e-9 else c] for t, a, b, c in waveform()]
    with pytest.raises(FigureError, match="out_b"):
        shifter.evaluate(LOG, rows)


def test_refused_start_fails():
    with pytest.raises(FigureError, match="start"):
        shifter.evaluate(LOG.replace("start_ok = 1", "start_ok = 0"), waveform())


def test_transient_from_another_start_fails():
    rows = waveform()
    rows[0][2] = VDD
    with pytest.raises(FigureError, match="does not start"):
        shifter.evaluate(LOG, rows)


def test_missing_or_garbled_log_fails():
    with pytest.raises(FigureError, match="missing"):
        shifter.evaluate("vdd_v = 3.3\nstart_ok = 1\n", waveform())
    with pytest.raises(FigureError, match="not a number"):
        shifter.evaluate(LOG.replace("vlogic_v = 1.2", "vlogic_v = 1.2V"), waveform())


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(LOG)
    lines = [" time v(in) v(out) v(out_b)"] + [" ".join(f"{v:.12e}" for v in row) for row in waveform()]
    (tmp_path / "shifter.txt").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    shifter.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["out_rise_ns"]) == pytest.approx(1.0, abs=1e-3)
    assert float(printed["out_b_rise_ns"]) == pytest.approx(4.0, abs=1e-3)
    assert float(printed["delay_ns"]) == pytest.approx(4.0, abs=1e-3)


def test_main_fails_without_or_with_a_garbled_waveform(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text(LOG)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(FigureError, match="cannot read"):
        shifter.main()
    (tmp_path / "shifter.txt").write_text(" time v(in) v(out) v(out_b)\n0 0 0\n")
    with pytest.raises(FigureError, match="fields"):
        shifter.main()
    (tmp_path / "shifter.txt").write_text(" time v(in) v(out) v(out_b)\n0 0 0 nan\n")
    with pytest.raises(FigureError):
        shifter.main()
