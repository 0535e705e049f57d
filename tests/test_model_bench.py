"""Tests of the model bench's own arithmetic and reading (benches/model.py)."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model  # noqa: E402

NET = """\
.subckt net SWD VDRAIN RFOUT VSS
* a comment with L and X words
LF VDRAIN nf1 1.86n
RF nf1 SWD 1.91
XC0 SWD ns1 sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
L0 ns1 ns2 3.89n
R0 ns2 ns3 3.99
LM ns3 ns4 1.04n
RM ns4 RFOUT 1.07
XCP RFOUT VSS sky130_fd_pr__cap_mim_m3_1
+ w=18.1 l=18.1
.ends net
.subckt core VDD VSS RFIN OK SWD RFOUT IBDET DET
X5 SWD swg VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1799.9 l=0.5 nf=82 ad=260.9 as=280.0 pd=1823.6 ps=1957.1
X6 drvo SWD sky130_fd_pr__cap_mim_m3_1 l=15 w=15
.ends core
"""


def test_spice_numbers_with_their_scales():
    assert model.spice_number("1.86n") == pytest.approx(1.86e-9)
    assert model.spice_number("40f") == pytest.approx(40e-15)
    assert model.spice_number("1meg") == pytest.approx(1e6)
    assert model.spice_number("3.99") == pytest.approx(3.99)
    assert model.spice_number("2m") == pytest.approx(2e-3)
    with pytest.raises(model.BenchError):
        model.spice_number("n1.8")


def test_network_read_from_the_netlist():
    _, lines = model.subckt_body(NET, "net")
    parts = model.network(lines)
    assert parts["LF"] == pytest.approx(1.86e-9)
    assert parts["RF"] == pytest.approx(1.91)
    assert parts["L0"] == pytest.approx(3.89e-9)
    assert parts["RM"] == pytest.approx(1.07)
    assert parts["XCP"] == (18.1, 18.1)   # continuation line joined
    # a network without its feed fails
    _, short = model.subckt_body(NET.replace("LF VDRAIN nf1 1.86n\n", ""), "net")
    with pytest.raises(model.BenchError):
        model.network(short)


def test_switch_device_found_once():
    _, lines = model.subckt_body(NET, "core")
    assert model.switch_device(lines).startswith("w=1799.9 l=0.5 nf=82")
    with pytest.raises(model.BenchError):
        model.switch_device([line for line in lines if "g5v0d10v5" not in line])
    with pytest.raises(model.BenchError):
        model.subckt_body(NET, "sw")


def test_top_wire_read_and_missing():
    assert model.top_wire_rfout("Xa a b c\nCwrfout RFOUT VSS 40f\n") == pytest.approx(40e-15)
    with pytest.raises(model.BenchError):
        model.top_wire_rfout("Cwvdrain VDRAIN VSS 60f\n")


GOOD = """\
point 0 env=0.26 vdrain=0.258 pout_dbm=-0.72 phase_deg=59.5 de_pct=47 idc_a=0.007 vpeak_v=0.7
point 1 env=0.65 vdrain=0.648 pout_dbm=7.26 phase_deg=71.9 de_pct=52 idc_a=0.0157 vpeak_v=1.4
point 2 env=1.3 vdrain=1.298 pout_dbm=13.18 phase_deg=78.2 de_pct=55 idc_a=0.029 vpeak_v=2.9
"""


def test_model_output_parsed_and_checked():
    points = model.parse_model_output(GOOD, 3)
    assert points[2]["pout_dbm"] == pytest.approx(13.18)
    assert points[0]["phase_deg"] == pytest.approx(59.5)
    with pytest.raises(model.BenchError):          # a point missing
        model.parse_model_output(GOOD, 4)
    with pytest.raises(model.BenchError):          # a garbled value
        model.parse_model_output(GOOD.replace("pout_dbm=7.26", "pout_dbm=x7"), 3)
    with pytest.raises(model.BenchError):          # a field missing
        model.parse_model_output(GOOD.replace(" de_pct=52", ""), 3)
    with pytest.raises(model.BenchError):          # not finite
        model.parse_model_output(GOOD.replace("phase_deg=71.9", "phase_deg=nan"), 3)


def _points(pouts, phases):
    return [{"pout_dbm": p, "phase_deg": ph, "de_pct": 50.0} for p, ph in zip(pouts, phases)]


def test_compare_known_answers_and_signs():
    tr = {"pout_dbm": 12.8, "phases": [-14.0, -4.0, 0.0]}
    # model phases against RFIN; referred to its own 1.3 V point: -18 and -6
    figures = model.compare(tr, _points([0, 7, 13.3], [60.0, 72.0, 78.0]))
    assert figures["pout_err_db"] == pytest.approx(0.5)
    assert figures["ph_model_0_deg"] == pytest.approx(-18.0)
    assert figures["phase_err_deg"] == pytest.approx(4.0)
    # Pout below the transistors' reads the same size of error
    assert model.compare(tr, _points([0, 7, 12.3], [60.0, 72.0, 78.0]))["pout_err_db"] == pytest.approx(0.5)
    # the worst of the two phase errors, in either order
    a = model.compare(tr, _points([0, 7, 12.8], [64.0 + 3.0, 74.0 - 7.0, 78.0]))["phase_err_deg"]
    b = model.compare(tr, _points([0, 7, 12.8], [64.0 - 7.0, 74.0 + 3.0, 78.0]))["phase_err_deg"]
    assert a == pytest.approx(7.0) and b == pytest.approx(7.0)
    # a phase across +-180 wraps to its small difference
    wrapped = model.compare({"pout_dbm": 0, "phases": [179.0, 0.0, 0.0]}, _points([0, 0, 0], [-179.0, 0.0, 0.0]))
    assert wrapped["phase_err_deg"] == pytest.approx(2.0)
    with pytest.raises(model.BenchError):
        model.compare(tr, _points([0, 13], [0, 0]))


def test_read_table_rejects_ragged_and_garbled(tmp_path):
    path = tmp_path / "t.dat"
    path.write_text(" 1 2 3\n 4 5 6\n")
    assert model.read_table(str(path), 3).shape == (2, 3)
    with pytest.raises(model.BenchError):
        model.read_table(str(path), 2)
    path.write_text(" 1 2 3\n 4 x 6\n")
    with pytest.raises(model.BenchError):
        model.read_table(str(path), 3)
    with pytest.raises(model.BenchError):
        model.read_table(str(tmp_path / "none.dat"), 3)


def test_params_file_written_and_rejects_nan(tmp_path):
    values = {
        "parts": {"LF": 1.86e-9, "RF": 1.91, "L0": 3.89e-9, "R0": 3.99, "LM": 1.04e-9, "RM": 1.07},
        "vref": 1.3, "c_wire": 40e-15,
        "switch": {"nvg": 2, "nvd": 2, "vg0": 0, "dvg": 1.8, "vd0": 0, "dvd": 1, "i": np.array([[0, 0], [0, 0.5]])},
        "cv": {"v0": 0, "dv": 1, "c": [2e-12, 1.5e-12], "c0": 1.5e-12, "cp": 0.66e-12, "c_rfout": 45e-15,
               "rb": 18.0, "cb": 1.05e-12},
        "drive": {"gate": [0, 1.8], "inject": [0.01, -0.01], "dgate": [[0.02, -0.03], [0.05, -0.06]],
                  "iswing": [[0.001, -0.002], [0.003, -0.004]]},
        "mod": {"v0": 0, "dv": 1.5, "m": [0, 1.5], "f3db": 1e7, "idle": 0.0},
        "det": {"a0": 0, "da": 1, "d": [0.4, 1.0], "tau": 6e-9},
    }
    path = tmp_path / "p.txt"
    model.write_params(str(path), "tt", values)
    lines = path.read_text().split("\n")
    assert lines[0].startswith("# generated by benches/model.py")
    co = [line for line in lines if line.startswith("co ")][0].split()
    assert float(co[2]) == pytest.approx(0.66e-12 + 45e-15 + 40e-15)
    tau = [line for line in lines if line.startswith("mod_tau ")][0].split()
    assert float(tau[2]) == pytest.approx(1 / (2 * math.pi * 1e7))
    lossy = [line for line in lines if line.startswith("lossy ")][0].split()
    assert [float(x) for x in lossy[1:]] == pytest.approx([2, 18.0, 1.05e-12])
    swing_b = [line for line in lines if line.startswith("dgate_b ")][0].split()
    assert [float(x) for x in swing_b[1:]] == pytest.approx([2, 0.05, -0.06])   # level B, not A
    calib = [line for line in lines if line.startswith("calib ")][0].split()
    assert [float(x) for x in calib[1:]] == pytest.approx([2, *model.CAL_LEVELS])
    values["drive"]["inject"] = [0.01, float("nan")]
    with pytest.raises(model.BenchError):
        model.write_params(str(path), "tt", values)


def _series_rc_conductance(rb, cb, omega):
    """Re of 1 / (RB + 1 / (j omega CB))."""
    return (1.0 / (rb + 1.0 / (1j * omega * cb))).real


def test_lossy_branch_fit_gives_back_a_known_series_rc():
    omega = 2 * math.pi * 2.45e9
    for rb, cb in ((18.0, 1.05e-12), (40.0, 0.3e-12)):
        g1 = _series_rc_conductance(rb, cb, omega)
        g2 = _series_rc_conductance(rb, cb, 2 * omega)
        fit_rb, fit_cb = model.lossy_branch(g1, g2, omega)
        assert fit_rb == pytest.approx(rb, rel=1e-9)
        assert fit_cb == pytest.approx(cb, rel=1e-9)
    # the two frequencies swapped (falling with frequency) or a plain conductance: no fit
    g1 = _series_rc_conductance(18.0, 1.05e-12, omega)
    g2 = _series_rc_conductance(18.0, 1.05e-12, 2 * omega)
    for bad in ((g2, g1), (g1, g1), (g1, 4.5 * g1), (-g1, g2), (g1, float("nan"))):
        with pytest.raises(model.BenchError):
            model.lossy_branch(*bad, omega)


def test_phase_zero_time_of_a_known_carrier():
    freq = 2.45e9
    tper = 1 / freq
    time = np.linspace(0, 8e-9, 80001)
    for delay in (0.1e-9, 0.23e-9):      # a square-ish carrier delayed by a known time
        rfin = np.cos(2 * math.pi * freq * (time - delay)) + 0.2 * np.cos(6 * math.pi * freq * (time - delay))
        ta = 8e-9 - 4 * tper
        t0 = model.phase_zero_time(time, rfin, ta, freq)
        assert t0 <= ta and t0 > ta - tper
        # t0 is the delay plus whole periods: not a half period off (a swapped sign)
        periods = (t0 - delay) / tper
        assert periods == pytest.approx(round(periods), abs=1e-3)
    # a window past the waveform's end fails
    with pytest.raises(model.measure.MeasureError):
        model.phase_zero_time(time, rfin, 7.9e-9, freq)


def test_swd_pwl_is_the_wave_from_rfin_zero_phase():
    tper = 1 / 2.45e9
    wave = 1.5 + np.sin(2 * math.pi * np.arange(400) / 400)   # a sine over one period
    t_zero = 0.3e-9
    words = model.swd_pwl(wave, t_zero, 8e-9).split()
    times, values = np.array(words[0::2], float), np.array(words[1::2], float)
    assert times[0] == 0 and times[-1] >= 8e-9 - 1e-15
    assert values[0] == 0                                   # starts from rest
    # after the 2 ns ramp-in: at t_zero plus whole periods the wave's start, a quarter on its top
    for k in (5, 12):
        at = t_zero + k * tper
        assert np.interp(at, times, values) == pytest.approx(1.5, abs=0.01)
        assert np.interp(at + tper / 4, times, values) == pytest.approx(2.5, abs=0.01)
        assert np.interp(at + 3 * tper / 4, times, values) == pytest.approx(0.5, abs=0.01)
    # half-way through the ramp-in, half the wave
    at = t_zero + 2 * tper
    assert np.interp(at, times, values) == pytest.approx(1.5 * at / 2e-9, abs=0.01)


def _switch_table():
    # I = 0.01 vg * vd + 0.002 vd on vg 0..1.5 by 0.5, vd -1..2 by 1: bilinear is exact here
    vg = np.arange(4) * 0.5
    vd = -1.0 + np.arange(4)
    table = 0.01 * np.outer(vg, vd) + 0.002 * vd[None, :]
    return {"nvg": 4, "nvd": 4, "vg0": 0.0, "dvg": 0.5, "vd0": -1.0, "dvd": 1.0, "i": table}


def test_switch_current_bilinear_on_the_table():
    sw = _switch_table()
    vg = np.array([0.25, 1.2, 0.7])
    vd = np.array([0.5, -0.3, 1.9])
    assert model.switch_current(sw, vg, vd) == pytest.approx(0.01 * vg * vd + 0.002 * vd)
    # vg and vd not swapped: an asymmetric point
    assert model.switch_current(sw, np.array([1.5]), np.array([0.0]))[0] == pytest.approx(0.0)
    assert model.switch_current(sw, np.array([0.0]), np.array([1.5]))[0] == pytest.approx(0.003)
    # vg above the grid is held at its top; vd beyond it extends the last slope
    assert model.switch_current(sw, np.array([2.0]), np.array([3.0]))[0] == pytest.approx(0.015 * 3 + 0.006)


def test_periodic_slope_and_lossy_current_of_a_sine():
    period = 1 / 2.45e9
    omega = 2 * math.pi / period
    t = np.arange(400) * period / 400
    vs = 1.3 + 0.8 * np.sin(omega * t)
    assert model.periodic_slope(vs, period) == pytest.approx(0.8 * omega * np.cos(omega * t), rel=1e-3, abs=1e3)
    rb, cb = 18.0, 1.05e-12
    y = 1 / (rb + 1 / (1j * omega * cb))
    expected = 0.8 * np.abs(y) * np.sin(omega * t + np.angle(y))   # no DC through CB
    assert model.lossy_current(vs, period, rb, cb) == pytest.approx(expected, abs=1e-6)
    # twice the frequency: the current is not the same sine scaled (the branch's own response)
    vs2 = 1.3 + 0.8 * np.sin(2 * omega * t)
    assert np.max(np.abs(model.lossy_current(vs2, period, rb, cb))) > 1.5 * np.max(np.abs(expected))


def test_swing_terms_give_back_a_planted_extra_current():
    period = 1 / 2.45e9
    omega = 2 * math.pi / period
    t = np.arange(400) * period / 400
    values = {"switch": _switch_table(),
              "cv": {"v0": -1.0, "dv": 1.0, "c": [2.0e-12, 1.8e-12, 1.6e-12, 1.5e-12], "rb": 18.0, "cb": 1.0e-12},
              "drive": {"gate": 0.9 + 0.9 * np.cos(omega * t), "inject": 0.004 * np.sin(omega * t)}}
    vs = 1.0 + 0.9 * np.sin(omega * t)
    gate = values["drive"]["gate"] + 0.1 * np.sin(omega * t)       # the gate moved by the swing
    extra = 0.003 * np.cos(2 * omega * t)                           # planted: what no term gives
    cv = values["cv"]
    cp = np.interp(vs, -1.0 + np.arange(4), cv["c"]) - cv["cb"] / (1 + (omega * cv["rb"] * cv["cb"]) ** 2)
    pushed = (-model.switch_current(values["switch"], gate, vs) - cp * model.periodic_slope(vs, period)
              - model.lossy_current(vs, period, cv["rb"], cv["cb"]) + values["drive"]["inject"] + extra)
    dgate, iswing = model.swing_terms(values, vs, gate, pushed)
    assert dgate == pytest.approx(0.1 * np.sin(omega * t), abs=1e-12)   # forced less held, not the reverse
    assert iswing == pytest.approx(extra, abs=1e-9)


def test_network_with_the_second_harmonic_trap():
    trapped = NET.replace("XCP RFOUT VSS", "XCP RFOUT NT").replace(".ends net", "LT NT NT2 2.10n\nRT NT2 VSS 2.16\n.ends net")
    assert "LT NT" in trapped
    _, lines = model.subckt_body(trapped, "net")
    parts = model.network(lines)
    assert parts["LT"] == pytest.approx(2.10e-9) and parts["RT"] == pytest.approx(2.16)
    # a trap with its L and no R fails
    _, half = model.subckt_body(trapped.replace("RT NT2 VSS 2.16\n", ""), "net")
    with pytest.raises(model.BenchError):
        model.network(half)
