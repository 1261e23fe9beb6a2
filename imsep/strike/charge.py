# ----------------------------------------------------------------------------
# charge.py                Strike charge and current waveform
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

from imsep.hardening import SPEC, SpecError, read

ELECTRON_CHARGE_C = 1.602176634e-19
PAIR_ENERGY_EV    = 3.6
SILICON_G_CM3     = 2.33

# ----------------------------------------------------------------------------
# Deposited charge
# ----------------------------------------------------------------------------

def charge_constant(density_g_cm3: float = SILICON_G_CM3, pair_energy_ev: float = PAIR_ENERGY_EV) -> float:
    """pC per (MeV cm2/mg * um) of track."""
    mev_per_um = density_g_cm3 * 1e3 * 1e-4
    pairs_per_um = mev_per_um * 1e6 / pair_energy_ev
    return pairs_per_um * ELECTRON_CHARGE_C * 1e12


def charge_pc(let: float, depth_um: float, constant: float) -> float:
    return constant * let * depth_um


# ----------------------------------------------------------------------------
# Double-exponential current
# ----------------------------------------------------------------------------

def current(time: float, charge: float, tau_alpha: float, tau_beta: float) -> float:
    """Strike current at a time after its onset, in the units of charge/time."""
    if time < 0:
        return 0.0
    return charge / (tau_alpha - tau_beta) * (math.exp(-time / tau_alpha) - math.exp(-time / tau_beta))


def peak_time(tau_alpha: float, tau_beta: float) -> float:
    return math.log(tau_alpha / tau_beta) * tau_alpha * tau_beta / (tau_alpha - tau_beta)


def peak_current(charge: float, tau_alpha: float, tau_beta: float) -> float:
    return current(peak_time(tau_alpha, tau_beta), charge, tau_alpha, tau_beta)


def exp_sources(name: str, source: str, sink: str, charge: str | float, delay: float,
                tau_alpha: float, tau_beta: float) -> list[str]:
    """Two ngspice current sources whose sum is the strike current from source to sink.

    Each EXP source rises as A*(1 - exp(-t/tau)), so the difference of a
    tau_beta rise and a tau_alpha rise of the same amplitude A = Q/(tau_alpha -
    tau_beta) is the double exponential. The charge can be a number (C) or a
    parameter expression. The second delay of each source is put at 1 s, far
    past any transient, because its fall phase must never start.
    """
    span = f"{tau_alpha - tau_beta:.6g}"
    amplitude = f"{{({charge})/{span}}}" if isinstance(charge, str) else f"{charge / (tau_alpha - tau_beta):.9g}"
    negative = f"{{-({charge})/{span}}}" if isinstance(charge, str) else f"{-charge / (tau_alpha - tau_beta):.9g}"
    return [
        f"I{name}_beta  {source} {sink} EXP(0 {amplitude} {delay:.6g} {tau_beta:.6g} 1 {tau_beta:.6g})",
        f"I{name}_alpha {source} {sink} EXP(0 {negative} {delay:.6g} {tau_alpha:.6g} 1 {tau_alpha:.6g})",
    ]


# ----------------------------------------------------------------------------
# Strike limits
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class StrikeSpec:
    tau_alpha_ps: float
    tau_beta_ps: float
    charge_constant: float
    collection_um: float
    design_let: float
    design_charge_pc: float
    bisection_low_fc: float
    bisection_high_fc: float
    bisection_steps: int

    @property
    def tau_alpha(self) -> float:
        return self.tau_alpha_ps * 1e-12

    @property
    def tau_beta(self) -> float:
        return self.tau_beta_ps * 1e-12

    @property
    def design_charge(self) -> float:
        return self.design_charge_pc * 1e-12


def load_strike(path: Path = SPEC) -> StrikeSpec:
    path, table = read(path)
    strike = table.get("strike")
    if not isinstance(strike, dict):
        raise SpecError(f"{path} has no [strike] table")

    def number(key):
        if key not in strike:
            raise SpecError(f"{path} [strike] has no {key}")
        value = strike[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SpecError(f"{path} [strike] {key} is not a number: {value!r}")
        return float(value)

    if strike.get("bisection") != "geometric":
        raise SpecError(f"{path} [strike] bisection is {strike.get('bisection')!r}, only geometric is known")
    steps = number("bisection_steps")
    if steps != int(steps) or steps < 1:
        raise SpecError(f"{path} [strike] bisection_steps is not a count: {steps}")
    spec = StrikeSpec(
        tau_alpha_ps=number("tau_alpha_ps"),
        tau_beta_ps=number("tau_beta_ps"),
        charge_constant=number("charge_constant"),
        collection_um=number("collection_um"),
        design_let=number("design_let"),
        design_charge_pc=number("design_charge_pc"),
        bisection_low_fc=number("bisection_low_fc"),
        bisection_high_fc=number("bisection_high_fc"),
        bisection_steps=int(steps),
    )
    if not spec.tau_alpha_ps > spec.tau_beta_ps > 0:
        raise SpecError(f"{path} [strike] needs tau_alpha_ps > tau_beta_ps > 0")
    if not 0 < spec.bisection_low_fc < spec.bisection_high_fc:
        raise SpecError(f"{path} [strike] needs 0 < bisection_low_fc < bisection_high_fc")
    return spec
