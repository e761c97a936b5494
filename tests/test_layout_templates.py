import numpy as np
import pytest
from laygo2.object.database import Design

from dogleg.layout import grids, rules, templates
from dogleg.layout.rules import LayoutRuleError


def _rects(instance, layer):
    boxes = [np.sort(element.xy, axis=0) for element in instance.native_elements.values()
             if element.layer[0] == layer]
    return sorted(boxes, key=lambda box: (box[0][0], box[0][1]))


@pytest.mark.parametrize("template", [templates.pmos, templates.nmos, templates.pmos_unit, templates.nmos_unit])
def test_narrow_fingers_are_refused(template):
    with pytest.raises(LayoutRuleError, match=r"0\.4 um is below the 0\.42 um .*difftap\.2"):
        template.generate(params={"w": 400, "l": 1000})


@pytest.mark.parametrize("template", [templates.pmos, templates.nmos])
def test_short_gates_are_refused(template):
    with pytest.raises(LayoutRuleError, match=r"0\.45 um is below the 0\.5 um .*poly\.13"):
        template.generate(params={"w": 1000, "l": 450, "fingers": 2})


def test_off_grid_sizes_and_bad_counts_are_refused():
    with pytest.raises(LayoutRuleError, match="5 nm grid"):
        templates.pmos.generate(params={"w": 423, "l": 1000})
    with pytest.raises(LayoutRuleError, match="fingers"):
        templates.pmos.generate(params={"w": 420, "l": 1000, "fingers": 0})
    with pytest.raises(LayoutRuleError, match="one finger"):
        templates.pmos_unit.generate(params={"w": 420, "l": 1000, "fingers": 2})


@pytest.mark.parametrize("w, l, fingers", [(420, 500, 1), (1680, 1000, 4), (2995, 3505, 3)])
def test_pmos_keeps_its_rules(w, l, fingers):
    device = templates.pmos.generate(params={"w": w, "l": l, "fingers": fingers, "head": "top"})
    (diff,) = _rects(device, "diff")
    gates = _rects(device, "poly")
    contacts = _rects(device, "licon1")
    assert len(gates) == fingers
    for element in device.native_elements.values():
        assert not np.any(element.xy % rules.GRID)

    # gates over the diffusion
    for gate in gates:
        assert gate[1][0] - gate[0][0] == l
        assert gate[0][1] <= diff[0][1] - rules.POLY_ENDCAP
    assert gates[0][0][0] - diff[0][0] >= rules.DIFF_EXTEND_GATE
    assert diff[1][0] - gates[-1][1][0] >= rules.DIFF_EXTEND_GATE

    # contacts keep off the gates and inside their diffusion or poly
    for contact in contacts:
        assert (contact[1] - contact[0]).tolist() == [rules.LICON, rules.LICON]
        over_diff = contact[1][1] <= diff[1][1]
        if over_diff:
            assert contact[0][1] - diff[0][1] >= rules.LICON_DIFF_ENCLOSE_ONE
            assert diff[1][1] - contact[1][1] >= rules.LICON_DIFF_ENCLOSE_ONE
            for gate in gates:
                gap = max(gate[0][0] - contact[1][0], contact[0][0] - gate[1][0])
                assert gap >= rules.LICON_GATE_SPACE
        else:
            assert contact[0][1] - diff[1][1] >= rules.POLYCON_PDIFF_SPACE
            (gate,) = [gate for gate in gates if gate[0][0] <= contact[0][0] and contact[1][0] <= gate[1][0]]
            assert contact[0][0] - gate[0][0] >= rules.LICON_POLY_ENCLOSE_ONE
            assert gate[1][0] - contact[1][0] >= rules.LICON_POLY_ENCLOSE_ONE
            assert gate[1][1] - contact[1][1] >= rules.LICON_POLY_ENCLOSE

    # well, implant and thick oxide
    for layer, enclose in (("nwell", rules.NWELL_ENCLOSE_HV_PDIFF), ("hvi", rules.NWELL_ENCLOSE_HV_PDIFF),
                           ("psdm", rules.SDM_ENCLOSE_DIFF)):
        (box,) = _rects(device, layer)
        assert np.all(diff[0] - box[0] >= enclose) and np.all(box[1] - diff[1] >= enclose)


def test_taps_are_contacted_along_their_length():
    tap = templates.ntap.generate(params={"length": 2000, "vertical": True})
    (area,) = _rects(tap, "tap")
    contacts = _rects(tap, "licon1")
    assert (area[1] - area[0]).tolist() == [290, 2000]
    assert len(contacts) == 5
    assert contacts[0][0][1] - area[0][1] >= rules.LICON_TAP_ENCLOSE_ONE
    assert area[1][1] - contacts[-1][1][1] >= rules.LICON_TAP_ENCLOSE_ONE
    with pytest.raises(LayoutRuleError, match="nsd.10b"):
        templates.ntap.generate(params={"length": 200})


def test_routing_grids_draw_rule_widths():
    design = Design(name="route", libname="test")
    metal = grids.li1_met1([0, 1000], [0, 2000])
    design.route(grid=metal, mn=[[0, 0], [0, 1]])
    design.route(grid=metal, mn=[[0, 0], [1, 0]])
    via = design.via(grid=metal, mn=[1, 0])
    li, met1 = design.rects.values()
    assert li.layer[0] == "li1" and 2 * li.hextension == rules.LI_WIDTH
    assert met1.layer[0] == "met1" and 2 * met1.vextension == rules.MCON + 2 * rules.MET1_ENCLOSE_MCON
    assert via.xy.tolist() == [1000, 0]
    (cut,) = _rects(via, "mcon")
    (pad,) = _rects(via, "met1")
    assert (cut[1] - cut[0]).tolist() == [rules.MCON, rules.MCON]
    assert (cut[0] - pad[0]).tolist() == [rules.MET1_ENCLOSE_MCON_ONE, rules.MET1_ENCLOSE_MCON]

    upper = design.via(grid=grids.met2_met3([0], [0]), mn=[0, 0])
    (cut,) = _rects(upper, "via2")
    (pad,) = _rects(upper, "met3")
    assert (cut[0] - pad[0]).tolist() == [rules.MET3_ENCLOSE_VIA2] * 2
