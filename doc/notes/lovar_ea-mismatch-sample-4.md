# lovar_ea: low VOUT in mismatch sample 4

The clean-clone sign-off run read 1.1806 V at tt in mismatch sample 4 (limit at least 1.182 V), with
the other nine samples between 1.1882 and 1.1981 V. The accuracy bench was run again on samples 1 to
4 at tt, after the discharge mirror of the note on VOUT with no load had become 1:100 (XMRO 100 um by 1 um) and
before any other change. The lowest readings of each sample, with the point of the sweep where they
fell, were these.

| sample | netlist | trim code | lowest VOUT | where | highest VOUT | where |
|---|---|---|---|---|---|---|
| 1 | schematic | 17 | 1.1967 V | 105 C, 2.5 V, 20 mA | 1.2099 V | 105 C, 3.3 V, 0 mA |
| 2 | schematic | 19 | 1.1986 V | -40 C, 2.5 V, 20 mA | 1.2166 V | 105 C, 3.3 V, 0 mA |
| 3 | schematic | 16 | 1.1952 V | 105 C, 1.8 V, 20 mA | 1.2056 V | 105 C, 3.3 V, 0 mA |
| 4 | schematic | 16 | 1.1965 V | -40 C, 2.5 V, 20 mA | 1.2061 V | 105 C, 3.3 V, 0 mA |
| 1 | extracted | 21 | 1.1964 V | -40 C, 2.5 V, 20 mA | 1.2181 V | 105 C, 3.3 V, 0 mA |
| 2 | extracted | 19 | 1.1990 V | 105 C, 1.8 V, 20 mA | 1.2160 V | 105 C, 3.3 V, 0 mA |
| 3 | extracted | 15 | 1.1936 V | 105 C, 1.8 V, 20 mA | 1.2028 V | 27 C, 1.8 V, 20 mA |
| 4 | extracted | 21 | 1.1988 V | 105 C, 2.5 V, 20 mA | 1.2235 V | 105 C, 3.3 V, 0 mA |

Runs build/runs/acc_tt_mc4 (schematic) and build/runs/acc_tt_mc4_ext (extracted lovar_ea and
lovar_pass). No sample read low, so the 1.1806 V reading was not reproduced and its cause was not
found. The extracted netlist numbers the devices in the order Magic finds them, and the layout had
changed (XMRO), so the likely reason is that sample 4 drew other values for the same devices in this
run. That was not checked against the clean-clone run's draws.

Two extracted samples instead read high at 105 C, 3.3 V and no load (1.2181 and 1.2235 V, limit
1.218 V), the point where the release catch holds VOUT (see the note on VOUT with no load). The mismatch of the catch
pair (XMPR and XMCATCH, 2 and 1 um2) and of MP1 moves the gate voltage at which the catch takes over,
and the accuracy high-mismatch row, met in the clean-clone run, depends on it. No size was changed for
this row.
