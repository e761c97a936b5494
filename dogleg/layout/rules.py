import math

GRID = 5

# Values in nm (areas in nm2) from the SKY130 periphery rules, each labelled
# with the rule's name. The kit's KLayout deck (sky130A_mr.drc) or Magic's
# sky130A.tech checks most of them. Neither checks the drawn implant, npc and
# hvi enclosures (nsd.5a, licon.15, difftap.22), because Magic derives those
# layers itself.

# well and thick oxide
NWELL_ENCLOSE_HV_PDIFF = 330  # difftap.17
NWELL_ENCLOSE_HV_NTAP = 330  # difftap.19
HVI_WIDTH = 600  # hvi.1
HVNTM_WIDTH = 700  # hvntm.1
HVNTM_ENCLOSE_NDIFF = 185  # hvntm.3
HVI_ENCLOSE_DIFF = 180  # difftap.22
NWELL_SPACE_HV_NDIFF = 430  # difftap.18
NWELL_SPACE_HV_PTAP = 430  # difftap.20
# Magic's deck holds a p-tap this far from p-diffusion and n-taps in an nwell
HV_NWELL_DIFF_PTAP_SPACE = 760  # difftap.20 + difftap.17, difftap.19

# diffusion and tap
DIFF_SPACE_HV = 300  # difftap.15a
DIFF_TAP_SPACE = 270  # difftap.3
NDIFF_PTAP_SPACE_HV = 370  # difftap.15b
GATE_WIDTH_MIN = 420  # difftap.2
TAP_AREA = 70110  # nsd.10b
LATCHUP_TAP_REACH = 15000  # LU.3

# poly
GATE_LENGTH_HV = 500  # poly.13
POLY_SPACE = 210  # poly.2
POLY_TAP_SPACE = 55  # poly.5
DIFF_EXTEND_GATE = 250  # poly.7
POLY_ENDCAP = 130  # poly.8

# implants
SDM_ENCLOSE_DIFF = 125  # nsd.5a, psd.5a

# licon
LICON = 170  # licon.1
LICON_SPACE = 170  # licon.2
LICON_DIFF_ENCLOSE = 40  # licon.5a
LICON_DIFF_ENCLOSE_ONE = 60  # licon.5c
LICON_TAP_ENCLOSE_ONE = 120  # licon.7
LICON_GATE_SPACE = 55  # licon.11
LICON_POLY_ENCLOSE = 50  # licon.8
LICON_POLY_ENCLOSE_ONE = 80  # licon.8a
POLYCON_DIFF_SPACE = 190  # licon.14
POLYCON_PDIFF_SPACE = 235  # licon.9 + psdm.5a
LICON_NPC_SPACE = 90  # licon.4
NPC_ENCLOSE_POLYCON = 100  # licon.15

# li1
LI_WIDTH = 170  # li.1
LI_SPACE = 170  # li.3
LI_ENCLOSE_LICON_ONE = 80  # li.5
LI_AREA = 56100  # li.6

# mcon and met1
MCON = 170  # ct.1
MCON_SPACE = 190  # ct.2
MET1_ENCLOSE_MCON = 30  # m1.4
MET1_ENCLOSE_MCON_ONE = 60  # m1.5
MET1_SPACE = 140  # m1.2
MET1_AREA = 83000  # m1.6

# via and met2
VIA = 150  # via.1a
MET1_ENCLOSE_VIA = 55  # via.4a
MET1_ENCLOSE_VIA_ONE = 85  # via.5a
MET2_ENCLOSE_VIA = 55  # m2.4
MET2_ENCLOSE_VIA_ONE = 85  # m2.5

# via2 and met3
VIA2 = 200  # via2.1a
MET2_ENCLOSE_VIA2 = 40  # via2.4
MET2_ENCLOSE_VIA2_ONE = 85  # via2.5
MET3_ENCLOSE_VIA2 = 65  # m3.4

LAYERS = {
    "nwell": {"drawing": (64, 20)},
    "diff": {"drawing": (65, 20)},
    "tap": {"drawing": (65, 44)},
    "poly": {"drawing": (66, 20)},
    "licon1": {"drawing": (66, 44)},
    "npc": {"drawing": (95, 20)},
    "nsdm": {"drawing": (93, 44)},
    "psdm": {"drawing": (94, 20)},
    "hvi": {"drawing": (75, 20)},
    "hvntm": {"drawing": (125, 20)},
    "li1": {"drawing": (67, 20), "label": (67, 5), "pin": (67, 16)},
    "mcon": {"drawing": (67, 44)},
    "met1": {"drawing": (68, 20), "label": (68, 5), "pin": (68, 16)},
    "via": {"drawing": (68, 44)},
    "met2": {"drawing": (69, 20), "label": (69, 5), "pin": (69, 16)},
    "via2": {"drawing": (69, 44)},
    "met3": {"drawing": (70, 20), "label": (70, 5), "pin": (70, 16)},
    "prBoundary": {"drawing": (235, 4)},
}


class LayoutRuleError(ValueError):
    pass


def snap(value):
    return math.floor(value / GRID) * GRID


def snap_up(value):
    return math.ceil(value / GRID) * GRID


def to_nm(value_um, name):
    nm = round(value_um * 1000)
    if abs(nm - value_um * 1000) > 1e-6 or nm % GRID:
        raise LayoutRuleError(f"{name} {value_um:g} um is off the {GRID} nm grid")
    return nm


def contact_row(length, enclose, size=LICON, space=LICON_SPACE):
    """Offsets of the cuts that fit in length with enclose at both ends, centred on the 5 nm grid."""
    count = (length - 2 * enclose + space) // (size + space)
    if count < 1:
        raise LayoutRuleError(f"{length / 1000:g} um holds no {size / 1000:g} um cut with {enclose / 1000:g} um enclosure")
    span = count * size + (count - 1) * space
    start = snap((length - span) // 2)
    return [start + index * (size + space) for index in range(count)]
