# LOVAR

LOVAR is a capacitorless 1.2 V low-dropout regulator, a hard macro on IHP SG13G2 for a PMIC. It
supplies 0 to 20 mA from a 1.8 to 3.3 V input with only the load's 100 pF on VOUT, and it sets VOUT
from a 0.6 V reference through an rppd divider with a 5-bit production trim. The pass device is split:
a 320 um sg13_hv PMOS (MP1) carries light loads alone, and a 2560 um array of the same unit finger
(MP2) is released by a load-current comparator with hysteresis above about 1.9 mA and parked again
below about 1.2 mA. The boundary comes from the breakup criterion (doc/breakup.md): one full-size
pass device deviates most per mA of step below 1 mA.

The whole regulator is on transistors and runs at tt, ss_cold and ff_hot. lovar_ea and lovar_pass are
drawn in Magic and simulated from their extracted netlists; the other four cells are simulated from
their schematics. The production trim is set by a tester procedure in Tcl (tester/lovar_trim.tcl) and
held by a trim register in SystemVerilog (rtl/lovar_trim.sv), which goes through the kit's stock
OpenROAD flow. A real-number model (model/lovar_model.sv) takes its parameters from block simulations
at each corner. The datasheet is doc/datasheet.md. Several rows still miss, and signoff/pending lists
every one of them with its figure.

## Block diagram

```
 DVDD, EN    VREF                                    VIN
    │         │                                       │
 ┌──▼─────────▼──┐ reference_soft  ┌────────────┐ gate_small ┌───────────────────────┐
 │  lovar_bias   ├────────────────►│  lovar_ea  ├───────────►│      lovar_pass       │
 │ EN shifter    │ bias_ea         │ folded     │            │ MP1, MP2 array,       ├──┬──► VOUT
 │ constant-gm   ├────────────────►│ cascode,   │            │ shifter, comparator,  │  │
 │ lockout, soft │                 │ cb to VOUT │            │ park switch           │  │
 │ start, thresh.├─ bias_shift, bias_compare, threshold ────►│                       │  │
 └───────────────┘                 └──▲────▲────┘            └──┬─────────────▲──────┘  │
                                      │    │ boost      sense drains ▼             │ sense   │
                                      │    │                                   │         │
                                      │    │           ┌───────────────────────┴──┐      │
                                      │    └───────────┤   lovar_dynamic_bias     │      │
                                      │ feedback       │ sense cascodes, mirrors  │      │
 DVDD, TRIM[4:0]        ┌─────────────┴──┐             └──────────────────────────┘      │
 ──────────────────────►│ lovar_divider  │◄──────────────────────────────────────────────┤
                        │ rppd, 32 taps  │             ┌──────────────────────────┐      │
                        └────────────────┘  gate_small │    lovar_slew_assist     │◄─────┘
                                          ◄────────────┤ kick from VOUT, dead band│
                                             boost ───►│ from the EA's master     │
                                                       └──────────────────────────┘
```

| cell | contents |
|---|---|
| lovar_bias | EN level shifter that reads off without DVDD, constant-gm reference, bias good, lockout, soft start of VREF (tau 3.3 us), bias currents, threshold current from reference_soft across rppd |
| lovar_ea | folded cascode with an lv PMOS pair in its own well (0.5 uA tail), cb of 2 pF into the output cascode's source, boost into the master diode that scales the folded branches, release path that discharges VOUT while the pass gate sits at VIN, delayed release of the pass gate at enable |
| lovar_dynamic_bias | cascodes of the two sense drains to VOUT's level, referenced from a fixed bias current; MP1's share mirrored through a 16 kHz filter and a limiter into the EA's boost, both shares summed into the comparator's sense |
| lovar_pass | MP1, MP2 and their 1/200 sense fingers in one array of the unit finger, replica shifter with a 60 kOhm gate resistor and a 16 uA turn-off pull-up, current comparator with 3:2 hysteresis, park switch |
| lovar_divider | rppd string with 32 taps, 4 by 8 tap tree, five DVDD to VIN latches, cap_cmim feedforward |
| lovar_slew_assist | 0.25 pF from VOUT into a kick node biased by a diode, whose copy pulls gate_small towards VIN through a PMOS mirror once it carries four times its idle current, so MP1 and MP2's drive fall back when VOUT rises fast; no current reaches gate_small while VOUT is steady |

Each cell is a hand-written SPICE subcircuit under xschem/source, from which xschem/schematic.tcl
types out the xschem schematic and symbol (committed, with the size reason of each device beside it);
the build netlists those schematics with xschem. spice/lovar.spice is the top level. layout/lovar_ea.tcl
and layout/lovar_pass.tcl draw the two drawn cells in Magic from the kit's device generators (pictures
in doc/lovar_ea.png and doc/lovar_pass.png, made by layout/snapshot.py with `make pictures`).

## Results

The figures come from one run of the CI on a clean clone of commit ec1b9b1 (`.ci/run`, which runs
`make sim` and `make test`, on 2026-12-26, 57 minutes on 8 cores), at tt (2.5 V, 27 C), ss_cold (1.8 V, -40 C) and
ff_hot (3.3 V, 105 C), with lovar_ea and lovar_pass simulated from their extracted netlists
(capacitance only) and the other cells from their schematics. The sign-off of signoff/lovar.toml
ended SIGNOFF OPEN, every miss on the pending list, with the three planted faults caught;
signoff/lovar_ea.toml ended OPEN on its DC gain and signoff/lovar_pass.toml PASS. Rows
marked missed are listed in signoff/pending with their figures.

| parameter | condition | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|---|
| VOUT after enable | 1 mA, middle code | 1.2001 V | 1.1993 V | 1.2009 V | 1.182 to 1.218 V |
| VOUT after trim | 27 C, 2.5 V, 1 mA, 30 mismatch samples at tt | 1.1977 to 1.2021 V | | | 1.196 to 1.204 V |
| VOUT before trim | middle code, same 30 samples | 1.1720 to 1.2310 V | | | reported |
| VOUT after trim, over supply, temperature and load | 1.8 to 3.3 V, -40 to 105 C, 0 to 20 mA | 1.1968 to 1.2081 V | 1.1979 to 1.2053 V | 1.1949 V to above 1.218 V at no load (missed); the no-load reading was taken with the load sink leaking at 105 C | 1.182 to 1.218 V |
| the same over mismatch | 10 samples at tt | 1.1863 to 1.2135 V | | | 1.182 to 1.218 V |
| load regulation | 0 to 20 mA at the corner's supply | 0.23 mV/mA | 0.14 mV/mA | above 0.5 mV/mA (missed); read with the load sink leaking at 105 C | 0.5 mV/mA (stretch) |
| quiescent current | no load | 17.6 uA | | | at most 20 uA |
| start-up time | from EN, from a VIN ramp (VIN ramped from 0 in 10 us) | 17.0, 22.3 us | 20.9, 28.0 us | 12.5, 16.4 us | at most 100 us |
| start-up peak and lowest VOUT | both start-ups | 1.2045 V, -0.3 mV | 1.2028 V, -0.2 mV | 1.2025 V, -0.4 mV | 1.26 V, -0.1 V |
| largest step deviation | 0-1-0, 1-20-1, 0-20-0 mA in sequence on a compliant sink, and 0-20, 1-20 mA of an ideal current sink from loads held since start-up, 1 us edges | 158 mV | 136 mV | 171 mV | at most 200 mV (stretch 120) |
| the same at VIN 3.3 V | 0 to 20 mA of an ideal current sink from no load held since start-up, the corner's transistors and temperature | 138 mV | 121 mV | 171 mV (the corner's own supply) | at most 200 mV |
| VOUT peak after a release, recovery to 2% | 20 to 0 mA | 1.326 V, 2.8 us | 1.310 V, 2.9 us | 1.362 V, above 2 us (missed); read with the load sink leaking at 105 C | 1.4 V, 2 us (recovery missed) |
| switch-in and switch-out load | slow ramp, metered | 1.88, 1.16 mA | 1.96, 1.24 mA | 1.89, 1.14 mA | 0.9 to 1.5, 0.6 to 1.0 mA (missed); ratio at least 1.3 |
| hysteresis ratio over mismatch | 10 samples at tt | 1.54 to 1.69 | | | at least 1.3 |
| handover time | to MP2 carrying a tenth of the load | 243 ns | 277 ns | 218 ns | at most 100 ns (missed) |
| phase margin, no load | | 64.0 deg | 71.7 deg | 81.5 deg | at least 45 deg |
| phase margin below switch-in, above switch-out, at 20 mA | | 26.8, 28.4, 34.7 deg | 24.9, 26.2, 43.3 deg | 30.7, 32.7, 34.9 deg | at least 45 deg (missed) |
| unity-gain frequency of the outer loop, no load | | 276 kHz | 236 kHz | 258 kHz | |
| ringing damping, no load and 20 mA | 5% load steps, 100 ns edges | 0.60, 0.41 | 0.52, 0.51 | 0.60, 0.39 | at least 0.4 (20 mA at ff_hot missed) |
| PSRR at 10 kHz | no load, 20 mA | 58.4, 54.3 dB | 56.4, 44.4 dB | 38.9 (missed), 56.3 dB | at least 40 dB |
| dropout | 20 mA, VOUT 1% low | | 236 mV | | at most 300 mV |
| MP1 alone at VOUT 1.0 V | gate at the amplifier's floor | 29.1 mA | 8.3 mA | 61.2 mA | at least 5 mA |
| parked MP2 array off current | | 0.16 nA | 0.1 pA | 0.12 uA | at most 1 uA |
| bias current of the amplifier | smallest after either start-up | 1.01 uA | 0.72 uA | 1.42 uA | at least 0.25 uA |
| error amplifier DC gain | lovar_ea alone, its own configuration | 52.3 dB | 53.1 dB | 49.9 dB | at least 60 dB (missed) |
| step deviation, model and transistors | the sequence of load steps above, compliant sink | 139.4, 157.7 mV (11.6%) | 135.1, 136.1 mV (0.8%) | 171.6, 165.8 mV (3.5%) | within 25% |

PSRR is given at the three corners only. At VIN 1.8 V and 105 C with 20 mA, PSRR is below 40 dB,
with slow and with fast transistors, because both pass devices sit close to dropout there.

The drawn cells are DRC clean in the kit's KLayout deck, LVS matched by netgen, and clean in the project's
own LU.b and wide-metal checks (layout/rules). lovar_ea covers 21,048 um2 and lovar_pass 21,406 um2. The
corner crossings of the specification, section 12, are in doc/crossings.md, and the datasheet is
doc/datasheet.md.

## Running it

The project needs the IHP SG13G2 kit under PDK_ROOT, ngspice, xschem, Magic, KLayout, Tcl with tcllib,
gnuplot, Icarus Verilog, the stock OpenROAD flow under FLOW_HOME (with openroad and yosys) and the
sign-off command `signoff`. Only a sign-off run whose last line is SIGNOFF PASS is signed off.

```
make sim     # the whole regulator at tt: start-up and load-step figures, doc/startup.png, doc/loadstep.png
make test    # everything CI runs: netlists, layouts, rule checks, tests, signoff run on each configuration
```

The command benches read their figures in Tcl (benches/lib), and `make test` runs known-answer tests of
those measurements before any sign-off: loop gain and margins (tests/margin.test), damping
(tests/damping.test), ripple (tests/ripple.test), release peak, recovery and crossings
(tests/loadstep.test), the state carried from a start-up into a later run (tests/settled.test), the
model's step deviation (tests/model.test), the tester procedure (tests/tester.test) and the project's
own rule checks (tests/rules.test), 125 cases in all. Its last line gives the CPU time of all its
processes.

`make logic` runs the trim register's Icarus benches and `make flow` the OpenROAD flow, each alone.
The tester procedure runs as `tclsh tester/lovar_trim.tcl estimate|choose DATALOG` on a tester's
datalog, and the trim bench (benches/trim.tcl) runs the same procedure on the simulated part.

`make breakup` reruns the breakup study and rewrites doc/breakup.md and doc/breakup.png. `make crossings`
runs the corner crossings outside CI and rewrites doc/crossings.md, and `make pictures` redraws the layout
PNGs. `make sim
CORNER=ss_cold` runs the same decks at another corner; it prints the load-step rows of that corner, and
a missed row does not stop its plots. .ci/run installs the Debian packages and calls `make sim` and
`make test`.

## Switch-in and switch-out

The breakup study (benches/study/breakup.sp) drives one 2720 um pass device, MP1 and MP2 as one, from
lovar_ea and steps the load from zero to 0.1 up to 20 mA with 1 us edges. Its criterion falls from
about 640 mV/mA at 0.1 mA to about 130 mV/mA at 1 mA and 28 mV/mA at 20 mA (doc/breakup.md), so the
large device serves badly below about 1 mA and well above it. MP1 is therefore sized for the loads
below the knee and for its own ceiling during the handover (DR1), and the thresholds are put where
the criterion has flattened: switch-in at 1.2 mA and switch-out at 0.8 mA as the design's aim, a ratio
of 1.5 that keeps a crossing from chattering. The handover bench meters the load, because the
benches' load sink delivers about 14 times its bench current at 1 mA and 10.4 times at 20 mA, not 10
(doc/notes/benches-load-sink-ratio.md). At 105 C and zero bench current the sink
still draws a few uA, so the no-load figures at ff_hot are taken at that load. Read that way, the comparator's threshold units of 0.4 uA and
MP1's sense finger, which reads about 1.1 times its width ratio, put the thresholds at 1.88 and
1.16 mA at tt (handover bench, extracted), above the 25% that the plan allows. Units of 0.27 uA met
that budget at every corner but let the comparator glitch at switch-out at ss_cold, and were undone,
so both threshold rows are pending.
