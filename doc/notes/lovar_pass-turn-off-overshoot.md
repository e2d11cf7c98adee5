# lovar_pass: VOUT overshoot when 20 mA is released

With the first cut, the 20 to 0 mA edge of the loadstep bench (1 us, tt, schematic) lifted VOUT by
642 mV, against the 200 mV of the load-step row. The 100 pF was charged by MP2 for several
microseconds after the load had gone. MP2 is turned off only by its diode XMD, whose current
collapses as MP2 turns off, so gate_large crept up to the idle level on a falling current. The EA
also ran at its idle current, because its boost input was left unconnected after an earlier try
that slowed start-up.

Three changes were tried, each on the loadstep bench at tt from the schematic.

| try | change | 20 to 0 mA | worst edge | outcome |
|---|---|---|---|---|
| 1 | a comparator on the replica excess switching a PMOS pull-up onto large_drive | 298 mV | 298 mV | kept out: the switch toggled at about 10 MHz on the 20 to 1 mA edge (289 mV) |
| 2 | a steady 16 uA pull-up onto large_drive in the large state, mirrored from the threshold line | 193 mV | 193 mV | the handover chattered six times at switch-in (handover bench) |
| 3 | the pull-up of try 2 from a diode of its own, plus the boost into the EA's master diode at a quarter of the first unit | 149 mV | 157 mV (0 to 20 mA) | kept |

In try 2 the drain of the 80 um pull-up source moves by 0.25 V when it turns on. Its gate sat on the
threshold line, which is a 0.4 uA diode, so the swing kicked the comparator's threshold and turned
large_on off again within 10 ns. The pull-up now mirrors one bias unit through its own diode (XMU0),
switched on with large_on so that it costs nothing in the small state.

The pull-up works against XMN2, so MP2 takes current only once the replica excess passes 4 uA and
MP1 carries about 3.4 mA before MP2 conducts at tt. The full boost of the first unit (about 22 uA
at 20 mA) starved the folded cascode's output branch to 2% of its idle current and gave 634 mV on
the 1 to 20 mA edge, so XMN1 was lengthened to 4 um, which gives about 2 uA at 20 mA and a
branch current three times the idle value.
