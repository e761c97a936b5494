import numpy as np
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid

from dogleg.layout import rules, templates


def placement():
    """Every placement lands on the manufacturing grid."""
    return PlacementGrid(name="placement",
                         vgrid=OneDimGrid(name="placement_x", scope=[0, rules.GRID], elements=[0]),
                         hgrid=OneDimGrid(name="placement_y", scope=[0, rules.GRID], elements=[0]))


def _axis(name, coordinates):
    values = sorted({int(value) for value in coordinates})
    if not values:
        raise ValueError(f"grid {name} has no tracks")
    if any(value % rules.GRID for value in values):
        raise ValueError(f"grid {name} has tracks off the {rules.GRID} nm grid: {values}")
    return OneDimGrid(name=name, scope=[0, max(values[-1], 0) + rules.GRID], elements=values)


def _routing(name, columns, tracks, vertical, horizontal, via):
    xgrid, ygrid = _axis(f"{name}_x", columns), _axis(f"{name}_y", tracks)
    count_x, count_y = len(xgrid.elements), len(ygrid.elements)
    (vlayer, vwidth, vextension), (hlayer, hwidth, hextension) = vertical, horizontal

    def repeat(value, count):
        return CircularMapping([value] * count, dtype=object if isinstance(value, list) else int)

    return RoutingGrid(name=name, vgrid=xgrid, hgrid=ygrid,
                       vwidth=repeat(vwidth, count_x), hwidth=repeat(hwidth, count_y),
                       vextension=repeat(vextension, count_x), hextension=repeat(hextension, count_y),
                       vlayer=repeat([vlayer, "drawing"], count_x), hlayer=repeat([hlayer, "drawing"], count_y),
                       pin_vlayer=repeat([vlayer, "pin"], count_x), pin_hlayer=repeat([hlayer, "pin"], count_y),
                       viamap=CircularMappingArray(elements=np.array([[via] * count_y] * count_x, dtype=object),
                                                   dtype=object),
                       primary_grid="horizontal")


def li1(columns, tracks):
    """li1 both ways, for straps that join columns below the metal; mcon where asked."""
    half = rules.MCON // 2
    return _routing("li1", columns, tracks, ("li1", rules.LI_WIDTH, half), ("li1", rules.LI_WIDTH, half),
                    templates.mcon)


def li1_met1(columns, tracks):
    """li1 runs vertically over source and drain columns, met1 horizontally; mcon where they cross."""
    half = rules.MCON // 2
    return _routing("li1_met1", columns, tracks,
                    ("li1", rules.LI_WIDTH, half),
                    ("met1", rules.MCON + 2 * rules.MET1_ENCLOSE_MCON, half + rules.MET1_ENCLOSE_MCON_ONE),
                    templates.mcon)


def met1_met2(columns, tracks):
    half = rules.VIA // 2
    return _routing("met1_met2", columns, tracks,
                    ("met1", rules.VIA + 2 * rules.MET1_ENCLOSE_VIA, half + rules.MET1_ENCLOSE_VIA_ONE),
                    ("met2", rules.VIA + 2 * rules.MET2_ENCLOSE_VIA, half + rules.MET2_ENCLOSE_VIA_ONE),
                    templates.via1)


def met2_met3(columns, tracks):
    """met2 stays horizontal as in met1_met2, and met3 runs vertically."""
    half = rules.VIA2 // 2
    return _routing("met2_met3", columns, tracks,
                    ("met3", rules.VIA2 + 2 * rules.MET3_ENCLOSE_VIA2, half + rules.MET3_ENCLOSE_VIA2),
                    ("met2", rules.VIA2 + 2 * rules.MET2_ENCLOSE_VIA2, half + rules.MET2_ENCLOSE_VIA2_ONE),
                    templates.via2)


def uniform(start, stop, pitch):
    return list(range(int(start), int(stop) + 1, int(pitch)))
