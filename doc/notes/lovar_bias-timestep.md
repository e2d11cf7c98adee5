# lovar_bias: bench runs stopped with a time step too small

With 20 fF on the EN and DVDD pins, nothing on VREF and the enable drivers at minimum length, one or two runs in
nine of the bias bench stopped with "timestep too small" at a start-up or at the loss of DVDD. The failures moved
with the corner, the supply and the largest time step, and ngspice blamed the DVDD or VREF pin, both of which reach
their sources through a resistor and had almost no capacitance of their own, while the sub-nanosecond edges of
enable_vin coupled into them through the soft-start switch and the shifter. The pins now carry 50 fF of wire load
each, and the four enable drivers are 1 um long, which gives edges of about 1 ns. Thirty-six runs of the bias bench
(tt, ss_cold and ff_hot, VIN 1.8, 2.5 and 3.3 V, four largest time steps from 35 to 60 ns) then all completed.
