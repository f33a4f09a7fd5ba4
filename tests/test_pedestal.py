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
