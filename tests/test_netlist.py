# ----------------------------------------------------------------------------
# test_netlist.py   Known answers for the finger merge and the RF mode
# ----------------------------------------------------------------------------
import pytest

from measure import MeasureError, netlist

CORE = """\
* core, extracted
.subckt core gate src drain vss
X0 drain gate src vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=3.5u l=0.13u pre_layout=0
X1 src gate drain vss sg13_lv_nmos ad=4p pd=10u as=3p ps=8u w=3.5u l=0.13u pre_layout=0
X2 drain gate src vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u pre_layout=0
X3 drain gate src vss sg13_lv_nmos ad=1p pd=4u as=0 ps=0 w=3.5u l=0.13u pre_layout=0
X4 gate src cap_cmim l=5u w=5u
.ends core
.subckt other a b vss
X0 a b vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=3.5u l=0.13u pre_layout=0
X1 a b vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=3.5u l=0.13u pre_layout=0
.ends other
"""


def lines_of(text, cell):
    return [line for inside, line in netlist.subcircuits(text) if inside == cell and " sg13_lv_nmos " in line]


def parameters(line):
    return dict(word.split("=", 1) for word in line.split()[6:])


def test_parallel_fingers_become_one_device_with_their_mean_junctions():
    merged = netlist.merge_fingers(CORE, ["core"])
    fingers = lines_of(merged, "core")
    assert len(fingers) == 3
    pair = next(line for line in fingers if "w=3.5u" in line and "m=2" in line)
    values = parameters(pair)

    # X1 is drawn source first, so its drain side is counted with X0's drain
    assert pair.split()[1:5] == ["drain", "gate", "src", "vss"]
    assert float(values["ad"]) == pytest.approx((1e-12 + 3e-12) / 2)
    assert float(values["as"]) == pytest.approx((2e-12 + 4e-12) / 2)
    assert float(values["pd"]) == pytest.approx((4e-6 + 8e-6) / 2)
    assert float(values["ps"]) == pytest.approx((6e-6 + 10e-6) / 2)


def test_other_widths_and_computed_junctions_stay_apart():
    fingers = lines_of(netlist.merge_fingers(CORE, ["core"]), "core")
    assert sum("w=2u" in line for line in fingers) == 1
    computed = [line for line in fingers if "as=0 " in line]
    assert len(computed) == 1 and "m=1" in computed[0]


def test_only_named_cells_and_mos_lines_change():
    merged = netlist.merge_fingers(CORE, ["core"])
    assert len(lines_of(merged, "other")) == 2
    assert "X4 gate src cap_cmim l=5u w=5u" in merged
    assert netlist.devices(merged, "core") == 3 and netlist.devices(CORE, "core") == 4


def test_merge_of_a_cell_without_fingers_fails():
    with pytest.raises(MeasureError):
        netlist.merge_fingers(CORE, ["core", "absent"])


def test_rf_mode_marks_every_finger_of_one_cell():
    text, count = netlist.rf_mode(CORE, "core")
    assert count == 4
    assert all(line.endswith("rfmode=1") for line in lines_of(text, "core"))
    assert not any("rfmode" in line for line in lines_of(text, "other"))


def test_rf_mode_refuses_a_cell_with_no_mos_or_one_already_set():
    with pytest.raises(MeasureError):
        netlist.rf_mode(CORE, "absent")
    text, _ = netlist.rf_mode(CORE, "core")
    with pytest.raises(MeasureError):
        netlist.rf_mode(text, "core")


def test_present_lists_only_defined_cells():
    assert netlist.present(CORE, ("other", "absent", "core")) == ("other", "core")
