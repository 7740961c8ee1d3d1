# -----------------------------------------------------------------------------
# bench.py    Model bench of block runs, fit and figures
# -----------------------------------------------------------------------------

import math
import os
import resource
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from alloq import dtc_post, loopdeck, measure
from alloq.model import decks, fitted, noise, oscillator, response, spur
from alloq.model.params import BANK_CODES, LoopParams
from alloq.model.response import ModelError
from alloq.model.timeloop import (Controller, Drive, Plant, check_vco_table, frequency_word,
                                  pump_trim)

F_REF = 250e6
WINDOW = (0.30, 0.84)
SECANT = (0.45, 0.70)

# Channels of the bandwidth rows, by P. The jitter and spur figures take the
# oscillator noise of the middle one.
CHANNELS = (13.7, 14.0, 14.3)
NOISE_CHANNEL = 14.0

# The logic's band search from reset to acquisition takes about 830 clocks
SEARCH_CLOCKS = 2000

# Kicks for the impulse sensitivity: 20 kicks, four periods and 1/20 of a
# period apart, each 0.5% of the tank's charge.
KICKS = 20
KICK_CHARGE = 10e-15
KICK_START = 3.0e-9
KICK_SPACING = 4
BIAS_POINTS = 8

FREQUENCIES = np.logspace(3, 9, 601)
PLOT_FILE = "phase_noise.txt"
SPUR_FILE = "spur_sweep.txt"


class BenchError(RuntimeError):
    """A block run that failed or gave no usable figure."""


def environment():
    return measure.signoff_environment(error=BenchError)


class Runner:
    """Writes and runs the block decks of one corner."""

    def __init__(self, folder, header, netlist, vdd):
        self.folder = Path(folder)
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.vdd = vdd

    def run(self, name, lines):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / "deck.sp"
        deck.write_text("\n".join(lines) + "\n")
        cpu, _ = loopdeck.run(deck)
        with open(self.folder / "deck_cpu.txt", "a") as log:
            log.write(f"{name} {cpu:.1f}\n")
        return folder


# -----------------------------------------------------------------------------
# Readers
# -----------------------------------------------------------------------------

def read_table(path, columns, header_line=False):
    """Numeric table of a wrdata file, checked for shape and finite values."""
    try:
        data = np.loadtxt(path, skiprows=1 if header_line else 0, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != columns:
        raise BenchError(f"{path}: expected {columns} columns, found {data.shape[1]} "
                         f"in {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: a value is not finite")
    return data


def read_noise(folder):
    """Noise density in unit^2/Hz from the onoise_spectrum that a deck
    wrote (amplitude density, unit/sqrt(Hz))."""
    data = read_table(Path(folder) / "noise.txt", 2)
    return data[:, 0], data[:, 1] ** 2


def read_tank_noise(folder):
    """Density in A^2/Hz of the coil's resistors alone, from the amplitude
    density of each that the tank deck wrote."""
    data = read_table(Path(folder) / "noise.txt", 1 + len(decks.TANK_RESISTORS))
    return data[:, 0], np.sum(data[:, 1:] ** 2, axis=1)


def read_value(path, name):
    try:
        fields = Path(path).read_text().split()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    if len(fields) != 2 or fields[0] != name:
        raise BenchError(f"{path}: expected '{name} VALUE', found {' '.join(fields)!r}")
    try:
        value = float(fields[1])
    except ValueError as error:
        raise BenchError(f"{path}: {fields[1]!r} is not a number") from error
    if not math.isfinite(value):
        raise BenchError(f"{path}: {name} is not finite")
    return value


# -----------------------------------------------------------------------------
# Oscillator gain at the channels
# -----------------------------------------------------------------------------

def oscillator_frequency(runner, name, band, vtune):
    folder = runner.run(name, decks.oscillator(runner.header, runner.netlist, runner.vdd,
                                               band, vtune))
    data = read_table(folder / "oscillator.txt", 3, header_line=True)
    return measure.window_frequency(data[:, 0], data[:, 1] - data[:, 2], 0.0,
                                    decks.OSC_SETTLE, decks.OSC_STOP)


def bank_table(runner):
    """Frequency of every bank code at the two secant points of vtune, a
    row per code. The channels' secants take their two runs from here."""
    table = np.empty((BANK_CODES, len(SECANT)))
    for code in range(BANK_CODES):
        for column, (name, vtune) in enumerate(zip(("low", "high"), SECANT)):
            table[code, column] = oscillator_frequency(runner, f"bank_b{code}_{name}", code, vtune)
    try:
        check_vco_table(SECANT, table)
    except ValueError as error:
        raise BenchError(f"bank sweep: {error}") from error
    return SECANT, table


def landing_code(vtunes, table, p):
    """Bank code on which the logic's band search ends at channel P: the
    reference controller from reset around a plant on the table, with
    vtune preset through the search."""
    plant = Plant(LoopParams(f_ref=F_REF, vco_vtunes=vtunes, vco_table=table))
    controller = Controller(frequency_word(p))
    sense = plant.clock(Drive())
    for _ in range(SEARCH_CLOCKS):
        sense = plant.clock(controller.clock(sense))
        if controller.state == Controller.S_ACQUIRE:
            return controller.band
    raise BenchError(f"the band search at P = {p} did not end within {SEARCH_CLOCKS} clocks")


def channel_tuning(runner, p, vtunes, table):
    """Bank code, vtune and local Kvco that put the oscillator on 2 P f_ref
    on the code where the logic's search lands. The table's two runs give a
    secant, a third run at the fitted vtune gives the local slope."""
    target = 2 * p * F_REF
    band = landing_code(vtunes, table, p)
    low, high = table[band]
    slope = (high - low) / (SECANT[1] - SECANT[0])
    vtune = SECANT[0] + (target - low) / slope
    if not WINDOW[0] <= vtune <= WINDOW[1]:
        raise BenchError(f"bank code {band} puts {target / 1e9:.3f} GHz at vtune {vtune:.3f} V, "
                         "outside the window")
    fitted = oscillator_frequency(runner, f"kvco_{p}_b{band}_fit", band, vtune)
    near, f_near = min(((SECANT[0], low), (SECANT[1], high)),
                       key=lambda pair: abs(pair[0] - vtune))
    kvco = (fitted - f_near) / (vtune - near)
    return {"band": band, "vtune": vtune, "kvco": kvco, "frequency": fitted}


# -----------------------------------------------------------------------------
# Filter
# -----------------------------------------------------------------------------

def fit_filter(f, impedance, start):
    """R1, C1, C2, R3 and C3 that match the measured transimpedance."""
    scale = np.array([start.r1, start.c1, start.c2, start.r3, start.c3])

    def residual(x):
        values = np.exp(x) * scale
        params = start.with_values(r1=values[0], c1=values[1], c2=values[2],
                                   r3=values[3], c3=values[4])
        ratio = response.impedance(f, params) / impedance
        return np.concatenate((np.log(np.abs(ratio)), np.angle(ratio)))

    result = least_squares(residual, np.zeros(5), bounds=(-3, 3), xtol=1e-14, ftol=1e-14,
                           gtol=1e-14)
    if not result.success or np.max(np.abs(result.fun)) > 0.05:
        raise BenchError(f"filter fit misses the measured impedance by "
                         f"{np.max(np.abs(result.fun)):.3f} (log ratio or rad)")
    values = np.exp(result.x) * scale
    return dict(r1=values[0], c1=values[1], c2=values[2], r3=values[3], c3=values[4])


def filter_values(runner, band, vtune, start):
    folder = runner.run("filter_ac", decks.filter_impedance(runner.header, runner.netlist,
                                                            runner.vdd, band, vtune))
    data = read_table(folder / "impedance.txt", 3)
    return fit_filter(data[:, 0], data[:, 1] + 1j * data[:, 2], start)


# -----------------------------------------------------------------------------
# Pump
# -----------------------------------------------------------------------------

def pulse_width(time_axis, value, vdd, start, stop):
    """Width of the pulses in [start, stop], area over vdd per period."""
    keep = (time_axis >= start) & (time_axis <= stop)
    if np.count_nonzero(keep) < 10:
        raise BenchError("pulse window holds too few points")
    area = np.trapezoid(value[keep], time_axis[keep])
    return area / vdd / ((stop - start) / (1 / F_REF))


def pump_currents(folder, code):
    up = read_table(folder / "up.txt", 2, header_line=True)
    down = read_table(folder / "down.txt", 2, header_line=True)
    window = (up[:, 0] >= 1.2e-9) & (up[:, 0] <= 3.2e-9)
    i_up = np.mean(up[window, 1])
    window = (down[:, 0] >= 1.2e-9) & (down[:, 0] <= 3.2e-9)
    i_down = -np.mean(down[window, 1])
    if i_up <= 0 or i_down <= 0:
        raise BenchError(f"pump code {code}: up {i_up:g} A, down {i_down:g} A")
    return i_up, i_down


def pump_figures(runner, code, vtune):
    folder = runner.run(f"pump_code{code}", decks.pump_current(runner.header, runner.netlist,
                                                               runner.vdd, code, vtune))
    lock = read_table(folder / "lock.txt", 3, header_line=True)
    width_up = pulse_width(lock[:, 0], lock[:, 1], runner.vdd, *decks.LOCK_WINDOW)
    width_down = pulse_width(lock[:, 0], lock[:, 2], runner.vdd, *decks.LOCK_WINDOW)
    i_up, i_down = pump_currents(folder, code)
    return {"icp": 0.5 * (i_up + i_down), "gain": pump_gain(runner, code, vtune),
            "on_time": 0.5 * (width_up + width_down)}


def window_charges(time_axis, current, starts, period):
    """Charge of current over each window [start, start + period], the ends
    interpolated."""
    charges = []
    for start in starts:
        stop = start + period
        if start < time_axis[0] - 1e-15 or stop > time_axis[-1] + 1e-15:
            raise BenchError(f"window {start * 1e9:.2f} to {stop * 1e9:.2f} ns lies outside "
                             f"the run")
        keep = (time_axis > start) & (time_axis < stop)
        points = np.concatenate(([start], time_axis[keep], [stop]))
        charges.append(np.trapezoid(np.interp(points, time_axis, current), points))
    return np.array(charges)


def charge_gain(skews, charges):
    """Slope and intercept of the charge a cycle on fb - ref, by least
    squares. The slope is the pump's small-signal gain in A."""
    skews = np.asarray(skews, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if skews.shape != charges.shape or np.unique(skews).size < 2:
        raise BenchError("a charge gain needs charges at two skews or more")
    if not (np.all(np.isfinite(skews)) and np.all(np.isfinite(charges))):
        raise BenchError("a skew or a charge is not finite")
    gain, offset = np.polyfit(skews, charges, 1)
    if gain <= 0:
        raise BenchError(f"the charge falls as fb lags ({gain * 1e6:.1f} uA)")
    return gain, offset


def read_charges(folder, skews=decks.GAIN_SKEWS, settle=decks.GAIN_SETTLE,
                 periods=decks.GAIN_PERIODS):
    """Mean charge a period into the held node at each skew of a pump
    charge run."""
    charges = []
    for index in range(len(skews)):
        data = read_table(Path(folder) / f"charge_{index}.txt", 4, header_line=True)
        charges.append(np.mean(window_charges(data[:, 0], data[:, 1],
                                              decks.gain_windows(settle, periods),
                                              decks.GAIN_PERIOD)))
    return np.array(charges)


def pump_gain(runner, code, vtune):
    """Small-signal charge gain of detector and pump in A, the charge a
    period per second of fb - ref around aligned edges. In lock both pulses
    last the reset pulse, and this gain lies up to 13% below the DC current
    at the top of the vtune window."""
    folder = runner.run(f"pump_gain_code{code}",
                        decks.pump_charge(runner.header, runner.netlist, runner.vdd, code, vtune))
    gain, _ = charge_gain(decks.GAIN_SKEWS, read_charges(folder))
    return gain


# -----------------------------------------------------------------------------
# Oscillator noise
# -----------------------------------------------------------------------------

def kick_times(f_channel):
    period = 1 / f_channel
    return np.array([KICK_START + k * (KICK_SPACING + 1 / KICKS) * period
                     for k in range(KICKS)])


def oscillator_noise(runner, tuning, f):
    """Impulse sensitivity from the kicked and plain runs, noise of the core
    at BIAS_POINTS points of the cycle and of the tank, combined into the
    free-running phase density. Returns the density and the figures."""
    f_channel = tuning["frequency"]
    period = 1 / f_channel
    times = kick_times(f_channel)
    stop = times[-1] + (KICK_SPACING + 1) * period
    vectors = ("v(dp)", "v(dn)", "v(gp)", "v(gn)", "v(sp)", "v(sn)", "v(vtune_vco)",
               "i(vsupply)")
    runs = {}
    for name, charge in (("plain", 0.0), ("kicked", KICK_CHARGE)):
        folder = runner.run(f"isf_{name}", decks.oscillator(
            runner.header, runner.netlist, runner.vdd, tuning["band"], tuning["vtune"],
            stop=stop, step=decks.KICK_STEP, kicks=times, charge=charge, vectors=vectors))
        runs[name] = read_table(folder / "oscillator.txt", 1 + len(vectors), header_line=True)

    plain = runs["plain"]
    edges = {name: measure.crossings(run[:, 0], run[:, 1] - run[:, 2], 0.0)
             for name, run in runs.items()}
    late = edges["plain"][edges["plain"] > times[0] - 8 * period]
    measured_period = float(np.mean(np.diff(late)))
    steps = oscillator.phase_shifts(edges["plain"], edges["kicked"], times, measured_period)
    phases = oscillator.kick_phases(edges["plain"], times, measured_period)
    sensitivity = steps / KICK_CHARGE
    series = oscillator.fit_series(phases, sensitivity)

    # bias points over the period before the first kick
    start = edges["plain"][edges["plain"] < times[0] - period][-1]
    bias_phases = 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    names = ("dp", "dn", "gp", "gn", "sp", "sn", "vtune")
    low, white, tank_densities = [], [], []
    for index, phase in enumerate(bias_phases):
        when = start + phase / (2 * np.pi) * measured_period
        point = {name: float(np.interp(when, plain[:, 0], plain[:, 1 + column]))
                 for column, name in enumerate(names)}
        folder = runner.run(f"core_noise_{index}", decks.core_noise(
            runner.header, runner.netlist, runner.vdd, tuning["band"], point))
        f_table, density = read_noise(folder)
        low.append(noise.interpolate(f, f_table, density))
        white.append(float(noise.interpolate(f_channel, f_table, density)))
        folder = runner.run(f"tank_noise_{index}", decks.tank_noise(
            runner.header, runner.netlist, runner.vdd, tuning["band"], point))
        tank_table, density = read_tank_noise(folder)
        if tank_table.shape != f_table.shape or not np.allclose(tank_table, f_table):
            raise BenchError(f"tank and core noise of point {index} are on different sweeps")
        tank_densities.append(density)
    h_bias = oscillator.evaluate_series(series, bias_phases)
    devices = oscillator.device_phase_noise(f, h_bias, np.array(low), np.array(white))

    # The core's load on the windings changes over the cycle, so the tank's
    # density is averaged over the bias points.
    tank_density = np.mean(tank_densities, axis=0)
    tank = oscillator.stationary_phase_noise(f, series, f_channel, f_table, tank_density)

    window = plain[:, 0] >= times[0] - 5 * period
    window &= plain[:, 0] < times[0]
    power = -np.mean(plain[window, 8]) * runner.vdd
    swing = 0.5 * (np.max(plain[window, 1] - plain[window, 2])
                   - np.min(plain[window, 1] - plain[window, 2]))
    figures = {"f_carrier": 1 / measured_period, "power": power, "swing": swing,
               "isf_rms": math.sqrt(np.mean(oscillator.evaluate_series(
                   series, np.linspace(0, 2 * np.pi, 64, endpoint=False)) ** 2)),
               "isf_dc": series[0].real,
               "tank_density": float(noise.interpolate(f_channel, f_table, tank_density))}
    return devices + tank, devices, tank, figures


# -----------------------------------------------------------------------------
# Pump, filter, reference and DTC noise
# -----------------------------------------------------------------------------

def pump_noise(runner, code, vtune, on_time, f):
    folder = runner.run("pump_noise", decks.pump_noise(runner.header, runner.netlist,
                                                       runner.vdd, code, vtune))
    f_table, density = read_noise(folder)
    return noise.pulsed_current_density(f, f_table, density, on_time, F_REF)


def filter_noise(runner, vtune, f):
    folder = runner.run("filter_noise", decks.filter_noise(runner.header, runner.netlist, vtune))
    f_table, density = read_noise(folder)
    return noise.interpolate(f, f_table, density)


def edge_slope(time_axis, value, level):
    """Mean magnitude of the slope where value crosses level, both edges."""
    slopes = []
    derivative = np.gradient(value, time_axis)
    for edge in ("rise", "fall"):
        for when in measure.crossings(time_axis, value, level, edge):
            slopes.append(abs(np.interp(when, time_axis, derivative)))
    if len(slopes) < 4:
        raise BenchError("fewer than four edges for the slope")
    return float(np.mean(slopes))


def reference_noise(runner, f):
    folder = runner.run("reference_noise", decks.reference_noise(runner.header, runner.netlist,
                                                                 runner.vdd))
    trip = read_value(folder / "trip.txt", "trip")
    f_table, density = read_noise(folder)
    folder = runner.run("reference_edges", decks.reference_edges(runner.header, runner.netlist,
                                                                 runner.vdd))
    data = read_table(folder / "edges.txt", 2, header_line=True)
    keep = data[:, 0] > 4e-9
    slope = edge_slope(data[keep, 0], data[keep, 1], trip)
    return noise.edge_jitter_density(f, f_table, density, slope, F_REF), slope


def dtc_noise(runner, ramp_time, f):
    """Timing noise of the DTC ramp: the current noise into the ramp node,
    integrated over the ramp, over the ramp current."""
    code = 512
    folder = runner.run("dtc_transfer", decks.dtc_ramp(runner.header, runner.netlist,
                                                       runner.vdd, code))
    data = read_table(folder / "transfer.txt", 2, header_line=True)
    falling = measure.crossings(data[:, 0], data[:, 1], runner.vdd / 2, edge="fall")
    if falling.size != 1:
        raise BenchError(f"DTC threshold stage crosses {falling.size} times in the sweep")
    trip = float(falling[0])
    folder = runner.run("dtc_noise", decks.dtc_ramp(runner.header, runner.netlist,
                                                    runner.vdd, code, trip))
    current = abs(read_value(folder / "current.txt", "current"))
    f_table, density = read_noise(folder)
    return noise.ramp_jitter_density(f, f_table, density, current, ramp_time, F_REF), current


def dtc_transfer(runner):
    """Delay of every swept code and the bypass delay, in s."""
    folder = runner.run("dtc_sweep", decks.dtc_sweep(runner.header, runner.netlist, runner.vdd))
    data = read_table(folder / "sweep.txt", 3, header_line=True)
    inputs = measure.crossings(data[:, 0], data[:, 1], runner.vdd / 2)
    outputs = measure.crossings(data[:, 0], data[:, 2], runner.vdd / 2)
    codes = np.array(decks.SWEEP_CODES)
    if inputs.size != codes.size + 1:
        raise BenchError(f"DTC sweep gave {inputs.size} input edges for {codes.size + 1} periods")
    delays = []
    for edge in inputs:
        later = outputs[(outputs > edge) & (outputs < edge + decks.SWEEP_PERIOD / 2)]
        if later.size == 0:
            raise BenchError(f"no DTC output edge after the input edge at {edge * 1e9:.2f} ns")
        delays.append(later[0] - edge)
    delays = np.array(delays)
    bypass = delays[-1]
    delays = delays[:-1]
    _, lsb, inl = dtc_post.fit_line(codes, delays)
    figures = {"dtc_range_ps": (delays[-1] - delays[0]) * 1e12,
               "dtc_lsb_ps": lsb * 1e12,
               "dtc_inl_ps": float(np.max(np.abs(inl))) * 1e12,
               "dtc_bypass_ps": bypass * 1e12}
    return codes, delays, bypass, figures


# -----------------------------------------------------------------------------
# Fractional spurs
# -----------------------------------------------------------------------------

def channel_inl(codes, delays, p):
    """LSB and INL against the line over the codes that channel P uses, as
    the calibration there fits it."""
    _, lsb, _ = dtc_post.fit_line(codes, delays)
    highest = F_REF ** -1 / lsb / p
    used = codes <= highest + 32
    if np.count_nonzero(used) < 3:
        raise BenchError(f"fewer than three swept codes below code {highest:.0f}")
    _, lsb, inl = dtc_post.fit_line(codes[used], delays[used])
    return lsb, codes[used], inl


def spur_sweep(params_by_p, loop_params, peak_frequency, seed=1):
    """Worst spur of every sweep channel after a cold start of the
    cycle-by-cycle loop in that channel: the gain and bow words that its
    calibration leaves drive the DTC of the loop's parameters. Returns the
    spur results and, for each channel, the cold start and the gain residue
    in %, or None when a channel's calibration does not finish."""
    from alloq.model.timeloop import cold_start

    results, calibrations = [], {}
    for name, p in spur.sweep_channels(peak_frequency, F_REF).items():
        result = cold_start(loop_params, p, mode="fractional", seed=seed)
        if not result.get("calibrated") or result.get("cal_fault"):
            print(f"model bench: the calibration at P = {p:.6f} ({name}) did not finish "
                  f"(fault {result.get('cal_fault')}), so frac_spur_dbc is not printed",
                  file=sys.stderr)
            return None, None
        # the divider period is T_ref over the word's own P, not the channel's nominal P
        gain, bow, word_p = result["k_final"], result["bow_final"], result["p"]
        error, residue = spur.calibrated_error(word_p, loop_params, gain, bow)
        result["gain_residue_pct"] = 100 * spur.gain_residue(error, residue, word_p,
                                                             loop_params.t_ref)
        calibrations[name] = result
        if error.size < 2:
            continue
        frequency, amplitude = spur.tones(error, F_REF)
        level = spur.spur_dbc(amplitude, frequency, params_by_p(p), 2 * word_p)
        index = int(np.argmax(level))
        results.append((f"P={p:.6f} ({name}), K {gain:.2f}, B {bow:+.3f} codes",
                        float(level[index]), float(frequency[index])))
    return results, calibrations


# -----------------------------------------------------------------------------
# Calibration loop
# -----------------------------------------------------------------------------

# Channels of the cold-start runs: the range ends, the middle and a
# near-integer channel, where the LMS trains on a nearby word.
COLD_START_CHANNELS = (13.7, 14.0, 14.3,
                       14 + 1 / 65536, 14 - 1 / 65536, 14 + 1 / 256, 14 - 1 / 256,
                       14 + 1 / 128, 14 - 1 / 128, 14 + 1 / 64, 14 - 1 / 64)
COLD_START_SEEDS = (1, 2, 3, 4)


def fitted_gain(params, p):
    """DTC gain in codes a reference period as the calibration models it: a
    line and the square term 4 x (1 - x) fitted by least squares to the
    delays of the codes that channel P uses, x running over those codes."""
    top = int(params.t_ref / params.dtc_lsb / p)
    if not 3 <= top < params.dtc_codes:
        raise BenchError(f"channel P = {p:.4f} uses codes up to {top}, outside the DTC")
    codes = np.arange(top + 1, dtype=float)
    delays = params.dtc_lsb * codes + np.asarray(params.dtc_inl)[: top + 1]
    x = codes / top
    basis = np.column_stack([np.ones_like(codes), codes, 4 * x * (1 - x)])
    solution, *_ = np.linalg.lstsq(basis, delays, rcond=None)
    if solution[1] <= 0:
        raise BenchError(f"the DTC's fitted slope at P = {p:.4f} is not positive")
    return params.t_ref / solution[1]


def cold_start_figures(params):
    """Lock time, DTC gain error and gain residue from the cycle-by-cycle
    loop, for each channel and seed, keyed by (P, seed). A missing loop or a
    run that does not lock is reported and its figures are not printed, so
    that their rows fail as unmeasured rather than pass on a placeholder."""
    try:
        from alloq.model.timeloop import cold_start
    except ImportError as error:
        print(f"model bench: lock_time_us and dtc_gain_error_pct not measured: "
              f"cold_start cannot be imported ({error})", file=sys.stderr)
        return None
    results = {}
    for p, seed in ((p, seed) for p in COLD_START_CHANNELS for seed in COLD_START_SEEDS):
        result = cold_start(params, p, mode="fractional", seed=seed)
        for key in ("locked", "lock_time_us", "dtc_gain_error_pct"):
            if key not in result:
                raise BenchError(f"cold_start gave no {key}")
        if not result["locked"] or not math.isfinite(result["lock_time_us"]):
            print(f"model bench: cold start at P = {p:.6f}, seed {seed} did not lock (band "
                  f"{result.get('band')}, calibration fault {result.get('cal_fault')}, "
                  f"K {result.get('k_final')}), so lock_time_us and dtc_gain_error_pct "
                  f"are not printed", file=sys.stderr)
            return None
        result["dtc_gain_error_pct"] = (result["k_final"] / fitted_gain(params, p) - 1) * 100
        result["dtc_gain_line_pct"] = (result["k_final"] / result["k_bench"] - 1) * 100
        if p != 14.0:
            error, residue = spur.calibrated_error(result["p"], params, result["k_final"],
                                                   result["bow_final"])
            result["gain_residue_pct"] = 100 * spur.gain_residue(error, residue, result["p"],
                                                                 params.t_ref)
        results[p, seed] = result
    return results


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main():
    env = environment()
    vdd = float(env["SIGNOFF_VDD"])
    runner = Runner(env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd)
    f = FREQUENCIES

    # bank table, oscillator gain and the logic's pump trim at each channel
    bank_vtunes, bank = bank_table(runner)
    tuning = {p: channel_tuning(runner, p, bank_vtunes, bank) for p in CHANNELS}
    trims = {p: pump_trim(tuning[p]["band"]) for p in CHANNELS}
    pump = {}
    for p in CHANNELS:
        if trims[p] not in pump:
            pump[trims[p]] = pump_figures(runner, trims[p], tuning[p]["vtune"])

    # filter, fitted with the varactor load of the noise channel
    middle = tuning[NOISE_CHANNEL]
    values = filter_values(runner, middle["band"], middle["vtune"], LoopParams())
    base = LoopParams(**values)

    def params_at(p):
        nearest = min(CHANNELS, key=lambda q: abs(q - p))
        code = trims[nearest]
        return base.with_values(icp=pump[code]["gain"], icp_code=code, kvco=tuning[nearest]["kvco"],
                                f_ref=F_REF)

    loop_figures = {}
    for p in CHANNELS:
        loop_figures[p] = response.bandwidth_margin(params_at(p), 2 * p)

    # noise sources
    oscillator_density, devices, tank, vco = oscillator_noise(runner, middle, f)
    middle_code = trims[NOISE_CHANNEL]
    sources = {
        "oscillator": oscillator_density,
        "pump": pump_noise(runner, middle_code, middle["vtune"], pump[middle_code]["on_time"], f),
        "filter": filter_noise(runner, middle["vtune"], f),
    }
    sources["reference"], reference_slope = reference_noise(runner, f)
    codes, delays, bypass, dtc = dtc_transfer(runner)
    ramp_time = delays[codes == dtc_post.MID_CODE][0] - bypass
    if ramp_time <= 0:
        raise BenchError("DTC mid-code delay is not longer than its bypass delay")
    sources["dtc"], ramp_current = dtc_noise(runner, ramp_time, f)

    params = params_at(NOISE_CHANNEL)
    n = 2 * NOISE_CHANNEL
    output = noise.output_phase_noise(f, params, n, sources)
    total = sum(output.values())
    f_out = n * F_REF
    jitter = noise.rms_jitter(f, total, f_out)
    by_source = {name: noise.rms_jitter(f, density, f_out) for name, density in output.items()}
    at_1mhz = float(noise.interpolate(1e6, f, oscillator_density))
    fom = noise.figure_of_merit(at_1mhz, vco["f_carrier"], 1e6, vco["power"])

    peak_db, peak_frequency = response.peaking(params, n)

    with open(Path(env["SIGNOFF_DIR"]) / PLOT_FILE, "w") as table:
        names = list(output)
        table.write("# model estimate at P = 14, one-sided phase density in rad^2/Hz\n")
        table.write("# frequency_hz total " + " ".join(names) + " oscillator_free\n")
        for index, frequency in enumerate(f):
            row = [frequency, total[index]] + [output[name][index] for name in names]
            row.append(oscillator_density[index])
            table.write(" ".join(f"{value:.6e}" for value in row) + "\n")

    # figures
    print(f"rj_ps = {jitter * 1e12:.4f}")
    for name, value in by_source.items():
        print(f"rj_{name}_ps = {value * 1e12:.4f}")
    print(f"vco_fom_db = {fom:.2f}")
    print(f"vco_pn_1mhz_dbc = {float(noise.single_sideband_dbc(at_1mhz)):.2f}")
    print(f"vco_power_mw = {vco['power'] * 1e3:.3f}")
    print(f"vco_swing_v = {vco['swing']:.3f}")
    print(f"vco_isf_rms = {vco['isf_rms']:.4g}")
    print(f"vco_isf_dc = {vco['isf_dc']:.4g}")
    print(f"vco_tank_noise_a2_per_hz = {vco['tank_density']:.4g}")
    print(f"dtc_range_ps = {dtc['dtc_range_ps']:.2f}")
    print(f"dtc_inl_ps = {dtc['dtc_inl_ps']:.3f}")
    print(f"dtc_ramp_current_ma = {ramp_current * 1e3:.3f}")
    print(f"reference_slope_v_per_ns = {reference_slope * 1e-9:.3f}")
    for p in CHANNELS:
        bandwidth, margin = loop_figures[p]
        print(f"bandwidth_mhz = {bandwidth / 1e6:.3f}")
        print(f"phase_margin_deg = {margin:.2f}")
    for p in CHANNELS:
        print(f"kvco_{int(round(p * 10))}_mhz_per_v = {tuning[p]['kvco'] / 1e6:.1f}")
        print(f"band_{int(round(p * 10))} = {tuning[p]['band']}")
        print(f"icp_trim_{int(round(p * 10))} = {trims[p]}")
    for code, figures in sorted(pump.items()):
        print(f"icp_code{code}_ua = {figures['icp'] * 1e6:.2f}")
        print(f"icp_gain_code{code}_ua = {figures['gain'] * 1e6:.2f}")
    print(f"pump_on_time_ps = {pump[middle_code]['on_time'] * 1e12:.1f}")
    print(f"peaking_db = {peak_db:.2f}")
    for name, value in values.items():
        print(f"filter_{name} = {value:.4g}")

    # cycle-by-cycle loop on the DTC as swept: INL against the line that a
    # calibration at P = 14 fits, over every code
    lsb, _, _ = channel_inl(codes, delays, NOISE_CHANNEL)
    offset = np.mean(delays[codes <= F_REF ** -1 / lsb / NOISE_CHANNEL + 32]
                     - lsb * codes[codes <= F_REF ** -1 / lsb / NOISE_CHANNEL + 32])
    every_code = np.arange(params.dtc_codes)
    swept_inl = np.interp(every_code, codes, delays - offset - lsb * codes)
    loop_params = params.with_values(dtc_lsb=lsb, dtc_inl=swept_inl, vco_vtunes=bank_vtunes,
                                     vco_table=bank)
    calibration = cold_start_figures(loop_params)
    if calibration is not None:
        slowest = max(calibration, key=lambda key: calibration[key]["lock_time_us"])
        widest = max(calibration, key=lambda key: abs(calibration[key]["dtc_gain_error_pct"]))
        print(f"lock_time_us = {calibration[slowest]['lock_time_us']:.3f}")
        print(f"lock_time_channel = {slowest[0]:.6f}")
        print(f"lock_time_seed = {slowest[1]}")
        print(f"dtc_gain_error_pct = {abs(calibration[widest]['dtc_gain_error_pct']):.4f}")
        print(f"dtc_gain_error_channel = {widest[0]:.6f}")
        print(f"dtc_gain_error_seed = {widest[1]}")
        lines = [abs(result["dtc_gain_line_pct"]) for result in calibration.values()]
        print(f"dtc_gain_line_pct = {max(lines):.4f}")
        print(f"cold_starts = {len(calibration)}")

    # fractional spurs from the words that each channel's calibration leaves
    results, calibrations = spur_sweep(params_at, loop_params, peak_frequency)
    if results is not None:
        worst_name, worst_level, worst_offset = spur.worst(results)
        print(f"frac_spur_dbc = {worst_level:.2f}")
        print(f"frac_spur_offset_mhz = {worst_offset / 1e6:.4f}")
        residues = {(f"{result['p']:.6f}", 1): result["gain_residue_pct"]
                    for result in calibrations.values()}
        if calibration is not None:
            residues.update({(f"{p:.6f}", seed): result["gain_residue_pct"]
                             for (p, seed), result in calibration.items()
                             if "gain_residue_pct" in result})
        worst_residue = max(residues, key=lambda key: abs(residues[key]))
        print(f"dtc_gain_residue_pct = {abs(residues[worst_residue]):.4f}")
        print(f"dtc_gain_residue_channel = {worst_residue[0]}")
        print(f"dtc_gain_residue_seed = {worst_residue[1]}")
        print(f"dtc_bow_codes = {calibrations['14+peak*1.0']['bow_final']:.3f}")
        print(f"worst spur channel: {worst_name}", file=sys.stderr)
        with open(Path(env["SIGNOFF_DIR"]) / SPUR_FILE, "w") as table:
            table.write("# model estimate: every sweep channel after its own cold start\n")
            table.write("# channel p k_codes b_codes gain_residue_pct lock_time_us spur_dbc offset_mhz\n")
            levels = {item[0].split(" (")[1].split(")")[0]: item for item in results}
            for name, result in calibrations.items():
                item = levels.get(name)
                level, where = (item[1], item[2] / 1e6) if item else (float("nan"), float("nan"))
                table.write(f"{name} {result['p']:.6f} {result['k_final']:.4f} {result['bow_final']:.4f} "
                            f"{result['gain_residue_pct']:.4f} {result['lock_time_us']:.3f} "
                            f"{level:.2f} {where:.4f}\n")

    # the corner's table of model/parameters.json for the model command
    try:
        process, temperature = os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise BenchError(f"SIGNOFF_PROCESS or SIGNOFF_TEMP unset or garbled ({error})") from error
    channels = []
    for p in CHANNELS:
        code = trims[p]
        channels.append({"p": p, "band": tuning[p]["band"], "vtune_v": tuning[p]["vtune"],
                         "kvco_hz_per_v": tuning[p]["kvco"],
                         "frequency_hz": tuning[p]["frequency"], "pump_code": code,
                         "icp_a": pump[code]["gain"], "icp_dc_a": pump[code]["icp"],
                         "pump_on_time_s": pump[code]["on_time"]})
    shown = {
        "rj_ps": jitter * 1e12,
        "rj_by_source_ps": {name: value * 1e12 for name, value in by_source.items()},
        "bandwidth_mhz": {f"{p:.6f}": loop_figures[p][0] / 1e6 for p in CHANNELS},
        "phase_margin_deg": {f"{p:.6f}": loop_figures[p][1] for p in CHANNELS},
        "peaking_db": peak_db,
    }
    if calibration is not None:
        shown["lock_time_us_seed_1"] = {f"{p:.6f}": calibration[p, 1]["lock_time_us"]
                                        for p in COLD_START_CHANNELS}
    if results is not None:
        shown["frac_spur_dbc_offset_hz_seed_1"] = {
            text.split()[0].removeprefix("P="): [level, where] for text, level, where in results}
    oscillator_figures = {"carrier_hz": vco["f_carrier"], "power_w": vco["power"],
                          "swing_v": vco["swing"], "tank_noise_a2_per_hz": vco["tank_density"],
                          "pn_1mhz_dbc": float(noise.single_sideband_dbc(at_1mhz)),
                          "fom_db": fom}
    dtc_figures = {"codes": codes, "delays_s": delays, "bypass_s": bypass,
                   "ramp_current_a": ramp_current}
    fitted.write_corner(fitted.DEFAULT_PATH, fitted.corner_section(
        env["SIGNOFF_CORNER"], process, vdd, temperature, loop_params, channels, f, sources,
        oscillator_figures, dtc_figures, shown))

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {children.ru_utime + children.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ModelError, measure.MeasureError, RuntimeError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
