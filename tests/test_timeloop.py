# -----------------------------------------------------------------------------
# test_timeloop.py    Cycle-by-cycle loop plant
# -----------------------------------------------------------------------------

import math

import numpy as np
import pytest
from scipy.linalg import expm

from alloq.model.params import LoopParams, plan_table, read_vco_table
from alloq.model.timeloop import (GRAY, Accumulator, Drive, Plant, check_params,
                                  cold_start, filter_state_matrix, gray_to_binary,
                                  thermometer)

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

QUIET = {"ref_jitter": 0.0, "pump_offset": 0.0, "sampler_offset": 0.0}


def locked_plant(params, code, frequency):
    """A plant started exactly in lock at frequency on a bank code."""
    vtune = params.vtune_mid + (frequency - params.bank_frequency(code, params.vtune_mid)) / params.kvco
    plant = Plant(params)
    plant.x = np.full(3, vtune)
    return plant


def integer_drive(code):
    return Drive(word_a=(1, 0), word_b=(1, 0), band_code=thermometer(code), preset=False,
                 bias=True, bypass=True)


def linear_step_response(params, step, frames, n=28):
    """Phase error at each comparison after an oscillator frequency step,
    from the continuous-time loop with the pump averaged over a period."""
    a, b = filter_state_matrix(params)
    t = params.t_ref
    m = np.zeros((5, 5))
    m[:3, :3] = a
    m[:3, 3] = b * params.icp / t
    m[3, 2] = -t * params.kvco / n
    m[3, 4] = -t / n
    phi = expm(m * t)
    state = np.array([0, 0, 0, 0, step], dtype=float)
    errors = []
    for _ in range(frames):
        state = phi @ state
        errors.append(state[3])
    return np.array(errors)


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------


def test_plant_holds_lock_from_an_exact_start():
    params = LoopParams(**QUIET)
    plant = locked_plant(params, 9, 7.0e9)
    for _ in range(100):
        plant.clock(integer_drive(9))
    errors = [error for _, error in plant.errors[-50:]]
    assert max(abs(error) for error in errors) < 0.05e-12


@pytest.mark.parametrize("step", [2e6, -3e6])
def test_frequency_step_follows_the_linear_loop(step):
    params = LoopParams(**QUIET)
    plant = locked_plant(params, 9, 7.0e9)
    for _ in range(20):
        plant.clock(integer_drive(9))
    start_vtune = plant.x[2]
    first = len(plant.errors)
    plant.f_offset = step
    for _ in range(600):
        plant.clock(integer_drive(9))
    errors = np.array([error for _, error in plant.errors[first:]])
    expected = linear_step_response(params, step, len(errors))

    # peak and its time within 10 %, the whole response within 10 % of the peak
    peak = np.argmax(np.abs(expected))
    assert np.sign(errors[peak]) == -np.sign(step)
    assert abs(errors[peak] / expected[peak] - 1) < 0.10
    assert abs(np.argmax(np.abs(errors)) / peak - 1) < 0.10
    assert np.max(np.abs(errors - expected)) < 0.10 * abs(expected[peak])

    # type II: the error returns to zero and vtune takes the whole step
    assert abs(errors[-1]) < 0.02 * abs(expected[peak])
    assert plant.x[2] - start_vtune == pytest.approx(-step / params.kvco, rel=0.01)


@pytest.mark.parametrize("code", [0, 5, 15])
def test_preset_count_matches_the_bank_frequency(code):
    # about 27 MHz a count, so a wrong modulus or a doubled divider shows
    params = LoopParams(**QUIET)
    plant = Plant(params)
    drive = Drive(band_code=thermometer(code), preset=True, bias=True)
    for _ in range(8):
        plant.clock(drive)
    start = plant.div_count
    for _ in range(128):
        sense = plant.clock(drive)
    expected = 256 * params.bank_frequency(code, params.vtune_mid) / (28 * params.f_ref)
    assert abs(plant.div_count - start - expected) <= 1
    assert gray_to_binary(sense.gray) == plant.div_count % 8


@pytest.mark.parametrize("gain_scale, spread_ps", [(1.0, 0.0), (1.1, 25.2), (0.9, 25.2)])
def test_dtc_cancels_the_divider_quantization(gain_scale, spread_ps):
    # P = 14.3 with K from the DTC bench leaves no sawtooth. A 10 % gain error
    # leaves 10 % of r T_in, with r from 0 to 0.9 and T_in 279.7 ps, so
    # 25.2 ps peak to peak. A code applied to the wrong edge leaves a
    # sawtooth of most of a divider period.
    params = LoopParams(**QUIET)
    plant = locked_plant(params, 7, 7.15e9)
    accumulator = Accumulator()
    accumulator.write(937165)
    accumulator.busy = 0
    gain_word = round(plant.k_bench * 16 * gain_scale)
    for _ in range(400):
        (mod_a, code_a, _), (mod_b, code_b, _) = accumulator.pair(gain_word, True, False)
        plant.clock(Drive(word_a=(mod_a, code_a), word_b=(mod_b, code_b), band_code=thermometer(7),
                          preset=False, bias=True))
    errors = np.array([error for _, error in plant.errors[-200:]])
    spread = (errors.max() - errors.min()) * 1e12
    assert spread == pytest.approx(spread_ps, abs=1.5)


def test_sign_follows_the_sampler_offset_and_trim():
    # 1 uA of pump offset holds fb 15 ps ahead of ref, so the sign is 0
    params = LoopParams(ref_jitter=0.0, pump_offset=1e-6, sampler_offset=0.0)
    plant = locked_plant(params, 9, 7.0e9)
    for _ in range(400):
        sense = plant.clock(integer_drive(9))
    static = plant.errors[-1][1]
    assert static == pytest.approx(-1e-6 * params.t_ref / params.icp, rel=0.05)
    assert sense.signs == (0, 0)

    # a trim past the offset turns it to 1, one short of it leaves 0
    steps = -static / params.sampler_trim_step
    for trim, expected in ((-math.ceil(steps) - 1, (1, 1)), (-math.floor(steps) + 1, (0, 0))):
        drive = integer_drive(9)
        drive.trim = trim
        for _ in range(4):
            sense = plant.clock(drive)
        assert sense.signs == expected, trim


def test_reference_loss_flag_and_return():
    params = LoopParams(**QUIET)
    plant = locked_plant(params, 9, 7.0e9)
    drive = integer_drive(9)
    for _ in range(10):
        assert not plant.clock(drive).ref_lost
    plant.ref_present = False
    assert not plant.clock(drive).ref_lost          # two divider edges
    assert plant.clock(drive).ref_lost              # four
    plant.ref_present = True
    assert not plant.clock(drive).ref_lost


def test_gray_sequence_steps_one_bit():
    for value in range(8):
        change = GRAY[value] ^ GRAY[(value + 1) % 8]
        assert bin(change).count("1") == 1
        assert gray_to_binary(GRAY[value]) == value


# -----------------------------------------------------------------------------
# Cold start through the reference controller
# -----------------------------------------------------------------------------

BENCH_PLANT = {"dtc_lsb": 0.33e-12, "sampler_offset": 3e-12, "pump_offset": 0.5e-6}


@pytest.mark.parametrize("p, band", [(14.3, 6), (13.7, 11)])
def test_cold_start_fractional(p, band):
    result = cold_start(LoopParams(**BENCH_PLANT), p)
    assert result["locked"]
    assert result["lock_time_us"] <= 30
    assert abs(result["dtc_gain_error_pct"]) <= 2
    assert result["band"] == band
    assert result["k_final"] == pytest.approx(4e-9 / 0.33e-12, rel=0.02)


def test_cold_start_accepts_the_frequency_word():
    by_p = cold_start(LoopParams(**BENCH_PLANT), 14.3)
    by_word = cold_start(LoopParams(**BENCH_PLANT), 937165)
    assert by_p == by_word


# -----------------------------------------------------------------------------
# Missing and garbled parameters
# -----------------------------------------------------------------------------


def garbled(**values):
    params = LoopParams()
    for name, value in values.items():
        object.__setattr__(params, name, value)
    return params


@pytest.mark.parametrize("params", [
    None,
    {"r1": 12e3},
    garbled(r1=None),
    garbled(c1=float("nan")),
    garbled(icp=-266e-6),
    garbled(kvco="240M"),
    garbled(dtc_lsb=0.0),
    garbled(dtc_inl=np.zeros(512)),
    garbled(vtune_low=0.9),
    garbled(vco_table=plan_table()[:15]),
    garbled(vco_table=plan_table()[::-1]),
    garbled(vco_table=plan_table()[:, ::-1]),
    garbled(vco_vtunes=(0.84, 0.30)),
    garbled(vco_table=np.where(np.arange(32).reshape(16, 2) == 7, np.nan, plan_table())),
    garbled(icp_code=8),
    garbled(modulus_min=8),
], ids=["none", "dict", "missing_r1", "nan_c1", "negative_icp", "text_kvco", "zero_lsb",
        "short_inl", "inverted_window", "fifteen_codes", "bank_rising_with_code",
        "falling_with_vtune", "falling_vtunes", "nan_frequency", "trim_8", "wrong_modulus"])
def test_bad_parameters_fail(params):
    with pytest.raises(ValueError):
        check_params(params)
    with pytest.raises(ValueError):
        Plant(params)


@pytest.mark.parametrize("p_word, mode", [
    (13.6, "fractional"), (14.31, "fractional"), (float("nan"), "fractional"), ("14.3x", "fractional"),
    (14.3, "turbo"),
])
def test_bad_cold_start_arguments_fail(p_word, mode):
    with pytest.raises(ValueError):
        cold_start(LoopParams(), p_word, mode=mode, max_us=1)


# -----------------------------------------------------------------------------
# Oscillator table and pump trim of the plant
# -----------------------------------------------------------------------------

TABLE_TEXT = """# code vtune_v freq_hz
""" + "".join(f"{code} {vtune:.2f} {7.4e9 - code * 50e6 + (vtune - 0.57) * slope:.6e}\n"
              for code in range(16) for vtune, slope in ((0.30, 300e6), (0.57, 300e6), (0.84, 200e6)))


def test_bank_frequency_is_linear_between_and_beyond_the_points(tmp_path):
    path = tmp_path / "vco_tuning.txt"
    path.write_text("# generated by hand for this test\n" + TABLE_TEXT)
    vtunes, table = read_vco_table(path)
    assert vtunes == (0.30, 0.57, 0.84)
    params = LoopParams(vco_vtunes=vtunes, vco_table=table)

    # code 3 lies 150 MHz below code 0, 300 MHz/V below mid and 200 above
    assert params.bank_frequency(3, 0.57) == pytest.approx(7.25e9)
    assert params.bank_frequency(3, 0.47) == pytest.approx(7.25e9 - 30e6)
    assert params.bank_frequency(3, 0.67) == pytest.approx(7.25e9 + 20e6)
    assert params.bank_frequency(3, 0.20) == pytest.approx(7.25e9 - 111e6)
    assert params.bank_frequency(3, 1.04) == pytest.approx(7.25e9 + 54e6 + 40e6)


def test_plant_takes_the_bank_bits_as_the_logic_drives_them():
    params = LoopParams(**QUIET)
    plant = Plant(params)
    assert plant.frequency(thermometer(0), 0.57) > plant.frequency(thermometer(1), 0.57)
    assert plant.frequency(0b111, 0.57) == pytest.approx(params.bank_frequency(3, 0.57))
    with pytest.raises(ValueError, match="thermometer"):
        plant.frequency(0b100, 0.57)
    with pytest.raises(ValueError, match="thermometer"):
        plant.clock(Drive(band_code=0b1010, preset=True, bias=True))


@pytest.mark.parametrize("trim", [0, 7])
def test_plant_scales_the_pump_with_the_trim(trim):
    # the static error of a pump offset is offset T / Icp, and Icp runs as
    # 16 + trim units of the mirror, icp holding at icp_code
    params = LoopParams(ref_jitter=0.0, pump_offset=1e-6, sampler_offset=0.0, icp=250e-6, icp_code=2)
    plant = locked_plant(params, 9, 7.0e9)
    drive = integer_drive(9)
    drive.icp_trim = trim
    for _ in range(400):
        plant.clock(drive)
    icp = 250e-6 * (16 + trim) / 18
    assert plant.errors[-1][1] == pytest.approx(-1e-6 * params.t_ref / icp, rel=0.05)
    drive.icp_trim = 8
    with pytest.raises(ValueError, match="pump trim"):
        plant.clock(drive)


@pytest.mark.parametrize("text, message", [
    (TABLE_TEXT.replace("15 0.84", "#15 0.84"), "no frequency for code 15"),
    (TABLE_TEXT.replace("4 0.57 ", "4 0.57 x"), "expected"),
    (TABLE_TEXT + "16 0.57 7e9\n", "expected"),
    (TABLE_TEXT + "3 0.57 7e9\n", "twice"),
    (TABLE_TEXT.replace("2 0.30 ", "2 0.30 nan #"), "not a finite"),
    ("# code vtune_v freq_hz\n" + "".join(f"{code} 0.57 7e9\n" for code in range(16)), "two or more"),
    ("", "two or more"),
])
def test_garbled_vco_table_fails(tmp_path, text, message):
    path = tmp_path / "vco_tuning.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_vco_table(path)


def test_missing_vco_table_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        read_vco_table(tmp_path / "none.txt")
