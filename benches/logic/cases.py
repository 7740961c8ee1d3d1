# -----------------------------------------------------------------------------
# cases.py    Cocotb cases of the control logic around the loop
# -----------------------------------------------------------------------------

import json
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import Timer

from alloq.model.params import LoopParams, read_vco_table
from alloq.model.timeloop import Drive, Plant, Sense, bank_code, pump_trim

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------

ADDRESS_FREQ = 0
ADDRESS_MODE = 1
ADDRESS_BAND = 2
ADDRESS_GAIN = 3
ADDRESS_TRIM = 4
ADDRESS_STATUS = 5
ADDRESS_LOSSES = 6

MODES = {"integer": 0, "fractional": 1, "hold": 2}
ENABLE = 4

GAIN_RESET = 213333
LOCK_TIME_MAX_US = 30.0
GAIN_ERROR_MAX_PCT = 2.0
CLOCK_NS = 8.0

# The plant's DTC is 10 % slower than the reset gain assumes, and the
# sampler and pump carry offsets, so every case has something to calibrate.
# The oscillator is the vco bench's table at tt, taken by bank code.
PLANT = {"dtc_lsb": 0.33e-12, "sampler_offset": 3e-12, "pump_offset": 0.5e-6}
VCO_TABLE = Path(__file__).resolve().parents[2] / "tests" / "cases" / "vco_tuning_tt.txt"

RESULTS = Path(os.environ.get("LOGIC_RESULTS", "build/logic/results"))

# -----------------------------------------------------------------------------
# Testbench around the plant
# -----------------------------------------------------------------------------


def word(p):
    return round(p * 65536)


def signed6(value):
    return value - 64 if value & 32 else value


def signed13(value):
    return value - 8192 if value & 4096 else value


class Bench:
    def __init__(self, dut, name, **plant_values):
        self.dut = dut
        self.name = name
        vtunes, table = read_vco_table(VCO_TABLE)
        self.params = LoopParams(**dict(PLANT, vco_vtunes=vtunes, vco_table=table, **plant_values))
        self.plant = Plant(self.params, seed=1)
        self.sense = Sense(gray=0, signs=(0, 0), ref_lost=False, vtune_low=False,
                           vtune_high=False, vtune_above_mid=False)
        self.drive = Drive()
        self.clocks = 0
        self.stuck_signs = None
        self.misses = []
        self.figures = {}

    # -------------------------------------------------------------------------
    # Pins
    # -------------------------------------------------------------------------

    def apply(self):
        dut = self.dut
        signs = self.stuck_signs if self.stuck_signs is not None else self.sense.signs
        dut.gray.value = self.sense.gray
        dut.signs.value = (signs[0] << 1) | signs[1]
        dut.ref_lost.value = int(self.sense.ref_lost)
        dut.vtune_low.value = int(self.sense.vtune_low)
        dut.vtune_high.value = int(self.sense.vtune_high)
        dut.vtune_above_mid.value = int(self.sense.vtune_above_mid)

    def read_drive(self):
        dut = self.dut
        words = int(dut.words.value)
        return Drive(word_a=((words >> 22) & 3, (words >> 12) & 0x3FF),
                     word_b=((words >> 10) & 3, words & 0x3FF),
                     band_code=int(dut.band_code.value), icp_trim=int(dut.icp_trim.value),
                     preset=bool(int(dut.preset.value)),
                     bias=bool(int(dut.bias_enable.value)),
                     bypass=bool(int(dut.dtc_bypass.value)),
                     trim=signed6(int(dut.trim.value)))

    @property
    def band(self):
        return bank_code(self.drive.band_code)

    @property
    def lock(self):
        return int(self.dut.lock.value) == 1

    @property
    def gain(self):
        return int(self.dut.dtc_calibration.gain_word.value)

    @property
    def time_us(self):
        return self.clocks * CLOCK_NS * 1e-3

    def frequency(self):
        return self.plant.frequency(self.drive.band_code, self.plant.x[2])

    # -------------------------------------------------------------------------
    # Clocking
    # -------------------------------------------------------------------------

    async def reset(self):
        dut = self.dut
        dut.clk.value = 0
        dut.rst_n.value = 0
        dut.reg_write.value = 0
        dut.reg_address.value = 0
        dut.reg_wdata.value = 0
        self.apply()
        await Timer(10, unit="ns")
        dut.rst_n.value = 1
        await Timer(2, unit="ns")

    async def tick(self, write=None):
        dut = self.dut
        self.apply()
        if write is not None:
            dut.reg_write.value = 1
            dut.reg_address.value = write[0]
            dut.reg_wdata.value = write[1]
        await Timer(4, unit="ns")
        dut.clk.value = 1
        await Timer(1, unit="ns")
        dut.reg_write.value = 0
        self.drive = self.read_drive()
        self.sense = self.plant.clock(self.drive)
        self.clocks += 1
        await Timer(3, unit="ns")
        dut.clk.value = 0

    async def write(self, address, value):
        await self.tick(write=(address, value))

    async def read(self, address):
        self.dut.reg_address.value = address
        await self.tick()
        await self.tick()
        return int(self.dut.reg_rdata.value)

    async def run(self, clocks):
        for _ in range(clocks):
            await self.tick()

    async def run_until(self, condition, limit):
        """Clocks until condition holds, or None after limit clocks."""
        for count in range(limit):
            await self.tick()
            if condition():
                return count + 1
        return None

    async def start(self, p, mode="fractional", gain=None):
        await self.reset()
        await self.write(ADDRESS_FREQ, word(p))
        if gain is not None:
            await self.write(ADDRESS_GAIN, gain)
        await self.write(ADDRESS_MODE, ENABLE | MODES[mode])
        self.start_clock = self.clocks

    async def lock_within(self, us):
        limit = int(us * 1e3 / CLOCK_NS)
        clocks = await self.run_until(lambda: self.lock, limit)
        return None if clocks is None else clocks * CLOCK_NS * 1e-3

    # -------------------------------------------------------------------------
    # Checks and record
    # -------------------------------------------------------------------------

    def check(self, condition, message):
        if not condition:
            self.misses.append(message)
            self.dut._log.error("%s: %s", self.name, message)

    def gain_error_pct(self):
        return (self.gain / 16 / self.plant.k_bench - 1) * 100

    def check_locked_channel(self, p, lock_us, limit_us=LOCK_TIME_MAX_US):
        self.check(lock_us is not None, f"no lock within {limit_us} us")
        if lock_us is None:
            return
        self.figures["lock_time_us"] = round(lock_us, 3)
        self.check(lock_us <= limit_us, f"lock took {lock_us:.2f} us")
        target = 500e6 * p
        error = self.frequency() - target
        self.figures["frequency_error_mhz"] = round(error / 1e6, 3)
        self.check(abs(error) < 2e6, f"oscillator {error / 1e6:.2f} MHz from the channel")
        vtune = self.plant.x[2]
        self.figures["vtune"] = round(float(vtune), 3)
        self.check(self.params.vtune_low <= vtune <= self.params.vtune_high,
                   f"vtune {vtune:.3f} V outside the window")
        self.figures["band"] = self.band
        self.figures["icp_trim"] = self.drive.icp_trim
        self.check(self.drive.icp_trim == pump_trim(self.band),
                   f"pump trim {self.drive.icp_trim} on bank code {self.band}, "
                   f"the rule gives {pump_trim(self.band)}")

    async def expect_fault(self, cause, good, limit, after):
        """The calibration fault within limit clocks, then the last good
        gain word and the fault bit in STATUS after `after` more clocks."""
        dut = self.dut
        clocks = await self.run_until(lambda: int(dut.cal_fault.value) == 1, limit)
        self.check(clocks is not None, f"no calibration fault with {cause}")
        if clocks is not None:
            self.figures["fault_after_us"] = round(clocks * CLOCK_NS * 1e-3, 3)
        await self.run(after)
        self.figures["gain_word"] = self.gain
        self.check(self.gain == good, f"gain word {self.gain}, last good was {good}")
        status = await self.read(ADDRESS_STATUS)
        self.check(status & 2, "status does not show the calibration fault")

    def finish(self):
        RESULTS.mkdir(parents=True, exist_ok=True)
        record = {"case": self.name, "passed": not self.misses, "misses": self.misses,
                  "figures": self.figures, "clocks": self.clocks}
        (RESULTS / f"{self.name}.json").write_text(json.dumps(record, indent=1))
        assert not self.misses, "; ".join(self.misses)


# -----------------------------------------------------------------------------
# Reset
# -----------------------------------------------------------------------------

OUTPUTS = ("reg_rdata", "words", "band_code", "icp_trim", "trim", "dtc_bypass", "preset",
           "bias_enable", "lock", "cal_fault")


@cocotb.test()
async def reset_unknowns(dut):
    bench = Bench(dut, "reset_unknowns")
    dut.clk.value = 0
    dut.rst_n.value = 0
    dut.reg_write.value = 0
    dut.reg_address.value = 0
    dut.reg_wdata.value = 0
    bench.apply()
    await Timer(1, unit="ns")
    unknown = {name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable}

    # release and clock a few times with the port idle
    await Timer(9, unit="ns")
    dut.rst_n.value = 1
    await Timer(2, unit="ns")
    for _ in range(4):
        await bench.tick()
    unknown |= {name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable}
    bench.figures["unknown_outputs"] = len(unknown)
    bench.figures["unknown_names"] = sorted(unknown)
    bench.check(not unknown, f"unknown outputs after reset: {sorted(unknown)}")
    bench.check(int(dut.preset.value) == 1 and int(dut.lock.value) == 0,
                "reset state must preset vtune with lock low")
    bench.finish()


# -----------------------------------------------------------------------------
# Cold start in each mode
# -----------------------------------------------------------------------------


async def cold_start(dut, name, p, mode):
    bench = Bench(dut, name)
    await bench.start(p, mode)
    lock_us = await bench.lock_within(40)
    bench.check_locked_channel(p, lock_us)
    bench.figures["trim"] = bench.drive.trim
    bench.figures["gain_error_pct"] = round(bench.gain_error_pct(), 3)

    # the offset loop runs in every mode
    bench.check(bench.drive.trim <= -3, f"trim {bench.drive.trim} did not take the sampler offset")
    return bench


@cocotb.test()
async def cold_fractional_p14_3(dut):
    bench = await cold_start(dut, "cold_fractional_p14_3", 14.3, "fractional")
    await bench.run(64)
    error = bench.gain_error_pct()
    bench.figures["gain_error_pct"] = round(error, 3)
    bench.check(abs(error) <= GAIN_ERROR_MAX_PCT, f"K {error:.2f} % from the DTC bench gain")
    bench.check(bench.band == 5, f"bank code {bench.band}, nearest is 5")
    bench.finish()


@cocotb.test()
async def cold_fractional_p13_7(dut):
    # A fraction of 0.7 turns a sign paired with the wrong residue against the gain
    bench = await cold_start(dut, "cold_fractional_p13_7", 13.7, "fractional")
    await bench.run(64)
    error = bench.gain_error_pct()
    bench.figures["gain_error_pct"] = round(error, 3)
    bench.check(abs(error) <= GAIN_ERROR_MAX_PCT, f"K {error:.2f} % from the DTC bench gain")
    # codes 10 and 11 lie 31 and 25 MHz from the channel at mid window, one count apart
    bench.check(bench.band in (10, 11), f"bank code {bench.band}, nearest are 10 and 11")
    bench.finish()


@cocotb.test()
async def cold_integer(dut):
    bench = await cold_start(dut, "cold_integer", 14.0, "integer")
    words = int(dut.words.value)
    bench.check(bench.drive.bypass, "DTC not bypassed in integer mode")
    bench.check(words == ((1 << 22) | (1 << 10)), f"words {words:06x}, expected modulus 14 and code 0")
    bench.check(bench.gain == GAIN_RESET, f"gain word moved to {bench.gain} with the LMS off")
    bench.finish()


@cocotb.test()
async def cold_hold(dut):
    bench = await cold_start(dut, "cold_hold", 14.3, "hold")
    await bench.run(256)
    bench.check(not bench.drive.bypass, "DTC bypassed in hold mode")
    bench.check(bench.gain == GAIN_RESET, f"gain word moved to {bench.gain} with the LMS frozen")
    bench.finish()


# -----------------------------------------------------------------------------
# Channels that need care
# -----------------------------------------------------------------------------


@cocotb.test()
async def near_integer(dut):
    # P = 14 + 1/128 trains on P -/+ 1/16, enters P with K frozen, then
    # follows a 1 % drift of the DTC only through residue wraps.
    p = 14 + 1 / 128
    bench = Bench(dut, "near_integer")
    await bench.start(p)
    targets = set()
    lock_us = None
    for clock in range(5000):
        await bench.tick()
        targets.add(int(dut.sequencer.freq_target.value))
        if bench.lock:
            lock_us = (clock + 1) * CLOCK_NS * 1e-3
            break
    bench.check_locked_channel(p, lock_us)
    training = {word(p) - 4096, word(p) + 4096} & targets
    bench.figures["training_words"] = sorted(training)
    bench.check(len(training) == 1, f"training words used: {sorted(training)}")
    bench.check(int(dut.sequencer.freq_target.value) == word(p), "the loop did not move to P")
    error = bench.gain_error_pct()
    bench.figures["gain_error_pct"] = round(error, 3)
    bench.check(abs(error) <= GAIN_ERROR_MAX_PCT, f"K {error:.2f} % from the DTC bench gain")

    bench.plant.dtc_scale = 1.01
    await bench.run(3000)
    error = bench.gain_error_pct()
    bench.figures["gain_error_after_drift_pct"] = round(error, 3)
    bench.check(abs(error) <= 0.5, f"K {error:.2f} % from the drifted DTC gain after 24 us")
    bench.check(bench.lock, "lock lost while K followed the drift")
    bench.finish()


async def near_integer_lock(dut, name, p):
    # Locked, a channel this near an integer holds the sign on one side for
    # long stretches while the residue ramps, and lock must still be raised.
    bench = Bench(dut, name)
    await bench.start(p)
    lock_us = await bench.lock_within(40)
    bench.check_locked_channel(p, lock_us)
    bench.finish()


@cocotb.test()
async def near_integer_below(dut):
    await near_integer_lock(dut, "near_integer_below", 14 - 1 / 64)


@cocotb.test()
async def near_integer_above(dut):
    await near_integer_lock(dut, "near_integer_above", 14 + 1 / 256)


@cocotb.test()
async def bowed_dtc(dut):
    # A DTC whose delay sags by 6 ps in the middle of the codes that P = 14.3
    # uses needs B = 6 ps / LSB codes of bow. A bow vote of the wrong sign
    # drives B to its bound instead.
    p = 14.3
    lsb = PLANT["dtc_lsb"]
    span = 1 / 250e6 / lsb / p
    x = np.arange(1024) / span
    sag = 6e-12
    bench = Bench(dut, "bowed_dtc", dtc_inl=-sag * np.clip(4 * x * (1 - x), 0, None))
    await bench.start(p)
    lock_us = await bench.lock_within(40)
    bench.check_locked_channel(p, lock_us)
    await bench.run(64)
    expected = sag / lsb
    bow = signed13(int(dut.dtc_calibration.bow_word.value)) / 32
    error = bench.gain_error_pct()
    bench.figures["bow_codes"] = round(bow, 3)
    bench.figures["bow_expected_codes"] = round(expected, 3)
    bench.figures["gain_error_pct"] = round(error, 3)
    bench.check(abs(bow - expected) <= 0.1 * expected,
                f"B {bow:.2f} codes against {expected:.2f} for the DTC's bow")
    bench.check(abs(error) <= 0.5, f"K {error:.2f} % from the DTC bench gain")
    bench.finish()


@cocotb.test()
async def band_edge(dut):
    # halfway between the mid-window frequencies of codes 7 and 8
    bench = Bench(dut, "band_edge")
    params = bench.params
    p = (params.bank_frequency(7, params.vtune_mid) + params.bank_frequency(8, params.vtune_mid)) / 500e6 / 2
    await bench.start(p)
    lock_us = await bench.lock_within(40)
    bench.check_locked_channel(p, lock_us)
    bench.check(bench.band in (7, 8), f"bank code {bench.band}, expected 7 or 8")
    bench.finish()


@cocotb.test()
async def window_step(dut):
    # Locked at P = 14.3 on code 5, the oscillator then drifts 100 MHz down
    # over 16 us, so vtune rises above the window in lock. The monitor must
    # take one bit out (code 4) and the loop settle there without a loss.
    p = 14.3
    bench = Bench(dut, "window_step")
    await bench.start(p)
    lock_us = await bench.lock_within(40)
    bench.check_locked_channel(p, lock_us)
    start_band = bench.band
    bands = []
    for clock in range(2500):
        bench.plant.f_offset = -100e6 * min(clock / 2000, 1.0)
        await bench.tick()
        if bench.band != (bands[-1] if bands else start_band):
            bands.append(bench.band)
    lock_us = await bench.lock_within(40)
    bench.figures["bands_after_drift"] = bands
    bench.check(bands[:1] == [start_band - 1],
                f"bank codes {bands} after vtune rose above the window on code {start_band}")
    bench.check_locked_channel(p, lock_us)
    losses = await bench.read(ADDRESS_LOSSES)
    bench.figures["losses"] = losses
    bench.check(losses == 0, f"loss-of-lock count {losses}, expected 0")
    bench.finish()


# -----------------------------------------------------------------------------
# Faults and recovery
# -----------------------------------------------------------------------------


@cocotb.test()
async def stuck_sign(dut):
    bench = Bench(dut, "stuck_sign")
    good = 200000
    await bench.start(14.3, gain=good)
    state = await bench.run_until(lambda: int(dut.sequencer.state.value) == 4, 2500)
    bench.check(state is not None, "calibration never started")
    bench.stuck_signs = (1, 1)
    await bench.expect_fault("a stuck sign", good, limit=2500, after=200)
    bench.check(not bench.lock, "lock declared with a stuck sign")
    bench.finish()


@cocotb.test()
async def stuck_sign_after_lock(dut):
    # Locked at P = 14.2, both signs then held at 1. Tracking alone would walk
    # K to its bound with lock still shown, so the checks must run in lock.
    p = 14.2
    bench = Bench(dut, "stuck_sign_after_lock")
    await bench.start(p)
    lock_us = await bench.lock_within(40)
    bench.check_locked_channel(p, lock_us)
    await bench.run(64)
    locked_gain = bench.gain
    bench.stuck_signs = (1, 1)
    clocks = await bench.run_until(lambda: int(dut.cal_fault.value) == 1, 6000)
    bench.check(clocks is not None, "no calibration fault with the signs stuck in lock")
    if clocks is not None:
        bench.figures["fault_after_us"] = round(clocks * CLOCK_NS * 1e-3, 3)
    await bench.run(200)
    moved = (bench.gain / locked_gain - 1) * 100
    bench.figures["gain_moved_pct"] = round(moved, 3)
    bench.check(abs(moved) <= 1.0, f"K moved {moved:.2f} % after the signs stuck")
    status = await bench.read(ADDRESS_STATUS)
    bench.check(status & 2, "status does not show the calibration fault")
    bench.finish()


@cocotb.test()
async def slow_dtc(dut):
    # The dtc bench's gain at the slow corner, about 5080 codes a period,
    # 38 % below the reset gain.
    p = 14.3
    bench = Bench(dut, "slow_dtc", dtc_lsb=0.787e-12)
    await bench.start(p)
    lock_us = await bench.lock_within(40)
    bench.check_locked_channel(p, lock_us)
    error = bench.gain_error_pct()
    bench.figures["gain_error_pct"] = round(error, 3)
    bench.check(abs(error) <= GAIN_ERROR_MAX_PCT, f"K {error:.2f} % from the DTC bench gain")
    bench.check(int(dut.cal_fault.value) == 0, "calibration fault with a DTC inside the range")
    bench.finish()


@cocotb.test()
async def gain_out_of_range(dut):
    # A DTC of 1.2 ps a code needs K near 3330, below the gain word's
    # range, so K ends the last gear at its bound.
    bench = Bench(dut, "gain_out_of_range", dtc_lsb=1.2e-12)
    await bench.start(14.3)
    await bench.expect_fault("K held at its bound", GAIN_RESET, limit=4000, after=10)
    bench.finish()


@cocotb.test()
async def loss_of_lock(dut):
    bench = Bench(dut, "loss_of_lock")
    await bench.start(14.3)
    lock_us = await bench.lock_within(40)
    bench.check(lock_us is not None, "no first lock")

    # the oscillator rises by 400 MHz, far more than the window holds
    bench.plant.f_offset = 400e6
    lost = await bench.run_until(lambda: not bench.lock, 1000)
    bench.check(lost is not None, "lock kept after a 400 MHz jump")
    relock = await bench.lock_within(40)
    bench.check_locked_channel(14.3, relock)
    losses = await bench.read(ADDRESS_LOSSES)
    bench.figures["losses"] = losses
    bench.check(losses == 1, f"loss-of-lock count {losses}, expected 1")
    bench.check(bench.band in (12, 13), f"bank code {bench.band} after the jump, expected 12 or 13")
    bench.finish()


@cocotb.test()
async def reference_loss(dut):
    bench = Bench(dut, "reference_loss")
    await bench.start(14.3)
    lock_us = await bench.lock_within(40)
    bench.check(lock_us is not None, "no first lock")

    # the logic clock stops with the reference for 2 us
    bench.plant.ref_present = False
    lock_seen = []
    for _ in range(250):
        bench.sense = bench.plant.clock(bench.drive)
        bench.apply()
        await Timer(CLOCK_NS, unit="ns")
        lock_seen.append(bench.lock)
    bench.check(bench.sense.ref_lost, "ref_lost not raised")
    bench.check(not lock_seen[-1], "lock output still high without a reference")
    bench.plant.ref_present = True
    bench.sense = bench.plant.clock(bench.drive)
    bench.check(not bench.sense.ref_lost, "ref_lost still high after the reference returned")

    await bench.tick()
    bench.check(not bench.lock, "lock high again before the restart")
    status = await bench.read(ADDRESS_STATUS)
    bench.check(status & 4, "sticky reference-loss bit not set")
    relock = await bench.lock_within(40)
    bench.check_locked_channel(14.3, relock)
    bench.finish()


@cocotb.test()
async def channel_write(dut):
    bench = Bench(dut, "channel_write")
    await bench.start(14.3)
    lock_us = await bench.lock_within(40)
    bench.check(lock_us is not None, "no first lock")
    await bench.write(ADDRESS_FREQ, word(13.7))
    dropped = await bench.run_until(lambda: not bench.lock, 4)
    bench.check(dropped is not None, "lock kept for 4 clocks after a new channel")
    relock = await bench.lock_within(40)
    bench.check_locked_channel(13.7, relock)
    bench.check(bench.band in (10, 11), f"bank code {bench.band}, nearest are 10 and 11")
    await bench.run(64)
    error = bench.gain_error_pct()
    bench.figures["gain_error_pct"] = round(error, 3)
    bench.check(abs(error) <= GAIN_ERROR_MAX_PCT, f"K {error:.2f} % from the DTC bench gain")
    bench.finish()


# -----------------------------------------------------------------------------
# Offset loop before the LMS
# -----------------------------------------------------------------------------

OFFSET_WINDOW = 8               # clocks of signs a trim decision takes
STATE_CALIBRATE = 4
PHASE_LMS = 2


@cocotb.test()
async def offset_before_lms(dut):
    # The sampler trim is balanced during acquisition already. A calibration
    # must judge the balance again on signs of its own before the LMS starts:
    # the start pulse and the phase register take one clock each, then a
    # whole offset window.
    bench = Bench(dut, "offset_before_lms")
    await bench.start(14.3)
    calibrate_clock = None
    lms_clock = None
    trim_at_lms = None
    for clock in range(5000):
        await bench.tick()
        if calibrate_clock is None and int(dut.sequencer.state.value) == STATE_CALIBRATE:
            calibrate_clock = clock
        if lms_clock is None and int(dut.dtc_calibration.phase.value) == PHASE_LMS:
            lms_clock = clock
            trim_at_lms = bench.drive.trim
        if bench.lock:
            break
    bench.check(calibrate_clock is not None and lms_clock is not None,
                "calibration or LMS never started")
    if calibrate_clock is not None and lms_clock is not None:
        wait = lms_clock - calibrate_clock
        bench.figures["lms_after_start_clocks"] = wait
        bench.figures["trim_at_lms"] = trim_at_lms
        bench.check(wait >= 2 + OFFSET_WINDOW,
                    f"LMS started {wait} clocks after calibration, before an offset window")
    bench.check(bench.lock, "no lock within 40 us")
    await bench.run(64)
    bench.figures["trim_final"] = bench.drive.trim
    bench.finish()
