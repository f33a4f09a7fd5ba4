import pytest

from dawnreadout.command import run


class BenchError(Exception):
    pass


def failing():
    raise BenchError("no operating point at 2.7 V, 0 C")


def test_known_failure_exits_one_with_reason(capsys):
    with pytest.raises(SystemExit) as stop:
        run(failing, "pedestal bench", BenchError)
    assert stop.value.code == 1
    assert capsys.readouterr().err.strip() == "pedestal bench failed: no operating point at 2.7 V, 0 C"


def test_other_errors_are_not_swallowed():
    def broken():
        raise KeyError("pedestal_mv")

    with pytest.raises(KeyError):
        run(broken, "pedestal bench", BenchError)


def test_success_returns_quietly(capsys):
    run(lambda: print("pedestal_mv = -12.30"), "pedestal bench", BenchError)
    assert capsys.readouterr().out == "pedestal_mv = -12.30\n"
