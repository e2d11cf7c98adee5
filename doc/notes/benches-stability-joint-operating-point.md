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
