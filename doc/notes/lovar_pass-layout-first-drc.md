# lovar_pass layout: first DRC and LVS failures

The first runs of the drawn pass cell failed in six places, each mended in layout/lovar_pass.tcl:

| failure | fix |
|---|---|
| each periphery strip's Metal2 stopped 0.03 um short of its column, leaving 60 nets open | the columns start 0.1 um inside the strip |
| the VIN tap strips under the PMOS row had 0.1 um Metal1 gaps between devices | the strips are widened so that they overlap |
| XMB3's 0.4 um strips were below the Metal1 minimum area | Metal1 pads are added |
| lone pads on Metal3 were below the minimum area | via pads enlarged to 0.3 by 0.5 um |
| the array's source columns came within 0.19 um of the PMOS row's tap stubs inside the VIN bus | the two are separated |
| the n-well enclosed the PMOS tap strip by 0.60 um against 0.62 um (NW.e1) | the well is extended |

Two traps of the tools were met on the way. Magic's extraction of the broken layout ran for more than
15 minutes in ext2spice, with infinite capacitances between the open strips and their nets, and was
ended by hand. Magic writes the rppd resistor without its EXTBlock layer, so the script writes a
one-rectangle cell on 111/0 and reads it back read-only.
