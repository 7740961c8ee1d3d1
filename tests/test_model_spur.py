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
