"""SKY130 drawing numbers used by the tile generator, in nm."""

# kit minimums
W_MIN = 420
L_MIN = 150

# widest finger; wider devices are folded
FINGER_MAX = 2000

# rails and taps
RAIL = 480
TAP_BOTTOM = 180
TAP_TOP = 430
TAP_CUT = 40
TAP_CUT_END = 120
TAP_INSET = 180

# diffusion
DIFF_SPACE = 270
DIFF_CUT = 40
DIFF_CUT_END = 60
CUT = 170
CUT_TO_GATE = 55
GATE_END = 130
LI_END = 80
DIFF_ROW = TAP_TOP + DIFF_SPACE

# gate contact
PC_TO_NDIFF = 210
PC_TO_PDIFF = 235
PC_POLY = 50
PC_POLY_END = 80
POLY_WIDTH = 150
POLY_SPACE = 210
LI_SPACE = 170

# metal1 stubs and metal2 tracks
STUB = 260
M1_SPACE = 140
M2_SPACE = 140
MCON_END = 60
LONE_END = 75
VIA = 260
VIA_END = 30
M1_WIDTH = 140
M2_WIDTH = 140
COLUMN = STUB + M1_SPACE
TRACK = VIA + M2_SPACE

# nwell
NWELL_PDIFF = 180
