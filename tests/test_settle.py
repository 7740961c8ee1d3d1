# -----------------------------------------------------------------------------
# test_settle.py    Settle bench fits and deck
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from alloq import loop, loopdeck, settle

VDD = 1.2


# -----------------------------------------------------------------------------
# Oscillator fit
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("band", [3, 5, 8])
def test_fit_puts_the_oscillator_on_the_channel(band):
    fit = settle.oscillator_fit(band, 0.58, 301e6)
    assert settle.fitted_frequency(fit, band, 0.58) == pytest.approx(loop.TARGET_HZ, abs=1.0)

    # the deck's own inverse of the behavioural formula gives the same vtune
    assert loopdeck.preset_vtune(loop.P, band, fit) == pytest.approx(0.58, abs=1e-9)


def test_fit_slope_and_sign():
    fit = settle.oscillator_fit(5, 0.58, 301e6)
    up = settle.fitted_frequency(fit, 5, 0.68) - loop.TARGET_HZ
    assert up == pytest.approx(30.1e6, rel=1e-6)

    # one more bank bit lowers the frequency by one step
    down = settle.fitted_frequency(fit, 6, 0.58) - loop.TARGET_HZ
    assert down == pytest.approx(-59e6, rel=1e-6)


@pytest.mark.parametrize("band, vtune, kvco", [
    (5, 0.58, 0.0), (5, 0.58, -300e6), (5, 0.58, float("nan")),
    (16, 0.58, 300e6), (-1, 0.58, 300e6), (5, 0.20, 300e6), (5, 0.90, 300e6),
])
def test_fit_refuses_bad_input(band, vtune, kvco):
    with pytest.raises(settle.SettleError):
        settle.oscillator_fit(band, vtune, kvco)


def test_fit_reaches_the_deck(tmp_path):
    fit = settle.oscillator_fit(5, 0.5564, 314.2e6)
    text = loopdeck.vco_text(fit)
    assert "kvco=3.142e+08" in text
    assert "v_mid=0.5564" in text
    assert "f_top=7.445e+09" in text


# -----------------------------------------------------------------------------
# Secant and band step
# -----------------------------------------------------------------------------

def test_secant_known_answer():
    band, vtune, kvco = settle.next_band(5, 7.10e9, 7.175e9, {5})
    assert band == 5
    assert kvco == pytest.approx(300e6, rel=1e-9)
    assert vtune == pytest.approx(0.45 + 50e6 / 300e6, abs=1e-9)


def test_secant_refuses_swapped_frequencies():
    with pytest.raises(settle.SettleError):
        settle.next_band(5, 7.175e9, 7.10e9, {5})
    with pytest.raises(settle.SettleError):
        settle.next_band(5, 7.10e9, 7.10e9, {5})


def test_band_jumps_toward_the_window():
    # too fast: more bank bits, 186 MHz at the middle is three steps
    band, vtune, _ = settle.next_band(5, 7.30e9, 7.375e9, {5})
    assert (band, vtune) == (8, None)

    # too slow: fewer bank bits, 214 MHz is four steps
    band, vtune, _ = settle.next_band(5, 6.90e9, 6.975e9, {5})
    assert (band, vtune) == (1, None)


def test_band_jump_of_less_than_half_a_step():
    # outside the window, yet nearer the middle than half a step
    band, vtune, _ = settle.next_band(5, 7.16e9, 7.17e9, {5})
    assert (band, vtune) == (6, None)


def test_band_search_stops_when_tried():
    with pytest.raises(settle.SettleError):
        settle.next_band(5, 7.30e9, 7.375e9, {5, 8})
    with pytest.raises(settle.SettleError):
        settle.next_band(14, 7.60e9, 7.675e9, {14})


# -----------------------------------------------------------------------------
# DTC delay
# -----------------------------------------------------------------------------

def edge_table(input_edges, output_edges, stop=10e-9, rise=30e-12, points=20001):
    time_axis = np.linspace(0, stop, points)

    def wave(edges):
        level = np.zeros_like(time_axis)
        for k, edge in enumerate(edges):
            ramp = np.clip((time_axis - edge) / rise + 0.5, 0, 1)
            level = level + ramp if k % 2 == 0 else level - ramp
        return VDD * level

    return np.column_stack([time_axis, wave(input_edges), wave(output_edges)])


def test_delay_takes_the_second_edge():
    # rising, falling, rising: the second rising pair gives the delay
    data = edge_table([1e-9, 3e-9, 5e-9], [1.40e-9, 3.3e-9, 5.45e-9])
    assert settle.second_edge_delay(data, VDD) == pytest.approx(450e-12, abs=1e-12)


def test_delay_sign():
    data = edge_table([1e-9, 3e-9, 5e-9], [0.9e-9, 2.9e-9, 4.8e-9])
    assert settle.second_edge_delay(data, VDD) == pytest.approx(-200e-12, abs=1e-12)


def test_delay_needs_two_edges():
    with pytest.raises(settle.SettleError):
        settle.second_edge_delay(edge_table([1e-9], [1.4e-9]), VDD)


def test_delay_needs_three_columns():
    data = edge_table([1e-9, 3e-9, 5e-9], [1.4e-9, 3.3e-9, 5.45e-9])
    with pytest.raises(settle.SettleError):
        settle.second_edge_delay(data[:, :2], VDD)
    with pytest.raises(settle.SettleError):
        settle.second_edge_delay(data[:, 0], VDD)


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def test_deck_mixes_the_cells(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    args = settle.deck_arguments(header, None, 5, 0.5564, 314e6, 8086.0, 0, 3.5691e-10)
    logic = tmp_path / "loop_logic.vvp"
    logic.write_text("")
    deck = loopdeck.prepare(tmp_path / "deck", ref_delay=1e-9, release=10e-9, stop=20e-9,
                            vvp=logic, **args)
    cells = (deck.parent / loopdeck.CELL_FILE).read_text()
    for name in ("vco_core_fit.sp", "mmd_fit.sp", "behavioural/vco_tank.sp",
                 "behavioural/phase/quad_divider.sp", "behavioural/phase/cml_to_cmos.sp",
                 "behavioural/phase/lane_buffer.sp"):
        assert name in cells
    for cell in ("ref_buffer", "pfd", "charge_pump", "loop_filter", "bias", "dtc",
                 "code_retimer"):
        assert f"netlists/{cell}.sp" in cells
    assert "kvco=3.14e+08" in (deck.parent / "vco_core_fit.sp").read_text()
    assert "delay=3.5691e-10" in (deck.parent / "mmd_fit.sp").read_text()

    values = loopdeck.read_parameters(deck.parent / loopdeck.PARAMETER_FILE)
    assert values["max_step"] == settle.SETTLE_STEP == 5e-12
    assert values["stop_time"] == 2e-8
    assert values["restore_trtol"] == 1
    assert values["gain_word"] == 129376


def test_deck_starts_the_detector_and_leaves_the_divider_free(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    args = settle.deck_arguments(header, None, 5, 0.5564, 314e6, 8086.0, 0, 3.5691e-10)
    path = loopdeck.write_cells(tmp_path, **args["cells"])
    flags = loopdeck.read_parameters(path)
    assert flags["detector_start"] == 1
    assert flags["reference_start"] == 1
    assert flags["retimer_start"] == 1
    assert flags["divider_start"] == 0
    assert flags["tank_start"] == 0


# -----------------------------------------------------------------------------
# Frequency at the end of the hold
# -----------------------------------------------------------------------------

def test_hold_frequency_reads_the_last_period():
    fit = settle.oscillator_fit(5, 0.58, 300e6)
    time_axis = np.linspace(0, 12e-9, 1201)

    # 10 mV high over the last period of the hold, 10 mV low before it
    level = np.where(time_axis > 4.5e-9, 0.59, 0.57)
    waves = {"vtune_vco": level}
    error = settle.hold_frequency(fit, 5, time_axis, waves, 9e-9) - loop.TARGET_HZ
    assert error == pytest.approx(3e6, rel=1e-3)


def test_hold_frequency_needs_samples():
    fit = settle.oscillator_fit(5, 0.58, 300e6)
    time_axis = np.array([0.0, 1e-9])
    with pytest.raises(settle.SettleError):
        settle.hold_frequency(fit, 5, time_axis, {"vtune_vco": np.full(2, 0.58)}, 9e-9)
    with pytest.raises(KeyError):
        settle.hold_frequency(fit, 5, np.linspace(0, 12e-9, 13), {}, 9e-9)


def test_window_mean_interpolates_the_ends():
    # a ramp of 1 V/ns read from 1.5 to 3.5 ns between samples at whole ns
    time_axis = np.arange(6) * 1e-9
    mean = settle.window_mean(time_axis, time_axis * 1e9, 1.5e-9, 3.5e-9)
    assert mean == pytest.approx(2.5, abs=1e-12)


@pytest.mark.parametrize("start, stop", [(3e-9, 3e-9), (4e-9, 2e-9), (-1e-9, 2e-9),
                                         (1e-9, 6e-9)])
def test_window_mean_refuses_bad_windows(start, stop):
    time_axis = np.arange(6) * 1e-9
    with pytest.raises(settle.SettleError):
        settle.window_mean(time_axis, time_axis, start, stop)


def test_clock_frequency_doubles_the_rate():
    time_axis = np.linspace(0, 8e-9, 81)
    rate = np.where(time_axis < 4e-9, 3.57, 3.58)
    frequency = settle.clock_frequency(time_axis, {"clock": rate}, 4e-9, 8e-9)
    assert frequency == pytest.approx(7.16e9, rel=1e-6)
    with pytest.raises(KeyError):
        settle.clock_frequency(time_axis, {}, 4e-9, 8e-9)


def test_mmd_delay_by_corner():
    assert settle.mmd_delay("tt") == pytest.approx(356.91e-12)
    assert settle.mmd_delay("slow") > settle.mmd_delay("tt") > settle.mmd_delay("fast")
    with pytest.raises(settle.SettleError):
        settle.mmd_delay("typical")
