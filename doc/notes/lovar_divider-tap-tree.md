# lovar_divider: five-level tap tree loaded the feedback node

The first cut selected the tap through a binary tree of 62 hv NMOS switches, five in series. Its resistance was
acceptable, because a 1 um switch measured 36 kOhm at ss_cold with its gate at 1.5 V (about 9 kOhm for 4 um). The
trouble was capacitance. For any code, half of the tree conducts, and every conducting switch hangs its gate and
junction capacitance on the trim window, which reaches the feedback node through the selected path. With the first
capacitive divider (220 fF from VOUT, 120 fF to VSS) the study testbench at tt put the -3 dB corner from VOUT to
feedback at 1.4 MHz, far below the 5 MHz that the loop needs. The tree was replaced by a 4 by 8 selection with 32
tap switches on eight decoded fine lines and four bank switches on four coarse lines. Now five switches conduct and
two are in series. Without the capacitive divider, the new selection has a bare corner of about 3 MHz (the first
sweep point below -3 dB is 3.2 MHz at tt and at ss_cold with VIN 1.5 V, and 3.5 MHz at ff_hot). These figures come
from a scratch copy of the schematic with XCF and XCB shrunk to 1 um, not from the committed testbench. The
capacitive divider, resized as the note on the feedforward capacitor describes, removes the remaining pole.
