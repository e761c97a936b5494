import math

import numpy as np
import pytest

from dogleg.measure import settling, spectrum

SAMPLES, CYCLES = 64, 7
PERIOD = 50e-9
TAU = 2.3e-9
AMPLITUDE = 127.5
INDEX = np.arange(SAMPLES)


def sine(*harmonics):
    values = AMPLITUDE + AMPLITUDE * np.sin(2 * np.pi * CYCLES * INDEX / SAMPLES)
    for order, level_db in harmonics:
        values += AMPLITUDE * 10 ** (level_db / 20) * np.sin(2 * np.pi * order * CYCLES * INDEX / SAMPLES + 0.3)
    return values


def quantised():
    return np.round(sine())


def pole(breaks, levels, time):
    # a piecewise constant current into a single pole, exact at every time point
    start = np.empty(len(breaks))
    start[0] = levels[0]
    for index in range(1, len(breaks)):
        start[index] = levels[index - 1] + (start[index - 1] - levels[index - 1]) * math.exp(-(breaks[index] - breaks[index - 1]) / TAU)
    segment = np.searchsorted(breaks, time, side="right") - 1
    return levels[segment] + (start[segment] - levels[segment]) * np.exp(-(time - breaks[segment]) / TAU)


def held(codes, glitch_lsb=0.0, glitch_s=3e-9, seed=5):
    # two records, the first to let the pole forget its start; steps dense after each edge as a simulator takes them
    codes = np.tile(codes, 2)
    breaks, levels = [], []
    for index, code in enumerate(codes):
        crossing = index > 0 and (codes[index - 1] < 63.5) != (code < 63.5)
        if glitch_lsb and crossing:
            breaks += [index * PERIOD, index * PERIOD + glitch_s]
            levels += [code - glitch_lsb, code]
        else:
            breaks.append(index * PERIOD)
            levels.append(code)
    rng = np.random.default_rng(seed)
    offsets = np.geomspace(0.02e-9, 49.5e-9, 40) * rng.uniform(0.9, 1.0, (len(codes), 1))
    time = np.arange(len(codes))[:, None] * PERIOD + np.hstack((np.zeros((len(codes), 1)), np.full((len(codes), 1), glitch_s), offsets))
    time = np.unique(np.append(time, len(codes) * PERIOD))
    return time, pole(np.array(breaks), np.array(levels, dtype=float), time)


def measured(codes, **glitch):
    time, value = held(codes, **glitch)
    return spectrum.sfdr_waveform(time, value, SAMPLES * PERIOD, PERIOD, SAMPLES, CYCLES)


def test_third_harmonic_at_minus_50db():
    figures = spectrum.sfdr_sampled(sine((3, -50.0)), CYCLES)
    assert figures["sfdr_db"] == pytest.approx(50.0, abs=0.5)
    assert figures["spur_bin"] == 21 and figures["fundamental_bin"] == CYCLES


def test_fifth_harmonic_folds_to_bin_29():
    figures = spectrum.sfdr_sampled(sine((5, -50.0)), CYCLES)
    assert figures["spur_bin"] == 29
    assert figures["sfdr_db"] == pytest.approx(50.0, abs=0.5)


def test_nyquist_bin_reads_its_whole_amplitude():
    values = sine() + AMPLITUDE * 10 ** (-50 / 20) * np.cos(np.pi * INDEX)
    figures = spectrum.sfdr_sampled(values, CYCLES)
    assert figures["spur_bin"] == 32
    assert figures["sfdr_db"] == pytest.approx(50.0, abs=1e-6)


@pytest.mark.parametrize("level_db, passes", [(-49.9, False), (-50.1, True)])
def test_just_past_50db_either_way(level_db, passes):
    figures = spectrum.sfdr_sampled(sine((3, level_db)), CYCLES)
    assert figures["sfdr_db"] == pytest.approx(-level_db, abs=1e-6)
    assert (figures["sfdr_db"] > 50.0) is passes


@pytest.mark.parametrize("third_db, fifth_db, bin_, sfdr_db", [(-55.0, -60.0, 21, 55.0), (-60.0, -55.0, 29, 55.0)])
def test_larger_of_two_spurs_is_reported(third_db, fifth_db, bin_, sfdr_db):
    figures = spectrum.sfdr_sampled(sine((3, third_db), (5, fifth_db)), CYCLES)
    assert figures["spur_bin"] == bin_
    assert figures["sfdr_db"] == pytest.approx(sfdr_db, abs=1e-6)


def test_clean_sine_reads_the_cap():
    assert spectrum.sfdr_sampled(sine(), CYCLES)["sfdr_db"] == spectrum.SFDR_CAP_DB


def test_eight_bit_quantised_sine():
    # 54.97 dB, largest spur at bin 17
    figures = spectrum.sfdr_sampled(quantised(), CYCLES)
    assert figures["sfdr_db"] > 54.5


def test_held_waveform_agrees_with_the_samples():
    # the hold's sinc droop lowers bin 14 by 0.5 dB against bin 7
    codes = sine((2, -50.0))
    sampled = spectrum.sfdr_sampled(codes, CYCLES)
    continuous = measured(codes)
    assert continuous["spur_bin"] == sampled["spur_bin"] == 14
    assert continuous["spur_hz"] == pytest.approx(14 / (SAMPLES * PERIOD))
    assert continuous["sfdr_db"] == pytest.approx(sampled["sfdr_db"], abs=1.0)


def test_glitch_shows_in_the_waveform_only():
    codes = quantised()
    time, value = held(codes, glitch_lsb=60.0)
    late = np.interp(SAMPLES * PERIOD + (INDEX + 0.9) * PERIOD, time, value)
    sampled = spectrum.sfdr_sampled(late, CYCLES)
    continuous = spectrum.sfdr_waveform(time, value, SAMPLES * PERIOD, PERIOD, SAMPLES, CYCLES)
    assert sampled["sfdr_db"] == pytest.approx(spectrum.sfdr_sampled(codes, CYCLES)["sfdr_db"], abs=0.01)
    assert continuous["sfdr_db"] < sampled["sfdr_db"] - 10


def test_waveform_file(tmp_path):
    time, value = held(sine((2, -50.0)))
    lines = [f" {t:.12e} {p:.12e} {t:.12e} {255 - p:.12e}" for t, p in zip(time, value)]
    path = tmp_path / "sine.txt"
    path.write_text("\n".join(lines) + "\n")
    time, waves = settling.read_waveforms(path)
    figures = spectrum.sfdr_waveform(time, waves["ioutn"], SAMPLES * PERIOD, PERIOD, SAMPLES, CYCLES)
    assert figures["sfdr_db"] == pytest.approx(measured(sine((2, -50.0)))["sfdr_db"], abs=1e-6)


@pytest.mark.parametrize("samples, cycles", [(64, 8), (64, 0), (64, 32), (64, 33), (64, 7.0)])
def test_incoherent_or_out_of_range_bins_are_refused(samples, cycles):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.coherent_bin(samples, cycles)


def test_sampled_refusals():
    with pytest.raises(spectrum.SpectrumError, match="not where expected"):
        spectrum.sfdr_sampled(sine(), 5)
    with pytest.raises(spectrum.SpectrumError, match="not finite"):
        spectrum.sfdr_sampled(np.where(INDEX == 10, np.nan, sine()), CYCLES)
    with pytest.raises(spectrum.SpectrumError, match="at least 8"):
        spectrum.sfdr_sampled(sine()[:7], 3)


def test_waveform_refusals():
    time, value = held(sine())
    start = SAMPLES * PERIOD
    with pytest.raises(spectrum.SpectrumError, match="not where expected"):
        spectrum.sfdr_waveform(time, value, start, PERIOD, SAMPLES, 5)
    with pytest.raises(spectrum.SpectrumError, match="not finite"):
        spectrum.sfdr_waveform(time, np.where(time == time[100], np.nan, value), start, PERIOD, SAMPLES, CYCLES)
    with pytest.raises(spectrum.SpectrumError, match="not inside"):
        spectrum.sfdr_waveform(time, value, start + PERIOD, PERIOD, SAMPLES, CYCLES)
    with pytest.raises(spectrum.SpectrumError, match="not inside"):
        spectrum.sfdr_waveform(time + 1e-9, value, 0.0, PERIOD, SAMPLES, CYCLES)
    with pytest.raises(spectrum.SpectrumError, match="Nyquist"):
        spectrum.sfdr_waveform(time, value, start, PERIOD, SAMPLES, CYCLES, points_per_period=8, f_max=81e6)
    with pytest.raises(spectrum.SpectrumError, match="strictly increasing"):
        spectrum.sfdr_waveform(time[::-1], value, start, PERIOD, SAMPLES, CYCLES)
