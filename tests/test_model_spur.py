# -----------------------------------------------------------------------------
# test_model_spur.py    Fractional spurs of the model
# -----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from alloq.model import spur
from alloq.model.params import LoopParams
from alloq.model.response import ModelError, closed_loop

LSB = 0.48e-12


def params():
    return LoopParams(dtc_lsb=LSB)


def test_frequency_word():
    assert spur.frequency_word(14.3) == (14, 19661)
    assert spur.frequency_word(13.7) == (13, 45875)
    assert spur.frequency_word(14 - 1 / 65536) == (13, 65535)
    with pytest.raises(ModelError):
        spur.frequency_word(15.5)


def test_error_feedback_removes_rounding_average():
    residue = spur.residues(1)[:4096]
    plain = spur.dtc_codes(residue, 8333.0, 14.0, error_feedback=False)
    shaped = spur.dtc_codes(residue, 8333.0, 14.0, error_feedback=True)
    ideal = residue / 65536 * 8333.0 / 14.0
    assert abs(np.mean(shaped - ideal)) < 0.01
    assert np.max(np.abs(plain - ideal)) <= 0.5 + 1e-12


def test_sinusoidal_inl_known_spur():
    # INL A sin(2 pi c / C), with C the codes of one divider period, makes
    # e_n = A sin(2 pi alpha n): one tone of A at alpha f_ref. Then
    # dBc = 20 log10(pi f_out A |H|). A = 0.445 ps at P = 14 + 1/512 gives
    # about -40 dBc at 7.0 GHz.
    p = 14 + 1 / 512
    loop = params()
    span = loop.t_ref / LSB / p
    codes = np.arange(0, 1024)
    amplitude = 0.445e-12
    inl = amplitude * np.sin(2 * np.pi * codes / span)
    level, offset = spur.worst_tone(p, loop, codes, inl, 0.0)
    assert offset == pytest.approx(250e6 / 512, rel=1e-9)
    response = abs(closed_loop(offset, loop, 2 * p))
    expected = 20 * math.log10(math.pi * 2 * p * 250e6 * amplitude * response)
    assert level == pytest.approx(expected, abs=0.2)
    assert level == pytest.approx(-40.0 + 20 * math.log10(2 * p / 28.6 * response), abs=0.3)


def test_gain_error_sawtooth_tone():
    # g = 1% leaves a sawtooth of g T_ref / P, whose fundamental is 1/pi of
    # the peak to peak
    p = 14 + 1 / 512
    loop = params()
    error = spur.timing_error(p, loop, np.array([0, 1023]), np.zeros(2), 0.01, True)
    frequency, amplitude = spur.tones(error, loop.f_ref)
    sawtooth = 0.01 * loop.t_ref / p
    assert amplitude[0] == pytest.approx(sawtooth / math.pi, rel=0.03)


def test_tones_of_known_sequence():
    n = np.arange(64)
    sequence = 2.0 * np.cos(2 * np.pi * 4 * n / 64) + 0.5 * np.cos(2 * np.pi * 9 * n / 64) + 7
    frequency, amplitude = spur.tones(sequence, 64.0)
    assert amplitude[3] == pytest.approx(2.0)
    assert amplitude[8] == pytest.approx(0.5)
    assert frequency[3] == pytest.approx(4.0)


def test_garbled_sequence_fails():
    with pytest.raises(ModelError):
        spur.tones(np.array([1.0, np.nan, 2.0]), 250e6)
    with pytest.raises(ModelError):
        spur.tones(np.array([]), 250e6)


def test_worst_in_both_orders():
    low = ("14.3", -55.0, 1e6)
    high = ("14+1/64", -42.5, 3.9e6)
    assert spur.worst([low, high]) == high
    assert spur.worst([high, low]) == high


def test_worst_rejects_missing_or_garbled():
    with pytest.raises(ModelError):
        spur.worst([])
    with pytest.raises(ModelError):
        spur.worst([("14.3", float("nan"), 1e6)])
    with pytest.raises(ModelError):
        spur.worst([("14.3", "-50", 1e6)])


def test_sweep_covers_the_named_channels():
    channels = spur.sweep_channels(2e6, 250e6)
    values = set(channels.values())
    for p in (13.7, 14.3, 14 + 1 / 65536, 14 - 1 / 65536, 14 + 1 / 64, 14 - 1 / 64):
        assert p in values
    assert channels["14+peak*1.0"] == pytest.approx(14 + 2e6 / 250e6, abs=1 / 65536)


# -----------------------------------------------------------------------------
# Calibrated words
# -----------------------------------------------------------------------------

def bowed(depth, p):
    """Parameters of a DTC whose delay sags by depth in the middle of the
    codes that channel P uses."""
    loop = params()
    span = loop.t_ref / LSB / p
    x = np.arange(loop.dtc_codes) / span
    return loop.with_values(dtc_inl=-depth * np.clip(4 * x * (1 - x), 0, None))


def test_bow_shape_from_eight_bits():
    assert spur.bow_shape(0) == 0
    assert spur.bow_shape(32768) == pytest.approx(128 * 127 / 16384)
    assert spur.bow_shape(65535) == 0
    residue = np.arange(0, 65536, 97)
    r = residue / 65536
    assert np.max(np.abs(spur.bow_shape(residue) - 4 * r * (1 - r))) < 0.016


def test_bow_word_cancels_the_sag():
    # A 4 ps sag at P = 14 + 1/64 leaves a tone of about 0.4 of its peak to
    # peak with B = 0. B = 4 ps / LSB takes it below 0.1 ps (the bow's shape
    # from 8 residue bits leaves about 0.06 ps), and B of the wrong sign
    # doubles it.
    p = 14 + 1 / 64
    loop = bowed(4e-12, p)
    gain = loop.t_ref / LSB
    amplitudes = {}
    for name, bow in (("none", 0.0), ("right", 4e-12 / LSB), ("wrong", -4e-12 / LSB)):
        error, _ = spur.calibrated_error(p, loop, gain, bow)
        amplitudes[name] = spur.tones(error, loop.f_ref)[1][0]
    assert 1.0e-12 < amplitudes["none"] < 2.0e-12
    assert amplitudes["right"] < 0.1e-12
    assert amplitudes["wrong"] == pytest.approx(2 * amplitudes["none"], rel=0.05)


def test_gain_residue_known_answer():
    # K 0.3 % off the DTC's gain leaves 0.3 % of the divider period as a
    # slope in r, in either sign, and a bow word leaves no slope
    p = 14.3
    loop = params()
    for g in (0.003, -0.003):
        gain = (1 + g) * loop.t_ref / LSB
        for bow in (0.0, 5.0):
            error, residue = spur.calibrated_error(p, loop, gain, bow)
            residue_pct = spur.gain_residue(error, residue, p, loop.t_ref)
            assert residue_pct == pytest.approx(g, abs=1e-4)


def test_gain_residue_rejects_garbled_input():
    with pytest.raises(ModelError):
        spur.gain_residue(np.zeros(2), np.array([1, 2]), 14.3, 4e-9)
    with pytest.raises(ModelError):
        spur.gain_residue(np.zeros(5), np.arange(4), 14.3, 4e-9)
    with pytest.raises(ModelError):
        spur.gain_residue(np.zeros(4), np.full(4, 7), 14.3, 4e-9)


def test_calibrated_codes_saturate_without_carry():
    residue = spur.residues(4096)
    low = spur.calibrated_codes(residue, 100.0, -200.0, 14.0)
    assert low.min() == 0
    high = spur.calibrated_codes(residue, 30000.0, 0.0, 14.0)
    assert high.max() == 1023
    assert np.count_nonzero(high == 1023) > 5
