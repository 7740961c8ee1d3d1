# -----------------------------------------------------------------------------
# timeloop.py    Cycle-by-cycle loop and reference controller
# -----------------------------------------------------------------------------

import math
from dataclasses import dataclass, fields

import numpy as np
from scipy.linalg import expm

from alloq.model.params import BANK_CODES, LoopParams

# -----------------------------------------------------------------------------
# Parameter checks
# -----------------------------------------------------------------------------

POSITIVE = ("f_ref", "icp", "r1", "c1", "c2", "r3", "c3", "kvco", "dtc_lsb",
            "sampler_trim_step", "vdd")
FINITE = ("ref_jitter", "pump_offset", "vtune_low", "vtune_high", "vtune_mid",
          "sampler_offset")


def check_params(params):
    """Raise ValueError for a missing, garbled or inconsistent parameter."""
    if not isinstance(params, LoopParams):
        raise ValueError(f"expected LoopParams, got {type(params).__name__}")
    for item in fields(LoopParams):
        if not hasattr(params, item.name) or getattr(params, item.name) is None:
            raise ValueError(f"parameter {item.name} is missing")
    for name in POSITIVE + FINITE:
        value = getattr(params, name)
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)):
            raise ValueError(f"parameter {name} is not a number: {value!r}")
        if not math.isfinite(value):
            raise ValueError(f"parameter {name} is not finite: {value!r}")
        if name in POSITIVE and value <= 0:
            raise ValueError(f"parameter {name} must be positive: {value!r}")
    if params.ref_jitter < 0:
        raise ValueError("parameter ref_jitter must not be negative")
    if not params.vtune_low < params.vtune_mid < params.vtune_high < params.vdd:
        raise ValueError("vtune window must run low < mid < high < vdd")
    check_vco_table(params.vco_vtunes, params.vco_table)
    if not (isinstance(params.icp_code, int) and 0 <= params.icp_code <= 7):
        raise ValueError(f"parameter icp_code must be a pump trim from 0 to 7: {params.icp_code!r}")
    if not (isinstance(params.dtc_codes, int) and params.dtc_codes >= 2):
        raise ValueError(f"parameter dtc_codes must be an integer: {params.dtc_codes!r}")
    inl = np.asarray(params.dtc_inl, dtype=float)
    if inl.shape != (params.dtc_codes,) or not np.all(np.isfinite(inl)):
        raise ValueError(f"dtc_inl must hold {params.dtc_codes} finite values")
    if params.modulus_min != 13 or params.modulus_max != 15:
        raise ValueError("the divider moduli must run from 13 to 15")
    return params


def check_vco_table(vtunes, table):
    """Raise ValueError unless the table holds a finite frequency for every
    bank code at every vtune point, rising with vtune and falling as bits
    are added."""
    try:
        vtunes = np.asarray(vtunes, dtype=float)
        table = np.asarray(table, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"oscillator table is not numeric: {error}") from error
    if vtunes.ndim != 1 or vtunes.size < 2 or not np.all(np.diff(vtunes) > 0):
        raise ValueError("vco_vtunes must hold two or more rising vtune points")
    if table.shape != (BANK_CODES, vtunes.size):
        raise ValueError(f"vco_table must hold {BANK_CODES} codes at {vtunes.size} vtune points, "
                         f"found shape {table.shape}")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise ValueError("vco_table holds a frequency that is not finite and positive")
    if not np.all(np.diff(table, axis=1) > 0):
        raise ValueError("vco_table must rise with vtune at every code")
    if not np.all(np.diff(table, axis=0) < 0):
        raise ValueError("vco_table must fall as bank bits are added")


def thermometer(code):
    """Bank bits of a bank code, thermometer from bit 0."""
    return (1 << code) - 1


def bank_code(bits):
    """Bank code of the 15 bank bits, which must be a thermometer from bit 0."""
    code = bin(bits).count("1") if isinstance(bits, int) and bits >= 0 else -1
    if not 0 <= code < BANK_CODES or bits != thermometer(code):
        raise ValueError(f"bank bits {bits!r} are not a thermometer from bit 0")
    return code


# -----------------------------------------------------------------------------
# Pump trim of the logic
# -----------------------------------------------------------------------------

# The trim that control drives for each bank code (rtl/control.sv, pump_trim)
PUMP_TRIM = (0, 0, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 2, 2, 2)


def pump_trim(code):
    """Pump trim that the logic sets for a bank code."""
    if not (isinstance(code, (int, np.integer)) and 0 <= code < BANK_CODES):
        raise ValueError(f"bank code must be an integer from 0 to 15: {code!r}")
    return PUMP_TRIM[code]


# -----------------------------------------------------------------------------
# Pump filter, exactly discretised
# -----------------------------------------------------------------------------

def filter_state_matrix(params):
    """Continuous state matrix of (pump node, C1, vtune) and the input vector
    of a current into the pump node."""
    r1, c1, c2, r3, c3 = params.r1, params.c1, params.c2, params.r3, params.c3
    a = np.array([
        [-(1 / r1 + 1 / r3) / c2, 1 / (r1 * c2), 1 / (r3 * c2)],
        [1 / (r1 * c1), -1 / (r1 * c1), 0.0],
        [1 / (r3 * c3), 0.0, -1 / (r3 * c3)],
    ])
    b = np.array([1 / c2, 0.0, 0.0])
    return a, b


def frame_matrix(params):
    """One reference period of the filter with a constant pump current. The
    augmented state is (pump node, C1, vtune, integral of vtune, current)."""
    a, b = filter_state_matrix(params)
    m = np.zeros((5, 5))
    m[:3, :3] = a
    m[:3, 4] = b
    m[3, 2] = 1.0
    return expm(m * params.t_ref)


# -----------------------------------------------------------------------------
# Loop plant with the code retimer
# -----------------------------------------------------------------------------

GRAY = (0b000, 0b001, 0b011, 0b010, 0b110, 0b111, 0b101, 0b100)


@dataclass
class Drive:
    """What the logic launches at one logic clock edge."""
    word_a: tuple = (1, 0)          # (modulus - 13, code)
    word_b: tuple = (1, 0)
    band_code: int = 0              # bank bits, thermometer from bit 0
    icp_trim: int = 4
    preset: bool = True
    bias: bool = False
    bypass: bool = False
    trim: int = 0                   # signed sampler trim


@dataclass
class Sense:
    """What the logic samples at the next logic clock edge."""
    gray: int
    signs: tuple                    # (signs1, signs0)
    ref_lost: bool
    vtune_low: bool
    vtune_high: bool
    vtune_above_mid: bool


class Plant:
    """Reference, pump and filter, oscillator, divider, DTC, sampler and code
    retimer, one reference cycle a frame. Frame n runs from the reference
    falling edge before reference rising edge n to the one after it, so a
    logic clock holds frames 2k+1 (clk_logic high, word A) and 2k+2 (word B).

    The pump charge of a frame is applied at its end, half a reference
    period after the comparison, which costs about 3 degrees of phase
    margin at 4 MHz."""

    def __init__(self, params, seed=1, word_latency=1):
        self.params = check_params(params)
        self.rng = np.random.default_rng(seed)
        self.phi = frame_matrix(params)
        self.word_latency = word_latency
        self.t_ref = params.t_ref

        self.x = np.full(3, params.vtune_mid)
        self.icp = params.icp
        # Frame 1 starts half a period before reference edge 1, so the first
        # divider edge meets it at 7 GHz.
        self.theta = 0.0                        # oscillator cycles
        self.theta_div = 14.0                   # next divider edge
        self.code_register = 0
        self.div_count = 0
        self.edges_since_ref = 0
        self.ref_present = True
        self.f_offset = 0.0                     # disturbance, Hz
        self.dtc_scale = 1.0                    # gain drift of the DTC

        self.frame = 0                          # next frame index
        self.words = [((1, 0), (1, 0))] * word_latency
        self.up_since = None
        self.dn_since = None
        self.fb_pending = []
        self.signs = {}
        self.errors = []
        self.vtunes = []

    # -------------------------------------------------------------------------
    # Oscillator and DTC
    # -------------------------------------------------------------------------

    def frequency(self, bits, vtune):
        return self.params.bank_frequency(bank_code(bits), vtune) + self.f_offset

    def dtc_delay(self, code, bypass):
        if bypass:
            return 0.0
        code = min(max(int(code), 0), self.params.dtc_codes - 1)
        return (code * self.params.dtc_lsb + self.params.dtc_inl[code]) * self.dtc_scale

    @property
    def k_bench(self):
        """DTC gain of the bench fit in codes per reference period."""
        return self.t_ref / (self.params.dtc_lsb * self.dtc_scale)

    # -------------------------------------------------------------------------
    # One frame
    # -------------------------------------------------------------------------

    def _pump(self, time, last, charge):
        state = (self.up_since is not None) - (self.dn_since is not None)
        return charge + self.icp * state * (time - last)

    def _frame(self, drive, word):
        p = self.params
        n = self.frame
        start = (n - 0.5) * self.t_ref
        end = start + self.t_ref

        if drive.icp_trim not in range(8):
            raise ValueError(f"pump trim {drive.icp_trim!r} is not a code from 0 to 7")
        self.icp = p.pump_current(drive.icp_trim)

        # filter and oscillator phase over the frame, the phase from the
        # mean vtune, exact where the table is linear
        x0 = self.x
        y = self.phi @ np.array([x0[0], x0[1], x0[2], 0.0, p.pump_offset])
        x1 = np.clip(y[:3], 0.0, p.vdd)
        f0 = self.frequency(drive.band_code, x0[2])
        f1 = self.frequency(drive.band_code, x1[2])
        if drive.bias:
            advance = self.frequency(drive.band_code, y[3] / self.t_ref) * self.t_ref
        else:
            advance, f0, f1 = 0.0, 0.0, 0.0
        theta0 = self.theta
        theta1 = theta0 + advance

        # divider edges, each loading the word that clk_logic selects
        while drive.bias and self.theta_div <= theta1:
            tau = self._edge_time(theta0, f0, theta1, f1, self.theta_div)
            t_div = start + tau
            modulus, code = word
            fb = t_div + self.dtc_delay(self.code_register, drive.bypass)
            self.fb_pending.append(fb)
            self.code_register = code
            self.theta_div += 2.0 * (p.modulus_min + modulus)
            self.div_count += 1
            self.edges_since_ref += 1
        self.theta = theta1

        # detector events of this frame in time order
        events = [(t, "fb") for t in self.fb_pending if t < end]
        self.fb_pending = [t for t in self.fb_pending if t >= end]
        t_ref = None
        if self.ref_present:
            t_ref = n * self.t_ref + p.ref_jitter * self.rng.standard_normal()
            events.append((t_ref, "ref"))
        events.sort()

        charge, last = 0.0, start
        error = None
        for time, kind in events:
            charge = self._pump(time, last, charge)
            last = time
            if kind == "ref":
                self.edges_since_ref = 0
                if self.dn_since is not None:
                    error = self.dn_since - time
                    self.dn_since = None
                elif self.up_since is None:
                    self.up_since = time
                else:
                    error = time - self.up_since
            else:
                if self.up_since is not None:
                    if error is None and t_ref is not None and self.up_since == t_ref:
                        error = time - t_ref
                    self.up_since = None
                elif self.dn_since is None:
                    self.dn_since = time
        charge = self._pump(end, last, charge)

        # a reference edge still waiting for its fb edge at the frame end
        if t_ref is not None and error is None:
            error = end - t_ref if self.up_since is not None else 0.0

        if drive.preset:
            x1 = np.full(3, p.vtune_mid)
            self.up_since = None
            self.dn_since = None
        else:
            x1 = x1.copy()
            x1[0] = min(max(x1[0] + charge / p.c2, 0.0), p.vdd)
        self.x = x1

        if t_ref is not None:
            decision = error + p.sampler_offset - drive.trim * p.sampler_trim_step
            self.signs[n] = 1 if decision > 0 else 0
            self.errors.append((n, error))
        else:
            self.signs[n] = self.signs.get(n - 1, 0)
        self.vtunes.append(x1[2])
        self.frame += 1

    @staticmethod
    def _edge_time(theta0, f0, theta1, f1, target):
        """Time in the frame at which the oscillator phase reaches target,
        from a cubic through both ends of the frame."""
        h = 1.0
        span = theta1 - theta0
        duration = span / (0.5 * (f0 + f1)) if f0 + f1 > 0 else 0.0
        if duration <= 0:
            return 0.0
        # normalised cubic Hermite in s = tau / duration
        m0, m1 = f0 * duration, f1 * duration
        s = (target - theta0) / span
        for _ in range(8):
            s2, s3 = s * s, s * s * s
            value = (theta0 * (2 * s3 - 3 * s2 + 1) + m0 * (s3 - 2 * s2 + s)
                     + theta1 * (-2 * s3 + 3 * s2) + m1 * (s3 - s2)) - target
            slope = (theta0 * (6 * s2 - 6 * s) + m0 * (3 * s2 - 4 * s + 1)
                     + theta1 * (-6 * s2 + 6 * s) + m1 * (3 * s2 - 2 * s))
            if slope <= 0:
                break
            s = min(max(s - value / slope, 0.0), h)
        return s * duration

    # -------------------------------------------------------------------------
    # One logic clock
    # -------------------------------------------------------------------------

    def clock(self, drive):
        """Advance from logic clock edge k to k + 1. drive holds what the
        logic launched at edge k; the words reach the divider after the
        retimer's word register."""
        self.words.append((tuple(drive.word_a), tuple(drive.word_b)))
        word_a, word_b = self.words.pop(0)
        if self.frame % 2 == 0:
            self.frame += 1                 # frames 2k+1 and 2k+2
        self._frame(drive, word_a)
        self._frame(drive, word_b)

        # the pair loaded for the next edge, signs1 the later comparison
        later = self.frame - 3
        signs = (self.signs.get(later, 0), self.signs.get(later - 1, 0))
        for old in [key for key in self.signs if key < later - 4]:
            del self.signs[old]

        p = self.params
        vtune = self.x[2]
        return Sense(gray=GRAY[self.div_count % 8], signs=signs,
                     ref_lost=self.edges_since_ref >= 4,
                     vtune_low=vtune < p.vtune_low, vtune_high=vtune > p.vtune_high,
                     vtune_above_mid=vtune > p.vtune_mid)


# -----------------------------------------------------------------------------
# Reference controller
# -----------------------------------------------------------------------------

FREQ_14 = 14 << 16
GAIN_RESET = 213333
GAIN_MIN = 65536                # K 4096, below the slow corner's 5080
GAIN_MAX = 262143
BOW_LIMIT = 4095                # B in 1/32 code
GEAR_FIRST = 6                  # K / 64
GEAR_LAST = 12                  # K / 4096, its words averaged
GEAR_TRACK = 16                 # K / 65536 while locked
GEAR_WRAP = 11                  # while locked, in a near-integer channel
GEAR_CLOCKS = 128
LAST_GEAR_CLOCKS = 256
MIDDLE = 10923                  # 4 r (1 - r) >= 2/3 in units of 2^-14
QUALIFY_CLOCKS = 128            # 256 reference cycles with two edges a clock
BALANCE_LOW = 32                # ones among the window's 256 signs
BALANCE_HIGH = 224
WORD_LATENCY = 4                # clocks from a gain or bow update to the words


def gray_to_binary(gray):
    value = gray
    shift = gray >> 1
    while shift:
        value ^= shift
        shift >>= 1
    return value


def bow_shape(residue):
    """4 r (1 - r) in units of 2^-14 from the upper 8 bits of the residue,
    as the logic forms it."""
    upper = residue >> 8
    return upper * (255 - upper)


class Accumulator:
    """First-order accumulator with codes r K / P + B q(r), two steps a
    clock."""

    def __init__(self):
        self.freq_word = FREQ_14
        self.residue = 0
        self.error = 0.0
        self.busy = 0

    def write(self, freq_word):
        self.freq_word = min(max(int(freq_word), 897843), 937165)
        self.busy = 18

    def pair(self, gain_word, run, integer_mode, bow_word=0):
        if integer_mode:
            return [(1, 0, 0), (1, 0, 0)]
        base = 14 if self.freq_word >= FREQ_14 else 13
        fraction = self.freq_word - (base << 16)
        if not run:
            self.residue = 0
            self.error = 0.0

        # each code carries the rounding error of the one before
        words = []
        for _ in range(2):
            total = self.residue + fraction
            carry = total >> 16
            self.residue = total & 0xFFFF
            value = (self.residue / 65536 * gain_word / 16 / (self.freq_word / 65536)
                     + bow_shape(self.residue) / 16384 * bow_word / 32 + self.error)
            code = math.floor(value + 0.5)
            if code > 1023:
                code, self.error = 1023, 0.0
            elif code < 0:
                code, self.error = 0, 0.0
            else:
                self.error = value - code
            words.append((base - 13 + carry, code, self.residue))
        return words


class Controller:
    """The sequencer, band search, calibration and lock detection of the
    logic, one logic clock a step, on the same rules and counts.

    bank_order "reversed" takes the first release's rule, in which more
    bits were taken to raise the frequency, for the cases that must fail."""

    S_RESET, S_BIAS, S_BAND, S_ACQUIRE, S_CALIBRATE, S_LOCKED = range(6)

    def __init__(self, freq_word, mode="fractional", gain_word=GAIN_RESET, word_latency=1,
                 bank_order="cell"):
        if mode not in ("integer", "fractional", "hold"):
            raise ValueError(f"unknown mode {mode!r}")
        if bank_order not in ("cell", "reversed"):
            raise ValueError(f"unknown bank order {bank_order!r}")
        self.bank_sense = 1 if bank_order == "cell" else -1
        self.mode = mode
        self.freq_word = int(freq_word)
        self.accumulator = Accumulator()
        self.gain = gain_word
        self.gain_good = gain_word
        self.bow = 0
        self.bow_good = 0
        self.track_bound = 0
        self.track_held = False
        self.applied = [(gain_word, 0)] * WORD_LATENCY
        self.trim = 0
        self.state = self.S_RESET
        self.clocks = 0
        self.band = 0
        self.lock = False
        self.fault = False
        self.word_latency = word_latency

        self.gray_sync = [0, 0]
        self.count_last = 0
        self.history = []                       # (class_a, class_b, wrap_a, wrap_b)
        self.sign_last = 0
        self.gap = 0
        self.search = None
        self.settled = 0
        self.window = 0
        self.training = False
        self.moving = False
        self.cal = None
        self.offset = {"clocks": 0, "ones": 0, "last": 0, "balanced": False}
        self.detector = {"qualify": 0, "ones": 0, "window": 0, "edges": 0}
        self.words = [(1, 0, 0), (1, 0, 0)]
        self.sign_q = (0, 0)
        self.window_meta = (False, False, False)
        self.window_sync = (False, False, False)

    @property
    def fractional(self):
        return self.mode == "fractional"

    @property
    def near_integer(self):
        return self.fractional and abs(self.freq_word - FREQ_14) <= 1024

    # -------------------------------------------------------------------------
    # Sub-blocks
    # -------------------------------------------------------------------------

    def _edges(self, gray):
        count_now = gray_to_binary(self.gray_sync[1])
        self.gray_sync = [gray, self.gray_sync[0]]
        edges = (count_now - self.count_last) % 8
        self.count_last = count_now
        return edges

    def _band_step(self, edges):
        search = self.search
        search["clocks"] += 1
        if search["phase"] == "settle":
            if search["clocks"] == 8:
                search.update(phase="count", clocks=0, count=0)
            return
        search["count"] += edges
        if search["clocks"] < 128:
            return
        count, bit = search["count"], search["bit"]
        # a bit at 1 lowers the frequency, so a trial stays while the count reaches 256
        keep = count >= 256 if self.bank_sense > 0 else count < 256
        search.update(phase="settle", clocks=0)
        if bit:
            if keep:
                search["code"] = search["band"]
                search["at_code"] = count
            else:
                search["at_next"] = count
            search["bit"] = bit >> 1
            if bit != 1:
                search["band"] = (search["band"] if keep else search["code"]) | (bit >> 1)
            elif keep and search["band"] != 15:
                search["band"] += 1
            elif not keep:
                search["band"] = search["code"]
            else:
                search["done"] = True
        else:
            search["at_code" if search["band"] == search["code"] else "at_next"] = count
            search["done"] = True
        if search["done"]:
            code, at_code, at_next = search["code"], search["at_code"], search["at_next"]
            if at_next is not None and (at_code is None or abs(at_next - 256) < abs(at_code - 256)):
                code += 1
            search["band"] = code

    def _offset_step(self, signs):
        offset = self.offset
        offset["clocks"] += 1
        offset["ones"] += signs[0] + signs[1]
        if offset["clocks"] < 8:
            return
        ones = offset["ones"]
        offset.update(clocks=0, ones=0)
        if ones > 8 and self.trim < 31:
            self.trim += 1
            offset["balanced"] |= offset["last"] == -1
            offset["last"] = 1
        elif ones < 8 and self.trim > -32:
            self.trim -= 1
            offset["balanced"] |= offset["last"] == 1
            offset["last"] = -1
        if 6 <= ones <= 10:
            offset["balanced"] = True

    def _lms_step(self, shift, post_wrap_only):
        # the pair held in sign_q was sampled one clock ago
        depth_a, depth_b = 2 + self.word_latency, 3 + self.word_latency
        if len(self.history) <= depth_b:
            return
        class_a, _, wrap_a, _ = self.history[-1 - depth_a]
        _, class_b, _, wrap_b = self.history[-1 - depth_b]
        votes, bow_votes = 0, 0
        for sign, (high, middle), wrap in ((self.sign_q[0], class_a, wrap_a),
                                           (self.sign_q[1], class_b, wrap_b)):
            if post_wrap_only and not wrap:
                continue
            votes += -1 if sign == high else 1
            bow_votes += -1 if sign == middle else 1
        step = self.gain >> shift
        self.gain = min(max(self.gain + votes * step, GAIN_MIN), GAIN_MAX)
        self.bow = min(max(self.bow + bow_votes * (1 << max(5 - (shift - GEAR_FIRST), 0)), -BOW_LIMIT), BOW_LIMIT)

    def _detector_step(self, edges, signs):
        detector = self.detector
        if not self.lock:
            if edges != 2:
                detector.update(qualify=0, ones=0)
                return False
            detector["qualify"] += 1
            detector["ones"] += signs[0] + signs[1]
            if detector["qualify"] == QUALIFY_CLOCKS:
                if BALANCE_LOW <= detector["ones"] <= BALANCE_HIGH:
                    self.lock = True
                    detector.update(window=0, edges=0)
                detector.update(qualify=0, ones=0)
            return False
        detector["window"] += 1
        detector["edges"] += edges
        if detector["window"] < 128:
            return False
        lost = detector["edges"] != 256
        detector.update(window=0, edges=0)
        if lost:
            self.lock = False
            detector.update(qualify=0, ones=0)
        return lost

    # -------------------------------------------------------------------------
    # One logic clock
    # -------------------------------------------------------------------------

    def clock(self, sense):
        """Take what the logic samples at this edge and return what it
        launches."""
        edges = self._edges(sense.gray)
        # the monitor's levels as the sequencer sees them, two flip-flops late
        vtune_low, vtune_high, vtune_above_mid = self.window_sync
        self.window_sync = self.window_meta
        self.window_meta = (sense.vtune_low, sense.vtune_high, sense.vtune_above_mid)
        sign_now, sign_before = self.sign_q
        if sign_now != sign_before:
            self.gap = 0
        elif sign_before != self.sign_last:
            self.gap = 1
        else:
            self.gap = min(self.gap + 2, 2046)
        self.sign_last = sign_now

        state = self.state
        track = state == self.S_LOCKED and self.fractional and not self.fault
        offset_restart = False
        if state == self.S_RESET:
            self.accumulator.write(self.freq_word)
            self.state, self.clocks = self.S_BIAS, 0
        elif state == self.S_BIAS:
            self.clocks += 1
            if self.clocks == 125:
                self.state, self.clocks = self.S_BAND, 0
        elif state == self.S_BAND:
            if self.search is None and not self.accumulator.busy:
                self.search = {"phase": "settle", "clocks": 0, "band": 8, "bit": 8, "code": 0,
                               "at_code": None, "at_next": None, "done": False, "count": 0}
            elif self.search is not None:
                self._band_step(edges)
                if self.search["done"]:
                    self.band = self.search["band"]
                    self.search = None
                    self.state, self.clocks, self.settled = self.S_ACQUIRE, 0, 0
        elif state == self.S_ACQUIRE:
            self.clocks += 1
            self.settled = 0 if edges != 2 or self.accumulator.busy else min(self.settled + 1, 64)
            if self.clocks == 1024:
                self.state, self.clocks = self.S_BAND, 0
            elif self.settled == 64:
                if self.near_integer and not self.training:
                    self.training = True
                    step = -4096 if vtune_above_mid else 4096
                    self.accumulator.write(self.freq_word + step)
                    self.settled, self.clocks = 0, 0
                else:
                    self.state = self.S_CALIBRATE
                    self.cal = {"phase": "centre", "gear": GEAR_FIRST, "clocks": 0, "timer": 0, "bound": 0}
                    self.gain_good = self.gain
                    self.bow_good = self.bow
                    self.fault = False
                    self.offset.update(clocks=0, ones=0, balanced=False)
                    offset_restart = True
        elif state == self.S_CALIBRATE:
            if self.cal is not None:
                cal = self.cal
                cal["timer"] += 1
                if cal["phase"] == "lms":
                    # the last gear's mean takes each word before its update
                    if cal["gear"] == GEAR_LAST:
                        cal["gain_sum"] = cal.get("gain_sum", 0) + self.gain
                        cal["bow_sum"] = cal.get("bow_sum", 0) + self.bow
                    self._lms_step(cal["gear"], False)
                    at_bound = self.gain in (GAIN_MIN, GAIN_MAX)
                    cal["bound"] = cal["bound"] + 1 if at_bound else 0
                    cal["clocks"] += 1
                    if cal["clocks"] == (LAST_GEAR_CLOCKS if cal["gear"] == GEAR_LAST else GEAR_CLOCKS):
                        cal["clocks"] = 0
                        if cal["gear"] == GEAR_LAST and at_bound:
                            cal["bound"] = 1024
                        elif cal["gear"] == GEAR_LAST:
                            cal["phase"] = "done"
                            self.gain = self.gain_good = cal["gain_sum"] // LAST_GEAR_CLOCKS
                            self.bow = self.bow_good = cal["bow_sum"] // LAST_GEAR_CLOCKS
                        else:
                            cal["gear"] += 1
                elif self.offset["balanced"]:
                    cal["phase"] = "lms" if self.fractional else "done"
                if self.gap >= 1024 or cal["timer"] >= 2000 or cal["bound"] >= 1024:
                    self.fault = True
                    self.gain = self.gain_good
                    self.bow = self.bow_good
                    cal["phase"] = "done"
                if cal["phase"] == "done":
                    self.cal = None
                    if self.training and not self.fault:
                        self.moving = True
                        self.accumulator.write(self.freq_word)
                    else:
                        self.state = self.S_LOCKED
            elif self.moving and not self.accumulator.busy:
                self.moving = self.training = False
                self.state = self.S_LOCKED
        elif state == self.S_LOCKED:
            outside = vtune_low or vtune_high
            if self._detector_step(edges, self.sign_q):
                self.state = self.S_BAND
            elif self.lock and edges == 2 and outside:
                self.window += 1
                if self.window == 16:
                    # vtune high asks for more frequency, so one bit fewer
                    step = -self.bank_sense if vtune_high else self.bank_sense
                    self.band = min(max(self.band + step, 0), 15)
                    self.state, self.clocks, self.settled, self.window = self.S_ACQUIRE, 0, 0, 0
            else:
                self.window = 0

        # the logic registers the sequencer's tracking flags, so K tracks
        # from the second clock in lock to the first clock after it
        if self.track_held and self.cal is None and not self.fault:
            self._lms_step(GEAR_WRAP if self.near_integer else GEAR_TRACK, self.near_integer)
            at_bound = self.gain in (GAIN_MIN, GAIN_MAX)
            self.track_bound = self.track_bound + 1 if at_bound else 0
            if self.gap >= 1024 or self.track_bound >= 1024:
                self.fault = True
                self.gain = self.gain_good
                self.bow = self.bow_good
        self.track_held = track

        # a calibration start drops its own clock's signs from the window
        if self.state in (self.S_ACQUIRE, self.S_CALIBRATE, self.S_LOCKED) and not offset_restart:
            self._offset_step(self.sign_q)
        if self.state != self.S_LOCKED:
            self.lock = False
            self.detector.update(qualify=0, ones=0, window=0, edges=0)
        self.sign_q = sense.signs

        # words for the next two reference cycles, with the gain and bow
        # words of WORD_LATENCY clocks before
        run = self.state not in (self.S_RESET, self.S_BIAS)
        self.applied.append((self.gain, self.bow))
        gain, bow = self.applied.pop(0)
        if self.accumulator.busy:
            self.accumulator.busy -= 1
        else:
            self.words = self.accumulator.pair(gain, run, self.mode == "integer", bow)
        (mod_a, code_a, res_a), (mod_b, code_b, res_b) = self.words
        self.history.append(((res_a >> 15, int(bow_shape(res_a) >= MIDDLE)),
                             (res_b >> 15, int(bow_shape(res_b) >= MIDDLE)),
                             mod_a != 1, mod_b != 1))
        self.history = self.history[-8:]
        band = self.search["band"] if self.search is not None else self.band
        return Drive(word_a=(mod_a, code_a), word_b=(mod_b, code_b),
                     band_code=thermometer(band), icp_trim=pump_trim(band),
                     preset=self.state in (self.S_RESET, self.S_BIAS, self.S_BAND),
                     bias=self.state != self.S_RESET, bypass=self.mode == "integer",
                     trim=self.trim)


# -----------------------------------------------------------------------------
# Cold start
# -----------------------------------------------------------------------------

def frequency_word(p_word):
    """P x 65536 from either P itself or the frequency word."""
    value = float(p_word)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"p_word must be a positive number: {p_word!r}")
    word = round(value * 65536) if value < 64 else round(value)
    if not 897843 <= word <= 937165:
        raise ValueError(f"P = {word / 65536:.5f} lies outside 13.7 to 14.3")
    return word


def cold_start(params, p_word, mode="fractional", seed=1, gain_word=GAIN_RESET,
               max_us=60.0, locked_clocks=64, bank_order="cell"):
    """Run the reference controller around the plant from reset until lock
    and the end of calibration, or until max_us."""
    freq_word = frequency_word(p_word)
    plant = Plant(params, seed=seed)
    controller = Controller(freq_word, mode=mode, gain_word=gain_word, bank_order=bank_order)
    clock_period = 2 * plant.t_ref
    clocks = int(round(max_us * 1e-6 / clock_period))
    sense = plant.clock(Drive())
    lock_clock = None
    calibrated = False
    for clock in range(clocks):
        drive = controller.clock(sense)
        sense = plant.clock(drive)
        calibrated |= controller.state == Controller.S_LOCKED
        if controller.lock and lock_clock is None:
            lock_clock = clock
        if lock_clock is not None and clock >= lock_clock + locked_clocks:
            break
    k_final = controller.gain / 16
    return {
        "p": freq_word / 65536,
        "calibrated": calibrated,
        "bow_final": controller.bow / 32,
        "locked": lock_clock is not None and controller.lock,
        "lock_time_us": (lock_clock + 1) * clock_period * 1e6 if lock_clock is not None else math.inf,
        "dtc_gain_error_pct": (k_final / plant.k_bench - 1) * 100,
        "k_final": k_final,
        "k_bench": plant.k_bench,
        "band": controller.band,
        "icp_trim": pump_trim(controller.band),
        "trim": controller.trim,
        "cal_fault": controller.fault,
        "vtune": float(plant.x[2]),
    }
