# ----------------------------------------------------------------------------
# test_function.py         rdff_function bench: sequence, measures, hand cells
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np
import pytest

from imsep import function
from imsep.function import (CAPTURE, CELL, CHARGE_EDGES, CHARGE_WINDOW, DELAY_EDGES, ENERGY_EDGES, ENERGY_WINDOW,
                            INPUT_LEAD, KIT, LOAD, PERIOD, QUIET, RESETS, SEQUENCE, FunctionError, Measured, Sample,
                            changes, check_ports, clock_energy, clock_to_q, columns, d_capacitance, deck, expected,
                            falling, figures, level, pwl, read_columns, reset_time, results, rising, samples, simulate,
                            stop, wrong_samples)
from imsep.strike.delta import DeltaError

CASES  = Path(__file__).resolve().parent / "cases" / "function"
HAND   = CASES / "hand.spice"
HEADER = CASES / "header.spice"
VDD    = 1.2
PS, FF, FJ = 1e-12, 1e-15, 1e-15

# Figures are compared in ps, fF and fJ, since pytest.approx would let any
# value in seconds or farads pass within its absolute 1e-12.

# hand.spice: Q resistors, D and master capacitors, clock capacitors
HAND_CELLS = {
    CELL: {"up": 20e3, "down": 10e3, "d": 2 * FF + 1 * FF, "rise": 10 * FF, "fall": 5 * FF},
    KIT:  {"up": 30e3, "down": 15e3, "d": 4 * FF + 1 * FF, "rise": 20 * FF, "fall": 15 * FF},
}


def swapped(cycle):
    return cycle.cws if cycle.eqglb else cycle.d


def pwl_points(text):
    points = [float(word) for word in re.search(r"PWL\((.*)\)", text)[1].split()]
    return points[0::2], points[1::2]


# ----------------------------------------------------------------------------
# Sequence and expected states
# ----------------------------------------------------------------------------

def test_expected_states_of_the_recompute_flip_flop():
    found = [sample.level for sample in expected(CAPTURE[CELL])]
    assert found == [0, 1, 1, 1, 0, 0, 0, 1, 0, 1,
                     0, 1, 1, 0, 1, 0,
                     0, 0, 1, 0, 0, 1, 0]


def test_kit_is_judged_on_the_d_path_only():
    kit, cell = samples(KIT), samples(CELL)
    assert len(cell) == len(SEQUENCE)
    assert [sample.edge for sample in cell if not sample.eqglb] == [10, 11, 12, 13, 14, 15]
    assert all(sample.eqglb for sample in kit)
    assert [sample.time for sample in kit] == [sample.time for sample in cell if sample.eqglb]
    assert [sample.level for sample in kit] == [sample.level for sample in cell if sample.eqglb]


def test_wrong_path_shows_at_every_captured_sample():
    reset = {sample.time for sample in expected(lambda cycle: 1) if sample.level == 0}
    right, wrong = expected(CAPTURE[CELL]), expected(swapped)
    for good, bad in zip(right, wrong):
        if good.time not in reset:
            assert good.level != bad.level, f"edge {good.edge}"
    assert sum(good.level != bad.level for good, bad in zip(right, wrong)) == 19


def test_reset_asserted_and_released_at_both_clock_levels():
    found = {(new, level("clk", time + function.ramp())) for time, new in changes()["reset_b"]}
    assert found == {(0, 0), (0, 1), (1, 0), (1, 1)}
    for edge, _, _ in RESETS:
        assert SEQUENCE[edge].d == 1


def test_reset_clears_until_the_edge_after_release():
    found = {sample.edge: sample.level for sample in expected(CAPTURE[CELL])}
    # released at 18 with CLK low and at 20 with CLK high
    assert [found[edge] for edge in (16, 17, 18, 19, 20, 21)] == [0, 0, 1, 0, 0, 1]
    assert reset_time(16, "high") == rising(16) + PERIOD / 4
    with pytest.raises(FunctionError, match="neither high nor low"):
        reset_time(16, "middle")


def test_charge_edges_move_d_with_clk_low():
    for edge, rises in ((CHARGE_EDGES["rise"], 1), (CHARGE_EDGES["fall"], 0)):
        at = rising(edge) - INPUT_LEAD
        start, end = at - CHARGE_WINDOW[0], at + CHARGE_WINDOW[1]
        assert (at, rises) in changes()["d"]
        assert level("clk", start) == level("clk", end) == 0

        # the CLK fall before has ended 0.2 ns ahead of the window
        assert not [time for name in ("cws", "eqglb", "reset_b", "clk") for time, _ in changes()[name]
                    if start - function.ramp() - 0.2e-9 <= time <= end]


def test_energy_edges_have_every_input_steady():
    held = []
    for edge in ENERGY_EDGES:
        start = rising(edge) - ENERGY_WINDOW[0] - QUIET
        end = falling(edge) + ENERGY_WINDOW[1] + QUIET
        moving = [time for name in ("d", "cws", "eqglb", "reset_b") for time, _ in changes()[name]
                  if start - 0.2e-9 <= time <= end]
        assert not moving, f"edge {edge}"
        held.append(level("d", rising(edge)))
    assert held == [1, 0]


def test_delay_edges_move_q():
    found = {sample.edge: sample.level for sample in expected(CAPTURE[CELL])}
    assert (found[DELAY_EDGES["rise"] - 1], found[DELAY_EDGES["rise"]]) == (0, 1)
    assert (found[DELAY_EDGES["fall"] - 1], found[DELAY_EDGES["fall"]]) == (1, 0)


@pytest.mark.parametrize("signal", ["clk", "d", "cws", "eqglb", "reset_b"])
def test_inputs_are_straight_edges_of_50_ps(signal):
    times, volts = pwl_points(pwl(signal, VDD))
    assert volts[0] == function.initial()[signal] * VDD
    for start in range(1, len(times) - 1, 2):
        assert (times[start + 1] - times[start]) * 0.6 / PS == pytest.approx(50, rel=1e-4)
        assert abs(volts[start + 1] - volts[start]) == pytest.approx(VDD)


# ----------------------------------------------------------------------------
# Levels
# ----------------------------------------------------------------------------

def levels(q, q_n, state, vdd=VDD):
    time = np.array([0.0, 1e-9])
    return wrong_samples(time, np.full(2, q), np.full(2, q_n), [Sample(0.5e-9, state, 1, 1)], vdd, "cell")


@pytest.mark.parametrize("vdd", [1.2, 1.08])
@pytest.mark.parametrize("state", [0, 1])
def test_level_ten_percent_from_its_rail_is_right(vdd, state):
    high, low = 0.9 * vdd, 0.1 * vdd
    q, q_n = (high, low) if state else (low, high)
    assert levels(q, q_n, state, vdd) == []


@pytest.mark.parametrize("vdd", [1.2, 1.08])
@pytest.mark.parametrize("state", [0, 1])
@pytest.mark.parametrize("pin", ["Q", "Q_N"])
def test_level_just_past_ten_percent_is_wrong(vdd, state, pin):
    volts = {"Q": vdd * state, "Q_N": vdd * (1 - state)}
    past = 0.1 * vdd + 1e-6
    volts[pin] += -past if volts[pin] else past
    found = levels(volts["Q"], volts["Q_N"], state, vdd)
    assert len(found) == 1
    assert found[0].startswith(f"cell {pin} at 0.500 ns")


def test_each_pin_counts_as_a_sample():
    assert len(levels(VDD / 2, VDD / 2, 1)) == 2
    assert len(levels(0.0, VDD, 1)) == 2


def test_sample_outside_the_run_raises():
    time = np.array([0.0, 1e-9])
    with pytest.raises(FunctionError, match="outside the run"):
        wrong_samples(time, time, time, [Sample(2e-9, 1, 1, 1)], VDD, "cell")


# ----------------------------------------------------------------------------
# Measures on drawn waves
# ----------------------------------------------------------------------------

def edge(time, start, length, rises):
    share = np.clip((time - start) / length, 0, 1)
    return VDD * (share if rises else 1 - share)


@pytest.mark.parametrize("rises", [True, False])
def test_clock_to_q_of_known_ramps(rises):
    time = np.linspace(0, stop(), 200001)
    at = rising(4)
    clk = edge(time, at, 100 * PS, True)
    q = edge(time, at + 250 * PS, 40 * PS, rises)
    assert clock_to_q(time, clk, q, VDD, 4, rises, "cell") / PS == pytest.approx(220, abs=0.01)
    with pytest.raises(FunctionError, match="0 (rising|falling) crossings"):
        clock_to_q(time, clk, q, VDD, 4, not rises, "cell")


def test_q_ahead_of_clk_raises():
    time = np.linspace(0, stop(), 200001)
    clk = edge(time, rising(1), 100 * PS, True)
    q = edge(time, rising(1) - 50 * PS, 40 * PS, True)
    with pytest.raises(FunctionError, match="before CLK"):
        clock_to_q(time, clk, q, VDD, 1, True, "cell")


# A capacitor on the D source: the source's current is -C dV/dt.
@pytest.mark.parametrize("name", ["rise", "fall"])
def test_d_capacitance_of_a_capacitor(name):
    time = np.linspace(0, stop(), 400001)
    start = rising(CHARGE_EDGES[name]) - INPUT_LEAD
    d = edge(time, start, function.ramp(), name == "rise")
    current = -2.5 * FF * np.gradient(d, time)
    assert d_capacitance(time, d, current, VDD, CHARGE_EDGES[name], "cell") / FF == pytest.approx(2.5, rel=1e-3)
    with pytest.raises(FunctionError, match="not a positive load"):
        d_capacitance(time, d, -current, VDD, CHARGE_EDGES[name], "cell")


def test_d_capacitance_without_a_d_edge_raises():
    time = np.linspace(0, stop(), 1001)
    with pytest.raises(FunctionError, match="not a full edge"):
        d_capacitance(time, np.zeros_like(time), np.zeros_like(time), VDD, 2, "cell")


# The supply gives C V2 to a capacitor it charges. The standing current,
# 2 uA before the window and 4 uA after, is taken as 3 uA inside it.
def test_clock_energy_less_the_standing_current():
    time = np.linspace(0, stop(), 400001)
    at = rising(2)
    voltage = edge(time, at, 20 * PS, True)
    start, end = at - ENERGY_WINDOW[0], at + ENERGY_WINDOW[1]
    standing = np.select([time < start, time > end], [2e-6, 4e-6], 3e-6)
    current = -(10 * FF * np.gradient(voltage, time) + standing)
    assert clock_energy(time, current, VDD, at) / FJ == pytest.approx(10 * VDD ** 2, rel=1e-3)


def test_window_outside_the_run_raises():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(FunctionError, match="outside the run"):
        clock_energy(time, np.zeros_like(time), VDD, 0.5e-9)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def measured(wrong=0, d_rise=2 * FF, d_fall=3 * FF, rise=(4 * FJ, 6 * FJ), fall=(8 * FJ, 12 * FJ)):
    return Measured(tuple(["wrong"] * wrong), 200 * PS, 250 * PS, d_rise, d_fall, rise, fall)


def test_figures_name_each_cell():
    found = figures(measured(wrong=3), measured())
    assert found["errors"] == 3
    assert found["kit_errors"] == 0
    assert found["clk_q_rise_ps"] == pytest.approx(200)
    assert found["kit_clk_q_fall_ps"] == pytest.approx(250)
    assert list(found)[:2] == ["errors", "kit_errors"]


@pytest.mark.parametrize("d_rise, d_fall", [(2 * FF, 3 * FF), (3 * FF, 2 * FF)])
@pytest.mark.parametrize("rise, fall", [((4 * FJ, 6 * FJ), (8 * FJ, 12 * FJ)), ((6 * FJ, 4 * FJ), (12 * FJ, 8 * FJ))])
def test_capacitance_and_energies_are_means(d_rise, d_fall, rise, fall):
    found = figures(measured(d_rise=d_rise, d_fall=d_fall, rise=rise, fall=fall), measured(wrong=1))
    assert found["d_cap_ff"] == pytest.approx(2.5)
    assert found["clk_rise_fj"] == pytest.approx(5.0)
    assert found["clk_fall_fj"] == pytest.approx(10.0)
    assert found["kit_errors"] == 1


# ----------------------------------------------------------------------------
# Hand cells through ngspice
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def hand(tmp_path_factory, kit):
    return function.measure(tmp_path_factory.mktemp("hand"), HEADER, HAND, VDD, "hand")


def test_hand_cells_have_no_wrong_samples(hand):
    assert hand["errors"] == 0
    assert hand["kit_errors"] == 0


# Q charges 8 fF through one resistor once CLK passes its midpoint, so it
# passes its own midpoint R C ln 2 later.
@pytest.mark.parametrize("cell, prefix", [(CELL, ""), (KIT, "kit_")])
def test_hand_clock_to_q_is_rc_ln2(hand, cell, prefix):
    values = HAND_CELLS[cell]
    assert hand[f"{prefix}clk_q_rise_ps"] == pytest.approx(values["up"] * LOAD * math.log(2) / PS, rel=0.01)
    assert hand[f"{prefix}clk_q_fall_ps"] == pytest.approx(values["down"] * LOAD * math.log(2) / PS, rel=0.01)


@pytest.mark.parametrize("cell, prefix", [(CELL, ""), (KIT, "kit_")])
def test_hand_d_capacitance_is_q_over_v(hand, cell, prefix):
    assert hand[f"{prefix}d_cap_ff"] == pytest.approx(HAND_CELLS[cell]["d"] / FF, rel=0.005)


# Each CLK edge charges one capacitor from VDD, which gives it C V2, while
# a 1.2 or 2.4 Mohm leak stands across the supply.
@pytest.mark.parametrize("cell, prefix", [(CELL, ""), (KIT, "kit_")])
def test_hand_clock_energy_is_c_v_squared(hand, cell, prefix):
    values = HAND_CELLS[cell]
    assert hand[f"{prefix}clk_rise_fj"] == pytest.approx(values["rise"] * VDD ** 2 / FJ, rel=0.02)
    assert hand[f"{prefix}clk_fall_fj"] == pytest.approx(values["fall"] * VDD ** 2 / FJ, rel=0.02)


def test_swapped_paths_are_counted(tmp_path, kit):
    text = deck("swapped", "function", HEADER, CASES / "hand_swapped.spice", VDD)
    found = simulate(tmp_path, "function", text, columns(), stop())
    wrong = wrong_samples(found.time, found["v(q_rdff)"], found["v(q_n_rdff)"], samples(CELL), VDD, CELL)
    differ = [good for good, bad in zip(expected(CAPTURE[CELL]), expected(swapped)) if good.level != bad.level]
    assert len(wrong) == 2 * len(differ) == 38
    assert wrong_samples(found.time, found["v(q_kit)"], found["v(q_n_kit)"], samples(KIT), VDD, KIT) == []


@pytest.fixture
def bench(monkeypatch, tmp_path):
    for name, value in {"HEADER": HEADER, "NETLIST": HAND, "DIR": tmp_path, "CORNER": "tt", "TEMP": "25",
                        "VDD": "1.2"}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    return tmp_path


def test_bench_command_prints_figures(bench, capsys, kit):
    assert function.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["errors"] == "0.000"
    assert float(printed["kit_d_cap_ff"]) == pytest.approx(5.0, rel=0.005)


def test_bench_command_without_the_kit_fails(bench, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(bench / "nokit"))
    assert function.main() == 1
    assert "no ihp-sg13g2 kit" in capsys.readouterr().err


def test_bench_command_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert function.main() == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

def test_clean_output_is_read():
    found = results((CASES / "function_output.txt").read_text(), CASES / "function.txt", columns(), stop())
    assert len(found.time) == 6
    assert set(found.volts) == set(columns())


def test_missing_output_raises(tmp_path):
    with pytest.raises(FunctionError, match="missing"):
        results((CASES / "function_output.txt").read_text(), tmp_path / "function.txt", columns(), stop())


def test_error_in_the_log_raises():
    with pytest.raises(FunctionError, match="Timestep too small"):
        results((CASES / "function_error_output.txt").read_text(), CASES / "function.txt", columns(), stop())


def test_garbled_output_raises():
    with pytest.raises(FunctionError, match="line 5 not understood"):
        read_columns(CASES / "function_garbled.txt", columns(), stop())


def test_output_cut_in_a_line_raises():
    with pytest.raises(FunctionError, match="line 7 not understood"):
        read_columns(CASES / "function_cut.txt", columns(), stop())


def test_output_that_ends_early_raises():
    with pytest.raises(FunctionError, match="before the end of the run"):
        read_columns(CASES / "function_short.txt", columns(), stop())


def test_other_columns_raise():
    with pytest.raises(FunctionError, match="expected the columns"):
        read_columns(CASES / "function.txt", columns()[::-1], stop())


def test_empty_output_raises(tmp_path):
    (tmp_path / "function.txt").write_text("")
    with pytest.raises(FunctionError, match="starts with 'nothing'"):
        read_columns(tmp_path / "function.txt", columns(), stop())


def test_repeated_time_raises(tmp_path):
    lines = (CASES / "function.txt").read_text().splitlines()
    (tmp_path / "function.txt").write_text("\n".join([*lines[:3], lines[2], *lines[3:]]) + "\n")
    with pytest.raises(FunctionError, match="time does not increase"):
        read_columns(tmp_path / "function.txt", columns(), stop())


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_deck_wires_both_cells_by_port_name():
    lines = deck("function", "function", HEADER, HAND, VDD).splitlines()
    assert "Xrdff d_rdff cws eqglb clk reset_b q_rdff q_n_rdff vdd_rdff vss imsep_rdff_1" in lines
    assert "Xkit q_kit q_n_kit clk d_kit reset_b vdd_kit vss sg13g2_dfrbp_1" in lines
    assert "Cload_rdff q_rdff 0 8e-15" in lines
    assert "Cload_kit q_kit 0 8e-15" in lines
    assert "Vvdd_rdff vdd_rdff 0 1.2" in lines
    assert f"wrdata function.txt {' '.join(columns())}" in lines
    assert f"tran 1e-12 {stop():g} 0 1e-12" in lines


def test_both_cells_see_the_same_d():
    lines = deck("function", "function", HEADER, HAND, VDD).splitlines()
    sources = {line.split()[0]: line.split(None, 3)[3] for line in lines if line.startswith("Vd_")}
    assert sources["Vd_rdff"] == sources["Vd_kit"] == pwl("d", VDD)


def test_netlist_without_the_kit_cell_raises(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(HAND.read_text().replace("sg13g2_dfrbp_1", "sg13g2_dfrbp_2"))
    with pytest.raises(FunctionError, match="defines no sg13g2_dfrbp_1"):
        check_ports(netlist)


def test_netlist_with_other_ports_raises(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(HAND.read_text().replace("imsep_rdff_1 D CWS EQGLB", "imsep_rdff_1 D CWS EQ"))
    with pytest.raises(FunctionError, match="imsep_rdff_1 has ports D CWS EQ CLK"):
        check_ports(netlist)


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(DeltaError, match="missing"):
        check_ports(tmp_path / "cells.spice")
