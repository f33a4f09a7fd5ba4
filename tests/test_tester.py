import pytest

from dawnreadout import tester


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
