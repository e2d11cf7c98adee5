# lovar_bias: output switch disturbed the reference

The first cut switched the output mirrors off by parking their common gate line at VIN and joining it to the
reference's PMOS gate through a transmission gate when enable_vin rose. At every enable the parked line shared its
charge with the reference gate, lifted it by about 0.35 V within 60 ns and cut the reference current to nearly zero.
Bias good then fell, enable_vin fell, and the loop repeated every 2 us at tt (bias bench, schematic). A second
version with series switches in the drains still let each drain float to VIN while disabled, and the 2.6 V drain
swing at enable coupled into the gate line and produced a 10 ns glitch on enable_vin at ff_hot.

The output mirrors now share the reference gate permanently. A series hv PMOS switch in each drain connects the output
while enabled, and an hv NMOS steers the current to VSS while disabled, so the drain never swings from VIN. The bias
bench shows one clean edge of enable_vin per start-up at tt, ss_cold and ff_hot.
