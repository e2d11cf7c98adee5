# LOVAR

LOVAR is a capacitorless 1.2 V low-dropout regulator, a hard macro on IHP SG13G2 for a PMIC. It
supplies 0 to 20 mA from a 1.8 to 3.3 V input with only the load's 100 pF on VOUT, and it sets VOUT
from a 0.6 V reference through an rppd divider with a 5-bit production trim. The pass device is split:
a 320 um sg13_hv PMOS (MP1) carries light loads alone, and a 2560 um array of the same unit finger
(MP2) is released by a load-current comparator with hysteresis above about 1.4 mA and parked again
below about 0.8 mA. The boundary comes from the breakup criterion (doc/breakup.md): one full-size
pass device deviates most per mA of step below 1 mA.

The whole regulator is on transistors and runs at tt, ss_cold and ff_hot. lovar_ea and lovar_pass are
drawn in Magic and simulated from their extracted netlists; the other three cells are simulated from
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
 ──────────────────────►│ lovar_divider  │◄──────────────────────────────────────────────┘
                        │ rppd, 32 taps  │
                        └────────────────┘
```

| cell | contents |
|---|---|
| lovar_bias | EN level shifter that reads off without DVDD, constant-gm reference, bias good, lockout, soft start of VREF (tau 3.3 us), bias currents, threshold current from reference_soft across rppd |
| lovar_ea | folded cascode with an lv PMOS pair in its own well (0.5 uA tail), cb of 2 pF into the output cascode's source, boost into the master diode that scales the folded branches, release path that discharges VOUT while the pass gate sits at VIN, delayed release of the pass gate at enable |
| lovar_dynamic_bias | cascodes of the two sense drains to VOUT's level, referenced from a fixed bias current; MP1's share mirrored through a 16 kHz filter and a limiter into the EA's boost, both shares summed into the comparator's sense |
| lovar_pass | MP1, MP2 and their 1/200 sense fingers in one array of the unit finger, replica shifter with a 30 kOhm gate resistor and a 16 uA turn-off pull-up, current comparator with 3:2 hysteresis, park switch |
| lovar_divider | rppd string with 32 taps, 4 by 8 tap tree, five DVDD to VIN latches, cap_cmim feedforward |

Each cell is a hand-written SPICE subcircuit under xschem/source, from which xschem/schematic.tcl
types out the xschem schematic and symbol (committed, with the size reason of each device beside it);
the build netlists those schematics with xschem. spice/lovar.spice is the top level. layout/lovar_ea.tcl
and layout/lovar_pass.tcl draw the two drawn cells in Magic from the kit's device generators (pictures
in doc/lovar_ea.png and doc/lovar_pass.png, made by layout/snapshot.py with `make pictures`).

## Results

The figures come from one `signoff run signoff/lovar.toml` in the work tree (`make test`, build/signoff/lovar,
2026-12-24), with lovar_ea and lovar_pass simulated from their extracted netlists (capacitance only) and the
other cells from their schematics, at tt (2.5 V, 27 C), ss_cold (1.8 V, -40 C) and ff_hot (3.3 V, 105 C).
The run ended SIGNOFF FAIL before its pending list was brought up to date; every miss below is now listed in
signoff/pending. The stability figures at ss_cold are not valid: the bench's operating point landed with VOUT
near 0 V there, and the bench now refuses such a point.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| VOUT after enable, 1 mA | 1.1998 V | 1.1986 V | 1.2009 V | 1.182 to 1.218 V |
| start-up from EN, from VIN | 17.0, 22.3 us | 20.9, 27.9 us | 12.3, 16.3 us | at most 100 us |
| start-up peak, lowest VOUT | 1.205 V, -0.2 mV | 1.203 V, -0.1 mV | 1.203 V, -0.1 mV | 1.26 V, -0.1 V |
| quiescent current | 17.3 uA | | | at most 20 uA |
| largest step deviation | 147 mV | 126 mV | 165 mV | at most 200 mV |
| handover time to MP2 at a tenth of the load | 205 ns | 230 ns | 190 ns | at most 100 ns (missed) |
| peak VOUT after a release, recovery to 2% | 1.317 V, 3.0 us | 1.302 V, 2.9 us | 1.360 V, 7.6 us | 1.4 V, 2 us (recovery missed) |
| sensed over pass current at 1 and 20 mA (design ratio 1) | 1.12, 1.02 | 1.08, 0.97 | 1.15, 1.03 | 0.7 to 1.3 |
| phase margin, no load | 67.4 deg | no valid value | 83.6 deg | at least 45 deg |
| phase margin below switch-in, above switch-out, 20 mA | 25.5, 27.4, 23.8 deg | no valid value | 29.8, 32.0, 24.1 deg | at least 45 deg (missed) |
| ringing damping, no load and 20 mA | 0.60, 0.14 | 0.47, 0.26 | 0.63, 0.16 | at least 0.4 (20 mA missed) |
| switch-in and switch-out, ratio | 1.42 and 0.80 mA, 1.78 | 1.51 and 0.89 mA, 1.70 | 1.42 and 0.78 mA, 1.83 | ratio at least 1.3 |
| dropout at 20 mA | | 545 mV | | at most 300 mV (missed) |
| PSRR at 10 kHz, 0 and 20 mA | 59.2, 52.7 dB | 56.7, 27.3 dB | 40.2, 57.0 dB | at least 40 dB (20 mA missed at ss_cold) |
| VOUT after trim over supply, temperature and load | 1.137 to 1.209 V | 1.179 to 1.205 V | 1.135 to 1.220 V | 1.182 to 1.218 V (missed) |
| load regulation | 0.22 mV/mA | 0.20 mV/mA | 1.14 mV/mA | stretch 0.5 mV/mA |
| MP1's ceiling at VOUT 1.0 V, parked array's off current | 29.1 mA, 0.16 nA | 8.3 mA, 0.1 pA | 61 mA, 0.116 uA | 5 mA at ss_cold, 1 uA |
| lovar_ea DC gain (block's own row) | 49.3 dB | no value | 48.2 dB | at least 60 dB (missed) |

The drawn cells are DRC clean in the kit's KLayout deck, LVS matched by netgen, and clean in the project's
own LU.b and wide-metal checks (layout/rules). lovar_ea covers 9,286 um2 and lovar_pass 21,237 um2. The
corner crossings of the specification, section 12, are in doc/crossings.md.

## Running it

The project needs the IHP SG13G2 kit under PDK_ROOT, ngspice, xschem, Magic, KLayout, Tcl with tcllib,
gnuplot, Icarus Verilog, the stock OpenROAD flow under FLOW_HOME (with openroad and yosys) and the
sign-off command `signoff`. Only a sign-off run whose last line is SIGNOFF PASS is signed off.

```
make sim     # the whole regulator at tt: start-up and load-step figures, doc/startup.png, doc/loadstep.png
make test    # everything CI runs: netlists, layouts, rule checks, tests, signoff run on each configuration
```

`make logic` runs the trim register's Icarus benches and `make flow` the OpenROAD flow, each alone.
The tester procedure runs as `tclsh tester/lovar_trim.tcl estimate|choose DATALOG` on a tester's
datalog, and the trim bench (benches/trim.tcl) runs the same procedure on the simulated part.

`make breakup` reruns the breakup study and rewrites doc/breakup.md and doc/breakup.png. `make crossings`
runs the corner crossings outside CI and rewrites doc/crossings.md, and `make pictures` redraws the layout
PNGs. `make sim
CORNER=ss_cold` runs the same decks at another corner. .ci/run installs the Debian packages and calls
`make test`.

## Switch-in and switch-out

The breakup study (benches/study/breakup.sp) drives one 2720 um pass device, MP1 and MP2 as one, from
lovar_ea and steps the load from zero to 0.1 up to 20 mA with 1 us edges. Its criterion falls from
about 640 mV/mA at 0.1 mA to about 130 mV/mA at 1 mA and 28 mV/mA at 20 mA (doc/breakup.md), so the
large device serves badly below about 1 mA and well above it. MP1 is therefore sized for the loads
below the knee and for its own ceiling during the handover (DR1), and the thresholds are put where
the criterion has flattened: switch-in at 1.2 mA and switch-out at 0.8 mA as the design's aim, a ratio
of 1.5 that keeps a crossing from chattering. The comparator's threshold currents and MP1's sense
finger, which reads about 1.1 times its width ratio, put the measured thresholds at 1.40 and 0.83 mA
at tt (stability bench's search, schematic), within the 25% that the plan allows.
