#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# logic_timing.py    Synthesis and setup timing of the control logic
# -----------------------------------------------------------------------------

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
OUT = ROOT / "build" / "logic_timing"

TOP = "control"
PERIOD_NS = 8.0
DERATE_PCT = 5.0
WORST_GROUPS = 12
TOOL_TIMEOUT = 1200


class TimingError(Exception):
    pass


# -----------------------------------------------------------------------------
# Flow platform
# -----------------------------------------------------------------------------

def platform_dir():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise TimingError("FLOW_HOME is not set")
    platform = Path(flow_home) / "platforms" / "ihp-sg13g2"
    if not (platform / "config.mk").is_file():
        raise TimingError(f"no ihp-sg13g2 platform config under {flow_home}")
    return platform


def make_variable(text, name):
    """Words of a make variable, its continuation lines joined."""
    joined = text.replace("\\\n", " ")
    words = []
    for line in joined.splitlines():
        match = re.match(rf"^\s*export\s+{name}\s*(\?|\+)?=\s*(.*)$", line)
        if match:
            words += match.group(2).split()
    return words


def flow_settings(platform):
    """Slow Liberty and synthesis settings as the flow's platform config names them."""
    text = (platform / "config.mk").read_text()
    slow = [word.replace("$(PLATFORM_DIR)", str(platform))
            for word in make_variable(text, "SLOW_LIB_FILES") if "stdcell" in word]
    if len(slow) != 1:
        raise TimingError(f"expected one stdcell file in SLOW_LIB_FILES, found {slow}")
    settings = {"liberty": Path(slow[0])}
    for name in ("DONT_USE_CELLS", "ABC_DRIVER_CELL", "ABC_LOAD_IN_FF", "TIEHI_CELL_AND_PORT",
                 "TIELO_CELL_AND_PORT", "MIN_BUF_CELL_AND_PORTS"):
        words = make_variable(text, name)
        if not words:
            raise TimingError(f"{name} not found in the platform config")
        settings[name] = words
    scripts = platform.parent.parent / "scripts"
    settings["abc_script"] = scripts / "abc_speed.script"
    settings["adder_map"] = platform.parent / "common" / "lcu_kogge_stone.v"
    for path in (settings["abc_script"], settings["adder_map"]):
        if not path.is_file():
            raise TimingError(f"flow file {path} is missing")
    return settings


# -----------------------------------------------------------------------------
# Tools
# -----------------------------------------------------------------------------

def run_tool(command, log, cwd):
    if shutil.which(command[0]) is None:
        raise TimingError(f"{command[0]} is not installed")
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True,
                                timeout=TOOL_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise TimingError(f"{command[0]} ran past {TOOL_TIMEOUT} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise TimingError(f"{command[0]} failed with code {result.returncode}, see {log}")
    return result.stdout + result.stderr


def synthesis_script(sources, liberty, settings, recipe, period, out):
    """Yosys script of the flow's synthesis steps, or the plain synth and abc
    mapping of the design review."""
    excluded = " ".join(f"-dont_use {cell}" for cell in settings["DONT_USE_CELLS"])
    tiehi = " ".join(settings["TIEHI_CELL_AND_PORT"])
    tielo = " ".join(settings["TIELO_CELL_AND_PORT"])
    lines = [
        f"read_liberty -lib {liberty}",
        f"read_slang {' '.join(str(path) for path in sources)} --top {TOP}",
        f"hierarchy -check -top {TOP}",
    ]
    if recipe == "flow":
        constraints = out / "abc.constr"
        constraints.write_text(f"set_driving_cell {settings['ABC_DRIVER_CELL'][0]}\n"
                               f"set_load {settings['ABC_LOAD_IN_FF'][0]}\n")
        extra = f"-extra-map {settings['adder_map']}"
        lines += [
            f"synth -flatten -top {TOP} -run :fine {extra}",
            f"synth -top {TOP} -run fine: {extra}",
            "rename -wire -suffix _reg t:$_*DFF*",
            "opt -purge",
            f"dfflibmap -liberty {liberty} {excluded}",
            "opt",
            "setundef -zero",
            f"abc -script {settings['abc_script']} -liberty {liberty} {excluded}"
            f" -constr {constraints} -D {period * 1000:.0f}",
            "splitnets",
            "opt_clean -purge",
            f"hilomap -singleton -hicell {tiehi} -locell {tielo}",
            f"insbuf -buf {' '.join(settings['MIN_BUF_CELL_AND_PORTS'])}",
        ]
    else:
        lines += [
            f"synth -flatten -top {TOP}",
            "rename -wire -suffix _reg t:$_*DFF*",
            f"dfflibmap -liberty {liberty} {excluded}",
            f"abc -liberty {liberty} {excluded}",
            "opt_clean -purge",
            f"hilomap -singleton -hicell {tiehi} -locell {tielo}",
        ]
    return lines


def synthesise(sources, liberty, settings, recipe, period, out):
    netlist = out / "netlist.v"
    stat = out / "stat.json"
    for stale in (netlist, stat):
        stale.unlink(missing_ok=True)
    script = synthesis_script(sources, liberty, settings, recipe, period, out) + [
        "check -assert",
        f"tee -q -o {stat} stat -json -liberty {liberty}",
        f"write_verilog -noattr {netlist}",
        "",
    ]
    (out / "synth.ys").write_text("\n".join(script))
    run_tool(["yosys", "-q", "-l", str(out / "synth.log"), "-s", str(out / "synth.ys")],
             out / "yosys.out", ROOT)
    if not netlist.is_file() or not stat.is_file():
        raise TimingError("yosys wrote no netlist or statistics")
    return netlist, stat


def cell_statistics(stat):
    try:
        data = json.loads(stat.read_text())
        module = data["modules"][f"\\{TOP}"]
        cells = int(module["num_cells"])
        area = float(module["area"])
        kinds = module["num_cells_by_type"]
    except (ValueError, KeyError, TypeError) as error:
        raise TimingError(f"cannot parse {stat}: {error}") from None
    generic = [kind for kind in kinds if not kind.startswith("sg13g2_")]
    if generic:
        raise TimingError(f"cells left unmapped: {', '.join(sorted(generic))}")
    if cells <= 0:
        raise TimingError("the netlist holds no cells")
    return cells, area


def time_netlist(netlist, liberty, period, derate, out):
    script = "\n".join([
        f"read_liberty {liberty}",
        f"read_verilog {netlist}",
        f"link_design {TOP}",
        f"create_clock -name clk -period {period} [get_ports clk]",
        f"set_timing_derate -late {1 + derate / 100:.4f}",
        f"set_timing_derate -early {1 - derate / 100:.4f}",
        "puts \"registers [llength [all_registers]]\"",
        "puts \"endpoints begin\"",
        "report_checks -path_delay max -group_path_count 100000 -endpoint_path_count 1"
        " -unique_paths_to_endpoint -format end -digits 3",
        "puts \"endpoints end\"",
        "report_worst_slack -max -digits 3",
        "report_tns -digits 3",
        "report_checks -path_delay max -digits 3 -fields {fanout}",
        "puts \"timing done\"",
        "",
    ])
    (out / "sta.tcl").write_text(script)
    return run_tool(["sta", "-no_init", "-no_splash", "-exit", str(out / "sta.tcl")],
                    out / "sta.log", out)


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

ENDPOINT = re.compile(r"^(\S+)/(\S+) \((\S+)\)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)"
                      r"( \(VIOLATED\)| \(MET\))?$")


def register_name(instance):
    """Register of a flip-flop named after its output, the bit and suffix removed."""
    return re.sub(r"(\[\d+\])?_reg$", "", instance)


def parse_timing(text):
    errors = [line for line in text.splitlines() if line.startswith("Error")]
    if errors:
        raise TimingError(f"sta reported: {errors[0]}")
    if "timing done" not in text:
        raise TimingError("sta stopped before the end of its script")
    worst = re.search(r"^worst slack max (-?\d+\.\d+)$", text, re.M)
    tns = re.search(r"^tns max (-?\d+\.\d+)$", text, re.M)
    registers = re.search(r"^registers (\d+)$", text, re.M)
    block = re.search(r"^endpoints begin$(.*)^endpoints end$", text, re.M | re.S)
    if not (worst and tns and registers and block):
        raise TimingError("sta report lacks the worst slack, tns, register count or end points")

    endpoints = []
    for line in block.group(1).splitlines():
        match = ENDPOINT.match(line.strip())
        if match:
            instance, pin, _, _, _, slack, _ = match.groups()
            endpoints.append((register_name(instance), pin, float(slack)))
        elif line.strip() and not re.match(r"^(max_delay/setup group|Endpoint|Required|-+$)",
                                            line.strip()):
            raise TimingError(f"unparsed end point line: {line.strip()!r}")
    if not endpoints:
        raise TimingError("sta listed no timed end points")
    if int(registers.group(1)) == 0:
        raise TimingError("sta found no registers")

    worst_slack = float(worst.group(1))
    if abs(min(slack for _, _, slack in endpoints) - worst_slack) > 0.0015:
        raise TimingError("the worst end point does not match the worst slack")

    groups = {}
    for name, _, slack in endpoints:
        low, count = groups.get(name, (slack, 0))
        groups[name] = (min(low, slack), count + 1)
    ranked = sorted(groups.items(), key=lambda item: item[1][0])
    return {
        "worst": worst_slack,
        "tns": float(tns.group(1)),
        "violating": sum(1 for _, _, slack in endpoints if slack < 0),
        "endpoints": len(endpoints),
        "registers": int(registers.group(1)),
        "groups": ranked,
    }


def main():
    parser = argparse.ArgumentParser(description="Synthesis and setup timing of the control logic")
    parser.add_argument("--liberty", type=Path, help="slow Liberty in place of the flow's")
    parser.add_argument("--period", type=float, default=PERIOD_NS, help="clock period, ns")
    parser.add_argument("--derate", type=float, default=DERATE_PCT, help="late derate, percent")
    parser.add_argument("--recipe", choices=("flow", "plain"), default="flow",
                        help="the flow's synthesis steps, or plain synth and abc")
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args()

    try:
        settings = flow_settings(platform_dir())
        liberty = args.liberty or settings["liberty"]
        if not liberty.is_file():
            raise TimingError(f"no Liberty file {liberty}")
        sources = sorted(RTL.glob("*.sv"))
        if not sources:
            raise TimingError(f"no SystemVerilog under {RTL}")
        args.out = args.out.resolve()
        args.out.mkdir(parents=True, exist_ok=True)

        netlist, stat = synthesise(sources, liberty, settings, args.recipe, args.period, args.out)
        cells, area = cell_statistics(stat)
        report = parse_timing(time_netlist(netlist, liberty, args.period, args.derate, args.out))
    except (TimingError, OSError) as error:
        print(f"logic_timing error: {error}", file=sys.stderr)
        return 1

    print(f"liberty             = {liberty}")
    print(f"recipe              = {args.recipe}")
    print(f"period_ns           = {args.period:g}")
    print(f"derate_pct          = {args.derate:g}")
    print(f"cells               = {cells}")
    print(f"area_um2            = {area:.0f}")
    print(f"registers           = {report['registers']}")
    print(f"setup_slack_ns      = {report['worst']:.3f}")
    print(f"tns_ns              = {report['tns']:.3f}")
    print(f"violating_endpoints = {report['violating']} of {report['endpoints']}")
    print()
    print("worst registers         slack_ns  bits")
    for name, (slack, count) in report["groups"][:WORST_GROUPS]:
        print(f"  {name:<36} {slack:8.3f}  {count:4d}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
