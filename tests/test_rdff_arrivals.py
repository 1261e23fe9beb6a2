# ----------------------------------------------------------------------------
# test_rdff_arrivals.py    Q path arrivals of the CLK to Q study
# ----------------------------------------------------------------------------


import numpy as np
import pytest

from study_module import load

arrivals = load("rdff_arrivals", "rdff_clkq", "arrivals.py")

ArrivalError = arrivals.ArrivalError
VDD = 1.2

DECK = """\
* imsep_rdff_1 beside sg13g2_dfrbp_1 at tt, 1.2 V, 25 C
.include {folder}/header.spice
.include {folder}/cells.spice
Vvdd_rdff vdd_rdff 0 1.2
.control
tran 1e-12 9.4e-08 0 1e-12
wrdata function.txt v(clk) v(q_rdff)
.endc
.end
"""


def bench(tmp_path, text=DECK):
    folder = tmp_path / "tt"
    folder.mkdir()
    for name in ("header.spice", "cells.spice", ".spiceinit"):
        (folder / name).write_text("* stand-in\n")
    source = folder / "function.sp"
    source.write_text(text.format(folder=folder))
    return source


def steps(time, high, moves, width=50e-12):
    """A wave from one rail, with a straight 50 ps edge at each move time."""
    value = np.full_like(time, VDD if high else 0.0)
    for at in moves:
        share = np.clip((time - at) / width + 0.5, 0, 1)
        value = value + (-VDD if high else VDD) * share
        high = not high
    return value


def waves(rise, fall):
    """CLK rises at 6 and 18 ns and falls at 12 ns; Q rises after the first
    rising edge and falls after the second, each net delayed as given (ps)."""
    time = np.linspace(0, 30e-9, 60001)
    first, low, second = 6e-9, 12e-9, 18e-9
    found = {"time": time, "clk": steps(time, False, [first, low, second])}
    for net, rising in arrivals.NETS:
        if net in ("sa", "sb"):
            moves = [first + rise[net] * 1e-12, second + fall[net] * 1e-12]
        else:
            moves = [first + rise[net] * 1e-12, low + 100e-12, second + fall[net] * 1e-12]
        found[f"xrdff.{net}"] = steps(time, rising < 0, moves)
    for wave, name in (("q_rdff", "Q"), ("q_kit", "kit Q")):
        found[wave] = steps(time, False, [first + rise[name] * 1e-12, second + fall[name] * 1e-12])
    return found


RISE = {"clkn": 49.0, "clkpu": 88.0, "clkpl": 106.0, "sa": 105.0, "sb": 176.0, "Q": 236.0, "kit Q": 196.0}
FALL = {"clkn": 48.0, "clkpu": 90.0, "clkpl": 105.0, "sa": 139.0, "sb": 191.0, "Q": 237.0, "kit Q": 192.0}


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_probe_deck(tmp_path):
    source = bench(tmp_path)
    deck = arrivals.probe_deck(source, tmp_path / "work").read_text()
    assert f".include {source.parent}/cells.spice" in deck
    assert "tran 1e-12 30.0e-9 0 1e-12" in deck
    assert "wrdata arrivals.txt v(clk) v(q_rdff) v(q_kit) v(xrdff.clkn)" in deck
    assert (tmp_path / "work" / ".spiceinit").is_file()


def test_probe_deck_missing(tmp_path):
    with pytest.raises(ArrivalError, match="missing; run signoff run first"):
        arrivals.probe_deck(tmp_path / "tt" / "function.sp", tmp_path / "work")


def test_probe_deck_not_the_bench(tmp_path):
    source = bench(tmp_path, DECK.replace("wrdata function.txt v(clk) v(q_rdff)\n", ""))
    with pytest.raises(ArrivalError, match="not a deck of the rdff_function bench"):
        arrivals.probe_deck(source, tmp_path / "work")


def test_probe_deck_include_missing(tmp_path):
    source = bench(tmp_path)
    (source.parent / "cells.spice").unlink()
    with pytest.raises(ArrivalError, match="includes cells.spice, which is missing"):
        arrivals.probe_deck(source, tmp_path / "work")


def test_supply(tmp_path):
    source = bench(tmp_path)
    assert arrivals.supply(source) == 1.2
    source.write_text(DECK.replace("Vvdd_rdff", "Vvdd_other").format(folder=tmp_path))
    with pytest.raises(ArrivalError, match="sets no Vvdd_rdff"):
        arrivals.supply(source)


# ----------------------------------------------------------------------------
# Waves and measures
# ----------------------------------------------------------------------------

def test_read_waves_missing(tmp_path):
    with pytest.raises(ArrivalError, match="is missing"):
        arrivals.read_waves(tmp_path / "arrivals.txt")


def test_read_waves_garbled(tmp_path):
    path = tmp_path / "arrivals.txt"
    path.write_text("time v(clk)\n0 0.0\n1e-9 oops\n")
    with pytest.raises(ArrivalError, match="can't be read"):
        arrivals.read_waves(path)


def test_read_waves_short_of_columns(tmp_path):
    path = tmp_path / "arrivals.txt"
    path.write_text("time v(clk)\n0 0.0\n1e-9 1.2\n")
    with pytest.raises(ArrivalError, match="holds 2 columns"):
        arrivals.read_waves(path)


def test_crossing_both_senses():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.2, 1.2, 0.0, 0.0])
    assert arrivals.crossing(time, value, 0.0, 0.6, 1) == pytest.approx(0.5)
    assert arrivals.crossing(time, value, 0.0, 0.6, -1) == pytest.approx(2.5)


def test_crossing_after_the_start_only():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.2, 0.0, 1.2, 1.2])
    assert arrivals.crossing(time, value, 1.5, 0.6, 1) == pytest.approx(2.5)


def test_crossing_before_the_end_only():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 0.0, 0.0, 1.2, 1.2])
    assert arrivals.crossing(time, value, 0.0, 0.6, 1, 3.5) == pytest.approx(2.5)
    with pytest.raises(ArrivalError, match="no rising crossing of 0.6 V from 0 to 2 s"):
        arrivals.crossing(time, value, 0.0, 0.6, 1, 2.0)


def test_crossing_none():
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(ArrivalError, match="no falling crossing"):
        arrivals.crossing(time, np.zeros(3), 0.0, 0.6, -1)


# Hand check: each net is drawn with 50 ps edges at known delays after CLK,
# unequal between the two edges, so the arrivals must return those delays at
# the right edge, and a net that moves the wrong way must fail.
def test_arrivals_hand_check():
    found = arrivals.arrivals(waves(RISE, FALL), VDD)
    assert found["rise"] == pytest.approx(RISE, abs=0.15)
    assert found["fall"] == pytest.approx(FALL, abs=0.15)


def test_arrivals_wrong_sense():
    found = waves(RISE, FALL)
    found["xrdff.sa"] = VDD - found["xrdff.sa"]
    with pytest.raises(ArrivalError, match="no rising crossing"):
        arrivals.arrivals(found, VDD)
