# lovar_divider: feedforward capacitor sized for the EA gate alone

The first capacitive divider (220 fF from VOUT to feedback, 120 fF to VSS) was sized only against the EA gate and
the wire load on the feedback node. The tap side of the switches adds a few hundred fF more from the string, the
window taps and the conducting switches. At loop frequencies the switches are low enough in resistance that this
capacitance sits on the node, so the ratio falls until the switches isolate it again. With the 4 by 8 selection, a
150 fF feedforward alone still dipped 5 dB at tt (scratch run). XCF is now 600 fF and XCB 290 fF, large enough that
the two capacitors rather than the parasitics set the high-frequency ratio. In the study testbench (codes 0, 16 and
31, up to 100 MHz) the gain from VOUT to feedback stays within 2.1 dB of its DC value and the phase within 9.4
degrees at tt, ss_cold (VIN 1.5 and 1.8 V) and ff_hot (VIN 1.5 and 3.3 V), and no -3 dB corner was found below 10
GHz. Below 10 MHz the deviation at tt (code 31) is at most 0.6 dB and 4 degrees. The rise above about 20 MHz occurs
because the switches begin to isolate the tap side parasitics there.
