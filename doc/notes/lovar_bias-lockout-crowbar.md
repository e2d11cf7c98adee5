# lovar_bias: lockout drew 120 uA while disabled

With the reference stopped, the lockout's PMOS diode carries no current and its node floats near VIN, which turned
the sense NMOS fully on against the pull-up that reads low supply while off. The bias bench measured 120 uA of VIN
current with EN low at tt (schematic). A series NMOS gated by the run signal now opens the sense branch while off,
and the same bench measures 5 pA at tt and 1.9 nA at ff_hot.
