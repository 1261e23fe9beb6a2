# ----------------------------------------------------------------------------
# test_strike_charge.py    Strike charge, waveform and limits
# ----------------------------------------------------------------------------

import math

import pytest

from imsep.strike.charge import (SpecError, charge_constant, charge_pc, current, exp_sources, load_strike,
                                 peak_current, peak_time)

TAU_ALPHA = 200e-12
TAU_BETA  = 50e-12
DESIGN_Q  = 207.2e-15

FULL_STRIKE = """
[strike]
tau_alpha_ps       = 200
tau_beta_ps        = 50
charge_constant    = 0.01036
collection_um      = 2.0
design_let         = 10
design_charge_pc   = 0.2072
bisection_low_fc   = 1
bisection_high_fc  = 2000
bisection_steps    = 8
bisection          = "geometric"
"""


# ----------------------------------------------------------------------------
# Deposited charge
# ----------------------------------------------------------------------------

def test_charge_constant_from_silicon():
    assert charge_constant() == pytest.approx(0.01036, rel=0.005)


def test_design_charge_from_let_and_depth():
    assert charge_pc(10, 2.0, charge_constant()) == pytest.approx(0.2072, rel=0.005)
    assert charge_pc(10, 2.0, 0.01036) == pytest.approx(0.2072, rel=1e-9)


def test_wrong_density_is_distinguishable():
    wrong = charge_constant(density_g_cm3=2.42)
    assert wrong == pytest.approx(0.0107, abs=0.0001)
    assert abs(wrong / 0.01036 - 1) > 0.02


# ----------------------------------------------------------------------------
# Waveform
# ----------------------------------------------------------------------------

def test_waveform_carries_the_charge():
    step = 0.05e-12
    samples = [current(index * step, DESIGN_Q, TAU_ALPHA, TAU_BETA) for index in range(int(5e-9 / step) + 1)]
    integral = step * (sum(samples) - (samples[0] + samples[-1]) / 2)
    assert integral == pytest.approx(DESIGN_Q, rel=1e-3)


def test_peak_matches_closed_form():
    assert peak_time(TAU_ALPHA, TAU_BETA) == pytest.approx(92.42e-12, rel=1e-3)
    assert peak_current(DESIGN_Q, TAU_ALPHA, TAU_BETA) == pytest.approx(0.6526e-3, rel=1e-3)

    step = 0.01e-12
    samples = [(current(index * step, DESIGN_Q, TAU_ALPHA, TAU_BETA), index * step) for index in range(50000)]
    highest, when = max(samples)
    assert when == pytest.approx(peak_time(TAU_ALPHA, TAU_BETA), abs=0.05e-12)
    assert highest == pytest.approx(peak_current(DESIGN_Q, TAU_ALPHA, TAU_BETA), rel=1e-6)


def test_waveform_is_zero_before_onset():
    assert current(-1e-12, DESIGN_Q, TAU_ALPHA, TAU_BETA) == 0.0
    assert current(0.0, DESIGN_Q, TAU_ALPHA, TAU_BETA) == 0.0


def test_exp_pair_sums_to_the_double_exponential():
    lines = exp_sources("strike", "y", "vss", DESIGN_Q, 0.5e-9, TAU_ALPHA, TAU_BETA)
    assert len(lines) == 2
    amplitude = DESIGN_Q / (TAU_ALPHA - TAU_BETA)
    fast, slow = (line.split("EXP(")[1].rstrip(")").split() for line in lines)
    assert [float(word) for word in fast] == pytest.approx([0, amplitude, 0.5e-9, TAU_BETA, 1, TAU_BETA])
    assert [float(word) for word in slow] == pytest.approx([0, -amplitude, 0.5e-9, TAU_ALPHA, 1, TAU_ALPHA])

    # Each EXP rises as A(1 - exp(-t/tau)) until its second delay
    def rise(level, tau, time):
        return level * (1 - math.exp(-time / tau))

    for time in (20e-12, 92.4e-12, 400e-12):
        total = rise(amplitude, TAU_BETA, time) + rise(-amplitude, TAU_ALPHA, time)
        assert total == pytest.approx(current(time, DESIGN_Q, TAU_ALPHA, TAU_BETA), rel=1e-9)


def test_exp_pair_takes_a_parameter():
    lines = exp_sources("strike", "vdd", "y", "strike_q", 0.5e-9, TAU_ALPHA, TAU_BETA)
    assert "{(strike_q)/1.5e-10}" in lines[0]
    assert "{-(strike_q)/1.5e-10}" in lines[1]
    assert all(line.split()[1:3] == ["vdd", "y"] for line in lines)


# ----------------------------------------------------------------------------
# Strike limits
# ----------------------------------------------------------------------------

def test_project_strike_limits_load():
    spec = load_strike()
    assert spec.tau_alpha == pytest.approx(200e-12)
    assert spec.tau_beta == pytest.approx(50e-12)
    assert spec.design_charge == pytest.approx(0.2072e-12)
    assert spec.bisection_steps == 8
    assert charge_pc(spec.design_let, spec.collection_um, spec.charge_constant) == pytest.approx(spec.design_charge_pc)


def test_missing_file_raises(tmp_path):
    with pytest.raises(SpecError, match="missing"):
        load_strike(tmp_path / "hardening.toml")


def test_missing_table_raises(tmp_path):
    path = tmp_path / "hardening.toml"
    path.write_text("[cwsp]\nhold_droop_pct = 10\n")
    with pytest.raises(SpecError, match=r"no \[strike\]"):
        load_strike(path)


def test_missing_key_raises(tmp_path):
    path = tmp_path / "hardening.toml"
    path.write_text(FULL_STRIKE.replace("tau_beta_ps        = 50\n", ""))
    with pytest.raises(SpecError, match="tau_beta_ps"):
        load_strike(path)


@pytest.mark.parametrize("value", ['"200"', "true", "nan", "[200]"])
def test_non_number_raises(tmp_path, value):
    path = tmp_path / "hardening.toml"
    path.write_text(FULL_STRIKE.replace("tau_alpha_ps       = 200", f"tau_alpha_ps       = {value}"))
    with pytest.raises(SpecError, match="tau_alpha_ps"):
        load_strike(path)


def test_full_table_loads(tmp_path):
    path = tmp_path / "hardening.toml"
    path.write_text(FULL_STRIKE)
    assert load_strike(path).bisection_high_fc == 2000
