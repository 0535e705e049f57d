#!/usr/bin/env python3
"""Figures of azodrainpa's benches that need more arithmetic than ngspice's meas.

Each bench writes its waveforms with ngspice's `wrdata` (wr_singlescale, wr_vecnames) into
its run folder; this script reads that file and prints figures as `name = number`.

  pa     pout_dbm, de_pct, ptot_mw, h2_rej_db over whole carrier cycles at the end of the run,
         and turnon_pct: V(SWD) where SWG rises through VDD/2, over that cycle's V(SWD) peak
  load   pout_dbm, de_pct, ptot_mw, vdrain_v over whole carrier cycles at the end of the run,
         into a 50 ohm line ended in a resistor, and the reflection at RFOUT read back
  amam   amam_err_db, ampm_deg over the drain-voltage windows of the envelope staircase
  det    v0..v8, min_step_mv, settle_mv over the idle window and the eight code windows
  top    steps_ok and each step's drain error over the sequencer's first three steps
  wake   wake_ns: from EN's rise to the end of the last window of Pout outside 0.5 dB of its
         final value (the window that ends as EN falls again, or the run's last)

Columns read (the decks' let vectors): time; rfout, rfin (volts at those pins); vdrain
(V(VDRAIN)); ifeed (feed-inductor current into the drain); swd, swg (the switch's drain and
gate); idd, iref (branch currents of
the VDD and VREF sources, ngspice's sign); vload, rload, tdline (the load bench: the voltage
on the line's end resistor, that resistor and the line's delay, both constant); det; run, code0..code2 (the sequencer's outputs
after the IP's kit buffers).

Fundamentals and harmonics are Fourier sums over whole carrier periods of the waveform
resampled uniformly (linear interpolation of ngspice's points). Phases are those of the
output's fundamental less RFIN's, in degrees. Anything missing, garbled or out of the run
stops the script with a message and a non-zero exit: it never prints a figure it could not
measure.
"""
import argparse
import math
import os
import sys

import numpy as np

SAMPLES_PER_PERIOD = 256
R_LOAD = 50.0


class MeasureError(Exception):
    """A figure that cannot be measured from the data given."""


# ---------------------------------------------------------------- reading

def read_wrdata(path):
    """Columns of an ngspice wrdata file (one scale column, names in the first line)."""
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().split("\n") if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path}: too few lines to hold a waveform")
    names = [name.lower() for name in lines[0].split()]
    if names[0] != "time" or len(set(names)) != len(names):
        raise MeasureError(f"{path}: the first line is no wrdata header: {lines[0][:80]!r}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line {line[:80]!r}") from None
        if len(row) != len(names) or not all(map(math.isfinite, row)):
            raise MeasureError(f"{path}:{number}: {len(row)} values where {len(names)} columns are named, or not finite")
        rows.append(row)
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: data[:, column] for column, name in enumerate(names)}


def column(data, name):
    try:
        return data[name.lower()]
    except KeyError:
        raise MeasureError(f"no column {name!r} in the data (has {', '.join(sorted(data))})") from None


# ---------------------------------------------------------------- signal arithmetic

def _window(time, t0, t1):
    if not t0 < t1:
        raise MeasureError(f"empty window {t0:g} .. {t1:g} s")
    if t0 < time[0] - 1e-15 or t1 > time[-1] + 1e-15:
        raise MeasureError(f"window {t0:g} .. {t1:g} s lies outside the run {time[0]:g} .. {time[-1]:g} s")


def phasor(time, value, freq, t0, periods, harmonic=1):
    """Complex amplitude of the harmonic over `periods` whole periods from t0: value ~ Re(A e^{j k w t})."""
    if periods < 1 or int(periods) != periods:
        raise MeasureError(f"a Fourier sum needs a whole number of periods, not {periods}")
    t1 = t0 + periods / freq
    _window(time, t0, t1)
    count = int(periods) * SAMPLES_PER_PERIOD
    grid = t0 + np.arange(count) / (SAMPLES_PER_PERIOD * freq)
    samples = np.interp(grid, time, value)
    return 2.0 * np.mean(samples * np.exp(-2j * math.pi * harmonic * freq * grid))


def mean(time, value, t0, t1):
    """Time average over t0..t1 (trapezoids on ngspice's own points, ends interpolated)."""
    _window(time, t0, t1)
    inside = (time > t0) & (time < t1)
    t = np.concatenate(([t0], time[inside], [t1]))
    v = np.concatenate(([np.interp(t0, time, value)], value[inside], [np.interp(t1, time, value)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2.0 / (t1 - t0))


def at(time, value, t):
    _window(time, time[0], t)
    return float(np.interp(t, time, value))


def crossing(time, value, level, rising=True, after=None):
    """First time the value crosses level in the given sense (after `after`), interpolated."""
    start = 0 if after is None else int(np.searchsorted(time, after))
    above = value[start:] > level
    edges = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    if not len(edges):
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")
    i = start + edges[0]
    return float(time[i] + (level - value[i]) * (time[i + 1] - time[i]) / (value[i + 1] - value[i]))


def dbm(watts):
    if watts <= 0:
        raise MeasureError(f"power {watts:g} W has no dBm")
    return 10.0 * math.log10(watts / 1e-3)


def phase_deg(out, ref):
    """Phase of `out` less that of `ref`, in degrees, in (-180, 180]."""
    if abs(out) == 0 or abs(ref) == 0:
        raise MeasureError("a phase of a zero fundamental")
    return float(np.angle(out / ref, deg=True))


# ---------------------------------------------------------------- figures

def pa_figures(data, freq, periods, vdd, vref):
    """Carrier power, efficiency, supply power and second harmonic over the last whole periods."""
    time = column(data, "time")
    t1 = time[-1]
    t0 = t1 - periods / freq
    vout = column(data, "rfout")
    first = phasor(time, vout, freq, t0, periods, 1)
    second = phasor(time, vout, freq, t0, periods, 2)
    pout = abs(first) ** 2 / (2 * R_LOAD)
    pdrain, ptot = supply_powers(data, time, t0, t1, vdd, vref)
    figures = {
        "pout_dbm": dbm(pout),
        "de_pct": 100.0 * pout / pdrain,
        "ptot_mw": 1e3 * ptot,
        "h2_rej_db": 20.0 * math.log10(abs(first) / max(abs(second), 1e-30)),
        "vdrain_v": mean(time, column(data, "vdrain"), t0, t1),
        "pdrain_mw": 1e3 * pdrain,
        "turnon_pct": turnon_pct(time, column(data, "swd"), column(data, "swg"), vdd, freq, t0, periods),
    }
    return figures


def supply_powers(data, time, t0, t1, vdd, vref):
    """The drain's DC power (V(VDRAIN) times the feed's current) and the supplies' (VDD, VREF), W."""
    pdrain = mean(time, column(data, "vdrain") * column(data, "ifeed"), t0, t1)
    if pdrain <= 0:
        raise MeasureError(f"drain power {pdrain:g} W is not positive: is I(feed) measured into the drain?")
    # Supply sources: ngspice's branch current flows into the + node, so power drawn is -V I.
    ptot = -vdd * mean(time, column(data, "idd"), t0, t1) - vref * mean(time, column(data, "iref"), t0, t1)
    return pdrain, ptot


def constant(data, name):
    """A column that holds one positive value throughout (a bench's parameter written beside its waves)."""
    values = column(data, name)
    value = float(values[0])
    if not value > 0 or np.any(np.abs(values - value) > 1e-9 * value):
        raise MeasureError(f"column {name!r} is not one positive constant")
    return value


def load_figures(data, freq, periods, vdd, vref, z0=R_LOAD):
    """Carrier power into a lossless line of impedance z0 ended in a resistor, efficiency,
    supply power and the reflection at the line's input, over the last whole periods.

    The line is lossless, so the carrier power leaving RFOUT is the end resistor's:
    |V_load|^2 / (2 R). The forward wave at RFOUT is V+ = V_load e^(j w td) / (1 + G_load)
    with G_load = (R - z0) / (R + z0); the reflection there is (V_rfout - V+) / V+, with
    phasors of v(t) = Re(V e^(j w t)).
    """
    time = column(data, "time")
    t1 = time[-1]
    t0 = t1 - periods / freq
    rload, tdline = constant(data, "rload"), constant(data, "tdline")
    v_load = phasor(time, column(data, "vload"), freq, t0, periods)
    v_in = phasor(time, column(data, "rfout"), freq, t0, periods)
    if abs(v_load) == 0:
        raise MeasureError("no carrier on the load")
    pout = abs(v_load) ** 2 / (2 * rload)
    forward = v_load * np.exp(2j * math.pi * freq * tdline) / (1 + (rload - z0) / (rload + z0))
    gamma = (v_in - forward) / forward
    pdrain, ptot = supply_powers(data, time, t0, t1, vdd, vref)
    return {
        "pout_dbm": dbm(pout),
        "de_pct": 100.0 * pout / pdrain,
        "ptot_mw": 1e3 * ptot,
        "vdrain_v": mean(time, column(data, "vdrain"), t0, t1),
        "pdrain_mw": 1e3 * pdrain,
        "gamma_mag": float(abs(gamma)),
        "gamma_deg": float(np.angle(gamma, deg=True)) % 360.0,
    }


def turnon_pct(time, swd, swg, vdd, freq, t0, periods):
    """Largest V(SWD) at the switch's turn-on, in % of the peak V(SWD) of the carrier cycle before it.

    Turn-on is each rise of SWG through vdd/2 in the `periods` whole periods from t0; the cycle
    before a turn-on is the one period that ends there. Every period must hold one turn-on.
    """
    t1 = t0 + periods / freq
    _window(time, t0 - 1 / freq, t1)
    level = vdd / 2
    above = swg > level
    rises = np.nonzero(above[1:] & ~above[:-1])[0]
    ratios = []
    for i in rises:
        tc = time[i] + (level - swg[i]) * (time[i + 1] - time[i]) / (swg[i + 1] - swg[i])
        if not t0 <= tc < t1:
            continue
        inside = (time > tc - 1 / freq) & (time < tc)
        peak = max(np.max(swd[inside], initial=-np.inf), at(time, swd, tc))
        if peak <= 0:
            raise MeasureError(f"V(SWD) has no positive peak in the cycle before {tc:g} s")
        ratios.append(100.0 * at(time, swd, tc) / peak)
    if len(ratios) != periods:
        raise MeasureError(f"{len(ratios)} turn-ons of SWG in {periods} carrier periods")
    return max(ratios)


def amam_figures(data, freq, periods, windows):
    """AM-AM and AM-PM over envelope windows, each given by its end time; the last is the reference.

    Each window's figures come from its last `periods` whole carrier periods: output amplitude
    and phase against RFIN's, and the mean drain voltage. AM-AM error is the largest deviation,
    in dB, of amplitude over drain voltage from that ratio at the reference (1.3 V) window.
    AM-PM is the spread (largest less least) of the phases, unwrapped about the reference's.
    """
    if len(windows) < 2:
        raise MeasureError("AM-AM needs two windows or more")
    time = column(data, "time")
    vout, vin, vdrain = column(data, "rfout"), column(data, "rfin"), column(data, "vdrain")
    levels = []
    for end in windows:
        t0 = end - periods / freq
        out = phasor(time, vout, freq, t0, periods)
        ref = phasor(time, vin, freq, t0, periods)
        levels.append((mean(time, vdrain, t0, end), abs(out), phase_deg(out, ref)))
    vref_d, aref, pref = levels[-1]
    if vref_d <= 0 or aref <= 0:
        raise MeasureError("the reference window has no drain voltage or no output")
    errors, phases, figures = [], [], {}
    for number, (vd, amp, phase) in enumerate(levels):
        if vd <= 0 or amp <= 0:
            raise MeasureError(f"window {number} has no drain voltage or no output")
        errors.append(20.0 * math.log10((amp / aref) / (vd / vref_d)))
        phases.append((phase - pref + 180.0) % 360.0 - 180.0)
        figures[f"vd{number}_v"] = vd
        figures[f"err{number}_db"] = errors[-1]
        figures[f"ph{number}_deg"] = phases[-1]
    figures["amam_err_db"] = max(abs(error) for error in errors)
    figures["ampm_deg"] = max(phases) - min(phases)
    return figures


def det_figures(data, t_first, step, count, settle_window):
    """DET at the end of each window (v0 idle, v1..v8 codes 0..7), the least rise, and settling.

    min_step_mv is the least of the rises v(k+1) - v(k), negative where one falls.
    settle_mv is the largest change of DET over the last settle_window of any window.
    """
    time, det = column(data, "time"), column(data, "det")
    levels, moves = [], []
    for number in range(count):
        end = t_first + (number + 1) * step
        levels.append(at(time, det, end))
        moves.append(abs(levels[-1] - at(time, det, end - settle_window)))
    figures = {f"v{number}": level for number, level in enumerate(levels)}
    rises = [1e3 * (b - a) for a, b in zip(levels, levels[1:])]
    figures["min_step_mv"] = min(rises)
    figures["settle_mv"] = 1e3 * max(moves)
    return figures


def top_figures(data, vdd, vref, step, steps, tolerance, det_rise, read_window):
    """Steps of the whole-circuit run tracked by drain and detector.

    The first step starts where the sequencer's run (after its kit buffer) rises through
    vdd/2; step k holds code k for one tester period and wants V(VDRAIN) within tolerance of
    (k + 1) vref / 8 and DET at least det_rise above the window before (the idle one for k = 0),
    both averaged over the step's last read_window. The code read from the buffered bits must
    be k too.
    """
    time = column(data, "time")
    start = crossing(time, column(data, "run"), vdd / 2)
    bits = [column(data, f"code{bit}") for bit in range(3)]
    vdrain, det = column(data, "vdrain"), column(data, "det")
    _window(time, start - step, start + steps * step)
    previous = mean(time, det, start - read_window, start)
    figures, good = {"det_idle_v": previous}, 0
    for k in range(steps):
        end = start + (k + 1) * step
        code = sum(int(at(time, bit, end - read_window / 2) > vdd / 2) << n for n, bit in enumerate(bits))
        error = mean(time, vdrain, end - read_window, end) - (k + 1) * vref / 8
        level = mean(time, det, end - read_window, end)
        figures[f"step{k}_code"] = code
        figures[f"step{k}_err_mv"] = 1e3 * error
        figures[f"step{k}_det_rise_mv"] = 1e3 * (level - previous)
        good += code == k and abs(error) <= tolerance and level - previous >= det_rise
        previous = level
    figures["steps_ok"] = good
    return figures


def wake_figures(data, freq, periods, vdd, band_db, margin):
    """Wake-up time: from EN's rise through vdd/2 until Pout stays within band_db of its final value.

    Pout is taken over windows of `periods` whole carrier periods, one period apart, from EN's
    rise until EN falls through vdd/2 again (or the run ends); the final value is the last
    window's. wake_ns runs from EN's rise to the end of the last window outside the band (a
    window with no output is outside). At least `margin` seconds of windows inside the band
    must follow it, or the run is too short to call its last window final.
    """
    time, vout, en = column(data, "time"), column(data, "rfout"), column(data, "en")
    t_en = crossing(time, en, vdd / 2)
    try:
        t_last = crossing(time, en, vdd / 2, rising=False, after=t_en)
    except MeasureError:
        t_last = time[-1]
    span = periods / freq
    count = int(math.floor((t_last - t_en - span) * freq + 1e-6)) + 1
    if count < 2:
        raise MeasureError("EN is high too short a time for two windows")
    ends = t_last - (count - 1 - np.arange(count)) / freq
    powers = np.array([abs(phasor(time, vout, freq, end - span, periods)) ** 2 / (2 * R_LOAD) for end in ends])
    final = powers[-1]
    if final <= 0:
        raise MeasureError("no output in the last window")
    with np.errstate(divide="ignore"):
        off = np.abs(10.0 * np.log10(powers / final))
    outside = np.nonzero(~(off <= band_db))[0]
    if not len(outside):
        raise MeasureError("Pout is within the band from EN's rise on: no wake-up to time")
    last = ends[outside[-1]]
    if t_last - last < margin:
        raise MeasureError(f"Pout settles {1e9 * (t_last - last):.1f} ns before EN falls or the run ends, under the "
                           f"{1e9 * margin:.0f} ns that make its last window final")
    return {"wake_ns": 1e9 * (last - t_en), "pout_final_dbm": dbm(final), "en_rise_ns": 1e9 * t_en}


# ---------------------------------------------------------------- command line

def _parser():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=["pa", "load", "amam", "det", "top", "wake"])
    parser.add_argument("data", help="wrdata file written by the bench")
    parser.add_argument("--freq", type=float, default=2.45e9, help="carrier, Hz")
    parser.add_argument("--periods", type=int, default=20, help="whole carrier periods a figure is taken over")
    parser.add_argument("--first", type=float, help="amam, det: start of the first window, s")
    parser.add_argument("--step", type=float, default=80e-9, help="amam, det, top: one window, s")
    parser.add_argument("--count", type=int, default=9, help="amam, det: windows (det: idle included)")
    parser.add_argument("--settle", type=float, default=10e-9, help="det: settling window, s")
    parser.add_argument("--steps", type=int, default=3, help="top: sequencer steps")
    parser.add_argument("--band", type=float, default=0.5, help="wake: Pout's band about its final value, dB")
    parser.add_argument("--margin", type=float, default=100e-9, help="wake: settled time before the run's end, s")
    return parser


def _corner_value(name):
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None:
        raise MeasureError(f"SIGNOFF_{name.upper()} is not set: run under signoff, or set it")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_{name.upper()} = {text!r} is no number") from None


def main(argv=None):
    args = _parser().parse_args(argv)
    try:
        data = read_wrdata(args.data)
        if args.bench == "pa":
            figures = pa_figures(data, args.freq, args.periods, _corner_value("vdd"), _corner_value("vref"))
        elif args.bench == "load":
            figures = load_figures(data, args.freq, args.periods, _corner_value("vdd"), _corner_value("vref"))
        elif args.bench == "top":
            figures = top_figures(data, _corner_value("vdd"), _corner_value("vref"), args.step, args.steps,
                                  0.020, 0.020, 10e-9)
        elif args.bench == "wake":
            figures = wake_figures(data, args.freq, args.periods, _corner_value("vdd"), args.band, args.margin)
        elif args.first is None:
            raise MeasureError(f"{args.bench} needs --first")
        elif args.bench == "amam":
            ends = [args.first + (number + 1) * args.step for number in range(args.count)]
            figures = amam_figures(data, args.freq, args.periods, ends)
        elif args.bench == "det":
            figures = det_figures(data, args.first, args.step, args.count, args.settle)
    except MeasureError as error:
        print(f"measure.py {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
