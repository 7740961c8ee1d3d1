# -----------------------------------------------------------------------------
# settle.py    Loop settling with a fitted behavioural oscillator
# -----------------------------------------------------------------------------

import time

import numpy as np

from alloq import dtc_post, loop, loopdeck, measure

# Cells taken from behavioural/, the chain from the oscillator to the mmd in
# its carrier-free form (behavioural/phase/)
BEHAVIOURAL = ("vco_core", "vco_tank", "quad_divider", "cml_to_cmos", "mmd", "lane_buffer")

# Clock-to-output delay of the transistor mmd by corner, mmd_delay_ps of the
# mmd bench (doc/notes/mmd.md, section 4)
MMD_DELAY = {"tt": 356.91e-12, "slow": 492.69e-12, "fast": 262.90e-12}

# The settle decks have no tank and no carrier, and the transistor pump,
# detector, DTC, retimer and reference buffer set their step. At 5 ps the
# phase errors of the first ten cycles stay within 0.1 ps of a run at the
# loop's 2.8 ps, and at 6, 8 and 10 ps they do not (doc/notes/settle.md,
# section 4). The oscillator presets keep the loop's step.
SETTLE_STEP = 5e-12


class SettleError(RuntimeError):
    """A fit or settle run that failed or gave no usable figure."""


# -----------------------------------------------------------------------------
# Oscillator fit
# -----------------------------------------------------------------------------

def oscillator_fit(band, vtune, kvco, target=loop.TARGET_HZ,
                   f_step=loopdeck.VCO_FIT["f_step"]):
    """Parameters of behavioural/vco_core.sp that put the oscillator on
    target at vtune in this band, with slope kvco. The band's count is its
    number of bank bits high, as the deck sets them."""
    if not 0 <= band <= 15:
        raise SettleError(f"band {band} out of range")
    if not kvco > 0:
        raise SettleError(f"Kvco {kvco} is not positive")
    if not loop.WINDOW[0] <= vtune <= loop.WINDOW[1]:
        raise SettleError(f"vtune {vtune} V outside the window")
    return {"f_top": target + f_step * band, "f_step": f_step, "kvco": kvco, "v_mid": vtune}


def oscillator_secant(folder, header, netlist, vdd):
    """Band, vtune on the channel, Kvco and the two frequencies, from two
    transistor runs at 0.45 and 0.70 V in each band tried. The loop bench's
    third, 64 ns run is left out because the fitted oscillator has no drift
    to follow."""
    band = loop.BAND_START
    tried = set()
    for _ in range(loop.BAND_TRIES):
        tried.add(band)
        low, = loop.oscillator_frequency(folder / f"b{band}_low", header, netlist, vdd, band, 0.45)
        high, = loop.oscillator_frequency(folder / f"b{band}_high", header, netlist, vdd, band, 0.70)
        band, vtune, kvco = next_band(band, low, high, tried)
        if vtune is not None:
            return band, vtune, kvco, low, high
    raise SettleError(f"band search stopped after {loop.BAND_TRIES} bands")


def next_band(band, low, high, tried, target=loop.TARGET_HZ,
              f_step=loopdeck.VCO_FIT["f_step"]):
    """Secant vtune and Kvco when they fall in the window, else the band
    that puts the target nearest the window middle, with vtune None. The
    jump saves the slow and fast corners two to four oscillator runs."""
    if not high > low:
        raise SettleError(f"band {band}: frequency does not rise with vtune")
    kvco = (high - low) / 0.25
    vtune = 0.45 + (target - low) / kvco
    if loop.WINDOW[0] <= vtune <= loop.WINDOW[1]:
        return band, vtune, kvco
    middle = low + kvco * (sum(loop.WINDOW) / 2 - 0.45)
    step = round((middle - target) / f_step)
    if step == 0:
        step = 1 if vtune < loop.WINDOW[0] else -1
    jump = band + step
    if not 0 <= jump <= 15 or jump in tried:
        raise SettleError(f"no band puts {target / 1e9:.3f} GHz inside the window "
                          f"(band {band} needs {vtune:.3f} V)")
    return jump, None, kvco


def fitted_frequency(fit, band, vtune):
    """Frequency of the behavioural oscillator, as its B-source computes it."""
    return fit["f_top"] - fit["f_step"] * band + fit["kvco"] * (vtune - fit["v_mid"])


def window_mean(time_axis, values, start, stop):
    """Mean of a sampled waveform from start to stop, linear between samples."""
    if not stop > start:
        raise SettleError(f"empty window {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    if time_axis.size < 2 or start < time_axis[0] or stop > time_axis[-1]:
        raise SettleError(f"no samples from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    inside = (time_axis > start) & (time_axis < stop)
    times = np.concatenate(([start], time_axis[inside], [stop]))
    levels = np.interp(times, time_axis, values)
    return np.trapezoid(levels, times) / (stop - start)


def hold_frequency(fit, band, time_axis, waves, release):
    """Frequency of the fitted oscillator at the mean varactor node over the
    last reference period of the hold."""
    level = window_mean(time_axis, waves["vtune_vco"], release - loopdeck.T_REF, release)
    return fitted_frequency(fit, band, level)


def clock_frequency(time_axis, waves, start, stop):
    """Oscillator frequency over a window, from the rate in GHz that the
    carrier-free dividers pass to the mmd (twice its mean)."""
    return 2e9 * window_mean(time_axis, waves["clock"], start, stop)


def mmd_delay(corner):
    """Clock-to-output delay of the mmd at a sign-off corner."""
    if corner not in MMD_DELAY:
        raise SettleError(f"no mmd delay for corner {corner!r}")
    return MMD_DELAY[corner]


# -----------------------------------------------------------------------------
# DTC gain
# -----------------------------------------------------------------------------

def dtc_delays(folder, header, netlist, vdd, codes):
    """Second-edge delays of the loop bench's DTC deck."""
    deck = loop.dtc_deck(folder, header, netlist, vdd, codes)
    loopdeck.run(deck)
    delays = []
    for code in codes:
        data = np.loadtxt(folder / f"dtc_{code}.txt", ndmin=2)
        delays.append(second_edge_delay(data, vdd, code))
    return delays


def second_edge_delay(data, vdd, code=None):
    """Delay from the second input edge to the second output edge, from
    columns time, input, output."""
    if data.ndim != 2 or data.shape[1] != 3:
        raise SettleError(f"DTC run at code {code}: expected 3 columns")
    start = measure.crossings(data[:, 0], data[:, 1], vdd / 2)
    end = measure.crossings(data[:, 0], data[:, 2], vdd / 2)
    if start.size < 2 or end.size < 2:
        raise SettleError(f"DTC run at code {code} gave too few edges")
    return end[1] - start[1]


def dtc_gain(folder, header, netlist, vdd):
    """Codes per reference period, fitted over the span and then over the
    codes that the channel uses, as the loop bench fits them."""
    delays = dtc_delays(folder / "span", header, netlist, vdd, loop.DTC_CODES)
    _, lsb, _ = dtc_post.fit_line(loop.DTC_CODES, delays)
    codes = loop.channel_codes(loopdeck.T_REF / lsb)
    delays = dtc_delays(folder / "channel", header, netlist, vdd, codes)
    _, lsb, _ = dtc_post.fit_line(codes, delays)
    if not lsb > 0:
        raise SettleError(f"DTC fit gave an LSB of {lsb * 1e12:.4f} ps")
    return loopdeck.T_REF / lsb, lsb


# -----------------------------------------------------------------------------
# Deck arguments
# -----------------------------------------------------------------------------

def deck_arguments(header, netlist, band, vtune, kvco, gain, icp, delay):
    """Cells and run parameters of the settle deck, with the mmd's
    clock-to-output delay. The deck starts the detector, reference buffer
    and retimer as the loop bench does, and leaves the behavioural mmd to
    its own state."""
    cells = dict(header=header, behavioural=",".join(BEHAVIOURAL), netlist=netlist,
                 vco_fit=oscillator_fit(band, vtune, kvco), phase={"mmd": {"delay": delay}})
    return dict(cells=cells, p=loop.P, k=gain, vtune=vtune, band=band, icp=icp,
                max_step=SETTLE_STEP, restore_trtol=True)


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def settle(folder, header, netlist, vdd, band, vtune, kvco, low, high, gain, lsb, delay):
    """Reference placement and the 40-cycle run from the presets, with the
    figures printed."""
    icp = loop.pump_trim(band)
    fit = oscillator_fit(band, vtune, kvco)

    # settle run
    deck_args = deck_arguments(header, netlist, band, vtune, kvco, gain, icp, delay)
    deck_args["ref_self"] = loop.reference_start(folder / "reference", header, netlist, vdd)
    ref_delay, release, hold_error = loop.place_reference(folder / "calibration", deck_args, vdd)
    deck = loopdeck.prepare(folder / "settle", ref_delay=ref_delay, release=release,
                            stop=release + loop.CYCLES * loopdeck.T_REF, **deck_args)
    cpu, _ = loopdeck.run(deck)

    times, errors = loop.errors_after(deck.parent, release, vdd)
    if times.size < loop.CYCLES - 2:
        raise SettleError(f"only {times.size} of {loop.CYCLES} reference edges after the "
                          "release found a fb edge")
    held = errors[-loop.HELD:]
    time_axis, waves = loopdeck.read_wrdata(deck.parent / "loop.txt")
    for name in loopdeck.COLUMNS:
        if name not in waves:
            raise SettleError(f"loop.txt has no column {name}")
    first_reference, first_fb, unpaired, ref_drift = loop.start_figures(time_axis, waves, vdd,
                                                                         times)
    preset_error = hold_frequency(fit, band, time_axis, waves, release) - loop.TARGET_HZ
    clock_error = clock_frequency(time_axis, waves, release - loopdeck.T_REF,
                                  release) - loop.TARGET_HZ
    end_error = clock_frequency(time_axis, waves, times[-5], times[-1]) - loop.TARGET_HZ

    with open(folder / "phase_error.txt", "w") as table:
        table.write("# time_ns  fb_minus_ref_ps\n")
        for when, error in zip(times, errors):
            table.write(f"{when * 1e9:10.4f} {error * 1e12:10.4f}\n")

    print(f"lock_error_ps = {abs(measure.largest_magnitude(held)) * 1e12:.3f}")
    print(f"held_mean_ps = {held.mean() * 1e12:.3f}")
    print(f"initial_error_ps = {errors[0] * 1e12:.3f}")
    print(f"ref_drift_ps = {ref_drift * 1e12:.3f}")
    print(f"unpaired_edges = {unpaired}")
    print(f"first_ref_edge_ns = {first_reference * 1e9:.4f}")
    print(f"first_fb_edge_ns = {first_fb * 1e9:.4f}")
    print(f"ref_self_v = {deck_args['ref_self']:.5f}")
    print(f"hold_error_ps = {hold_error * 1e12:.3f}")
    print(f"preset_error_mhz = {preset_error / 1e6:.3f}")
    print(f"preset_clock_error_mhz = {clock_error / 1e6:.3f}")
    print(f"end_error_mhz = {end_error / 1e6:.3f}")
    print(f"fit_kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"fit_low_mhz = {low / 1e6:.3f}")
    print(f"fit_high_mhz = {high / 1e6:.3f}")
    print(f"fit_frequency_mhz = {fitted_frequency(fit, band, vtune) / 1e6:.3f}")
    print(f"preset_band = {band}")
    print(f"preset_vtune_v = {vtune:.4f}")
    print(f"release_ns = {release * 1e9:.3f}")
    print(f"icp_code = {icp}")
    print(f"mmd_delay_ps = {delay * 1e12:.2f}")
    print(f"dtc_lsb_ps = {lsb * 1e12:.4f}")
    print(f"gain_codes_per_ref = {gain:.1f}")
    print(f"settle_cpu_s = {cpu:.0f}")


def main():
    folder, header, netlist, corner, vdd = loop.setting()
    delay = mmd_delay(corner)
    wall = time.time()

    # transistor presets
    band, vtune, kvco, low, high = oscillator_secant(folder / "oscillator", header, netlist, vdd)
    gain, lsb = dtc_gain(folder / "dtc", header, netlist, vdd)
    settle(folder, header, netlist, vdd, band, vtune, kvco, low, high, gain, lsb, delay)
    loop.print_bench_time(wall)
    return 0


if __name__ == "__main__":
    loop.run_bench(main, "settle", (SettleError, loop.LoopError, measure.MeasureError,
                                    RuntimeError, OSError, ValueError))
