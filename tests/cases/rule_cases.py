# writes the planted cases of the project's own rule checks, one small GDS each
# klayout -b -r tests/cases/rule_cases.py -rd out=FOLDER
import os
import pya

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def write(name, shapes):
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for (layer, datatype), box in shapes:
        index = layout.layer(layer, datatype)
        top.shapes(index).insert(pya.DBox(*box))
    layout.write(os.path.join(out, name + ".gds"))


def tie(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2))]


# latch-up: N+ islands beside a 1 um substrate tie whose corner is at (1, 1);
# the island's farthest point decides
write("lu_b_far", tie(0, 0) + [(ACTIV, (31, 0, 33, 2))])
write("lu_b_near", tie(0, 0) + [(ACTIV, (17, 0, 19, 2))])
write("lu_b_diagonal_far", tie(0, 0) + [(ACTIV, (14, 14, 16, 16))])
write("lu_b_diagonal_near", tie(0, 0) + [(ACTIV, (12, 12, 14, 14))])
write("lu_b_partial", tie(0, 0) + [(ACTIV, (5, 0, 35, 1))])
write("lu_b_in_well", tie(0, 0) + [(ACTIV, (31, 0, 33, 2)), (NWELL, (30, -1, 34, 3))])

# wide lines: two parallel lines, width w, space s, run r
def pair(layer, width, space, run):
    return [(layer, (0, 0, run, width)), (layer, (0, width + space, run, 2 * width + space))]


write("metal2_close", pair(METAL2, 0.5, 0.2, 2.0))
write("metal2_between", pair(METAL2, 0.5, 0.22, 2.0))
write("metal2_spaced", pair(METAL2, 0.5, 0.25, 2.0))
write("metal2_short_run", pair(METAL2, 0.5, 0.2, 0.8))
write("metal2_narrow", pair(METAL2, 0.39, 0.22, 2.0))
write("metal1_close", pair(METAL1, 0.4, 0.2, 2.0))
write("metal1_narrow", pair(METAL1, 0.3, 0.2, 2.0))
write("metal3_very_wide", pair(METAL3, 12.0, 0.5, 12.0))
write("metal3_very_wide_spaced", pair(METAL3, 12.0, 0.7, 12.0))
write("topmetal2_close", pair(TOPMETAL2, 6.0, 4.0, 60.0))
write("topmetal2_spaced", pair(TOPMETAL2, 6.0, 5.5, 60.0))
