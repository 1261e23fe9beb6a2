# ----------------------------------------------------------------------------
# test_hold.py             CWSP hold bench measurements and calibration
# ----------------------------------------------------------------------------

import dataclasses
import re
from pathlib import Path

import numpy as np
import pytest

from imsep.strike import hold
from imsep.strike.delta import RAMP_20_80, DeltaError, Waveforms, control, read_waveforms, simulate, waveforms
from imsep.strike.hold import (GLITCH_ONSET, STOP, HoldError, Step, calibrate, deck, droop, droop_figures,
                               first_input, glitch_source, held, nodes, step, targets)

CASES = Path(__file__).resolve().parent / "cases" / "hold"
VDD   = 1.2
PS    = 1e-12


def case(name):
    return read_waveforms(CASES / name, nodes(True), STOP)


def pwl_points(line):
    points = [float(word) for word in re.search(r"PWL\((.*)\)", line)[1].split()]
    return points[0::2], points[1::2]


# ----------------------------------------------------------------------------
# Droop figures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("worse", [9.9, 10.1])
def test_droop_either_side_of_ten(worse):
    found = droop_figures({("1", "high"): worse, ("1", "low"): 5.0, ("2", "high"): 5.0, ("2", "low"): worse})
    assert found["droop_1_pct"] == worse
    assert found["droop_2_pct"] == worse


@pytest.mark.parametrize("high, low", [(30.0, 45.0), (45.0, 30.0)])
def test_worse_state_is_the_figure(high, low):
    found = droop_figures({("1", "high"): high, ("1", "low"): low, ("2", "high"): low, ("2", "low"): high})
    assert found["droop_1_pct"] == 45.0
    assert found["droop_2_pct"] == 45.0
    assert (found["droop_1_high_pct"], found["droop_1_low_pct"]) == (high, low)
    assert (found["droop_2_high_pct"], found["droop_2_low_pct"]) == (low, high)


# ----------------------------------------------------------------------------
# Held copies
# ----------------------------------------------------------------------------

def test_held_droops_and_widths():
    found = case("held.txt")
    expected = {("1", "high"): (9.9, 450), ("1", "low"): (10.1, 500),
                ("2", "high"): (12.5, 400), ("2", "low"): (7.5, 550)}
    for (index, state), (droop_pct, width_ps) in expected.items():
        measured = held(found, VDD, index, state)
        assert measured.droop_pct == pytest.approx(droop_pct, abs=1e-6)
        assert measured.width == pytest.approx(width_ps * PS, abs=1e-3 * PS)


def test_step_delays():
    found = case("held.txt")
    for index, (rise, fall) in {"1": (450, 500), "2": (400, 550)}.items():
        delays = dataclasses.astuple(step(found, VDD, index))
        assert delays == pytest.approx((rise * PS, fall * PS, 50 * PS, 80 * PS), abs=1e-3 * PS)


def test_output_off_its_rail_before_the_glitch_raises():
    found = case("held_off_rail.txt")
    held(found, VDD, "1", "high")
    with pytest.raises(DeltaError, match="Y of imsep_cwsp_1 held low before the glitch is 100.0 mV off"):
        held(found, VDD, "1", "low")


def test_rail_outside_the_supplies_raises():
    found = case("held.txt")
    with pytest.raises(HoldError, match="neither 0 nor VDD"):
        droop(found.time, found["y_1_high"], VDD / 2, VDD, GLITCH_ONSET)


def test_missing_glitch_raises():
    found = case("held.txt")
    flat = Waveforms(found.time, found.volts | {"a_2_low": np.full_like(found.time, VDD)})
    with pytest.raises(HoldError, match="never reaches VDD/2"):
        held(flat, VDD, "2", "low")


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

def test_missing_output_raises(tmp_path):
    with pytest.raises(DeltaError, match="missing"):
        waveforms((CASES / "hold_output.txt").read_text(), tmp_path / "hold_2.txt", nodes(True), STOP)


def test_error_in_the_log_raises():
    with pytest.raises(DeltaError, match="Timestep too small"):
        waveforms((CASES / "hold_error_output.txt").read_text(), CASES / "held.txt", nodes(True), STOP)


def test_garbled_output_raises():
    with pytest.raises(DeltaError, match="line 8 not understood"):
        case("held_garbled.txt")


# ----------------------------------------------------------------------------
# Glitch pulses and decks
# ----------------------------------------------------------------------------

def test_glitch_targets_follow_the_leading_edge():
    delays = Step(rise=450 * PS, fall=500 * PS, star_fall=40 * PS, star_rise=45 * PS)
    found = targets({"1": delays, "2": Step(400 * PS, 550 * PS, 40 * PS, 45 * PS)})
    assert found == {("1", "high"): 450 * PS, ("1", "low"): 500 * PS, ("2", "high"): 400 * PS, ("2", "low"): 550 * PS}
    assert first_input("high", 450 * PS, delays) == pytest.approx(455 * PS)
    assert first_input("low", 500 * PS, delays) == pytest.approx(495 * PS)


@pytest.mark.parametrize("state, rest", [("high", VDD), ("low", 0.0)])
def test_input_pulse_has_its_width_at_half_supply(state, rest):
    times, volts = pwl_points(glitch_source(VDD, state, 480 * PS))
    assert volts == [rest, rest, VDD - rest, VDD - rest, rest]
    assert times[1] == GLITCH_ONSET
    assert (times[2] - times[1]) * 0.6 == pytest.approx(RAMP_20_80)
    assert (times[4] - times[3]) * 0.6 == pytest.approx(RAMP_20_80)
    middle = [(times[1] + times[2]) / 2, (times[3] + times[4]) / 2]
    assert middle[1] - middle[0] == pytest.approx(480 * PS)


def test_deck_wires_each_copy():
    inputs = {(index, state): 480 * PS for index in hold.ELEMENTS for state in hold.STATES}
    lines = deck("hold", "hold_2", Path("header.spice"), CASES / "cells.spice", VDD, inputs).splitlines()
    assert "Xstar_1_high a_1_high in_1_high vdd vss sg13g2_inv_4" in lines
    assert "Xdelay_1_high a_1_high ad_1_high vdd vss imsep_dly_1" in lines
    assert "Xcwsp_1_high a_1_high ad_1_high y_1_high vdd vss imsep_cwsp_1" in lines
    assert "Xload_1_high y_1_high vss cw_1_high vdd vss sg13g2_xnor2_1" in lines
    assert "Xcwsp_2_low a_2_low ad_2_low y_2_low vdd vss imsep_cwsp_2" in lines
    assert "Xcwsp_2_step a_2_step ad_2_step y_2_step vdd vss imsep_cwsp_2" in lines
    assert sum(line.startswith("Vin_") for line in lines) == 6
    assert "wrdata hold_2.txt " + " ".join(f"v({node})" for node in nodes(True)) in lines


def test_step_deck_has_no_held_copies():
    lines = deck("hold", "step", Path("header.spice"), CASES / "cells.spice", VDD, None).splitlines()
    assert [line.split()[0] for line in lines if line.startswith("Vin_")] == ["Vin_1_step", "Vin_2_step"]


def test_netlist_without_the_load_raises(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "cells.spice").read_text().replace("sg13g2_xnor2_1", "sg13g2_xor2_1"))
    with pytest.raises(DeltaError, match="defines no sg13g2_xnor2_1"):
        deck("hold", "step", Path("header.spice"), netlist, VDD, None)


# ----------------------------------------------------------------------------
# Calibration
# ----------------------------------------------------------------------------

class Runs:
    """Stands in for ngspice, answering each run from a case file."""

    def __init__(self, *names):
        self.names = list(names)
        self.decks = {}

    def __call__(self, folder, name, text, wanted, stop):
        self.decks[name] = text
        found = case(self.names.pop(0) if len(self.names) > 1 else self.names[0])
        return Waveforms(found.time, {node: found[node] for node in wanted})


def test_calibration_on_target_stops_at_the_first_held_run(monkeypatch):
    runs = Runs("held.txt")
    monkeypatch.setattr(hold, "simulate", runs)
    result = calibrate(Path("unused"), Path("header.spice"), CASES / "cells.spice", VDD, "at tt")
    assert result.runs == 2
    assert list(runs.decks) == ["step", "hold_2"]
    assert result.inputs["1", "high"] == pytest.approx(450 * PS + 30 * PS)
    assert result.inputs["2", "low"] == pytest.approx(550 * PS - 30 * PS)
    assert hold.figures(result)["droop_1_pct"] == pytest.approx(10.1, abs=1e-6)


def test_calibration_corrects_a_wide_glitch(monkeypatch):
    runs = Runs("held.txt", "held_wide.txt", "held.txt")
    monkeypatch.setattr(hold, "simulate", runs)
    result = calibrate(Path("unused"), Path("header.spice"), CASES / "cells.spice", VDD, "at tt")
    assert result.runs == 3
    assert result.inputs["2", "low"] == pytest.approx(550 * PS - 30 * PS - 2 * PS, abs=1e-3 * PS)
    assert result.inputs["2", "high"] == pytest.approx(400 * PS + 30 * PS, abs=1e-3 * PS)


def test_calibration_that_misses_raises(monkeypatch):
    runs = Runs("held.txt", "held_wide.txt")
    monkeypatch.setattr(hold, "simulate", runs)
    with pytest.raises(HoldError, match=r"after 4 runs the A glitch of imsep_cwsp_2 with Y held low is 552.00 ps"):
        calibrate(Path("unused"), Path("header.spice"), CASES / "cells.spice", VDD, "at tt")
    assert list(runs.decks) == ["step", "hold_2", "hold_3", "hold_4"]


# ----------------------------------------------------------------------------
# Bench command
# ----------------------------------------------------------------------------

def test_command_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert hold.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "cwsp_hold bench: SIGNOFF_HEADER is not set" in captured.err


def test_command_with_a_failed_run_fails(monkeypatch, capsys, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    settings = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": CASES / "cells.spice", "SIGNOFF_DIR": tmp_path,
                "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25"}
    for name, value in settings.items():
        monkeypatch.setenv(name, str(value))

    def failed(folder, name, text, wanted, stop):
        return waveforms((CASES / "hold_error_output.txt").read_text(), CASES / "held.txt", wanted, stop)

    monkeypatch.setattr(hold, "simulate", failed)
    assert hold.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "Timestep too small" in captured.err


# ----------------------------------------------------------------------------
# Hand case
# ----------------------------------------------------------------------------

def test_capacitor_droop_matches_charge_over_capacitance(tmp_path, kit):
    capacitance, current, onset = 100e-15, 100e-6, 1e-9
    edge, flat = 10e-12, 290e-12
    charge = current * (flat + edge)
    pulse = f"PULSE(0 {current:g} {onset:g} {edge:g} {edge:g} {flat:g})"
    stop = 3e-9
    lines = [
        "* capacitor nodes at each rail, a known charge drawn from one and put on the other",
        f"Chigh high 0 {capacitance:g}",
        f"Clow  low  0 {capacitance:g}",
        f".ic v(high)={VDD:g} v(low)=0",
        f"Ihigh high 0 {pulse}",
        f"Ilow  0 low  {pulse}",
        *control("capacitor", ["high", "low"], stop),
    ]
    found = simulate(tmp_path, "capacitor", "\n".join(lines) + "\n", ["high", "low"], stop)

    expected = charge / capacitance / VDD * 100
    assert droop(found.time, found["high"], VDD, VDD, onset * 0.9) == pytest.approx(expected, rel=0.01)
    assert droop(found.time, found["low"], 0.0, VDD, onset * 0.9) == pytest.approx(expected, rel=0.01)

    # sense: charge lifts the node held low and pulls down the one held high
    assert found["low"][-1] == pytest.approx(charge / capacitance, rel=0.01)
    assert found["high"][-1] == pytest.approx(VDD - charge / capacitance, rel=0.01)
    with pytest.raises(DeltaError, match="before the glitch"):
        droop(found.time, found["low"], VDD, VDD, onset * 0.9)
