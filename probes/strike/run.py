# ----------------------------------------------------------------------------
# run.py                   CWSP strike probe runs and report
# ----------------------------------------------------------------------------

import argparse
import concurrent.futures
import datetime
import hashlib
import os
import re
import shutil
import subprocess
import sys
import textwrap
import time

from imsep.paths import ROOT
from imsep.strike import probe
from imsep.strike.charge import charge_pc, load_strike, peak_current, peak_time

OUT    = ROOT / "build" / "probe-strike"
REPORT = ROOT / "reports" / "probe_strike.md"

CELLS   = ["imsep_cwsp_1", "imsep_cwsp_2"]
STRIKES = [(cell, "ss", state) for cell in CELLS for state in probe.STATES] + \
          [("imsep_cwsp_2", "tt", state) for state in probe.STATES]
HOLDS   = sorted({(cell, corner) for cell, corner, _ in STRIKES}, key=lambda pair: (pair[1] != "ss", pair[0]))


def strike_job(cell, corner, state):
    return probe.probe_cell(OUT / f"{cell}_{corner}_{state}", cell, corner, state, load_strike())


def hold_job(cell, corner):
    return probe.hold_current(OUT / f"{cell}_{corner}_hold", cell, corner)


# ----------------------------------------------------------------------------
# Run description
# ----------------------------------------------------------------------------

def ngspice_version():
    done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    found = re.search(r"ngspice-(\S+)", done.stdout)
    if done.returncode != 0 or not found:
        raise probe.ProbeError(f"ngspice -v gave no version: {done.stdout.strip()[:200]} {done.stderr.strip()[:200]}")
    return found[1]


def git_state():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    if status.returncode != 0:
        raise probe.ProbeError(f"git status failed: {status.stderr.strip()}")
    commit = head.stdout.strip() if head.returncode == 0 else "no commit yet"
    return f"{commit}, uncommitted changes" if status.stdout.strip() else commit


def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()[:12]


# ----------------------------------------------------------------------------
# Formatting
# ----------------------------------------------------------------------------

def femto(charge):
    return f"{charge * 1e15:.1f}"


def held_at(bracket):
    return femto(bracket.low) if bracket.held else "none"


def upset_at(bracket, spec):
    return femto(bracket.high) if bracket.upset else f"none to {spec.bisection_high_fc:g}"


def paragraph(*parts):
    return textwrap.fill(" ".join(parts), width=78, break_on_hyphens=False)


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    return "\n".join(lines + ["| " + " | ".join(row) + " |" for row in rows])


def main():
    parser = argparse.ArgumentParser(description="Strike probe of the extracted CWSP cells")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="worker processes, one ngspice each (default: nproc)")
    arguments = parser.parse_args()
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")

    started = datetime.datetime.now(datetime.timezone.utc)
    clock = time.monotonic()
    spec = load_strike()
    limit = spec.design_charge
    if abs(charge_pc(spec.design_let, spec.collection_um, spec.charge_constant) / spec.design_charge_pc - 1) > 1e-3:
        raise probe.ProbeError("design charge in the spec does not follow from its LET, depth and constant")
    version = ngspice_version()
    nproc = len(os.sched_getaffinity(0))
    workers = min(arguments.jobs, len(STRIKES) + len(HOLDS))

    # Runs
    if OUT.exists():
        shutil.rmtree(OUT)
    OUT.mkdir(parents=True)
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        strike_futures = {key: pool.submit(strike_job, *key) for key in STRIKES}
        hold_futures = {key: pool.submit(hold_job, *key) for key in HOLDS}
        strikes = {key: future.result() for key, future in strike_futures.items()}
        currents = {key: future.result() for key, future in hold_futures.items()}
    wall = time.monotonic() - clock

    # Verdicts
    verdicts = {key: probe.holds(result, limit) for key, result in strikes.items()}
    worst = {}
    for cell, corner in HOLDS:
        states = {state: strikes[cell, corner, state] for state in probe.STATES if (cell, corner, state) in strikes}
        worst[cell, corner] = probe.least(states)

    # Hand comparison: with the strike current below the holding current at
    # VDD/2 at every instant, Y can never reach VDD/2, so the charge whose
    # peak current equals it is a lower bound on the critical charge.
    per_coulomb = peak_current(1.0, spec.tau_alpha, spec.tau_beta)
    balance = {key: currents[key[:2]][key[2]] / per_coulomb for key in STRIKES}
    contradictions = [key for key in STRIKES if strikes[key].bracket.upset and strikes[key].bracket.high < balance[key]]

    # Tables
    result_rows = []
    for key in STRIKES:
        cell, corner, state = key
        result = strikes[key]
        extreme = "min" if result.junction == "n+" else "max"
        result_rows.append([cell, corner, state, result.junction, f"{extreme} {result.design_extreme:.3f}",
                            held_at(result.bracket), upset_at(result.bracket, spec),
                            "holds" if verdicts[key] else "upsets"])
    summary_rows = []
    for cell, corner in HOLDS:
        state = worst[cell, corner]
        result = strikes[cell, corner, state]
        summary_rows.append([cell, corner, state, held_at(result.bracket), upset_at(result.bracket, spec),
                             "pass" if verdicts[cell, corner, state] else "fail"])
    hand_rows = []
    for key in STRIKES:
        cell, corner, state = key
        bracket = strikes[key].bracket
        ratio = f"{bracket.high / balance[key]:.2f}" if bracket.upset else "n/a"
        hand_rows.append([cell, corner, state, f"{currents[key[:2]][state] * 1e3:.3f}", femto(balance[key]),
                          upset_at(bracket, spec), ratio])
    wiring_rows = []
    for cell in CELLS:
        capacitance = probe.wiring_capacitance(cell)
        wiring_rows.append([cell, f"{capacitance * 1e15:.2f}",
                            *(f"{capacitance * probe.corner(name).vdd / 2 * 1e15:.2f}" for name in ("ss", "tt"))])

    print(table(["Cell", "Corner", "Y held", "Drain", "V(Y) at 207.2 fC", "Held at fC", "Upset at fC", "Verdict"],
                result_rows))
    print()
    print(table(["Cell", "Corner", "Worst state", "Held at fC", "Upset at fC", "Against 207.2 fC"], summary_rows))
    print()
    print(table(["Cell", "Corner", "Y held", "I hold mA", "Q balance fC", "Upset at fC", "Upset / balance"], hand_rows))
    print(f"\nwall time {wall:.1f} s, {workers} workers")

    # Report
    command = f"{os.path.relpath(sys.executable, ROOT)} {' '.join(sys.argv)}"
    nominal = peak_current(limit, spec.tau_alpha, spec.tau_beta)
    run_rows = [
        ["Date and time (UTC)", started.strftime("%Y-%m-%d %H:%M:%S")],
        ["Command", f"`{command}`"],
        ["Git state", git_state()],
        ["ngspice", f"ngspice-{version}"],
        ["nproc", str(nproc)],
        ["Workers", str(workers)],
        ["Wall time", f"{wall:.1f} s"],
        *([f"`build/extracted/{cell}.spice` sha256", digest(probe.extracted(cell))] for cell in CELLS),
    ]
    corner_rows = [[point.name, point.process, f"{point.vdd:.2f}", f"{point.temp:g}", f"{point.vdd / 2:.2f}"]
                   for point in (probe.corner("ss"), probe.corner("tt"))]
    ratios = [strikes[key].bracket.high / balance[key] for key in STRIKES if strikes[key].bracket.upset]
    beyond = [key for key in STRIKES if not 0 <= strikes[key].design_extreme <= probe.corner(key[1]).vdd]
    failing = [(cell, corner) for cell, corner in HOLDS if not verdicts[cell, corner, worst[cell, corner]]]
    sections = [
        "# CWSP element strike probe",
        paragraph(
            "The CWSP element (imsep_cwsp_1, imsep_cwsp_2) drives Y through a pull-up stack of two series PMOS",
            "and a pull-down stack of two series NMOS, gated by A and AD. When A and AD agree, Y is driven to",
            "the inverse of A by the on stack, and the drain of the off stack at Y can be struck. A strike on",
            "the n+ drain of the pull-down stack draws charge out of a high Y, and a strike on the p+ drain of",
            "the pull-up stack drives charge into a low Y. Y is upset when it crosses VDD/2, and the critical",
            "charge is the least strike charge that upsets it."),
        paragraph(
            "This is a probe of the extracted cells and not the cw_strike sign-off bench. The cw_strike limit",
            f"is a least critical charge of at least {femto(limit)} fC on the driven Y of imsep_cwsp_2 at tt",
            "and ss. The tt corner was run for imsep_cwsp_2 only. Every figure below comes from the run",
            "described in section 4."),
        "## 1. Conditions",
        "The corners below use the kit's cornerMOSlv.lib sections mos_ss and mos_tt.",
        table(["Corner", "Process", "VDD (V)", "Temperature (C)", "Upset threshold (V)"], corner_rows),
        paragraph(
            "The strike current is the double exponential",
            "I(t) = Q/(tau_alpha - tau_beta) * (exp(-t/tau_alpha) - exp(-t/tau_beta)) with",
            f"tau_alpha = {spec.tau_alpha_ps:g} ps and tau_beta = {spec.tau_beta_ps:g} ps, made by two opposed",
            f"ngspice EXP current sources. It starts {probe.START * 1e9:g} ns after a settled operating point,",
            f"and the transient runs to {probe.STOP * 1e9:g} ns with a {probe.STEP * 1e12:g} ps step limit.",
            f"The design charge of {femto(limit)} fC is LET {spec.design_let:g} MeV cm2/mg over",
            f"{spec.collection_um:g} um at {spec.charge_constant} pC per (MeV cm2/mg um)."),
        paragraph(
            "The cells are the extracted netlists with their wiring capacitances. Y carries no load beyond its",
            "extracted wiring. The assembly's real load is the eqchk input, which is not built yet, and its",
            "capacitance is expected to raise the critical charge."),
        paragraph(
            f"The critical charge is found by a geometric bisection from {spec.bisection_low_fc:g} fC to",
            f"{spec.bisection_high_fc:g} fC in {spec.bisection_steps} steps, so its final bracket spans about",
            f"{((spec.bisection_high_fc / spec.bisection_low_fc) ** (0.5 ** spec.bisection_steps) - 1) * 100:.0f} %.",
            "The design-charge strike and all bisection steps of one cell, corner and state run in one ngspice",
            "process. The control script decides each step, and every decision is checked again from the",
            "echoed steps."),
        "## 2. Results",
        paragraph(
            f"Each cell, corner and state gives the extreme of V(Y) under the {femto(limit)} fC strike, the",
            "greatest bisection charge that Y held and the least that upset it. The critical charge lies",
            "between the last two."),
        table(["Cell", "Corner", "Y held", "Struck drain", f"V(Y) at {femto(limit)} fC (V)", "Held at (fC)",
               "Upset at (fC)", f"At {femto(limit)} fC"], result_rows),
    ]
    if beyond:
        sections.append(paragraph(
            "The strike source is ideal and keeps its current while the struck drain junction conducts, so",
            f"the extremes of {', '.join(sorted({key[0] for key in beyond}))} lie past the rails. They only show",
            "that Y was upset."))
    sections += [
        paragraph(
            "The worst state of each cell and corner sets its least critical charge, which is judged against",
            f"{femto(limit)} fC below."),
        table(["Cell", "Corner", "Worst state", "Held at (fC)", "Upset at (fC)", f"Against {femto(limit)} fC"],
              summary_rows),
    ]
    if failing:
        sections.append(paragraph(
            f"{', '.join(f'{cell} at {corner}' for cell, corner in failing)}",
            f"{'does' if len(failing) == 1 else 'do'} not hold the design charge.",
            "This is recorded as a finding of the probe. Only imsep_cwsp_2 may drive CW, as the notes of",
            "imsep_cwsp_1 state."))
    sections += [
        "## 3. Hand comparison",
        paragraph(
            f"The {femto(limit)} fC double exponential peaks at {peak_time(spec.tau_alpha, spec.tau_beta) * 1e12:.1f} ps",
            f"with {nominal * 1e3:.3f} mA. The holding current below was measured by a separate DC simulation",
            "with Y forced to VDD/2 and A and AD at the held state. While the strike current stays below that",
            "holding current, Y cannot reach VDD/2, so the balance charge",
            f"Q balance = {femto(limit)} fC * I hold / {nominal * 1e3:.3f} mA is a lower bound on the critical charge."),
        table(["Cell", "Corner", "Y held", "I hold at VDD/2 (mA)", "Q balance (fC)", "Upset at (fC)",
               "Upset / balance"], hand_rows),
        paragraph(
            "The wiring capacitance on Y absorbs little charge on its own, as the next table shows. Drain",
            "junction capacitance and the gate capacitance of the MOS capacitors on Y are not included in it."),
        table(["Cell", "Wiring C on Y (fF)", "C * VDD/2 at ss (fC)", "C * VDD/2 at tt (fC)"], wiring_rows),
    ]
    if contradictions:
        sections.append(paragraph(
            "The simulated critical charge lies below the hand lower bound for",
            f"{', '.join(' '.join(key) for key in contradictions)}. These figures contradict each other and",
            "must not be used until the cause is found."))
    else:
        sections.append(paragraph(
            f"Every simulated critical charge lies above its balance charge, by {(min(ratios) - 1) * 100:.0f} %",
            f"to {(max(ratios) - 1) * 100:.0f} % at the upset end of its bracket. The balance counts only the",
            "current that the on stack delivers at VDD/2. The rest is charge that the capacitance on Y takes",
            "up, and as the wiring takes little, most of it goes into the gates of the MOS capacitors."))
    sections += [
        "## 4. Run",
        paragraph("The figures in this report were made by the run below. Decks and ngspice logs are kept in",
                  "build/probe-strike/."),
        table(["Item", "Value"], run_rows),
    ]
    text = "\n\n".join(sections) + "\n"
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(text)
    print(f"wrote {REPORT.relative_to(ROOT)}")
    return 1 if contradictions else 0


if __name__ == "__main__":
    sys.exit(main())
