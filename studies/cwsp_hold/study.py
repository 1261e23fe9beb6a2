# ----------------------------------------------------------------------------
# study.py                 What sets the cwsp_hold droop
# ----------------------------------------------------------------------------

import argparse
import concurrent.futures
import re
import sys
from pathlib import Path

import numpy as np

from imsep.strike import hold
from imsep.strike.delta import read_waveforms

# Offsets (s) of the P* input pulse from the bench's calibrated one
OFFSETS = (-20e-12, -10e-12, -5e-12, 0.0, 5e-12, 10e-12)
FIGURE  = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


class StudyError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Bench run
# ----------------------------------------------------------------------------

def bench(folder: Path) -> tuple[dict[str, float], Path]:
    """Figures of the cwsp_hold run in folder, and its last calibration run."""
    log = folder / "command.log"
    if not log.is_file():
        raise StudyError(f"{log} is missing (run.sh runs the bench first)")
    figures = {name: float(value) for name, value in FIGURE.findall(log.read_text())}
    if "runs" not in figures:
        raise StudyError(f"{log} holds no figure 'runs'")
    last = folder / f"hold_{int(figures['runs'])}.txt"
    if not last.is_file():
        raise StudyError(f"{last} is missing")
    return figures, last


def split(time: np.ndarray, voltage: np.ndarray, rail: float, vdd: float) -> tuple[float, float]:
    """Largest move of Y past its held rail and toward the other rail, in
    percent of VDD, after the glitch starts."""
    after = time >= hold.GLITCH_ONSET
    moves = voltage[after] - rail
    if rail == vdd:
        return float(max(moves.max(), 0.0)) / vdd * 100, float(max(-moves.min(), 0.0)) / vdd * 100
    return float(max(-moves.min(), 0.0)) / vdd * 100, float(max(moves.max(), 0.0)) / vdd * 100


# ----------------------------------------------------------------------------
# Width sweep
# ----------------------------------------------------------------------------

def sweep_one(folder: Path, header: Path, netlist: Path, vdd: float, inputs: dict, offset: float):
    name = f"sweep_{round(offset * 1e12):+d}ps".replace("+", "p").replace("-", "m")
    moved = {key: value + offset for key, value in inputs.items()}
    deck = hold.deck(f"cwsp_hold width sweep, input offset {offset * 1e12:+.0f} ps", name,
                     header, netlist, vdd, moved)
    found = hold.simulate(folder, name, deck, hold.nodes(True), hold.STOP)
    return offset, {key: hold.held(found, vdd, *key) for key in inputs}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python studies/cwsp_hold/study.py")
    parser.add_argument("--run", type=Path, required=True, help="folder of the bench run at one corner")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--report", type=Path, required=True)
    parser.add_argument("--label", required=True, help="the run, as the report names it")
    options = parser.parse_args(argv)

    try:
        figures, last = bench(options.run)
        header, netlist = options.run / "header.spice", options.run / "cells.spice"
        for path in (header, netlist):
            if not path.is_file():
                raise StudyError(f"{path} is missing")

        # Past the rail and toward the other rail, in the bench's last run
        found = read_waveforms(last, hold.nodes(True), hold.STOP)
        parts = {}
        for index in hold.ELEMENTS:
            for state in hold.STATES:
                y = found[hold.held_nodes(index, state)[2]]
                rail = options.vdd if state == "high" else 0.0
                parts[index, state] = split(found.time, y, rail, options.vdd)
                bench_droop = figures[f"droop_{index}_{state}_pct"]
                if abs(max(parts[index, state]) - bench_droop) > 0.01:
                    raise StudyError(f"{hold.ELEMENTS[index]} held {state}: the split gives "
                                     f"{max(parts[index, state]):.3f}% against the bench's {bench_droop:.3f}%")

        # Droop against the glitch width
        inputs = {(index, state): figures[f"input_{index}_{state}_ps"] * 1e-12
                  for index in hold.ELEMENTS for state in hold.STATES}
        with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
            sweep = dict(pool.map(lambda offset: sweep_one(options.out, header, netlist, options.vdd,
                                                           inputs, offset), OFFSETS))
    except (StudyError, hold.HoldError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1

    lines = [
        "# CWSP hold: what sets the droop",
        "",
        f"This file is written by `bash studies/cwsp_hold/run.sh` ({options.label}) from the `cwsp_hold` bench "
        f"run at {options.corner} that `signoff sim` makes and from ngspice runs of the same decks "
        "(`imsep.strike.hold`) with the P* input pulse moved.",
        "",
        "## 1. Past the rail and toward the other rail",
        "",
        "The largest move of Y in the bench's last run is split in the following table, in percent of VDD: "
        "past the held rail (above VDD for Y held high, below ground for Y held low) and toward the other "
        "rail. The bench's droop is the larger of the two.",
        "",
        "| Element | Y held | Glitch width at A (ps) | Past the rail (%) | Toward the other rail (%) | Bench droop (%) |",
        "|---------|--------|------------------------|-------------------|---------------------------|-----------------|",
    ]
    for (index, state), (past, toward) in parts.items():
        lines.append(f"| {hold.ELEMENTS[index]} | {state} | {figures[f'width_{index}_{state}_ps']:.1f} | "
                     f"{past:.2f} | {toward:.2f} | {figures[f'droop_{index}_{state}_pct']:.2f} |")
    lines += [
        "",
        "## 2. Droop against the glitch width",
        "",
        "The droop of each element and state, in percent of VDD, is given in the following table for P* input "
        "pulses moved from the bench's calibrated ones, with the glitch width at A that each gives. The delay "
        "of the leading edge through imsep_dly_1 (delta) is the width that the bench sets.",
        "",
        "| Element | Y held | delta (ps) | " + " | ".join(f"{offset * 1e12:+.0f} ps" for offset in OFFSETS) + " |",
        "|---------|--------|------------|" + "|".join("-" * 10 for _ in OFFSETS) + "|",
    ]
    for index in hold.ELEMENTS:
        for state in hold.STATES:
            delta = figures[f"delay_{index}_{'rise' if state == 'high' else 'fall'}_ps"]
            cells = [f"{sweep[offset][index, state].droop_pct:.2f} at {sweep[offset][index, state].width * 1e12:.0f}"
                     for offset in OFFSETS]
            lines.append(f"| {hold.ELEMENTS[index]} | {state} | {delta:.1f} | " + " | ".join(cells) + " |")
    lines += ["", "Each entry is the droop in percent at the glitch width in ps.", ""]
    options.report.write_text("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
