#!/usr/bin/env python3
"""One script for every corner: measures the blocks through $SIGNOFF_HEADER and $SIGNOFF_NETLIST,
fits the loop model and runs it (stage model), runs the settling run from preset codes and
voltages with the model beside it (stage settle), or the acquisition from the preset or from the
worst hand-over start (stages acquire and acquire_worst, make acquire)."""
import dataclasses
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import divider, lock_point, lpf, pfd, sampler, settle as settling, vco  # noqa: E402
from model import fit as fitting, loop, timedomain  # noqa: E402
from model.fit import RATES  # noqa: E402
from sim import measure, spice  # noqa: E402
from sim.spice import BenchError, corner_vdd, cpu_seconds  # noqa: E402

FILTER_FIT_TOLERANCE = 0.05   # fitted R1, C1, C2 against the measured impedance
STEP_SIZE = 10e-12            # REF phase step of the model bench's time-domain run
SETTLE_MODULUS = 31           # the settling run is at 7.75 GHz
CONTROL_EDGE = 20e-12         # a control's edge in the model
MODEL_RESOLUTION = 0.01e-12   # the model's phase, for its tail fit's floor
COLD_STOP = 22e-6             # reset to the end of the cold start: the search takes 9.6 us, lock about 13
COLD_BAND = 2e-12             # the phase held this close to its final value

# the settling run's oscillator: the band placed from one point at the start band's centre, then
# two points either side of the lock point in that band
KVCO_GUESS = -430e6           # Hz/V, the vco bench's K_vco at 7.75 GHz at every corner within 7 %
LOCK_SPAN = 35e6              # the two points this far either side of the target
SAMPLER_STEPS = 8             # REF delays: the curve's three harmonics with a point to spare
MODEL_HELPER_OFF = {"i_fll": 1e-6, "dz_h": 1.0e-9, "dz_f": 2.0e-9, "helper_offset": 0.0}


def measure_model(header, netlist, folder, moduli):
    """Every parameter of the linear and time-domain models at this corner, for each modulus:
    K_vco, the tuning cubic and the tank amplitude from the vco cell; K_ss, T_p and the charge
    offset from the sampler on that amplitude; g_m of each code from sscp alone; R1, C1, C2 from
    everything on VCTRL (varactors, both pumps idle, wire) and from the lpf cell alone; the divider's latency;
    pfd_dz's replica delay and dead zones, and fll_cp's current at the lock point."""
    vdd = corner_vdd()
    clock = Stopwatch()
    # the fastest rate's band carries the curve's shape, the other the bank's law from it
    targets = {modulus: RATES[modulus] for modulus in sorted(moduli, reverse=True)}
    found = vco.lock_curves(header, netlist, folder / "vco", list(targets.values()))
    (first, f_first), *others = targets.items()
    fits = {first: fitting.fit(found[f_first], None, first, vdd / 2)}
    for m, f in others:
        fits[m] = (fitting.fit_by_law(fits[first], found[f], m, vdd / 2) if found[f]["band"] != fits[first].band
                   else fitting.fit(found[f], None, m, vdd / 2))
    fits = dict(sorted(fits.items()))
    rates = {m: f"{f.f_target / 1e9:.2f}".replace(".", "g") for m, f in fits.items()}
    locks = [fits[m].vctrl_lock for m in fits]
    clock.lap("oscillator")

    samplers = {m: sampler.kss(header, netlist, folder / f"sampler_{rates[m]}", f.f_target, f.amplitude, f.rtank,
                               f.vctrl_lock) for m, f in fits.items()}
    clock.lap("sampler")
    helper = pfd.helper(header, netlist, folder / "helper", vdd, locks)
    clock.lap("helper")
    # The latency is read once, at the fastest rate, and serves both: 7.50 GHz reads within 1 ps of
    # it, which moves only helper_offset and no printed figure that a row judges (model note).
    latency = divider.latency(header, netlist, folder / f"divider_{rates[first]}", first)
    latencies = dict.fromkeys(fits, latency)
    clock.lap("divider")
    alone = {m: lpf.impedance(header, netlist, folder / f"lpf_{rates[m]}", f.vctrl_lock, varactors=False)
             for m, f in fits.items()}
    gm = {m: sampler.gm_codes(header, netlist, folder / f"gm_{rates[m]}", samplers[m]["common_mode_v"],
                              f.vctrl_lock) for m, f in fits.items()}
    loaded = {m: lpf.impedance(header, netlist, folder / f"filter_{rates[m]}", f.vctrl_lock,
                               common_mode=samplers[m]["common_mode_v"]) for m, f in fits.items()}
    clock.lap("filter")

    points = list(dict.fromkeys(point for found_target in found.values() for point in found_target["points"]))
    measured = {}
    for index, (modulus, f) in enumerate(fits.items()):
        rate = rates[modulus]
        f_z, z = loaded[modulus]
        filter_loaded = loop.fit_filter(f_z, z, branch=True)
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
            "c2_loaded": filter_loaded.c2, "r_branch": filter_loaded.r3, "c_branch": filter_loaded.c3,
            "kss": kss, "sampler_curve": s["curve"], "t_p": s["tp_ps"] * 1e-12,
            "q_offset": s["charge_offset_fc"] * 1e-15,
            "sampler_offset": s["offset_ps"] * 1e-12, "gm": gm[modulus], "win_window": s["win_mv"] / s["as_mv"],
            "i_up": helper["i_up"][index], "i_dn": helper["i_dn"][index],
            "dz_h_up": helper["dz_h_up"], "dz_h_dn": helper["dz_h_dn"],
            "dz_f_up": helper["dz_f_up"], "dz_f_dn": helper["dz_f_dn"], "replica": helper["replica"],
            **{f"{name}_{side}": helper[f"{name}_{side}"] for name in ("q_held", "hact", "flag")
               for side in ("up", "dn")}})
        figures = [
            (f"vctrl_lock_{rate}_v", f.vctrl_lock),
            (f"kvco_{rate}_mhz_per_v", f.kvco / 1e6),
            (f"amplitude_{rate}_mv", f.amplitude * 1e3),
            (f"gm_{rate}_us", s["gm_us"]),
            (f"r1_{rate}_kohm", filter_loaded.r1 / 1e3),
            (f"c1_{rate}_pf", filter_loaded.c1 * 1e12),
            (f"c2_{rate}_pf", filter_loaded.c2 * 1e12),
            (f"r3_{rate}_kohm", filter_loaded.r3 / 1e3),
            (f"c3_{rate}_pf", filter_loaded.c3 * 1e12),
            (f"filter_misfit_{rate}_pct", misfit * 100),
            (f"latency_{rate}_ps", f.latency * 1e12),
            (f"count_ends_rising_{rate}", int(f.trigger_rising)),
            (f"sampler_offset_{rate}_ps", s["offset_ps"]),
            *fitting.figures(parameters, rate),
            (f"crossover_{rate}_mhz", f_c / 1e6),
            (f"phase_margin_{rate}_deg", margin),
        ]
        measured[modulus] = {"rate": rate, "fit": f, "parameters": parameters, "linear": linear,
                             "figures": figures, "points": points}
        measured[modulus]["sampler"] = s
    STAGE_CPU.update(clock.laps)
    STAGE_CPU["oscillator_points"] = len(points)
    return measured, [("replica_ps", helper["replica"] * 1e12)]


STAGE_CPU = {}   # CPU s of each stage of the last measure_model, for bench model's print


class Stopwatch:
    """CPU of this script and its ngspice runs, in laps."""

    def __init__(self):
        self.laps, self.last = {}, cpu_seconds()

    def lap(self, name):
        now = cpu_seconds()
        self.laps[name] = now - self.last
        self.last = now


def settle_oscillator(points, target, band, modulus=SETTLE_MODULUS):
    """The behavioural oscillator of the settling run from the vco points in its band (at most
    three): a line through two, a parabola through three, both about the middle point. Returns a
    Fit without the divider's latency; K_vco and the lock voltage are read at the target."""
    inside = sorted((p for p in points if p["band"] == band), key=lambda p: p["vctrl"])
    if not 2 <= len(inside) <= 3:
        raise BenchError(f"{len(inside)} oscillator points in band {band}, the fit takes 2 or 3")
    v = np.array([p["vctrl"] for p in inside])
    f = np.array([p["f_hz"] for p in inside])
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(f)) and np.all(np.diff(v) > 1e-3)):
        raise BenchError(f"oscillator points {list(zip(v, f))} do not make a curve")
    vcentre = float(v[len(v) // 2])
    coefficients = np.polynomial.polynomial.polyfit(v - vcentre, f, len(v) - 1)
    coefficients = np.concatenate([coefficients, np.zeros(4 - coefficients.size)])
    slopes = np.polynomial.polynomial.polyval(v - vcentre, np.polynomial.polynomial.polyder(coefficients))
    if np.any(slopes >= 0):
        raise BenchError(f"the oscillator does not fall with VCTRL over {v.min():.3f} to {v.max():.3f} V")
    vlow, vhigh = float(v.min()), float(v.max())
    fitted = fitting.Fit(modulus=modulus, f_target=target, band=band, vcentre=vcentre,
                         coefficients=tuple(float(c) for c in coefficients), vlow=vlow, vhigh=vhigh,
                         amplitude=float(np.interp(vcentre, v, [p["amplitude_v"] / 2 for p in inside])),
                         rtank=vco.TANK_RESISTANCE, latency=float("nan"), trigger_rising=True,
                         vctrl_lock=vcentre, kvco=float("nan"))
    lock = settling.lock_voltage(fitted)
    if not vlow - (vhigh - vlow) / 2 <= lock <= vhigh + (vhigh - vlow) / 2:
        raise BenchError(f"{target / 1e9:.2f} GHz lies at {lock:.3f} V, far outside the points"
                         f" {vlow:.3f} to {vhigh:.3f} V of band {band}")
    amplitude = float(np.interp(lock, v, [p["amplitude_v"] / 2 for p in inside]))
    kvco = float(np.polynomial.polynomial.polyval(np.clip(lock, vlow, vhigh) - vcentre,
                                                  np.polynomial.polynomial.polyder(coefficients)))
    return dataclasses.replace(fitted, vctrl_lock=lock, amplitude=amplitude, kvco=kvco)


def measure_settle(header, netlist, folder):
    """What the settling run and the model's replay need at 7.75 GHz, one ngspice at a time: the
    band and K_vco near the lock point from at most three oscillator points, the divider's latency,
    the sampler's curve on that tank, the filter alone and with its loads, and the spd's track
    window. Returns the oscillator's fit, the model's parameters, the linear loop, the track window,
    the sampler's figures and the printed figures."""
    target = RATES[SETTLE_MODULUS]
    low, high = vco.window(header)
    centre = (low + high) / 2
    first = vco.point(header, netlist, folder / "vco", vco.START_BAND, centre)
    band = lock_point.place_band(first, target)
    guess = centre + (target - first["f_hz"] + (band - vco.START_BAND) * vco.BAND_STEP) / KVCO_GUESS
    points = [first] + [vco.point(header, netlist, folder / "vco", band,
                                  float(np.clip(guess + side * LOCK_SPAN / abs(KVCO_GUESS), low, high)))
                        for side in (-1, 1)]
    fit = settle_oscillator(points, target, band)
    latency = divider.latency(header, netlist, folder / "divider", SETTLE_MODULUS)
    fit = dataclasses.replace(fit, latency=latency["latency"], trigger_rising=latency["trigger_rising"])

    s = sampler.kss(header, netlist, folder / "sampler", fit.f_target, fit.amplitude, fit.rtank, fit.vctrl_lock,
                    steps=SAMPLER_STEPS)
    alone = lpf.impedance(header, netlist, folder / "lpf", fit.vctrl_lock, varactors=False)
    f_z, z = lpf.impedance(header, netlist, folder / "filter", fit.vctrl_lock, common_mode=s["common_mode_v"])
    track = settling.track_window(header, netlist, folder / "track")

    loaded = loop.fit_filter(f_z, z, branch=True)
    band_mask = (f_z >= 1e4) & (f_z <= 1e8)
    misfit = float(np.max(np.abs(loaded.impedance(2j * np.pi * f_z[band_mask]) / z[band_mask] - 1)))
    if misfit > FILTER_FIT_TOLERANCE:
        raise BenchError(f"R1, C1, C2 miss the measured filter by {misfit:.1%}")
    own = loop.fit_filter(*alone)
    kss = s["kss_ua_per_rad"] * 1e-6
    linear = loop.Loop(kss=abs(kss), kvco=abs(fit.kvco), filter=loaded)
    curve = tuple(fitting.finite("sampler curve", c) for c in s["curve"])
    # The model's helper stays off: the transistors' helper at DZ_f never pumps in this run, which
    # the bench checks (helper_pulses_run), so the model needs none of its law. The deck still
    # takes one, so these values only keep it in order; they never reach VCTRL. Only g_m code 011
    # runs, whose ratio is 1 by definition.
    params = fitting.Parameters(
        modulus=fit.modulus, band=fit.band,
        tuning={fit.band: (fit.vcentre, *fit.coefficients, fit.vlow, fit.vhigh)},
        c_load=loaded.c2 - own.c2, r1=own.r1, c1=own.c1, c2=own.c2, kss=abs(kss), gm_ratio=(1.0,) * 8,
        t_p=s["tp_ps"] * 1e-12, q_offset=s["charge_offset_fc"] * 1e-15, sampler_curve=curve,
        r_branch=loaded.r3, c_branch=loaded.c3, **MODEL_HELPER_OFF)
    if not params.c_load > 0:
        raise BenchError(f"C2 with its loads ({loaded.c2:.4g} F) is not above the lpf cell's own ({own.c2:.4g} F)")
    f_c, margin = loop.crossover(linear)
    figures = [
        ("band", fit.band),
        ("start_band_f_ghz", first["f_hz"] / 1e9),
        *[(f"vco_point{i}_{name}", value) for i, p in enumerate(points)
          for name, value in (("band", p["band"]), ("v", p["vctrl"]), ("ghz", p["f_hz"] / 1e9))],
        ("vctrl_lock_v", fit.vctrl_lock),
        ("kvco_mhz_per_v", fit.kvco / 1e6),
        ("amplitude_mv", fit.amplitude * 1e3),
        ("latency_ps", fit.latency * 1e12),
        ("count_ends_rising", int(fit.trigger_rising)),
        ("kss_ua_per_rad", kss * 1e6),
        ("tp_ps", s["tp_ps"]),
        ("q_offset_fc", s["charge_offset_fc"]),
        ("sampler_offset_ps", s["offset_ps"]),
        ("sample_delay_ps", s["sample_delay_ps"]),
        ("r1_kohm", loaded.r1 / 1e3),
        ("c1_pf", loaded.c1 * 1e12),
        ("c2_pf", loaded.c2 * 1e12),
        ("r3_kohm", loaded.r3 / 1e3),
        ("c3_pf", loaded.c3 * 1e12),
        ("c_load_pf", params.c_load * 1e12),
        ("filter_misfit_pct", misfit * 100),
        ("track_open_ps", track[0] * 1e12),
        ("track_close_ps", track[1] * 1e12),
        ("ref_buffer_ps", track[2] * 1e12),
        ("crossover_mhz", f_c / 1e6),
        ("phase_margin_deg", margin),
    ]
    return fit, params, linear, track, s, figures


def model():
    """Bandwidth and peaking at each output rate from the fitted model's phase transfer, and the
    time-domain model's 10 ps step, every parameter measured at this corner."""
    header, netlist = spice.corner_files()
    folder = spice.run_folder("model")
    measured, figures = measure_model(header, netlist, folder, RATES)
    clock = Stopwatch()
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

    # cold start at each rate, every band's curve from the bank's law
    tuning, miss = fitting.bank([m["fit"] for m in measured.values()], next(iter(measured.values()))["points"])
    library = timedomain.build_logic(folder / "cosim")
    cold = []
    for modulus, m in measured.items():
        rate = m["rate"]
        params = dataclasses.replace(m["parameters"], tuning=tuning)
        lock_s, band, cpu = cold_start(params, folder / f"cold_{rate}", library, m["linear"].slow_time_constant(),
                                       folder.parent / f"cold_{rate}.csv")
        cold.append(lock_s)
        figures += [(f"cold_lock_{rate}_us", lock_s * 1e6), (f"cold_band_{rate}", band),
                    (f"cold_model_cpu_{rate}_s", cpu)]
    figures += [("bank_law_miss_mhz", miss / 1e6), ("cold_lock_us", float(np.max(cold)) * 1e6)]
    clock.lap("model")
    STAGE_CPU.update(clock.laps)
    figures += [(f"cpu_{name}_s" if name != "oscillator_points" else name, value) for name, value in STAGE_CPU.items()]
    np.savetxt(folder.parent / "transfer.csv", np.column_stack(transfer)[::10], delimiter=",",
               header="frequency_hz," + ",".join(f"h_{m['rate']}_db" for m in measured.values()),
               comments="", fmt="%.6g")
    figures.append(("cpu_s", cpu_seconds()))
    return figures


def cold_start(params, folder, library, tau, table=None):
    """From reset through the band search, the helper and the hand-over to lock, with the logic
    driving every control and VCTRL starting at VMID. Returns the time (s) from rst_n's release to
    the phase held within COLD_BAND of its tail fit's final value, read from the hand-over with the
    g_m return as the restart, the band the search kept (NaN and -1 when the loop never locks) and
    the model's CPU. TABLE, if given, receives the run at every REF edge."""
    t_ref = 1 / params.f_ref
    vmid = timedomain.VDD / 2
    record = timedomain.run(params, folder, round(COLD_STOP / t_ref) * t_ref, vctrl0=vmid, inner0=vmid,
                            logic=library)
    state = record.logic["state"]
    locked = np.nonzero(state == 4)[0]
    if not locked.size or not record.logic["locked"][-1]:
        return float("nan"), -1, record.cpu_s
    # the hand-over that ended in lock starts after the last edge in another state
    before = np.nonzero(state[:locked[0]] != 3)[0]
    if not before.size or before[-1] + 1 >= locked[0]:
        return float("nan"), -1, record.cpu_s
    start = record.edges[before[-1] + 1]
    read = measure.response(record.edges, record.error, start, tau, band=COLD_BAND,
                            resolution=MODEL_RESOLUTION, restart=record.edges[locked[0]], judge_tau=False)
    if table is not None:
        columns = np.column_stack([record.edges * 1e6, record.frequency / 1e9, record.vctrl,
                                   state, record.logic["band"], (record.error - read["fit"].final) * 1e12])
        np.savetxt(table, columns, delimiter=",", comments="", fmt="%.9g",
                   header="time_us,frequency_ghz,vctrl_v,state,band,error_ps")
    return start + read["settle_band"] - timedomain.RESET_RELEASE, int(record.logic["band"][-1]), record.cpu_s


def model_controls(moments, shift, vdd=timedomain.VDD):
    """The acquisition run's control events as the model's PWL controls, each moved by shift into
    the model's time: the sampler on and g_m 111 at the hand-over, DZSEL at its event, g_m back
    to 011 at the g_m return."""
    def rising(t):
        return [(0.0, 0.0), (t, 0.0), (t + CONTROL_EDGE, vdd)]

    handover, dzsel, back = (moments[name] + shift for name in ("handover", "dzsel", "gm_back"))
    return {"ss_en": rising(handover), "dzsel": rising(dzsel), "fll_en": vdd, "clr": 0.0,
            "g0": vdd, "g1": vdd,
            "g2": rising(handover) + [(back, vdd), (back + CONTROL_EDGE, 0.0)]}


def relative_pct(model, transistors):
    """|model - transistors| over transistors, in %; NaN (left out, so its row fails as
    unmeasured) when the transistors' figure is zero, such as a response with no overshoot."""
    return abs(model - transistors) / transistors * 100 if transistors != 0 else float("nan")


def same_step_start(initial, model_step, transistor_step):
    """The model's starting phase (s) that gives it the transistor run's step, from a first run
    that started at initial and stepped by model_step. The two read phase in opposite senses: the
    transistor phase is a crossing's delay after REF, the model's error the oscillator's lead, so
    the same move is model_step = -transistor_step, and the start moves by their difference."""
    values = (initial, model_step, transistor_step)
    if not all(np.isfinite(v) for v in values):
        raise BenchError(f"no same-step start from {values}")
    return initial + model_step + transistor_step


def model_replay(params, folder, initial, span, tau):
    """The model in the settling run's locked configuration (sampler on at g_m 011, DZSEL high, its
    helper off), from initial (s of the oscillator's lead against the sampler's rest) with VCTRL
    and the inner node at the lock point, for span after its first REF edge. Returns its reading
    of the response, read as the transistors' is, and the record."""
    t_ref = 1 / params.f_ref
    stop = (np.ceil(span / t_ref) + 1) * t_ref
    controls = {"ss_en": timedomain.VDD, "fll_en": 0.0, "dzsel": timedomain.VDD, "clr": 0.0}
    record = timedomain.run(params, folder, stop, initial_phase=initial, controls=controls)
    read = settling.read_on_mode(record.edges, record.error, record.edges, record.inner, tau,
                                 settling.SETTLE["band_ps"] * 1e-12, MODEL_RESOLUTION)
    return read, record


def helper_events(params, record):
    """At each REF edge, whether pfd_dz sets HACT or FLAG in that cycle: the error about the
    helper's rest beyond either flag's own threshold on its side (lead: FB early)."""
    t_ref = 1 / params.f_ref
    about = fitting.wrap(record.error + params.helper_offset, t_ref)
    hact = params.hact_threshold or (params.dz_h, params.dz_h)
    flag = params.flag_threshold or (params.dz_f, params.dz_f)
    return (about > min(hact[0], flag[0])) | (about < -min(hact[1], flag[1]))


def quiet_moment(edges, events, start, cycles, grid):
    """The first check on the CLK62 grid (times k grid + grid / 2) after start at which the last
    cycles REF edges held no event; NaN if the record never gets there."""
    edges, events = np.asarray(edges), np.asarray(events, dtype=bool)
    for check in np.arange(np.ceil(start / grid) * grid + grid / 2, edges[-1], grid):
        window = (edges <= check) & (edges > start)
        if np.count_nonzero(window) >= cycles and not events[window][-cycles:].any():
            return float(check)
    return float("nan")


def win_events(params, record, handover):
    """At each REF edge, whether the model's sampler sets WIN: on since the hand-over, with its
    held voltage, A_s sin of the lead from the rest, beyond the window."""
    lead = timedomain.phase_radians(params, record.error)
    return (record.edges > handover) & (np.abs(np.sin(lead)) > params.win_window)


def last_win(params, record, handover):
    """The hand-over to the last REF edge at which the model sets WIN (s); 0 if it never does."""
    sets = record.edges[win_events(params, record, handover)]
    return float(sets[-1] - handover) if sets.size else 0.0


def model_acquire(params, fit, folder, moments, helper_rest, tau):
    """The model from the acquisition run's preset: VCTRL and the inner node at VMID, FB where the
    transistor run starts it, the helper from the preset's end, and the hand-over when its own
    HACT and FLAG have stayed clear for helper_cycles REF cycles; the g_m return follows the
    hand-over as it did in the transistor run, since the model has no WIN. Times in the
    transistor run's frame."""
    s = settling.ACQUIRE
    t_ref, grid = 1 / params.f_ref, settling.CLK62
    shift = t_ref - (s["ref_delay"] + s["ref_edge"] / 2)
    f_start = float(fit.frequency(fit.vcentre))
    # the first count ends fb_offset after the buffered REF edge, helper_rest at balance; the
    # model's first edge comes one REF cycle after its start
    lead = -params.helper_offset - (s["fb_offset"] - helper_rest)
    initial = lead - (f_start - params.modulus * params.f_ref) / (params.modulus * params.f_ref) * t_ref
    start = s["preset_end"] + shift
    helper = {"ss_en": 0.0, "dzsel": 0.0, "fll_en": [(0.0, 0.0), (start, 0.0), (start + CONTROL_EDGE, timedomain.VDD)]}
    stop = np.ceil((s["stop"] + shift) / t_ref) * t_ref
    alone = timedomain.run(params, folder / "helper", stop, initial_phase=initial, vctrl0=fit.vcentre,
                           inner0=fit.vcentre, controls=helper)
    quiet = quiet_moment(alone.edges, helper_events(params, alone), start, s["helper_cycles"], grid)
    if not np.isfinite(quiet):
        return {"model_helper_quiet_us": float("nan")}
    handover = quiet + grid
    events = {"handover": handover, "dzsel": handover + grid,
              "gm_back": handover + moments["gm_back"] - moments["handover"]}
    end = events["gm_back"] + max(s["after_gm"], s["count_cycles"] * t_ref)
    stop = np.ceil(end / t_ref) * t_ref
    # the logic clears FLAG and HACT with DZSEL, as in the transistor run
    clear = [(0.0, 0.0), (events["dzsel"], 0.0), (events["dzsel"] + CONTROL_EDGE, timedomain.VDD),
             (events["dzsel"] + settling.CLEAR_WIDTH, timedomain.VDD),
             (events["dzsel"] + settling.CLEAR_WIDTH + CONTROL_EDGE, 0.0)]
    controls = dict(model_controls(events, 0.0), fll_en=helper["fll_en"], clr=clear)
    record = timedomain.run(params, folder / "handover", stop, initial_phase=initial, vctrl0=fit.vcentre,
                            inner0=fit.vcentre, controls=controls)
    keep = record.edges > handover
    read = measure.response(record.edges[keep], record.error[keep], record.edges[keep][0], tau,
                            band=s["band_ps"] * 1e-12, resolution=MODEL_RESOLUTION,
                            restart=events["gm_back"], judge_tau=False)
    return {"model_helper_quiet_us": (quiet - shift) * 1e6,
            "model_handover_us": (handover - shift) * 1e6,
            "model_pull_in_us": last_win(params, record, handover) * 1e6,
            "model_settle_us": (record.edges[keep][0] + read["settle_band"] - shift) * 1e6,
            "model_step_ps": read["step"] * 1e12,
            "model_overshoot_pct": read["overshoot_pct"],
            "model_flag_cycles": int(np.count_nonzero(record.flag[record.edges > events["dzsel"] + t_ref])),
            "model_cpu_s": alone.cpu_s + record.cpu_s}


def quiet_widths(params):
    """How far the helper's error can go from its balance on its lead and lag sides before
    pfd_dz sets HACT or FLAG (s)."""
    hact = params.hact_threshold or (params.dz_h, params.dz_h)
    flag = params.flag_threshold or (params.dz_f, params.dz_f)
    return min(hact[0], flag[0]), min(hact[1], flag[1])


def model_start(params, lead):
    """The copy of a lead from the sampler's rest (s) whose FB lies nearest the helper's balance:
    a whole oscillator period moves FB by as much while the sampler sees the same phase."""
    period = 1 / (params.modulus * params.f_ref)
    return float(-params.helper_offset + fitting.wrap(lead + params.helper_offset, period))


def model_worst(params, folder, lead, tau):
    """The model from the worst hand-over start: VCTRL and the inner node at its lock point, the
    oscillator lead (s) from its sampler's rest, its helper enabled from the start. It hands over
    once its HACT and FLAG have stayed clear for helper_cycles REF cycles, and returns g_m once its
    own WIN has stayed clear for the WIN hold, as the logic would. Times in the transistor run's
    frame."""
    s = settling.ACQUIRE_WORST
    t_ref, grid = 1 / params.f_ref, settling.CLK62
    shift = t_ref - (s["ref_delay"] + s["ref_edge"] / 2)
    vlock = timedomain.lock_point(params)[0]
    stop = np.ceil((s["stop"] + shift) / t_ref) * t_ref
    helper = {"ss_en": 0.0, "dzsel": 0.0, "fll_en": timedomain.VDD}
    alone = timedomain.run(params, folder / "helper", stop, initial_phase=lead, vctrl0=vlock, inner0=vlock,
                           controls=helper)
    cpu = alone.cpu_s
    quiet = quiet_moment(alone.edges, helper_events(params, alone), settling.first_grid(s) + shift,
                         s["helper_cycles"], grid)
    figures = {"model_start_lead_ps": lead * 1e12, "model_helper_quiet_us": (quiet - shift) * 1e6}
    if not np.isfinite(quiet):
        return {**figures, "model_cpu_s": cpu}
    handover = quiet + grid
    dzsel = handover + grid
    # the logic clears FLAG and HACT with DZSEL, as in the transistor run
    clear = [(0.0, 0.0), (dzsel, 0.0), (dzsel + CONTROL_EDGE, timedomain.VDD),
             (dzsel + settling.CLEAR_WIDTH, timedomain.VDD),
             (dzsel + settling.CLEAR_WIDTH + CONTROL_EDGE, 0.0)]

    def hand_over(name, back, end):
        moments = {"handover": handover, "dzsel": dzsel, "gm_back": back}
        controls = dict(model_controls(moments, 0.0), fll_en=timedomain.VDD, clr=clear)
        return timedomain.run(params, folder / name, end, initial_phase=lead, vctrl0=vlock, inner0=vlock,
                              controls=controls)

    # g_m 111 held to the longest run finds the last WIN, and the WIN hold after it the g_m return
    held = hand_over("held", stop, stop)
    cpu += held.cpu_s
    pull_in = last_win(params, held, handover)
    back = quiet_moment(held.edges, win_events(params, held, handover), dzsel, s["win_cycles"] * 4, grid)
    figures.update({"model_handover_us": (handover - shift) * 1e6, "model_pull_in_us": pull_in * 1e6,
                    "model_hold_cycles": (back - handover) / grid})
    if not np.isfinite(back):
        return {**figures, "model_cpu_s": cpu}
    # the transistor run's end rule
    end = max(handover + s["span"], back + max(s["after_gm"], s["count_cycles"] * t_ref) + 2 * pull_in)
    record = hand_over("handover", back, np.ceil(min(end, stop - 2 * grid) / t_ref) * t_ref)
    cpu += record.cpu_s
    keep = record.edges > handover
    try:
        read = measure.response(record.edges[keep], record.error[keep], record.edges[keep][0], tau,
                                band=s["band_ps"] * 1e-12, resolution=MODEL_RESOLUTION, restart=back,
                                judge_tau=False)
    except measure.NotSettled as error:
        sys.stderr.write(f"acquire_worst: the model's response was not read: {error}\n".replace("=", " is "))
        return {**figures, "model_gm_back_us": (back - shift) * 1e6, "model_not_read": 1, "model_cpu_s": cpu}
    return {**figures,
            "model_gm_back_us": (back - shift) * 1e6,
            "model_settle_us": (record.edges[keep][0] + read["settle_band"] - shift) * 1e6,
            "model_step_ps": read["step"] * 1e12,
            "model_overshoot_pct": read["overshoot_pct"],
            "model_flag_cycles": int(np.count_nonzero(record.flag[record.edges > dzsel + t_ref])),
            "model_cpu_s": cpu}


def settling_blocks(header, netlist, folder):
    """What the acquisition run needs at 7.75 GHz: the model's measurements, pfd_dz's replica and
    the spd's track window, the window's short run first."""
    track = settling.track_window(header, netlist, folder / "track")
    measured, replica = measure_model(header, netlist, folder / "blocks", [SETTLE_MODULUS])
    return measured[SETTLE_MODULUS], replica, track


def settle():
    """The settling run at 7.75 GHz from preset codes and voltages in the locked configuration with
    a phase error of step_periods of a period, every block in transistors but the oscillator and
    dividers (behavioural, fitted at this corner), and the time-domain model fitted from this
    corner's block runs from the same state and step; settling time and overshoot compared, each
    read on its own tail fit."""
    header, netlist = spice.corner_files()
    folder = spice.run_folder("settle")
    fit, params, linear, track, s, figures = measure_settle(header, netlist, folder / "blocks")
    tau = linear.slow_time_constant()
    (folder / "parameters.json").write_text(json.dumps(dataclasses.asdict(params), indent=1) + "\n")
    rest = settling.sampler_rest(s["offset_ps"] * 1e-12, s["sample_delay_ps"] * 1e-12, track[1], track[2],
                                 fit.f_target)
    transistors, series = settling.run_settle(header, netlist, folder / "transistors", fit, track, rest, tau)
    ahead = [*figures, ("slow_pole_tau_us", tau * 1e6), *transistors.items()]

    # the model first from the transistors' step read in its own sense (its error is the
    # oscillator's lead, the transistors' phase a crossing's delay), then from the start that
    # gives it exactly that step
    step = transistors["step_ps"] * 1e-12
    span = series["edges"][-1] - series["edges"][0]
    try:
        first, _ = model_replay(params, folder / "timedomain_first", step, span, tau)
        initial = same_step_start(step, first["step"], step)
        model_read, record = model_replay(params, folder / "timedomain", initial, span, tau)
    except (measure.NotSettled, BenchError, spice.SpiceError) as error:
        # the transistors' rows stand; the agreement rows are left out and fail as unmeasured
        sys.stderr.write(f"settle: the model beside the run was not read: {error}\n".replace("=", " is "))
        return [*ahead, ("model_not_read", 1), ("cpu_s", cpu_seconds())]

    # both errors in steps of their own from their first REF edge, for the plot
    edges, phase = settling.after_handover(series, 0.0)
    after = edges - edges[0]
    model_t = record.edges - record.edges[0]
    model_steps = (record.error - model_read["final"]) / -model_read["step"]
    transistor_steps = (phase - transistors["final_ps"] * 1e-12) / -step
    np.savetxt(folder.parent / "settle.csv",
               np.column_stack([after * 1e6, transistor_steps, np.interp(after, model_t, model_steps)]),
               delimiter=",", header="time_us,transistor_steps,model_steps", comments="", fmt="%.6g")

    # the agreement rows only on accepted tail fits, and only where the transistors' helper, which
    # the model leaves off, never pumped
    transistor_settle = transistors["settle_5pct_us"] * 1e-6
    agree = not (transistors["tail_tau_missed"] or model_read["mode"].tau_missed
                 or transistors["helper_pulses_run"] or not np.isfinite(transistor_settle)
                 or not np.isfinite(model_read["settle_5pct"]))
    return [
        *ahead,
        ("model_start_ps", initial * 1e12),
        ("model_step_ps", model_read["step"] * 1e12),
        ("model_settle_5pct_us", model_read["settle_5pct"] * 1e6),
        ("model_overshoot_pct", model_read["overshoot_pct"]),
        ("model_settle_us", model_read["settle_band"] * 1e6),
        ("model_tail_tau_us", model_read["fit"].tau * 1e6),
        ("model_tail_free_tau_us", model_read["fit"].free_tau * 1e6),
        ("model_tail_residual_ps", model_read["fit"].residual * 1e12),
        ("model_tail_resolved", int(model_read["fit"].resolved)),
        ("model_nz_tail_tau_us", model_read["mode"].tau * 1e6),
        ("model_tail_tau_missed", int(model_read["mode"].tau_missed)),
        *([("agree_settle_pct", relative_pct(model_read["settle_5pct"], transistor_settle)),
           ("agree_overshoot_pct", relative_pct(model_read["overshoot_pct"], transistors["overshoot_pct"]))]
          if agree else []),
        ("model_cpu_s", record.cpu_s),
        ("cpu_s", cpu_seconds()),
    ]


def acquire():
    """The acquisition at 7.75 GHz from the preset (VMID, FB 150 ps off the replica): helper,
    hand-over and lock, read as the settling run."""
    header, netlist = spice.corner_files()
    folder = spice.run_folder("acquire")
    m, replica, track = settling_blocks(header, netlist, folder)
    tau = m["linear"].slow_time_constant()
    figures, series, moments = settling.run_acquire(header, netlist, folder / "transistors", m["fit"], track, tau)
    settling.write_table(folder.parent / "acquire.csv", series)
    helper_rest = dict(replica)["replica_ps"] * 1e-12 - m["fit"].latency
    beside = model_acquire(m["parameters"], m["fit"], folder / "timedomain", moments, helper_rest, tau)
    return [*m["figures"], *replica, ("slow_pole_tau_us", tau * 1e6), *figures.items(), *beside.items(),
            ("cpu_s", cpu_seconds())]


def acquire_worst():
    """The acquisition at 7.75 GHz from the worst hand-over start (the helper quiet at the lock
    voltage, FB inside its dead zone where the oscillator lies nearest the sampler's unstable
    zero): hand-over and lock, read as the acquisition from the preset, with the model from the
    same start beside it."""
    header, netlist = spice.corner_files()
    folder = spice.run_folder("acquire_worst")
    m, replica, track = settling_blocks(header, netlist, folder)
    params, fit, s = m["parameters"], m["fit"], m["sampler"]
    tau = m["linear"].slow_time_constant()
    margin = settling.ACQUIRE_WORST["margin"]
    helper_rest = dict(replica)["replica_ps"] * 1e-12 - fit.latency
    rest = settling.sampler_rest(s["offset_ps"] * 1e-12, s["sample_delay_ps"] * 1e-12, track[1], track[2],
                                 fit.f_target)
    unstable = settling.unstable_zero(params.sampler_curve)
    end, miss, zero = settling.worst_count_end(fit, helper_rest, quiet_widths(params), rest, unstable, margin)
    start = [("helper_rest_ps", helper_rest * 1e12), ("rest_estimate_ps", rest * 1e12),
             ("unstable_lead_deg", np.degrees(unstable)), ("unstable_estimate_ps", zero * 1e12),
             ("count_end_ps", end * 1e12), ("start_miss_ps", miss * 1e12)]
    figures, series, moments = settling.run_worst(header, netlist, folder / "transistors", fit, track, tau, end)
    settling.write_table(folder.parent / "acquire_worst.csv", series)

    # the unstable zero about the rest this run found, and how far from it the sampler started
    period = 1 / fit.f_target
    found = fitting.wrap((figures["final_ps"] - figures["step_ps"]) * 1e-12
                         - (figures["final_ps"] * 1e-12 - unstable / (2 * np.pi) * period), period)
    # The model starts as far from its own unstable zero, on the same side, with FB in the period
    # nearest its helper's balance. Placed by the rule in its own frame it would start exactly on
    # that zero, where its charge is exactly zero and it would wait for rounding to push it off.
    lead = model_start(params, unstable / (2 * np.pi) * period - found)
    try:
        beside = model_worst(params, folder / "timedomain", lead, tau)
    except (measure.NotSettled, BenchError, spice.SpiceError) as error:
        sys.stderr.write(f"acquire_worst: the model beside the run was not read: {error}\n".replace("=", " is "))
        beside = {"model_not_read": 1}
    return [*m["figures"], *replica, ("slow_pole_tau_us", tau * 1e6), *start, *figures.items(),
            ("start_from_unstable_ps", found * 1e12), *beside.items(), ("cpu_s", cpu_seconds())]


STAGES = {"settle": settle, "model": model, "acquire": acquire, "acquire_worst": acquire_worst}
PLOTS = ("acquire", "transfer", "settle", "cold")


def main(argv):
    if len(argv) == 6 and argv[1] == "plot" and argv[2] in PLOTS:
        if argv[2] == "acquire":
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
        # a figure with no value (a 5 % settling time never reached) is left out, and its row,
        # if it has one, then fails as unmeasured
        if np.isfinite(value):
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
