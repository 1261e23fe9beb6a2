# ----------------------------------------------------------------------------
# test_strike_probe.py     Strike deck parser, bisection and hand case
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from imsep.strike.charge import load_strike
from imsep.strike.probe import (Bracket, ProbeError, StrikeResult, bisect, evaluate, holds, least, parse_hold,
                                parse_strike, probe, upset)

CASES = Path(__file__).resolve().parent / "cases" / "strike"
SPEC  = load_strike()
LIMIT = SPEC.design_charge


def log(name):
    return (CASES / name).read_text()


def result(low_fc, high_fc, design_upset, design_charge=LIMIT):
    bracket = Bracket(low_fc * 1e-15, high_fc * 1e-15, held=True, upset=True)
    return StrikeResult("n+", 1.08, design_charge, 0.0 if design_upset else 1.0, design_upset, bracket, [])


# ----------------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------------

def test_good_log_parses():
    parsed = parse_strike(log("good.out"), 8)
    assert parsed.design_charge == pytest.approx(207.2e-15)
    assert parsed.design_extreme == pytest.approx(0.164009)
    assert parsed.steps[0] == pytest.approx((4.47214e-14, 0.976395))
    assert parsed.steps[3] == pytest.approx((1.85977e-13, 0.270123))
    assert parsed.bracket == pytest.approx((1.19135e-13, 1.22726e-13))


@pytest.mark.parametrize("name, message", [
    ("missing_value.out",  "garbled"),
    ("garbled_number.out", "garbled"),
    ("failed_measure.out", "failed measure"),
    ("error_line.out",     "ngspice error"),
])
def test_bad_log_raises(name, message):
    with pytest.raises(ProbeError, match=message):
        parse_strike(log(name), 8)


def test_missing_step_raises():
    text = log("good.out").replace("STEP 5 Q 1.46657E-13 VEXT 0.466722\n", "")
    with pytest.raises(ProbeError, match="steps 1 to 8"):
        parse_strike(text, 8)


def test_missing_bracket_raises():
    text = log("good.out").replace("BRACKET 1.19135E-13 1.22726E-13\n", "")
    with pytest.raises(ProbeError, match="bracket"):
        parse_strike(text, 8)


def test_hold_log_parses():
    assert parse_hold(log("hold.out")) == pytest.approx({"high": 0.000796458, "low": -0.000812548})


def test_hold_log_without_a_state_raises():
    with pytest.raises(ProbeError, match="per state"):
        parse_hold(log("hold.out").replace("HOLD low -0.000812548\n", ""))


# ----------------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------------

def test_upset_sense():
    assert upset("n+", 0.53, 1.08) and not upset("n+", 0.55, 1.08)
    assert upset("p+", 0.55, 1.08) and not upset("p+", 0.53, 1.08)
    with pytest.raises(ProbeError):
        upset("n", 0.5, 1.08)


def test_steps_give_the_bracket():
    parsed = parse_strike(log("good.out"), 8)
    bracket = bisect(parsed.steps, "n+", 1.2, SPEC)
    assert (bracket.low, bracket.high) == pytest.approx(parsed.bracket)
    assert bracket.held and bracket.upset


def test_steps_judged_in_the_wrong_sense_raise():
    parsed = parse_strike(log("good.out"), 8)
    with pytest.raises(ProbeError, match="bisection called for"):
        evaluate(parsed, "p+", 1.2, SPEC)


def test_untested_ends_are_flagged():
    low, high = SPEC.bisection_low_fc * 1e-15, SPEC.bisection_high_fc * 1e-15
    steps = []
    for _ in range(SPEC.bisection_steps):
        charge = float(f"{math.sqrt(low * high):.6g}")
        steps.append((charge, 1.0))
        low = charge
    bracket = bisect(steps, "n+", 1.2, SPEC)
    assert bracket.held and not bracket.upset
    assert bracket.high == SPEC.bisection_high_fc * 1e-15


# ----------------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------------

def test_bracket_just_above_the_limit_holds():
    assert holds(result(207.3, 213.5, design_upset=False), LIMIT)


def test_bracket_just_below_the_limit_fails():
    assert not holds(result(201.0, 207.1, design_upset=True), LIMIT)


def test_straddling_bracket_is_decided_by_the_design_strike():
    assert holds(result(204.0, 210.0, design_upset=False), LIMIT)
    assert not holds(result(204.0, 210.0, design_upset=True), LIMIT)


def test_disagreement_raises():
    with pytest.raises(ProbeError, match="not monotonic"):
        holds(result(207.3, 213.5, design_upset=True), LIMIT)
    with pytest.raises(ProbeError, match="not monotonic"):
        holds(result(201.0, 207.1, design_upset=False), LIMIT)


def test_undecided_raises():
    with pytest.raises(ProbeError, match="decides"):
        holds(result(204.0, 210.0, design_upset=False, design_charge=100e-15), LIMIT)


@pytest.mark.parametrize("order", [("high", "low"), ("low", "high")])
def test_least_state_in_either_order(order):
    values = {"high": result(258.0, 266.0, False), "low": result(266.0, 274.0, False)}
    assert least({state: values[state] for state in order}) == "high"
    values = {"high": result(266.0, 274.0, False), "low": result(258.0, 266.0, False)}
    assert least({state: values[state] for state in order}) == "low"


# ----------------------------------------------------------------------------
# Hand case: a bare 200 fF node, critical charge C*VDD/2 = 120 fC
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, junction", [("precharged_high", "n+"), ("precharged_low", "p+")])
def test_capacitor_node(tmp_path, name, junction):
    capacitance, vdd = 200e-15, 1.2
    circuit = (CASES / f"{name}.cir").read_text().splitlines()
    found = probe(tmp_path, "strike", name, [], circuit, "node", junction, vdd, SPEC)

    critical = capacitance * vdd / 2
    assert found.bracket.low < critical <= found.bracket.high * 1.001
    assert found.bracket.high / found.bracket.low < 1.04
    assert math.sqrt(found.bracket.low * found.bracket.high) == pytest.approx(critical, rel=0.10)

    # The n+ strike lowers the node and the p+ strike raises it, by Q/C
    swing = SPEC.design_charge / capacitance
    expected = vdd - swing if junction == "n+" else swing
    assert found.design_extreme == pytest.approx(expected, abs=0.005)
    assert found.design_upset
