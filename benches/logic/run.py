# -----------------------------------------------------------------------------
# run.py    Logic bench: cocotb cases on Icarus around the loop
# -----------------------------------------------------------------------------

import json
import os
import resource
import shutil
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = Path(__file__).resolve().parent
SOURCES = ["control.sv", "registers.sv", "sequencer.sv", "band_search.sv",
           "accumulator.sv", "dtc_calibration.sv", "lock_detector.sv"]

CASES = ["reset_unknowns", "cold_fractional_p14_3", "cold_fractional_p13_7", "cold_integer",
         "cold_hold", "near_integer", "near_integer_below",
         "near_integer_above", "bowed_dtc", "band_edge", "window_step", "stuck_sign",
         "stuck_sign_after_lock",
         "slow_dtc",
         "gain_out_of_range", "loss_of_lock", "reference_loss", "channel_write",
         "offset_before_lms"]


def fail(message):
    print(f"logic bench error: {message}")
    sys.exit(1)


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not installed")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        fail(f"cocotb is not installed ({error})")

    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    build = work / "sim_build"
    results = work / "results"
    shutil.rmtree(results, ignore_errors=True)
    results.mkdir(parents=True)

    # -------------------------------------------------------------------------
    # Build and run
    # -------------------------------------------------------------------------

    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / name for name in SOURCES], hdl_toplevel="control",
                 build_dir=build, always=True, timescale=("1ns", "1ps"),
                 log_file=work / "build.log")
    # the runner hands its own sys.path to the simulator's Python
    sys.path[:0] = [str(BENCH), str(ROOT)]
    os.environ["LOGIC_RESULTS"] = str(results)
    xml_file = runner.test(test_module="cases", hdl_toplevel="control", build_dir=build,
                           test_dir=work, results_xml=str(work / "results.xml"),
                           log_file=work / "sim.log")

    # -------------------------------------------------------------------------
    # Cases
    # -------------------------------------------------------------------------

    try:
        tree = ElementTree.parse(xml_file)
    except (OSError, ElementTree.ParseError) as error:
        fail(f"no readable results from the simulation ({error})")
    outcome = {}
    for case in tree.iter("testcase"):
        name = case.get("name")
        failed = case.find("failure") is not None or case.find("error") is not None
        outcome[name] = not failed

    missing = [name for name in CASES if name not in outcome]
    if missing:
        fail(f"cases did not run: {', '.join(missing)}")

    records = {}
    for name in CASES:
        record_file = results / f"{name}.json"
        if record_file.exists():
            records[name] = json.loads(record_file.read_text())
        else:
            records[name] = {"misses": ["the case ended before its record"], "figures": {}}
            outcome[name] = False

    for name in CASES:
        figures = " ".join(f"{key} {value}" for key, value in records[name]["figures"].items())
        print(f"case {name}: {'pass' if outcome[name] else 'MISS'} {figures}".rstrip())
        if not outcome[name]:
            for miss in records[name]["misses"]:
                print(f"  missed: {miss}")

    reset = records["reset_unknowns"]["figures"]
    if "unknown_outputs" not in reset:
        fail("the reset test gave no count of unknown outputs")

    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    cpu = sum(item.ru_utime + item.ru_stime for item in usage)
    print(f"failures = {sum(not outcome[name] for name in CASES)}")
    print(f"cases = {len(CASES)}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    print(f"logic_cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
