# ----------------------------------------------------------------------------
# test_rdff_clkq_study.py  Netlist reading and measures of the CLK to Q study
# ----------------------------------------------------------------------------

import re

import numpy as np
import pytest

from imsep.function import falling, rising
from study_module import load

study = load("rdff_clkq_study", "rdff_clkq", "study.py")

StudyError = study.StudyError
VDD = 1.2

# The slave and Q stages of the old cell as extracted: clock inverters,
# clocked slave input, NAND with RESET_B, Q inverter and capacitors
EXTRACTED = """\
* test cell, extracted
.subckt cell D CLK RESET_B Q VDD VSS
X0 clkn CLK VDD VDD sg13_lv_pmos ad=0.2p pd=1u as=0.2p ps=1u w=0.84u l=0.13u
X1 clkn CLK VSS VSS sg13_lv_nmos w=5.5e-07 l=1.3e-07
X2 VDD clkn clkp VDD sg13_lv_pmos w=0.84u l=0.13u
X3 clkp clkn VSS VSS sg13_lv_nmos w=0.55u l=0.13u
X4 sa clkn ma VDD sg13_lv_pmos w=0.84u l=0.13u
X11 sa clkp mt VSS sg13_lv_nmos w=0.55u l=0.13u
X5 sb sa VDD VDD sg13_lv_pmos w=0.64u l=0.13u
X6 sb RESET_B VDD VDD sg13_lv_pmos w=0.64u l=0.13u
X7 sb sa n0 VSS sg13_lv_nmos w=0.55u l=0.13u
X8 n0 RESET_B VSS VSS sg13_lv_nmos w=0.55u l=0.13u
X9 Q sb VDD VDD sg13_lv_pmos w=0.56u l=0.13u m=2
X10 Q sb VSS VSS sg13_lv_nmos
+ w=0.74u l=0.13u
C0 clkn VSS 1.5f
C1 clkn clkp 0.25f
C2 Q VSS 0.5e-15
.ends
"""


def write(tmp_path, text, name="cell.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Numbers and netlists
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("0.64u", 0.64e-6), ("94.74999f", 94.74999e-15), ("5.5e-07", 5.5e-7), ("2meg", 2e6), ("1.3E-7", 1.3e-7),
    ("420.00n", 420e-9), ("3", 3.0),
])
def test_spice_numbers(text, value):
    assert study.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u", "0.6.4u", "w=0.64u", "1e", "abc"])
def test_garbled_number_raises(text):
    with pytest.raises(StudyError, match="not a number"):
        study.spice_number(text)


def test_devices_with_continuation_and_multiplier(tmp_path):
    devices = {device.name: device for device in study.read_devices(write(tmp_path, EXTRACTED), "cell")}
    assert len(devices) == 12
    assert devices["X1"].width == pytest.approx(0.55)
    assert devices["X9"].width == pytest.approx(1.12)
    assert devices["X10"].width == pytest.approx(0.74)
    assert (devices["X2"].drain, devices["X2"].gate, devices["X2"].source) == ("vdd", "clkn", "clkp")
    assert (devices["X2"].model, devices["X3"].model) == ("sg13_lv_pmos", "sg13_lv_nmos")


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(StudyError, match="missing"):
        study.read_devices(tmp_path / "absent.spice", "cell")


def test_missing_cell_raises(tmp_path):
    with pytest.raises(StudyError, match="no complete subcircuit other"):
        study.read_devices(write(tmp_path, EXTRACTED), "other")


def test_cut_off_subcircuit_raises(tmp_path):
    with pytest.raises(StudyError, match="no complete subcircuit"):
        study.read_devices(write(tmp_path, EXTRACTED.replace(".ends\n", "")), "cell")


def test_device_without_width_raises(tmp_path):
    with pytest.raises(StudyError, match="X3 has no width"):
        study.read_devices(write(tmp_path, EXTRACTED.replace("X3 clkp clkn VSS VSS sg13_lv_nmos w=0.55u",
                                                             "X3 clkp clkn VSS VSS sg13_lv_nmos")), "cell")


def test_subcircuit_without_devices_raises(tmp_path):
    with pytest.raises(StudyError, match="no MOS device"):
        study.read_devices(write(tmp_path, ".subckt cell A VSS\nC0 A VSS 1f\n.ends\n"), "cell")


def test_capacitance_counts_a_coupling_on_both_nets(tmp_path):
    found = study.net_capacitance(write(tmp_path, EXTRACTED), "cell")
    assert found["clkn"] == pytest.approx(1.75e-15)
    assert found["clkp"] == pytest.approx(0.25e-15)
    assert found["q"] == pytest.approx(0.5e-15)


def test_couplings_of_the_clock_nets(tmp_path):
    found = study.couplings(write(tmp_path, EXTRACTED), "cell", {"clkn", "clkp"})
    assert list(found) == ["clkn vss", "clkn clkp"]
    assert found["clkn vss"] == pytest.approx(1.5e-15)


@pytest.mark.parametrize("line", ["C3 clkn VSS", "C3 clkn VSS 1.5x"])
def test_garbled_capacitor_raises(tmp_path, line):
    with pytest.raises(StudyError):
        study.net_capacitance(write(tmp_path, EXTRACTED.replace(".ends", f"{line}\n.ends")), "cell")


# ----------------------------------------------------------------------------
# Q path
# ----------------------------------------------------------------------------

def test_q_path_of_the_old_cell(tmp_path):
    devices = study.read_devices(write(tmp_path, EXTRACTED), "cell")
    assert study.q_path(devices) == {"clkn": "clkn", "clkp": "clkp", "slave": "sa", "driver": "sb"}


def test_q_path_of_the_kit_schematic(kit):
    library = kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    devices = study.read_devices(library, "sg13g2_dfrbp_1")
    assert study.q_path(devices) == {"clkn": "clkneg", "clkp": "clkpos", "slave": "net5", "driver": "net1"}


def test_q_path_of_the_sizing_copy_takes_the_slave_clock():
    devices = study.read_devices(study.SCHEMATIC, "imsep_rdff_1")
    assert study.q_path(devices) == {"clkn": "clkn", "clkp": "clkpu", "slave": "sa", "driver": "sb"}
    assert study.clock_nets(devices) == {"clkn", "clkpl", "clkpu"}


def test_two_slave_clocks_raise(tmp_path):
    text = EXTRACTED.replace(".ends", "X12 clkq clkn VSS VSS sg13_lv_nmos w=0.42u l=0.13u\n"
                                      "X13 sa clkq k0 VDD sg13_lv_pmos w=0.42u l=0.13u\n.ends")
    with pytest.raises(StudyError, match="inverter of clkn clocking sa: found clkp clkq"):
        study.q_path(study.read_devices(write(tmp_path, text), "cell"))


def test_q_without_driver_raises(tmp_path):
    text = EXTRACTED.replace("X9 Q sb", "X9 Q2 sb").replace("X10 Q sb", "X10 Q2 sb")
    with pytest.raises(StudyError, match="input of the Q inverter: found nothing"):
        study.q_path(study.read_devices(write(tmp_path, text), "cell"))


def test_dropped_capacitors(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "OUT", tmp_path)
    source = write(tmp_path, EXTRACTED)
    clockless = study.derived("noclock", source, "cell", {"clkn", "clkp"}).read_text()
    bare = study.derived("bare", source, "cell", None).read_text()
    assert clockless.splitlines()[0].split()[:2] == [".subckt", "cell_noclock"]
    assert re.findall(r"(?m)^C\S*", clockless) == ["C2"]
    assert not re.findall(r"(?m)^C\S*", bare)
    assert len(study.read_devices(tmp_path / "netlists" / "cell_bare.spice", "cell_bare")) == 12


# ----------------------------------------------------------------------------
# Sizing copies
# ----------------------------------------------------------------------------

def test_sizing_copy_takes_widths_and_wiring():
    text = study.sizing_netlist("trial", study.SCHEMATIC, study.sizes({"clk": (1.24, 0.74)}), {"clkn": 2e-15})
    assert text.splitlines()[0].split()[:2] == [".subckt", "imsep_rdff_1_trial"]
    assert re.search(r"(?m)^XPC0 clkn\s+CLK .* w=1\.240u .* pre_layout=0$", text)
    assert re.search(r"(?m)^XNC0 clkn\s+CLK .* w=0\.740u ", text)
    assert re.search(r"(?m)^Cwire_clkn clkn VSS 2e-15$", text)
    assert text.rstrip().endswith(".ends imsep_rdff_1_trial")


def test_every_candidate_is_within_its_fingers():
    for name, groups in (("proposed", study.PROPOSED), ("chosen", study.CHOSEN)):
        study.sizing_netlist(name, study.SCHEMATIC, study.sizes(groups), study.WIRING)
    study.sizing_netlist("qbuffer", study.QBUFFER.path, study.sizes(study.CHOSEN | {"buffer": (1.12, 0.74)}),
                         study.QBUFFER.wiring)


@pytest.mark.parametrize("changes, message", [
    ({"XPX9": 0.84}, "no device XPX9"),
    ({"XPC0": 0.843}, "off the 5 nm grid"),
    ({"XPC0": 1.30}, "over its 1.24 um finger"),
    ({"XNN1": 0.74}, "over its 0.55 um finger"),
    ({"XNQ": 0.80}, "over its 0.74 um finger"),
    ({"XND0": 0.42}, "must stay 0.55 um"),
])
def test_sizes_off_the_layout_raise(changes, message):
    with pytest.raises(StudyError, match=message):
        study.sizing_netlist("trial", study.SCHEMATIC, changes, {})


def test_limits_can_be_left_out():
    wide = {"XNC0": 0.90}
    with pytest.raises(StudyError, match="over its 0.74 um finger"):
        study.sizing_netlist("trial", study.SCHEMATIC, wide, {})
    assert "w=0.900u" in study.sizing_netlist("trial", study.SCHEMATIC, wide, {}, limits=False)


def test_wiring_on_an_absent_net_raises():
    with pytest.raises(StudyError, match="wiring on sq"):
        study.sizing_netlist("trial", study.SCHEMATIC, {}, {"sq": 1e-15})


def test_unknown_group_raises():
    with pytest.raises(StudyError, match="no device group slave"):
        study.sizes({"slave": (0.84, 0.55)})


# ----------------------------------------------------------------------------
# Measures
# ----------------------------------------------------------------------------

def edge(time, at, rising_edge=True, ramp=80e-12):
    share = np.clip((time - at) / ramp, 0, 1)
    return VDD * (share if rising_edge else 1 - share)


def test_arrivals_after_the_clock():
    at = rising(1)
    time = np.linspace(at - 0.5e-9, falling(1) + 0.1e-9, 20001)
    clk = edge(time, at)
    nodes = {"clkn": edge(time, at + 30e-12, False), "q": edge(time, at + 200e-12)}
    found = study.arrivals(time, clk, nodes, VDD, 1)
    assert found["clkn"] == pytest.approx(30e-12, abs=0.1e-12)
    assert found["q"] == pytest.approx(200e-12, abs=0.1e-12)


def test_node_that_stays_raises():
    at = rising(1)
    time = np.linspace(at - 0.5e-9, falling(1) + 0.1e-9, 2001)
    with pytest.raises(StudyError, match="sb does not cross"):
        study.arrivals(time, edge(time, at), {"sb": np.full_like(time, VDD)}, VDD, 1)


def test_missing_clock_edge_raises():
    at = rising(1)
    time = np.linspace(at - 0.5e-9, falling(1) + 0.1e-9, 2001)
    with pytest.raises(StudyError, match="CLK rises through VDD/2 0 times"):
        study.arrivals(time, np.zeros_like(time), {"q": edge(time, at)}, VDD, 1)


def test_excess_is_the_worst_of_four():
    kit = {corner: {"clk_q_rise_ps": 200.0, "clk_q_fall_ps": 200.0} for corner in study.CORNERS}
    cell = {"tt": {"clk_q_rise_ps": 210.0, "clk_q_fall_ps": 190.0},
            "ss": {"clk_q_rise_ps": 230.0, "clk_q_fall_ps": 200.0}}
    assert study.excess(cell, kit) == pytest.approx(0.15)
