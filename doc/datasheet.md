# LOVAR datasheet

LOVAR is a capacitorless 1.2 V low-dropout regulator, a hard macro on IHP SG13G2. It supplies 0 to 20 mA
from a 1.8 to 3.3 V input and is stable with only the load's 100 pF on VOUT. VOUT is set from a 0.6 V
reference through an rppd divider with a 5-bit production trim of about +/-6%. The pass device is split
into a small PMOS (MP1, 320 um) for light loads and an array of the same unit finger (MP2, 2560 um),
which a load-current comparator with hysteresis switches in above about 1.9 mA and parks below about
1.2 mA.

The figures below come from one run of the project's CI on a clean clone of commit ec1b9b1 (`.ci/run`,
which runs `make sim` and `make test`, on 2026-12-26), at tt (VIN 2.5 V, 27 C), ss_cold (1.8 V, -40 C) and ff_hot
(3.3 V, 105 C), with lovar_ea and lovar_pass simulated from their extracted layouts (capacitance only)
and the other cells from their schematics. Rows marked missed do not meet the
LOVAR specification yet and are listed with their figures in signoff/pending.

## Pins

| pin | kind | range | description |
|---|---|---|---|
| VIN | supply | 1.8 to 3.3 V | input of the pass devices and of every VIN-domain block |
| VSS | ground | 0 V | substrate ground |
| VOUT | output | 1.2 V, 0 to 20 mA | regulated output, 100 pF of load on chip, no capacitor off chip |
| VREF | input | 0.6 V | reference, high impedance, driven through 10 kOhm |
| DVDD | supply | 1.08 to 1.32 V | always-on digital supply for the EN and TRIM levels |
| EN | input, DVDD level | | high enables the regulator; without DVDD it stays off |
| TRIM4 to TRIM0 | input, DVDD level | code 0 to 31 | trim code, 16 at the middle, higher codes raise VOUT |

## Operating conditions

| condition | range |
|---|---|
| VIN | 1.8 to 3.3 V |
| temperature | -40 to 105 C |
| load current | 0 to 20 mA |
| load capacitance | 100 pF on chip |
| VREF source impedance | 10 kOhm |

## Electrical characteristics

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

The trim register's own figures (no failed checks, no unknown output
after reset, 15.05 ns setup and 0.18 ns hold slack over the slow and fast corners, no routing
violation) are in doc/logic.md, and the model's parameters in doc/model.md.

## Operation

With EN low, both pass gates are held at VIN, every bias current stops, the soft-start capacitor is
discharged and VOUT decays through the divider. When EN rises with VIN and DVDD present, the reference
starts, the lockout and bias good assert, and VOUT rises behind the soft-started reference. A VIN ramp
with EN high waits for the lockout in the same way.

Below the switch-in load only MP1 conducts. Once the sensed load crosses switch-in, the comparator
releases the large gate, the level shifter brings MP2 to the edge of conduction, and MP2 takes the
current as the load grows. Below switch-out the large gate is parked at VIN again. The sense current is
summed over both devices at one scale, so the thresholds do not move at the change of state. The error
amplifier is a folded cascode whose compensation capacitor (2 pF) feeds the source of its output
cascode, and the dynamic bias scales the folded branches with MP1's sensed current.

The amplifier raises the small gate only with its idle branch current. When VOUT rises fast, as it does
when MP2 comes in during a fast load edge from a light load, a slew assist pulls the small gate towards
VIN, so MP1's current and with it MP2's drive fall back within nanoseconds. While
VOUT is steady the assist's dead band keeps its current off the small gate.

## Production trim

The tester procedure (tester/lovar_trim.tcl) trims each part at 27 C, VIN 2.5 V and 1 mA. It reads VOUT
at the middle code 16, then at code 8 or 24, whichever lies towards 1.200 V, and computes the code from
the slope between the two readings. It then reads the neighbours of that code until the code nearest
1.200 V has both neighbours read, and accepts the part when that code is within 4 mV. A slope outside 2
to 8 mV per code, or no code within 4 mV, rejects the part. The tester appends each reading to a datalog
(one line `code N vout V`), and the procedure takes its readings back from that file.

```
tclsh tester/lovar_trim.tcl estimate DATALOG   # the code from the first two readings
tclsh tester/lovar_trim.tcl choose DATALOG     # the final code, or the neighbour still to be read
```

The trim code is held by the trim register (doc/logic.md), which resets to code 16.

## Model

A real-number SystemVerilog model (model/lovar_model.sv) covers enable and soft start, the trim table, load
regulation, the two pass states and the step response. Its parameters come from block simulations at each
corner (doc/model.md).

## Typical curves

Start-up from EN and from a VIN ramp at tt (`make sim`, schematic):

![start-up](startup.png)

Load steps at tt (`make sim`, schematic):

![load steps](loadstep.png)

Load steps at tt on the model and on the transistors (model bench of 2026-12-26, extracted lovar_ea
and lovar_pass):

![model and transistors](model_step.png)

Breakup criterion of one full-size pass device, which sets the switch-in load (`make breakup`,
schematic):

![breakup criterion](breakup.png)

## Layout

lovar_ea and lovar_pass are drawn in Magic (layout/lovar_ea.tcl, layout/lovar_pass.tcl), DRC clean with
the kit's KLayout deck and LVS matched with netgen. The error amplifier's input pair is common-centroid
over two rows with dummies, and MP1, MP2 and the sense fingers form one array of the unit finger.

![lovar_ea](lovar_ea.png)

![lovar_pass](lovar_pass.png)
