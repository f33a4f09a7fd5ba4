import pytest

from dawnreadout import extraction

CELL = """* cell, extracted by Magic
.subckt cell a b g vdd vss
X0 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=1u l=2u pre_layout=0
X1 b g a vss sg13_hv_nmos ad=3p pd=8u as=5p ps=10u w=1u l=2u pre_layout=0
X2 vdd vdd vdd vdd sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=1u l=2u pre_layout=0
X3 a a a vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=2u pre_layout=0
X4 a g b vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=2u pre_layout=0
Cw0 a b 1.5e-16
.ends cell
"""


def devices(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            found[fields[0]] = (fields[1:5], {k: v for k, v in (f.split("=") for f in fields[6:])})
    return found


def test_parallel_fingers_are_one_device_with_areas_on_their_own_nodes():
    merged = devices(extraction.merge(CELL))
    nodes, params = merged["X0"]
    assert nodes == ["a", "g", "b", "vss"]
    assert params["ng"] == "2"
    assert extraction.value(params["w"]) == pytest.approx(2e-6)
    # X1 is drawn the other way round: its source (5 pF, 10 um) lies on a
    assert extraction.value(params["ad"]) == pytest.approx(1e-12 + 5e-12)
    assert extraction.value(params["as"]) == pytest.approx(2e-12 + 3e-12)
    assert extraction.value(params["pd"]) == pytest.approx(4e-6 + 10e-6)
    assert extraction.value(params["ps"]) == pytest.approx(6e-6 + 8e-6)


def test_order_of_the_fingers_does_not_matter():
    lines = CELL.splitlines()
    swapped = "\n".join(lines[:2] + [lines[3], lines[2]] + lines[4:])
    nodes, params = devices(extraction.merge(swapped))["X1"]
    assert nodes == ["b", "g", "a", "vss"]
    assert extraction.value(params["ad"]) == pytest.approx(3e-12 + 2e-12)
    assert extraction.value(params["as"]) == pytest.approx(5e-12 + 1e-12)


def test_dead_dummy_is_left_out_and_a_shorted_device_with_its_own_gate_kept():
    merged = devices(extraction.merge(CELL))
    assert "X2" not in merged
    assert "X3" in merged


def test_other_finger_width_is_another_device():
    merged = devices(extraction.merge(CELL))
    assert merged["X4"][1]["ng"] == "1"
    assert extraction.value(merged["X4"][1]["w"]) == pytest.approx(2e-6)


def test_capacitors_and_ports_pass_unchanged():
    text = extraction.merge(CELL)
    assert "Cw0 a b 1.5e-16" in text
    assert ".subckt cell a b g vdd vss" in text and ".ends cell" in text


def test_garbled_device_fails():
    with pytest.raises(extraction.ExtractionError, match="lacks"):
        extraction.merge(CELL.replace(" ad=1p pd=4u as=2p", ""))
    with pytest.raises(extraction.ExtractionError, match="not a number"):
        extraction.merge(CELL.replace("w=1u l=2u pre_layout=0\nX1", "w=1x l=2u pre_layout=0\nX1"))
    with pytest.raises(extraction.ExtractionError, match="no .ends"):
        extraction.merge(CELL.replace(".ends cell\n", ""))


def test_missing_file_fails(tmp_path):
    with pytest.raises(extraction.ExtractionError, match="cannot read"):
        extraction.main([str(tmp_path / "absent.spice")])
