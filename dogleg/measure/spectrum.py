import math

import numpy as np

# a clean float sine leaves spurs near -300 dB; anything past this, or no spur at all, reads as the cap
SFDR_CAP_DB = 200.0
MINIMUM_SAMPLES = 8
POINTS_PER_PERIOD = 64
F_MAX_HZ = 10e6


class SpectrumError(ValueError):
    pass


def whole(label: str, value) -> int:
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise SpectrumError(f"{label} must be a whole number, not {value!r}")
    return int(value)


def coherent_bin(samples: int, cycles: int) -> int:
    samples, cycles = whole("samples", samples), whole("cycles", cycles)
    if not 0 < cycles < samples / 2:
        raise SpectrumError(f"{cycles} cycles in {samples} samples is not between 0 and half the samples")
    if math.gcd(samples, cycles) != 1:
        raise SpectrumError(f"{cycles} cycles and {samples} samples share a factor, so codes repeat within the record")
    return cycles


def amplitudes(values: np.ndarray) -> np.ndarray:
    # one-sided amplitudes; the Nyquist bin of an even record has no mirror, so it is not doubled
    spectrum = np.abs(np.fft.rfft(values))
    spectrum[1:] *= 2
    if len(values) % 2 == 0:
        spectrum[-1] /= 2
    return spectrum / len(values)


def figures(spectrum: np.ndarray, fundamental: int, spur_bins: np.ndarray) -> dict:
    spur_bins = spur_bins[spur_bins != fundamental]
    if spur_bins.size == 0:
        raise SpectrumError("no bins left for spurs")
    worst = int(spur_bins[np.argmax(spectrum[spur_bins])])
    if not spectrum[fundamental] > spectrum[worst]:
        raise SpectrumError(f"bin {worst} is as large as bin {fundamental}; the sine is not where expected")
    if spectrum[worst] == 0:
        sfdr = SFDR_CAP_DB
    else:
        sfdr = min(SFDR_CAP_DB, 20 * math.log10(spectrum[fundamental] / spectrum[worst]))
    return {"sfdr_db": sfdr, "spur_bin": worst, "fundamental_bin": fundamental}


def sfdr_sampled(values, cycles: int) -> dict:
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < MINIMUM_SAMPLES:
        raise SpectrumError(f"a record of at least {MINIMUM_SAMPLES} samples is needed, not shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise SpectrumError("a sample is not finite")
    fundamental = coherent_bin(len(values), cycles)
    spectrum = amplitudes(values)
    return figures(spectrum, fundamental, np.arange(1, len(spectrum)))


def sfdr_waveform(time, value, start: float, period: float, samples: int, cycles: int, points_per_period: int = POINTS_PER_PERIOD, f_max: float = F_MAX_HZ) -> dict:
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.shape != time.shape or len(time) < 2:
        raise SpectrumError(f"time and value must be one-dimensional and of equal length, not {time.shape} and {value.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise SpectrumError("a time or value is not finite")
    if np.any(np.diff(time) <= 0):
        raise SpectrumError("time is not strictly increasing")
    if not (math.isfinite(period) and period > 0):
        raise SpectrumError(f"the update period must be positive, not {period!r}")
    fundamental = coherent_bin(samples, cycles)
    points_per_period = whole("points per period", points_per_period)
    if points_per_period < 2:
        raise SpectrumError(f"{points_per_period} points per period cannot hold a step")
    span = samples * period
    # a stop time equal to the window's end may round a hair short of it
    slack = 1e-9 * span
    if not (math.isfinite(start) and time[0] <= start and start + span <= time[-1] + slack):
        raise SpectrumError(f"the window {start:g} to {start + span:g} s is not inside the waveform, {time[0]:g} to {time[-1]:g} s")
    nyquist = points_per_period / (2 * period)
    if not 0 < f_max <= nyquist:
        raise SpectrumError(f"f_max {f_max:g} Hz is not between 0 and the grid's Nyquist frequency, {nyquist:g} Hz")

    grid = start + np.arange(samples * points_per_period) * (period / points_per_period)
    spectrum = amplitudes(np.interp(grid, time, value))

    # the relative margin keeps a bin that sits on f_max, such as the update rate's Nyquist
    last = math.floor(f_max * span * (1 + 1e-9))
    result = figures(spectrum, fundamental, np.arange(1, last + 1))
    result["spur_hz"] = result["spur_bin"] / span
    return result

