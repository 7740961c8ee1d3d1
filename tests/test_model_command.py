# -----------------------------------------------------------------------------
# test_model_command.py    Model command and its parameters file
# -----------------------------------------------------------------------------

import json
import math

import numpy as np
import pytest
from scipy.integrate import quad

from alloq.model import __main__ as command
from alloq.model import channel, fitted, response
from alloq.model.bench import FREQUENCIES
from alloq.model.params import LoopParams

CORNERS = ("tt", "slow", "fast")


def run(capsys, *argv):
    status = command.main(list(argv))
    captured = capsys.readouterr()
    values = {}
    for line in captured.out.splitlines():
        if " = " in line and not line.startswith("#"):
            name, value = line.split(" = ", 1)
            values[name] = value
    return status, values, captured.err


def number(values, name):
    value = float(values[name])
    assert math.isfinite(value), name
    return value


@pytest.fixture(scope="module")
def shipped():
    return json.loads(fitted.DEFAULT_PATH.read_text())


# -----------------------------------------------------------------------------
# The committed file
# -----------------------------------------------------------------------------

def test_file_names_its_generator_and_holds_three_corners(shipped):
    assert next(iter(shipped)) == "generator"
    assert shipped["generator"].startswith("python3 -m alloq.model.bench")
    assert sorted(shipped["corners"]) == sorted(CORNERS)
    assert fitted.DEFAULT_PATH.stat().st_size < 100_000
    for corner in CORNERS:
        section = shipped["corners"][corner]
        assert section["corner"] == corner
        assert 1.1 < section["supply_v"] < 1.3
        assert -40 <= section["temperature_c"] <= 125


# -----------------------------------------------------------------------------
# Command at channels inside the range
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
def test_command_figures_are_plausible(capsys, tmp_path, corner):
    picture = tmp_path / "pn.png"
    status, values, error = run(capsys, "--corner", corner, "--channel", "7.1e9",
                                "--plot", str(picture))
    assert status == 0, error
    assert number(values, "p") == pytest.approx(14.2, abs=1e-4)
    assert 0.1 < number(values, "rj_ps") < 1.5
    parts = [number(values, f"rj_{name}_ps") for name in fitted.SOURCES]
    assert math.sqrt(sum(part ** 2 for part in parts)) == pytest.approx(
        number(values, "rj_ps"), rel=1e-3)
    assert 3 < number(values, "bandwidth_mhz") < 5
    assert 45 < number(values, "phase_margin_deg") < 80
    assert 5 < number(values, "lock_time_us") < 30
    assert 0 <= int(values["band"]) <= 15
    assert 0.30 <= number(values, "vtune_v") <= 0.84
    assert -120 < number(values, "frac_spur_dbc") < -30
    assert number(values, "frac_spur_dbc") >= number(values, "frac_spur_2_dbc")
    assert number(values, "frac_spur_2_dbc") >= number(values, "frac_spur_3_dbc")
    assert 0 < number(values, "frac_spur_offset_mhz") <= 125
    assert abs(number(values, "dtc_gain_error_pct")) < 2
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("corner", CORNERS)
def test_command_repeats_the_bench_at_its_channels(capsys, tmp_path, corner, shipped):
    bench = shipped["corners"][corner]["figures"]

    # P = 14: the bench's noise channel
    status, values, error = run(capsys, "--corner", corner, "--channel", "7.0e9",
                                "--plot", str(tmp_path / "a.png"))
    assert status == 0, error
    assert number(values, "rj_ps") == pytest.approx(bench["rj_ps"], rel=0.01)
    for name in fitted.SOURCES:
        assert number(values, f"rj_{name}_ps") == pytest.approx(
            bench["rj_by_source_ps"][name], rel=0.01)
    assert number(values, "bandwidth_mhz") == pytest.approx(
        bench["bandwidth_mhz"]["14.000000"], abs=6e-4)
    assert number(values, "phase_margin_deg") == pytest.approx(
        bench["phase_margin_deg"]["14.000000"], abs=0.01)
    assert number(values, "lock_time_us") == pytest.approx(
        bench["lock_time_us_seed_1"]["14.000000"], abs=0.02)

    # P = 13.7: a cold-start and spur sweep channel, seed 1 as in the bench
    status, values, error = run(capsys, "--corner", corner, "--channel", "6.85e9",
                                "--plot", str(tmp_path / "b.png"))
    assert status == 0, error
    assert number(values, "bandwidth_mhz") == pytest.approx(
        bench["bandwidth_mhz"]["13.700000"], abs=6e-4)
    assert number(values, "lock_time_us") == pytest.approx(
        bench["lock_time_us_seed_1"]["13.700000"], abs=0.02)
    level, offset = bench["frac_spur_dbc_offset_hz_seed_1"]["13.700000"]
    assert number(values, "frac_spur_dbc") == pytest.approx(level, abs=0.02)
    assert number(values, "frac_spur_offset_mhz") == pytest.approx(offset / 1e6, abs=1e-3)


# -----------------------------------------------------------------------------
# Refusals
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("corner", ("nokit", "hot"))
def test_unknown_corner_fails(capsys, tmp_path, corner):
    status, values, error = run(capsys, "--corner", corner, "--channel", "7.0e9",
                                "--plot", str(tmp_path / "x.png"))
    assert status == 1
    assert f"unknown corner '{corner}'" in error
    assert "tt" in error and "rj_ps" not in values
    assert not (tmp_path / "x.png").exists()


@pytest.mark.parametrize("value", ("6.8e9", "7.16e9", "-7e9", "nan", "inf"))
def test_channel_outside_the_range_fails(capsys, tmp_path, value):
    status, values, error = run(capsys, "--corner", "tt", f"--channel={value}",
                                "--plot", str(tmp_path / "x.png"))
    assert status == 1
    assert "outside 6.85 to 7.15 GHz" in error
    assert not values


def test_range_ends_are_inside():
    assert channel.check(6.85e9) == 6.85e9
    assert channel.check(7.15e9) == 7.15e9
    assert channel.frequency_word(7.0e9, 250e6) == 14 << 16
    assert channel.frequency_word(7.1e9, 250e6) == round(14.2 * 65536)


def garble(shipped, tmp_path, change):
    data = json.loads(json.dumps(shipped))
    change(data)
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(data))
    return str(path)


def drop_field(data):
    del data["corners"]["tt"]["loop"]["kvco"]


def add_field(data):
    data["corners"]["tt"]["loop"]["kvco_spare"] = 1.0


def word_density(data):
    data["corners"]["tt"]["noise"]["pump"][3] = "high"


def negative_density(data):
    data["corners"]["tt"]["noise"]["dtc"][3] = -1e-30


def short_density(data):
    data["corners"]["tt"]["noise"]["filter"].pop()


def text_gain(data):
    data["corners"]["tt"]["channels"][0]["kvco_hz_per_v"] = "fast"


def integer_as_float(data):
    data["corners"]["tt"]["loop"]["dtc_codes"] = 1024.0


def foreign_generator(data):
    data["generator"] = "hand"


@pytest.mark.parametrize("change, message", [
    (drop_field, "missing kvco"),
    (add_field, "unknown kvco_spare"),
    (word_density, "pump is not a list of numbers"),
    (negative_density, "dtc density is negative"),
    (short_density, "filter has the wrong length"),
    (text_gain, "no number kvco_hz_per_v"),
    (integer_as_float, "dtc_codes is not an integer"),
    (foreign_generator, "not a parameters file"),
])
def test_garbled_parameters_fail(capsys, tmp_path, shipped, change, message):
    path = garble(shipped, tmp_path, change)
    status, values, error = run(capsys, "--corner", "tt", "--channel", "7.0e9",
                                "--parameters", path, "--plot", str(tmp_path / "x.png"))
    assert status == 1
    assert message in error
    assert "rj_ps" not in values


def test_unreadable_parameters_fail(capsys, tmp_path):
    broken = tmp_path / "broken.json"
    broken.write_text('{"generator": "python3 -m alloq.model.bench", "corners": {"tt": ')
    status, _, error = run(capsys, "--corner", "tt", "--channel", "7.0e9",
                           "--parameters", str(broken), "--plot", str(tmp_path / "x.png"))
    assert status == 1 and "is not JSON" in error
    status, _, error = run(capsys, "--corner", "tt", "--channel", "7.0e9",
                           "--parameters", str(tmp_path / "none.json"),
                           "--plot", str(tmp_path / "x.png"))
    assert status == 1 and "cannot read the parameters file" in error


# -----------------------------------------------------------------------------
# Serialisation
# -----------------------------------------------------------------------------

def test_loop_parameters_round_trip():
    params = LoopParams(kvco=283.7e6, dtc_inl=np.linspace(-1e-12, 2e-12, 1024), dtc_codes=1024)
    data = json.loads(json.dumps(fitted.encode_params(params)))
    back = fitted.decode_params(data)
    assert back.kvco == params.kvco
    assert back.dtc_codes == 1024 and isinstance(back.dtc_codes, int)
    assert isinstance(back.dtc_inl, np.ndarray)
    assert np.allclose(back.dtc_inl, params.dtc_inl, rtol=1e-5, atol=0)


def test_write_keeps_the_other_corners(tmp_path):
    path = tmp_path / "model" / "parameters.json"
    for corner, value in (("tt", 1.0), ("slow", 2.0), ("tt", 3.0)):
        fitted.write_corner(path, {"corner": corner, "value": value})
    data = json.loads(path.read_text())
    assert next(iter(data)) == "generator"
    assert data["corners"] == {"slow": {"corner": "slow", "value": 2.0},
                               "tt": {"corner": "tt", "value": 3.0}}


def test_section_thins_the_grid_and_refuses_a_missing_source():
    sources = {name: np.full(FREQUENCIES.size, 1e-20) for name in fitted.SOURCES}
    section = fitted.corner_section("tt", "tt", 1.2, 27.0, LoopParams(), [], FREQUENCIES,
                                    sources, {}, {}, {})
    assert section["noise"]["frequency_hz"] == pytest.approx(fitted.NOISE_GRID.tolist(), rel=1e-5)
    assert len(section["noise"]["pump"]) == fitted.NOISE_GRID.size
    del sources["dtc"]
    with pytest.raises(fitted.ParametersError, match="noise sources"):
        fitted.corner_section("tt", "tt", 1.2, 27.0, LoopParams(), [], FREQUENCIES,
                              sources, {}, {}, {})
    sources["dtc"] = np.full(FREQUENCIES.size, math.nan)
    with pytest.raises(fitted.ParametersError, match="not finite"):
        fitted.corner_section("tt", "tt", 1.2, 27.0, LoopParams(), [], FREQUENCIES,
                              sources, {}, {}, {})


# -----------------------------------------------------------------------------
# Known answers of the linear figures
# -----------------------------------------------------------------------------

def synthetic(reference_density, channels=((13.7, 250e-6, 280e6), (14.3, 200e-6, 240e6))):
    grid = fitted.NOISE_GRID
    sources = {name: np.full(grid.size, 1e-40) for name in fitted.SOURCES}
    sources["reference"] = np.full(grid.size, reference_density)
    return {"loop": LoopParams(),
            "channels": [{"p": p, "icp_a": icp, "kvco_hz_per_v": kvco} for p, icp, kvco in channels],
            "noise_frequency": grid, "sources": sources}


def test_flat_edge_noise_gives_its_noise_bandwidth():
    # s^2/Hz of reference edge timing passes with abs(H)^2, so the output
    # jitter is its square root times the noise bandwidth of H
    density = 1e-30
    model = synthetic(density)
    figures = channel.loop_figures(model, 13.7)
    params = channel.params_at(model, 13.7)
    power, _ = quad(lambda f: abs(response.closed_loop(f, params, 27.4)) ** 2, 1e4, 1e8,
                    limit=400, points=[1e6, 4e6, 1e7])
    assert figures["rj_ps"] == pytest.approx(math.sqrt(density * power) * 1e12, rel=0.01)
    four_times = channel.loop_figures(synthetic(4 * density), 13.7)
    assert four_times["rj_ps"] == pytest.approx(2 * figures["rj_ps"], rel=1e-6)


def test_nearest_bench_channel_in_both_orders():
    forward = synthetic(1e-30)
    backward = synthetic(1e-30, ((14.3, 200e-6, 240e6), (13.7, 250e-6, 280e6)))
    for model in (forward, backward):
        assert channel.params_at(model, 14.2).kvco == 240e6
        assert channel.params_at(model, 13.8).icp == 250e-6


def test_loudest_tones_in_both_orders():
    level = np.array([-70.0, -50.0, -60.0, -90.0])
    offset = np.array([1e6, 2e6, 3e6, 4e6])
    expected = [(-50.0, 2e6), (-60.0, 3e6), (-70.0, 1e6)]
    assert channel.loudest(level, offset) == expected
    assert channel.loudest(level[::-1], offset[::-1]) == expected
