#!/usr/bin/env python3
"""Logic bench: the control logic through Verilator, closed around the time-domain model, in
self-checking cases on made-up tuning curves of all eight bands; and the Icarus reset test."""
import dataclasses
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

from model import timedomain  # noqa: E402
from sim.spice import cpu_seconds  # noqa: E402
import timedomain_decks  # noqa: E402

F_REF = 250e6
T_REF = 1 / F_REF
VMID = timedomain.VDD / 2
HELD_CHARGE = (18e-15, 18e-15)  # inside the pfd bench's 14 to 22 fC; without it the helper never goes quiet
LOCK_TOLERANCE = 2e-12          # phase error held within this of the sampler's rest
HELD_EDGES = 125                # the last 0.5 us of a run
WIN_WINDOW = 76.3 / 300.9       # V_w over A_s, bench sampler at typical (spd note)
CTRL_RUN, CTRL_RATE = 0x01, 0x02
LOCKCFG, HOLD_128 = 5, 0x3D     # quiet 16, WIN hold 128, slips 3
CLK62 = 16e-9
COLD_SPAN = 16e-6               # the cold start read from the head of a longer case

# STATUS codes
RESET, SEARCH, HELPER, HANDOVER, LOCKED, FAILED = 0, 1, 2, 3, 4, 8

# BANDS
# Each band at VMID, codes counting down in frequency with uneven steps. 7.50 GHz lies 50 MHz
# below band 7 and 7.75 GHz 30 MHz below band 5.
CENTRES = (8.370e9, 8.252e9, 8.130e9, 8.012e9, 7.895e9, 7.780e9, 7.662e9, 7.550e9)
SLOPES = (-420e6, -410e6, -405e6, -400e6, -395e6, -390e6, -385e6, -380e6)


def curves(centres, slopes=SLOPES):
    return {band: (VMID, centres[band], slopes[band], 0.0, 0.0, 0.25, 0.95) for band in range(8)}


def even_bank(top, step):
    """Band 0 at TOP, each code STEP lower."""
    return tuple(top - band * step for band in range(8))


@dataclass
class Case:
    name: str
    expects: str
    modulus: int
    centres: tuple
    stop: float
    changes: dict = field(default_factory=dict)
    writes: tuple = ()
    phase_step: tuple = None


@dataclass
class Head:
    """A cold start judged on the first COLD_SPAN of another case's run, which starts the same way."""
    name: str
    expects: str
    modulus: int
    source: str
    writes: tuple = ()       # the source's, whose read-back cycle STATUS shows at the head's end


TARGET_31 = 31 * F_REF
STEP_0P95 = 120e6
STEP_115 = 115e6
# WIN's window shrunk so that the pull-in after the hand-over holds WIN for about 102 CLK62 cycles
WIN_HOLD_WINDOW = 0.004

CASES = [
    Case("helper_timeout", "helper pump 1000 times weak: the helper times out after 6 us, one more search, "
         "a second time-out, then cal_fail and state 8; never locked",
         31, CENTRES, 34e-6, changes=dict(i_fll=75e-9, q_held=(18e-18, 18e-18))),
    Case("rate_change", "locked at 7.50 GHz in band 7, then CTRL rate 1 written at 16 us: band search "
         "again, band 5 with ASEL high, locked at 7.75 GHz with the phase held",
         30, CENTRES, 32e-6, writes=((16e-6, 0, CTRL_RUN | CTRL_RATE),)),
    Case("slip", "locked at 7.75 GHz, then a 300 ps REF phase step (beyond DZ_f): FLAG, helper again "
         "with lol set, then locked with the phase held",
         31, CENTRES, 24e-6, phase_step=(16e-6 + T_REF / 2, 300e-12)),
    Case("step_0p95", "7.75 GHz 0.95 of a 120 MHz step below band 4's centre, so 6 MHz (0.4 count) above "
         "band 5's: band 4 is the last binary probe at +7.5 counts, and the neighbour's count keeps band 5",
         31, even_bank(TARGET_31 + 0.95 * STEP_0P95 + 4 * STEP_0P95, STEP_0P95), 18e-6),
    Case("outside_bank", "every band 350 MHz or more above 7.75 GHz at VMID: band 7 counts beyond the reach, "
         "cal_fail and state 8, the helper never started, never locked",
         31, even_bank(8.905e9, 115e6), 12e-6),
    Case("beyond_midpoint_62", "band 3 62 MHz above 7.75 GHz with 115 MHz steps, so it counts exactly on the "
         "first midpoint, and band 4 53 MHz below: bands tried 3, 5, 4, 3, band 4 kept, locked, phase held",
         31, even_bank(TARGET_31 + 62e6 + 3 * STEP_115, STEP_115), 18e-6),
    Case("beyond_midpoint_66", "band 3 66 MHz above 7.75 GHz, band 4 49 MHz below (the review's case): "
         "bands tried 3, 5, 4, 3, band 4 kept, locked, phase held",
         31, even_bank(TARGET_31 + 66e6 + 3 * STEP_115, STEP_115), 18e-6),
    Case("win_hold", "LOCKCFG's WIN hold of 128 cycles and WIN's window shrunk to V_w / A_s = "
         f"{WIN_HOLD_WINDOW:g}, so that the pull-in holds WIN for at least 100 CLK62 cycles after the sampler "
         "starts: no hand-over time-out, states 0 1 2 3 4, locked, phase held",
         31, CENTRES, 20e-6, changes=dict(win_window=WIN_HOLD_WINDOW), writes=((0.2e-6, LOCKCFG, HOLD_128),)),
]

HEADS = [
    Head("cold_7g50", "cold start at 7.50 GHz, the first 16 us of rate_change: band 7, states 0 1 2 3 4, "
         "locked, phase held", 30, "rate_change"),
    Head("cold_7g75", "cold start at 7.75 GHz, the first 16 us of slip: band 5, states 0 1 2 3 4, locked, "
         "phase held", 31, "slip"),
]


# READING A RUN

def states(record, params, writes=()):
    """STATUS codes in the order they were held. Left out: the CLK62 cycle after a bus write, which
    reads back the written register, and a single cycle of 3 next to a 2, which STATUS shows as
    the helper starts or times out (the hand-over block acts a cycle after the sequencer)."""
    state = record.logic["state"].copy()
    for time, _, _ in writes:
        edge = timedomain.write_edge(params, time)
        masked = np.nonzero((record.edges + T_REF / 2 > edge) & (record.edges + T_REF / 2 < edge + 4.5 * T_REF))[0]
        if masked.size:
            state[masked] = state[masked[0] - 1]
    runs = []
    for code in state:
        if runs and runs[-1][0] == code:
            runs[-1][1] += 1
        else:
            runs.append([int(code), 1])
    codes = []
    for i, (code, length) in enumerate(runs):
        glitch = code == HANDOVER and length <= 4 and HELPER in (runs[i - 1][0] if i else None,
                                                                 runs[i + 1][0] if i + 1 < len(runs) else None)
        if not glitch:
            codes.append(code)
    return codes


def wrapped_error(record):
    """Phase error at each edge wrapped into one oscillator period about the sampler's rest."""
    period = 1 / ((30 + record.logic["asel"]) * F_REF)
    return (record.error + period / 2) % period - period / 2


def head(record, span):
    """The record up to SPAN from the start."""
    keep = record.edges <= span + T_REF / 4
    arrays = {name: getattr(record, name)[keep] for name in ("edges", "phase", "error", "vctrl", "frequency",
                                                              "hact", "flag")}
    return dataclasses.replace(record, **arrays, logic={name: values[keep] for name, values in record.logic.items()})


def win_span(record, window):
    """CLK62 cycles from the sampler's last start to its last sample outside WIN's window, as the
    model decides it (abs(sin x) past V_w / A_s); None if the sampler never ran."""
    logic = record.logic
    starts = np.nonzero(logic["ss_en"] & ~np.concatenate(([False], logic["ss_en"][:-1])))[0]
    if not starts.size:
        return None
    period = 1 / ((30 + logic["asel"]) * F_REF)
    outside = np.abs(np.sin(2 * np.pi * record.error / period)) > window
    after = np.nonzero(outside & logic["ss_en"] & (np.arange(record.edges.size) >= starts[-1]))[0]
    last = record.edges[after[-1]] if after.size else record.edges[starts[-1]]
    return (last - record.edges[starts[-1]]) / CLK62


def win_pin_span(record):
    """CLK62 cycles from the sampler's last start to the last edge at which WIN reached the logic."""
    logic = record.logic
    starts = np.nonzero(logic["ss_en"] & ~np.concatenate(([False], logic["ss_en"][:-1])))[0]
    if not starts.size:
        return None
    high = np.nonzero(logic["win"] & (np.arange(record.edges.size) >= starts[-1]))[0]
    return (record.edges[high[-1]] - record.edges[starts[-1]]) / CLK62 if high.size else 0.0


def nearest_band(params, target):
    return int(np.argmin([abs(timedomain.frequency(params, band, VMID) - target) for band in range(8)]))


def lock_checks(record, params, target, problems, notes):
    """Locked at the end, in the nearest band, with the phase held; returns when lock was claimed."""
    logic = record.logic
    band = nearest_band(params, target)
    if int(logic["band"][-1]) != band:
        problems.append(f"band {int(logic['band'][-1])} at the end, expected {band}")
    if not logic["locked"][-1]:
        problems.append("not locked at the end")
        return None
    if logic["cal_fail"].any():
        problems.append("cal_fail set")
    error = wrapped_error(record)[-HELD_EDGES:]
    notes.append(f"phase error {np.min(error) * 1e12:+.3f} to {np.max(error) * 1e12:+.3f} ps in the last 0.5 us")
    if np.max(np.abs(error)) > LOCK_TOLERANCE:
        problems.append(f"phase error reaches {np.max(np.abs(error)) * 1e12:.2f} ps in the last 0.5 us")
    last = np.nonzero(~logic["locked"])[0]
    return record.edges[last[-1] + 1] if last.size else record.edges[0]


def bands_tried(record):
    """The band of each band search window, at the pin's fall."""
    restart = record.logic["div_rst_n"]
    ends = np.nonzero(restart[:-1] & ~restart[1:] & (record.logic["state"][:-1] == SEARCH))[0]
    return [int(record.logic["band"][end]) for end in ends]


# CASES

def judge(case, params, record):
    logic = record.logic
    codes = states(record, params, case.writes)
    problems = []
    if np.any(logic["locked"] & ~logic["ss_en"]):
        problems.append("locked claimed with the sampler off")
    if np.any(logic["out_en"] != logic["locked"]):
        problems.append(f"OUT_EN differs from LOCKED at {np.count_nonzero(logic['out_en'] != logic['locked'])} edges")
    tried = bands_tried(record)
    notes = [f"states {' '.join(map(str, codes))}", f"bands tried {' '.join(map(str, tried))}"]
    target = (30 + int(logic["asel"][-1])) * F_REF

    if case.name in ("cold_7g50", "cold_7g75", "step_0p95", "beyond_midpoint_62", "beyond_midpoint_66",
                     "win_hold"):
        if codes != [RESET, SEARCH, HELPER, HANDOVER, LOCKED]:
            problems.append("states out of order")
        if bool(logic["asel"][-1]) != (case.modulus == 31):
            problems.append("ASEL wrong")
        locked_at = lock_checks(record, params, target, problems, notes)
        if locked_at is not None:
            notes.append(f"locked at {locked_at * 1e6:.2f} us; WIN last high {win_pin_span(record):.0f} CLK62 "
                         "cycles after the sampler started")
        if case.name == "step_0p95" and tried != [3, 5, 4, 5]:
            problems.append("bands tried are not 3, 5, 4, 5")
        if case.name.startswith("beyond_midpoint") and tried != [3, 5, 4, 3]:
            problems.append("bands tried are not 3, 5, 4, 3")
        if case.name == "win_hold":
            span = win_span(record, params.win_window)
            notes.append(f"WIN set by samples for {span:.0f} CLK62 cycles after the sampler started"
                         if span is not None else "the sampler never ran")
            if span is None or span < 100:
                problems.append("WIN held for fewer than 100 cycles")

    elif case.name == "outside_bank":
        if codes != [RESET, SEARCH, FAILED]:
            problems.append("states out of order")
        if not logic["cal_fail"][-1]:
            problems.append("no cal_fail")
        if logic["locked"].any():
            problems.append("locked claimed")
        if logic["fll_en"].any() or logic["ss_en"].any():
            problems.append("a pump was enabled")
        if int(logic["band"][-1]) != 7:
            problems.append(f"band {int(logic['band'][-1])} at the end, expected 7")

    elif case.name == "helper_timeout":
        expected = [RESET, SEARCH, HELPER, SEARCH, HELPER, FAILED]
        if codes != expected:
            problems.append(f"states out of order, expected {' '.join(map(str, expected))}")
        if not logic["cal_fail"][-1]:
            problems.append("no cal_fail")
        if logic["locked"].any() or logic["ss_en"].any():
            problems.append("the sampler ran or lock was claimed")
        helper = np.nonzero(np.diff(np.concatenate(([0], (logic["state"] == HELPER).astype(int)))) == 1)[0]
        leave = np.nonzero(np.diff((logic["state"] == HELPER).astype(int)) == -1)[0] + 1
        spans = [(record.edges[b] - record.edges[a]) * 1e6 for a, b in zip(helper, leave)]
        notes.append("helper ran " + (", ".join(f"{span:.2f}" for span in spans) + " us" if spans else "never"))
        if len(spans) != 2 or any(not 5.9 <= span <= 6.2 for span in spans):
            problems.append("helper time-out not 6 us")

    elif case.name == "rate_change":
        write = case.writes[0][0]
        before = record.edges < write
        if not logic["locked"][before][-1] or int(logic["band"][before][-1]) != nearest_band(params, 30 * F_REF):
            problems.append("not locked at 7.50 GHz in the nearest band before the write")
        expected = [RESET, SEARCH, HELPER, HANDOVER, LOCKED, SEARCH, HELPER, HANDOVER, LOCKED]
        if codes != expected:
            problems.append(f"states out of order, expected {' '.join(map(str, expected))}")
        if not logic["asel"][-1]:
            problems.append("ASEL low at the end")
        locked_at = lock_checks(record, params, 31 * F_REF, problems, notes)
        if locked_at is not None:
            notes.append(f"locked again {(locked_at - write) * 1e6:.2f} us after the write")

    elif case.name == "slip":
        step = case.phase_step[0]
        before = record.edges < step
        if not logic["locked"][before][-1]:
            problems.append("not locked before the step")
        if logic["lol"][before].any():
            problems.append("lol set before the step")
        expected = [RESET, SEARCH, HELPER, HANDOVER, LOCKED, HELPER, HANDOVER, LOCKED]
        if codes != expected:
            problems.append(f"states out of order, expected {' '.join(map(str, expected))}")
        if not logic["lol"][-1]:
            problems.append("lol not set")
        if not record.flag[~before].any():
            problems.append("FLAG never set")
        locked_at = lock_checks(record, params, 31 * F_REF, problems, notes)
        if locked_at is not None:
            notes.append(f"locked again {(locked_at - step) * 1e6:.2f} us after the step")

    return problems, notes


def run_case(case, library, folder):
    """One case: (name, ran to its end, problems, notes, ngspice CPU s), and its parameters and
    record for the cold starts read from it."""
    params = timedomain_decks.parameters(modulus=case.modulus, tuning=curves(case.centres),
                                         **{"q_held": HELD_CHARGE, "win_window": WIN_WINDOW, **case.changes})
    try:
        record = timedomain.run(params, folder / case.name, case.stop, vctrl0=VMID, inner0=VMID,
                                phase_step=case.phase_step, logic=library, writes=case.writes)
    except Exception as error:  # the case fails, and the bench after it
        return (case.name, False, [f"{type(error).__name__}: {error}".replace("=", " is ")], [], 0.0), None
    problems, notes = judge(case, params, record)
    return (case.name, True, problems, notes, record.cpu_s), (params, record)


def judge_head(cold, ran):
    """A cold start from the head of its source case's run: (name, judged, problems, notes, CPU s)."""
    if ran is None:
        return cold.name, False, [f"{cold.source} did not run"], [], 0.0
    params, record = ran
    source = next(case for case in CASES if case.name == cold.source)
    problems, notes = judge(dataclasses.replace(cold, writes=source.writes), params, head(record, COLD_SPAN))
    return cold.name, True, problems, notes, 0.0


# RESET TEST

def reset_test(folder):
    """Unknown output bits after reset in the Icarus reset test, and the resets after which STATUS
    read other than 0; None for both if it could not run."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"reset test: {tool} is not on PATH", file=sys.stderr)
            return None, None
    image = folder / "reset.vvp"
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "logic_reset_tb", *sources,
                            str(ROOT / "tests" / "cases" / "logic_reset_tb.sv")], capture_output=True, text=True)
    if built.returncode != 0:
        print(f"reset test: iverilog failed: {built.stderr.strip()[-300:]}", file=sys.stderr)
        return None, None
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (folder / "reset.log").write_text(ran.stdout + ran.stderr)
    found = re.findall(r"^reset_unknowns = (\d+)$", ran.stdout, re.M)
    status = re.findall(r"^reset_status_errors = (\d+)$", ran.stdout, re.M)
    if ran.returncode != 0 or len(found) != 1 or len(status) != 1:
        print("reset test: no single reset_unknowns and reset_status_errors line in reset.log", file=sys.stderr)
        return None, None
    return int(found[0]), int(status[0])


def main(argv):
    chosen = [case for case in CASES if len(argv) < 2 or case.name in argv[1:]]
    heads = [cold for cold in HEADS if any(case.name == cold.source for case in chosen)]
    unknown = set(argv[1:]) - {case.name for case in CASES}
    if unknown:
        print(f"unknown case {', '.join(sorted(unknown))}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    unknowns, status_errors = reset_test(folder)
    try:
        library = timedomain.build_logic(folder / "cosim")
    except Exception as error:
        print(f"build: {type(error).__name__}: {error}".replace("=", " is "), file=sys.stderr)
        return 1

    runs = {case.name: run_case(case, library, folder) for case in chosen}
    results = [(runs[case.name][0], case) for case in chosen]
    results += [(judge_head(cold, runs[cold.source][1]), cold) for cold in heads]

    failures = ended = 0
    crashed = False
    for (name, ran, problems, notes, cpu), case in results:
        print(f"case {name}: expects {case.expects}")
        for note in notes:
            print(f"case {name}: {note}")
        if isinstance(case, Case):
            print(f"case {name}: ngspice {cpu:.1f} CPU s")
        if problems:
            failures += 1
            print(f"case {name}: fail ({'; '.join(problems)})")
        else:
            print(f"case {name}: pass")
        ended += ran
        crashed |= not ran

    if status_errors:
        failures += 1
        print(f"reset test: STATUS read other than 0 after {status_errors} of its resets")
    print(f"failures = {failures}")
    print(f"cases = {ended}")
    if unknowns is not None:
        print(f"reset_unknowns = {unknowns}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 1 if crashed or unknowns is None or status_errors is None else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
