# -----------------------------------------------------------------------------
# vco_post.py    Oscillator bench figures from the sweep files
# -----------------------------------------------------------------------------

import os
import sys

import numpy as np

from alloq.measure import (MeasureError, average_power, band_overlaps, crossings,
                           frequency, load_wrdata, run_post, signoff_environment,
                           tuning_gain)

CODES = range(16)
VTUNES = ("0.30", "0.57", "0.84")
COLUMNS = ["dp", "dn", "gp", "gn", "sp", "sn", "cts", "vg1p", "vg3p", "bd14p",
           "ibias", "ivdd", "vtune_vco"]

SEARCH_COUNT_HZ = 27e6
# Differential peak drain swing that the oscillator's amplitude control is
# to hold, within 15 %, at every band, corner and temperature
# (doc/notes/vco.md, section 6).
SWING_TARGET_V = 0.75
# Reading window of each run (benches/vco.sp)
WINDOW = (2.2e-9, 4.2e-9)
SAMPLE_SLACK = 5e-12
CHANNEL_HZ = 7.15e9
KICK_TIME = 20e-12
TABLE_NAME = "vco_tuning.txt"


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

def load_run(folder, code, vtune):
    path = os.path.join(folder, f"vco_{code}_{vtune}.txt")
    if not os.path.isfile(path):
        raise MeasureError(f"missing sweep file {path}")
    time, data = load_wrdata(path, COLUMNS)
    start, stop = WINDOW
    # ngspice writes the first point one step after the start of the window
    if time[0] > start + SAMPLE_SLACK or time[-1] < stop - SAMPLE_SLACK:
        raise MeasureError(f"{path} does not cover {start * 1e9:g} to {stop * 1e9:g} ns")
    return time, data


# -----------------------------------------------------------------------------
# One run
# -----------------------------------------------------------------------------

def device_voltages(data, code, vdd):
    """Drain-source, gate-source and gate-drain voltages of the pair, the tail,
    two varactor groups (gate to the varactor node) and the last bank switch."""
    band14 = vdd if code > 14 else 0.0
    vtune = data["vtune_vco"]
    vds = [data["dp"] - data["sp"], data["dn"] - data["sn"], data["cts"],
           data["bd14p"]]
    vgs = [data["gp"] - data["sp"], data["gn"] - data["sn"],
           data["vg1p"] - vtune, data["vg3p"] - vtune]
    vgd = [data["gp"] - data["dp"], data["gn"] - data["dn"],
           data["vg1p"] - vtune, data["vg3p"] - vtune,
           band14 - data["bd14p"]]
    return tuple(max(float(np.max(np.abs(v))) for v in group)
                 for group in (vds, vgs, vgd))


def halves_drift(time, differential):
    """Frequency change and relative swing change from the first to the
    second half of the reading window, which show whether the oscillator
    and its amplitude loop had settled."""
    middle = 0.5 * (time[0] + time[-1])
    first, second = time <= middle, time >= middle
    f1 = frequency(time[first], differential[first], 0.0)
    f2 = frequency(time[second], differential[second], 0.0)
    s1 = float(np.max(np.abs(differential[first])))
    s2 = float(np.max(np.abs(differential[second])))
    return abs(f2 - f1), abs(s2 / s1 - 1)


def measure_run(folder, code, vtune_text, vdd):
    time, data = load_run(folder, code, vtune_text)
    differential = data["dp"] - data["dn"]
    drift_hz, swing_drift = halves_drift(time, differential)
    result = {
        "freq": frequency(time, differential, 0.0),
        "power": average_power(time, data["ivdd"], vdd),
        "swing": float(np.max(np.abs(differential))),
        "common": float(np.mean(data["dp"] + data["dn"]) / 2),
        "ibias": float(np.mean(data["ibias"])),
        "voltages": device_voltages(data, code, vdd),
        "drift_hz": drift_hz,
        "swing_drift": swing_drift,
    }
    return result


# -----------------------------------------------------------------------------
# Start-up
# -----------------------------------------------------------------------------

def startup_time(folder):
    path = os.path.join(folder, "vco_startup.txt")
    if not os.path.isfile(path):
        raise MeasureError(f"missing start-up file {path}")
    time, data = load_wrdata(path, ["dp", "dn"])
    differential = data["dp"] - data["dn"]

    # envelope, one peak per half cycle
    edges = np.sort(np.concatenate([crossings(time, differential, 0.0, "rise"),
                                    crossings(time, differential, 0.0, "fall")]))
    if edges.size < 20:
        raise MeasureError("start-up run has too few zero crossings to measure")
    index = np.searchsorted(time, edges)
    peaks = np.array([np.max(np.abs(differential[a:b]))
                      for a, b in zip(index[:-1], index[1:])])
    peak_times = edges[1:]

    final = float(np.median(peaks[peak_times > time[-1] - 3e-9]))
    if final < 0.1:
        raise MeasureError(f"oscillator did not start: final swing {final:.3g} V")
    reached = np.nonzero(peaks >= 0.9 * final)[0]
    return (peak_times[reached[0]] - KICK_TIME) * 1e9


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def main():
    setting = signoff_environment(("SIGNOFF_DIR", "SIGNOFF_VDD"))
    folder = setting["SIGNOFF_DIR"]
    vdd = float(setting["SIGNOFF_VDD"])

    runs = {(code, v): measure_run(folder, code, v, vdd)
            for code in CODES for v in VTUNES}
    freq = np.array([[runs[code, v]["freq"] for v in VTUNES] for code in CODES])
    vtunes = np.array([float(v) for v in VTUNES])

    # tuning table for the plot and the loop
    with open(os.path.join(folder, TABLE_NAME), "w") as table:
        table.write("# code vtune_v freq_hz\n")
        for code in CODES:
            for k, v in enumerate(VTUNES):
                table.write(f"{code} {v} {freq[code, k]:.6e}\n")

    # range, overlap and steps
    bands = [(row.min(), row.max()) for row in freq]
    overlap = float(np.min(band_overlaps(bands)))
    fine = freq[:, -1] - freq[:, 0]
    step = float(np.max(np.abs(np.diff(freq, axis=0))))
    fine_cover = float(np.min(fine)) - step - 2 * SEARCH_COUNT_HZ

    # tuning gain per band, and its spread over the two halves of the window
    kvco = np.array([tuning_gain(vtunes, row) for row in freq])
    halves = np.array([[(row[1] - row[0]) / (vtunes[1] - vtunes[0]),
                        (row[2] - row[1]) / (vtunes[2] - vtunes[1])] for row in freq])
    spread = float(np.max(np.abs(halves / kvco[:, None] - 1)))

    # device voltages at the ends of the window, and the largest of any run
    extremes = [runs[code, v]["voltages"] for code in CODES
                for v in (VTUNES[0], VTUNES[-1])]
    peak_vds, peak_vgs, peak_vgd = (max(group) for group in zip(*extremes))
    peak_device = max(max(r["voltages"]) for r in runs.values())

    # swing against the amplitude loop's target, worst of either side
    swings = np.array([r["swing"] for r in runs.values()])
    swing_error = max(abs(swings.max() / SWING_TARGET_V - 1),
                      abs(swings.min() / SWING_TARGET_V - 1))

    middle = freq[:, 1]
    channel_code = int(np.argmin(np.abs(middle - CHANNEL_HZ)))

    figures = [
        ("f_low_ghz", freq.min() / 1e9),
        ("f_high_ghz", freq.max() / 1e9),
        ("band_overlap_mhz", overlap / 1e6),
        ("fine_range_min_mhz", np.min(fine) / 1e6),
        ("step_max_mhz", step / 1e6),
        ("fine_cover_mhz", fine_cover / 1e6),
        ("kvco_min_mhz_per_v", kvco.min() / 1e6),
        ("kvco_max_mhz_per_v", kvco.max() / 1e6),
        ("kvco_spread_pct", 100 * spread),
        ("vco_power_mw", max(r["power"] for r in runs.values()) * 1e3),
        ("swing_v", swings.min()),
        ("swing_max_v", swings.max()),
        ("swing_error_pct", 100 * swing_error),
        ("drain_cm_v", np.mean([r["common"] for r in runs.values()])),
        ("ibias_v", np.mean([r["ibias"] for r in runs.values()])),
        ("peak_vds_v", peak_vds),
        ("peak_vgs_v", peak_vgs),
        ("peak_vgd_v", peak_vgd),
        ("peak_device_v", peak_device),
        ("window_drift_mhz", max(r["drift_hz"] for r in runs.values()) / 1e6),
        ("window_swing_drift_pct", 100 * max(r["swing_drift"] for r in runs.values())),
        ("startup_ns", startup_time(folder)),
        ("band_for_7p15", channel_code),
        ("kvco_7p15_mhz_per_v", kvco[channel_code] / 1e6),
    ]
    for name, value in figures:
        if name == "band_for_7p15":
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    sys.exit(run_post("vco_post", main))
