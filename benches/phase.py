#!/usr/bin/env python3
"""phase: the phase table applied on the transistors (residual AM-PM), at one corner.

A command bench: it reads the phase table of the corner it runs at
(model/phase_table_<SIGNOFF_CORNER>.csv) and that of tt, writes an ngspice deck whose RFIN
carrier carries the tables' corrections, runs it and measures. Runs under signoff
(SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_VDD), or by hand with
those set.

The whole IP in mission mode (X1 ... azodrainpa, as in the amam bench), ENV stepped
0.26, 0.52, 0.78, 1.04 and 1.3 V (1 ns ramps through ENV's 1 kohm). RFIN is a 0/VDD carrier
with 30 ps edges through 50 ohm, from a PWL source whose edges are moved by the correction
at the level: the phase path adds the table's correction c (degrees, linear in ENV between
the table's points) to the carrier's phase, so each edge comes c / 360 of a period early.
Within each level, from its step, the carrier carries the corner's own table's correction;
TT_SWITCH before the level's end it changes to the tt table's. One transient gives both:
  window A, the PERIODS whole carrier periods before the switch: the corner's own table
  window B, the PERIODS whole periods before the level's end: the tt table
(at tt both are the tt table's, and B repeats A). The output phase of a window is RFOUT's
fundamental less the uncorrected carrier's (the same PWL without corrections, whose
fundamental is computed here from its points), relative to the 1.3 V level's.

Prints, N = 0..4 for the levels from 0.26 V:
  ampm_residual_deg           spread (largest less least) of the corrected output phases,
                              the corner's own table (window A)
  ampm_residual_tt_table_deg  the same with the tt table (window B): what one table leaves
  ampm_uncorrected_deg        spread of the output phase less the correction applied: the
                              stage's own AM-PM in the same run (a time shift of the carrier
                              shifts the output by as much, once settled)
  ph_N_deg, ph_tt_N_deg       the corrected output phases, relative to 1.3 V
  raw_N_deg                   the output phase less the correction applied, relative to 1.3 V
  corr_N_deg, corr_tt_N_deg   the corrections applied (the tables at the level's ENV)
  vd_N_v                      mean V(VDRAIN) over window A
  shift_err_deg               largest error of the correction as V(RFIN) at the pin carries it
                              (its phase against the uncorrected carrier, relative to 1.3 V)
  settle_deg                  largest change of a window's phase between its first and last
                              half (the phase still moving within a level)
  tran_cpu_s, tran_wall_s     the transient's CPU and wall time
A missing or garbled table, a table of another corner, a failed simulation, missing data
or a correction the pin does not carry ends the bench with a message and a non-zero exit.
"""
import math
import os
import re
import resource
import subprocess
import sys
import time as clock

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

FREQ = 2.45e9
TPER = 1.0 / FREQ
TEDGE = 30e-12          # RFIN's 0/VDD edges, as in the pa and amam benches
TDEL = 0.1e-9           # the carrier's first edge: off the 1 ns grid of ENV's breakpoints
ENV_LEVELS = [0.26, 0.52, 0.78, 1.04, 1.3]
# The drain settles slowly after the IP's start-up. At ss_hot (a run of this bench with a
# 100 ns first level and 45 ns levels, extracted core, 2026-12-24; drain and phase over the
# 10 periods ending there) the drain read 247.0 mV 42 ns into the first level, 258.8 mV at
# 74 ns and 260.1 mV at 93 ns, and the output phase lay 1.1 and 0.1 deg from its value at
# 93 ns; 18 ns into a later level the phase lay up to 0.3 deg from its value 38 ns in.
# With a 50 ns first level and 26 ns levels (tried first) the residual read 1.73 deg at
# ss_hot, where that long run read 0.87.
FIRST_END = 80e-9       # the first level's end: the IP's start-up and the 0.26 V level
LEVEL = 32e-9           # each later level
RAMP = 1e-9             # ENV's steps
TT_SWITCH = 7e-9        # the tt table's correction starts this long before a level's end
PERIODS = 10            # whole carrier periods a window
# The transient's largest step. Against 2 ps: ampm_residual_deg within 0.016 deg and the tt
# table's residual within 0.02 deg at tt, ss_hot, ss_cold and ff_cold, in 135 to 146 s of
# the transient's CPU against 240 to 255 s (signoff sim of phase at 2 and 4 ps, extracted
# core, 2026-12-24); the amam bench steps 4 ps too.
STEP = 4e-12
SHIFT_TOLERANCE = 0.5   # deg: the pin must carry the correction within this
HEADER = "env_v,vdrain_v,pout_dbm,phase_deg,correction_deg"


class BenchError(Exception):
    """A step of the bench that did not give its result."""


# ---------------------------------------------------------------- the table

def read_table(path, corner):
    """ENV and correction columns of a phase table (tools/model_sweep.py table), checked:
    its first line names the corner, the header is the table's, every row holds five
    numbers, ENV rises, and the correction is the phase's negative."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle.read().split("\n")]
    except OSError as error:
        raise BenchError(f"cannot read the phase table {path}: {error.strerror}") from None
    lines = [line for line in lines if line]
    if not lines or not lines[0].startswith("#"):
        raise BenchError(f"{path}: no comment line naming the table's corner")
    match = re.search(r"\(corner (\S+)\)", lines[0])
    if not match or match.group(1) != corner:
        raise BenchError(f"{path}: the first line names corner {match.group(1) if match else 'none'}, not {corner}")
    body = [line for line in lines if not line.startswith("#")]
    if not body or body[0] != HEADER:
        raise BenchError(f"{path}: the header is not {HEADER!r}")
    rows = []
    for number, line in enumerate(body[1:], 1):
        try:
            row = [float(word) for word in line.split(",")]
        except ValueError:
            raise BenchError(f"{path}: unparsed row {number}: {line[:80]!r}") from None
        if len(row) != 5 or not all(map(math.isfinite, row)):
            raise BenchError(f"{path}: row {number} holds {len(row)} values, or one not finite: {line[:80]!r}")
        if abs(row[4] + row[3]) > 0.0015:
            raise BenchError(f"{path}: row {number}: the correction {row[4]} is not the phase's negative ({row[3]})")
        rows.append(row)
    if len(rows) < 2:
        raise BenchError(f"{path}: {len(rows)} rows, where a table needs two or more")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise BenchError(f"{path}: ENV does not rise from row to row")
    return {"env": table[:, 0], "correction": table[:, 4]}


def correction_at(table, env):
    """The table's correction at an ENV level, linear between its points; never beyond them."""
    if not table["env"][0] - 1e-9 <= env <= table["env"][-1] + 1e-9:
        raise BenchError(f"ENV {env} V lies outside the table's {table['env'][0]} .. {table['env'][-1]} V")
    return float(np.interp(env, table["env"], table["correction"]))


# ---------------------------------------------------------------- the stimulus

def level_ends():
    return [FIRST_END + k * LEVEL for k in range(len(ENV_LEVELS))]


def windows():
    """(start, end) of window A and window B of each level."""
    out = []
    for end in level_ends():
        a_end = end - TT_SWITCH
        out.append(((a_end - PERIODS * TPER, a_end), (end - PERIODS * TPER, end)))
    return out


def schedule(own, tt):
    """The carrier's corrections in time: [(from, degrees)], the corner's own at each level's
    step (its ENV step's start), the tt table's TT_SWITCH before the level's end."""
    changes, start = [], 0.0
    for end, c_own, c_tt in zip(level_ends(), own, tt):
        changes.append((start, c_own))
        changes.append((end - TT_SWITCH, c_tt))
        start = end
    return changes


def carrier(changes, stop, vdd):
    """PWL points of the 0/VDD carrier: a rise each period from TDEL, a fall half a period
    later, each ramp TEDGE long; an edge whose nominal start falls after a change of
    correction c (degrees) comes c / 360 of a period early. Times strictly rise."""
    starts = np.array([t for t, _ in changes])
    degrees = np.array([c for _, c in changes])
    if starts[0] != 0.0 or np.any(np.diff(starts) <= 0):
        raise BenchError("the corrections' times must start at 0 and rise")
    times, values = [0.0], [0.0]
    level = 0.0
    nominal = TDEL
    while nominal < stop:
        shift = -degrees[np.searchsorted(starts, nominal, side="right") - 1] / 360.0 * TPER
        target = vdd if level == 0.0 else 0.0
        t0 = nominal + shift
        if t0 <= times[-1]:
            raise BenchError(f"a correction step moves an edge before the one before it ({t0:g} s)")
        times += [t0, t0 + TEDGE]
        values += [level, target]
        level = target
        nominal += TPER / 2
    times.append(max(stop, times[-1]) + TPER)
    values.append(level)
    return np.array(times), np.array(values)


def env_points():
    """ENV's staircase: each level from the previous level's end, 1 ns ramps."""
    points = [(0.0, ENV_LEVELS[0])]
    for end, level in zip(level_ends(), ENV_LEVELS[1:]):
        points += [(end, points[-1][1]), (end + RAMP, level)]
    return " ".join(f"{t:.6g} {v:.4g}" for t, v in points)


def pwl_text(times, values):
    words = [f"{t:.9e} {v:.4f}" for t, v in zip(times, values)]
    return "\n".join("+ " + " ".join(words[k:k + 6]) for k in range(0, len(words), 6))


def deck(header, cells, top_text, mod_text, rf_times, rf_values, stop):
    return f"""\
* phase bench: the phase table on the transistors, mission mode
.include {header}
.include {cells}
{mod_text}
{top_text}
Vdd vdd 0 {{vdd}}
* RFIN: the carrier with the tables' corrections on its edges, through 50 ohm
Vrf rfs 0 pwl(
{pwl_text(rf_times, rf_values)}
+ )
Rrf rfs rfin 50
Venv envs 0 pwl({env_points()})
Renv envs env 1k
Vref vrefs 0 {{vref}}
Rref vrefs vref 100
* Mission mode: TEST low; the sequencer's outputs rest low.
Vtest tests 0 0
Rtest tests test 1k
Vlogic logics 0 0
Rc0 logics code0 50
Rc1 logics code1 50
Rc2 logics code2 50
Rrun logics run 50
X1 vdd 0 rfin env vref test code0 code1 code2 run rfout det vdd azodrainpa
Rload rfout 0 50
Cdet det 0 10p
Rdet det 0 1meg
.option interp
.save v(rfout) v(rfin) v(x1.vdrain)
.control
set num_threads=1
tran {STEP:g} {stop:.6g} 0 {STEP:g}
let rfout = v(rfout)
let rfin = v(rfin)
let vdrain = v(x1.vdrain)
set wr_singlescale
set wr_vecnames
wrdata phase.dat rfout rfin vdrain
.endc
.end
"""


def without_includes(text):
    return "\n".join(line for line in text.split("\n") if not line.lower().startswith(".include"))


def run_ngspice(folder, name):
    """ngspice on NAME.sp in folder; its CPU and wall time. A failure is an error."""
    log = os.path.join(folder, f"{name}.log")
    before, wall = resource.getrusage(resource.RUSAGE_CHILDREN), clock.time()
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    after, wall = resource.getrusage(resource.RUSAGE_CHILDREN), clock.time() - wall
    text = open(log).read()
    if result.returncode != 0 or re.search(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error"
                                            r"|Transient analysis failed|doAnalyses: TRAN|timestep too small"
                                            r"|no such command|Unable to open|^Undefined parameter", text, re.M | re.I):
        raise BenchError(f"ngspice failed on {name} (exit {result.returncode}): see {log}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return cpu, wall


# ---------------------------------------------------------------- the figures

def window_phase(time, wave, reference, t0, t1):
    """Phase (deg) of the wave's fundamental over t0..t1 less the reference's (its phasor)."""
    periods = int(round((t1 - t0) / TPER))
    return measure.phase_deg(measure.phasor(time, wave, FREQ, t0, periods), reference)


def reference_phasor(rf_times, rf_values):
    """The uncorrected carrier's fundamental, referred to t = 0 (the same at any whole periods)."""
    return measure.phasor(rf_times, rf_values, FREQ, rf_times[1], PERIODS)


def wrap(degrees):
    return (degrees + 180.0) % 360.0 - 180.0


def phase_figures(data, reference, spans, own, tt):
    """Figures of one run: data holds time, rfout, rfin, vdrain; spans are windows();
    own and tt the corrections applied at each level (degrees)."""
    time = measure.column(data, "time")
    rfout, rfin, vdrain = (measure.column(data, name) for name in ("rfout", "rfin", "vdrain"))
    if len(spans) != len(own) or len(own) != len(tt) or len(own) < 2:
        raise BenchError("the windows and corrections do not match the levels")
    out, pin, drift = {"a": [], "b": []}, [], []
    for (a0, a1), (b0, b1) in spans:
        for key, (t0, t1) in (("a", (a0, a1)), ("b", (b0, b1))):
            out[key].append(window_phase(time, rfout, reference, t0, t1))
            half = t0 + (PERIODS // 2) * TPER
            drift.append(wrap(window_phase(time, rfout, reference, half, t1)
                              - window_phase(time, rfout, reference, t0, half)))
        pin.append(window_phase(time, rfin, reference, a0, a1))
    figures = {}
    last = len(own) - 1
    ph = [wrap(p - out["a"][last]) for p in out["a"]]
    ph_tt = [wrap(p - out["b"][last]) for p in out["b"]]
    raw = [wrap(p - (c - own[last])) for p, c in zip(ph, own)]
    shift = [wrap(p - pin[last]) - (c - own[last]) for p, c in zip(pin, own)]
    for k in range(len(own)):
        figures[f"vd{k}_v"] = measure.mean(time, vdrain, *spans[k][0])
        figures[f"corr_{k}_deg"] = own[k]
        figures[f"corr_tt_{k}_deg"] = tt[k]
        figures[f"ph_{k}_deg"] = ph[k]
        figures[f"ph_tt_{k}_deg"] = ph_tt[k]
        figures[f"raw_{k}_deg"] = raw[k]
    figures["shift_err_deg"] = max(abs(s) for s in shift)
    figures["settle_deg"] = max(abs(d) for d in drift)
    figures["ampm_uncorrected_deg"] = max(raw) - min(raw)
    figures["ampm_residual_tt_table_deg"] = max(ph_tt) - min(ph_tt)
    figures["ampm_residual_deg"] = max(ph) - min(ph)
    if figures["shift_err_deg"] > SHIFT_TOLERANCE:
        raise BenchError(f"RFIN carries the corrections only within {figures['shift_err_deg']:.3f} deg "
                         f"(pin against the corrections {shift}): the stimulus is wrong")
    return figures


# ---------------------------------------------------------------- the bench

def main():
    root = os.getcwd()
    try:
        env = {name: os.environ.get(f"SIGNOFF_{name.upper()}") for name in ("header", "netlist", "dir", "corner", "vdd")}
        missing = [name for name, value in env.items() if not value]
        if missing:
            raise BenchError(f"SIGNOFF_{', SIGNOFF_'.join(m.upper() for m in missing)} not set: run under signoff")
        folder, corner = env["dir"], env["corner"]
        try:
            vdd = float(env["vdd"])
        except ValueError:
            raise BenchError(f"SIGNOFF_VDD = {env['vdd']!r} is no number") from None
        tables = {name: read_table(os.path.join(root, "model", f"phase_table_{name}.csv"), name)
                  for name in {corner, "tt"}}
        own = [correction_at(tables[corner], level) for level in ENV_LEVELS]
        tt = [correction_at(tables["tt"], level) for level in ENV_LEVELS]
        stop = level_ends()[-1]
        rf_times, rf_values = carrier(schedule(own, tt), stop, vdd)
        top_text = without_includes(open(os.path.join(root, "design", "azodrainpa.sp")).read())
        mod_text = without_includes(open(os.path.join(root, "design", "mod.sp")).read())
        with open(os.path.join(folder, "phase.sp"), "w") as handle:
            handle.write(deck(env["header"], env["netlist"], top_text, mod_text, rf_times, rf_values, stop))
        data_path = os.path.join(folder, "phase.dat")
        if os.path.exists(data_path):
            os.remove(data_path)
        cpu, wall = run_ngspice(folder, "phase")
        data = measure.read_wrdata(data_path)
        zero = carrier([(0.0, 0.0)], stop, vdd)
        figures = phase_figures(data, reference_phasor(*zero), windows(), own, tt)
        figures["tran_cpu_s"], figures["tran_wall_s"] = cpu, wall
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"phase: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
