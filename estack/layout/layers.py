"""SG13G2 GDS layers used by the project's own layouts."""

# drawing layers as (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
NWELL = (31, 0)
NBULAY = (32, 0)
MIM = (36, 0)
THICKGATEOX = (44, 0)
PWELL = (46, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

# pin shapes and net labels, per metal
PIN = {
    "Metal1": (8, 2),
    "Metal2": (10, 2),
    "Metal3": (30, 2),
    "Metal4": (50, 2),
    "Metal5": (67, 2),
    "TopMetal1": (126, 2),
}
TEXT = {
    "Metal1": (8, 25),
    "Metal2": (10, 25),
    "Metal3": (30, 25),
    "Metal4": (50, 25),
    "Metal5": (67, 25),
    "TopMetal1": (126, 25),
}
