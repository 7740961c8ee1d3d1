# -----------------------------------------------------------------------------
# params.py    Loop parameters shared by the phase-domain models
# -----------------------------------------------------------------------------

from dataclasses import dataclass, field, replace

import numpy as np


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
    icp: float = 266e-6                 # pump current, A
    r1: float = 12e3
    c1: float = 13.3e-12
    c2: float = 0.5e-12                 # at the pump node
    r3: float = 2e3
    c3: float = 0.9e-12                 # at the varactor node, varactors included
    pump_offset: float = 0.0            # static pump current offset, A
    vdd: float = 1.2                    # pump output limit, V

    # oscillator
    kvco: float = 240e6                 # fine gain, Hz/V
    band_step: float = 65e6             # oscillator step per bank code, Hz
    bands: int = 16                     # thermometer counts 0 to 15
    f_band0_mid: float = 6.60e9         # band 0 at mid window, Hz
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

    def band_frequency(self, band, vtune):
        """Oscillator frequency for a bank count and vtune."""
        return self.f_band0_mid + band * self.band_step + self.kvco * (vtune - self.vtune_mid)

    def with_values(self, **values):
        return replace(self, **values)
