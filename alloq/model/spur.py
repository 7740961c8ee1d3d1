# -----------------------------------------------------------------------------
# spur.py    Fractional spurs from the DTC transfer
# -----------------------------------------------------------------------------

import math

import numpy as np

from alloq.model.response import ModelError, closed_loop

FRACTION_BITS = 16
WORD = 1 << FRACTION_BITS


def frequency_word(p):
    """Base modulus and 16-bit fraction of P: 13/14 below 14, 14/15 above."""
    base = 14 if p >= 14.0 else 13
    fraction = round((p - base) * WORD)
    if fraction == WORD:
        base, fraction = base + 1, 0
    if not 0 <= fraction < WORD:
        raise ModelError(f"P = {p} is outside the divider's range")
    return base, fraction


def residues(fraction):
    """One period of the accumulator residues, in 16-bit units."""
    period = WORD // math.gcd(fraction, WORD) if fraction else 1
    return (np.arange(period, dtype=np.int64) * fraction) % WORD


def dtc_codes(residue, gain, p, error_feedback=True, code_max=1023):
    """Codes r K / P, rounded. With error feedback the rounding error of one
    step is added to the next."""
    ideal = residue / WORD * gain / p
    if not error_feedback:
        return np.clip(np.rint(ideal), 0, code_max).astype(int)
    codes = np.empty(ideal.size, dtype=int)
    carried = 0.0
    for index, value in enumerate(ideal):
        wanted = value + carried
        codes[index] = int(min(code_max, max(0, math.floor(wanted + 0.5))))
        carried = wanted - codes[index]
    return codes


def timing_error(p, params, inl_codes, inl_delays, gain_error, error_feedback=True):
    """Detector timing error of each cycle over one accumulator period, in s.
    The calibrated gain word is K = (1 + g) T_ref / lsb, so the ramp of the
    residue leaves g times the divider period, and every code adds its INL.
    inl_delays is the INL against the line that the calibration fits."""
    _, fraction = frequency_word(p)
    residue = residues(fraction)
    gain = (1 + gain_error) * params.t_ref / params.dtc_lsb
    codes = dtc_codes(residue, gain, p, error_feedback, params.dtc_codes - 1)
    wanted = residue / WORD * params.t_ref / p
    inl = np.interp(codes, inl_codes, inl_delays)
    return params.dtc_lsb * codes - wanted + inl


def bow_shape(residue):
    """4 r (1 - r) from the upper 8 bits of the 16-bit residue, as the
    logic forms it."""
    upper = np.asarray(residue, dtype=np.int64) >> 8
    return upper * (255 - upper) / 16384


def calibrated_codes(residue, gain, bow, p, code_max=1023):
    """Codes r K / P + B q(r) with first-order error feedback, for the gain
    K and bow B (both in codes) that a calibration left. A code saturated
    at either end carries no error."""
    ideal = residue / WORD * gain / p + bow_shape(residue) * bow
    codes = np.empty(ideal.size, dtype=int)
    carried = 0.0
    for index, value in enumerate(ideal):
        wanted = value + carried
        code = math.floor(wanted + 0.5)
        if code > code_max:
            code, carried = code_max, 0.0
        elif code < 0:
            code, carried = 0, 0.0
        else:
            carried = wanted - code
        codes[index] = code
    return codes


def calibrated_error(p, params, gain, bow):
    """Detector timing error of each cycle over one accumulator period, in s,
    for a DTC of delay LSB c + INL(c) (params.dtc_lsb and params.dtc_inl,
    one INL value a code) driven with the words of a calibration. Returns
    the error and the residues."""
    _, fraction = frequency_word(p)
    residue = residues(fraction)
    codes = calibrated_codes(residue, gain, bow, p, params.dtc_codes - 1)
    inl = np.asarray(params.dtc_inl, dtype=float)
    delay = params.dtc_lsb * codes + inl[codes]
    return delay - residue / WORD * params.t_ref / p, residue


def gain_residue(error, residue, p, t_ref):
    """Gain left in a timing error sequence, as a fraction of the DTC gain:
    the slope in r of a least-squares fit of the error on 1, r and
    4 r (1 - r), over the divider period T_ref / P."""
    r = np.asarray(residue, dtype=float) / WORD
    error = np.asarray(error, dtype=float)
    if r.size != error.size or r.size < 3 or np.ptp(r) == 0:
        raise ModelError("the gain residue needs three or more distinct residues")
    basis = np.column_stack([np.ones_like(r), r, 4 * r * (1 - r)])
    solution, *_ = np.linalg.lstsq(basis, error, rcond=None)
    return float(solution[1] / (t_ref / p))


def tones(error, f_ref):
    """Frequency and peak amplitude of every tone of a periodic sequence
    sampled at f_ref, DC left out, up to f_ref / 2."""
    error = np.asarray(error, dtype=float)
    if error.size < 1 or not np.all(np.isfinite(error)):
        raise ModelError("the error sequence is empty or not finite")
    spectrum = np.fft.rfft(error) / error.size
    amplitude = 2 * np.abs(spectrum)
    if error.size % 2 == 0:
        amplitude[-1] /= 2
    frequency = np.arange(spectrum.size) * f_ref / error.size
    return frequency[1:], amplitude[1:]


def spur_dbc(amplitude, frequency, params, n):
    """Sideband in dBc of a detector timing tone of the given peak amplitude
    (s) after the closed loop, at the output frequency N f_ref."""
    response = np.abs(closed_loop(frequency, params, n))
    peak_phase = 2 * math.pi * n * params.f_ref * np.asarray(amplitude) * response
    with np.errstate(divide="ignore"):
        return 20 * np.log10(peak_phase / 2)


def worst_tone(p, params, inl_codes, inl_delays, gain_error, error_feedback=True):
    """Largest spur of channel P: (dBc, offset in Hz)."""
    error = timing_error(p, params, inl_codes, inl_delays, gain_error, error_feedback)
    if error.size < 2:
        return -math.inf, 0.0
    frequency, amplitude = tones(error, params.f_ref)
    level = spur_dbc(amplitude, frequency, params, 2 * p)
    index = int(np.argmax(level))
    return float(level[index]), float(frequency[index])


def worst(results):
    """The worst of (name, dBc, offset) triples, by dBc."""
    results = list(results)
    if not results:
        raise ModelError("no spur results to pick from")
    for item in results:
        if len(item) != 3 or not isinstance(item[1], float) or math.isnan(item[1]):
            raise ModelError(f"spur result {item!r} is not (name, dBc, offset)")
    return max(results, key=lambda item: item[1])


def sweep_channels(peak_frequency, f_ref):
    """Channels of the spur sweep: the range ends, one LSB and 1/64 either
    side of P = 14, and fundamentals at 0.7, 1 and 1.4 times the
    closed-loop peak either side of 14."""
    channels = {"13.7": 13.7, "14.3": 14.3,
                "14+lsb": 14 + 1 / WORD, "14-lsb": 14 - 1 / WORD,
                "14+1/64": 14 + 1 / 64, "14-1/64": 14 - 1 / 64}
    for scale in (0.7, 1.0, 1.4):
        offset = round(scale * peak_frequency / f_ref * WORD) / WORD
        channels[f"14+peak*{scale}"] = 14 + offset
        channels[f"14-peak*{scale}"] = 14 - offset
    return channels
