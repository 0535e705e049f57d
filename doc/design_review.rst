Design review, second round: cases read from the plan
=======================================================

Three cases were raised by reading the plan and the specification, with nothing simulated.
Each was checked here by the shortest run that shows it; this page says, in the project's
own words, what each case was, what the run showed and what the design or its benches do
about it now. Figures name the run that made them; all are schematic (transistor-level,
no layout drawn yet).

1. Modulator stability with the carrier off
-------------------------------------------

With RFIN static low the PA draws nothing and only the minimum load stays on the drain
supply, so the modulator's output pole falls by more than twenty times against its value
with the PA's load. The plan judged stability only with the PA's load.

What was done: the mod bench takes a parameter ``carrier``; with ``carrier = 0`` its load
is the bypass, the minimum load and the feed inductor alone. A project row,
``mod_phase_margin_no_carrier``, holds the phase margin at 50 degrees or more at drain 0.26
and 1.3 V at every corner, and a second one, ``startup_ripple``, bounds the drain's
peak-to-peak ripple over the last microsecond of the start-up run (no carrier) at 5 mV.
The case held: the first cut of the modulator met 50 degrees only narrowly (49.6 degrees at
ss_hot, 0.26 V, block run). The minimum load became a 1.45 mA current sink, which keeps the
pass device's transconductance up with no carrier (it is switched off while the PA draws
current, to save supply power), and the nulling resistor was moved. In the CI run recorded
in the README the no-carrier margin is 50.3 degrees at worst (ss_cold, 1.3 V) and the
start-up ripple is far under 5 mV at every corner. Status: fixed, held as rows; the margin
is thin.

2. The phase table's definition and sign
----------------------------------------

The real-number model's only agreement figure is Pout at 1.3 V drain; a model with a fixed
shunt capacitance and an ideal gate would give a nearly flat phase table, and the table can
be read as the PA's phase or as the correction to add. Either slip leaves the polar
transmitter with the wrong AM-PM correction while every locked row passes.

What was done: the model is not built yet. Its description, kept on signoff/pending with
the model, fixes the definition: the table is the phase of RFOUT's fundamental less RFIN's,
relative to its value at 1.3 V drain, in degrees; the correction that the phase path adds
is its negative. The amam bench already prints each level's phase by that definition
(``ph0_deg`` .. ``ph8_deg``, benches/measure.py), so the model's table can be compared with
the transistors at every envelope step and corner; that comparison is to be a project row
of the model's bench. Status: not built yet, listed.

3. Detector readings taken before the chain settles
---------------------------------------------------

The plan held each detector-bench code for 40 ns, while the modulator may take 40 ns to
settle and the detector another 30 ns; a reading that lags can hide a compressed last
step, and a tester stepping at 80 ns would see less.

What was done: the det bench holds the idle window and each code for 80 ns, the
specification's tester step. benches/measure.py prints, beside ``min_step_mv``,
``settle_mv``: the largest change of DET over the last 10 ns of any window. The project
row ``det_settled`` holds it at 1 mV or less at every corner, so an unsettled reading fails
the run's row rather than passing unseen; a second project row, ``det_step_corners``, holds
the least rise at every corner (the locked row with its mismatch samples is judged at tt).
The case held in part: the first detector settled in 35 to 58 ns (block run) and was made
faster (docs/failures.md); in the CI run the readings settle within 0.93 mV at worst
(ss_cold). Status: fixed.
