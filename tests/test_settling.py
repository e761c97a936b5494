import math

import numpy as np
import pytest

from dogleg.measure import settling

RISE, FALL, END = 20.25e-9, 120.25e-9, 220e-9
DELAY = 1e-9
TAU = 2.3e-9
FULL_SCALE = 255e-6
# a step of 255 LSB into a band of half an LSB
STEPS_TO_BAND = math.log(510)


def grid(seed=1):
    steps = np.random.default_rng(seed).uniform(0.02e-9, 0.2e-9, 2000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= END]


def output(time, start, end, tau_rise, tau_fall):
    # a single pole from `start` towards `end` after the rise, and back after the fall
    value = np.full_like(time, start)
    rising = time > RISE + DELAY
    value[rising] = end + (start - end) * np.exp(-(time[rising] - RISE - DELAY) / tau_rise)
    turn = end + (start - end) * math.exp(-(FALL - RISE) / tau_rise)
    falling = time > FALL + DELAY
    value[falling] = start + (turn - start) * np.exp(-(time[falling] - FALL - DELAY) / tau_fall)
    return value


def waves(time, rise_p=TAU, fall_p=TAU, rise_n=TAU, fall_n=TAU):
    return {
        "ioutp": output(time, 0.1e-6, FULL_SCALE + 0.1e-6, rise_p, fall_p),
        "ioutn": output(time, FULL_SCALE, 0.0, rise_n, fall_n),
    }


def expected_ns(tau):
    return (DELAY + tau * STEPS_TO_BAND) * 1e9


def wrdata(path, time, columns):
    lines = ["".join(f" {t:.9e} {value:.9e}" for value in values) for t, *values in zip(time, *columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_exponential_rise_and_fall():
    time = grid()
    figures = settling.step_figures(time, waves(time), (RISE, FALL), 0.5)
    for name in ("settle_ns", "settle_rise_ns", "settle_fall_ns", "settle_ioutp_ns", "settle_ioutn_ns"):
        assert figures[name] == pytest.approx(expected_ns(TAU), abs=0.01)
    assert figures["full_scale_ua"] == pytest.approx(255.0, abs=1e-6)


@pytest.mark.parametrize("target_ns, passes", [(40.5, False), (39.5, True)])
def test_just_past_and_just_under_40ns(target_ns, passes):
    tau = (target_ns * 1e-9 - DELAY) / STEPS_TO_BAND
    time = grid()
    figures = settling.step_figures(time, waves(time, tau, tau, tau, tau), (RISE, FALL), 0.5)
    assert figures["settle_ns"] == pytest.approx(target_ns, abs=0.02)
    assert (figures["settle_ns"] <= 40.0) is passes


def test_swapped_outputs_are_caught():
    time = grid()
    swapped = waves(time)
    swapped = {"ioutp": swapped["ioutn"], "ioutn": swapped["ioutp"]}
    with pytest.raises(settling.SettlingError, match="ioutp moved the wrong way on the 0 to 255 step"):
        settling.step_figures(time, swapped, (RISE, FALL), 0.5)


@pytest.mark.parametrize("slow", ["ioutp", "ioutn"])
def test_slower_output_sets_the_figure(slow):
    slow_tau = 3.1e-9
    time = grid()
    taus = {"rise_p": TAU, "fall_p": TAU, "rise_n": TAU, "fall_n": TAU}
    taus.update({"rise_p": slow_tau, "fall_p": slow_tau} if slow == "ioutp" else {"rise_n": slow_tau, "fall_n": slow_tau})
    figures = settling.step_figures(time, waves(time, **taus), (RISE, FALL), 0.5)
    fast = "ioutn" if slow == "ioutp" else "ioutp"
    assert figures[f"settle_{slow}_ns"] == pytest.approx(expected_ns(slow_tau), abs=0.01)
    assert figures[f"settle_{fast}_ns"] == pytest.approx(expected_ns(TAU), abs=0.01)
    assert figures["settle_ns"] == figures[f"settle_{slow}_ns"]


@pytest.mark.parametrize("slow", ["rise", "fall"])
def test_slower_step_sets_the_figure(slow):
    # rise and fall are named by IOUTP, so IOUTN is slow on its own falling step for "rise"
    slow_tau = 3.1e-9
    time = grid()
    taus = {"rise_p": slow_tau, "rise_n": slow_tau} if slow == "rise" else {"fall_p": slow_tau, "fall_n": slow_tau}
    figures = settling.step_figures(time, waves(time, **taus), (RISE, FALL), 0.5)
    fast = "fall" if slow == "rise" else "rise"
    assert figures[f"settle_{slow}_ns"] == pytest.approx(expected_ns(slow_tau), abs=0.01)
    assert figures[f"settle_{fast}_ns"] == pytest.approx(expected_ns(TAU), abs=0.01)
    assert figures["settle_ns"] == figures[f"settle_{slow}_ns"]


def test_crossing_is_interpolated_between_samples():
    # outside at 1 ns by 10, inside at 2 ns: the band edge at 1 is crossed at 1.9 ns
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-9
    value = np.array([0.0, 0.0, 10.0, 10.5, 10.2])
    assert settling.settle_time(time, value, 0.5e-9, 10.0, 1.0) == pytest.approx(1.4e-9)
    assert settling.settle_time(time, value, 2.5e-9, 10.0, 1.0) == 0.0


def test_unsettled_at_the_end_is_refused():
    time = grid()
    value = 1 - np.exp(-time / 100e-9)
    with pytest.raises(settling.SettlingError, match="at the end"):
        settling.settle_time(time, value, 0.0, 1.0, 1e-3)


@pytest.mark.parametrize("edge, band", [(-1e-9, 0.1), (END + 1e-9, 0.1), (RISE, 0.0), (RISE, -0.1)])
def test_bad_edge_or_band_is_refused(edge, band):
    time = grid()
    with pytest.raises(settling.SettlingError):
        settling.settle_time(time, np.zeros_like(time), edge, 0.0, band)


def test_wrdata_file_round_trip(tmp_path):
    time = grid()
    traces = waves(time)
    path = wrdata(tmp_path / "step.txt", time, (traces["ioutp"], traces["ioutn"]))
    read_time, read = settling.read_waveforms(path, names=("ioutp", "ioutn"))
    assert np.allclose(read_time, time, rtol=1e-8)
    assert np.allclose(read["ioutn"], traces["ioutn"], rtol=1e-8, atol=1e-18)
    figures = settling.step_figures(read_time, read, (RISE, FALL), 0.5)
    assert figures["settle_ns"] == pytest.approx(expected_ns(TAU), abs=0.01)


def test_duplicated_breakpoint_is_dropped(tmp_path):
    path = tmp_path / "step.txt"
    path.write_text(" 0 1 0 2\n 1e-9 1 1e-9 2\n 1e-9 1 1e-9 2\n 2e-9 3 2e-9 4\n")
    time, read = settling.read_waveforms(path)
    assert list(time) == [0.0, 1e-9, 2e-9]
    assert list(read["ioutn"]) == [2.0, 2.0, 4.0]


GOOD = [" 0 1 0 2", " 1e-9 1 1e-9 2", " 2e-9 3 2e-9 4"]


@pytest.mark.parametrize(
    "lines, message",
    [
        ([], "empty"),
        (GOOD[:2], "fewer than 3"),
        (GOOD[:1] + [" 1e-9 1 1e-9"] + GOOD[2:], "line 2: 3 columns"),
        (GOOD[:1] + [" 1e-9 1 1e-9 oops"] + GOOD[2:], "line 2: .* is not 4 numbers"),
        (GOOD[:1] + [" 1e-9 nan 1e-9 2"] + GOOD[2:], "line 2: a value is not finite"),
        (GOOD[:1] + [" 1e-9 1 1.1e-9 2"] + GOOD[2:], "line 2: the time columns disagree"),
        (GOOD[:2] + [" 0.5e-9 3 0.5e-9 4"], "line 3: time .* goes back"),
        (GOOD[:2] + [""] + GOOD[2:], "line 3: a blank line"),
    ],
)
def test_garbled_files_are_refused(tmp_path, lines, message):
    path = tmp_path / "step.txt"
    path.write_text("\n".join(lines))
    with pytest.raises(settling.SettlingError, match=message):
        settling.read_waveforms(path)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(settling.SettlingError, match="no waveform file"):
        settling.read_waveforms(tmp_path / "step.txt")


@pytest.mark.parametrize("ratio, verdict", [(1.29, "pass"), (1.31, "fail"), (0.71, "pass"), (0.69, "fail")])
def test_prediction_just_inside_and_just_past_30_percent(ratio, verdict):
    result = settling.compare_prediction(ratio * 20.0, 20.0)
    assert result["ratio"] == pytest.approx(ratio)
    assert result["verdict"] == verdict


@pytest.mark.parametrize("predicted, measured", [(0.0, 20.0), (-5.0, 20.0), (20.0, math.nan), (math.inf, 20.0)])
def test_prediction_refuses_bad_numbers(predicted, measured):
    with pytest.raises(settling.SettlingError):
        settling.compare_prediction(predicted, measured)


def test_predicted_settling_from_sizing():
    result = {"predicted_ns": 17.6, "predicted_without_wiring_ns": 16.1}
    sizing = {"equations": [{"name": "tail", "inputs": {}, "result": {}},
                            {"name": "settling", "inputs": {"decoder_s": 3e-9}, "result": result}]}
    assert settling.predicted_settling_ns(sizing) == 17.6
    assert settling.predicted_settling_ns(sizing, "extracted") == 17.6
    assert settling.predicted_settling_ns(sizing, "schematic") == 16.1
    assert settling.decoder_allotment_ns(sizing) == pytest.approx(3.0)
    with pytest.raises(settling.SettlingError, match="layout"):
        settling.predicted_settling_ns(sizing, "layout")


def test_a_measured_decoder_delay_replaces_the_allotment():
    result = {"predicted_ns": 17.6, "predicted_without_wiring_ns": 16.1}
    sizing = {"equations": [{"name": "settling", "inputs": {"decoder_s": 3e-9}, "result": result}]}
    assert settling.predicted_settling_ns(sizing, "extracted", 0.5) == pytest.approx(15.1)
    assert settling.predicted_settling_ns(sizing, "schematic", 0.5) == pytest.approx(13.6)
    assert settling.predicted_settling_ns(sizing, "schematic", 3.5) == pytest.approx(16.6)


@pytest.mark.parametrize(
    "sizing",
    [{}, {"equations": []}, {"equations": [{"name": "settling", "result": {}}]}, {"equations": [{"name": "settling", "result": {"predicted_ns": "17"}}]}],
)
def test_predicted_settling_missing_or_garbled(sizing):
    with pytest.raises(settling.SettlingError):
        settling.predicted_settling_ns(sizing)


@pytest.mark.parametrize("inputs, decoder_ns, message", [
    ({}, 0.5, "inputs/decoder_s"),
    ({"decoder_s": "3e-9"}, 0.5, "inputs/decoder_s"),
    ({"decoder_s": 3e-9}, 0.0, "decoder delay"),
    ({"decoder_s": 3e-9}, math.nan, "decoder delay"),
    ({"decoder_s": 3e-9}, "0.5", "decoder delay"),
    ({"decoder_s": 20e-9}, 0.5, "less than its own decoder allotment"),
])
def test_a_garbled_allotment_or_delay_is_refused(inputs, decoder_ns, message):
    sizing = {"equations": [{"name": "settling", "inputs": inputs, "result": {"predicted_ns": 17.6}}]}
    with pytest.raises(settling.SettlingError, match=message):
        settling.predicted_settling_ns(sizing, "extracted", decoder_ns)


def kicked(time, wave, at, depth, width=1e-9):
    # a dip of `depth` against the step, for `width` after the edge
    wave = wave.copy()
    window = (time > at) & (time < at + width)
    wave[window] -= depth
    return wave


@pytest.mark.parametrize("kick_p, kick_n", [(30.0, 10.0), (10.0, 30.0)])
def test_kick_takes_the_larger_output_in_both_orders(kick_p, kick_n):
    time = grid()
    lsb = FULL_SCALE / 255
    traces = waves(time)
    traces["ioutp"] = kicked(time, traces["ioutp"], RISE, kick_p * lsb)
    # ioutn falls on the rise, so a kick against it goes up
    traces["ioutn"] = kicked(time, traces["ioutn"], RISE, -kick_n * lsb)
    figures = settling.kick_lsb(time, traces, (RISE, FALL))
    assert figures["kick_ioutp_lsb"] == pytest.approx(kick_p, rel=0.01)
    assert figures["kick_ioutn_lsb"] == pytest.approx(kick_n, rel=0.01)
    assert figures["kick_lsb"] == pytest.approx(max(kick_p, kick_n), rel=0.01)


def test_kick_is_zero_without_overshoot_against_the_step():
    time = grid()
    assert settling.kick_lsb(time, waves(time), (RISE, FALL))["kick_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_kick_refuses_a_flat_output():
    time = grid()
    traces = waves(time)
    traces["ioutn"] = np.full_like(time, 1e-6)
    with pytest.raises(settling.SettlingError, match="does not move"):
        settling.kick_lsb(time, traces, (RISE, FALL))
