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

## Not done

The CI time stays near its old value and is listed in signoff/pending. What ngspice stumbles on at
the reference and trim pins with larger steps was not probed.
