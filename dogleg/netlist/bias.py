from dogleg.netlist.render import SizingError, device_entry
from dogleg.sizing.kit import NMOS, PMOS

REFERENCE_CURRENT_UA = 8.0

# branch currents in units, one unit of current in each finger
REPLICA_UNITS = 4
GENERATOR_UNITS = 2
TAIL_UNITS = 2
OUTPUT_UNITS = 4

# one finger, W and L in um
# the replica drain sits one V_SG of this diode below AVDD, about 1.0 V at ss_hot,
# where the drain window of the array sources is narrowest
DROP = (1.5, 1.0)
SINK = (1.0, 4.0)
INPUT = (2.0, 4.0)
LOAD = (2.0, 2.0)

# two ports of a subcircuit can't share a node, so this device ties the VBP line to
# IREF; about 10 kOhm, well below 1/gm of the reference bank (57 kOhm at tt)
LINK = (2.0, 1.0)

# miller capacitor, about 1.1 pF, for a loop crossover near 1 MHz
COMPENSATION = (10.0, 10.0, 4)

# weak pull-up of the start-up sense node, about 0.2 uA in normal operation
STARTUP_PULL_UP = (0.42, 20.0)

# start-up switch from VCP to IREF, so the user's sink pulls VCP down until the
# amplifier's bias current flows. At 0.42 um wide the kit's model, in the hsa mode
# that the benches run in, kept every dc sweep point of the whole converter from
# converging from the last one at tt (each fell back to gmin stepping); 1 um does not
STARTUP = (1.0, 1.0)

# about 0.275 pF a finger. A full-scale switching event puts at most 0.12 fC on VBP
# and 3.7 fC on VCP (one 16-unit cell switching, scaled to 255 units). Held on the
# lines for 20 ns, that needs 0.5 pF and 0.45 pF to keep the output within 0.1 LSB.
# The decaps hold five to nine times that, because the cell was driven by assumed
# gate edges rather than the switch driver.
DECAP = (10.0, 10.0)
DECAP_VBP_FINGERS = 16
DECAP_VCP_FINGERS = 8


def _size(width, length, fingers=1):
    return {"w_um": f"{width:g}", "l_um": f"{length:g}", "fingers": fingers}


def values(sizing):
    try:
        cell_units = int(sizing["cell_units"])
        unit_current = float(sizing["unit_current_ua"])
    except (KeyError, TypeError, ValueError) as error:
        raise SizingError(f"sizing entries 'cell_units' and 'unit_current_ua' are missing or garbled ({error!r})") from error

    unit = device_entry(sizing, "unit")
    cascode = device_entry(sizing, "cascode")
    switch = device_entry(sizing, "switch")

    for key, device in (("unit", unit), ("cascode", cascode), ("switch", switch)):
        if device["device"] != PMOS:
            raise SizingError(f"{key}: the bias is drawn for {PMOS}, not {device['device']}")

    # the replica and reference cascodes are one cell finger per unit
    if unit["fingers"] != 1:
        raise SizingError(f"unit: {unit['fingers']} fingers, the bias expects one")
    for key, device in (("cascode", cascode), ("switch", switch)):
        if device["fingers"] != cell_units:
            raise SizingError(f"{key}: {device['fingers']} fingers for a {cell_units}-unit cell, "
                              "the bias needs one finger per unit")

    reference_units = REFERENCE_CURRENT_UA / unit_current if unit_current > 0 else 0.0
    if reference_units < 1 or abs(reference_units - round(reference_units)) > 1e-9:
        raise SizingError(f"unit_current_ua: {unit_current} does not divide the {REFERENCE_CURRENT_UA:g} uA "
                          "reference into whole units")

    return {"bias": {
        "pmos": PMOS,
        "nmos": NMOS,
        "reference_units": int(round(reference_units)),
        "replica_units": REPLICA_UNITS,
        "generator_units": GENERATOR_UNITS,
        "tail_units": TAIL_UNITS,
        "output_units": OUTPUT_UNITS,
        "drop": _size(*DROP),
        "sink": _size(*SINK),
        "input": _size(*INPUT),
        "load": _size(*LOAD),
        "link": _size(*LINK),
        "compensation": _size(*COMPENSATION),
        "startup_pull_up": _size(*STARTUP_PULL_UP),
        "startup": _size(*STARTUP),
        "decap_vbp": _size(*DECAP, DECAP_VBP_FINGERS),
        "decap_vcp": _size(*DECAP, DECAP_VCP_FINGERS),
    }}
