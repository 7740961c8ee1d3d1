# -----------------------------------------------------------------------------
# kit.py    Kit location and ngspice runs of the sweep scripts
# -----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FAILURE = re.compile(r"error|timestep too small|aborted", re.I)


class KitError(RuntimeError):
    """The kit is missing or an ngspice run failed."""


def kit_root():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    kit = Path(pdk_root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise KitError(f"no IHP SG13G2 kit under {pdk_root}")
    return kit


def prepare_run_dir(folder, kit):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")


def run_ngspice(deck):
    """Run a deck in its own folder and return its log. A non-zero exit or an
    error line in the log raises KitError."""
    # The kit .spiceinit loads the PSP OSDI library from $PDK_ROOT/$PDK, and
    # PDK may be set for another kit in the shell, so it is forced here.
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                            env=environment, capture_output=True, text=True)
    log = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(log)
    errors = [line for line in log.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or errors:
        raise KitError(f"ngspice failed on {deck}: " + "; ".join(errors[:5]))
    return log


def run_main(main, name):
    """Run a sweep script's main and turn a KitError into an exit with the
    script's name."""
    try:
        main()
    except KitError as error:
        sys.exit(f"{name}: {error}")


def prepare_sweep(run_dir, out):
    """Kit root, a fresh run folder and the table folder of a sweep script."""
    kit = kit_root()
    prepare_run_dir(run_dir, kit)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    return kit, out
