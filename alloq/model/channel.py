# -----------------------------------------------------------------------------
# channel.py    Figures of one channel from fitted parameters
# -----------------------------------------------------------------------------

import math

import numpy as np

from alloq.model import noise, response, spur, timeloop
from alloq.model.bench import FREQUENCIES, BenchError, fitted_gain

CHANNEL_LOW = 6.85e9
CHANNEL_HIGH = 7.15e9
TONES = 3


class ChannelError(ValueError):
    """A channel that the model cannot be run at."""


def check(channel):
    if not (math.isfinite(channel) and CHANNEL_LOW <= channel <= CHANNEL_HIGH):
        raise ChannelError(f"channel {channel:g} Hz lies outside {CHANNEL_LOW / 1e9:g} to "
                           f"{CHANNEL_HIGH / 1e9:g} GHz")
    return channel


def frequency_word(channel, f_ref):
    """P x 65536 of an output frequency in Hz."""
    return round(check(channel) / (2 * f_ref) * 65536)


def params_at(fitted, p):
    """Loop parameters of channel P, with the pump current and Kvco of the
    nearest bench channel, as the bench takes them."""
    nearest = min(fitted["channels"], key=lambda entry: abs(entry["p"] - p))
    return fitted["loop"].with_values(icp=nearest["icp_a"], kvco=nearest["kvco_hz_per_v"])


# -----------------------------------------------------------------------------
# Linear loop
# -----------------------------------------------------------------------------

def phase_noise(fitted, p):
    """Output phase density of each source and the total in rad^2/Hz, on
    FREQUENCIES, with the densities of the bench's noise channel."""
    params = params_at(fitted, p)
    n = 2 * p
    sources = {name: noise.interpolate(FREQUENCIES, fitted["noise_frequency"], density)
               for name, density in fitted["sources"].items()}
    output = noise.output_phase_noise(FREQUENCIES, params, n, sources)
    total = sum(output.values())
    return total, output, sources["oscillator"]


def loop_figures(fitted, p):
    params = params_at(fitted, p)
    n = 2 * p
    f_out = n * params.f_ref
    total, output, free = phase_noise(fitted, p)
    bandwidth, margin = response.bandwidth_margin(params, n)
    peak_db, peak_frequency = response.peaking(params, n)
    return {
        "rj_ps": noise.rms_jitter(FREQUENCIES, total, f_out) * 1e12,
        "rj_by_source_ps": {name: noise.rms_jitter(FREQUENCIES, density, f_out) * 1e12
                            for name, density in output.items()},
        "bandwidth_mhz": bandwidth / 1e6,
        "phase_margin_deg": margin,
        "peaking_db": peak_db,
        "peak_frequency_mhz": peak_frequency / 1e6,
        "curves": {"total": total, **output, "oscillator_free": free},
    }


# -----------------------------------------------------------------------------
# Cold start and fractional spur
# -----------------------------------------------------------------------------

def loudest(level, frequency, count=TONES):
    """The count largest tones as (dBc, offset in Hz), largest first."""
    order = np.argsort(-np.asarray(level, dtype=float), kind="stable")[:count]
    return [(float(level[index]), float(frequency[index])) for index in order]


def cold_start_figures(fitted, word, seed):
    """Cold start of the cycle-by-cycle loop at the frequency word, then the
    spur of the gain and bow words that its calibration leaves."""
    loop = fitted["loop"]
    p = word / 65536
    result = timeloop.cold_start(loop, word, mode="fractional", seed=seed)
    figures = {
        "locked": bool(result["locked"]),
        "calibrated": bool(result["calibrated"]) and not result["cal_fault"],
        "lock_time_us": result["lock_time_us"],
        "band": result["band"],
        "vtune_v": result["vtune"],
        "k_codes": result["k_final"],
        "bow_codes": result["bow_final"],
        "dtc_gain_error_pct": (result["k_final"] / fitted_gain(loop, p) - 1) * 100,
        "tones": [],
    }
    if not figures["calibrated"]:
        return figures

    error, residue = spur.calibrated_error(p, loop, result["k_final"], result["bow_final"])
    if error.size < 2:
        return figures
    figures["dtc_gain_residue_pct"] = 100 * spur.gain_residue(error, residue, p, loop.t_ref)
    frequency, amplitude = spur.tones(error, loop.f_ref)
    level = spur.spur_dbc(amplitude, frequency, params_at(fitted, p), 2 * p)
    figures["tones"] = loudest(level, frequency)
    return figures


def run(fitted, channel, seed=1):
    """Every figure of the channel. The linear figures are taken at the
    synthesised P, the word's P."""
    word = frequency_word(channel, fitted["loop"].f_ref)
    p = word / 65536
    figures = {"word": word, "p": p, "channel_hz": 2 * p * fitted["loop"].f_ref}
    figures.update(loop_figures(fitted, p))
    figures.update(cold_start_figures(fitted, word, seed))
    return figures
