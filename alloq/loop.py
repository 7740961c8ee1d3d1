# -----------------------------------------------------------------------------
# loop.py    Whole transistor loop at one sign-off corner
# -----------------------------------------------------------------------------

import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

from alloq import dtc_post, loopdeck, measure

P = 14.3
TARGET_HZ = 2 * P * loopdeck.F_REF
PHASE_ERROR = 50e-12
CYCLES = 40
HELD = 20
MAX_STEP = 2.8e-12
KICK = 0.1
WINDOW = (0.30, 0.84)

# Band whose window middle lies nearest 7.15 GHz in the vco bench at tt. The
# preset steps away from it when the fitted vtune leaves the window.
BAND_START = 5
BAND_TRIES = 4

# Codes the channel uses: up to K / P, about 650 at P = 14.3. The gain is fitted
# over that span, as a calibration in this channel would find it.
DTC_CODES = (0, 160, 320, 480, 640)

# The whole transistor loop takes about an hour of CPU at tt (doc/notes/loop.md),
# so this bench runs it at tt only. At the other corners it stops with an
# error, and the row stays open until the settle bench and the ten-cycle
# transistor runs take its place there.
LOOP_CORNERS = ("tt",)

# Oscillator settling before its frequency is read, and the reading window
SETTLE = 12e-9
STOP = 20e-9


# The logic's bridges make ngspice cut trtol to 1, which doubles the time
# points on every digital edge. The maximum step already holds the tank to
# 50 points a cycle, so the usual trtol of 7 is restored.
XTRTOL = ".options xtrtol=7"


def start_conditions(prefix, vdd):
    """Initial conditions that give the bistable cells one state for the
    operating point. The quadrature divider starts with I high, which gives
    the divider clock a high level (the mmd's operating point fails with its
    clock low), and the detector's flip-flops and sign latch start reset."""
    lines = [f".ic v({prefix}phase_ip)={vdd - 0.2:.3f} v({prefix}phase_in)={vdd - 0.4:.3f}",
             f".ic v({prefix}mmd_clk)={vdd:.3f}"]
    if prefix:
        pfd = prefix + "xpfd."
        lines += [f".ic v({pfd}qup)=0 v({pfd}qdn)=0 v({pfd}qupb)={vdd:.3f} v({pfd}qdnb)={vdd:.3f}",
                  f".ic v({pfd}sign_q)=0 v({pfd}sign_qb)={vdd:.3f}"]
    return lines


class LoopError(RuntimeError):
    """A preset or loop run that failed or gave no usable figure."""


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise LoopError("not run under signoff: " + ", ".join(missing) + " unset")
    return {name: os.environ[name] for name in names}


def write_lines(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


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
        lanes.append(f"xlane{n} phase_ip phase_in phase_qp phase_qn {outputs} ibl{n} vdd 0 lane_buffer")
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
        "xdiv dp dn phase_ip phase_in phase_qp phase_qn ibd vdd 0 quad_divider",
        *lanes,
        "xconv_i phase_ip phase_in mmd_clk vdd 0 cml_to_cmos",
        "xconv_q phase_qp phase_qn q_dummy vdd 0 cml_to_cmos",
        "xclock_load mmd_clk_b mmd_clk vdd 0 sg13g2_inv_2",
        "* tank start, as in the loop deck",
        f".ic v(dp)={vdd + KICK / 2:.3f} v(dn)={vdd - KICK / 2:.3f}",
        *start_conditions("", vdd),
        ".control",
        "set num_threads=1",
        f"tran {MAX_STEP:g} {STOP:g} 0 {MAX_STEP:g}",
        "set wr_singlescale",
        "wrdata oscillator.txt v(dp) v(dn)",
        ".endc",
        ".end",
    ]
    return write_lines(folder / "oscillator.sp", lines)


def oscillator_frequency(folder, header, netlist, vdd, band, vtune):
    deck = oscillator_deck(folder, header, netlist, vdd, band, vtune)
    loopdeck.run(deck)
    data = np.loadtxt(folder / "oscillator.txt", ndmin=2)
    if data.shape[1] != 3:
        raise LoopError(f"{folder / 'oscillator.txt'}: expected 3 columns")
    return measure.frequency(data[:, 0], data[:, 1] - data[:, 2], 0.0, start=SETTLE)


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
    return write_lines(folder / "dtc.sp", lines)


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
    _, lsb, _ = dtc_post.fit_line(DTC_CODES, delays)
    return loopdeck.T_REF / lsb, lsb


# -----------------------------------------------------------------------------
# Loop
# -----------------------------------------------------------------------------

def pump_code(kvco):
    """Band-group trim of the pump current that holds Icp Kvco at the
    design's 260 uA times 240 MHz/V. Code 4 is nominal, 5% a step."""
    code = round(4 + (240e6 / kvco - 1) / 0.05)
    return min(7, max(0, code))


def reference_delay(folder, deck_args, vdd):
    """Reference start that puts its first rising edge at the detector
    PHASE_ERROR ahead of the first fb edge. One run with the reference held
    until HOLD gives the first fb edge and the buffer's delay. The buffer
    inverts, so its first rising edge follows the falling zero crossing of
    the sine, half a period after the start."""
    hold = 8e-9
    deck = loopdeck.write_deck(folder, ref_delay=hold, stop=hold + loopdeck.T_REF * 0.75,
                               **deck_args)
    loopdeck.run(deck)
    time_axis, waves = loopdeck.read_wrdata(folder / "loop.txt")
    ref = measure.crossings(time_axis, waves["ref"], vdd / 2)
    fb = measure.crossings(time_axis, waves["fb"], vdd / 2)
    ref = ref[ref > hold]
    if ref.size == 0 or fb.size == 0 or fb[0] > hold:
        raise LoopError("calibration run gave no reference edge or no fb edge before the reference")
    return fb[0] - PHASE_ERROR - (ref[0] - hold)


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    header = Path(env["SIGNOFF_HEADER"]).resolve()
    netlist = Path(env["SIGNOFF_NETLIST"]).resolve()
    vdd = float(env["SIGNOFF_VDD"])
    if env["SIGNOFF_CORNER"] not in LOOP_CORNERS:
        raise LoopError(f"the 40-cycle transistor loop runs at {', '.join(LOOP_CORNERS)} only; "
                        f"corner {env['SIGNOFF_CORNER']} was not run (doc/notes/loop.md)")
    wall = time.time()

    band, vtune, preset_error, kvco = oscillator_preset(folder / "oscillator", header,
                                                         netlist, vdd)
    gain, lsb = dtc_preset(folder / "dtc", header, netlist, vdd)
    icp = pump_code(kvco)

    deck_args = dict(header=header, behavioural="none", netlist=netlist, p=P, k=gain,
                     vtune=vtune, band=band, icp=icp, max_step=MAX_STEP, kick=KICK,
                     extra=start_conditions("xalloq.", vdd) + [XTRTOL])
    ref_delay = reference_delay(folder / "calibration", deck_args, vdd)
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
    print(f"icp_code = {icp}")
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
