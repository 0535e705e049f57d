"""Tests of tools/results_table.py: the worst figure at each corner, in both orders, and
inputs that are missing or garbled."""
import json
import os
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import results_table  # noqa: E402

LIMITS = """
[[spec]]
name = "pout"
figure = "pa.pout_dbm"
min = 11
unit = "dBm"

[[spec]]
name = "am_am"
figure = "amam.amam_db"
max = 1
unit = "dB"
"""
OWN = """
[[spec]]
name = "h2"
figure = "pa.h2_db"
min = 30
unit = "dB"
stretch = true
"""


def project(tmp_path, values, statuses=None):
    root = tmp_path / "root"
    (root / "signoff").mkdir(parents=True)
    (root / "signoff/azodrainpa.limits.toml").write_text(LIMITS)
    (root / "signoff/azodrainpa.toml").write_text(OWN)
    (root / "benches").mkdir()
    (root / "benches/pa.sp").write_text("* pa\n.include ../design/azodrainpa.sp\nX1 a b azodrainpa\n")
    (root / "benches/amam.sp").write_text("* amam\nX1 a b c dac\n")
    build = tmp_path / "build"
    (build / "spec/pa/tt").mkdir(parents=True)
    (build / "spec/pa/tt/run.log.cmd").write_text("ngspice\n")
    (build / "spec/pa/tt/run.log").write_text("done\n")
    (build / "netlists").mkdir()
    (build / "netlists/core.spice").write_text("* core, extracted by the project\n.subckt core A\n.ends\n")
    rows = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},u,schematic" for row, where, value in values]
    (build / "spec/values.csv").write_text("\n".join(rows) + "\n")
    items = [{"name": name, "status": status} for name, status in (statuses or {"pout": "pass", "am_am": "pass"}).items()]
    report = {"checks": {"spec": {"items": items}}, "figures": {"spec.h2": 33.0}}
    (build / "report.json").write_text(json.dumps(report))
    return root, build


def row(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} |")).split(" | ")


@pytest.mark.parametrize("order", [1, -1])
def test_least_for_a_lower_limit_in_either_order(tmp_path, order):
    values = [("pout", "ss_hot", v) for v in (12.5, 11.2)[::order]] + [("pout", "tt", 12.7)]
    root, build = project(tmp_path, values)
    text = results_table.table(root, "run A", build)
    cells = row(text, "pout")
    assert cells[2] == "12.7" and cells[3] == "11.2"
    assert "met" in cells[-1]


@pytest.mark.parametrize("order", [1, -1])
def test_greatest_for_an_upper_limit_in_either_order(tmp_path, order):
    values = [("am_am", "ss_cold", v) for v in (0.3, 0.86, 0.5)[::order]]
    root, build = project(tmp_path, values)
    assert row(results_table.table(root, "run A", build), "am_am")[4] == "0.86"


def test_missed_and_stretch_rows(tmp_path):
    root, build = project(tmp_path, [("pout", "tt", 10.5)], {"pout": "fail", "am_am": "pass"})
    text = results_table.table(root, "run A", build)
    assert "*missed*" in row(text, "pout")[-1]
    assert "met (stretch)" in row(text, "h2")[-1]
    assert "run A" in text


def test_view_follows_the_core_netlist_and_the_deck(tmp_path):
    root, build = project(tmp_path, [("pout", "tt", 12.0), ("am_am", "tt", 0.4)])
    text = results_table.table(root, "run A", build)
    assert row(text, "pout")[-2] == "core extracted"
    assert row(text, "am_am")[-2] == "schematic"   # its deck holds no core
    (build / "netlists/core.spice").write_text("* core\n.subckt core A\n.ends\n")
    assert row(results_table.table(root, "run A", build), "pout")[-2] == "schematic"


def test_missing_core_netlist_fails(tmp_path):
    root, build = project(tmp_path, [("pout", "tt", 12.0)])
    (build / "netlists/core.spice").unlink()
    with pytest.raises(FileNotFoundError):
        results_table.table(root, "run A", build)


def test_missing_report_fails(tmp_path):
    root, build = project(tmp_path, [("pout", "tt", 12.0)])
    (build / "report.json").unlink()
    with pytest.raises(FileNotFoundError):
        results_table.table(root, "run A", build)


def test_garbled_figure_fails(tmp_path):
    root, build = project(tmp_path, [("pout", "tt", "twelve")])
    with pytest.raises(ValueError):
        results_table.table(root, "run A", build)


def test_command_benches_have_their_views_and_an_unknown_deck_fails(tmp_path):
    root, build = project(tmp_path, [("pout", "tt", 12.0)])
    assert results_table.bench_view(root, build, "model.pout_err_db") == "model against core extracted"
    assert results_table.bench_view(root, build, "seq.failures") == "model and logic"
    assert results_table.bench_view(root, build, "phase.ampm_residual_deg") == "core extracted"
    assert results_table.bench_view(root, build, "flow.route_violations") == "logic, routed"
    with pytest.raises(FileNotFoundError):
        results_table.bench_view(root, build, "nodeck.figure")


def timed_run(spec, bench, run, seconds, log="run.log"):
    folder = spec / bench / run
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("ngspice\n")
    (folder / log).write_text("done\n")
    os.utime(folder / "run.log.cmd", (1000.0, 1000.0))
    os.utime(folder / log, (1000.0 + seconds, 1000.0 + seconds))


def test_cpu_table_adds_runs_and_faults(tmp_path):
    build = tmp_path / "azodrainpa"
    timed_run(build / "spec", "det", "tt", 300)
    timed_run(build / "spec", "det", "ss_hot", 60, log="post.log")
    timed_run(build / "spec", "pa", "tt", 120)
    timed_run(build / "faults/net_feed_r/run/spec", "pa", "tt", 30)
    text = results_table.cpu_table([("azodrainpa", build)])
    assert "| azodrainpa | det | 2 | 6.0 |" in text
    assert "| azodrainpa | pa | 1 | 2.0 |" in text
    assert "| azodrainpa, fault net_feed_r | pa | 1 | 0.5 |" in text
    assert "| all benches | | | 8.5 |" in text


def test_cpu_table_fails_on_a_run_without_log_or_a_missing_build(tmp_path):
    build = tmp_path / "crossings"
    (build / "spec/pa/tt").mkdir(parents=True)
    (build / "spec/pa/tt/run.log.cmd").write_text("ngspice\n")
    with pytest.raises(FileNotFoundError):
        results_table.cpu_table([("crossings", build)])
    with pytest.raises(FileNotFoundError):
        results_table.cpu_table([("core", tmp_path / "none")])
