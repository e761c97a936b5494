from dogleg.netlist.render import SizingError, device_entry
from dogleg.sizing.kit import NMOS, PMOS

DEVICES = {
    "drop": PMOS, "sink": NMOS, "input": NMOS, "load": PMOS, "output": PMOS,
    "link": NMOS, "compensation": PMOS, "decap_vbp": PMOS, "decap_vcp": PMOS,
}
UNITS = ("reference_units", "generator_units", "replica_units", "tail_units", "output_units")
# parts that may be left out when their equation asks for none
OPTIONAL = ("compensation",)


def _device(bias, key):
    entry = bias.get(key)
    if key in OPTIONAL and isinstance(entry, dict) and entry.get("fingers") == 0:
        return {"device": DEVICES[key], "fingers": 0, "finger_um": "0", "l_um": "0"}
    device = device_entry(bias, key)
    if device["device"] != DEVICES[key]:
        raise SizingError(f"bias.{key}: the bias draws {DEVICES[key]} here, not {device['device']}")
    return device


def values(sizing):
    try:
        cell_units = int(sizing["cell_units"])
        unit_current = float(sizing["unit_current_ua"])
        bias = sizing["bias"]
        counts = {key: int(bias[key]) for key in UNITS}
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise SizingError(f"sizing entries 'cell_units', 'unit_current_ua' and 'bias' are missing or garbled ({error!r})") from error
    if not isinstance(bias, dict):
        raise SizingError("sizing entry 'bias' is not a table")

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

    for key, count in counts.items():
        if count < 1:
            raise SizingError(f"bias.{key}: {count}, at least one unit is needed")
    if counts["tail_units"] % 2:
        raise SizingError(f"bias.tail_units: {counts['tail_units']} does not split between the input pair")
    if unit_current <= 0 or "reference_current_ua" in sizing and \
            abs(counts["reference_units"] * unit_current - float(sizing["reference_current_ua"])) > 1e-9:
        raise SizingError(f"bias.reference_units: {counts['reference_units']} units of {unit_current} uA "
                          "do not make the reference current")

    devices = {key: _device(bias, key) for key in DEVICES}
    if devices["output"]["fingers"] * counts["tail_units"] // 2 != counts["output_units"] * devices["load"]["fingers"]:
        raise SizingError("bias.output: its fingers must copy the load at the output-to-tail current ratio")
    return {"bias": {"pmos": PMOS, "nmos": NMOS, **counts, **devices}}
