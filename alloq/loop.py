# -----------------------------------------------------------------------------
# loop.py    Whole transistor loop at one sign-off corner
# -----------------------------------------------------------------------------

import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

from alloq import loopdeck, measure

P = 14.3
TARGET_HZ = 2 * P * loopdeck.F_REF
PHASE_ERROR = 50e-12
CYCLES = 40
HELD = 20
MAX_STEP = 2.8e-12
WINDOW = (0.30, 0.84)

# Band whose window middle lies nearest 7.15 GHz in the vco bench at tt. The
# preset steps away from it when the fitted vtune leaves the window.
BAND_START = 5
BAND_TRIES = 4

# Codes the channel uses: up to K / P, about 650 at P = 14.3. The gain is fitted
# over that span, as a calibration in this channel would find it.
DTC_CODES = (0, 160, 320, 480, 640)


class LoopError(RuntimeError):
    """A preset or loop run that failed or gave no usable figure."""


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise LoopError("not run under signoff: " + ", ".join(missing) + " unset")
    return {name: os.environ[name] for name in names}


def band_levels(band, vdd):
    return [f"vband{i} band{i} 0 {vdd if i < band else 0}" for i in range(15)]


# -----------------------------------------------------------------------------
# Oscillator preset
# -----------------------------------------------------------------------------

def oscillator_deck(folder, header, netlist, vdd, band, vtune):
    """The oscillator with its bias, quadrature divider, lane buffers and
    converters, as in the loop, at a forced vtune. Same method and maximum
    step as the loop deck."""
    lanes = []
    for n in range(4):
        outputs = " ".join(f"l{n}{pin}" for pin in ("ip", "in", "qp", "qn"))
        lanes.append(f"xlane{n} ip in qp qn {outputs} ibl{n} vdd 0 lane_buffer")
        lanes += [f"xload{n}{pin} l{n}{pin} 0 cap_cmim w=8.11u l=8.11u"
                  for pin in ("ip", "in", "qp", "qn")]
    lines = [
        "oscillator preset at the loop step",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f"vsupply vdd 0 {vdd}",
        f"ven en 0 {vdd}",
        f"vtune vtune 0 {vtune:.6f}",
        *band_levels(band, vdd),
        "xbias en ibv ibd ibl0 ibl1 ibl2 ibl3 vdd 0 bias",
        "xcore gp gn dp dn sp sn ctg cts vtune " + loopdeck.bus("band", 14) + " ibv vdd 0 vco_core",
        "xtank gp gn dp dn sp sn ctg vdd cts vco_tank",
        "xdiv dp dn ip in qp qn ibd vdd 0 quad_divider",
        *lanes,
        "xconv_i ip in mmd_clk vdd 0 cml_to_cmos",
        "xconv_q qp qn q_dummy vdd 0 cml_to_cmos",
        "* tank kick, as in the loop deck",
        "ikick dp dn pulse(0 40m 20p 10p 10p 50p 1)",
        ".control",
        "set num_threads=1",
        f"tran {MAX_STEP:g} 6n 0 {MAX_STEP:g}",
        "set wr_singlescale",
        "wrdata oscillator.txt v(dp) v(dn)",
        ".endc",
        ".end",
    ]
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "oscillator.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def oscillator_frequency(folder, header, netlist, vdd, band, vtune):
    deck = oscillator_deck(folder, header, netlist, vdd, band, vtune)
    loopdeck.run(deck)
    data = np.loadtxt(folder / "oscillator.txt", ndmin=2)
    if data.shape[1] != 3:
        raise LoopError(f"{folder / 'oscillator.txt'}: expected 3 columns")
    return measure.frequency(data[:, 0], data[:, 1] - data[:, 2], 0.0, start=3e-9)


def oscillator_preset(folder, header, netlist, vdd):
    """Band and vtune that put the oscillator on the channel, by a secant
    step from two runs and a confirming third run."""
    band = BAND_START
    tried = set()
    for attempt in range(BAND_TRIES):
        tried.add(band)
        low = oscillator_frequency(folder / f"b{band}_low", header, netlist, vdd, band, 0.45)
        high = oscillator_frequency(folder / f"b{band}_high", header, netlist, vdd, band, 0.70)
        if high <= low:
            raise LoopError(f"band {band}: frequency does not rise with vtune")
        vtune = 0.45 + (TARGET_HZ - low) * 0.25 / (high - low)
        if vtune < WINDOW[0] and band + 1 <= 15 and band + 1 not in tried:
            band += 1
            continue
        if vtune > WINDOW[1] and band - 1 >= 0 and band - 1 not in tried:
            band -= 1
            continue
        if not WINDOW[0] <= vtune <= WINDOW[1]:
            raise LoopError(f"no band puts {TARGET_HZ / 1e9:.3f} GHz inside the window")
        confirm = oscillator_frequency(folder / f"b{band}_preset", header, netlist, vdd,
                                       band, vtune)
        kvco = (high - low) / 0.25
        return band, vtune, confirm - TARGET_HZ, kvco
    raise LoopError(f"band search stopped after {BAND_TRIES} bands")


# -----------------------------------------------------------------------------
# DTC gain preset
# -----------------------------------------------------------------------------

def dtc_deck(folder, header, netlist, vdd):
    """The DTC loaded by the detector's fb input and a retimer clock pin,
    one code per run, two input edges each."""
    codes = " ".join(str(code) for code in DTC_CODES)
    lines = [
        "DTC gain preset",
        f'.include "{header}"',
        f'.include "{netlist}"',
        ".param code=0",
        f"vsupply vdd 0 {vdd}",
        *[f"vcode{i} code{i} 0 {{{vdd}*(floor(code/{2 ** i})-2*floor(code/{2 ** (i + 1)}))}}"
          for i in range(10)],
        "vbypass bypass 0 0",
        f"vin in_source 0 pulse(0 {vdd} 1n 30p 30p 1.9n 4n)",
        "rin in_source in_drive 200",
        "xin1 in_mid in_drive vdd 0 sg13g2_inv_2",
        "xin2 div in_mid vdd 0 sg13g2_inv_4",
        "xdtc div " + loopdeck.bus("code", 9) + " bypass fb vdd 0 dtc",
        "* loads: the detector's fb input and a retimer clock pin",
        "vref ref 0 0",
        "xpfd ref fb up upb dn dnb sign t5 t4 t3 t2 t1 t0 vdd 0 pfd",
        *[f"vt{i} t{i} 0 0" for i in range(6)],
        "xret q qn fb vdd vdd vdd 0 sg13g2_dfrbp_1",
        "* the detector's flip-flops and sign latch need a state for the DC solution",
        f".nodeset v(xpfd.qup)=0 v(xpfd.qdn)=0 v(xpfd.qupb)={vdd} v(xpfd.qdnb)={vdd}",
        f".nodeset v(xpfd.sign_q)=0 v(xpfd.sign_qb)={vdd}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"foreach c {codes}",
        "  alterparam code=$c",
        "  reset",
        f"  tran {MAX_STEP:g} 10n 0 {MAX_STEP:g}",
        "  wrdata dtc_{$c}.txt v(div) v(fb)",
        "end",
        ".endc",
        ".end",
    ]
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "dtc.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def dtc_preset(folder, header, netlist, vdd):
    """Codes per reference period from a least-squares fit of delay on code."""
    deck = dtc_deck(folder, header, netlist, vdd)
    loopdeck.run(deck)
    delays = []
    for code in DTC_CODES:
        data = np.loadtxt(folder / f"dtc_{code}.txt", ndmin=2)
        if data.shape[1] != 3:
            raise LoopError(f"dtc_{code}.txt: expected 3 columns")
        start = measure.crossings(data[:, 0], data[:, 1], vdd / 2)
        end = measure.crossings(data[:, 0], data[:, 2], vdd / 2)
        if start.size < 2 or end.size < 2:
            raise LoopError(f"DTC run at code {code} gave too few edges")
        delays.append(end[1] - start[1])
    lsb = np.polyfit(DTC_CODES, delays, 1)[0]
    if not lsb > 0:
        raise LoopError(f"DTC delay does not grow with code (fit {lsb:g} s)")
    return loopdeck.T_REF / lsb, lsb


# -----------------------------------------------------------------------------
# Loop
# -----------------------------------------------------------------------------

def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    header = Path(env["SIGNOFF_HEADER"]).resolve()
    netlist = Path(env["SIGNOFF_NETLIST"]).resolve()
    vdd = float(env["SIGNOFF_VDD"])
    wall = time.time()

    band, vtune, preset_error, kvco = oscillator_preset(folder / "oscillator", header,
                                                         netlist, vdd)
    gain, lsb = dtc_preset(folder / "dtc", header, netlist, vdd)

    deck_args = dict(header=header, behavioural="none", netlist=netlist, p=P, k=gain,
                     vtune=vtune, band=band, max_step=MAX_STEP)
    ref_delay = loopdeck.calibrate_ref_delay(folder / "calibration", PHASE_ERROR,
                                             **deck_args)
    deck = loopdeck.write_deck(folder / "loop", ref_delay=ref_delay, cycles=CYCLES,
                               **deck_args)
    cpu, _ = loopdeck.run(deck)

    times, errors = loopdeck.phase_error_sequence(deck.parent, vdd)
    if times.size < CYCLES - 2:
        raise LoopError(f"only {times.size} of {CYCLES} reference edges found a fb edge")
    held = errors[-HELD:]
    time_axis, waves = loopdeck.read_wrdata(deck.parent / "loop.txt")
    power = measure.average_power(time_axis, waves["supply"], vdd,
                                  start=times[-HELD], stop=time_axis[-1])

    with open(folder / "phase_error.txt", "w") as table:
        table.write("# time_ns  fb_minus_ref_ps\n")
        for when, error in zip(times, errors):
            table.write(f"{when * 1e9:10.4f} {error * 1e12:10.4f}\n")

    print(f"lock_error_ps = {abs(measure.largest_magnitude(held)) * 1e12:.3f}")
    print(f"initial_error_ps = {errors[0] * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"preset_error_mhz = {preset_error / 1e6:.3f}")
    print(f"preset_band = {band}")
    print(f"preset_vtune_v = {vtune:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"dtc_lsb_ps = {lsb * 1e12:.4f}")
    print(f"gain_codes_per_ref = {gain:.1f}")
    print(f"loop_cpu_s = {cpu:.0f}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {children.ru_utime + children.ru_stime:.0f}")
    print(f"bench_wall_s = {time.time() - wall:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LoopError, measure.MeasureError, RuntimeError, OSError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
