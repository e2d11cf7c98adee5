# Benches: load-step run stopped by the time step

`make sim` runs the load-step bench on the schematics at tt. With the slew assist added, its sequence
run stopped at 215.3 us, on the 1 to 0 mA edge, with a time step too small at the node VREF, and the
bench gave no figures. The assist was idle there (its kick node 1.5 mV above its resting level), and
5 fF more or less on one of its nodes made the same deck run through or stop, so the stop comes from
the trapezoidal rule's step control, which moves with any change of the netlist. The extracted cells
at the three corners ran through.

Gear integration ran the same deck through. On the extracted cells at tt the two methods gave every
edge's deviation within 0.3 mV (61.2, 57.8, 60.1, 63.5, 50.8, 57.4, 157.6 and 130.2 mV with the
trapezoidal rule, 61.2, 57.8, 60.0, 63.4, 50.9, 57.4, 157.9 and 130.4 mV with gear). Each run of the
load-step bench, and the model bench's run on transistors, that stops with a time step too small is
therefore run again with gear (ngspice::run_or_gear), and the bench prints gear_NAME = 1 for it. The
trapezoidal log is kept as NAME_trapezoidal.log in the run folder.
