# -----------------------------------------------------------------------------
# test_logic_rounding.py    DTC code rounding in a near-integer channel
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from test_accumulator import (ACCUMULATOR, CASES, Reference, compile_bench, ideal_code, pairs,
                              scaled_gain, trace_accumulator)

# P = 14 + 1/64 puts the residue sawtooth, and with plain rounding the code
# error, at 250 MHz / 64 = 3.9 MHz, inside the 4 MHz loop bandwidth. Error
# feedback leaves the first difference of a bounded error, which scales a
# tone at 3.9 MHz by 2 sin(pi / 64) = 0.098.
FREQ_WORD = 917504 + 1024
GAIN_WORD = 213333
PERIOD = 64
CLOCKS = 10 * PERIOD


@pytest.fixture(scope="module")
def codes():
    bench = compile_bench("accumulator_tb", [ACCUMULATOR, CASES / "accumulator_tb.sv"])
    rows = trace_accumulator(bench, freq_word=FREQ_WORD, gain_word=GAIN_WORD, hold_clocks=1,
                             run_clocks=CLOCKS)
    held = pairs(rows, {"hold"})
    assert len(held) == 1
    steps = [code for pair in held + pairs(rows, {"run"}) for _, code in pair]
    reference = Reference(FREQ_WORD, GAIN_WORD)
    residues = [reference.step()[2] for _ in steps]
    gain = scaled_gain(FREQ_WORD, GAIN_WORD)
    exact = np.array([(residue >> 2) * gain / (1 << 17) for residue in residues])
    plain = np.array([((residue >> 2) * gain + (1 << 16)) >> 17 for residue in residues])
    ideal = np.array([ideal_code(residue, FREQ_WORD, GAIN_WORD) for residue in residues])
    assert np.max(np.abs(exact - ideal)) < 0.15
    return np.array(steps), plain, exact


def tone(error, period=PERIOD):
    phase = np.exp(-2j * np.pi * np.arange(len(error)) / period)
    return 2 * abs(np.sum(error * phase)) / len(error)


def in_band(error, band=4e6 / 250e6):
    spectrum = np.fft.rfft(error) / len(error)
    frequency = np.fft.rfftfreq(len(error))
    return np.sqrt(2 * np.sum(np.abs(spectrum[(frequency > 0) & (frequency <= band)]) ** 2))


def test_error_feedback_keeps_the_running_error_bounded(codes):
    # from residue 0 the sum of the code errors is minus the error carried on
    steps, plain, exact = codes
    assert np.max(np.abs(np.cumsum(steps - exact))) <= 0.5
    assert np.max(np.abs(steps - exact)) <= 1.0
    assert np.max(np.abs(np.cumsum(plain - exact))) > 2


def test_error_feedback_removes_the_in_band_tone(codes):
    steps, plain, exact = codes
    # plain rounding leaves 0.048 code at 3.9 MHz and 0.034 code rms in band
    assert tone(plain - exact) > 0.03
    assert tone(steps - exact) <= 0.1 * tone(plain - exact)
    assert in_band(steps - exact) <= 0.2 * in_band(plain - exact)
