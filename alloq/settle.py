# -----------------------------------------------------------------------------
# settle.py    Loop settling with a fitted behavioural oscillator
# -----------------------------------------------------------------------------

import time

import numpy as np

from alloq import dtc_post, loop, loopdeck, measure

# Cells taken from behavioural/. The lane buffers stay as the dividers' load.
BEHAVIOURAL = ("vco_core", "vco_tank", "quad_divider", "cml_to_cmos", "mmd", "lane_buffer")

# The loop's 2.8 ps step resolves the transistor tank. The settle decks have
# no tank, yet at 2.8 ps their transistor pump, detector, DTC and retimer
# would take about 2400 s of CPU over the 40 cycles, so they take 10 ps
# (doc/notes/settle.md). The oscillator presets keep the loop's step.
SETTLE_STEP = 10e-12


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


def hold_frequency(fit, band, time_axis, waves, release):
    """Frequency of the fitted oscillator at the mean varactor node over the
    last reference period of the hold. At the settle step the clock edges
    carry a few picoseconds of interpolation error, which puts some 3 MHz of
    noise on a frequency counted over one reference period."""
    window = (time_axis >= release - loopdeck.T_REF) & (time_axis <= release)
    if np.count_nonzero(window) < 2:
        raise SettleError("no samples of the varactor node in the last period of the hold")
    level = np.trapezoid(waves["vtune_vco"][window], time_axis[window]) / np.ptp(time_axis[window])
    return fitted_frequency(fit, band, level)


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

def deck_arguments(header, netlist, band, vtune, kvco, gain, icp):
    """Cells and run parameters of the settle deck. The deck starts the
    detector, reference buffer and retimer as the loop bench does, and
    leaves the behavioural divider and mmd to their own states."""
    cells = dict(header=header, behavioural=",".join(BEHAVIOURAL), netlist=netlist,
                 vco_fit=oscillator_fit(band, vtune, kvco))
    return dict(cells=cells, p=loop.P, k=gain, vtune=vtune, band=band, icp=icp,
                max_step=SETTLE_STEP, restore_trtol=True)


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def settle(folder, header, netlist, vdd, band, vtune, kvco, low, high, gain, lsb):
    """Reference placement and the 40-cycle run from the presets, with the
    figures printed."""
    icp = loop.pump_trim(band)
    fit = oscillator_fit(band, vtune, kvco)

    # settle run
    deck_args = deck_arguments(header, netlist, band, vtune, kvco, gain, icp)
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
    preset_error = hold_frequency(fit, band, time_axis, waves, release) - loop.TARGET_HZ
    clock_error = loop.start_frequency(time_axis, waves, release, vdd) - loop.TARGET_HZ
    end_error = 2 * measure.window_frequency(time_axis, waves["clock"], vdd / 2,
                                             times[-5], times[-1]) - loop.TARGET_HZ

    with open(folder / "phase_error.txt", "w") as table:
        table.write("# time_ns  fb_minus_ref_ps\n")
        for when, error in zip(times, errors):
            table.write(f"{when * 1e9:10.4f} {error * 1e12:10.4f}\n")

    print(f"lock_error_ps = {abs(measure.largest_magnitude(held)) * 1e12:.3f}")
    print(f"held_mean_ps = {held.mean() * 1e12:.3f}")
    print(f"initial_error_ps = {errors[0] * 1e12:.3f}")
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
    print(f"dtc_lsb_ps = {lsb * 1e12:.4f}")
    print(f"gain_codes_per_ref = {gain:.1f}")
    print(f"settle_cpu_s = {cpu:.0f}")


def main():
    folder, header, netlist, _, vdd = loop.setting()
    wall = time.time()

    # transistor presets
    band, vtune, kvco, low, high = oscillator_secant(folder / "oscillator", header, netlist, vdd)
    gain, lsb = dtc_gain(folder / "dtc", header, netlist, vdd)
    settle(folder, header, netlist, vdd, band, vtune, kvco, low, high, gain, lsb)
    loop.print_bench_time(wall)
    return 0


if __name__ == "__main__":
    loop.run_bench(main, "settle", (SettleError, loop.LoopError, measure.MeasureError,
                                    RuntimeError, OSError, ValueError))
