# ----------------------------------------------------------------------------
# arrivals.py              Q path arrivals of imsep_rdff_1 in the bench
# ----------------------------------------------------------------------------

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT    = Path(__file__).resolve().parents[2]
DECKS   = ROOT / "build" / "signoff" / "imsep" / "spec" / "rdff_function"
OUT     = ROOT / "build" / "study_clkq" / "arrivals"
CORNERS = ("tt", "ss")

# CLK edges of the bench where Q rises and falls, in ns
EDGES   = {"rise": 6.0, "fall": 18.0}
HIGH_NS = 2.0
STOP_NS = 30.0

# Nets inside the cell, and their sense when Q rises
NETS    = (("clkn", -1), ("clkpu", 1), ("clkpl", 1), ("sa", 1), ("sb", -1))
WAVES   = ("clk", "q_rdff", "q_kit") + tuple(f"xrdff.{net}" for net, _ in NETS)


class ArrivalError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def probe_deck(source: Path, work: Path) -> Path:
    """The bench's deck with the cell's inner nets written out, up to STOP_NS."""
    if not source.is_file():
        raise ArrivalError(f"{source} is missing; run signoff run first")
    lines, found = [], {"include": 0, "tran": 0, "wrdata": 0}
    for line in source.read_text().splitlines():
        if line.startswith(".include "):
            name = Path(line.split(maxsplit=1)[1]).name
            if not (source.parent / name).is_file():
                raise ArrivalError(f"{source} includes {name}, which is missing")
            line = f".include {source.parent / name}"
            found["include"] += 1
        elif line.startswith("tran "):
            step = line.split()[1]
            line = f"tran {step} {STOP_NS}e-9 0 {step}"
            found["tran"] += 1
        elif line.startswith("wrdata "):
            line = "wrdata arrivals.txt " + " ".join(f"v({wave})" for wave in WAVES)
            found["wrdata"] += 1
        lines.append(line)
    if found != {"include": 2, "tran": 1, "wrdata": 1}:
        raise ArrivalError(f"{source} is not a deck of the rdff_function bench: {found}")
    # The bench's .spiceinit holds one thread a run and the kit's settings
    work.mkdir(parents=True, exist_ok=True)
    init = source.parent / ".spiceinit"
    if not init.is_file():
        raise ArrivalError(f"{init} is missing")
    (work / ".spiceinit").write_text(init.read_text())
    deck = work / "arrivals.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def supply(source: Path) -> float:
    for line in source.read_text().splitlines():
        if line.startswith("Vvdd_rdff "):
            return float(line.split()[3])
    raise ArrivalError(f"{source} sets no Vvdd_rdff")


# ----------------------------------------------------------------------------
# Measures
# ----------------------------------------------------------------------------

def read_waves(path: Path) -> dict[str, np.ndarray]:
    if not path.is_file():
        raise ArrivalError(f"{path} is missing")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise ArrivalError(f"{path} can't be read: {error}") from error
    if data.shape[1] != len(WAVES) + 1 or len(data) < 2:
        raise ArrivalError(f"{path} holds {data.shape[1]} columns, expected {len(WAVES) + 1}")
    return {"time": data[:, 0], **{wave: data[:, index + 1] for index, wave in enumerate(WAVES)}}


def crossing(time: np.ndarray, value: np.ndarray, after: float, level: float, sense: int,
             before: float = np.inf) -> float:
    """First crossing of level in the given sense between two times."""
    above = value >= level
    for index in np.nonzero((time >= after) & (time < before))[0][:-1]:
        if (sense > 0 and not above[index] and above[index + 1]) or \
           (sense < 0 and above[index] and not above[index + 1]):
            low, high = value[index], value[index + 1]
            return float(time[index] + (time[index + 1] - time[index]) * (level - low) / (high - low))
    raise ArrivalError(f"no {'rising' if sense > 0 else 'falling'} crossing of {level} V "
                       f"from {after:.4g} to {before:.4g} s")


def arrivals(waves: dict[str, np.ndarray], vdd: float) -> dict[str, dict[str, float]]:
    """Arrival of each net after CLK, in ps, at the edges where Q rises and falls."""
    table = {}
    for edge, at in EDGES.items():
        sense = 1 if edge == "rise" else -1
        clock = crossing(waves["time"], waves["clk"], (at - 0.5) * 1e-9, vdd / 2, 1, (at + 0.5) * 1e-9)
        end = clock + HIGH_NS * 1e-9
        row = {}
        for net, rising in NETS:
            follows = net in ("sa", "sb")
            row[net] = crossing(waves["time"], waves[f"xrdff.{net}"], clock, vdd / 2,
                                rising * sense if follows else rising, end)
        row["Q"] = crossing(waves["time"], waves["q_rdff"], clock, vdd / 2, sense, end)
        row["kit Q"] = crossing(waves["time"], waves["q_kit"], clock, vdd / 2, sense, end)
        table[edge] = {net: round((value - clock) * 1e12, 1) for net, value in row.items()}
    return table


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def main() -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    options = parser.parse_args()
    print("| Corner | Q    | " + " | ".join(net for net, _ in NETS) + " | Q | kit Q |")
    print("|--------|------|" + "---|" * (len(NETS) + 2))
    for corner in options.corners:
        source = DECKS / corner / "function.sp"
        deck = probe_deck(source, OUT / corner)
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
        (deck.parent / "ngspice.log").write_text(run.stdout + run.stderr)
        if run.returncode:
            raise ArrivalError(f"ngspice failed at {corner}, see {deck.parent / 'ngspice.log'}")
        table = arrivals(read_waves(deck.parent / "arrivals.txt"), supply(source))
        for edge, row in table.items():
            print(f"| {corner:6} | {edge:4} | " + " | ".join(f"{value:.1f}" for value in row.values()) + " |")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ArrivalError as error:
        sys.exit(f"arrivals: {error}")
