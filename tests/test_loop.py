# -----------------------------------------------------------------------------
# test_loop.py    Loop bench measurements and presets
# -----------------------------------------------------------------------------

import re
import shutil
import subprocess

import numpy as np
import pytest

from alloq import loop, loopdeck
from alloq.measure import MeasureError

T_REF = 4e-9
VDD = 1.2


def write_loop_table(folder, errors, start=2e-9, points=40):
    """A loop.txt with square ref and fb waves, fb shifted by errors[k] at
    reference edge k."""
    time_axis = []
    ref = []
    fb = []
    for k, error in enumerate(errors):
        edge = start + k * T_REF
        for t in np.linspace(edge - T_REF / 2, edge + T_REF / 2, points, endpoint=False):
            time_axis.append(t)
            ref.append(VDD if t >= edge and t < edge + T_REF / 4 else 0.0)
            fb.append(VDD if t >= edge + error and t < edge + error + T_REF / 4 else 0.0)
    rows = np.column_stack([time_axis, ref, fb, np.full(len(time_axis), 0.5),
                            np.full(len(time_axis), -0.04)])
    header = "time v(xalloq.ref) v(xalloq.fb) v(vtune) i(vsupply)"
    np.savetxt(folder / "loop.txt", rows, header=header, comments="")


# -----------------------------------------------------------------------------
# Phase error sequence and lock error
# -----------------------------------------------------------------------------

def test_phase_error_sign_and_size(tmp_path):
    errors = [50e-12, -20e-12, 10e-12]
    write_loop_table(tmp_path, errors, points=4000)
    _, measured = loopdeck.phase_error_sequence(tmp_path, VDD)
    assert measured == pytest.approx(errors, abs=1.5e-12)


@pytest.mark.parametrize("worst", [-30e-12, 30e-12])
def test_lock_error_takes_the_last_cycles(tmp_path, worst):
    # a large early error must not count, the worst held one must
    errors = [200e-12] + [2e-12] * 10 + [worst] + [-5e-12] * 19
    write_loop_table(tmp_path, errors, points=4000)
    assert loopdeck.lock_error(tmp_path, last=20, vdd=VDD) == pytest.approx(30e-12, abs=1.5e-12)


@pytest.mark.parametrize("order", [[-12e-12, 8e-12], [8e-12, -12e-12]])
def test_lock_error_worst_in_both_orders(tmp_path, order):
    errors = [0.0] * 20 + order + [1e-12] * 18
    write_loop_table(tmp_path, errors, points=4000)
    assert loopdeck.lock_error(tmp_path, last=20, vdd=VDD) == pytest.approx(12e-12, abs=1.5e-12)


def test_lock_error_needs_enough_cycles(tmp_path):
    write_loop_table(tmp_path, [0.0] * 10, points=400)
    with pytest.raises(MeasureError):
        loopdeck.lock_error(tmp_path, last=20, vdd=VDD)


def test_garbled_table_fails(tmp_path):
    (tmp_path / "loop.txt").write_text("time v(xalloq.ref)\n0 1 2\nnot numbers\n")
    with pytest.raises(MeasureError):
        loopdeck.phase_error_sequence(tmp_path, VDD)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        loopdeck.phase_error_sequence(tmp_path, VDD)


# -----------------------------------------------------------------------------
# Presets
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("band, code", [(0, 0), (5, 1), (12, 1), (15, 2)])
def test_pump_trim_is_the_logic_rule_for_the_preset_band(band, code):
    assert loop.pump_trim(band) == code
    assert not hasattr(loop, "pump_code")


def test_oscillator_deck_starts_the_divider_with_i_high():
    lines = loop.divider_start(VDD)
    text = "\n".join(lines)
    assert "v(phase_ip)=1.000" in text
    assert "v(phase_in)=0.800" in text
    assert "v(mmd_clk)=1.200" in text
    assert all(line.startswith(".ic ") for line in lines)


@pytest.mark.parametrize("low, kvco", [(6937.6e6, 332e6), (7319.3e6, 290e6), (7113.4e6, 315e6)])
def test_band_decision_from_the_low_run_agrees_with_the_secant(low, kvco):
    shift = loop.clearly_outside(low)
    vtune, secant_shift = loop.band_shift(low, kvco)
    if shift is not None:
        assert not loop.WINDOW[0] <= vtune <= loop.WINDOW[1]
        assert shift == secant_shift


def test_band_far_below_the_channel_is_left_without_a_high_run():
    assert loop.clearly_outside(6937.6e6) == -3
    assert loop.clearly_outside(7113.4e6) is None


def test_dtc_deck_runs_each_code_without_a_reset(tmp_path):
    deck = loop.dtc_deck(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", VDD,
                         (0, 515))
    text = deck.read_text()
    assert not re.search(r"^\s*reset\b", text, re.M)
    assert text.count("tran ") == 2
    assert "alter @vcode9[dc] = 1.2" in text
    assert "alter @vcode0[dc] = 1.2" in text
    assert "wrdata dtc_515.txt" in text


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(loop.LoopError):
        loop.environment()


# -----------------------------------------------------------------------------
# Preset hold
# -----------------------------------------------------------------------------

def test_release_falls_between_comparisons():
    release = loop.release_time(2.8e-9)
    assert release == pytest.approx(2.8e-9 + (loop.HOLD_CYCLES - 0.5) * T_REF)


def test_errors_after_release_only(tmp_path):
    errors = [80e-12, 60e-12, 50e-12, -10e-12, 5e-12]
    write_loop_table(tmp_path, errors, points=4000)
    # reference edges at 2, 6, 10, 14 and 18 ns; release at 8 ns
    times, measured = loop.errors_after(tmp_path, 8e-9, VDD)
    assert times == pytest.approx([10e-9, 14e-9, 18e-9], abs=1e-12)
    assert measured == pytest.approx(errors[2:], abs=1.5e-12)


# -----------------------------------------------------------------------------
# Reference buffer start level
# -----------------------------------------------------------------------------

def self_bias_wave(settled=0.6, excess=0.02, ratio=0.78, periods=50):
    # node level decaying by ratio a period towards settled, with a sine on it
    time_axis = np.linspace(0, loop.REFERENCE_START + periods * T_REF, periods * 400 + 1)
    cycles = (time_axis - loop.REFERENCE_START) / T_REF
    level = settled + excess * ratio ** np.clip(cycles, 0, None)
    return time_axis, level + 0.3 * np.sin(2 * np.pi * np.clip(cycles, 0, None))


def test_settled_level_reads_the_zero_crossings():
    time_axis, level = self_bias_wave()
    found, samples = loop.settled_level(time_axis, level)
    assert found == pytest.approx(0.6, abs=2e-6)
    assert samples[0] == pytest.approx(0.6 + 0.02 * 0.78, abs=2e-5)


def test_settled_level_refuses_a_node_still_moving():
    time_axis, level = self_bias_wave(periods=12)
    with pytest.raises(loop.LoopError, match="moved"):
        loop.settled_level(time_axis, level)


@pytest.mark.parametrize("time_axis, level", [
    ([0.0], [0.5]),
    (np.linspace(0, 4e-9, 10), np.full(10, 0.5)),
    (np.linspace(0, 40e-9, 10), np.r_[np.full(9, 0.5), np.nan]),
    (np.linspace(0, 40e-9, 10), np.full(9, 0.5)),
])
def test_settled_level_garbled(time_axis, level):
    with pytest.raises(loop.LoopError):
        loop.settled_level(time_axis, level)


# -----------------------------------------------------------------------------
# First edges
# -----------------------------------------------------------------------------

def test_unanswered_fb_finds_the_early_edge():
    reference = np.array([10.03, 14.03, 18.03]) * 1e-9
    feedback = np.array([5.83, 10.08, 14.08]) * 1e-9
    assert loop.unanswered_fb(reference, feedback) == pytest.approx([5.83e-9])
    assert loop.unanswered_fb(reference, feedback[1:]).size == 0
    # an fb edge 24 ps ahead of the first reference edge is a comparison
    assert loop.unanswered_fb(reference, reference - 24e-12).size == 0
    with pytest.raises(loop.LoopError):
        loop.unanswered_fb([], feedback)


def edge_waves(reference, feedback, stop):
    time_axis = np.linspace(0, stop, int(stop / 1e-12) + 1)

    # 20 ps ramps, so that the crossing falls exactly on the edge
    def pulses(edges):
        wave = np.zeros_like(time_axis)
        for edge in edges:
            wave += np.clip((time_axis - edge) / 20e-12 + 0.5, 0, 1)
            wave -= np.clip((time_axis - edge - 1e-9) / 20e-12 + 0.5, 0, 1)
        return VDD * wave

    return time_axis, {"ref": pulses(reference), "fb": pulses(feedback)}


def test_start_figures_count_and_drift():
    reference = 6e-9 + T_REF * np.arange(10) + 1e-12 * np.arange(10)
    feedback = np.r_[2e-9, reference + 50e-12]
    time_axis, waves = edge_waves(reference, feedback, 46e-9)
    first_reference, first_fb, unpaired, drift = loop.start_figures(
        time_axis, waves, VDD, reference[2:])
    assert first_reference == pytest.approx(6e-9, abs=1e-12)
    assert first_fb == pytest.approx(2e-9, abs=1e-12)
    assert unpaired == 1
    # eight compared edges, 1 ps later each
    assert drift == pytest.approx(7e-12, abs=0.1e-12)


# -----------------------------------------------------------------------------
# DTC codes of the channel
# -----------------------------------------------------------------------------

def test_channel_codes_known_answer():
    # P = 14.3: residues near 0, 0.1 ... 0.9 of K / P = 572 codes
    assert loop.channel_codes(8180) == (0, 57, 114, 172, 229, 286, 343, 400, 458, 515)


def test_channel_codes_scale_with_gain():
    low = loop.channel_codes(4000)
    high = loop.channel_codes(8000)
    assert len(low) == len(high) == 10
    assert all(abs(2 * a - b) <= 1 for a, b in zip(low, high))


# -----------------------------------------------------------------------------
# Deck and run files
# -----------------------------------------------------------------------------

# Names that benches/loop.sp defines itself, and ngspice's own
DECK_NAMES = {"vdd", "trim_word", "tank_kick", "bit", "floor", "pow", "word", "n"}


def fake_logic(folder):
    path = folder / "loop_logic.vvp"
    path.write_text("")
    return path


def prepared(folder, **changes):
    header = folder / "header.spice"
    header.write_text("* models\n.param vdd=1.2\n")
    parameters = dict(p=14.3, k=8086.2, vtune=0.5564, band=5, icp=0, trim=-3,
                      ref_delay=4.94123e-9, release=12.3456e-9, stop=172.345e-9,
                      max_step=2.8e-12, restore_trtol=True, vvp=fake_logic(folder))
    parameters.update(changes)
    cells = dict(header=header, behavioural="all")
    return loopdeck.prepare(folder / "run", cells, **parameters)


def test_parameter_file_known_answer(tmp_path):
    deck = prepared(tmp_path)
    values = loopdeck.read_parameters(deck.parent / loopdeck.PARAMETER_FILE)
    assert values["band_count"] == 5
    assert values["vtune_preset"] == 0.5564
    assert values["pump_code"] == 0
    assert values["trim_code"] == -3
    assert values["ref_delay"] == pytest.approx(4.94123e-9, rel=1e-12)
    assert values["release_time"] == pytest.approx(12.3456e-9, rel=1e-12)
    assert values["stop_time"] == pytest.approx(172.345e-9, rel=1e-12)
    assert values["max_step"] == 2.8e-12
    assert values["restore_trtol"] == 1

    # P = 14.3 is 937165 in 16 fraction bits, K = 8086.2 is 129379 in 4
    assert values["freq_word"] == 937165
    assert values["gain_word"] == 129379
    assert values["vvp"] == str(tmp_path / "loop_logic.vvp")


@pytest.mark.parametrize("p, word_a, word_b, code", [
    # 14.3: step -1 ends at residue 0.7 without a carry, step 0 at 0 with
    # one, and step -2 at residue 0.4
    (14.3, (1 << 10) | 396, (2 << 10) | 0, 226),
    # 13.7: both steps carry from the 13 base, step -1 ends at residue 0.3
    # and step -2 at 0.6
    (13.7, (1 << 10) | 177, (1 << 10) | 0, 354),
])
def test_start_words_known_answer(p, word_a, word_b, code):
    assert loopdeck.start_words(p, 8086.2) == (word_a, word_b, code)


def test_start_words_in_parameter_file(tmp_path):
    deck = prepared(tmp_path)
    values = loopdeck.read_parameters(deck.parent / loopdeck.PARAMETER_FILE)
    assert values["start_word_a"] == (1 << 10) | 396
    assert values["start_word_b"] == 2 << 10
    assert values["start_code"] == 226


@pytest.mark.parametrize("p", [12.9, 15.0])
def test_start_words_outside_the_moduli_fail(p):
    with pytest.raises(ValueError):
        loopdeck.start_words(p, 8086.2)


def test_pump_node_free_without_release(tmp_path):
    deck = prepared(tmp_path, release=None, restore_trtol=False)
    values = loopdeck.read_parameters(deck.parent / loopdeck.PARAMETER_FILE)
    assert values["release_time"] == 0
    assert values["restore_trtol"] == 0


def test_run_folder_holds_the_deck_unchanged(tmp_path):
    deck = prepared(tmp_path)
    assert deck.read_text() == loopdeck.DECK.read_text()
    for include in loopdeck.DECK_INCLUDES:
        assert (deck.parent / include.name).read_text() == include.read_text()


def test_deck_reads_every_parameter_and_only_those():
    text = "\n".join(path.read_text() for path in (loopdeck.DECK, *loopdeck.DECK_INCLUDES))
    code = "\n".join(line for line in text.splitlines() if not line.startswith("*"))
    used = set()
    for expression in re.findall(r"\{([^}]*)\}", code):
        used.update(re.findall(r"(?<![\w.])[a-z_]\w*", expression, re.I))
    used.update(re.findall(r"\$&(\w+)", code))
    used.update(re.findall(r"^\.if \((\w+)", code, re.M))
    used.update(re.findall(r"^if (\w+)", code, re.M))
    written = (set(loopdeck.PARAMETERS) | set(loopdeck.CONTROL_PARAMETERS)
               | set(loopdeck.START_FLAGS))
    assert used - DECK_NAMES == written


def test_deck_writes_the_vectors_in_order():
    text = loopdeck.DECK.read_text().replace("\n+", "")
    vectors = " ".join(loopdeck.VECTORS.values())
    assert f"wrdata loop.txt {vectors}\n" in text
    assert f".save {vectors}\n" in text


@pytest.mark.parametrize("name", loopdeck.PARAMETERS + loopdeck.CONTROL_PARAMETERS
                         + loopdeck.WORDS)
def test_missing_parameter_stops_the_run(tmp_path, name):
    deck = prepared(tmp_path)
    path = deck.parent / loopdeck.PARAMETER_FILE
    lines = path.read_text().splitlines()
    kept = [line for line in lines if not re.search(rf"\b{name}\b", line)]
    assert len(kept) < len(lines)
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(loopdeck.DeckError, match=name):
        loopdeck.check_run(deck.parent)


def test_missing_start_flag_stops_the_run(tmp_path):
    deck = prepared(tmp_path)
    path = deck.parent / loopdeck.CELL_FILE
    path.write_text(path.read_text().replace(".param retimer_start", "* retimer_start"))
    with pytest.raises(loopdeck.DeckError, match="retimer_start"):
        loopdeck.check_run(deck.parent)


def test_garbled_parameter_stops_the_run(tmp_path):
    deck = prepared(tmp_path)
    path = deck.parent / loopdeck.PARAMETER_FILE
    path.write_text(path.read_text().replace("vtune_preset  = 0.556400",
                                             "vtune_preset  = 0.55.64"))
    with pytest.raises(loopdeck.DeckError, match="vtune_preset"):
        loopdeck.check_run(deck.parent)


def test_missing_deck_copy_stops_the_run(tmp_path):
    deck = prepared(tmp_path)
    (deck.parent / "loop_retimer_start.sp").unlink()
    with pytest.raises(loopdeck.DeckError, match="loop_retimer_start"):
        loopdeck.check_run(deck.parent)


def test_run_without_compiled_logic_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="missing"):
        prepared(tmp_path, vvp=tmp_path / "nowhere.vvp")

    # a logic file removed after the parameter file was written
    deck = prepared(tmp_path)
    (tmp_path / "loop_logic.vvp").unlink()
    with pytest.raises(FileNotFoundError, match="missing"):
        loopdeck.check_run(deck.parent)


@pytest.mark.parametrize("band, icp, trim", [(5, 0, 0), (16, 4, 0), (-1, 4, 0), (5, 8, 0),
                                             (5, 4, 32), (5, 4, -33)])
def test_codes_out_of_range_fail(tmp_path, band, icp, trim):
    if (band, icp, trim) == (5, 0, 0):
        prepared(tmp_path, band=band, icp=icp, trim=trim)
        return
    with pytest.raises(ValueError):
        prepared(tmp_path, band=band, icp=icp, trim=trim)


@pytest.mark.parametrize("behavioural, flags", [
    ("all", set()),
    ("none", {"tank_start", "divider_start", "reference_start", "detector_start",
              "retimer_start"}),
    ("vco,quad_divider,cml_to_cmos,mmd,lane_buffer",
     {"reference_start", "detector_start", "retimer_start"}),
    ("vco,quad_divider,ref_buffer,pfd", {"retimer_start"}),
])
def test_start_flags_follow_the_transistor_cells(tmp_path, behavioural, flags):
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a b\nr1 a b 1k\n.ends {cell}\n"
                               for cell in loopdeck.CELLS))
    path = loopdeck.write_cells(tmp_path / "run", header, behavioural, netlist)
    values = loopdeck.read_parameters(path)
    assert {flag for flag in loopdeck.START_FLAGS if values[flag] == 1} == flags
    assert {flag for flag in loopdeck.START_FLAGS if values[flag] == 0} == \
        set(loopdeck.START_FLAGS) - flags


def test_cell_file_drops_the_behavioural_cells_from_the_netlist(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pfd a b\nr1 a b 1k\n.ends pfd\n"
                       ".subckt vco_core a b\nr1 a b 2k\n.ends vco_core\n")
    path = loopdeck.write_cells(tmp_path / "run", header, "vco", netlist)
    text = path.read_text()
    assert "behavioural/vco_core.sp" in text
    trimmed = (tmp_path / "run" / "transistor_cells.sp").read_text()
    assert ".subckt pfd" in trimmed
    assert "vco_core" not in trimmed

    # every cell on transistors takes the netlist as it stands
    path = loopdeck.write_cells(tmp_path / "whole", header, "none", netlist)
    assert f'.include "{netlist}"' in path.read_text()


def static_levels(folder, band, icp, trim):
    """Band, pump and trim levels of benches/loop.sp, solved by ngspice."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    text = loopdeck.DECK.read_text()
    lines = [line for line in text.splitlines()
             if line.startswith((".func bit", ".param trim_word"))
             or re.match(r"^v(band|icp|trim)\d+\s", line)]
    names = [line.split()[1] for line in lines if line.startswith("v")]
    deck = folder / "levels.sp"
    deck.write_text("\n".join(
        ["static levels", f".param vdd=1.2 band_count={band} pump_code={icp} trim_code={trim}",
         *lines, ".control", "op", *[f"print v({name})" for name in names], ".endc", ".end"])
        + "\n")
    result = subprocess.run(["ngspice", "-b", "-n", deck.name], cwd=folder,
                            capture_output=True, text=True, timeout=60)
    levels = dict(re.findall(r"^v\((\w+)\) = (\S+)", result.stdout, re.M))
    assert len(levels) == 15 + 3 + 6, result.stdout + result.stderr
    return {name: float(value) for name, value in levels.items()}


def code(levels, name, width):
    return sum(1 << bit for bit in range(width) if levels[f"{name}{bit}"] > 0.6)


@pytest.mark.parametrize("band, icp, trim", [(5, 6, -3), (0, 1, 29), (15, 4, -32)])
def test_deck_static_levels_known_answer(tmp_path, band, icp, trim):
    levels = static_levels(tmp_path, band, icp, trim)
    assert all(value in (0.0, 1.2) for value in levels.values())

    # band count from band0 upwards, pump code and trim in two's complement
    assert code(levels, "band", 15) == (1 << band) - 1
    assert code(levels, "icp", 3) == icp
    assert code(levels, "trim", 6) == trim & 63

