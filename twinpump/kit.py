"""IHP SG13G2 devices and the layout rules that the row code draws to.

Every length is an integer in nanometres on the 5 nm grid.
"""

from dataclasses import dataclass

GRID = 5


@dataclass(frozen=True)
class DeviceKind:
    model: str
    polarity: str          # "n" or "p"
    ring: str              # guard-ring kind drawn around it
    diffusion: str         # Magic types
    transistor: str
    diffusion_contact: str
    min_w: int
    min_l: int


DEVICES = {
    "sg13_lv_nmos": DeviceKind("sg13_lv_nmos", "n", "ptap", "ndiff", "nfet", "ndc", 150, 130),
    "sg13_lv_pmos": DeviceKind("sg13_lv_pmos", "p", "ntap", "pdiff", "pfet", "pdc", 150, 130),
}

RINGS = {
    "ptap": {"diffusion": "psd", "contact": "psc", "well": None},
    "ntap": {"diffusion": "nsd", "contact": "nsc", "well": "nwell"},
}

# contacts and diffusion
CONT = 160                  # Cnt.a
CONT_SPACE = 180            # Cnt.b
CONT_TO_GATE = 110          # Cnt.f
CONT_IN_DIFF = 70           # Cnt.c
SD_WIDTH = CONT_TO_GATE + CONT + CONT_TO_GATE   # contacted diffusion between gates
M1_CONT_END = 50            # M1.c1

# poly
GATE_ENDCAP = 180           # Gat.c
POLY_PAD = 300              # poly around a 160 nm contact with 70 nm each side

# gate strip beside a row, in nm from the diffusion edge outward; the Metal1 pads keep 180 from
# the diffusion strips (M1.b), and the contact 225 from the diffusion where Cnt.e asks 140
STRIP_PAD_NEAR = 155
STRIP_PAD_FAR = 455
STRIP_CONT_NEAR = 225
STRIP_M1_NEAR = 160
STRIP_M1_FAR = 450
STRIP_PAD_WIDTH = 320       # Metal1 pad over each contact, 320 x 290 nm for M1.d
STRIP_MIDDLE = 305          # centre of the via and of the strip's Metal2 bus
STRIP_DEPTH = 505           # outer edge of that bus

# metals and vias
M1_STRIP = 260
VIA = 200                   # Magic via1/via2 region
VIA_END = 45                # V1.c1, M2.c1, V2.c1, M3.c1
BUS = 400
RAIL_BUS = 800
BUS_SPACE = 300
M2_SPACE = 210              # M2.b, between rows
STACK_MARGIN = 135          # a strip's bus stops 105 nm short of the diffusion, so the stack keeps M2.e's 240 nm from it
STRAP = 400                 # Metal3 straps across rows
STRAP_PITCH = 1000

# guard ring
RING_WIDTH = 500
RING_METAL = 300
RING_CLEARANCE = 250        # array content to ring diffusion; 200 breaks Act.b, pSD.c and pSD.d
RING_CORNER_GAP = 400       # contacts stop short of each corner so that cut arrays never meet
RING_CONTACT_PITCH = CONT + CONT_SPACE      # Magic cuts the ring's contact strips at the closest pitch
NWELL_OVER_TAP = 300        # NW.e asks 240


def snap(value_nm: float) -> int:
    """Round to the 5 nm grid."""
    return int(round(value_nm / GRID)) * GRID


def on_grid(value_nm: int) -> bool:
    return value_nm % GRID == 0

# GDS layers that the layout checks read, as (layer, datatype)
GDS = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "metal1": (8, 0),
    "metal1_text": (8, 25),
    "psd": (14, 0),
    "via1": (19, 0),
    "metal2": (10, 0),
    "metal2_text": (10, 25),
    "via2": (29, 0),
    "metal3": (30, 0),
    "metal3_text": (30, 25),
    "nwell": (31, 0),
}

# loose devices drawn as tiles
POLY_TO_DIFF = 70           # Gat.d, field poly to diffusion
POLY_CONT_TO_DIFF = 140     # Cnt.e
WIDE_M2_SPACE = 240         # M2.e, beside a Metal2 line over 390 nm wide for more than 1 um
CONTACTED_DIFF = CONT + 2 * CONT_IN_DIFF    # narrowest diffusion that holds a contact
DIFF_WIDTH = 150            # Act.a
DIFF_SPACE = 210            # Act.b
PSD_OVER_PDIFF = 180        # Magic's GDS output draws pSD this far around pdiff
PSD_MERGE = 370             # and fills gaps in it narrower than this

# rppd and cap_cmim
POLY_OVER_CONT = 70         # Cnt.d
M1_OVER_RES_CONT = 80       # every side, over the 50 of CntB.h1, and M1.d's 0.09 um2 around one contact
VIA1_SPACE = 220            # V1.b
RPPD_CONT_TO_BODY = 200     # Rppd.c asks exactly 200 from the SalBlock, which ends where the body does
RPPD_MARGIN = 340           # poly to tile edge; a ring's pSD 250 out stays over 370 away, which Magic would bridge
EXTBLOCK_OVER_POLY = 180    # Rppd.d
MIM_MIN = 1140              # MIM.a
M5_OVER_MIM = 600           # MIM.c
VIA4_TO_MIM = 810           # Magic's MIM.i, Via4 kept off the bottom plate under and near the MIM
M5_SPACE = 240              # M5.e, next to a wide Metal5 line
M5_WIDE_SPACE = 600         # M5.f, beside a plate over 10 um
TM1_WIDTH = 1640            # TM1.a
TM1_SPACE = 1640            # TM1.b
TOPVIA1 = 420               # TV1.a
TOPVIA1_REGION = 620        # Magic's via5 region, cut plus the 100 of TV1.c each side
TM1_OVER_TOPVIA1 = 420      # TV1.d
VIA4 = 190                  # V4.a
VIA4_REGION = 200           # Magic's via4 region holds one cut with a 5 nm border
VIA4_SPACE = 220            # V4.b
VIA4_ARRAY_SPACE = 290      # V4.b1, taken along y in every array
VIA4_END = 50               # V4.c1 and M5.c1
MIM_MIN_AREA = 1_300_000    # MIM.f, nm2
