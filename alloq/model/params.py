# -----------------------------------------------------------------------------
# params.py    Loop parameters shared by the phase-domain models
# -----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

BANK_CODES = 16

# Plan bank: code 0 highest, 65 MHz a code, 240 MHz/V
PLAN_TOP_MID = 7.575e9
PLAN_STEP = 65e6
PLAN_KVCO = 240e6
PLAN_VTUNES = (0.30, 0.84)


def plan_table():
    """Frequency of the plan's bank at PLAN_VTUNES, a row per bank code."""
    codes = np.arange(BANK_CODES)[:, None]
    vtunes = np.array(PLAN_VTUNES)[None, :]
    return PLAN_TOP_MID - codes * PLAN_STEP + PLAN_KVCO * (vtunes - 0.57)


@dataclass
class LoopParams:
    """Loop parameters in SI units. The default values are the design
    values of the plan; the model bench replaces them with the figures of
    block benches run at its corner."""

    # frequency plan
    f_ref: float = 250e6                # reference, Hz
    ref_jitter: float = 0.2e-12         # reference edge jitter, s rms
    modulus_min: int = 13
    modulus_max: int = 15

    # pump and filter
    icp: float = 266e-6                 # pump current at trim icp_code, A
    icp_code: int = 4                   # pump trim of icp, 4 nominal
    r1: float = 12e3
    c1: float = 13.3e-12
    c2: float = 0.5e-12                 # at the pump node
    r3: float = 2e3
    c3: float = 0.9e-12                 # at the varactor node, varactors included
    pump_offset: float = 0.0            # static pump current offset, A
    vdd: float = 1.2                    # pump output limit, V

    # oscillator, frequency per bank code (count of bits at 1) and vtune
    kvco: float = 240e6                 # fine gain of the linear models, Hz/V
    vco_vtunes: tuple = PLAN_VTUNES     # V, rising
    vco_table: np.ndarray = field(default_factory=plan_table)   # Hz, a row per code
    vtune_low: float = 0.30             # window, V
    vtune_high: float = 0.84
    vtune_mid: float = 0.57

    # DTC
    dtc_lsb: float = 0.300e-12          # delay per code, s
    dtc_codes: int = 1024
    dtc_inl: np.ndarray = field(default_factory=lambda: np.zeros(1024))   # s per code
    dtc_gain_error: float = 5e-4        # gain left by the LMS, its finest gear step

    # sign sampler
    sampler_offset: float = 0.0         # s, positive when fb must lead to balance
    sampler_trim_step: float = 20e-12 / 32   # s per trim count

    @property
    def t_ref(self):
        return 1 / self.f_ref

    def bank_frequency(self, code, vtune):
        """Oscillator frequency at a bank code and vtune, linear in vtune
        between the table's points and beyond its ends."""
        vtunes = self.vco_vtunes
        row = self.vco_table[code]
        last = len(vtunes) - 2
        segment = 0
        while segment < last and vtune > vtunes[segment + 1]:
            segment += 1
        slope = (row[segment + 1] - row[segment]) / (vtunes[segment + 1] - vtunes[segment])
        return float(row[segment] + slope * (vtune - vtunes[segment]))

    def pump_current(self, trim):
        """Pump current at a trim code. The pump mirrors 16 + code units of
        its master, so 5 % of the code 4 current a step."""
        return self.icp * (16 + trim) / (16 + self.icp_code)

    def with_values(self, **values):
        return replace(self, **values)


# -----------------------------------------------------------------------------
# Oscillator table of the vco bench
# -----------------------------------------------------------------------------

def read_vco_table(path):
    """vtune points and the frequency table of a vco bench's vco_tuning.txt
    (code, vtune in V, frequency in Hz a line, # for comments). Every code
    from 0 to 15 must hold the same vtune points."""
    points = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        try:
            code, vtune, frequency = int(fields[0]), float(fields[1]), float(fields[2])
        except (ValueError, IndexError):
            raise ValueError(f"{path}:{number}: expected 'code vtune frequency', found {line!r}")
        if len(fields) != 3 or not 0 <= code < BANK_CODES:
            raise ValueError(f"{path}:{number}: expected 'code vtune frequency', found {line!r}")
        if not (math.isfinite(vtune) and math.isfinite(frequency) and frequency > 0):
            raise ValueError(f"{path}:{number}: a value is not a finite frequency or vtune")
        if (code, vtune) in points:
            raise ValueError(f"{path}:{number}: code {code} at {vtune} V appears twice")
        points[code, vtune] = frequency
    vtunes = sorted({vtune for _, vtune in points})
    if len(vtunes) < 2:
        raise ValueError(f"{path}: the table needs two or more vtune points")
    missing = [(code, vtune) for code in range(BANK_CODES) for vtune in vtunes
               if (code, vtune) not in points]
    if missing:
        raise ValueError(f"{path}: no frequency for code {missing[0][0]} at {missing[0][1]} V")
    table = np.array([[points[code, vtune] for vtune in vtunes] for code in range(BANK_CODES)])
    return tuple(vtunes), table
