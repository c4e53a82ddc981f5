"""SKY130 drawing layers (GDS layer, datatype) for the read column's gdstk scripts.

Layer numbers are the kit's own (sky130A/libs.tech/klayout/tech/sky130A.map and the kit's
layer table). Only the layers the drawn blocks use are named. Device and contact helpers are
added below this table by the blocks that need them.
"""

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
HVTP = (78, 44)

# text labels of nets (drawn on the metal they name) and pin shapes
LI1_LABEL = (67, 5)
MET1_LABEL = (68, 5)
MET2_LABEL = (69, 5)
MET3_LABEL = (70, 5)
LI1_PIN = (67, 16)
MET1_PIN = (68, 16)
MET2_PIN = (69, 16)
MET3_PIN = (70, 16)
