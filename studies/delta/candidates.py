# ----------------------------------------------------------------------------
# candidates.py            Delay chains compared for imsep_dly_1
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

WIRE_F = 0.5e-15


# ----------------------------------------------------------------------------
# Stages
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Inverter:
    pmos_um: float
    nmos_um: float
    length_um: float = 0.13
    fingers: int = 1

    def lines(self, name: str, gate: str, drain: str) -> list[str]:
        common = f"l={self.length_um:g}u ng={self.fingers}"
        return [f"XP{name} {drain} {gate} VDD VDD sg13_lv_pmos w={self.pmos_um:g}u {common}",
                f"XN{name} {drain} {gate} VSS VSS sg13_lv_nmos w={self.nmos_um:g}u {common}"]

    def label(self) -> str:
        fingers = f" in {self.fingers} fingers" if self.fingers > 1 else ""
        return f"{self.pmos_um:g}/{self.nmos_um:g} L {self.length_um:g}{fingers}"


RESTORE = Inverter(0.8, 0.5)
OUTPUT  = Inverter(2.0, 1.3, fingers=2)
SMALL   = Inverter(0.5, 0.3)


def wires(nodes: list[str]) -> list[str]:
    return [f"Cwire_{node} {node} VSS {WIRE_F:g}" for node in nodes]


# ----------------------------------------------------------------------------
# Chains
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class LongChain:
    """Two long-channel inverters, an edge restoring inverter and the output inverter."""

    name: str
    length_um: float
    pmos_um: float = 1.2
    nmos_um: float = 0.3
    kind: str = field(default="long", init=False)

    @property
    def stages(self) -> list[Inverter]:
        long = Inverter(self.pmos_um, self.nmos_um, self.length_um)
        return [long, long, RESTORE, OUTPUT]

    def subckt(self) -> str:
        nodes = ["A", "n1", "n2", "n3", "X"]
        lines = [f".subckt {self.name} A X VDD VSS"]
        for index, stage in enumerate(self.stages):
            lines += stage.lines(str(index), nodes[index], nodes[index + 1])
        lines += wires(nodes[1:4])
        return "\n".join([*lines, f".ends {self.name}"]) + "\n"

    def describe(self) -> str:
        return ", ".join(stage.label() for stage in self.stages)


@dataclass(frozen=True)
class ResistorChain:
    """Inverters that each drive an rppd segment into the next; the output inverter drives X.

    A segment is folded once, so it has two stripes of stripe_um each joined
    by one bend, and it lies in one row half: the first over the p-substrate
    (body to VSS), the second in the NWell (body to VDD).
    """

    name: str
    stripe_um: float
    width_um: float = 0.5
    bends: int = 1
    kind: str = field(default="rppd", init=False)

    @property
    def inverters(self) -> list[Inverter]:
        return [SMALL, SMALL, SMALL, OUTPUT]

    def resistor(self, name: str, one: str, two: str, body: str) -> str:
        return f"XR{name} {one} {two} {body} rppd w={self.width_um:g}u l={self.stripe_um:g}u b={self.bends}"

    def subckt(self) -> str:
        small, output = SMALL, OUTPUT
        lines = [f".subckt {self.name} A X VDD VSS",
                 *small.lines("0", "A", "r0"),
                 self.resistor("1", "r0", "q0", "VSS"),
                 *small.lines("1", "q0", "r1"),
                 self.resistor("2", "r1", "q1", "VDD"),
                 *small.lines("2", "q1", "r2"),
                 *output.lines("3", "r2", "X"),
                 *wires(["r0", "q0", "r1", "q1", "r2"])]
        return "\n".join([*lines, f".ends {self.name}"]) + "\n"

    def describe(self) -> str:
        segment = f"rppd {self.width_um:g} x {self.bends + 1} x {self.stripe_um:g} um"
        return ", ".join([SMALL.label(), segment, SMALL.label(), segment, SMALL.label(), OUTPUT.label()])


QUICK_SWEEP_UM = 0.58
LONG_CHAINS = [LongChain(f"long_l{round(length * 100):03d}", length) for length in (0.50, 0.58, 0.65, 0.75)]
RESISTOR_CHAINS = [ResistorChain(f"rppd_2x{round(stripe * 2)}", stripe) for stripe in (15.0, 20.0, 25.0)]
