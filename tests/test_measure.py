"""Known-answer tests of benches/measure.py: each signal's figures are known in closed form."""
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

F = 2.45e9
T = 1 / F


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n"
    path.write_text(text)
    return path


def uneven_time(t_end, step=1e-12):
    """ngspice's steps are uneven: jitter them so that no test leans on a uniform grid."""
    rng = np.random.default_rng(7)
    steps = step * (0.5 + rng.random(int(2 * t_end / step)))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= t_end]


# ---------------------------------------------------------------- pa

def switch_waves(time, turn_on=30.0, peak=3.5, vdd=1.8):
    """A half-sine V(SWD) of the given peak, zero for the half period the switch is on, and a
    trapezoid SWG whose rise passes vdd/2 where the half sine has fallen to turn_on % of its peak."""
    phase = (F * time) % 1.0                       # the off half is phase 0 .. 0.5
    swd = np.where(phase < 0.5, peak * np.sin(2 * math.pi * phase), 0.0)
    rise = 0.5 - math.asin(turn_on / 100) / (2 * math.pi) if turn_on > 0 else 0.5
    edge = 0.02                                    # 20-80 % in about 12 % of a period
    swg = vdd * np.clip(0.5 + (phase - rise) / edge, 0, 1) * (phase < rise + 0.3)
    return swd, np.where(phase < rise - edge, 0.0, swg)


def pa_data(amp=1.5, h2=0.03, vd=1.3, ifeed=0.03, idd=0.05, iref=1e-4, t_end=30 * T, turn_on=30.0):
    time = uneven_time(t_end)
    swd, swg = switch_waves(time, turn_on)
    return {
        "time": time,
        "rfout": amp * np.cos(2 * math.pi * F * time + 0.3) + h2 * np.cos(4 * math.pi * F * time),
        "vdrain": np.full_like(time, vd),
        "ifeed": np.full_like(time, ifeed) * (1 + 0.5 * np.sin(2 * math.pi * F * time)),
        "idd": np.full_like(time, -idd),
        "iref": np.full_like(time, -iref),
        "swd": swd,
        "swg": swg,
    }


def test_pa_known_answer():
    got = measure.pa_figures(pa_data(), F, 20, 1.8, 1.3)
    pout = 1.5 ** 2 / 100
    assert got["pout_dbm"] == pytest.approx(10 * math.log10(pout / 1e-3), abs=0.01)
    assert got["de_pct"] == pytest.approx(100 * pout / (1.3 * 0.03), rel=1e-3)
    assert got["ptot_mw"] == pytest.approx(1e3 * (1.8 * 0.05 + 1.3 * 1e-4), rel=1e-6)
    assert got["h2_rej_db"] == pytest.approx(20 * math.log10(1.5 / 0.03), abs=0.05)


def test_pa_factor_of_two_amplitude_is_six_db():
    one = measure.pa_figures(pa_data(amp=1.0), F, 20, 1.8, 1.3)["pout_dbm"]
    two = measure.pa_figures(pa_data(amp=2.0), F, 20, 1.8, 1.3)["pout_dbm"]
    assert two - one == pytest.approx(6.02, abs=0.02)


def test_pa_sign_of_drain_current_matters():
    with pytest.raises(measure.MeasureError):
        measure.pa_figures(pa_data(ifeed=-0.03), F, 20, 1.8, 1.3)


def test_pa_supply_sign():
    # A source delivering power has a negative branch current in ngspice: it must read positive.
    got = measure.pa_figures(pa_data(idd=0.05), F, 20, 1.8, 1.3)["ptot_mw"]
    assert got > 0
    flipped = measure.pa_figures(pa_data(idd=-0.05), F, 20, 1.8, 1.3)["ptot_mw"]
    assert flipped < 0


def test_pa_run_too_short():
    with pytest.raises(measure.MeasureError):
        measure.pa_figures(pa_data(t_end=10 * T), F, 20, 1.8, 1.3)


def test_pa_turn_on_known_answer():
    for share in (10.0, 40.0, 80.0):
        got = measure.pa_figures(pa_data(turn_on=share), F, 20, 1.8, 1.3)["turnon_pct"]
        assert got == pytest.approx(share, abs=1.0)


def test_pa_turn_on_is_a_ratio_to_the_peak():
    # Twice the drain swing at the same timing: the same share of the peak.
    data = pa_data(turn_on=40.0)
    one = measure.turnon_pct(data["time"], data["swd"], data["swg"], 1.8, F, 9 * T, 20)
    two = measure.turnon_pct(data["time"], 2 * data["swd"], data["swg"], 1.8, F, 9 * T, 20)
    assert two == pytest.approx(one, abs=0.1) and one == pytest.approx(40.0, abs=1.0)


def test_pa_turn_on_reads_the_rising_edge():
    # SWG inverted: its rise now falls where V(SWD) is zero, a turn-on at 0 %, not 40 %.
    data = pa_data(turn_on=40.0)
    got = measure.turnon_pct(data["time"], data["swd"], 1.8 - data["swg"], 1.8, F, 9 * T, 20)
    assert got < 5.0


@pytest.mark.parametrize("order", [(20.0, 60.0), (60.0, 20.0)])
def test_pa_turn_on_worst_in_either_order(order):
    time = uneven_time(30 * T)
    first, second = (switch_waves(time, share) for share in order)
    late = time > 20 * T
    swd = np.where(late, second[0], first[0])
    swg = np.where(late, second[1], first[1])
    got = measure.turnon_pct(time, swd, swg, 1.8, F, 9 * T, 20)
    assert got == pytest.approx(60.0, abs=1.0)


def test_pa_turn_on_needs_a_gate_that_switches():
    data = pa_data()
    data["swg"] = np.zeros_like(data["time"])
    with pytest.raises(measure.MeasureError):
        measure.pa_figures(data, F, 20, 1.8, 1.3)


def test_pa_turn_on_needs_its_columns():
    data = pa_data()
    del data["swd"]
    with pytest.raises(measure.MeasureError):
        measure.pa_figures(data, F, 20, 1.8, 1.3)


# ---------------------------------------------------------------- load

def load_data(vswr=3.0, phase=90.0, forward=1.0, ifeed=0.03, vd=1.3, idd=0.05, iref=1e-4, t_end=30 * T):
    """A 50 ohm line ended in 50 vswr ohm, 180 - phase/2 degrees of the carrier long, with a
    forward wave of the given amplitude at its input: the voltages at both ends in closed form."""
    time = uneven_time(t_end)
    rload = 50.0 * vswr
    gamma_load = (rload - 50) / (rload + 50)
    theta = math.radians(180 - phase / 2)
    w = 2 * math.pi * F
    gamma_in = gamma_load * np.exp(-2j * theta)
    v_in = forward * (1 + gamma_in)
    v_load = forward * np.exp(-1j * theta) * (1 + gamma_load)
    return {
        "time": time,
        "rfout": np.real(v_in * np.exp(1j * w * time)),
        "vload": np.real(v_load * np.exp(1j * w * time)) + 0.02 * np.cos(3 * w * time),
        "vdrain": np.full_like(time, vd),
        "ifeed": np.full_like(time, ifeed) * (1 + 0.5 * np.sin(w * time)),
        "idd": np.full_like(time, -idd),
        "iref": np.full_like(time, -iref),
        "rload": np.full_like(time, rload),
        "tdline": np.full_like(time, theta / w),
    }


@pytest.mark.parametrize("phase", [0.0, 45.0, 90.0, 180.0, 270.0, 315.0])
def test_load_known_answer(phase):
    got = measure.load_figures(load_data(phase=phase), F, 20, 1.8, 1.3)
    # |V+|^2 (1 - |G|^2) / (2 Z0): 1 / 100 * 0.75 W at 3:1, whatever the phase
    pout = 0.75 / 100
    assert got["pout_dbm"] == pytest.approx(10 * math.log10(pout / 1e-3), abs=0.01)
    assert got["de_pct"] == pytest.approx(100 * pout / (1.3 * 0.03), rel=1e-3)
    assert got["ptot_mw"] == pytest.approx(1e3 * (1.8 * 0.05 + 1.3 * 1e-4), rel=1e-6)
    assert got["vdrain_v"] == pytest.approx(1.3, rel=1e-9)
    assert got["gamma_mag"] == pytest.approx(0.5, abs=1e-3)
    assert (got["gamma_deg"] - phase + 180) % 360 - 180 == pytest.approx(0, abs=0.2)


def test_load_inductive_and_capacitive_are_told_apart():
    assert measure.load_figures(load_data(phase=90), F, 20, 1.8, 1.3)["gamma_deg"] == pytest.approx(90, abs=0.2)
    assert measure.load_figures(load_data(phase=270), F, 20, 1.8, 1.3)["gamma_deg"] == pytest.approx(270, abs=0.2)


def test_load_factor_of_two_amplitude_is_six_db():
    one = measure.load_figures(load_data(forward=1.0), F, 20, 1.8, 1.3)["pout_dbm"]
    two = measure.load_figures(load_data(forward=2.0), F, 20, 1.8, 1.3)["pout_dbm"]
    assert two - one == pytest.approx(6.02, abs=0.02)


def test_load_power_is_the_end_resistors():
    # 2:1 into 100 ohm: |1 + 1/3|^2 / 200 W, against 1/100 (1 - 1/9) W from the waves
    got = measure.load_figures(load_data(vswr=2.0, phase=0.0), F, 20, 1.8, 1.3)
    assert got["pout_dbm"] == pytest.approx(10 * math.log10(1e3 * (8 / 9) / 100), abs=0.01)
    assert got["gamma_mag"] == pytest.approx(1 / 3, abs=1e-3)


def test_load_sign_of_drain_current_matters():
    with pytest.raises(measure.MeasureError):
        measure.load_figures(load_data(ifeed=-0.03), F, 20, 1.8, 1.3)


def test_load_needs_its_constant_columns():
    data = load_data()
    data["rload"][10] *= 2
    with pytest.raises(measure.MeasureError):
        measure.load_figures(data, F, 20, 1.8, 1.3)
    data = load_data()
    data["tdline"][:] = 0.0
    with pytest.raises(measure.MeasureError):
        measure.load_figures(data, F, 20, 1.8, 1.3)
    data = load_data()
    del data["vload"]
    with pytest.raises(measure.MeasureError):
        measure.load_figures(data, F, 20, 1.8, 1.3)


def test_load_run_too_short():
    with pytest.raises(measure.MeasureError):
        measure.load_figures(load_data(t_end=10 * T), F, 20, 1.8, 1.3)


def test_load_command_line(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VREF", "1.3")
    path = write(tmp_path / "load.dat", load_data())
    assert measure.main(["load", str(path)]) == 0
    assert "pout_dbm = 8.75" in capsys.readouterr().out
    lines = path.read_text().split("\n")
    lines[200] = lines[200].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    assert measure.main(["load", str(path)]) == 1
    assert measure.main(["load", str(tmp_path / "absent.dat")]) == 1


# ---------------------------------------------------------------- amam

def amam_data(levels, window=30 * T):
    """levels: (drain volts, output amplitude, output phase less input's, degrees) a window each."""
    time = uneven_time(window * len(levels))
    vd, amp, ph = (np.zeros_like(time) for _ in range(3))
    ends = []
    for number, (v, a, p) in enumerate(levels):
        inside = (time >= number * window) & (time <= (number + 1) * window)
        vd[inside], amp[inside], ph[inside] = v, a, math.radians(p)
        ends.append((number + 1) * window - 2 * T)
    return {
        "time": time,
        "rfin": 0.9 + 0.9 * np.cos(2 * math.pi * F * time - 1.0),
        "rfout": amp * np.cos(2 * math.pi * F * time - 1.0 + ph),
        "vdrain": vd,
    }, ends


def test_amam_proportional_is_zero():
    data, ends = amam_data([(0.26, 0.3, 5.0), (0.65, 0.75, 5.0), (1.3, 1.5, 5.0)])
    got = measure.amam_figures(data, F, 20, ends)
    assert got["amam_err_db"] == pytest.approx(0, abs=0.01)
    assert got["ampm_deg"] == pytest.approx(0, abs=0.05)


@pytest.mark.parametrize("order", [0, 1])
def test_amam_worst_in_either_order(order):
    low = [(0.26, 0.3 * 0.5, 10.0), (0.52, 0.6 * 0.9, -4.0)]  # -6.02 dB and -0.92 dB
    if order:
        low.reverse()
    data, ends = amam_data(low + [(1.3, 1.5, 0.0)])
    got = measure.amam_figures(data, F, 20, ends)
    assert got["amam_err_db"] == pytest.approx(6.02, abs=0.03)
    assert got["ampm_deg"] == pytest.approx(14.0, abs=0.1)


def test_amam_phase_sign():
    data, ends = amam_data([(0.26, 0.3, -20.0), (1.3, 1.5, 0.0)])
    got = measure.amam_figures(data, F, 20, ends)
    assert got["ph0_deg"] == pytest.approx(-20.0, abs=0.1)


def test_amam_phase_wraps_around_180():
    data, ends = amam_data([(0.26, 0.3, 175.0), (1.3, 1.5, -175.0)])
    assert measure.amam_figures(data, F, 20, ends)["ampm_deg"] == pytest.approx(10.0, abs=0.1)


# ---------------------------------------------------------------- det

def det_data(levels, step=80e-9, first=20e-9, tau=3e-9):
    time = np.linspace(0, first + step * len(levels), 20001)
    det = np.full_like(time, levels[0])
    for number in range(1, len(levels)):
        start = first + number * step + 0.5e-9  # the bench's buffers delay each change
        after = time >= start
        det[after] += (levels[number] - levels[number - 1]) * (1 - np.exp(-(time[after] - start) / tau))
    return {"time": time, "det": det}


@pytest.mark.parametrize("order", [0, 1])
def test_det_least_rise_either_order(order):
    rises = [0.05, 0.03, 0.08]
    if order:
        rises.reverse()
    levels = list(np.cumsum([0.1] + rises))
    got = measure.det_figures(det_data(levels), 20e-9, 80e-9, len(levels), 10e-9)
    assert got["min_step_mv"] == pytest.approx(30.0, abs=0.1)
    assert got["settle_mv"] < 0.01


def test_det_fall_is_negative():
    got = measure.det_figures(det_data([0.1, 0.15, 0.12]), 20e-9, 80e-9, 3, 10e-9)
    assert got["min_step_mv"] == pytest.approx(-30.0, abs=0.1)


def test_det_lag_is_seen():
    got = measure.det_figures(det_data([0.1, 0.2], tau=20e-9), 20e-9, 80e-9, 2, 10e-9)
    assert got["settle_mv"] > 1.0
    assert got["min_step_mv"] < 100.0


# ---------------------------------------------------------------- top

def top_data(codes_ok=True, drain_error=0.0, det_rise=0.03, vdd=1.8, vref=1.3, step=80e-9, start=200e-9):
    time = np.linspace(0, start + 3 * step + 5e-9, 30001)
    run = np.where(time > start, vdd, 0.0)
    k = np.clip(np.floor((time - start) / step), -1, 2).astype(int)
    code = np.where(k >= 0, k if codes_ok else 0, 0)
    vdrain = np.where(k >= 0, (k + 1) * vref / 8 + drain_error, 0.0)
    det = 0.2 + det_rise * (k + 1)
    data = {"time": time, "run": run, "vdrain": vdrain, "det": det}
    for bit in range(3):
        data[f"code{bit}"] = np.where((code >> bit) & 1, vdd, 0.0)
    return data


def test_top_all_steps():
    got = measure.top_figures(top_data(), 1.8, 1.3, 80e-9, 3, 0.02, 0.02, 10e-9)
    assert got["steps_ok"] == 3
    assert got["step1_code"] == 1
    assert got["step2_err_mv"] == pytest.approx(0, abs=0.5)


def test_top_drain_off_by_more_than_20_mv():
    got = measure.top_figures(top_data(drain_error=0.025), 1.8, 1.3, 80e-9, 3, 0.02, 0.02, 10e-9)
    assert got["steps_ok"] == 0
    assert got["step0_err_mv"] == pytest.approx(25, abs=0.5)


def test_top_small_detector_rise():
    assert measure.top_figures(top_data(det_rise=0.01), 1.8, 1.3, 80e-9, 3, 0.02, 0.02, 10e-9)["steps_ok"] == 0


def test_top_stuck_code():
    assert measure.top_figures(top_data(codes_ok=False), 1.8, 1.3, 80e-9, 3, 0.02, 0.02, 10e-9)["steps_ok"] < 3


# ---------------------------------------------------------------- wake

def wake_data(levels, t_en=10e-9, t_end=400e-9, vdd=1.8, t_off=None):
    """RFOUT at the carrier with the amplitude of the last of `levels` (start, amplitude) that
    has started; EN rises through vdd/2 at t_en and falls at t_off (1 ns ramps centred there)."""
    time = uneven_time(t_end, step=5e-12)
    amp = np.zeros_like(time)
    for start, value in levels:
        amp[time >= start] = value
    en = vdd * np.clip((time - t_en) / 1e-9 + 0.5, 0, 1)
    if t_off is not None:
        en = np.minimum(en, vdd * np.clip((t_off - time) / 1e-9 + 0.5, 0, 1))
    return {"time": time, "rfout": amp * np.cos(2 * math.pi * F * time), "en": en}


def wake(data, periods=10, band=0.5, margin=50e-9):
    return measure.wake_figures(data, F, periods, 1.8, band, margin)


def test_wake_known_answer():
    # off until 100 ns, 6 dB low until 250 ns, then final: the last window outside 0.5 dB
    # ends where a window first holds under about 94 % of final amplitude, within a window
    # (10 periods, 4.1 ns) after 250 ns; from EN's rise at 10 ns that is 240 to 244.1 ns
    figures = wake(wake_data([(100e-9, 0.5), (250e-9, 1.0)]))
    assert 240.0 <= figures["wake_ns"] <= 244.1
    assert figures["pout_final_dbm"] == pytest.approx(10 * math.log10(1.0 / (2 * 50) / 1e-3), abs=0.01)
    assert figures["en_rise_ns"] == pytest.approx(10.0, abs=0.01)


def test_wake_counts_from_en():
    # the same output with EN rising 40 ns later reads 40 ns less
    early = wake(wake_data([(100e-9, 0.5), (250e-9, 1.0)]))["wake_ns"]
    late = wake(wake_data([(100e-9, 0.5), (250e-9, 1.0)], t_en=50e-9))["wake_ns"]
    assert early - late == pytest.approx(40.0, abs=0.05)


def test_wake_overshoot_counts():
    # 1.2 times the final amplitude (1.6 dB over) until 200 ns is outside the band too
    figures = wake(wake_data([(50e-9, 1.2), (200e-9, 1.0)]))
    assert 190.0 <= figures["wake_ns"] <= 194.1


def test_wake_inside_band_is_settled():
    # 0.3 dB low until 200 ns is inside the 0.5 dB band: settled from the output's start
    figures = wake(wake_data([(50e-9, 10 ** (-0.3 / 20)), (200e-9, 1.0)]))
    assert 40.0 <= figures["wake_ns"] <= 44.1


@pytest.mark.parametrize("order", [(0.5, 1.1), (1.1, 0.5)])
def test_wake_last_excursion_either_order(order):
    # two excursions, large and small in either order: the later one ends the wake-up
    figures = wake(wake_data([(50e-9, order[0]), (120e-9, 1.0), (200e-9, order[1]), (260e-9, 1.0)]))
    assert 250.0 <= figures["wake_ns"] <= 254.1


def test_wake_final_is_before_en_falls():
    # EN falls at 350 ns and the output drops 6 dB at 360 ns: the final window ends at 350 ns
    figures = wake(wake_data([(100e-9, 0.5), (250e-9, 1.0), (360e-9, 0.5)], t_off=350e-9))
    assert 240.0 <= figures["wake_ns"] <= 244.1
    assert figures["pout_final_dbm"] == pytest.approx(10 * math.log10(1.0 / (2 * 50) / 1e-3), abs=0.01)
    # without the fall the drop at 360 ns is the final value, and Pout settles to it 40 ns
    # before the run's end, under the 50 ns margin: no figure
    with pytest.raises(measure.MeasureError):
        wake(wake_data([(100e-9, 0.5), (250e-9, 1.0), (360e-9, 0.5)]))


def test_wake_unsettled_run_fails():
    with pytest.raises(measure.MeasureError):
        wake(wake_data([(100e-9, 0.5), (380e-9, 1.0)]))


def test_wake_no_output_fails():
    with pytest.raises(measure.MeasureError):
        wake(wake_data([]))


def test_wake_needs_en_rise():
    data = wake_data([(100e-9, 1.0)])
    data["en"] = 1.8 - data["en"]
    with pytest.raises(measure.MeasureError):
        wake(data)


def test_wake_needs_en_column(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    data = wake_data([(100e-9, 1.0)])
    del data["en"]
    assert measure.main(["wake", str(write(tmp_path / "wake.dat", data))]) == 1


# ---------------------------------------------------------------- inputs that must fail

def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VREF", "1.3")
    assert measure.main(["pa", str(tmp_path / "absent.dat")]) == 1


def test_garbled_line_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VREF", "1.3")
    path = write(tmp_path / "pa.dat", pa_data())
    lines = path.read_text().split("\n")
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    assert measure.main(["pa", str(path)]) == 1


def test_short_row_fails(tmp_path):
    path = write(tmp_path / "pa.dat", pa_data())
    lines = path.read_text().split("\n")
    lines[50] = " ".join(lines[50].split()[:-1])
    path.write_text("\n".join(lines))
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path)


def test_missing_column_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VREF", "1.3")
    data = pa_data()
    del data["ifeed"]
    assert measure.main(["pa", str(write(tmp_path / "pa.dat", data))]) == 1


def test_missing_corner_value_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert measure.main(["pa", str(write(tmp_path / "pa.dat", pa_data()))]) == 1


def test_command_line_prints_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VREF", "1.3")
    assert measure.main(["pa", str(write(tmp_path / "pa.dat", pa_data()))]) == 0
    out = capsys.readouterr().out
    assert "pout_dbm = 13.5" in out
