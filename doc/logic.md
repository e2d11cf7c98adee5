# Trim register

lovar_trim holds the 5-bit production trim of the regulator in the DVDD domain. It contains five flip-flops with an
asynchronous active-low reset, and its outputs drive TRIM4 to TRIM0 of the regulator directly. A higher code taps the
feedback divider lower and so raises VOUT, by 4.2 to 5.5 mV per code (4.8 mV at the middle code).

## Ports

| port | direction | width | description |
|---|---|---|---|
| clk | input | 1 | write clock, rising edge, DVDD level |
| rst_n | input | 1 | asynchronous reset, active low |
| trim_we | input | 1 | write enable, sampled on the rising edge of clk |
| trim_d | input | 5 | code to be written |
| trim | output | 5 | trim code, trim[4] to TRIM4 and trim[0] to TRIM0 |

## Operation

While rst_n is low, trim is held at code 16 (binary 10000), the middle of the trim range, whatever clk, trim_we and
trim_d do. The reset acts at once and does not wait for a clock edge. After rst_n is released, trim_d is loaded into
the register on every rising edge of clk at which trim_we is high, and the new code appears at trim one clock-to-output
delay after that edge. With trim_we low the register keeps its code.

The register is timed for a 20 ns clock. Its inputs are constrained to arrive 4 ns after a rising edge of clk and its
outputs to be valid 4 ns before the next one, with a 0.25 ns clock uncertainty and a 5% derate on every delay.

## Verification

Both benches run in Icarus at the RTL. The trim bench drives the register and the real-number model of the regulator
together, with the model's trim table extracted from the divider's schematic at tt (2.5 V, 27 C, 1 mA of load). It
checks the reset value and VOUT at code 16, that a write lands exactly on the rising edge and that a write with
trim_we low does not land, a reset between clock edges with a write attempted during it, and every code from 0 to 31
written and read back. For every code above 0 it requires VOUT to rise by 2.4 to 7.2 mV over the code below. The reset test
holds trim_we and trim_d unknown during reset and counts the output bits that are unknown during and after it.

| figure | value | source |
|---|---|---|
| failed checks of the trim bench | 0 | RTL and model |
| unknown outputs after reset | 0 | RTL |
| VOUT at code 0 | 1.1278 V | model, divider schematic at tt |
| VOUT at code 16 | 1.2000 V | model, divider schematic at tt |
| VOUT at code 31 | 1.2766 V | model, divider schematic at tt |

These figures come from `signoff sim signoff/lovar.toml logic --corner tt --samples 0 -j 1 --out build/runs/logic`.

## Implementation

The register is taken through the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2) from flow/config.mk and
flow/constraint.sdc. The flow repairs and reports two corners together, slow (1.08 V, 125 C) and fast (1.32 V, -40 C),
on a 60 by 60 um core in a 100 by 100 um die. The core is far larger than the cells need because the stock
power grid needs one at least 54 um wide. The five hold
delay cells in the netlist come from the clock uncertainty, which applies to hold as well.

| figure | slow | fast | worst |
|---|---|---|---|
| setup slack | 15.05 ns | 15.45 ns | 15.05 ns |
| hold slack | 0.79 ns | 0.18 ns | 0.18 ns |

| figure | value |
|---|---|
| standard cells | 33 (5 flip-flops, no fillers counted) |
| cell area | 540.7 um2 |
| core area | 3374.8 um2 |
| detailed-route violations | 0 |
| flow run time | 75 s on one thread |

The worst slacks and the violation count are read from the flow's own final timing report and route report. The slack
at each corner comes from OpenSTA on the final database with the flow's extracted parasitics, reported for each corner
on its own, and its worst must agree with the flow's reports within 10 ps. These figures come from `signoff sim signoff/lovar.toml flow --corner tt --samples 0 -j 1 --out build/runs/flow`.
The stock flow's `make lvs` fails as installed, so the routed GDS has no DRC or LVS check of its own here.

![lovar_trim layout](lovar_trim.png)
