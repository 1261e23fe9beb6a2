# ----------------------------------------------------------------------------
# report.py                Cell figures beside the kit's own cells
# ----------------------------------------------------------------------------

import json
import sys

import numpy as np

from imsep.characterise import config
from imsep.characterise.liberty import Group, LibertyError, read
from imsep.paths import ROOT, kit_root

LIB    = ROOT / "build" / "lib"
REPORT = ROOT / "reports" / "characterise.md"
KIT    = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib"}
KIT_CELLS = ("sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_dlygate4sd3_1")


class ReportError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Table lookup
# ----------------------------------------------------------------------------

def _between(axis: np.ndarray, value: float) -> tuple[int, float]:
    if not axis[0] <= value <= axis[-1]:
        raise ReportError(f"{value:g} lies outside the table's index {axis[0]:g} to {axis[-1]:g}")
    upper = min(int(np.searchsorted(axis, value, side="right")), len(axis) - 1)
    lower = upper - 1
    return lower, (value - axis[lower]) / (axis[upper] - axis[lower])


def lookup(table: Group, slew: float, load: float | None = None) -> float:
    """A table's value at a slew (ns) and load (pF), interpolated on straight lines between its points."""
    values = table.numbers("values")
    slews = table.numbers("index_1")[0]
    if values.shape[0] == 1 and load is None:
        at, share = _between(slews, slew)
        return float(values[0, at] + share * (values[0, at + 1] - values[0, at]))
    if load is None:
        raise ReportError(f"{table.kind} needs a load")
    loads = table.numbers("index_2")[0]
    if values.shape != (len(slews), len(loads)):
        raise ReportError(f"{table.kind} holds {values.shape} values over {len(slews)} slews and {len(loads)} loads")
    row, down = _between(slews, slew)
    column, across = _between(loads, load)
    square = values[row:row + 2, column:column + 2]
    edge = square[0] + down * (square[1] - square[0])
    return float(edge[0] + across * (edge[1] - edge[0]))


# ----------------------------------------------------------------------------
# Figures of one cell
# ----------------------------------------------------------------------------

def _timing(pin: Group, related: str, kind: str) -> Group:
    found = [timing for timing in pin.all("timing") if timing.attributes.get("related_pin") == related
             and timing.attributes.get("timing_type", "combinational") == kind]
    if len(found) != 1:
        raise ReportError(f"pin {pin.names[0]} has {len(found)} {kind} arcs from {related}")
    return found[0]


def _energy(pin: Group, related: str | None, slew: float, load: float | None) -> float:
    found = [power for power in pin.all("internal_power") if power.attributes.get("related_pin") == related]
    if len(found) != 1:
        raise ReportError(f"pin {pin.names[0]} has {len(found)} internal power groups from {related or 'itself'}")
    return sum(lookup(found[0].one(kind), slew, load) for kind in ("rise_power", "fall_power"))


def shape(cell: Group) -> tuple[tuple, str]:
    """Input pins and the output pin."""
    outputs = [pin for pin in cell.all("pin") if pin.attributes.get("direction") == "output"]
    if len(outputs) != 1:
        raise ReportError(f"{cell.names[0]} has {len(outputs)} output pins, expected one")
    inputs = tuple(pin.names[0] for pin in cell.all("pin") if pin.attributes.get("direction") == "input")
    return inputs, outputs[0].names[0]


def figures(cell: Group, inputs: tuple, output: str, slew: float, load: float) -> dict:
    """Times in ps, capacitance in fF, energy in fJ and leakage in pW; from ns, pF and pJ tables."""
    out = cell.one("pin", output)
    found = {"arcs": {}, "caps": {}, "energy": {}, "leakage": {}}
    for pin in inputs:
        timing = _timing(out, pin, "combinational")
        found["arcs"][pin] = {name: 1e3 * lookup(timing.one(name), slew, load)
                              for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
        found["caps"][pin] = 1e3 * float(cell.one("pin", pin).attributes["capacitance"])
        found["energy"][f"{output} from {pin}"] = 1e3 * _energy(out, pin, slew, load)
        if cell.one("pin", pin).all("internal_power"):
            found["energy"][pin] = 1e3 * _energy(cell.one("pin", pin), None, slew, None)
    for group in cell.all("leakage_power"):
        found["leakage"][group.attributes["when"]] = float(group.attributes["value"])
    return found


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def _row(values) -> str:
    return "| " + " | ".join(values) + " |"


def write() -> str:
    grid, corners = config.load_grid(), config.load_corners()
    slew, load = grid.slews[grid.specify_slew] / 1e-9, grid.loads[grid.specify_load] / 1e-12
    runs, rows = [], {"arcs": [], "caps": [], "energy": [], "leakage": []}
    for name in ("tt", "ss"):
        corner = corners[name]
        record = LIB / f"{name}.run.json"
        if not record.is_file():
            raise ReportError(f"{record} is missing (make lib)")
        run = json.loads(record.read_text())
        runs.append(_row([name, str(len(run["cells"])), str(run["runs"]), f"{run['seconds']:g}", str(run["workers"]),
                          run["commit"], run["date"]]))
        own = read((LIB / corner.lib.name).read_text())
        kit = read((kit_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / KIT[name]).read_text())
        cells = [(cell, shape(group), group) for cell in run["cells"] for group in [own.one("cell", cell)]]
        cells += [(cell, shape(group), group) for cell in KIT_CELLS for group in [kit.one("cell", cell)]]
        for cell, (inputs, output), group in cells:
            found = figures(group, inputs, output, slew, load)
            for pin, arc in found["arcs"].items():
                rows["arcs"].append(_row([cell, name, f"{pin} to {output}"] + [f"{arc[key]:.1f}" for key in
                                         ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]))
            rows["caps"].append(_row([cell, name, f"{float(group.attributes['area']):.2f}", ", ".join(f"{pin} {value:.2f}" for pin, value in found["caps"].items())]))
            rows["energy"].append(_row([cell, name, ", ".join(f"{key} {value:.2f}" for key, value in found["energy"].items())]))
            rows["leakage"].append(_row([cell, name, ", ".join(f"{when} {watts:.1f}" for when, watts in found["leakage"].items())]))
    text = [
        "# Characterisation beside the kit's own cells",
        "",
        "This file is written by `python -m imsep.characterise.report` from the Liberty files that `make lib`",
        "builds and from the kit's own Liberty files. Do not edit it.",
        "",
        f"Every figure is read at an input slew of {slew * 1e3:g} ps and a load of {load * 1e3:g} fF, the point of the",
        "Verilog specify delays. The kit's figures are interpolated on straight lines between the points of",
        "its tables. A CWSP output follows !A while A and AD agree and keeps its value while they differ.",
        "Its arcs are negative-unate combinational arcs, each measured with the output starting at the other",
        "rail and driven once A and AD agree. The kit's sg13g2_dlygate4sd3_1 stands beside imsep_dly_1, and",
        "its inverters beside the CWSP cells. Delays are taken at 50% and slews from 20% to 80% of the swing.",
        "",
        "## 1. Runs",
        "",
        "The Liberty files come from the runs in the following table.",
        "",
        _row(["Corner", "Cells", "ngspice runs", "Wall time (s)", "Workers", "Commit", "Date"]),
        _row(["---"] * 7), *runs,
        "",
        "## 2. Delay and slew",
        "",
        "Delays and slews in ps are given in the following table.",
        "",
        _row(["Cell", "Corner", "Arc", "Rise delay", "Fall delay", "Rise slew", "Fall slew"]),
        _row(["---"] * 7), *rows["arcs"],
        "",
        "## 3. Capacitance, energy and leakage",
        "",
        "Areas and input pin capacitances in fF are given in the following table. No output carries a",
        "capacitance, as its own load is in its delay tables.",
        "",
        _row(["Cell", "Corner", "Area (um2)", "Pin capacitance"]),
        _row(["---"] * 4), *rows["caps"],
        "",
        "Internal energy in fJ, rise plus fall, is given in the following table. An output's energy is named",
        "by the pin that switches it, and an input's own energy is that of a move which leaves the output standing.",
        "",
        _row(["Cell", "Corner", "Rise plus fall energy"]),
        _row(["---"] * 3), *rows["energy"],
        "",
        "Leakage in pW by state is given in the following table. A CWSP state with A and AD apart is taken",
        "with Y floating at its DC operating point, to which a held Y drifts by leakage.",
        "",
        _row(["Cell", "Corner", "Leakage by state"]),
        _row(["---"] * 3), *rows["leakage"],
    ]
    return "\n".join(text) + "\n"


def main() -> int:
    try:
        text = write()
    except (ReportError, LibertyError, config.ConfigError, KeyError) as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    REPORT.write_text(text)
    print(f"report: wrote {REPORT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
