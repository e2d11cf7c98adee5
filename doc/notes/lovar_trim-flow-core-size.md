# lovar_trim: stock power grid did not fit a small core

The first flow run sized the core from a 30% utilization. The synthesised cells take 339 um2, so the core came out
33 um wide, and the floorplan stopped in the power grid with PDN-0185, because the stock grid's TopMetal1 straps
need 40 um of total width past a 13.6 um offset. The core is now set directly to 60 by 60 um inside a 100 by 100 um
die, which leaves room for the straps, and for the core rings in the 17.5 um margin. The placed cells fill about 16%
of the core, and the flow routes it with no violation.
