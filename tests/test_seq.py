"""Tests of the sequencer's logic benches (benches/seq.py, seq_reset_tb.sv, seq_tb.sv).

The reset test must pass on rtl/seq.sv and count unknowns on a copy with a flop that has no
reset; the figures must be read strictly from the benches' output.
"""
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import seq  # noqa: E402

# A flop with no reset: done is no longer cleared when rstn asserts, so it stays unknown
# from power-up until the first step writes it.
DONE_WITHOUT_RESET = """\
--- a/rtl/seq.sv
+++ b/rtl/seq.sv
@@ -28,7 +28,6 @@
         if (!rstn) begin
             code <= 3'd0;
             run  <= 1'b0;
-            done <= 1'b0;
         end else if (rst_ok) begin
             if (!run) begin
                 run <= 1'b1;             // first step: code 0
"""


def copy_project(tmp_path):
    """The files the reset test reads, in a folder of their own."""
    for sub in ("rtl", "benches"):
        shutil.copytree(ROOT / sub, tmp_path / sub)
    return tmp_path


def run_reset(root):
    proc = subprocess.run([sys.executable, str(root / "benches" / "seq.py"), "reset"],
                          capture_output=True, text=True, cwd=root, timeout=300,
                          env={"PATH": __import__("os").environ["PATH"]})
    return proc.returncode, proc.stdout + proc.stderr


@pytest.fixture(scope="module")
def iverilog():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is missing")


def test_reset_clean(tmp_path, iverilog):
    rc, out = run_reset(copy_project(tmp_path))
    assert rc == 0, out
    assert seq.figure(out, "x_outputs") == 0


def test_reset_counts_a_flop_without_reset(tmp_path, iverilog):
    root = copy_project(tmp_path)
    subprocess.run(["patch", "-p1"], input=DONE_WITHOUT_RESET, text=True, cwd=root,
                   check=True, capture_output=True)
    assert "done <= 1'b0;" not in (root / "rtl" / "seq.sv").read_text()
    rc, out = run_reset(root)
    assert seq.figure(out, "x_outputs") > 0
    assert "x_output: done is x" in out
    # done also stays high through a reset asserted while code 7 is held: that fails too.
    assert "reset: an output high" in out
    assert rc != 0


def test_reset_broken_rtl_fails(tmp_path, iverilog):
    root = copy_project(tmp_path)
    (root / "rtl" / "seq.sv").write_text("module seq (input logic tclk\n")
    rc, out = run_reset(root)
    assert rc != 0
    assert "x_outputs =" not in out


def test_bench_without_model_fails(tmp_path, iverilog):
    root = copy_project(tmp_path)
    proc = subprocess.run([sys.executable, str(root / "benches" / "seq.py"), "bench"],
                          capture_output=True, text=True, cwd=root, timeout=300)
    assert proc.returncode != 0
    assert "failures =" not in proc.stdout


# ---------------------------------------------------------------- reading the output

RESET = seq.BENCHES["reset"]
BENCH = seq.BENCHES["bench"]


def test_read_known_answers():
    assert seq.read_output("x_output: run is x\nx_outputs = 3\nreset_failures = 0\n"
                           "seq_reset_tb: end\n", RESET) == (3, 0)
    assert seq.read_output("reset_failures = 2\nx_outputs = 0\nseq_reset_tb: end\n",
                           RESET) == (0, 2)
    assert seq.read_output("FAIL at 1 ns: x\nfailures = 12\nseq_tb: end\n", BENCH) == (12, 0)


@pytest.mark.parametrize("text", [
    "failures = 0\n",                                    # no end marker
    "seq_tb: end\n",                                     # no figure
    "failures = 0\nfailures = 1\nseq_tb: end\n",         # two figures
    "failures = x\nseq_tb: end\n",                       # not a number
    "failures = -1\nseq_tb: end\n",                      # not a count
    "failures = 1.5\nseq_tb: end\n",
    "",
])
def test_read_garbled_fails(text):
    with pytest.raises(seq.BenchError):
        seq.read_output(text, BENCH)


def test_read_reset_needs_its_other_count():
    with pytest.raises(seq.BenchError):
        seq.read_output("x_outputs = 0\nseq_reset_tb: end\n", RESET)
