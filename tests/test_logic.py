# -----------------------------------------------------------------------------
# test_logic.py    Reference controller around the loop plant
# -----------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import pytest

from alloq.model.params import LoopParams, read_vco_table
from alloq.model.timeloop import (GAIN_RESET, Controller, Drive, Plant, cold_start,
                                  frequency_word, pump_trim)

ROOT = Path(__file__).resolve().parent.parent
BENCH_PLANT = {"dtc_lsb": 0.33e-12, "sampler_offset": 3e-12, "pump_offset": 0.5e-6}
VCO_TABLE = ROOT / "tests" / "cases" / "vco_tuning_tt.txt"


def run_loop(p, clocks, mode="fractional", word_latency=1, until_lock=False):
    plant = Plant(LoopParams(**BENCH_PLANT), seed=1)
    controller = Controller(frequency_word(p), mode=mode, word_latency=word_latency)
    sense = plant.clock(Drive())
    for _ in range(clocks):
        sense = plant.clock(controller.clock(sense))
        if until_lock and controller.lock:
            break
    return plant, controller, sense


def gain_error_pct(plant, controller):
    return (controller.gain / 16 / plant.k_bench - 1) * 100


# -----------------------------------------------------------------------------
# Sign and residue pairing
# -----------------------------------------------------------------------------


@pytest.mark.parametrize("p", [13.7, 14.3])
@pytest.mark.parametrize("word_latency, converges", [(0, False), (1, True), (2, False)])
def test_lms_pairs_each_sign_with_its_own_residue(p, word_latency, converges):
    # The plant's retimer holds one word register. A controller that counts
    # one clock more or less pairs each sign with a neighbouring residue.
    plant, controller, _ = run_loop(p, 5000, word_latency=word_latency)
    error = gain_error_pct(plant, controller)
    assert (abs(error) <= 2) == converges, error


# -----------------------------------------------------------------------------
# Bank order on the vco bench's table
# -----------------------------------------------------------------------------


@pytest.mark.parametrize("p, bands", [(13.7, (10, 11)), (14.0, (8,)), (14 + 1 / 64, (8,)),
                                      (14.3, (5,))])
def test_cold_start_locks_with_the_cell_bank_order_only(p, bands):
    # A bit at 1 lowers the frequency. The first release's rule, which took
    # more bits for more frequency, ends on code 0, 1 or 15 with vtune at a
    # rail and never locks.
    vtunes, table = read_vco_table(VCO_TABLE)
    params = LoopParams(**BENCH_PLANT, vco_vtunes=vtunes, vco_table=table)
    right = cold_start(params, p)
    assert right["locked"] and right["lock_time_us"] <= 30
    assert right["band"] in bands
    assert right["icp_trim"] == pump_trim(right["band"])
    assert params.vtune_low <= right["vtune"] <= params.vtune_high

    wrong = cold_start(params, p, bank_order="reversed")
    assert not wrong["locked"]
    assert wrong["band"] in (0, 1, 15)


def test_unknown_bank_order_fails():
    with pytest.raises(ValueError, match="bank order"):
        Controller(frequency_word(14.3), bank_order="gray")


# -----------------------------------------------------------------------------
# Modes
# -----------------------------------------------------------------------------


@pytest.mark.parametrize("mode", ["integer", "hold"])
def test_gain_stays_without_lms_and_offset_loop_runs(mode):
    result = cold_start(LoopParams(**BENCH_PLANT), 14.0 if mode == "integer" else 14.3, mode=mode)
    assert result["locked"]
    assert result["k_final"] == GAIN_RESET / 16
    assert result["trim"] <= -4          # 3 ps of sampler offset and 7.5 ps of pump offset
    assert not result["cal_fault"]


def test_integer_mode_bypasses_the_dtc():
    plant, controller, sense = run_loop(14.0, 2000, mode="integer")
    drive = controller.clock(sense)
    assert drive.bypass
    assert drive.word_a == (1, 0) and drive.word_b == (1, 0)


# -----------------------------------------------------------------------------
# Near-integer channel
# -----------------------------------------------------------------------------


def test_near_integer_trains_then_follows_drift_at_wraps():
    p = 14 + 1 / 128
    plant, controller, sense = run_loop(p, 5000, until_lock=True)
    assert controller.lock
    assert controller.accumulator.freq_word == frequency_word(p)
    assert abs(gain_error_pct(plant, controller)) <= 2

    # K moves only on wrap cycles, one in 128, and follows a 1 % drift
    plant.dtc_scale = 1.01
    changes = 0
    gain = controller.gain
    for _ in range(3000):
        sense = plant.clock(controller.clock(sense))
        changes += controller.gain != gain
        gain = controller.gain
    assert controller.state == Controller.S_LOCKED and controller.lock
    assert abs(gain_error_pct(plant, controller)) <= 0.5
    assert 0 < changes <= 2 * 3000 / 64


# -----------------------------------------------------------------------------
# Calibration fault
# -----------------------------------------------------------------------------


def test_stuck_sign_faults_and_holds_last_good_gain():
    plant = Plant(LoopParams(**BENCH_PLANT), seed=1)
    controller = Controller(frequency_word(14.3), gain_word=200000)
    sense = plant.clock(Drive())
    for _ in range(5000):
        drive = controller.clock(sense)
        sense = plant.clock(drive)
        if controller.state >= Controller.S_CALIBRATE:
            sense.signs = (1, 1)
        if controller.fault:
            break
    assert controller.fault
    for _ in range(200):
        sense = plant.clock(controller.clock(sense))
        sense.signs = (1, 1)
    assert controller.gain == 200000
    assert not controller.lock


# -----------------------------------------------------------------------------
# RTL builds
# -----------------------------------------------------------------------------


def test_rtl_compiles_in_icarus(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    result = subprocess.run(["iverilog", "-g2012", "-s", "control", "-o", str(tmp_path / "control.vvp")]
                            + [str(path) for path in sources], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "error" not in result.stderr.lower()
