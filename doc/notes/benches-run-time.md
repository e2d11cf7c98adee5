# Benches: run time set by the output step

make test took about 60 minutes on 8 cores, against an aim of 30. The ringing bench ran about 15 minutes
a corner and the accuracy bench about 7.5 minutes a run over thirteen runs. Most transients were given
only a print step (`tran 50n 260u uic`), which ngspice also takes as the largest time step, so the
solver stepped every 20 or 50 ns through long settled stretches where its error control would have
taken microseconds. The loadstep deck at tt wrote 16,965 points where 3,636 carry the same figures.

## Changes

| bench | change | figures at tt, before and after (extracted cells) | time, one run alone |
|---|---|---|---|
| loadstep (figures read in Tcl, benches/lib/release.tcl and the model's deviation procedure), startup, model (transistor run) | largest step 200 ns | loadstep identical to 0.1 mV and 1 ns; start-up times within 0.1 us | loadstep 59 s, startup 89 s |
| handover | largest step 200 ns, gear integration | ratio 1.70062 and 1.7007 at ss_cold, ramp deviation 14.6 and 14.8 mV | 30 s |
| iq, stability search and settle, model extraction ramp | largest step 1 us | Iq 17.1006 and 17.1007 uA; every margin at ff_hot identical | stability 150 s at ff_hot |
| ringing | largest step 1 us (search) and 200 ns (steps); damping read in Tcl (benches/lib/damping.tcl) from a wrdata table | 0.5992, 0.3602, 0.5992, 0.1557 before; 0.5992, 0.3606, 0.5992, 0.1597 after | 15 min before, 6.5 min after |
| psrr | ripple fitted in Tcl (benches/lib/ripple.tcl) together with a level, a slope and three harmonics; largest step 500 ns | 59.68 and 54.98 dB before; 59.69 and 54.98 dB after | 43 s |
| trim readings | first reading a start-up of 70 us; every later code is written to the part powered in the start-up's last state (initial conditions) and runs 30 us, or is read from a start-up of its own where ngspice finds no first time point | code 24 of sample 1 read 1.23052 V from a start-up and 1.23042 V from the powered state | 36 s a reading before, 3.4 s after from the powered state |
| accuracy | largest step 200 ns, gear integration | vout_max 1.2081 V and vout_min 1.19655 V before, 1.2081 and 1.19654 V after | 2.7 min |

Runs: build/runs/acc_v3, ring_tcl, psrr_tcl2, v_stability_ff_hot, and scratch copies of the CI run's
decks for the loadstep, handover, startup and iq rows.

## Failures on the way

The plain correlation that the PSRR deck used read 72.2 dB instead of 59.7 dB once the largest step was
1 us. On uneven steps the trapezoidal sum turns VOUT's level of 1.2 V into a false 10 kHz component as
large as the 50 uV of ripple. The fit of a level and a slope removes that, but a slope alone lends a
quarter of a second harmonic to the fundamental over one period, so the fit carries the first three
harmonics. tests/ripple.test holds the known answers.

With a largest step of 1 us, and again with 200 ns and 100 ns, the accuracy bench's start-up at -40 C
stopped at 0.18 us with 'timestep too small' at the reference pin, where the old 50 ns had passed.
Gear integration with 200 ns passed. The handover bench stopped the same way at ss_cold at 105 us and
passed with gear. The accuracy, trim and handover benches read settled levels and slow ramps, so they
use gear, and the benches that measure ringing and overshoot keep trapezoidal integration. The dropout
bench stopped at ss_cold with either integration and a 200 ns step, so it keeps its 50 ns step; it
runs once.

From initial conditions at the start-up's last point, code 17 of sample 1 stopped at its first time
point ('timestep too small' at the reference pin), while codes 18 and 24 read within 0.1 mV of their
start-ups. Nodesets in place of initial conditions let ngspice look for an operating point at the new
code, which failed at code 24 of the same sample and at code 8 at ss_cold. A reading from the powered
state that ngspice cannot run is therefore taken again from a start-up of its own, and the bench
prints which codes were.

With the settled state from the 1 us settling run, the ac run of the 20 mA copy at ss_cold ended
ngspice with NaN at the operating point under the first solver setting, where before it had given an
operating point out of regulation and the second setting had served. The stability bench now counts a
failed ngspice run as a setting that missed and goes on to the next one. It still stops when no
setting gives VOUT within 0.1 V of 1.2 V.

The damping measurement counted the first point after an edge as an extreme when the trace sat at its
final level there, which reads a damping of zero for a clean ring. An extreme now counts only after
the trace has left the band once. The bench's figures did not change, because at 100 ns after each
edge every copy has already left the band.
