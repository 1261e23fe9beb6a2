# ----------------------------------------------------------------------------
# runner.py                ngspice runs spread over workers
# ----------------------------------------------------------------------------

import concurrent.futures
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from imsep import spice
from imsep.characterise import decks
from imsep.characterise.config import Corner, Grid

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class RunError(RuntimeError):
    pass


@dataclass(frozen=True)
class Wave:
    time: np.ndarray
    values: dict

    def __getitem__(self, name: str) -> np.ndarray:
        if name not in self.values:
            raise RunError(f"no vector {name} among {' '.join(self.values)}")
        return self.values[name]


def workers() -> int:
    return len(os.sched_getaffinity(0))


# ----------------------------------------------------------------------------
# Output files
# ----------------------------------------------------------------------------

def read_wave(path: Path, names: list[str], end: float) -> Wave:
    """A wrdata file with a header row; every column named, every value a number, up to the stop time."""
    if not path.is_file():
        raise RunError(f"{path} is missing")
    rows = path.read_text().split("\n")
    header = rows[0].split()
    if header != names:
        raise RunError(f"{path} has columns {' '.join(header)}, expected {' '.join(names)}")
    try:
        data = np.array([[float(word) for word in row.split()] for row in rows[1:] if row.strip()])
    except ValueError as error:
        raise RunError(f"{path} holds a value that is not a number: {error}") from error
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names):
        raise RunError(f"{path} holds {data.shape} values, not rows of {len(names)} columns")
    if not np.isfinite(data).all():
        raise RunError(f"{path} holds a value that is not finite")
    if data[-1, 0] < end * (1 - 1e-6):
        raise RunError(f"{path} stops at {data[-1, 0]:.6g} s, before the stop time {end:.6g} s")
    return Wave(data[:, 0], dict(zip(names[1:], data[:, 1:].T)))


def read_printed(text: str, names: list[str]) -> dict[str, float]:
    """Values that ngspice's print gave as 'name = number', one each."""
    found = {}
    for name in names:
        lines = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if len(lines) != 1:
            raise RunError(f"ngspice printed {name} {len(lines)} times, expected once")
        if not re.fullmatch(NUMBER, lines[0]):
            raise RunError(f"ngspice printed {name} = {lines[0]!r}, not a number")
        found[name] = float(lines[0])
    return found


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_bench(bench: decks.Bench, corner: Corner, grid: Grid, folder: Path, netlists: Path = decks.EXTRACTED) -> list[Wave]:
    deck = decks.transient(bench, corner, grid, netlists)
    text = spice.run(folder, "bench", deck)
    spice.check(text)
    names = decks.columns(bench, decks.netlist(bench.cell, netlists)[1])
    return [read_wave(folder / f"point{index}.txt", names, decks.stop(point, grid))
            for index, point in enumerate(bench.points)]


def run_leakage(cell: str, states: list[dict], corner: Corner, folder: Path,
                netlists: Path = decks.EXTRACTED) -> list[dict[str, float]]:
    """Power from every source of each state, in W, by port."""
    deck = decks.leakage(cell, states, corner, netlists)
    text = spice.run(folder, "leakage", deck)
    spice.check(text)
    ports = decks.netlist(cell, netlists)[1]
    power = decks.supplies(ports, corner.vdd)
    found = []
    for index, state in enumerate(states):
        volts = {port: power.get(port, corner.vdd * state.get(port, 0)) for port in ports if port in power or port in state}
        names = {port: f"i(v{decks.node(port)}_{index})" for port in volts}
        currents = read_printed(text, list(names.values()))
        found.append({port: -volts[port] * currents[names[port]] for port in volts})
    return found


def run_all(jobs: list, workers_count: int) -> list:
    """Each job is (label, function, arguments). Returns results in order; the first failure stops the build."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers_count) as pool:
        futures = [pool.submit(function, *arguments) for _, function, arguments in jobs]
        results = []
        for (label, _, _), future in zip(jobs, futures):
            try:
                results.append(future.result())
            except (RunError, spice.SpiceError, decks.DeckError) as error:
                for other in futures:
                    other.cancel()
                raise RunError(f"{label}: {error}") from error
        return results
