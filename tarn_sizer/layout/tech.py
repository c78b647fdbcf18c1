# ==============================================================================
# tech.py    SG13G2 layer map, rules and grids in nm
# ==============================================================================
import numpy as np
from laygo2.object.grid import OneDimGrid, PlacementGrid

# ------------------------------------------------------------------------------
# Layer map (GDS layer, datatype)
# ------------------------------------------------------------------------------
LAYERS = {
    "Activ":       (1,   0),
    "GatPoly":     (5,   0),
    "Cont":        (6,   0),
    "Metal1":      (8,   0),
    "Metal2":      (10,  0),
    "pSD":         (14,  0),
    "Via1":        (19,  0),
    "Via2":        (29,  0),
    "Metal3":      (30,  0),
    "NWell":       (31,  0),
    "MIM":         (36,  0),
    "ThickGateOx": (44,  0),
    "Via3":        (49,  0),
    "Metal4":      (50,  0),
    "Via4":        (66,  0),
    "Metal5":      (67,  0),
    "TopVia1":     (125, 0),
    "TopMetal1":   (126, 0),
    "Vmim":        (129, 0),
}
PIN_DATATYPE = 2

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS   = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# ------------------------------------------------------------------------------
# Rules used by the generators (nm)
# ------------------------------------------------------------------------------
# device pitch
CONT          = 160    # Cnt.a
CONT_SPACE    = 180    # Cnt.b
CONT_ACTIV    = 70     # Cnt.c
CONT_POLY     = 70     # Cnt.d
CONT_GATE     = 110    # Cnt.f
GATE_MIN      = 130    # Gat.a
GATE_END      = 180    # Gat.c
POLY_ACTIV    = 70     # Gat.e
METAL1_END    = 50     # M1.c1
PSD_ACTIV     = 180
PSD_GATE_END  = 300
NWELL_PACTIV  = 310    # NW.c
NWELL_NACTIV  = 310    # NW.d
NWELL_NTAP    = 240    # NW.e
NWELL_SPACE   = 1800   # NW.b1, wells on different nets
TAP_PSD       = 30
NTAP_WIDTH    = 1000   # NBL.a

# thick gate oxide
TGO_GATE         = 340    # TGO.c and TGO.d
HV_NMOS_L        = 450    # Gat.a3
HV_PMOS_L        = 400    # Gat.a4
PSD_GATE_END_HV  = 400    # pSD.i1 and pSD.j1
NWELL_PACTIV_HV  = 620    # NW.c1
NWELL_NTAP_HV    = 620    # NW.e1

# vias between Metal1 and Metal5
VIA           = 190
VIA_SPACE     = 220
VIA_ARRAY     = 290    # Vn.b1, arrays over three by three
VIA_ENCLOSURE = 50     # taken on all sides, the end-cap value
METAL_SPACE   = 210    # Mn.b
METAL_WIDE    = 240    # Mn.e, beside lines over 0.39 um

# MIM and the top plate
VMIM          = 420
VMIM_PITCH    = 1260
VMIM_MIM      = 420    # MIM.d is 360; the top plate's own enclosure keeps it inside the MIM
MIM_METAL5    = 600    # MIM.c
MIM_TOPMETAL  = 345
TOPVIA        = 420
TOPVIA_SPACE  = 420
TOPVIA_METAL5 = 100
TOPVIA_TOP    = 420
TOPMETAL      = 1640   # TM1.a and TM1.b

# finger pitch: contact, two contact-to-gate gaps and the gate
FINGER_PITCH  = CONT + 2 * CONT_GATE + 130

# ------------------------------------------------------------------------------
# Grids
# ------------------------------------------------------------------------------
GRID_NM = 10


def placement_grid():
    horizontal = OneDimGrid(name="x10", scope=[0, GRID_NM], elements=[0])
    vertical   = OneDimGrid(name="y10", scope=[0, GRID_NM], elements=[0])
    return PlacementGrid(name="sg13g2_placement", vgrid=horizontal, hgrid=vertical)


def snap(value):
    return int(GRID_NM * np.floor(value / GRID_NM + 0.5))
