#!/usr/bin/env python3
"""The datasheet's curves from named bench runs (small PNGs in docs/).

  plots.py switch PA_RUN_FOLDER OUT.png    the switch's drain and gate over two carrier cycles (pa.dat)
  plots.py det DET_RUN_FOLDER OUT.png      the detector's staircase, idle then codes 0..7 (det.dat)
  plots.py mod MOD_RUN_FOLDER OUT.png      the modulator's loop gain and closed-loop response
                                           (mod_lg.dat, mod_cl.dat)
  plots.py wake WAKE_RUN_FOLDER OUT.png    wake-up from power-down: drain supply and Pout over
                                           10-period windows against time (wake.dat)

Each plot's title names the run folder it was read from. A missing or garbled file ends the
script non-zero (benches/measure.py reads the waveforms).
"""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402

FREQ = 2.45e9


def _plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _label(folder):
    return os.path.relpath(os.path.abspath(folder), ROOT)


def _columns(path, count):
    try:
        rows = np.array([[float(x) for x in line.split()] for line in open(path) if line.strip()])
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != count or len(rows) < 2:
        raise measure.MeasureError(f"{path}: not {count} columns of numbers")
    return rows


def switch(folder, out):
    data = measure.read_wrdata(os.path.join(folder, "pa.dat"))
    time = measure.column(data, "time")
    t0 = time[-1] - 2 / FREQ
    keep = time >= t0
    plt = _plt()
    fig, ax = plt.subplots(figsize=(6, 3))
    ax.plot((time[keep] - t0) * 1e12, measure.column(data, "swd")[keep], label="V(SWD), drain")
    ax.plot((time[keep] - t0) * 1e12, measure.column(data, "swg")[keep], label="V(SWG), gate")
    ax.set_xlabel("time, ps"); ax.set_ylabel("V"); ax.grid(True, alpha=0.3); ax.legend(fontsize=7)
    ax.set_title(f"switch over two carrier cycles, 1.3 V drain ({_label(folder)})", fontsize=7)
    fig.tight_layout(); fig.savefig(out, dpi=80)


def det(folder, out):
    data = measure.read_wrdata(os.path.join(folder, "det.dat"))
    time = measure.column(data, "time")
    plt = _plt()
    fig, ax = plt.subplots(figsize=(6, 3))
    ax.plot(time * 1e9, measure.column(data, "det"), label="DET")
    ax.plot(time * 1e9, measure.column(data, "vdrain"), label="V(VDRAIN)")
    ax.set_xlabel("time, ns"); ax.set_ylabel("V"); ax.grid(True, alpha=0.3); ax.legend(fontsize=7)
    ax.set_title(f"detector staircase: idle, then codes 0 to 7 ({_label(folder)})", fontsize=7)
    fig.tight_layout(); fig.savefig(out, dpi=80)


def mod(folder, out):
    loop = _columns(os.path.join(folder, "mod_lg.dat"), 3)
    closed = _columns(os.path.join(folder, "mod_cl.dat"), 2)
    plt = _plt()
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(8, 3))
    a1.semilogx(loop[:, 0], loop[:, 1], label="loop gain, dB")
    a1b = a1.twinx()
    a1b.semilogx(loop[:, 0], loop[:, 2], color="tab:red", label="phase, deg")
    a1.set_xlabel("Hz"); a1.set_ylabel("dB"); a1b.set_ylabel("deg"); a1.grid(True, alpha=0.3)
    a1.set_title("loop gain (blue) and phase (red)", fontsize=7)
    a2.semilogx(closed[:, 0], closed[:, 1])
    a2.set_xlabel("Hz"); a2.set_ylabel("ENV to VDRAIN, dB"); a2.grid(True, alpha=0.3)
    a2.set_title("closed loop", fontsize=7)
    fig.suptitle(f"supply modulator ({_label(folder)})", fontsize=7)
    fig.tight_layout(); fig.savefig(out, dpi=80)


def wake(folder, out):
    data = measure.read_wrdata(os.path.join(folder, "wake.dat"))
    time, vout = measure.column(data, "time"), measure.column(data, "rfout")
    span = 10 / FREQ
    ends = np.arange(time[0] + span, time[-1], 1 / FREQ)
    pout = [abs(measure.phasor(time, vout, FREQ, end - span, 10)) ** 2 / (2 * measure.R_LOAD) for end in ends]
    pout_dbm = 10 * np.log10(np.maximum(pout, 1e-12) / 1e-3)
    plt = _plt()
    fig, ax = plt.subplots(figsize=(6, 3))
    ax.plot(time * 1e9, measure.column(data, "en"), label="EN", color="tab:gray")
    ax.plot(time * 1e9, measure.column(data, "vdrain"), label="V(VDRAIN)")
    ax.set_xlabel("time, ns"); ax.set_ylabel("V"); ax.grid(True, alpha=0.3); ax.legend(fontsize=7, loc="upper left")
    ax2 = ax.twinx()
    ax2.plot(ends * 1e9, pout_dbm, color="tab:red", label="Pout, 10 periods")
    ax2.set_ylim(-20, 16); ax2.set_ylabel("Pout, dBm (red)")
    ax.set_title(f"wake-up from power-down and back, carrier and ENV 1.3 V present ({_label(folder)})", fontsize=7)
    fig.tight_layout(); fig.savefig(out, dpi=80)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3 or argv[0] not in ("switch", "det", "mod", "wake"):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        {"switch": switch, "det": det, "mod": mod, "wake": wake}[argv[0]](argv[1], argv[2])
    except measure.MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
