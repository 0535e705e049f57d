#!/usr/bin/env python3
"""model: the real-number model against the transistors, at one corner (a command bench).

Runs under signoff (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_VREF),
or by hand with those set. Every number it compares it makes here, at the corner:

1. Block runs give the model's parameters (ngspice, one thread each, one after another):
   - iv:    the switch's drain current I(vg, vd), DC sweep of the extracted switch device
   - cv:    everything on SWD with the switch off and the driven nodes held by their own
            drivers, C(vd) from AC at the carrier; the lossy part of it (a series RB-CB
            fitted to its conductance at the carrier and at twice it); what the core adds
            at RFOUT; the network's MIMs (C0 and the match's shunt) at the corner
   - drive: guard and core (its carrier gate and driver chain drawn in it) with RFIN's
            carrier and SWD held at 0 V: the gate waveform and the current the driven
            nodes push into SWD over one period
   - swing: the same with SWD driven by the model's own V(SWD) at the calibration levels
            (0.45 and 1.0 V of drain supply), in turn with the model, four passes: the
            gate's change and the current into SWD that the model's other terms do not give
   - mod:   the modulator's static transfer with the PA's DC load, its bandwidth and idle level
   - det:   the detector's DC output against a carrier's amplitude on RFOUT, and its settling
   The network's inductors and their resistances are read from net.sp as the netlist gives it.
2. The transistors: the whole IP (benches' mission mode) at ENV 0.26, 0.65 and 1.3 V: Pout
   at 1.3 V over 20 carrier periods, and the output phase against RFIN at each level over
   10 periods, relative to 1.3 V.
3. The model (model/*.sv, Icarus) with those parameters at the same ENV levels.

Prints: pout_tr_dbm, pout_model_dbm, pout_err_db (|model - transistors| at 1.3 V),
ph_tr_N_deg, ph_model_N_deg and phase_err_deg (largest |model - transistors| at 0.26 and
0.65 V), de_model_pct, cal_last_step_db (how far the last calibration pass still moved the
model's Pout at the calibration levels), and the parameters' headline values (ron_ohm,
csh_1v3_pf, rb_ohm, cb_pf, dgate_max_v and iswing_max_ma at 1.0 V).
Writes params.txt (the model's parameter file) in SIGNOFF_DIR; with --params-out PATH, a
copy there too (how model/params_tt.txt is made: `make model-params`).

Any failed simulation, missing output or unreadable value ends the bench with a message
and a non-zero exit: it prints no figure that it could not measure.
"""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

FREQ = 2.45e9
R_LOAD = 50.0
ENV_LEVELS = [0.26, 0.65, 1.3]       # the transistors' windows, in this order
LEVEL_ENDS = [60e-9, 100e-9, 160e-9]  # each window's end, s
PHASE_PERIODS = 10
POUT_PERIODS = 20
GATE_POINTS = 400                     # samples of the gate waveform a period
CAL_LEVELS = (0.45, 1.0)              # the drive's calibration levels of the drain supply, V
CAL_PASSES = 4                        # model and drive runs in turn (the drive's swing settles)


class BenchError(Exception):
    """A step of the bench that did not give its result."""


# ---------------------------------------------------------------- netlist reading

def subckt_body(text, name):
    """Lines of one .subckt in a netlist, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", joined, re.M | re.S | re.I)
    if not match:
        raise BenchError(f"no subckt {name} in the netlist")
    return match.group(1).split(), [line for line in match.group(2).split("\n") if line.strip()]


def switch_device(core_lines):
    """The class-E switch's device line in the core: the nfet_g5v0d10v5 with its drain on SWD."""
    found = [line for line in core_lines
             if "nfet_g5v0d10v5" in line and not line.startswith("*") and line.split()[1].upper() == "SWD"]
    if len(found) != 1:
        raise BenchError(f"{len(found)} g5v0d10v5 devices drain on SWD in the core, where one is expected")
    words = found[0].split()
    return " ".join(words[6:])  # w= l= nf= ad= as= pd= ps=


def spice_number(text):
    """A SPICE value with its scale suffix (1.86n, 3.99, 40f)."""
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise BenchError(f"unreadable value {text!r}")
    return float(match.group(1)) * scales.get(match.group(2) or "", 1.0)


def network(net_lines):
    """The network's elements by name: inductors and resistors as values, MIMs as (w, l)."""
    parts = {}
    for line in net_lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        name = words[0].upper()
        if name[0] in "LR":
            parts[name] = spice_number(words[3])
        elif name[0] == "X" and "cap_mim" in line:
            size = dict(re.findall(r"\b([wl])=([0-9.]+)", line.lower()))
            parts[name] = (float(size["w"]), float(size["l"]))
    for name in ("LF", "RF", "XC0", "L0", "R0", "LM", "RM", "XCP"):
        if name not in parts:
            raise BenchError(f"the network has no {name}")
    if ("LT" in parts) != ("RT" in parts):
        raise BenchError("the network's trap needs both LT and RT")
    return parts


def top_wire_rfout(top_text):
    """The top level's estimated wiring capacitance on RFOUT (Cwrfout)."""
    match = re.search(r"^Cwrfout\s+RFOUT\s+VSS\s+(\S+)", top_text, re.M | re.I)
    if not match:
        raise BenchError("no Cwrfout in azodrainpa.sp")
    return spice_number(match.group(1))


def without_includes(text):
    return "\n".join(line for line in text.split("\n") if not line.lower().startswith(".include"))


# ---------------------------------------------------------------- running ngspice

def run_deck(folder, name, body, header, cells, extra=""):
    """Write NAME.sp (title, corner header, cells, extra text, body) and run ngspice on it."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(f"* model bench: {name}\n.include {header}\n.include {cells}\n{extra}\n{body}\n.end\n")
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = open(log).read()
    if result.returncode != 0 or re.search(r"^\s*(error|Error)\b|simulation\(s\) aborted|Transient analysis failed"
                                            r"|doAnalyses: TRAN", text, re.M):
        raise BenchError(f"ngspice failed on {name} (exit {result.returncode}): see {log}")
    return text


def read_table(path, columns):
    """Rows of a wrdata file without header (each row: scale, value, or re, im pairs)."""
    try:
        rows = [[float(word) for word in line.split()] for line in open(path) if line.strip()]
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if not rows or any(len(row) != columns for row in rows):
        raise BenchError(f"{path}: rows of {sorted({len(row) for row in rows})} values where {columns} are expected")
    return np.array(rows)


# ---------------------------------------------------------------- the block runs

def switch_iv(folder, header, cells, device, vdd):
    """I(vg, vd) of the switch on a uniform grid: vg 0 to VDD + 0.1, vd -1 to 5 V."""
    vg_top = math.ceil((vdd + 0.1) / 0.05) * 0.05
    nvg, nvd = int(round(vg_top / 0.05)) + 1, 61
    body = f"""\
.subckt swx D G S
XM D G S S sky130_fd_pr__nfet_g5v0d10v5 {device}
.ends swx
Vd d 0 0
Vg g 0 0
X1 d g 0 swx
.control
set num_threads=1
dc Vd -1 5 0.1 Vg 0 {vg_top:.3f} 0.05
wrdata iv.dat i(Vd)
.endc"""
    run_deck(folder, "iv", body, header, cells)
    rows = read_table(os.path.join(folder, "iv.dat"), 2)
    if len(rows) != nvg * nvd:
        raise BenchError(f"iv: {len(rows)} points where {nvg} x {nvd} are swept")
    current = -rows[:, 1].reshape(nvg, nvd)   # into the drain; outer sweep vg, inner vd
    vd = rows[:nvd, 0]
    if abs(vd[0] + 1) > 1e-6 or abs(vd[-1] - 5) > 1e-6:
        raise BenchError("iv: the drain sweep is not -1 to 5 V")
    ron = 0.2 / (np.interp(0.1, vd, current[-1]) - np.interp(-0.1, vd, current[-1]))
    return {"nvg": nvg, "nvd": nvd, "vg0": 0.0, "dvg": 0.05, "vd0": -1.0, "dvd": 0.1,
            "i": current, "ron_ohm": float(ron)}


def lossy_branch(g1, g2, omega):
    """The series RB-CB whose conductance is g1 at omega and g2 at 2 omega (siemens): with
    x = omega RB CB, g(omega) = (omega CB) x / (1 + x^2) and g2 / g1 = 4 (1 + x^2) / (1 + 4 x^2)."""
    if not (g1 > 0 and g2 > 0):
        raise BenchError(f"cv: the shunt's conductance reads {g1:g} and {g2:g} S")
    ratio = g2 / g1
    if not 1.0 < ratio < 4.0:
        raise BenchError(f"cv: the shunt's conductance rises {ratio:.3g} times an octave, not that of a series R-C")
    x = math.sqrt((4.0 - ratio) / (4.0 * ratio - 4.0))
    cb = g1 * (1.0 + x * x) / (omega * x)
    return x / (omega * cb), cb


def capacitances(folder, header, cells, parts, vdd):
    """C(vd) on SWD with the switch off and its driven nodes held by their drivers; the
    shunt's lossy branch; the core's capacitance at RFOUT; the network's MIMs."""
    omega = 2 * math.pi * FREQ
    biases = [round(-1.0 + 0.25 * k, 3) for k in range(25)]   # -1 to 5 V
    w0, l0 = parts["XC0"]
    wp, lp = parts["XCP"]
    # The match's shunt as the network has it: a MIM to VSS, or a MIM in series with the
    # second-harmonic trap's LT and RT; its capacitance at the carrier (the trap branch's
    # C / (1 - w^2 LT C)) is what the model's RFOUT node gets. The trap's short at twice the
    # carrier is not in the model's equations: the model's harmonics are not compared.
    if "LT" in parts:
        trap_node, trap = "ntr", f"LT ntr ntr2 {parts['LT']:g}\nRT ntr2 0 {parts['RT']:g}\n"
    else:
        trap_node, trap = "0", ""
    steps = "\n".join(f"alter Vswd dc = {v}\nac lin 1 {FREQ:g} {FREQ:g}\nwrdata cv.dat i(Vswd)" for v in biases)
    body = f"""\
Vdd vdd 0 {{vdd}}
* RFIN held low: the core's gate and driver hold DRVO high, SWG low, the switch off, both
* neutralising nodes held by their inverters; OK high through the guard's pull-up
Vin rfin 0 0
Vok oks 0 {{vdd}}
Rok oks ok 2k
Vswd swd 0 dc 1.3 ac 1
Vrf rfout 0 dc 0 ac 1
Ib ibdet 0 10u
X1 vdd 0 rfin ok swd rfout ibdet det core
Cdet det 0 10p
Rdet det 0 1meg
Vc0 nc0 0 dc 0 ac 1
XC0 nc0 0 sky130_fd_pr__cap_mim_m3_1 w={w0} l={l0}
Vcp ncp 0 dc 0 ac 1
XCP ncp {trap_node} sky130_fd_pr__cap_mim_m3_1 w={wp} l={lp}
{trap}.control
set num_threads=1
set appendwrite
set wr_singlescale
op
print v(x1.drvo) v(x1.swg)
ac lin 1 {FREQ:g} {FREQ:g}
wrdata cfix.dat i(Vrf) i(Vc0) i(Vcp)
* the carrier, twice it and three times it (the last as a margin: a linear sweep's last
* point can fall past its stop by rounding and be dropped)
ac lin 3 {FREQ:g} {3 * FREQ:g}
wrdata closs.dat i(Vswd)
{steps}
.endc"""
    for name in ("cv.dat", "cfix.dat", "closs.dat"):
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))
    text = run_deck(folder, "cv", body, header, cells)
    held = {name: re.findall(rf"^v\({re.escape(name)}\)\s*=\s*(\S+)", text, re.M) for name in ("x1.drvo", "x1.swg")}
    if any(len(found) != 1 for found in held.values()):
        raise BenchError("cv: no operating point of DRVO and SWG printed")
    if not (float(held["x1.drvo"][0]) > 0.9 * vdd and float(held["x1.swg"][0]) < 0.1 * vdd):
        raise BenchError(f"cv: DRVO at {held['x1.drvo'][0]} V and SWG at {held['x1.swg'][0]} V: the switch is not held off")
    rows = read_table(os.path.join(folder, "cv.dat"), 3)
    if len(rows) != len(biases):
        raise BenchError(f"cv: {len(rows)} AC points where {len(biases)} biases are run")
    # ngspice's branch current flows into the source's + node: a capacitor on it reads -jwC,
    # a conductance -G
    csh = -rows[:, 2] / omega
    loss = read_table(os.path.join(folder, "closs.dat"), 3)
    if len(loss) < 2 or abs(loss[0, 0] / FREQ - 1.0) > 1e-6 or abs(loss[1, 0] / loss[0, 0] - 2.0) > 1e-6:
        raise BenchError("cv: the lossy branch's AC is not at the carrier and twice it")
    rb, cb = lossy_branch(-loss[0, 1], -loss[1, 1], omega)
    fixed = read_table(os.path.join(folder, "cfix.dat"), 7)[0]
    c_rfout, c_c0, c_cp = (-fixed[k] / omega for k in (2, 4, 6))
    for name, value in (("SWD", csh.min()), ("RFOUT", c_rfout), ("C0", c_c0), ("CP", c_cp)):
        if not value > 0:
            raise BenchError(f"cv: the capacitance on {name} reads {value:g} F")
    x = omega * rb * cb
    if not csh.min() > cb / (1 + x * x):
        raise BenchError(f"cv: the lossy branch ({cb:g} F) is larger than the shunt ({csh.min():g} F)")
    return {"v0": biases[0], "dv": 0.25, "c": csh, "c_rfout": c_rfout, "c0": c_c0, "cp": c_cp,
            "rb": rb, "cb": cb}


def phase_zero_time(time, rfin, ta, freq):
    """The last time at or before ta where RFIN's fundamental (over the 4 periods from ta) has
    zero phase. measure.phasor refers its phase to t = 0: RFIN ~ |A| cos(w t + phi), whose
    phase is zero at t = (2 pi k - phi) / w."""
    tper = 1.0 / freq
    ref = measure.phasor(time, rfin, freq, ta, 4)
    t0 = -np.angle(ref) / (2 * math.pi * freq)
    return t0 + math.floor((ta - t0) / tper + 1e-9) * tper


DRIVE_STOP = 8e-9        # the drive runs' length: the guard and driver settle in about 3 ns


def swd_pwl(wave, t_zero, stop):
    """PWL points of a periodic V(SWD): `wave` over one period from a time where RFIN's
    fundamental has zero phase (t_zero, or any whole periods from it), brought in over the
    first 2 ns so that the run starts from rest; 100 points a period."""
    tper = 1.0 / FREQ
    wave = np.asarray(wave, dtype=float)
    times = np.arange(0.0, stop + tper / 200, tper / 100)
    phase = ((times - t_zero) / tper) % 1.0 * len(wave)
    values = np.interp(phase, np.arange(len(wave) + 1), np.append(wave, wave[0]))
    values *= np.minimum(1.0, times / 2e-9)
    return " ".join(f"{t:.6e} {v:.5f}" for t, v in zip(times, values))


def drive(folder, header, cells, vdd, swd=None, name="drive"):
    """Gate waveform and the current SWD's source takes over one period, RFIN's phase at zero,
    and that time. SWD is held at 0 V, or with swd = (wave, t_zero) driven with that periodic
    wave (the gate's response to the drain swing)."""
    tper = 1.0 / FREQ
    source = "Vswd swd 0 0" if swd is None else f"Vswd swd 0 pwl({swd_pwl(swd[0], swd[1], DRIVE_STOP)})"
    body = f"""\
.param tper={{1/{FREQ:g}}} tedge=30p tdel=0.1n
Vdd vdd 0 {{vdd}}
Vrf rfs 0 pulse(0 {{vdd}} {{tdel}} {{tedge}} {{tedge}} {{tper/2-tedge}} {{tper}})
Rrf rfs rfin 50
Xg vdd 0 rfin 0 ok gidle gstop vdd 0 guard
{source}
Ib ibdet 0 10u
X1 vdd 0 rfin ok swd rfout ibdet det core
Rl rfout 0 50
Cdet det 0 10p
Rdet det 0 1meg
.save v(rfin) v(x1.swg) i(Vswd)
.control
set num_threads=1
tran 1p {DRIVE_STOP:g} 0 1p
let rfin = v(rfin)
let swg = v(x1.swg)
let inj = i(Vswd)
set wr_singlescale
set wr_vecnames
wrdata {name}.dat rfin swg inj
.endc"""
    run_deck(folder, name, body, header, cells)
    data = measure.read_wrdata(os.path.join(folder, f"{name}.dat"))
    time = measure.column(data, "time")
    t_end = time[-1]
    t0 = phase_zero_time(time, measure.column(data, "rfin"), t_end - 4 * tper, FREQ)
    grid = t0 + np.arange(GATE_POINTS) * tper / GATE_POINTS
    swg = np.interp(grid, time, measure.column(data, "swg"))
    # the source's branch current flows into its + node, SWD: the charge the core pushes into SWD
    inj = np.interp(grid, time, measure.column(data, "inj"))
    if swg.max() < 0.8 * vdd or swg.min() > 0.2 * vdd:
        raise BenchError(f"{name}: SWG swings only {swg.min():.3f} to {swg.max():.3f} V")
    return {"gate": swg, "inject": inj, "t_zero": t0}


def switch_current(sw, vg, vd):
    """I(vg, vd) from the switch's table, bilinear as in model/classe.sv (vg held to the grid,
    vd beyond it extending the last slope)."""
    u = np.clip((np.asarray(vg) - sw["vg0"]) / sw["dvg"], 0.0, sw["nvg"] - 1)
    i = np.minimum(np.floor(u).astype(int), sw["nvg"] - 2)
    w = (np.asarray(vd) - sw["vd0"]) / sw["dvd"]
    j = np.clip(np.floor(w).astype(int), 0, sw["nvd"] - 2)
    table = sw["i"]
    a = table[i, j] + (w - j) * (table[i, j + 1] - table[i, j])
    b = table[i + 1, j] + (w - j) * (table[i + 1, j + 1] - table[i + 1, j])
    return a + (u - i) * (b - a)


def periodic_slope(values, period):
    """d/dt of one period of samples, central differences around the period."""
    values = np.asarray(values, dtype=float)
    return (np.roll(values, -1) - np.roll(values, 1)) / (2.0 * period / len(values))


def lossy_current(vs, period, rb, cb):
    """The periodic current of RB in series with CB driven by one period of V(SWD)."""
    spectrum = np.fft.rfft(vs)
    omega = 2 * math.pi * np.arange(len(spectrum)) / period
    admittance = np.zeros(len(spectrum), dtype=complex)
    admittance[1:] = 1.0 / (rb + 1.0 / (1j * omega[1:] * cb))
    return np.fft.irfft(spectrum * admittance, n=len(vs))


def swing_terms(values, vs, gate_forced, push_forced):
    """dvg and i_sw at one level: the gate's change and the current into SWD that the
    equations' other terms do not give, on the V(SWD) wave the drive run was driven with."""
    tper = 1.0 / FREQ
    sw, cv, drive0 = values["switch"], values["cv"], values["drive"]
    omega = 2 * math.pi * FREQ
    grid = cv["v0"] + cv["dv"] * np.arange(len(cv["c"]))
    cp = np.interp(vs, grid, cv["c"]) - cv["cb"] / (1 + (omega * cv["rb"] * cv["cb"]) ** 2)
    pushed = (-switch_current(sw, gate_forced, vs) - cp * periodic_slope(vs, tper)
              - lossy_current(vs, tper, cv["rb"], cv["cb"]) + drive0["inject"])
    return gate_forced - drive0["gate"], push_forced - pushed


def calibrate(folder, header, cells, vdd, values, corner, root, params):
    """The drive's answer to the drain swing at the calibration levels: the model's V(SWD)
    drives SWD in the drive run, which gives dvg and i_sw; the model runs again with them,
    CAL_PASSES times."""
    drive0 = values["drive"]
    drive0["dgate"] = [np.zeros(GATE_POINTS) for _ in CAL_LEVELS]
    drive0["iswing"] = [np.zeros(GATE_POINTS) for _ in CAL_LEVELS]
    pout = []
    for _ in range(CAL_PASSES):
        write_params(params, corner, values)
        points, waves = run_model(folder, root, params, list(CAL_LEVELS), wave=True)
        pout.append([point["pout_dbm"] for point in points])
        for k in range(len(CAL_LEVELS)):
            wave = waves[:, k]
            forced = drive(folder, header, cells, vdd, swd=(wave, drive0["t_zero"]), name=f"swing{k}")
            vs = np.interp(np.arange(GATE_POINTS) * len(wave) / GATE_POINTS, np.arange(len(wave)), wave)
            drive0["dgate"][k], drive0["iswing"][k] = swing_terms(values, vs, forced["gate"], forced["inject"])
    write_params(params, corner, values)
    pout.append([point["pout_dbm"] for point in run_model(folder, root, params, list(CAL_LEVELS))])
    # how far the last pass still moved the model's Pout at the calibration levels
    return max(abs(a - b) for a, b in zip(pout[-1], pout[-2]))


def modulator(folder, header, cells, vdd, vref, r_load, mod_text):
    """Static transfer V(VDRAIN) against VIN with a resistive DC load, -3 dB bandwidth at
    0.65 V, and the drain level with IDLE high."""
    body = f"""\
{mod_text}
Vdd vdd 0 {{vdd}}
Vref vrefs 0 {{vref}}
Rref vrefs vref 100
Xb vdd 0 ibota ibdet vdd 0 bias
Ib vdd ibdet 10u
Vin vin 0 dc 0.65 ac 1
Vidle idle 0 0
Xm vdd 0 vin idle vdrain vdrain ibota vref 0 vdd 0 mod
Rl vdrain 0 {r_load:.4g}
.control
set num_threads=1
dc Vin 0 1.5 0.05
wrdata mod_dc.dat v(vdrain)
ac dec 40 1e5 1e9
wrdata mod_ac.dat v(vdrain)
alter Vidle dc = {vdd}
alter Vin dc = {vref / 8:.5f}
op
print v(vdrain)
.endc"""
    text = run_deck(folder, "mod", body, header, cells)
    dc = read_table(os.path.join(folder, "mod_dc.dat"), 2)
    if len(dc) != 31:
        raise BenchError(f"mod: {len(dc)} DC points where 31 are swept")
    ac = read_table(os.path.join(folder, "mod_ac.dat"), 3)
    gain = np.hypot(ac[:, 1], ac[:, 2])
    below = np.nonzero(gain < gain[0] / math.sqrt(2))[0]
    if not len(below):
        raise BenchError("mod: the closed loop has no -3 dB point below 1 GHz")
    f3db = float(ac[below[0], 0])
    match = re.findall(r"^v\(vdrain\)\s*=\s*(\S+)", text, re.M)
    if len(match) != 1:
        raise BenchError("mod: no idle level printed")
    return {"v0": 0.0, "dv": 0.05, "m": dc[:, 1], "f3db": f3db, "idle": float(match[0])}


DET_LEVELS = [0.0, 0.05, 0.1, 0.2, 0.35, 0.5, 0.75, 1.0, 1.3, 1.6, 2.0]
DET_WINDOW = 30e-9


def detector(folder, header, cells, vdd):
    """DET against the carrier's amplitude on RFOUT (one window per level, sources in series
    that start on whole periods, so their sines add), and DET's settling time constant."""
    tper = 1.0 / FREQ
    lines, node = [], "rfout"
    for k in range(1, len(DET_LEVELS)):
        start = round(k * DET_WINDOW / tper) * tper
        nxt = f"s{k}" if k < len(DET_LEVELS) - 1 else "0"
        lines.append(f"Vs{k} {node} {nxt} sin(0 {DET_LEVELS[k] - DET_LEVELS[k - 1]:.4f} {FREQ:g} {start:.6e})")
        node = nxt
    stop = len(DET_LEVELS) * DET_WINDOW
    body = "\n".join(lines) + f"""
Vdd vdd 0 {{vdd}}
* RFIN held low: the switch off, as in the cv run
Vin rfin 0 0
Vok oks 0 {{vdd}}
Rok oks ok 2k
Vswd swd 0 1.3
Xb vdd 0 ibota ibdet vdd 0 bias
Iota vdd ibota 10u
X1 vdd 0 rfin ok swd rfout ibdet det core
Cdet det 0 10p
Rdet det 0 1meg
.save v(det)
.control
set num_threads=1
tran 5p {stop:.4g} 0 5p
let det = v(det)
set wr_singlescale
set wr_vecnames
wrdata det.dat det
.endc"""
    run_deck(folder, "det", body, header, cells)
    data = measure.read_wrdata(os.path.join(folder, "det.dat"))
    time, det = measure.column(data, "time"), measure.column(data, "det")
    levels = [measure.mean(time, det, (k + 1) * DET_WINDOW - 3e-9, (k + 1) * DET_WINDOW - 1e-9)
              for k in range(len(DET_LEVELS))]
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise BenchError(f"det: DET does not rise with the amplitude: {levels}")
    # settling: the largest step's 63 % point after it starts
    k = int(np.argmax(np.diff(levels))) + 1
    start = k * DET_WINDOW
    target = levels[k - 1] + 0.632 * (levels[k] - levels[k - 1])
    tau = measure.crossing(time, det, target, True, after=start) - start
    grid = np.arange(0.0, 2.0 + 1e-9, 0.05)
    return {"a0": 0.0, "da": 0.05, "d": np.interp(grid, DET_LEVELS, levels), "tau": tau}


def transistors(folder, header, cells, top_text, mod_text):
    """The whole IP at ENV 0.26, 0.65 and 1.3 V: Pout at 1.3 V, phases relative to 1.3 V."""
    body = f"""\
{mod_text}
{top_text}
.param tper={{1/{FREQ:g}}} tedge=30p tdel=0.1n
Vdd vdd 0 {{vdd}}
Vrf rfs 0 pulse(0 {{vdd}} {{tdel}} {{tedge}} {{tedge}} {{tper/2-tedge}} {{tper}})
Rrf rfs rfin 50
Venv envs 0 pwl(0 0.26 60n 0.26 61n 0.65 100n 0.65 101n 1.3)
Renv envs env 1k
Vref vrefs 0 {{vref}}
Rref vrefs vref 100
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
* steps of at most 4 ps: against 2 ps, Pout 0.007 dB lower and the phases within 0.01 deg at
* tt and ss_hot, in 250 s against 320 s for the whole bench (signoff sim of model, extracted
* core, 2026-12-24), as in the amam and phase benches
tran 4p 160n 0 4p
let rfout = v(rfout)
let rfin = v(rfin)
let vdrain = v(x1.vdrain)
set wr_singlescale
set wr_vecnames
wrdata ref.dat rfout rfin vdrain
.endc"""
    run_deck(folder, "ref", body, header, cells)
    data = measure.read_wrdata(os.path.join(folder, "ref.dat"))
    figures = measure.amam_figures(data, FREQ, PHASE_PERIODS, LEVEL_ENDS)
    time = measure.column(data, "time")
    first = measure.phasor(time, measure.column(data, "rfout"), FREQ, LEVEL_ENDS[-1] - POUT_PERIODS / FREQ,
                           POUT_PERIODS)
    return {"pout_dbm": measure.dbm(abs(first) ** 2 / (2 * R_LOAD)),
            "phases": [figures[f"ph{k}_deg"] for k in range(len(ENV_LEVELS))],
            "vdrain": [figures[f"vd{k}_v"] for k in range(len(ENV_LEVELS))]}


# ---------------------------------------------------------------- the model

def write_params(path, corner, values):
    """The model's parameter file: '#' comments, then lines 'name count value ...'."""
    def line(name, numbers):
        numbers = [float(x) for x in np.ravel(numbers)]
        if not all(map(math.isfinite, numbers)):
            raise BenchError(f"parameter {name} is not finite")
        return f"{name} {len(numbers)} " + " ".join(f"{x:.7g}" for x in numbers)
    sw, cv, gate, mod, det, parts = (values[k] for k in ("switch", "cv", "drive", "mod", "det", "parts"))
    lines = [
        f"# generated by benches/model.py from block runs at corner {corner} (ngspice, the IP's netlists)",
        "# name count values; units V, A, s, F, H, ohm",
        line("freq", [FREQ]),
        line("vref", [values["vref"]]),
        line("lf", [parts["LF"], parts["RF"]]),
        line("c0", [cv["c0"]]),
        line("l0", [parts["L0"], parts["R0"]]),
        line("lm", [parts["LM"], parts["RM"]]),
        line("co", [cv["cp"] + cv["c_rfout"] + values["c_wire"]]),
        line("rl", [R_LOAD]),
        line("csh", [cv["v0"], cv["dv"], *cv["c"]]),
        line("lossy", [cv["rb"], cv["cb"]]),
        line("switch", [sw["nvg"], sw["nvd"], sw["vg0"], sw["dvg"], sw["vd0"], sw["dvd"], *sw["i"].ravel()]),
        line("gate", gate["gate"]),
        line("inject", gate["inject"]),
        line("calib", list(CAL_LEVELS)),
        line("dgate_a", gate["dgate"][0]),
        line("dgate_b", gate["dgate"][1]),
        line("iswing_a", gate["iswing"][0]),
        line("iswing_b", gate["iswing"][1]),
        line("mod", [mod["v0"], mod["dv"], *mod["m"]]),
        line("mod_idle", [mod["idle"]]),
        line("mod_tau", [1.0 / (2 * math.pi * mod["f3db"])]),
        line("det", [det["a0"], det["da"], *det["d"]]),
        line("det_tau", [det["tau"]]),
    ]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run_model(folder, root, params, envs, wave=False):
    """Compile and run model/model_run.sv: at each ENV, drain supply, Pout, phase, efficiency;
    with wave, also V(SWD) over one period at each ENV (a second value: a column a level)."""
    binary = os.path.join(folder, "model_run.vvp")
    sources = [os.path.join(root, "model", name) for name in ("params_file.sv", "classe.sv", "azodrainpa_model.sv", "model_run.sv")]
    result = subprocess.run(["iverilog", "-g2012", "-o", binary, *sources], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()[:400]}")
    args = ["vvp", "-n", binary, f"+params={params}", "+static", f"+envs={','.join(str(e) for e in envs)}"]
    wave_path = os.path.join(folder, "wave_swd.txt")
    if wave:
        if os.path.exists(wave_path):
            os.remove(wave_path)
        args.append(f"+wave={wave_path}")
    result = subprocess.run(args, capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, "model_run.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the model failed: {(result.stdout + result.stderr).strip()[-400:]}")
    points = parse_model_output(result.stdout, len(envs))
    if not wave:
        return points
    values = read_table(wave_path, len(envs))
    if len(values) < 100 or not np.all(np.isfinite(values)):
        raise BenchError(f"the model's V(SWD) wave has {len(values)} usable points")
    return points, values


def parse_model_output(text, count):
    """Lines 'point K env=.. vdrain=.. pout_dbm=.. phase_deg=.. de_pct=.. idc_a=..' of model_run."""
    points = {}
    for line in text.split("\n"):
        if not line.startswith("point "):
            continue
        words = line.split()
        try:
            number = int(words[1])
            fields = dict(word.split("=", 1) for word in words[2:])
            points[number] = {key: float(fields[key]) for key in ("env", "vdrain", "pout_dbm", "phase_deg", "de_pct", "idc_a")}
        except (ValueError, KeyError, IndexError):
            raise BenchError(f"unparsed model line {line[:100]!r}") from None
        if not all(map(math.isfinite, points[number].values())):
            raise BenchError(f"the model's point {number} is not finite")
    if sorted(points) != list(range(count)):
        raise BenchError(f"the model gave points {sorted(points)} where {count} were asked")
    return [points[k] for k in range(count)]


def compare(tr, model):
    """Figures of the agreement: Pout at 1.3 V (the last level) and the phases at the others."""
    if len(model) != len(ENV_LEVELS) or len(tr["phases"]) != len(ENV_LEVELS):
        raise BenchError("the model and the transistors have different levels")
    figures = {"pout_tr_dbm": tr["pout_dbm"], "pout_model_dbm": model[-1]["pout_dbm"],
               "pout_err_db": abs(model[-1]["pout_dbm"] - tr["pout_dbm"]),
               "de_model_pct": model[-1]["de_pct"]}
    errors = []
    for k, level in enumerate(ENV_LEVELS[:-1]):
        ph_model = model[k]["phase_deg"] - model[-1]["phase_deg"]
        error = (ph_model - tr["phases"][k] + 180.0) % 360.0 - 180.0
        figures[f"ph_tr_{k}_deg"] = tr["phases"][k]
        figures[f"ph_model_{k}_deg"] = ph_model
        errors.append(abs(error))
    figures["phase_err_deg"] = max(errors)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--params-out", help="also copy the parameter file here")
    parser.add_argument("--no-transistors", action="store_true",
                        help="block runs and the model only (parameter files, records)")
    args = parser.parse_args(argv)
    root = os.getcwd()
    try:
        env = {name: os.environ.get(f"SIGNOFF_{name.upper()}") for name in ("header", "netlist", "dir", "vdd", "vref", "corner")}
        missing = [name for name, value in env.items() if not value]
        if missing:
            raise BenchError(f"SIGNOFF_{', SIGNOFF_'.join(m.upper() for m in missing)} not set: run under signoff")
        folder, header, cells = env["dir"], env["header"], env["netlist"]
        vdd, vref = float(env["vdd"]), float(env["vref"])
        netlist = open(cells).read()
        _, core_lines = subckt_body(netlist, "core")
        _, net_lines = subckt_body(netlist, "net")
        top_text = without_includes(open(os.path.join(root, "design", "azodrainpa.sp")).read())
        mod_text = without_includes(open(os.path.join(root, "design", "mod.sp")).read())
        parts = network(net_lines)
        values = {"parts": parts, "vref": vref, "c_wire": top_wire_rfout(top_text)}
        values["switch"] = switch_iv(folder, header, cells, switch_device(core_lines), vdd)
        values["cv"] = capacitances(folder, header, cells, parts, vdd)
        values["drive"] = drive(folder, header, cells, vdd)
        values["det"] = detector(folder, header, cells, vdd)
        # the modulator's DC load is the stage's own, from the model at 1.3 V with an ideal supply
        values["mod"] = {"v0": 0.0, "dv": 1.5, "m": [0.0, 1.5], "f3db": 1e7, "idle": 0.0}
        params = os.path.join(folder, "params.txt")
        settle = calibrate(folder, header, cells, vdd, values, env["corner"], root, params)
        write_params(params, env["corner"], values)
        first = run_model(folder, root, params, [1.3])[0]
        if not first["idc_a"] > 0:
            raise BenchError(f"the model draws {first['idc_a']:g} A at 1.3 V drain")
        r_load = first["vdrain"] / first["idc_a"]
        values["mod"] = modulator(folder, header, cells, vdd, vref, r_load, mod_text)
        write_params(params, env["corner"], values)
        if args.params_out:
            shutil.copyfile(params, args.params_out)
        model = run_model(folder, root, params, ENV_LEVELS)
        figures = {"ron_ohm": values["switch"]["ron_ohm"],
                   "csh_1v3_pf": 1e12 * float(np.interp(1.3, values["cv"]["v0"] + 0.25 * np.arange(len(values["cv"]["c"])), values["cv"]["c"])),
                   "cal_last_step_db": settle,
                   "dgate_max_v": float(np.max(np.abs(values["drive"]["dgate"][-1]))),
                   "iswing_max_ma": 1e3 * float(np.max(np.abs(values["drive"]["iswing"][-1]))),
                   "rb_ohm": values["cv"]["rb"], "cb_pf": 1e12 * values["cv"]["cb"],
                   "mod_f3db_mhz": values["mod"]["f3db"] / 1e6, "det_tau_ns": values["det"]["tau"] * 1e9}
        if not args.no_transistors:
            figures.update(compare(transistors(folder, header, cells, top_text, mod_text), model))
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
