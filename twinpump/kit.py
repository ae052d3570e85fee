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
STACK_MARGIN = 105          # a strip's bus stops 105 nm short of the diffusion, so the stack starts 105 nm inside it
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
