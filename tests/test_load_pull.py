"""tools/load_pull.py: the load table from run folders, and the runs or figures it must refuse."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import load_pull  # noqa: E402


def make_sweep(out, corner="tt", vswr=2.0, phases=load_pull.PHASES, drop=None):
    (out / "netlists").mkdir(parents=True, exist_ok=True)
    (out / "netlists" / "core.spice").write_text("* The cells of bench load\n* core, extracted by the project\n")
    for phase in phases:
        folder = out / "spec" / "load" / f"{corner}_phase_{float(phase)}_vswr_{vswr}"
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text(f"* run\n.param vdd=1.8\n.param phase={float(phase)}\n.param vswr={vswr}\n")
        (folder / "run.log").write_text(f"vds_pk = 3 at= 1e-8\nvds_peak_v = {3 + phase / 100}\nvgd_peak_v = 2.9\n")
        post = {"pout_dbm": 12 - phase / 1000, "de_pct": 40, "ptot_mw": 110, "vdrain_v": 1.3}
        post.pop(drop, None)
        (folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in post.items()))
    return out


def test_table_holds_every_phase_and_figure(tmp_path):
    sweeps, views, dates = load_pull.collect([make_sweep(tmp_path / "a")])
    text = load_pull.table(sweeps, views, dates, "abc1234")
    assert "| tt | 2:1 | Pout | dBm | 12.00 | 11.96 |" in text
    assert "| tt | 2:1 | switch drain-source peak | V | 3.00 | 3.45 |" in text
    assert "tt, 2:1 (extracted core," in text and "commit abc1234" in text


def test_section_is_replaced_between_markers(tmp_path):
    doc = tmp_path / "d.md"
    doc.write_text(f"head\n{load_pull.BEGIN}\nold\n{load_pull.END}\ntail\n")
    load_pull.write_section(doc, "new\n")
    assert doc.read_text() == f"head\n{load_pull.BEGIN}\n\nnew\n\n{load_pull.END}\ntail\n"
    doc.write_text("no markers\n")
    with pytest.raises(load_pull.TableError):
        load_pull.write_section(doc, "new\n")


def test_missing_figure_fails(tmp_path):
    with pytest.raises(load_pull.TableError):
        load_pull.collect([make_sweep(tmp_path / "a", drop="pout_dbm")])


def test_missing_phase_fails(tmp_path):
    with pytest.raises(load_pull.TableError):
        load_pull.collect([make_sweep(tmp_path / "a", phases=load_pull.PHASES[:-1])])


def test_garbled_figure_fails(tmp_path):
    out = make_sweep(tmp_path / "a")
    log = next((out / "spec" / "load").glob("*")) / "post.log"
    log.write_text(log.read_text().replace("de_pct = 40", "de_pct = 4o"))
    with pytest.raises(load_pull.TableError):
        load_pull.collect([out])


def test_no_runs_fails(tmp_path):
    assert load_pull.main([str(tmp_path)]) == 1
