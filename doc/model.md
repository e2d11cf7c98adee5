# Real-number model

lovar_model (model/lovar_model.sv) is a real-number SystemVerilog model of the regulator for Icarus
(`iverilog -g2012`). It covers enable and soft start, the trim table, load regulation through the
error amplifier's finite gain, the two pass states with their switch-in and switch-out loads, dropout,
and the load-step response of the loop. Every parameter comes from simulations of the blocks at the
corner in question, made by model/extract.tcl. None is fitted to the transistors' step response.

## Ports

| port | direction | type | unit | notes |
|---|---|---|---|---|
| en | input | logic | | high enables, as EN |
| trim | input | logic [4:0] | | trim code, 16 at the middle, higher codes raise VOUT |
| vin | input | real | V | supply |
| iload | input | real | A | load current, 0 to 20 mA |
| vout | output | real | V | regulated output |

The parameter file is named by the plusarg `+params=FILE`. It holds one `name value` pair a line, and
lines starting with `#` are comments. The model stops with `$fatal` when the file is missing, when a
line is not a name and a number, when a name repeats, and when a parameter that it needs is absent.

## Equations

The soft-started reference follows enable after a delay:

    v_soft = V_ref (1 - exp(-(t - t_en - t_d) / tau_ss))

The input pair gives the error current, limited by the tail:

    i_e = clip(g_m (beta(code) v_out - V_bal(I_b) - (v_soft - V_ref)), -I_sd, I_su)

beta(code) is the divider ratio at the trim code. V_bal is the feedback voltage at which the
amplifier's output current is zero with the pass gate at the level of each load, so its change with
load is the load regulation. The amplifier's figures are read at the boosted load I_b, which follows
the pass current with the time constant of the boost filter:

    tau_b dI_b/dt = I_1 + I_2 - I_b

Half of i_e reaches each side of the folded cascode. The output cascode carries cb's current from the
fold node, whose excursion u (positive downwards) sets its current exponentially:

    i_c = I_q exp(u / V_s)
    i_f = i_c - I_q + i_e / 2
    du/dt = -(dv_out/dt + i_f / C_b)

The PMOS mirror sources I_q + i_e / 2 into the gate of MP1, and the cascode sinks i_c:

    C_g dv_g/dt = max(0, I_q + i_e / 2) - i_c

MP1 and MP2 follow their extracted transfer curves I_1(v_sg) and I_2(v_sg) at VOUT 1.2 V,
exponential between points, and both are scaled down towards 0.1 V of drain-source voltage by the share
measured there (dropout). In the large state, gate_large follows the level shifter's DC transfer S with
the large path's time constant. In the small state it is parked at VIN:

    tau_L dv_gl/dt = (v_in - S(v_in - v_g)) - v_gl + tau_L k_L dv_out/dt     (large)
    tau_P dv_gl/dt = v_in - v_gl + tau_P k_L dv_out/dt                       (small)

k_L is the share of a VOUT step that reaches gate_large through MP2's gate-drain capacitance. It damps
the large state, and the model's loop oscillates at 20 mA without it.

The comparator changes state when the pass current has stayed above I_in (small state) or below I_out
(large state) for its decision time. The output node is:

    C_L dv_out/dt = I_1 + I_2 - i_load - v_out / R_div + i_f

The equations are integrated by forward Euler with a step of at most 1 ns, shortened to a fifth of the
cb loop's and the fold node's time constants. A parameter file made by the divider alone
(`tclsh model/extract.tcl -trim FILE`) holds only the trim table (`dynamics 0`). The model then sets
vout to 0.6 V / beta(code) while enabled, limited to vin.

## Parameter extraction

model/extract.tcl runs four short transient simulations at the corner, through the corner's model
header and the cells' netlists (the extracted layouts of lovar_ea and lovar_pass under signoff):

| run | blocks | parameters |
|---|---|---|
| divider | lovar_divider, VOUT held at 1.2 V, the amplifier's input device as load, codes 0 to 31 | beta per code, R_div |
| ramps | lovar_bias, lovar_dynamic_bias and lovar_pass, VOUT held at 1.2 V, gate_small ramped down and up over 200 us each way | I_1, I_2, dropout share and S on 28 points of v_sg from 0.15 V to VIN, I_in, I_out |
| steps | as ramps, with gate_small stepped and VOUT stepped 50 mV down in the large state | decision time, tau_L, k_L, tau_P |
| ea | lovar_bias, lovar_ea, lovar_dynamic_bias and lovar_pass, gate_small held where the pass carries the divider's current, 1 mA and 20 mA | g_m, V_bal, I_su, I_sd, I_q, V_s, C_b, C_g, tau_b, V_ref, tau_ss, t_d |

I_q is the current into the held gate while VOUT rises 100 mV in 20 ns, which cuts off the cascode.
V_s comes from the peak gate current when VOUT falls 60 mV in 2 ns. C_b is the gate current while VOUT
falls 50 mV in 100 ns, and C_g is the gate current while the held gate rises 50 mV in 100 ns, with
both blocks on the node.

## Parameters at the corners

The parameters below come from the model bench at each corner (`signoff sim signoff/lovar.toml model
--corner CORNER --samples 0`), with lovar_ea and lovar_pass simulated from their extracted layouts and
the other cells from their schematics. They were read from the parameter files of the bench's runs of
2026-12-26 at each corner, with the 60 kOhm gate resistor of MP2 (run folders outside the project).
The runs of the CI keep their own parameter files in their run folders. VOUT per code is 0.6 V over
the divider ratio. g_m and I_su are read where the pass carries 1 mA.

| parameter | unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| V_ref | V | 0.5948 | 0.5862 | 0.5983 |
| tau_ss | us | 3.38 | 3.993 | 2.775 |
| VOUT at code 0 | V | 1.128 | 1.128 | 1.128 |
| VOUT at code 16 | V | 1.2 | 1.2 | 1.2 |
| VOUT at code 31 | V | 1.277 | 1.277 | 1.277 |
| R_div | kOhm | 479.5 | 522.2 | 438.4 |
| g_m | uS | 7.771 | 6.647 | 8.716 |
| I_su at 1 mA | uA | 0.5076 | 0.3659 | 0.6577 |
| I_q at no load | uA | 2.069 | 1.444 | 2.839 |
| I_q at 20 mA | uA | 6.32 | 5.805 | 6.473 |
| V_s at 1 mA | mV | 57.61 | 49.98 | 61.27 |
| C_b | pF | 2.069 | 2.265 | 1.854 |
| C_g | pF | 0.4999 | 0.5008 | 0.5041 |
| tau_b | us | 13.97 | 30.39 | 4.947 |
| I_in | mA | 1.958 | 2.01 | 1.971 |
| I_out | mA | 1.093 | 1.207 | 1.029 |
| decision time | ns | 78.41 | 103.7 | 64.02 |
| tau_L | ns | 199.2 | 206.7 | 247.7 |
| k_L |  | 0.06584 | 0.0738 | 0.07288 |
| tau_P | ns | 5.046 | 6.439 | 19.91 |

## Agreement with the transistors

The model bench (`model`) runs the load-step stimulus of the loadstep bench (0-1-0, 1-20-1 and 0-20-0 mA
with 1 us edges and 30 us dwell, middle code) on the model and on the whole regulator with 100 pF and
the kit-NMOS load sink. Both traces are measured alike: the largest deviation after each edge from the
level 0.1 us before it, over 30 us. step_error_pct is |model - transistors| / transistors for the
largest deviation, and must be at most 25% at every corner.

| corner | model (mV) | transistors (mV) | step_error_pct | limit |
|---|---|---|---|---|
| tt, 2.5 V, 27 C | 139.4 | 157.7 | 11.6 | met |
| ss_cold, 1.8 V, -40 C | 135.1 | 136.1 | 0.8 | met |
| ff_hot, 3.3 V, 105 C | 171.6 | 165.8 | 3.5 | met |

These figures come from the same runs of the model bench (extracted lovar_ea and lovar_pass, the other
cells from their schematics); the clean-clone CI run of commit ec1b9b1 read the same three. The model
has no slew assist: the assist of lovar_slew_assist is idle in the block simulations, which hold VOUT,
and the model bench's stimulus is the load-step bench's sequence alone, not its edges of an ideal sink from loads held since start-up. The largest deviation of the
transistors is the dip on the 0 to 20 mA edge at every corner (doc/model_step.png shows tt, plotted by
`tclsh model/plot.tcl RUN_FOLDER doc/model_step.png` from the tt run's folder). During the first 0.4 us
of that edge the transistors ring between about 1.04 and 1.12 V, faster than the model follows.

With lovar_ea's mirror at 8 um by 2 um the transistors deviated 306.6 mV at ff_hot and the model 166.6
mV (45.7%). In that run gate_small stopped about 0.37 V below VIN after the release, where MP1 still
carried some 15 uA at 105 C, so VOUT kept rising for about 3 us to 1.50 V before the release catch of
lovar_ea brought it back. The model clamps gate_small at VIN and has no release catch. With the final
mirror the gate reaches VIN and the transistors peak at 1.357 V, so the model agrees there, but it
still lacks the amplifier's output ceiling and the catch current.

A run of the bench takes about 6 to 7 minutes a corner on a shared machine: about 3.3 minutes of
extraction, under half a minute for the model in Icarus and about 2.4 minutes for the transistors.
