# ----------------------------------------------------------------------------
# test_delta.py            Delta bench measurements, decks and hand case
# ----------------------------------------------------------------------------

import dataclasses
import re
from pathlib import Path

import pytest

from imsep.strike import delta
from imsep.strike.charge import charge_constant, current, exp_sources, load_strike, peak_time
from imsep.strike.delta import (STRIKE_ONSET, STRIKE_STOP, DeltaError, check_charge_constant, check_ports, control,
                                delay, delay_deck, delays, figures, glitch_width, glitches, read_waveforms, simulate,
                                strike_deck, waveforms)

CASES = Path(__file__).resolve().parent / "cases" / "delta"
SPEC  = load_strike()
VDD   = 1.2


def strike(name):
    return read_waveforms(CASES / name, delta.STRIKE_NODES, STRIKE_STOP)


def delay_case(name):
    return read_waveforms(CASES / name, delta.DELAY_NODES, delta.DELAY_STOP)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("rise, cover", [(429.9, -0.1), (430.1, 0.1)])
def test_cover_either_side_of_zero(rise, cover):
    found = figures(430.0, 420.0, rise, 445.0)
    assert found["cover_ps"] == pytest.approx(cover, abs=1e-9)


@pytest.mark.parametrize("fall, excess", [(600.4, 50.1), (599.6, 49.9)])
def test_excess_either_side_of_fifty(fall, excess):
    found = figures(380.0, 400.0, 450.0, fall)
    assert found["excess_pct"] == pytest.approx(excess, abs=1e-9)


@pytest.mark.parametrize("glitch_n, glitch_p", [(430.0, 370.0), (370.0, 430.0)])
@pytest.mark.parametrize("rise, fall", [(480.0, 520.0), (520.0, 480.0)])
def test_wider_glitch_and_lesser_and_greater_delay(glitch_n, glitch_p, rise, fall):
    found = figures(glitch_n, glitch_p, rise, fall)
    assert found["glitch_ps"] == 430.0
    assert found["cover_ps"] == pytest.approx(480.0 - 430.0)
    assert found["excess_pct"] == pytest.approx((520.0 / 430.0 - 1) * 100)
    assert (found["glitch_n_ps"], found["glitch_p_ps"], found["rise_ps"], found["fall_ps"]) == \
        (glitch_n, glitch_p, rise, fall)


def test_one_glitch_of_zero_width_is_a_result():
    assert figures(0.0, 400.0, 450.0, 460.0)["glitch_ps"] == 400.0


def test_no_glitch_at_all_raises():
    with pytest.raises(DeltaError, match="no glitch"):
        figures(0.0, 0.0, 450.0, 460.0)


# ----------------------------------------------------------------------------
# Glitch widths
# ----------------------------------------------------------------------------

def test_glitch_widths():
    glitch_n, glitch_p = glitches(strike("strike.txt"), VDD)
    assert glitch_n == pytest.approx(500e-12, rel=1e-6)
    assert glitch_p == pytest.approx(400e-12, rel=1e-6)


def test_glitch_short_of_half_supply_is_zero():
    glitch_n, glitch_p = glitches(strike("strike_shallow.txt"), VDD)
    assert glitch_n == 0.0
    assert glitch_p == pytest.approx(400e-12, rel=1e-6)


def test_unsettled_node_raises():
    with pytest.raises(DeltaError, match="output held high at the end of the run is 900.0 mV off"):
        glitches(strike("strike_unsettled.txt"), VDD)


def test_node_off_its_rail_before_the_strike_raises():
    with pytest.raises(DeltaError, match="output held low before the strike"):
        glitches(strike("strike_off_rail.txt"), VDD)


def test_rail_outside_the_supplies_raises():
    found = strike("strike.txt")
    with pytest.raises(DeltaError, match="neither 0 nor VDD"):
        glitch_width(found.time, found["high"], VDD / 2, VDD, STRIKE_ONSET)


# ----------------------------------------------------------------------------
# Delays
# ----------------------------------------------------------------------------

def test_delays():
    rise, fall = delays(delay_case("delay.txt"), VDD)
    assert rise == pytest.approx(400e-12, abs=0.01e-12)
    assert fall == pytest.approx(450e-12, abs=0.01e-12)


def test_missing_crossing_raises():
    found = delay_case("delay_no_rise.txt")
    with pytest.raises(DeltaError, match="0 rising crossings"):
        delay(found.time, found["pstar"], found["p"], VDD, True)
    with pytest.raises(DeltaError, match="0 rising crossings"):
        delays(found, VDD)


def test_output_ahead_of_input_raises():
    found = delay_case("delay.txt")
    with pytest.raises(DeltaError, match="before"):
        delay(found.time, found["p"], found["pstar"], VDD, False)


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

def test_missing_output_raises(tmp_path):
    with pytest.raises(DeltaError, match="missing"):
        waveforms((CASES / "strike_output.txt").read_text(), tmp_path / "strike.txt", delta.STRIKE_NODES, STRIKE_STOP)


def test_error_in_the_log_raises():
    with pytest.raises(DeltaError, match="Timestep too small"):
        waveforms((CASES / "strike_error_output.txt").read_text(), CASES / "strike.txt", delta.STRIKE_NODES, STRIKE_STOP)


def test_clean_log_gives_the_waveforms():
    found = waveforms((CASES / "strike_output.txt").read_text(), CASES / "strike.txt", delta.STRIKE_NODES, STRIKE_STOP)
    assert len(found.time) == 11


def test_garbled_line_raises():
    with pytest.raises(DeltaError, match="line 6 not understood"):
        strike("strike_garbled.txt")


def test_other_columns_raise():
    with pytest.raises(DeltaError, match="expected the columns"):
        read_waveforms(CASES / "strike.txt", ["high", "middle"], STRIKE_STOP)


def test_run_cut_short_raises():
    with pytest.raises(DeltaError, match="before the end of the run"):
        read_waveforms(CASES / "strike.txt", delta.STRIKE_NODES, 2 * STRIKE_STOP)


# ----------------------------------------------------------------------------
# Decks and charge constant
# ----------------------------------------------------------------------------

def test_strike_deck_wires_both_states():
    lines = strike_deck("strike", Path("header.spice"), CASES / "cells.spice", VDD, SPEC).splitlines()
    assert "Xdrive_high in_high high vdd vss sg13g2_inv_1" in lines
    assert "Xload_high high load_high vdd vss sg13g2_inv_1" in lines
    assert "Xdrive_low in_low low vdd vss sg13g2_inv_1" in lines
    assert "Vin_low in_low 0 1.2" in lines
    sources = [line.split()[:3] for line in lines if line.startswith("I")]
    assert sources == [["Ihigh_beta", "high", "vss"], ["Ihigh_alpha", "high", "vss"],
                       ["Ilow_beta", "vdd", "low"], ["Ilow_alpha", "vdd", "low"]]


def test_delay_deck_wires_the_assembly():
    lines = delay_deck("delay", Path("header.spice"), CASES / "cells.spice", VDD).splitlines()
    assert "Xstar pstar in vdd vss sg13g2_inv_4" in lines
    assert "Xdelay pstar p vdd vss imsep_dly_1" in lines
    assert "Xcwsp pstar p y vdd vss imsep_cwsp_2" in lines

    source = next(line for line in lines if line.startswith("Vin "))
    points = [float(word) for word in re.search(r"PWL\((.*)\)", source)[1].split()]
    times, volts = points[0::2], points[1::2]
    assert volts == [0, 0, VDD, VDD, 0]
    assert (times[2] - times[1]) * 0.6 == pytest.approx(50e-12)
    assert (times[4] - times[3]) * 0.6 == pytest.approx(50e-12)


def test_netlist_without_a_cell_raises(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "cells.spice").read_text().replace("sg13g2_inv_4", "sg13g2_inv_2"))
    with pytest.raises(DeltaError, match="defines no sg13g2_inv_4"):
        check_ports(netlist)


def test_netlist_with_other_ports_raises(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "cells.spice").read_text().replace("imsep_dly_1 A X", "imsep_dly_1 A Y"))
    with pytest.raises(DeltaError, match="imsep_dly_1 has ports A Y VDD VSS"):
        check_ports(netlist)


def test_charge_constant_check():
    found = charge_constant()
    check_charge_constant(SPEC)
    check_charge_constant(dataclasses.replace(SPEC, charge_constant=found + 0.99e-5))
    check_charge_constant(dataclasses.replace(SPEC, charge_constant=found - 0.99e-5))
    for wrong in (found + 1.01e-5, found - 1.01e-5, charge_constant(density_g_cm3=2.42)):
        with pytest.raises(DeltaError, match="differs"):
            check_charge_constant(dataclasses.replace(SPEC, charge_constant=wrong))


# ----------------------------------------------------------------------------
# Bench command
# ----------------------------------------------------------------------------

def test_command_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert delta.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_HEADER is not set" in captured.err


def test_command_without_netlist_fails(monkeypatch, capsys, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    settings = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": tmp_path / "cells.spice", "SIGNOFF_DIR": tmp_path,
                "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25"}
    for name, value in settings.items():
        monkeypatch.setenv(name, str(value))
    assert delta.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "cell netlist" in captured.err


# ----------------------------------------------------------------------------
# Hand case
# ----------------------------------------------------------------------------

def crossing(charge, tau_alpha, tau_beta, ohms, volts, low, high):
    """Time in (low, high) at which the strike current through ohms gives volts, by bisection."""
    rising = current(low, charge, tau_alpha, tau_beta) * ohms < volts
    for _ in range(200):
        middle = (low + high) / 2
        if (current(middle, charge, tau_alpha, tau_beta) * ohms < volts) == rising:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def hand_width(charge, tau_alpha, tau_beta, ohms, volts):
    peak = peak_time(tau_alpha, tau_beta)
    return (crossing(charge, tau_alpha, tau_beta, ohms, volts, peak, 50 * tau_alpha)
            - crossing(charge, tau_alpha, tau_beta, ohms, volts, 0.0, peak))


def test_resistor_glitch_matches_hand(tmp_path, kit):
    ohms, threshold = 10e3, VDD / 2
    charge, alpha, beta = SPEC.design_charge, SPEC.tau_alpha, SPEC.tau_beta
    deck = [
        *(CASES / "resistor.cir").read_text().splitlines(),
        *exp_sources("high", "high", "0", charge, STRIKE_ONSET, alpha, beta),
        *exp_sources("low", "0", "low", charge, STRIKE_ONSET, alpha, beta),
        *control("resistor", ["high", "low"], STRIKE_STOP),
    ]
    found = simulate(tmp_path, "resistor", "\n".join(deck) + "\n", ["high", "low"], STRIKE_STOP)

    expected = hand_width(charge, alpha, beta, ohms, threshold)
    assert glitch_width(found.time, found["high"], VDD, VDD, STRIKE_ONSET) == pytest.approx(expected, rel=0.01)
    assert glitch_width(found.time, found["low"], 0.0, VDD, STRIKE_ONSET) == pytest.approx(expected, rel=0.01)

    # Twice the charge or half of tau_alpha moves the width far past 1%
    assert abs(hand_width(2 * charge, alpha, beta, ohms, threshold) / expected - 1) > 0.1
    assert abs(hand_width(charge, alpha / 2, beta, ohms, threshold) / expected - 1) > 0.1
