# ----------------------------------------------------------------------------
# delta.py                 Delay of imsep_dly_1 against the strike glitch
# ----------------------------------------------------------------------------

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from imsep import spice
from imsep.paths import KitMissing
from imsep.strike.charge import SpecError, StrikeSpec, charge_constant, exp_sources, load_strike

STEP           = 1e-12
SETTLE         = 0.5e-9
RAIL_SHARE     = 0.02
CONSTANT_SLACK = 1e-5

STRIKE_ONSET   = 1e-9
STRIKE_STOP    = 5e-9
STRIKE_NODES   = ["high", "low"]

RAMP_20_80     = 50e-12
FALL_EDGE      = 1e-9
RISE_EDGE      = 6e-9
DELAY_STOP     = 11e-9
DELAY_NODES    = ["in", "pstar", "p"]

# Ports of every cell that the strike benches instantiate
PORTS = {
    "sg13g2_inv_1":   ["Y", "A", "VDD", "VSS"],
    "sg13g2_inv_4":   ["Y", "A", "VDD", "VSS"],
    "sg13g2_xnor2_1": ["Y", "A", "B", "VDD", "VSS"],
    "imsep_dly_1":    ["A", "X", "VDD", "VSS"],
    "imsep_cwsp_1":   ["A", "AD", "Y", "VDD", "VSS"],
    "imsep_cwsp_2":   ["A", "AD", "Y", "VDD", "VSS"],
}
CELLS = ("sg13g2_inv_1", "sg13g2_inv_4", "imsep_dly_1", "imsep_cwsp_2")


class DeltaError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Waveforms:
    time: np.ndarray
    volts: dict[str, np.ndarray]

    def __getitem__(self, node: str) -> np.ndarray:
        return self.volts[node]


def read_vectors(path: Path, vectors: list[str], keys: list[str], stop: float,
                 error: type = DeltaError) -> Waveforms:
    """The vectors that wrdata wrote, with wr_singlescale and wr_vecnames set, under the given keys."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path} is missing, so ngspice wrote no waveforms")
    lines = path.read_text(errors="replace").splitlines()
    columns = ["time", *vectors]
    if not lines or lines[0].split() != columns:
        found = lines[0].strip() if lines else "nothing"
        raise error(f"{path} starts with {found!r}, expected the columns {' '.join(columns)}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != len(columns) or not all(map(math.isfinite, values)):
            raise error(f"{path} line {number} not understood: {line.strip()!r}")
        rows.append(values)
    if len(rows) < 2:
        raise error(f"{path} holds {len(rows)} time points")

    data = np.array(rows).T
    time = data[0]
    if np.any(np.diff(time) <= 0):
        raise error(f"{path}: time does not increase at every point")
    if time[-1] < stop * (1 - 1e-9):
        raise error(f"{path} ends at {time[-1]:.4g} s, before the end of the run at {stop:.4g} s")
    return Waveforms(time, dict(zip(keys, data[1:])))


def read_waveforms(path: Path, nodes: list[str], stop: float) -> Waveforms:
    """The node voltages of a run, by node name."""
    return read_vectors(path, [f"v({node})" for node in nodes], nodes, stop)


def waveforms(text: str, path: Path, nodes: list[str], stop: float, read=read_waveforms,
              error: type = DeltaError) -> Waveforms:
    """The waveforms of a run, once its log shows no error."""
    try:
        spice.check(text)
    except spice.SpiceError as failure:
        raise error(str(failure)) from failure
    return read(path, nodes, stop)


def simulate(folder: Path, name: str, deck: str, nodes: list[str], stop: float, read=read_waveforms,
             error: type = DeltaError) -> Waveforms:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.txt"
    path.unlink(missing_ok=True)
    try:
        text = spice.run(folder, name, deck)
    except spice.SpiceError as failure:
        raise error(str(failure)) from failure
    return waveforms(text, path, nodes, stop, read, error)


def crossings(time: np.ndarray, voltage: np.ndarray, level: float, rising: bool) -> list[float]:
    over = voltage - level if rising else level - voltage
    at = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    share = -over[at] / (over[at + 1] - over[at])
    return list(time[at] + (time[at + 1] - time[at]) * share)


def on_rail(time: np.ndarray, voltage: np.ndarray, rail: float, vdd: float, start: float, stop: float,
            what: str) -> None:
    window = (time >= start) & (time <= stop)
    if not window.any():
        raise DeltaError(f"{what}: no time point between {start:.4g} s and {stop:.4g} s")
    worst = float(np.max(np.abs(voltage[window] - rail)))
    if worst > RAIL_SHARE * vdd:
        raise DeltaError(f"{what} is {worst * 1e3:.1f} mV off its {rail:g} V rail between "
                         f"{start * 1e9:.3g} ns and {stop * 1e9:.3g} ns")


def glitch_width(time: np.ndarray, voltage: np.ndarray, rail: float, vdd: float, onset: float,
                 name: str = "node", event: str = "strike") -> float:
    """Seconds from the crossing of VDD/2 away from the rail to the crossing back."""
    if rail not in (0.0, vdd):
        raise DeltaError(f"{name}: rail {rail:g} V is neither 0 nor VDD {vdd:g} V")
    on_rail(time, voltage, rail, vdd, 0.0, onset, f"{name} before the {event}")
    on_rail(time, voltage, rail, vdd, time[-1] - SETTLE, time[-1], f"{name} at the end of the run")

    leaving = rail == 0.0
    away = crossings(time, voltage, vdd / 2, leaving)
    back = crossings(time, voltage, vdd / 2, not leaving)
    if not away and not back:
        # A strike that never brings the node to VDD/2 leaves no glitch, so
        # its width is a true zero.
        return 0.0
    if len(away) != 1 or len(back) != 1:
        raise DeltaError(f"{name} crosses VDD/2 {len(away)} times away from its rail and {len(back)} times back, "
                         "expected one glitch")
    if not onset < away[0] < back[0]:
        raise DeltaError(f"{name} crosses VDD/2 at {away[0]:.4g} s and {back[0]:.4g} s, "
                         f"not in that order after the {event} at {onset:.4g} s")
    return back[0] - away[0]


def delay(time: np.ndarray, source: np.ndarray, target: np.ndarray, vdd: float, rising: bool,
          names: tuple[str, str] = ("input", "output")) -> float:
    """Seconds from the VDD/2 crossing of source to that of target, both on the same edge."""
    edge = "rising" if rising else "falling"
    starts = crossings(time, source, vdd / 2, rising)
    ends = crossings(time, target, vdd / 2, rising)
    if len(starts) != 1:
        raise DeltaError(f"{names[0]} has {len(starts)} {edge} crossings of VDD/2, expected one")
    if len(ends) != 1:
        raise DeltaError(f"{names[1]} has {len(ends)} {edge} crossings of VDD/2, expected one")
    if ends[0] <= starts[0]:
        raise DeltaError(f"{names[1]} crosses VDD/2 {edge} at {ends[0]:.4g} s, before {names[0]} at {starts[0]:.4g} s")
    return ends[0] - starts[0]


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(glitch_n_ps: float, glitch_p_ps: float, rise_ps: float, fall_ps: float) -> dict[str, float]:
    glitch = max(glitch_n_ps, glitch_p_ps)
    if glitch <= 0:
        raise DeltaError("neither strike brings the sg13g2_inv_1 output to VDD/2, so there is no glitch "
                         "to hold the delay against")
    if min(rise_ps, fall_ps) <= 0:
        raise DeltaError(f"delays of {rise_ps:g} ps and {fall_ps:g} ps are not positive")
    return {
        "glitch_n_ps": glitch_n_ps,
        "glitch_p_ps": glitch_p_ps,
        "glitch_ps":   glitch,
        "rise_ps":     rise_ps,
        "fall_ps":     fall_ps,
        "cover_ps":    min(rise_ps, fall_ps) - glitch,
        "excess_pct":  (max(rise_ps, fall_ps) / glitch - 1) * 100,
    }


def check_charge_constant(spec: StrikeSpec) -> float:
    # The specification states the constant to four figures, cut rather
    # than rounded (0.0103696 is given as 0.01036), so one unit of the
    # fourth figure is allowed.
    found = charge_constant()
    if abs(found - spec.charge_constant) > CONSTANT_SLACK:
        raise DeltaError(f"charge constant {found:.7f} pC per (MeV cm2/mg um) from silicon differs from "
                         f"the spec's {spec.charge_constant} by more than {CONSTANT_SLACK:g}")
    return found


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def subcircuit_ports(netlist: Path) -> dict[str, list[str]]:
    netlist = Path(netlist)
    if not netlist.is_file():
        raise DeltaError(f"cell netlist {netlist} is missing")
    text = netlist.read_text(errors="replace").replace("\n+", " ")
    found = {}
    for name, ports in re.findall(r"(?im)^\.subckt\s+(\S+)((?:[ \t]+[^\s=]+(?=\s|$))*)", text):
        found.setdefault(name.lower(), ports.split())
    return found


def check_ports(netlist: Path, cells: tuple[str, ...] = CELLS) -> dict[str, list[str]]:
    found = subcircuit_ports(netlist)
    for cell in cells:
        expected = PORTS[cell]
        if cell not in found:
            raise DeltaError(f"{netlist} defines no {cell}")
        if sorted(port.upper() for port in found[cell]) != sorted(expected):
            raise DeltaError(f"{netlist}: {cell} has ports {' '.join(found[cell])}, expected {' '.join(expected)}")
    return {cell: found[cell] for cell in cells}


def instance(name: str, cell: str, ports: list[str], **nets: str) -> str:
    wanted = {port.upper() for port in ports}
    if set(nets) != wanted:
        raise DeltaError(f"{name}: {cell} has ports {' '.join(ports)}, given {' '.join(nets)}")
    return f"X{name} {' '.join(nets[port.upper()] for port in ports)} {cell}"


def head(title: str, header: Path, netlist: Path, vdd: float) -> list[str]:
    return [
        f"* {title}",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        f"Vdd vdd 0 {vdd:.6g}",
        "Vss vss 0 0",
    ]


def control(name: str, nodes: list[str], stop: float) -> list[str]:
    return [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {STEP:g} {stop:g} 0 {STEP:g}",
        f"wrdata {name}.txt {' '.join(f'v({node})' for node in nodes)}",
        "quit",
        ".endc",
        ".end",
    ]


def strike_deck(title: str, header: Path, netlist: Path, vdd: float, spec: StrikeSpec) -> str:
    ports = check_ports(netlist)
    inverter = ports["sg13g2_inv_1"]
    charge, alpha, beta = spec.design_charge, spec.tau_alpha, spec.tau_beta
    lines = [
        *head(title, header, netlist, vdd),
        "",
        "* output high, n+ drain struck",
        "Vin_high in_high 0 0",
        instance("drive_high", "sg13g2_inv_1", inverter, A="in_high", Y="high", VDD="vdd", VSS="vss"),
        instance("load_high", "sg13g2_inv_1", inverter, A="high", Y="load_high", VDD="vdd", VSS="vss"),
        *exp_sources("high", "high", "vss", charge, STRIKE_ONSET, alpha, beta),
        "",
        "* output low, p+ drain struck",
        f"Vin_low in_low 0 {vdd:.6g}",
        instance("drive_low", "sg13g2_inv_1", inverter, A="in_low", Y="low", VDD="vdd", VSS="vss"),
        instance("load_low", "sg13g2_inv_1", inverter, A="low", Y="load_low", VDD="vdd", VSS="vss"),
        *exp_sources("low", "vdd", "low", charge, STRIKE_ONSET, alpha, beta),
        "",
        *control("strike", STRIKE_NODES, STRIKE_STOP),
    ]
    return "\n".join(lines) + "\n"


def delay_deck(title: str, header: Path, netlist: Path, vdd: float) -> str:
    ports = check_ports(netlist)
    ramp = RAMP_20_80 / 0.6
    edges = f"0 0 {FALL_EDGE:g} 0 {FALL_EDGE + ramp:.6g} {vdd:.6g} {RISE_EDGE:g} {vdd:.6g} {RISE_EDGE + ramp:.6g} 0"
    lines = [
        *head(title, header, netlist, vdd),
        "",
        "* P* inverter, then P through imsep_dly_1",
        f"Vin in 0 PWL({edges})",
        instance("star", "sg13g2_inv_4", ports["sg13g2_inv_4"], A="in", Y="pstar", VDD="vdd", VSS="vss"),
        instance("delay", "imsep_dly_1", ports["imsep_dly_1"], A="pstar", X="p", VDD="vdd", VSS="vss"),
        "",
        "* CWSP element as in the assembly",
        instance("cwsp", "imsep_cwsp_2", ports["imsep_cwsp_2"], A="pstar", AD="p", Y="y", VDD="vdd", VSS="vss"),
        "",
        *control("delay", DELAY_NODES, DELAY_STOP),
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def glitches(found: Waveforms, vdd: float) -> tuple[float, float]:
    """Widths (s) of the n+ strike on the high output and the p+ strike on the low one."""
    time = found.time
    return (glitch_width(time, found["high"], vdd, vdd, STRIKE_ONSET, "output held high"),
            glitch_width(time, found["low"], 0.0, vdd, STRIKE_ONSET, "output held low"))


def delays(found: Waveforms, vdd: float) -> tuple[float, float]:
    """Rise and fall delays (s) of imsep_dly_1 from P* to P."""
    time = found.time
    names = ("P* (imsep_dly_1 A)", "P (imsep_dly_1 X)")
    rise = delay(time, found["pstar"], found["p"], vdd, True, names)
    fall = delay(time, found["pstar"], found["p"], vdd, False, names)

    # rails before each edge and at the end
    for node, name in zip(("pstar", "p"), names):
        on_rail(time, found[node], vdd, vdd, 0.0, FALL_EDGE, f"{name} before the falling edge")
        on_rail(time, found[node], 0.0, vdd, RISE_EDGE - SETTLE, RISE_EDGE, f"{name} before the rising edge")
        on_rail(time, found[node], vdd, vdd, time[-1] - SETTLE, time[-1], f"{name} at the end of the run")
    return rise, fall


def measure(folder: Path, header: Path, netlist: Path, vdd: float, corner: str, temp: str,
            spec: StrikeSpec) -> dict[str, float]:
    check_charge_constant(spec)
    where = f"at {corner}, {vdd:g} V, {temp} C"

    deck = strike_deck(f"sg13g2_inv_1 struck at the design charge {where}", header, netlist, vdd, spec)
    glitch_n, glitch_p = glitches(simulate(folder, "strike", deck, STRIKE_NODES, STRIKE_STOP), vdd)

    deck = delay_deck(f"imsep_dly_1 delay from P* to P {where}", header, netlist, vdd)
    rise, fall = delays(simulate(folder, "delay", deck, DELAY_NODES, DELAY_STOP), vdd)

    return figures(glitch_n * 1e12, glitch_p * 1e12, rise * 1e12, fall * 1e12)


# ----------------------------------------------------------------------------
# Bench command
# ----------------------------------------------------------------------------

def setting(name: str) -> str:
    value = os.environ.get(name, "")
    if not value:
        raise DeltaError(f"{name} is not set; the bench runs under signoff")
    return value


@dataclass(frozen=True)
class Settings:
    header: Path
    netlist: Path
    folder: Path
    corner: str
    temp: str
    vdd: float


def settings() -> Settings:
    header, netlist = Path(setting("SIGNOFF_HEADER")), Path(setting("SIGNOFF_NETLIST"))
    folder = Path(setting("SIGNOFF_DIR"))
    corner, temp = setting("SIGNOFF_CORNER"), setting("SIGNOFF_TEMP")
    try:
        vdd = float(setting("SIGNOFF_VDD"))
    except ValueError as error:
        raise DeltaError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}") from error
    for path, what in ((header, "corner header"), (netlist, "cell netlist")):
        if not path.is_file():
            raise DeltaError(f"{what} {path} is missing")
    return Settings(header, netlist, folder, corner, temp, vdd)


def command(bench_name: str, work, errors: tuple = ()) -> int:
    """Run a bench's work under signoff's settings and print its figures, or fail with its error."""
    try:
        found = work(settings())
    except (DeltaError, KitMissing, *errors) as error:
        print(f"{bench_name} bench: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.3f}")
    return 0


def main() -> int:
    return command("delta", lambda bench: measure(bench.folder, bench.header, bench.netlist, bench.vdd,
                                                  bench.corner, bench.temp, load_strike()), (SpecError,))


if __name__ == "__main__":
    sys.exit(main())
