# -----------------------------------------------------------------------------
# pfdcp_post.py    Reference spur from the ripple on vtune in lock
# -----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

from alloq.measure import MeasureError, load_wrdata, run_post, signoff_environment, tone_amplitude

# same oscillator gain and reference as the behavioural oscillator of the deck
KVCO = 350e6
F_REF = 250e6

DATA_FILE = "pfdcp_lock.txt"
COLUMNS = ["vtune", "ref", "fb", "pump"]
WINDOW = (20e-9, 36e-9)


def reference_spur_dbc(ripple, kvco=KVCO, f_ref=F_REF):
    """Sideband of a narrow-band FM at f_ref, in dBc, from the amplitude (V)
    of the ripple on vtune at f_ref: beta = kvco ripple / f_ref, each
    sideband beta / 2."""
    if not (math.isfinite(ripple) and ripple > 0):
        raise MeasureError(f"ripple must be positive, not {ripple}")
    if kvco <= 0 or f_ref <= 0:
        raise MeasureError("kvco and f_ref must be positive")
    return 20 * math.log10(kvco * ripple / (2 * f_ref))


def lock_figures(time, waves, window=WINDOW):
    """Ripple amplitude on the varactor node at f_ref, and the spur."""
    start, stop = window
    ripple = tone_amplitude(time, waves["vtune"], F_REF, start, stop)
    return {
        "ref_spur_dbc": reference_spur_dbc(ripple),
        "ripple_mv": ripple * 1e3,
    }


def report():
    folder = signoff_environment(("SIGNOFF_DIR",))["SIGNOFF_DIR"]
    time, waves = load_wrdata(Path(folder) / DATA_FILE, COLUMNS)
    for name, value in lock_figures(time, waves).items():
        print(f"{name} = {value:.4g}")


def main():
    return run_post("pfdcp_post", report)


if __name__ == "__main__":
    sys.exit(main())
