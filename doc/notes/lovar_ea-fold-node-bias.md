# lovar_ea: fold nodes lifted by the cascode bias

The NMOS cascode gate vcn came from a weak diode (XMNB3, 0.5 um by 4 um) carrying one master unit,
21 times the current density of the cascodes. Its gate-source voltage grew with the boost much faster
than the cascodes' own, so the fold nodes rose with load: fold_b sat at 0.29 V with no load and 0.52 V
at 20 mA at tt, and at 0.40 and 0.70 V at ff_hot, where the input pair was left 0.11 V of
source-drain voltage at 20 mA (a scratch copy of benches/study/ea_nodes.sp, schematic). The accuracy
bench at ff_hot lost regulation at 20 mA (1.135 V, extracted run of the previous configuration).

Fix: XMNB3 is 1 um by 3 um, eight times the cascode density. fold_b now sits at 0.13 to 0.39 V from
0 to 20 mA over the three corners, with at least 0.42 V across the input pair
(`tclsh benches/study/run.tcl benches/study/ea_nodes.sp CORNER build/study/ea_nodes_CORNER`, schematic). The
accuracy bench at ff_hot then gave 1.1905 V as its lowest VOUT (run build/runs/acc_ff, extracted
cells, before the mirror change of lovar_ea-offset-spread.md).

The lower fold nodes cost no-load PSRR at ff_hot. With XMNB3 at 1 um by 3 um the psrr bench gave
38.9 dB at 10 kHz with no load (limit 40), where the weak diode had given 40.6 dB. Schematic psrr runs
at ff_hot with XMNB3 at W/L 0.125, 0.167, 0.2, 0.33 and 0.5 gave 40.6, 39.9, 39.7, 38.9 and 38.7 dB
(scratch copies of the psrr deck, not kept), so no size meets both the 20 mA regulation and the
no-load PSRR there. XMNB3 stays at 1 um by 3 um, because a regulator that loses regulation at 20 mA is
the worse failure, and psrr_no_load is pending with 38.95 dB at ff_hot (run build/runs/v3_psrr,
extracted cells).
