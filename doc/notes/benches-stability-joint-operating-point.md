# Stability bench: no operating point for four copies at ss_cold

At ss_cold the AC runs found no operating point from the settled nodesets. Newton iteration, gmin
stepping and source stepping all failed, and ngspice fell back to its transient operating point,
which lands with VOUT near 0 V, so the bench refused every loop gain there. Run one copy at a time
with the same nodesets, each of the four loads found its operating point directly (1.20, 1.20, 1.20
and 1.19 V, scratch copies of the bench's AC deck with one copy each, not kept).

Fix: the settling transient still runs all four copies, but each load gets an AC deck of its own with
only its copy, and the four injections (voltage and current at each probe) run one after another in
that deck by altering the sources' AC magnitudes. At ss_cold the bench now gives 74.5 deg at zero load
(run build/runs/stab_ss, extracted cells) in 8.3 minutes.

After the mirror of lovar_ea was enlarged, the zero-load copy alone failed in the same way at ss_cold
(gmin and source stepping failed, the transient operating point had VOUT at 14 uV and the comparator
in the large state). More iterations alone (itl1 of 1000) did not help, and gmin and source stepping
with 200 steps failed too. With a shunt of 1 TOhm from every node to ground as well (rshunt), Newton
converged directly from the nodesets, with VOUT at 1.201 V in the small state (scratch copies of the
AC deck, not kept). With both options the 20 mA copy then failed instead, and it converged only with
neither. The bench now tries the settings in turn (both options, none, a 10 GOhm shunt) and takes the
first operating point in regulation; it prints which one it used and stops if none regulates. At
ss_cold the three lighter loads converged with the first setting and 20 mA with the second (run
build/runs/v3_stab_ss, 72.4 deg at zero load). The shunt draws 1 pA per volt, far below any current
of the loop.
