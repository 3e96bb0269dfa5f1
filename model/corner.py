#!/usr/bin/env python3
"""One script for every corner: measures the blocks through $SIGNOFF_HEADER and $SIGNOFF_NETLIST,
fits the loop model and runs it (stage model), runs the settling run on the fitted oscillator
and divider (stage settle), or puts the model and the transistor loop through the same REF phase
step (stage step)."""
import dataclasses
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import divider, lpf, pfd, sampler, settle as settling, step as stepping, vco  # noqa: E402
from model import fit as fitting, loop, timedomain  # noqa: E402
from model.fit import RATES  # noqa: E402
from sim import measure, spice  # noqa: E402
from sim.spice import BenchError, corner_vdd, cpu_seconds  # noqa: E402

MODEL_JOBS = 3                # ngspice runs side by side in the model's block measurements
FILTER_FIT_TOLERANCE = 0.05   # fitted R1, C1, C2 against the measured impedance
STEP_SIZE = 10e-12            # REF phase step of the model and the transistor loop
STEP_MODULUS = 31             # the step runs at 7.75 GHz, the settling run's rate
MODEL_REST_US = 2.0           # model run without a step that finds its own rest phase


def measure_and_fit(header, netlist, folder, modulus):
    """The oscillator and divider at this corner, one run at a time, and their fit."""
    oscillator = vco.oscillator(header, netlist, folder / "vco", RATES[modulus], jobs=1)
    latency = divider.latency(header, netlist, folder / "divider", modulus)
    return fitting.fit(oscillator, latency, modulus, vcentre=corner_vdd() / 2)


def settle():
    """The settling run at 7.75 GHz on this corner's fit."""
    header, netlist = spice.corner_files()
    folder = spice.run_folder("settle")
    figures = settling.run(header, netlist, folder, measure_and_fit(header, netlist, folder, 31))
    figures["cpu_s"] = cpu_seconds()
    return figures


def measure_model(header, netlist, folder, moduli):
    """Every parameter of the linear and time-domain models at this corner, for each modulus:
    K_vco, the tuning cubic and the tank amplitude from the vco cell; K_ss, T_p and the charge
    offset from the sampler on that amplitude; g_m of each code from sscp alone; R1, C1, C2 from
    the filter with the varactors on VCTRL and from the lpf cell alone; the divider's latency;
    pfd_dz's replica delay and dead zones, and fll_cp's current at the lock point."""
    vdd = corner_vdd()
    targets = {modulus: RATES[modulus] for modulus in sorted(moduli)}
    found = vco.oscillators(header, netlist, folder / "vco", list(targets.values()), MODEL_JOBS)
    fits = {m: fitting.fit(found[f], None, m, vdd / 2) for m, f in targets.items()}
    rates = {m: f"{f.f_target / 1e9:.2f}".replace(".", "g") for m, f in fits.items()}
    locks = [fits[m].vctrl_lock for m in fits]

    # longest runs first
    with ThreadPoolExecutor(max_workers=MODEL_JOBS) as pool:
        samplers = {m: pool.submit(sampler.kss, header, netlist, folder / f"sampler_{rates[m]}", f.f_target,
                                   f.amplitude, f.rtank, f.vctrl_lock) for m, f in fits.items()}
        helper = pool.submit(pfd.helper, header, netlist, folder / "helper", vdd, locks)
        latencies = {m: pool.submit(divider.latency, header, netlist, folder / f"divider_{rates[m]}", m)
                     for m in fits}
        loaded = {m: pool.submit(lpf.impedance, header, netlist, folder / f"filter_{rates[m]}", f.vctrl_lock)
                  for m, f in fits.items()}
        alone = {m: pool.submit(lpf.impedance, header, netlist, folder / f"lpf_{rates[m]}", f.vctrl_lock,
                                varactors=False) for m, f in fits.items()}
        samplers = {m: job.result() for m, job in samplers.items()}
        gm = {m: pool.submit(sampler.gm_codes, header, netlist, folder / f"gm_{rates[m]}",
                             samplers[m]["common_mode_v"], f.vctrl_lock) for m, f in fits.items()}
        helper, latencies = helper.result(), {m: job.result() for m, job in latencies.items()}
        loaded, alone = {m: job.result() for m, job in loaded.items()}, {m: job.result() for m, job in alone.items()}
        gm = {m: job.result() for m, job in gm.items()}

    measured = {}
    for index, (modulus, f) in enumerate(fits.items()):
        rate = rates[modulus]
        f_z, z = loaded[modulus]
        filter_loaded = loop.fit_filter(f_z, z)
        band = (f_z >= 1e4) & (f_z <= 1e8)
        misfit = float(np.max(np.abs(filter_loaded.impedance(2j * np.pi * f_z[band]) / z[band] - 1)))
        if misfit > FILTER_FIT_TOLERANCE:
            raise BenchError(f"R1, C1, C2 miss the measured filter by {misfit:.1%} at {rate}")
        filter_alone = loop.fit_filter(*alone[modulus])
        s = samplers[modulus]
        kss = s["kss_ua_per_rad"] * 1e-6
        linear = loop.Loop(kss=abs(kss), kvco=abs(f.kvco), filter=filter_loaded)
        f_c, margin = loop.crossover(linear)

        f = dataclasses.replace(f, latency=latencies[modulus]["latency"],
                                trigger_rising=latencies[modulus]["trigger_rising"])
        parameters = fitting.parameters(f, {
            "r1": filter_alone.r1, "c1": filter_alone.c1, "c2": filter_alone.c2,
            "c2_loaded": filter_loaded.c2,
            "kss": kss, "t_p": s["tp_ps"] * 1e-12, "q_offset": s["charge_offset_fc"] * 1e-15,
            "sampler_offset": s["offset_ps"] * 1e-12, "gm": gm[modulus],
            "i_up": helper["i_up"][index], "i_dn": helper["i_dn"][index],
            "dz_h_up": helper["dz_h_up"], "dz_h_dn": helper["dz_h_dn"],
            "dz_f_up": helper["dz_f_up"], "dz_f_dn": helper["dz_f_dn"], "replica": helper["replica"]})
        figures = [
            (f"vctrl_lock_{rate}_v", f.vctrl_lock),
            (f"kvco_{rate}_mhz_per_v", f.kvco / 1e6),
            (f"amplitude_{rate}_mv", f.amplitude * 1e3),
            (f"gm_{rate}_us", s["gm_us"]),
            (f"r1_{rate}_kohm", filter_loaded.r1 / 1e3),
            (f"c1_{rate}_pf", filter_loaded.c1 * 1e12),
            (f"c2_{rate}_pf", filter_loaded.c2 * 1e12),
            (f"filter_misfit_{rate}_pct", misfit * 100),
            (f"latency_{rate}_ps", f.latency * 1e12),
            (f"count_ends_rising_{rate}", int(f.trigger_rising)),
            (f"sampler_offset_{rate}_ps", s["offset_ps"]),
            *fitting.figures(parameters, rate),
            (f"crossover_{rate}_mhz", f_c / 1e6),
            (f"phase_margin_{rate}_deg", margin),
        ]
        measured[modulus] = {"rate": rate, "fit": f, "parameters": parameters, "linear": linear,
                             "figures": figures}
    return measured, [("replica_ps", helper["replica"] * 1e12)]


def model():
    """Bandwidth and peaking at each output rate from the fitted model's phase transfer, and the
    time-domain model's 10 ps step, every parameter measured at this corner."""
    header, netlist = spice.corner_files()
    folder = spice.run_folder("model")
    measured, figures = measure_model(header, netlist, folder, RATES)
    transfer = [loop.GRID]
    for modulus, m in measured.items():
        rate = m["rate"]
        settling_s, overshoot = timedomain.step(m["parameters"], folder / f"timedomain_{rate}",
                                                size=STEP_SIZE)
        figures += m["figures"] + [
            (f"model_settle_{rate}_us", settling_s * 1e6),
            (f"model_overshoot_{rate}_pct", overshoot),
            ("bw_mhz", loop.bandwidth(m["linear"]) / 1e6),
            ("peaking_db", loop.peaking(m["linear"])),
        ]
        transfer.append(20 * np.log10(np.abs(m["linear"].closed_loop(loop.GRID))))
    np.savetxt(folder.parent / "transfer.csv", np.column_stack(transfer)[::10], delimiter=",",
               header="frequency_hz," + ",".join(f"h_{m['rate']}_db" for m in measured.values()),
               comments="", fmt="%.6g")
    figures.append(("cpu_s", cpu_seconds()))
    return figures


def model_step(params, folder, before, after, start_error, pin=None):
    """The model through the transistor runs' experiment: BEFORE REF cycles in lock from a phase
    START_ERROR (s) off the model's own rest phase, the step between edges BEFORE and BEFORE + 1,
    AFTER (s) after it, less the same run without the step; the helper a guard at DZ_f and the
    sampler at code 011, as in the transistor decks. The step is STEP_SIZE, or as PIN gives it
    edge by edge (s, from the first edge of the transistor run, which is the model's edge at
    t_ref). Returns the settling time (s), overshoot (%), the edges and response (s), the step's
    edge and the CPU seconds."""
    t_ref = 1 / params.f_ref
    vdd = timedomain.VDD
    controls = {"fll_en": vdd, "dzsel": vdd}
    rest = timedomain.run(params, folder / "rest", round(MODEL_REST_US * 1e-6 / t_ref) * t_ref,
                          controls=controls)
    start = (before + 1) * t_ref
    stop = start + round(after / t_ref) * t_ref
    initial = float(rest.phase[-1]) + start_error
    if pin is None:
        steps = ((before + 0.5) * t_ref, STEP_SIZE)
    else:
        # each edge's change, half a cycle ahead of the edge, up to the run's stop
        changes = np.diff(np.concatenate([[0.0], np.asarray(pin, float)]))
        steps = [((i + 0.5) * t_ref, float(d)) for i, d in enumerate(changes)
                 if d != 0 and (i + 1) * t_ref < stop]
    stepped = timedomain.run(params, folder / "step", stop, initial_phase=initial, controls=controls,
                             phase_step=steps)
    quiet = timedomain.run(params, folder / "baseline", stop, initial_phase=initial, controls=controls)
    response = stepped.phase - (quiet.phase - quiet.phase[0])
    settling_s, overshoot = measure.step_metrics(stepped.edges, response, STEP_SIZE, start)
    return settling_s, overshoot, stepped.edges, response, start, rest.cpu_s + stepped.cpu_s + quiet.cpu_s


def step():
    """A 10 ps REF phase step on the locked loop at 7.75 GHz, in transistors (the settling run's
    deck: every block in transistors but the oscillator and dividers, behavioural and fitted at
    this corner) and in the time-domain model fitted from this corner's block benches, with the
    same start and the same step; settling time and overshoot compared."""
    header, netlist = spice.corner_files()
    folder = spice.run_folder("step")
    with ThreadPoolExecutor(max_workers=1) as pool:
        track = pool.submit(settling.track_window, header, netlist, folder / "track")
        measured, _ = measure_model(header, netlist, folder / "blocks", [STEP_MODULUS])
        track = track.result()
    m = measured[STEP_MODULUS]
    s = stepping.STEP
    loaded = m["linear"].filter
    transistors, found = stepping.run(header, netlist, folder / "transistors", m["fit"], track,
                                      (loaded.c1, loaded.c2), size=STEP_SIZE)
    model_s, model_overshoot, edges, response, start, model_cpu = model_step(
        m["parameters"], folder / "timedomain", s["before"], s["after"],
        transistors["baseline_start_error_ps"] * 1e-12, found["pin"])

    # both responses in steps from the edge before the step, on the transistor run's edges
    before = s["before"]
    t = found["edges"] - found["edges"][before]
    measured_steps = (found["output"] - found["output"][before - 1]) / STEP_SIZE
    model_steps = (response - response[before - 1]) / STEP_SIZE
    modelled = np.interp(t, edges - start, model_steps)
    keep = t <= edges[-1] - start
    pin_steps = found["pin"] / STEP_SIZE
    np.savetxt(folder.parent / "step.csv", np.column_stack([t * 1e6, measured_steps, modelled, pin_steps])[keep],
               delimiter=",", header="time_us,transistor_steps,model_steps,pin_steps", comments="", fmt="%.6g")

    transistor_s = transistors["settle_ns"] * 1e-9
    figures = [
        *m["figures"],
        ("transistor_settle_us", transistor_s * 1e6),
        ("transistor_overshoot_pct", transistors["overshoot_pct"]),
        ("model_settle_us", model_s * 1e6),
        ("model_overshoot_pct", model_overshoot),
        ("agree_settle_pct", abs(model_s - transistor_s) / transistor_s * 100),
        ("agree_overshoot_pct", abs(model_overshoot - transistors["overshoot_pct"])
         / transistors["overshoot_pct"] * 100),
        ("rest_ps", transistors["rest_ps"]),
        ("start_error_ps", transistors["baseline_start_error_ps"]),
        ("baseline_drift_ps", transistors["baseline_drift_ps"]),
        ("pin_step_ps", transistors["pin_step_ps"]),
        ("pin_final_ps", transistors["pin_final_ps"]),
        ("helper_pulses", transistors["helper_pulses"]),
        ("win_sets", transistors["win_sets"]),
        ("transistor_cpu_s", transistors["cpu_s"] + transistors["rest_cpu_s"]),
        ("model_cpu_s", model_cpu),
        ("cpu_s", cpu_seconds()),
    ]
    return figures


STAGES = {"settle": settle, "model": model, "step": step}
PLOTS = ("settle", "transfer", "step")


def main(argv):
    if len(argv) == 6 and argv[1] == "plot" and argv[2] in PLOTS:
        if argv[2] == "settle":
            settling.plot(argv[3], argv[4])
        else:
            from model import plots
            getattr(plots, argv[2])(argv[3], argv[4], argv[5])
        return 0
    if len(argv) != 2 or argv[1] not in STAGES:
        sys.stderr.write(f"usage: corner.py {{{'|'.join(STAGES)}}}, or corner.py plot"
                         f" {{{'|'.join(PLOTS)}}} TABLE.csv PLOT.png TITLE\n")
        return 2
    try:
        figures = STAGES[argv[1]]()
    except Exception as error:  # signoff reads stderr: one line, no '='
        sys.stderr.write(f"{argv[1]}: {type(error).__name__}: {error}\n".replace("=", " is "))
        return 1
    for name, value in (figures.items() if isinstance(figures, dict) else figures):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
