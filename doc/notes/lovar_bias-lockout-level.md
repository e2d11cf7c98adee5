# lovar_bias: lockout level against the dropout row

The first lockout sizing released at 1.14 V at tt and below 0.9 V at ff_hot (study deck bias_uvlo, schematic),
too low to hold the soft start. Its trip point is one PMOS source-gate voltage plus one NMOS gate-source voltage, so
it moves with both thresholds and spreads by about 0.45 V over the corners. A release at 1.5 V at tt would put the
falling trip at ss_cold near 1.65 V, where the lockout would cut the regulator off above the dropout point that the
specification allows (VOUT 1% low at no more than 300 mV of dropout, so VIN down to about 1.49 V at ss_cold). The
devices were lengthened until the falling trip at ss_cold sat at 1.42 V. The lockout now releases at 1.27 V at tt,
1.48 V at ss_cold and 1.03 V at ff_hot, and trips again at 1.21 V, 1.42 V and 0.96 V.
