# -----------------------------------------------------------------------------
# test_logic_timing.py    Synthesis and timing script of the control logic
# -----------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import logic_timing  # noqa: E402
from logic_timing import TimingError, cell_statistics, flow_settings, parse_timing  # noqa: E402

SCRIPT = ROOT / "scripts" / "logic_timing.py"

# -----------------------------------------------------------------------------
# Report parsing
# -----------------------------------------------------------------------------

HEADER = """registers 5
endpoints begin
max_delay/setup group clk

                                     Required   Actual
Endpoint                                Delay    Delay    Slack
---------------------------------------------------------------
"""


def report(rows, worst, tns=0.0, tail="timing done"):
    lines = [f"{name}/D (sg13g2_dfrbpq_1)    7.800    {7.8 - slack:.3f}    {slack:.3f} "
             f"({'VIOLATED' if slack < 0 else 'MET'})" for name, slack in rows]
    return (HEADER + "\n".join(lines) + "\n\nendpoints end\n"
            f"worst slack max {worst:.3f}\ntns max {tns:.3f}\nStartpoint: x\n{tail}\n")


def test_known_report_gives_worst_slack_and_ranked_registers():
    # word_b is worse than word_a in one bit and better in the other
    rows = [("accumulator.sequence_a[3]_reg", 0.412),
            ("accumulator.sequence_b[0]_reg", -0.250),
            ("accumulator.sequence_a[4]_reg", -1.375),
            ("accumulator.sequence_b[1]_reg", 0.800),
            ("dtc_calibration.phase_reg", 2.000)]
    result = parse_timing(report(rows, -1.375, -1.625))
    assert result["worst"] == -1.375
    assert result["tns"] == -1.625
    assert result["violating"] == 2
    assert result["endpoints"] == 5
    assert result["groups"] == [("accumulator.sequence_a", (-1.375, 2)),
                                ("accumulator.sequence_b", (-0.25, 2)),
                                ("dtc_calibration.phase", (2.0, 1))]


def test_worst_picked_whatever_the_order_of_lines():
    rows = [("a.first[0]_reg", 0.9), ("a.second[0]_reg", 0.3)]
    forward = parse_timing(report(rows, 0.3))
    backward = parse_timing(report(rows[::-1], 0.3))
    assert forward["groups"] == backward["groups"] == [("a.second", (0.3, 1)),
                                                        ("a.first", (0.9, 1))]


def test_positive_slack_keeps_its_sign():
    result = parse_timing(report([("a.b[0]_reg", 1.25)], 1.25))
    assert result["worst"] == 1.25
    assert result["violating"] == 0


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("timing done", ""), "stopped before the end"),
    (lambda text: text.replace("worst slack max", "worst slack"), "lacks"),
    (lambda text: text.replace("tns max", "total"), "lacks"),
    (lambda text: text.replace("registers 5", "registers"), "lacks"),
    (lambda text: text.replace("endpoints end", ""), "lacks"),
    (lambda text: text.replace("worst slack max -1.000", "worst slack max -2.000"), "does not match"),
    (lambda text: text.replace("(VIOLATED)", "(VIOLATED) extra"), "unparsed"),
    (lambda text: "Error: cannot open liberty\n" + text, "sta reported"),
])
def test_garbled_report_fails(damage, message):
    text = report([("a.b[0]_reg", -1.0), ("a.c[0]_reg", 0.5)], -1.0)
    parse_timing(text)
    with pytest.raises(TimingError, match=message):
        parse_timing(damage(text))


def test_report_without_end_points_fails():
    text = report([], 0.0)
    with pytest.raises(TimingError, match="no timed end points"):
        parse_timing(text)


def test_register_names_drop_bit_and_suffix():
    assert logic_timing.register_name("accumulator.code_a[12]_reg") == "accumulator.code_a"
    assert logic_timing.register_name("sequencer.state_reg") == "sequencer.state"
    assert logic_timing.register_name("_20204_") == "_20204_"


# -----------------------------------------------------------------------------
# Cell statistics
# -----------------------------------------------------------------------------


def write_stat(path, kinds, cells=None, area=1234.5):
    module = {"num_cells": sum(kinds.values()) if cells is None else cells, "area": area,
              "num_cells_by_type": kinds}
    path.write_text(json.dumps({"modules": {"\\control": module}}))
    return path


def test_cell_statistics_known_answer(tmp_path):
    stat = write_stat(tmp_path / "stat.json", {"sg13g2_nand2_1": 40, "sg13g2_dfrbpq_1": 2})
    assert cell_statistics(stat) == (42, 1234.5)


@pytest.mark.parametrize("kinds, message", [
    ({"sg13g2_nand2_1": 4, "$_DFF_P_": 1}, "unmapped"),
    ({}, "no cells"),
])
def test_cell_statistics_rejects_bad_netlists(tmp_path, kinds, message):
    stat = write_stat(tmp_path / "stat.json", kinds)
    with pytest.raises(TimingError, match=message):
        cell_statistics(stat)


def test_cell_statistics_rejects_garbled_file(tmp_path):
    stat = tmp_path / "stat.json"
    stat.write_text('{"modules": {"\\\\other": {}}}')
    with pytest.raises(TimingError, match="cannot parse"):
        cell_statistics(stat)
    stat.write_text("not json")
    with pytest.raises(TimingError, match="cannot parse"):
        cell_statistics(stat)


# -----------------------------------------------------------------------------
# Platform settings
# -----------------------------------------------------------------------------

CONFIG = """export SLOW_LIB_FILES ?= $(PLATFORM_DIR)/lib/stdcell_slow.lib \\
                         $(ADDITIONAL_SLOW_LIBS)
export DONT_USE_CELLS += \\
cell_a \\
cell_b
export ABC_DRIVER_CELL = buf_4
export ABC_LOAD_IN_FF = 6.0
export TIEHI_CELL_AND_PORT = tiehi L_HI
export TIELO_CELL_AND_PORT = tielo L_LO
export MIN_BUF_CELL_AND_PORTS = buf_1 A X
"""


def fake_platform(tmp_path, config=CONFIG):
    platform = tmp_path / "platforms" / "ihp-sg13g2"
    (platform.parent / "common").mkdir(parents=True)
    (platform.parent / "common" / "lcu_kogge_stone.v").write_text("")
    (tmp_path / "scripts").mkdir()
    (tmp_path / "scripts" / "abc_speed.script").write_text("")
    platform.mkdir()
    (platform / "config.mk").write_text(config)
    return platform


def test_flow_settings_from_platform_config(tmp_path):
    platform = fake_platform(tmp_path)
    settings = flow_settings(platform)
    assert settings["liberty"] == platform / "lib" / "stdcell_slow.lib"
    assert settings["DONT_USE_CELLS"] == ["cell_a", "cell_b"]
    assert settings["ABC_LOAD_IN_FF"] == ["6.0"]
    assert settings["MIN_BUF_CELL_AND_PORTS"] == ["buf_1", "A", "X"]


@pytest.mark.parametrize("config, message", [
    (CONFIG.replace("SLOW_LIB_FILES", "FAST_LIB_FILES"), "SLOW_LIB_FILES"),
    (CONFIG.replace("stdcell_slow.lib", "stdcell_slow.lib $(PLATFORM_DIR)/lib/stdcell_b.lib"),
     "one stdcell"),
    (CONFIG.replace("ABC_DRIVER_CELL", "ABC_DRIVER"), "ABC_DRIVER_CELL"),
])
def test_flow_settings_reject_incomplete_config(tmp_path, config, message):
    platform = fake_platform(tmp_path, config)
    with pytest.raises(TimingError, match=message):
        flow_settings(platform)


def test_flow_settings_need_the_abc_script(tmp_path):
    platform = fake_platform(tmp_path)
    (tmp_path / "scripts" / "abc_speed.script").unlink()
    with pytest.raises(TimingError, match="abc_speed.script"):
        flow_settings(platform)


def run_script(*arguments, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True,
                          text=True, timeout=900, env=env)


def test_missing_flow_home_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    result = run_script("--out", str(tmp_path), env=env)
    assert result.returncode != 0
    assert "FLOW_HOME is not set" in result.stderr


def test_missing_liberty_fails(tmp_path):
    result = run_script("--liberty", str(tmp_path / "nokit_slow.lib"), "--out", str(tmp_path))
    assert result.returncode != 0
    assert "no Liberty file" in result.stderr


# -----------------------------------------------------------------------------
# The logic at 125 MHz
# -----------------------------------------------------------------------------


def test_logic_closes_at_125_mhz_on_the_slow_library(tmp_path):
    for tool in ("yosys", "sta"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    result = run_script("--out", str(tmp_path))
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(re.findall(r"^(\w+)\s+= (.+)$", result.stdout, re.M))
    assert float(figures["period_ns"]) == 8.0
    assert float(figures["derate_pct"]) == 5.0
    assert int(figures["cells"]) > 1000
    assert float(figures["setup_slack_ns"]) >= 0.0, result.stdout
