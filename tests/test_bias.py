import copy
import json
from pathlib import Path

import pytest

from dogleg import ngspice
from dogleg.netlist import bias, render

CASES = Path(__file__).parent / "cases" / "bias"
BENCH = Path(__file__).parent.parent / "benches" / "dac8_bias.sp"
RESTART = Path(__file__).parent.parent / "benches" / "dac8_bias_restart.sp"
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


def bench_deck(netlists, corner, bench=BENCH):
    headroom = SIZING["headroom"][corner]
    title, body = bench.read_text().split("\n", 1)
    header = [title, f".lib {MODELS} {headroom['process']}", f".temp {headroom['temperature_c']:g}",
              f".param vdd={headroom['avdd_v']:g}"]
    cells = "".join(netlists[cell] for cell in ("bias_regulated", "dac8_reference_row", "dac8_block", "dac8_steer"))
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
    assert header.split()[2:] == ["AVDD", "AVSS", "IREF", "REFDRAIN", "VBP", "VCP"]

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


def test_reference_bank_is_eight_units_in_the_source_array():
    netlists = render.render(SIZING, "test")
    _, body = subckt_lines(netlists["bias_regulated"], "bias_regulated")
    assert not [line for line in body if line.split()[1:4] == ["REFDRAIN", "IREF", "AVDD"]]

    # two rows of four units, each unit the array's own
    _, block = subckt_lines(netlists["dac8_block"], "dac8_block")
    model, width, length = block[0].split()[5:8]
    header, row = subckt_lines(netlists["dac8_reference_row"], "dac8_reference_row")
    assert header.split()[2:] == ["AVDD", "IREF", "REFDRAIN"]
    unit = ["XU", "REFDRAIN", "IREF", "AVDD", "AVDD", model, width, length, "mult=4", "m=4"]
    assert [line.split() for line in row] == [unit]
    for cell in ("dac8_sources", "array"):
        _, holder = subckt_lines(netlists[cell], cell)
        rows = [line for line in holder if line.endswith(" dac8_reference_row")]
        assert rows == ["XR0 AVDD IREF REFDRAIN dac8_reference_row", "XR1 AVDD IREF REFDRAIN dac8_reference_row"], cell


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


def test_restart_bench_at_tt(tmp_path):
    # without uic, so that .ic reaches every piece of a net in an rc extraction
    assert not [line for line in RESTART.read_text().splitlines() if line.startswith("tran") and "uic" in line.split()]
    netlists = render.render(SIZING, "test")
    log = ngspice.run(bench_deck(netlists, "tt", RESTART), tmp_path / "restart_tt", "dac8_bias_restart")
    figures = ngspice.read_values(log, ["restart_vbp_error_mv", "restart_ampout_error_mv", "restart_settle_us"])
    assert abs(figures["restart_vbp_error_mv"]) < 1 and abs(figures["restart_ampout_error_mv"]) < 1
    assert 0 < figures["restart_settle_us"] < 1
