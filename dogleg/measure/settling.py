import math
from pathlib import Path

import numpy as np

CODES = 256
HOLD_WINDOW_S = 5e-9
TOLERANCE = 0.30


class SettlingError(ValueError):
    pass


def read_waveforms(path, names=("ioutp", "ioutn")) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    # an ngspice `wrdata file a b` table: time and value for each vector on every line
    path = Path(path)
    names = tuple(names)
    if not names or len(set(names)) != len(names):
        raise SettlingError(f"{path}: the vector names {names!r} must be given once each")
    if not path.is_file():
        raise SettlingError(f"{path}: no waveform file; the bench did not write it")
    columns = 2 * len(names)
    rows = []
    blank = None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        fields = line.split()
        if not fields:
            blank = blank or number
            continue
        if blank:
            raise SettlingError(f"{path} line {blank}: a blank line before more data, so more than one sweep")
        if len(fields) != columns:
            raise SettlingError(f"{path} line {number}: {len(fields)} columns, not {columns} for time and value of {', '.join(names)}")
        try:
            numbers = [float(text) for text in fields]
        except ValueError:
            raise SettlingError(f"{path} line {number}: {line.strip()!r} is not {columns} numbers") from None
        if not all(math.isfinite(value) for value in numbers):
            raise SettlingError(f"{path} line {number}: a value is not finite")
        times = numbers[0::2]
        if any(time != times[0] for time in times[1:]):
            raise SettlingError(f"{path} line {number}: the time columns disagree, {times}")
        if rows and times[0] < rows[-1][0]:
            raise SettlingError(f"{path} line {number}: time {times[0]:g} goes back from {rows[-1][0]:g}")
        # ngspice can write a breakpoint twice; the first of two equal times is kept
        if rows and times[0] == rows[-1][0]:
            continue
        rows.append([times[0]] + numbers[1::2])
    if not rows:
        raise SettlingError(f"{path}: empty, no rows of time and {', '.join(names)}")
    if len(rows) < 3:
        raise SettlingError(f"{path}: {len(rows)} time points, fewer than 3")
    table = np.array(rows)
    return table[:, 0], {name: table[:, index] for index, name in enumerate(names, start=1)}


def checked_trace(time, value) -> tuple[np.ndarray, np.ndarray]:
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.shape != time.shape:
        raise SettlingError(f"time and value must be one-dimensional and of equal length, not {time.shape} and {value.shape}")
    if len(time) < 3:
        raise SettlingError(f"{len(time)} time points, fewer than 3")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise SettlingError("a time or value is not finite")
    if np.any(np.diff(time) <= 0):
        raise SettlingError("time is not strictly increasing")
    return time, value


def settle_time(time, value, edge_time: float, final: float, band: float) -> float:
    time, value = checked_trace(time, value)
    if not (math.isfinite(band) and band > 0):
        raise SettlingError(f"the band must be positive, not {band!r}")
    if not math.isfinite(final):
        raise SettlingError(f"the final value {final!r} is not finite")
    if not time[0] <= edge_time < time[-1]:
        raise SettlingError(f"edge at {edge_time:g} s lies outside the waveform, {time[0]:g} to {time[-1]:g} s")

    after = time > edge_time
    time, error = time[after], value[after] - final
    outside = np.flatnonzero(np.abs(error) > band)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise SettlingError(f"still {abs(error[-1]) / band:.3g} bands from the final value at the end, {time[-1]:g} s")

    # the crossing of the band edge on the side of the last outside sample
    edge = math.copysign(band, error[last])
    fraction = (error[last] - edge) / (error[last] - error[last + 1])
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return float(crossing - edge_time)


def hold_mean(time, value, start: float, end: float) -> float:
    # time-weighted, since the simulator's steps are not uniform
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    return float(np.trapezoid(np.interp(points, time, value), points) / (end - start))


def step_finals(time, waves: dict, edges, hold_window: float = HOLD_WINDOW_S):
    # the three holds, code 0, 255 and 0, and each output's final value in each
    missing = [name for name in ("ioutp", "ioutn") if name not in waves]
    if missing:
        raise SettlingError(f"no waveform for {', '.join(missing)}")
    traces = {name: checked_trace(time, waves[name])[1] for name in ("ioutp", "ioutn")}
    time = np.asarray(time, dtype=float)
    if len(edges) != 2:
        raise SettlingError(f"two edges are needed, 0 to 255 and 255 to 0, not {len(edges)}")
    rise, fall = (float(edge) for edge in edges)
    if not (math.isfinite(hold_window) and hold_window > 0):
        raise SettlingError(f"the hold window must be positive, not {hold_window!r}")
    holds = ((time[0], rise), (rise, fall), (fall, time[-1]))
    for start, end in holds:
        if not end - start >= hold_window:
            raise SettlingError(f"the hold from {start:g} to {end:g} s is shorter than the {hold_window:g} s window")
    finals = {name: [hold_mean(time, trace, end - hold_window, end) for _, end in holds] for name, trace in traces.items()}
    return time, traces, holds, finals


def step_figures(time, waves: dict, edges, lsb_fraction: float, hold_window: float = HOLD_WINDOW_S) -> dict:
    if not (math.isfinite(lsb_fraction) and lsb_fraction > 0):
        raise SettlingError(f"the band must be a positive fraction of an LSB, not {lsb_fraction!r}")
    time, traces, holds, finals = step_finals(time, waves, edges, hold_window)
    (_, rise), (_, fall) = holds[0], holds[1]
    for name, moves in (("ioutp", 1), ("ioutn", -1)):
        low, high, back = finals[name]
        if moves * (high - low) <= 0 or moves * (back - high) >= 0:
            wrong = "0 to 255" if moves * (high - low) <= 0 else "255 to 0"
            raise SettlingError(f"{name} moved the wrong way on the {wrong} step, {low:.4g}, {high:.4g}, {back:.4g} A")

    times = {}
    for name, trace in traces.items():
        low, high, back = finals[name]
        band = lsb_fraction * abs(high - low) / (CODES - 1)
        before = time <= fall
        times[name, "rise"] = settle_time(time[before], trace[before], rise, high, band)
        times[name, "fall"] = settle_time(time, trace, fall, back, band)

    figures = {
        "settle_rise_ns": max(times["ioutp", "rise"], times["ioutn", "rise"]) * 1e9,
        "settle_fall_ns": max(times["ioutp", "fall"], times["ioutn", "fall"]) * 1e9,
        "settle_ioutp_ns": max(times["ioutp", "rise"], times["ioutp", "fall"]) * 1e9,
        "settle_ioutn_ns": max(times["ioutn", "rise"], times["ioutn", "fall"]) * 1e9,
    }
    figures["settle_ns"] = max(figures.values())
    figures["full_scale_ua"] = (finals["ioutp"][1] - finals["ioutp"][0]) * 1e6
    return figures


def compare_prediction(predicted_ns: float, measured_ns: float, tolerance: float = TOLERANCE) -> dict:
    for label, value in (("predicted", predicted_ns), ("measured", measured_ns)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SettlingError(f"the {label} settling time must be a positive number of ns, not {value!r}")
    if not (math.isfinite(tolerance) and tolerance > 0):
        raise SettlingError(f"the tolerance must be positive, not {tolerance!r}")
    ratio = predicted_ns / measured_ns
    return {"ratio": ratio, "verdict": "pass" if abs(ratio - 1) <= tolerance else "fail"}


# the step bench on a schematic has no wiring, so it is held against the prediction without the allowance
PREDICTIONS = {"schematic": "predicted_without_wiring_ns", "extracted": "predicted_ns"}


def settling_equation(sizing: dict) -> dict:
    equations = sizing.get("equations") if isinstance(sizing, dict) else None
    if not isinstance(equations, list):
        raise SettlingError("sizing has no list of equations")
    found = [equation for equation in equations if isinstance(equation, dict) and equation.get("name") == "settling"]
    if len(found) != 1:
        raise SettlingError(f"sizing has {len(found)} settling equations, not one")
    return found[0]


def positive_ns(value) -> bool:
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value) and value > 0


def decoder_allotment_ns(sizing: dict) -> float:
    inputs = settling_equation(sizing).get("inputs")
    value = inputs.get("decoder_s") if isinstance(inputs, dict) else None
    if not positive_ns(value):
        raise SettlingError(f"the settling equation's inputs/decoder_s is not a positive number: {value!r}")
    return float(value) * 1e9


def predicted_settling_ns(sizing: dict, netlist: str = "extracted", decoder_ns: float | None = None) -> float:
    # without decoder_ns this is the sizer's own figure with the decoder allotment
    if netlist not in PREDICTIONS:
        raise SettlingError(f"no prediction for a {netlist!r} netlist, only for {', '.join(PREDICTIONS)}")
    key = PREDICTIONS[netlist]
    result = settling_equation(sizing).get("result")
    value = result.get(key) if isinstance(result, dict) else None
    if not positive_ns(value):
        raise SettlingError(f"the settling equation's result/{key} is not a positive number: {value!r}")
    if decoder_ns is None:
        return float(value)

    # the delay adds to the prediction and the injected charge does not depend on it, so a swap is exact
    if not positive_ns(decoder_ns):
        raise SettlingError(f"the decoder delay must be a positive number of ns, not {decoder_ns!r}")
    predicted = float(value) - decoder_allotment_ns(sizing) + float(decoder_ns)
    if predicted <= 0:
        raise SettlingError(f"result/{key} of {value!r} ns is less than its own decoder allotment")
    return predicted


def kick_lsb(time, waves: dict, edges, hold_window: float = HOLD_WINDOW_S, steps: int = CODES - 1) -> dict:
    # the overshoot against the direction of each step, such as gate charge coupled
    # onto the output, in LSB of that output; the step is steps LSB high
    if isinstance(steps, bool) or not isinstance(steps, int) or steps < 1:
        raise SettlingError(f"a step is a whole number of LSB, not {steps!r}")
    time, traces, holds, finals = step_finals(time, waves, edges, hold_window)
    figures = {}
    for name, trace in traces.items():
        first, high, last = finals[name]
        lsb = abs(high - first) / steps
        if not lsb > 1e-6 * max(abs(first), abs(high)):
            raise SettlingError(f"{name} does not move between code 0 and 255")
        kicks = []
        for (start, end), before, after in ((holds[1], first, high), (holds[2], high, last)):
            inside = (time > start) & (time <= end)
            sense = math.copysign(1.0, after - before)
            kicks.append(max(0.0, float(np.max(sense * (before - trace[inside])))) / lsb)
        figures[f"kick_{name}_lsb"] = max(kicks)
    figures["kick_lsb"] = max(figures.values())
    return figures
