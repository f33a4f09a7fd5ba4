import pytest

from dawnreadout import figures


def test_reads_named_figures():
    text = "noise\nphase_margin_deg = 71.5\nunity_gain_hz=2.5e5\nother = 3\n"
    assert figures.read(text, ["phase_margin_deg", "unity_gain_hz"]) == {
        "phase_margin_deg": 71.5, "unity_gain_hz": 2.5e5}


def test_missing_figure_fails():
    with pytest.raises(figures.FigureError, match="missing"):
        figures.read("a = 1\n", ["a", "b"])


@pytest.mark.parametrize("text", ["a = nan\n", "a = 1.2.3\n", "a = inf\n", "a = 1\na = 2\n"])
def test_garbled_figure_fails(text):
    with pytest.raises(figures.FigureError):
        figures.read(text, ["a"])


def test_table_skips_names_and_reads_rows(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text(" frequency onoise_spectrum\n 1.0e+00 2.0e-09\n 1.0e+01 3.0e-09\n")
    assert figures.read_table(str(path), 2) == [[1.0, 2e-9], [10.0, 3e-9]]


@pytest.mark.parametrize("text", ["", "1 2 3\n", "1 x\n", "freq value\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "spectrum.txt"
    path.write_text(text)
    with pytest.raises(figures.FigureError):
        figures.read_table(str(path), 2)


def test_missing_table_fails(tmp_path):
    with pytest.raises(figures.FigureError):
        figures.read_table(str(tmp_path / "absent.txt"), 2)


# RUN LOG

def test_run_log_reads_the_run_folder(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("delay_ns = 2.62\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    directory, text = figures.run_log()
    assert directory == str(tmp_path)
    assert figures.read(text, ["delay_ns"]) == {"delay_ns": 2.62}


def test_run_log_outside_signoff_or_missing_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(figures.FigureError, match="SIGNOFF_DIR unset"):
        figures.run_log()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(figures.FigureError, match="cannot read"):
        figures.run_log()
