# lovar_bias: reference current followed VIN

With 1 um long NMOS devices in the reference, drain-induced barrier lowering of the eight-unit device raised the
reference current by 12.8% from VIN 1.8 V to 3.3 V at tt (bias bench at both supplies, schematic), and by 16% at
ss_cold. The NMOS pair, its bias-good replica and the lockout sink are now 3 um long. With the resistor retrimmed
for 1.0 uA at 2.5 V, the same runs give 0.996 uA and 1.032 uA of bias_ea at 1.8 V and 3.3 V, a change of 3.6%.
