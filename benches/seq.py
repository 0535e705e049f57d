#!/usr/bin/env python3
"""The sequencer's logic benches in Icarus, and their figures.

    python3 benches/seq.py            both benches
    python3 benches/seq.py reset      the reset test alone
    python3 benches/seq.py bench      the self-checking bench alone

bench: benches/seq_tb.sv, rtl/seq.sv and the real-number model (model/azodrainpa_model.sv;
its includes found with -I model, the modules it instantiates in model/MODULE.sv with
-y model), run from the project's root so that the model reads its own default parameters,
the typical corner's; prints every failed check and `failures = N`.
reset: benches/seq_reset_tb.sv and rtl/seq.sv; prints every unknown output and
`x_outputs = N`.

Each runs from the project's root (the folder above this script's), writes its build in
$SIGNOFF_DIR (else build/seq), and is read strictly: a compile or run error, a missing or
repeated figure, or a bench that did not reach its end ends the run with exit status 1
once the other figures are printed. So does any failed check of the reset test other
than an unknown output (an output high in reset, a sequence that does not reach code 7
after a release).
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

BENCHES = {
    "reset": {"top": "benches/seq_reset_tb.sv", "files": ["rtl/seq.sv"],
              "inc": [], "lib": [], "figure": "x_outputs", "end": "seq_reset_tb: end",
              "other": "reset_failures", "shown": ("x_output:", "reset:")},
    "bench": {"top": "benches/seq_tb.sv",
              "files": ["rtl/seq.sv", "model/azodrainpa_model.sv"],
              "inc": ["model"], "lib": ["model"], "figure": "failures", "end": "seq_tb: end",
              "other": None, "shown": ("FAIL", "det:")},
}


class BenchError(Exception):
    pass


def figure(text, name):
    """The one value printed as `name = N` (a whole number) in text."""
    found = re.findall(r"^%s = (.*)$" % re.escape(name), text, re.M)
    if len(found) != 1:
        raise BenchError("%d lines '%s = ...' in the output" % (len(found), name))
    if not re.fullmatch(r"\d+", found[0].strip()):
        raise BenchError("%s is %r, not a count" % (name, found[0]))
    return int(found[0])


def read_output(text, spec):
    """(figure, other failed checks) from a bench's output; raises BenchError."""
    if not re.search(r"^%s$" % re.escape(spec["end"]), text, re.M):
        raise BenchError("the bench did not reach its end")
    value = figure(text, spec["figure"])
    other = figure(text, spec["other"]) if spec["other"] else 0
    return value, other


def run(name, work):
    spec = BENCHES[name]
    for path in [spec["top"]] + spec["files"]:
        if not os.path.isfile(os.path.join(ROOT, path)):
            raise BenchError("missing: " + path)
    vvp = os.path.join(work, "seq_%s.vvp" % name)
    cmd = ["iverilog", "-g2012", "-Wall", "-o", vvp]
    cmd += ["-I" + os.path.join(ROOT, d) for d in spec["inc"]]
    for d in spec["lib"]:
        cmd += ["-y", os.path.join(ROOT, d), "-Y", ".sv"]
    cmd += [os.path.join(ROOT, p) for p in [spec["top"]] + spec["files"]]
    try:
        comp = subprocess.run(cmd, capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise BenchError("iverilog: %s" % e)
    if comp.returncode != 0:
        sys.stdout.write(comp.stdout + comp.stderr)
        raise BenchError("iverilog failed (exit %d)" % comp.returncode)
    try:
        sim = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True,
                             cwd=ROOT, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise BenchError("vvp: %s" % e)
    text = sim.stdout + sim.stderr
    with open(os.path.join(work, "seq_%s.log" % name), "w") as f:
        f.write(text)
    for line in text.splitlines():
        if line.startswith(spec["shown"]):
            print(line)
    if sim.returncode != 0:
        raise BenchError("vvp failed (exit %d)" % sim.returncode)
    value, other = read_output(text, spec)
    print("%s = %d" % (spec["figure"], value))
    if other:
        raise BenchError("%d failed checks besides unknown outputs" % other)
    return value


def main(argv):
    names = argv[1:] or ["reset", "bench"]
    for name in names:
        if name not in BENCHES:
            print("seq: unknown bench %r (reset, bench)" % name)
            return 1
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "seq")
    os.makedirs(work, exist_ok=True)
    status = 0
    for name in names:
        try:
            run(name, work)
        except BenchError as e:
            print("seq %s: %s" % (name, e))
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
