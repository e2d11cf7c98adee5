# lovar_divider: trim shifters floated without DVDD

The first level shifters were PMOS cross-coupled latches, each pulled down by its TRIM input or the inverse of that
input. While DVDD is absent both pull-downs are off, so nothing holds the low side of a latch. In the study
testbench at tt (VIN ramped with DVDD at 0), the low sides were left floating (shift0_n stayed near 1.5 V), the
decoders drew 7.6 uA from VIN, and the tap selection was undefined. Weak cross-coupled NMOS devices (0.3/1 um) were
added, so each shifter is now a full latch with no static current. A first attempt to set the wake-up state by
doubling the width of one PMOS made the latch wake the other way, because the wider gate couples the VIN ramp onto
the opposite node. The skew is now made with length (3 um against 6 um), so that the stronger pull-up and the larger
gate coupling favour the same node. Without DVDD every latch wakes at code 16, and VIN draws at most 1.7 nA
(ff_hot). Once DVDD arrives the latches take the applied code (code 15 in the testbench, also at ss_cold with VIN
3.3 V and DVDD 1.08 V).
