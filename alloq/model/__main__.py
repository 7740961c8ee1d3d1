# -----------------------------------------------------------------------------
# __main__.py    Model figures of one channel at one corner
# -----------------------------------------------------------------------------

import argparse
import math
import sys

from alloq.model import channel, fitted, plot
from alloq.model.response import ModelError


def report(section, figures, seed):
    lines = [
        f"# model estimate from the fitted parameters of corner {section['corner']} "
        f"({section['process']}, {section['supply_v']:g} V, {section['temperature_c']:g} C)",
        f"# noise densities of the bench channel P = {section['noise']['channel_p']:g}, "
        "loop at the channel's own P",
        f"channel_ghz = {figures['channel_hz'] / 1e9:.6f}",
        f"p = {figures['p']:.6f}",
        f"frequency_word = {figures['word']}",
        f"rj_ps = {figures['rj_ps']:.4f}",
    ]
    for name, value in figures["rj_by_source_ps"].items():
        lines.append(f"rj_{name}_ps = {value:.4f}")
    lines += [
        f"bandwidth_mhz = {figures['bandwidth_mhz']:.3f}",
        f"phase_margin_deg = {figures['phase_margin_deg']:.2f}",
        f"peaking_db = {figures['peaking_db']:.2f}",
        f"cold_start_seed = {seed}",
        f"band = {figures['band']}",
        f"vtune_v = {figures['vtune_v']:.4f}",
    ]
    if figures["locked"]:
        lines.append(f"lock_time_us = {figures['lock_time_us']:.3f}")
    lines += [
        f"dtc_gain_k_codes = {figures['k_codes']:.4f}",
        f"dtc_bow_codes = {figures['bow_codes']:.3f}",
        f"dtc_gain_error_pct = {figures['dtc_gain_error_pct']:.4f}",
    ]
    if "dtc_gain_residue_pct" in figures:
        lines.append(f"dtc_gain_residue_pct = {figures['dtc_gain_residue_pct']:.4f}")
    for rank, (level, offset) in enumerate(figures["tones"], start=1):
        name = "frac_spur" if rank == 1 else f"frac_spur_{rank}"
        lines.append(f"{name}_dbc = {level:.2f}")
        lines.append(f"{name}_offset_mhz = {offset / 1e6:.4f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m alloq.model",
        description="Jitter, spurs, loop response and cold start of one channel, from the "
                    "parameters that the model bench fitted at a corner (model estimate)")
    parser.add_argument("--corner", required=True,
                        help="corner of the parameters file (tt, slow, fast)")
    parser.add_argument("--channel", required=True, type=float,
                        help="output frequency in Hz, 6.85e9 to 7.15e9")
    parser.add_argument("--parameters", default=str(fitted.DEFAULT_PATH),
                        help="parameters file (default: the committed model/parameters.json)")
    parser.add_argument("--plot", default="phase_noise.png",
                        help="PNG of the phase noise by source (default: phase_noise.png)")
    parser.add_argument("--seed", type=int, default=1, help="seed of the cold start")
    args = parser.parse_args(argv)

    try:
        channel.check(args.channel)
        loaded = fitted.load_corner(args.parameters, args.corner)
        figures = channel.run(loaded, args.channel, args.seed)
    except (channel.ChannelError, channel.BenchError, ModelError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print("\n".join(report(loaded["section"], figures, args.seed)))
    title = (f"Model estimate, {figures['channel_hz'] / 1e9:.4f} GHz, {args.corner}")
    plot.draw(channel.FREQUENCIES, figures["curves"], args.plot, title)
    print(f"plot = {args.plot}")

    failed = []
    if not figures["locked"] or not math.isfinite(figures["lock_time_us"]):
        failed.append(f"the cold start did not lock (band {figures['band']})")
    if not figures["calibrated"]:
        failed.append("the calibration did not finish, so no fractional spur is given")
    elif not figures["tones"]:
        print("frac_spur_dbc = none (integer channel)")
    for reason in failed:
        print(f"model: {reason}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
