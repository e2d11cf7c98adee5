# Benches: run time and the largest time step

make test took about 60 minutes on 8 cores, against an aim of 30. The ringing bench ran about 15 minutes
a corner and the accuracy bench about 7.5 minutes a run over thirteen runs. Most transients give only
a print step (`tran 50n 260u uic`), which ngspice also takes as the largest time step, so the solver
steps every 20 or 50 ns through long settled stretches. The load-step deck at tt wrote 16,965 points
where 3,636 carry the same figures.

## What stands

| bench | change | figures before and after | time, one run alone |
|---|---|---|---|
| loadstep | largest step 200 ns; figures read in Tcl (benches/lib/release.tcl and the model's deviation procedure) | identical to 0.1 mV and 1 ns at tt on the same netlist | 44 s at tt |
| ringing | damping read in Tcl (benches/lib/damping.tcl) from a wrdata table in place of a loop in ngspice's control language | 0.5992, 0.3606, 0.5992, 0.1597 at tt from both on the same trace | unchanged |
| psrr | ripple fitted in Tcl (benches/lib/ripple.tcl) together with a level, a slope and three harmonics | 59.68 and 54.98 dB before, 59.69 and 54.98 dB after at tt | unchanged |
| ringing | the threshold search in a deck of its own (benches/lib/handover.tcl), the four step copies together in a second deck | identical at tt, ss_cold and ff_hot (table below) | 970 s before, 418 s after at tt |
| accuracy | one start-up of 37 us per temperature, from whose last point the load regulation run and the sweep go on, and the sweep keeps 50 ns until its first reading and takes 200 ns after it | within 0.012 mV on every reading at tt (table below) | 378 s before, 282 s after at tt |
| trim readings | first reading a start-up of 70 us; every later code is written to the part powered in the start-up's last state (initial conditions) and runs 30 us, or is read from a start-up of its own where ngspice finds no first time point | code 24 of sample 1 read 1.23052 V from a start-up and 1.23042 V from the powered state | 36 s a reading from a start-up, 3.4 s from the powered state |

The figures are from the extracted cells at tt (runs build/runs/v_loadstep_tt, ring_tcl, psrr_tcl and
scratch copies of the CI run's decks).

## What was tried and undone

A largest step of 1 us or 200 ns in the other benches gave the same figures wherever the runs
finished: the ringing bench in 6.5 minutes instead of 15 with damping within 0.004, the accuracy
bench in 2.7 minutes with the same extremes, the stability bench with every margin unchanged at
ff_hot. But the runs did not all finish. With 1 us, 200 ns and 100 ns the accuracy bench's start-up
at -40 C stopped at 0.18 us with 'timestep too small' at the reference pin, where 50 ns had passed.
Gear integration passed there, and then stopped at ff_hot at 1.46 us (trouble at TRIM4) once the
lovar_ea and lovar_pass changes of this round were in. The stability bench's threshold search with
1 us stopped at tt at 253 us, and the handover bench with 200 ns and gear at tt at 81 us, both on the
changed cells. The dropout bench stopped at ss_cold with either integration. A bench that stops gives
no figure, so every one of these went back to its print step as its largest step. The load-step bench
keeps 200 ns, which finished on the old and the changed cells at the three corners.

With 1 us in the settling run, the ac run of the 20 mA copy at ss_cold ended ngspice with NaN at the
operating point under the first solver setting, where before it had given an operating point out of
regulation and the second setting had served. The stability bench now counts a failed ngspice run as
a setting that missed and goes on to the next one. It still stops when no setting gives VOUT within
0.1 V of 1.2 V.

The plain correlation that the PSRR deck used read 72.2 dB instead of 59.7 dB with a 1 us step. On
uneven steps its trapezoidal sum turns VOUT's level of 1.2 V into a false 10 kHz component as large
as the 50 uV of ripple. The fit of a level and a slope removes that, but a slope alone lends a
quarter of a second harmonic to the fundamental over one period, so the fit carries the first three
harmonics. tests/ripple.test holds the known answers.

From initial conditions at the start-up's last point, code 17 of sample 1 stopped at its first time
point, while codes 18 and 24 read within 0.1 mV of their start-ups. Nodesets in place of initial
conditions let ngspice look for an operating point at the new code, which failed at code 24 of the
same sample and at code 8 at ss_cold. A reading from the powered state that ngspice cannot run is
therefore taken again from a start-up of its own, and the bench prints which codes were.

The damping measurement counted the first point after an edge as an extreme when the trace sat at its
final level there, which reads a damping of zero for a clean ring. An extreme now counts only after
the trace has left the band once. The bench's figures did not change, because at 100 ns after each
edge every copy has already left the band.

## Ringing and accuracy benches

### Where the time went

Both benches were measured at tt on the extracted cells, each run with ngspice's `rusage all` after
every transient (runs build/runs/base_ringing_tt and base_accuracy_tt, from copies of the benches
that differ only in those lines). The cost of a time point grows with the number of regulators in
the deck, about 13 ms for one and 70 ms for five.

| bench | ngspice run | regulators solved | points accepted | points rejected | analysis time |
|---|---|---|---|---|---|
| ringing | threshold search, 270 us, largest step 50 ns | 5, of which 4 idle | 6570 | 563 | 513 s |
| ringing | step copies, 100 us, largest step 20 ns | 5, of which 1 idle | 6150 | 585 | 443 s |
| accuracy | trim, start-up reading at code 16, 70 us | 1 | 2163 | 378 | 29 s |
| accuracy | trim, codes 8, 15 and 17 from the powered state, 30 us each | 1 | 692, 743, 675 | 23, 51, 22 | 25 s together |
| accuracy | load regulation, 85 us | 1 | 2802 | 511 | 34 s |
| accuracy | sweep at -40, 27 and 105 C, 260 us each | 1 | 8131, 7882, 7673 | 1283, 1134, 1027 | 95, 98 and 84 s |

The threshold search and the step copies were one deck, so each transient also solved the other's
regulators. In the accuracy bench the load regulation run and each of the three sweeps began with
its own start-up, and a start-up of 37 us alone takes about 1400 points, because the truncation
error limits the step through the soft start. After the start-up, the sweeps take some 2000 points
more than their largest step alone would give, after the load and supply edges.

### Attempts

Tolerances: damping within 0.005, switch-in and switch-out within 0.001 mA, the states equal, the
trim code equal, the trimmed reading within 0.01 mV, the extremes of VOUT within 0.05 mV and the
load regulation within 0.002 mV/mA. Wall times are of `signoff sim` with `-j 1`, with at most one
other of these runs beside it, on a machine that other work shared at the same time. The numbers of
time points do not depend on that load, and the wall times do by some 10%.

| bench | change | figures at tt, extracted: before, after | wall time at tt: before, after | run | kept |
|---|---|---|---|---|---|
| ringing | one deck per step copy (100 us at 20 ns each), the threshold search in a deck of its own | zeta_noload 0.5992, 0.5992; zeta_handover_small 0.3712, 0.3683; zeta_handover_large 0.5992, 0.4121; zeta_full 0.1582, 0.1515; switch-in, switch-out and states unchanged | 970 s, 315 s | new1_ringing_tt | no |
| ringing | one deck per step copy, each settled to 79.5 us at 50 ns and stepped from that state with a largest step of 10 ns | 0.5992, 0.5992; 0.3712, 0.3518; 0.5992, 0.5992; 0.1582, 0.1672; the rest unchanged | 970 s, 246 s | new3_ringing_tt (new2_ringing_tt stopped on a slip in the attempt, a state read before its run began) | no |
| ringing | the threshold search in a deck of its own, the four step copies together in a second deck as before | every figure identical | 970 s, 418 s | new4_ringing_tt | yes |
| ringing | as the last, with the four copies settled together to 79.5 us at 50 ns and stepped from that state at 20 ns | zeta_handover_small 0.3712, 0.3725; zeta_full 0.1582, 0.1475; the rest identical (at ss_cold all within 0.0021, run new5_ringing_ss_cold) | 970 s, 307 s | new5_ringing_tt | no |
| accuracy | one start-up of 37 us per temperature shared by the load regulation run and the sweep, both going on from its last point with a largest step of 500 ns | vout_min_v 1.19692, 1.19704 V; first reading of the 27 C sweep 0.21 mV high; load regulation read over 81 to 84 us in place of 80 to 84 us by a slip in the attempt (0.2065 mV/mA) | 378 s, 270 s | new1_accuracy_tt | no |
| accuracy | the same with 50 ns after the start-up | every reading within 0.011 mV; 0.23695 mV/mA, 1.2081 and 1.19692 V | 378 s, 387 s | new2_accuracy_tt | no, as it saves only one start-up |
| accuracy | the same with 200 ns after the start-up | the first reading of each sweep moved by up to 0.14 mV (27 C), the others within 0.012 mV; vout_min_v 1.19690 V; the load regulation run stopped at 70 us with 'timestep too small' at load_control and was taken again at 50 ns | 378 s, 312 s | new3_accuracy_tt | no |
| accuracy | shared start-ups, load regulation at 50 ns, each sweep at 50 ns until its first reading ends (54.5 us) and at 200 ns from there | every reading within 0.012 mV; 16 and 1.20018 V, 0.23695 mV/mA, 1.20811 and 1.19692 V | 378 s, 282 s | new4_accuracy_tt | yes |

The damping figures depend on the time steps that ngspice takes in the first few hundred
nanoseconds after each edge, where VOUT carries a ripple of some 50 ns on its recovery. In the
shared deck the steps there are mostly 5 to 8 ns over the first 200 ns, set by whichever copy needs
the smallest. A copy alone takes 20 ns wherever its own truncation error allows, and the second
swing of the large-state copy then grows from about 70 to about 90 uV, past the band of about
82 uV that counts an extreme, so its damping reads 0.41 instead of 0.60. With 10 ns and 5 ns the
large-state copy reads 0.60 again, but the full-load copy reads 0.168, 0.167 and 0.166 at 20, 10
and 5 ns and the small-state copy 0.352 at 10 ns (scratch runs build/exp/e1 and new3_ringing_tt).
The figures of the shared deck are therefore not converged in the step to better than about 0.02,
and only the shared deck reproduces them. Even the four copies settled together at 50 ns and
stepped from that state at 20 ns moved the full-load damping at tt by 0.011.

The state carried over as initial conditions is exact. Started from a settled state at 37 us with
the same largest step, every reading of the accuracy sweep came within 0.011 mV of the run that
started at power-up. What moves the readings is the larger step. The soft start still decays at
the first reading of each sweep, some 15 us after the start-up, and that reading moved by up to
0.14 mV with 200 ns and 0.21 mV with 500 ns. Later readings stay within 0.012 mV of 50 ns at tt and
within 0.037 mV at ss_cold (a 20 mA reading at 3.3 V and 105 C). The load regulation run keeps
50 ns because its edge starts from a bench current of exactly zero, where 200 ns stopped ngspice
at tt.

A segment with a largest step above 50 ns that ngspice stops is taken again at 50 ns, and the
bench prints which. No segment was taken again in the runs below.

### Figures at the three corners

Every figure is from the extracted cells, before from build/runs/base_ringing_CORNER,
base_accuracy_CORNER and base_accuracy_tt_s3 (`--samples 3`), after from the runs named new4 in
the same way. The ringing figures are i_on_ma, i_off_ma, state_handover_small,
state_handover_large, zeta_noload, zeta_handover_small, zeta_handover_large and zeta_full. The
accuracy figures are trim_code, vout_trim_v, loadreg_mv_per_ma, vout_max_v and vout_min_v.

| bench | corner | figures before (baseline run) | figures after | wall time before, after |
|---|---|---|---|---|
| ringing | tt | 1.42403, 0.801522, 0, 1, 0.5992, 0.3712, 0.5992, 0.1582 | 1.42403, 0.801522, 0, 1, 0.5992, 0.3712, 0.5992, 0.1582 | 970 s, 418 s |
| ringing | ss_cold | 1.51206, 0.888873, 0, 1, 0.5283, 0.2799, 0.3300, 0.2361 | 1.51206, 0.888873, 0, 1, 0.5283, 0.2799, 0.3300, 0.2361 | 955 s, 404 s |
| ringing | ff_hot | 1.42352, 0.775662, 0, 1, 0.5992, 0.5992, 0.5992, 0.1587 | 1.42352, 0.775662, 0, 1, 0.5992, 0.5992, 0.5992, 0.1587 | 803 s, 387 s |
| accuracy | tt | 16, 1.200180, 0.2369, 1.2081, 1.19692 | 16, 1.200180, 0.23695, 1.20811, 1.19692 | 378 s, 282 s |
| accuracy | ss_cold | 16, 1.200040, 0.1443, 1.2053, 1.19797 | 16, 1.200040, 0.1443, 1.2053, 1.19797 | 379 s, 272 s |
| accuracy | ff_hot | 16, 1.200490, 1.01435, 1.21883, 1.19499 | 16, 1.200490, 1.0143, 1.21883, 1.19499 | 335 s, 319 s |
| accuracy | tt, sample 1 | 18, 1.200650, 0.01095, 1.21355, 1.19768 | 18, 1.200650, 0.01095, 1.21355, 1.19767 | |
| accuracy | tt, sample 2 | 16, 1.197900, 0.0271, 1.20845, 1.19418 | 16, 1.197900, 0.02605, 1.20845, 1.19418 | |
| accuracy | tt, sample 3 | 16, 1.200080, 0.1777, 1.21123, 1.19793 | 16, 1.200080, 0.1777, 1.21123, 1.19792 | |
| accuracy | tt, nominal of the sample runs | 16, 1.200180, 0.2369, 1.2081, 1.19692 | 16, 1.200180, 0.23695, 1.20811, 1.19692 | 1476 s, 1012 s for the four runs |

Every figure is within its tolerance. The largest moves are 0.01 mV on vout_min_v of samples 1
and 3 and 0.00105 mV/mA on the load regulation of sample 2, whose load regulation run goes on from
the shared start-up with the same step as before. The ringing figures are identical. In numbers of
time points, the ringing bench fell from 12,720 to 12,545 accepted points but from five regulators
in every run to one in the search and four in the steps, and the accuracy bench at ff_hot from
26,020 to 15,998 points outside the trim. The wall time of the accuracy bench at ff_hot fell less
than at the other corners because the machine was busier during that run (a start-up of 37 us took
30 s there against 17 s at tt).

## Not done

The CI time was not measured again with a whole `make test`. What ngspice stumbles on at the
reference and trim pins with larger steps was not probed. The trim readings from the powered state
still run 30 us at 50 ns. They serve the trim bench as well, whose figures were not run again here,
so they were left as they are. The model bench was not changed.
