# -----------------------------------------------------------------------------
# test_pump_trim.py    Bank bits and pump trim of the logic against the model
# -----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from alloq.measure import tuning_gain
from alloq.model.params import read_vco_table
from alloq.model.timeloop import PUMP_TRIM, bank_code, pump_trim, thermometer

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "tests" / "cases" / "vco_tuning_tt.txt"
LINE = re.compile(r"code (\d+) band_code (\d+) icp_trim (\d+) status_band (\d+) state (\d+)$")

# design loop gain: 260 uA at trim 4 times 240 MHz/V
ICP_KVCO = 260e-6 * 240e6


def rtl_codes(tmp_path):
    """What control drives at each bank code forced through the BAND register."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "tests" / "cases" / "pump_trim_tb.sv"]
    image = tmp_path / "pump_trim.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "pump_trim_tb", "-o", str(image)]
                           + [str(path) for path in sources], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return parse(run.stdout)


def parse(text):
    rows = {}
    for line in text.splitlines():
        if line.startswith("code "):
            match = LINE.match(line.strip())
            if match is None:
                raise ValueError(f"unparsed testbench line {line!r}")
            code, bits, trim, status, state = (int(value) for value in match.groups())
            rows[code] = {"bits": bits, "trim": trim, "status": status, "state": state}
    if sorted(rows) != list(range(16)):
        raise ValueError(f"testbench gave codes {sorted(rows)}, expected 0 to 15")
    return rows


def trim_from_table(path):
    """The rule's derivation: Kvco of each code as the vco bench takes it
    (least-squares slope over its vtune points), a least-squares line of
    that over the codes, and the trim whose 16 + code units of the pump
    mirror bring Icp Kvco nearest the design value."""
    vtunes, table = read_vco_table(path)
    kvco = np.array([tuning_gain(vtunes, row) for row in table])
    codes = np.arange(16)
    line = np.polyval(np.polyfit(codes, kvco, 1), codes)
    return tuple(int(min(7, max(0, round(20 * 240e6 / value - 16)))) for value in line), kvco


# -----------------------------------------------------------------------------
# RTL against the mirror
# -----------------------------------------------------------------------------


def test_rtl_drives_the_bank_code_and_the_trim_of_the_mirror(tmp_path):
    rows = rtl_codes(tmp_path)
    for code, row in rows.items():
        assert row["state"] == 3, code                  # acquisition on the forced code
        assert row["bits"] == thermometer(code), code
        assert bank_code(row["bits"]) == code
        assert row["status"] == code
        assert row["trim"] == pump_trim(code), code


def test_parse_fails_on_a_missing_or_garbled_line():
    good = "\n".join(f"code {code} band_code {thermometer(code)} icp_trim 1 status_band {code} state 3"
                     for code in range(16))
    assert len(parse(good)) == 16
    with pytest.raises(ValueError, match="expected 0 to 15"):
        parse("\n".join(good.splitlines()[:-1]))
    with pytest.raises(ValueError, match="unparsed"):
        parse(good.replace("icp_trim 1 status_band 5", "icp_trim x status_band 5"))


# -----------------------------------------------------------------------------
# The rule and its source
# -----------------------------------------------------------------------------


def test_mirror_is_the_rule_derived_from_the_vco_bench_at_tt():
    derived, kvco = trim_from_table(TABLE)
    assert derived == PUMP_TRIM

    # Icp Kvco within 5 % of the design value at every code
    icp = 260e-6 * (16 + np.array(PUMP_TRIM)) / 20
    assert np.max(np.abs(icp * kvco / ICP_KVCO - 1)) < 0.05


def test_trim_rises_as_bits_lower_the_frequency():
    assert pump_trim(0) == 0 and pump_trim(15) == 2
    assert all(b >= a for a, b in zip(PUMP_TRIM, PUMP_TRIM[1:]))


@pytest.mark.parametrize("code", [-1, 16, 3.0, None, "4"])
def test_trim_of_a_bad_code_fails(code):
    with pytest.raises(ValueError):
        pump_trim(code)


@pytest.mark.parametrize("bits", [0b10, 0b101, 1 << 15, -1, 7.0])
def test_bank_bits_that_are_no_thermometer_fail(bits):
    with pytest.raises(ValueError):
        bank_code(bits)
