import copy
import json
import re
from pathlib import Path

import pytest

from dogleg import ngspice
from dogleg.netlist import bias, render

CASES = Path(__file__).parent / "cases" / "bias"
BENCH = Path(__file__).parent.parent / "benches" / "dac8_bias.sp"
MODELS = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
SIZING = json.loads((CASES / "sizing.json").read_text())

BENCH_FIGURES = ["amp_out_v", "drain_difference_mv", "cell_current_ua", "cell_error_pct", "vbp_v", "vcp_v",
                 "source_vsd_v", "bias_supply_ua", "bias_over_iref_ua",
                 "startup_error_pct", "startup_settle_us"]


def subckt_lines(text, name):
    lines = text.splitlines()
    start = lines.index(next(line for line in lines if line.split()[:2] == [".subckt", name]))
    end = lines.index(f".ends {name}", start)
    return lines[start], lines[start + 1:end]


def bench_deck(netlists, corner):
    headroom = SIZING["headroom"][corner]
    title, body = BENCH.read_text().split("\n", 1)
    header = [title, f".lib {MODELS} {headroom['process']}", f".temp {headroom['temperature_c']:g}",
              f".param vdd={headroom['avdd_v']:g}"]
    cells = "".join(netlists[cell] for cell in ("bias_regulated", "dac8_block", "dac8_steer"))
    return "\n".join(header) + "\n" + cells + body


def garble_missing_current(sizing):
    del sizing["unit_current_ua"]


def garble_length(sizing):
    sizing["unit"]["l_um"] = "long"


def garble_cascode_fingers(sizing):
    sizing["cascode"]["fingers"] = 8


def garble_unit_current(sizing):
    sizing["unit_current_ua"] = 3.0


def garble_device(sizing):
    sizing["switch"]["device"] = bias.NMOS


def garble_bias_missing(sizing):
    del sizing["bias"]


def garble_bias_device(sizing):
    sizing["bias"]["input"]["device"] = bias.PMOS


def garble_odd_tail(sizing):
    sizing["bias"]["tail_units"] = 3


def garble_output_ratio(sizing):
    sizing["bias"]["output"] = dict(sizing["bias"]["output"], w_um=0.84, fingers=2)


@pytest.mark.parametrize("garble, message", [
    (garble_missing_current, "unit_current_ua"),
    (garble_length, "'unit'"),
    (garble_cascode_fingers, "one finger per unit"),
    (garble_unit_current, "do not make the reference current"),
    (garble_device, "drawn for"),
    (garble_bias_missing, "'bias'"),
    (garble_bias_device, "draws"),
    (garble_odd_tail, "does not split"),
    (garble_output_ratio, "copy the load"),
])
def test_garbled_sizing_refused(garble, message):
    sizing = copy.deepcopy(SIZING)
    garble(sizing)
    with pytest.raises(render.SizingError, match=message):
        bias.values(sizing)


def test_sizing_not_a_mapping_refused():
    with pytest.raises(render.SizingError):
        bias.values([SIZING])


def test_subckt_holds_only_the_two_devices():
    text = render.render(SIZING, "test")["bias_regulated"]
    assert text.splitlines()[0] == "* test"
    header, body = subckt_lines(text, "bias_regulated")
    assert header.split()[2:] == ["AVDD", "AVSS", "IREF", "VBP", "VCP"]

    assert body
    for line in body:
        assert line.startswith("X"), f"not a device instance: {line}"
        fields = line.split()
        drain, gate, source, body_net, model = fields[1:6]
        assert model in (bias.PMOS, bias.NMOS), line
        assert body_net == ("AVDD" if model == bias.PMOS else "AVSS"), line
        size = dict(field.split("=") for field in fields[6:])
        assert set(size) == {"W", "L", "mult"} and size["mult"] == "1", line
        assert float(size["W"]) >= 0.42 and float(size["L"]) >= 0.5, line


def test_reference_bank_is_eight_units():
    netlists = render.render(SIZING, "test")
    _, body = subckt_lines(netlists["bias_regulated"], "bias_regulated")
    _, block = subckt_lines(netlists["dac8_block"], "dac8_block")
    model, *sizes = block[0].split()[5:]
    size = dict(field.split("=") for field in sizes)
    unit_size = [model, f"W={size['W']}", f"L={size['L']}", "mult=1"]
    bank = [line.split() for line in body if re.match(r"XREF\d+ ", line)]
    assert len(bank) == 8
    assert all(fields[1:5] == ["REFDRAIN", "IREF", "AVDD", "AVDD"] and fields[5:] == unit_size for fields in bank)


def test_bench_at_tt(tmp_path):
    netlists = render.render(SIZING, "test")
    log = ngspice.run(bench_deck(netlists, "tt"), tmp_path / "bias_tt", "dac8_bias")
    figures = ngspice.read_values(log, BENCH_FIGURES)

    assert abs(figures["drain_difference_mv"]) < 10
    assert abs(figures["cell_current_ua"] / 16 - 1) < 0.01
    assert figures["cell_error_pct"] == pytest.approx((figures["cell_current_ua"] / 16 - 1) * 100, abs=1e-3)
    low, high = SIZING["headroom"]["tt"]["drain_window_v"]
    assert low < figures["source_vsd_v"] < high
    assert abs(figures["startup_error_pct"]) < 1
