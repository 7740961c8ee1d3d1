# -----------------------------------------------------------------------------
# test_accumulator.py    Accumulator and loop_logic against a Python reference
# -----------------------------------------------------------------------------

import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build" / "tests" / "accumulator"

ACCUMULATOR = ROOT / "rtl" / "accumulator.sv"
WRAPPER = ROOT / "benches" / "logic" / "loop_logic.sv"

# -----------------------------------------------------------------------------
# Bit-true reference
# -----------------------------------------------------------------------------

FREQ_MIN = 897843
FREQ_MAX = 937165
BASE_13 = 13 << 16
BASE_14 = 14 << 16
CODE_MAX = 1023

# Rounding (0.5), the rounding error carried from the step before (0.5), the
# 14-bit residue (0.055), the scaled gain (0.0625) and the reciprocal (0.03)
# at the largest gain word, in codes. The carried errors cancel in the mean,
# which keeps only the truncations.
CODE_TOLERANCE = 1.15
MEAN_TOLERANCE = 0.15

# The bow's shape from 8 residue bits is off 4 r (1 - r) by at most 0.0156
# and by -0.0078 on average, in units of B.
BOW_SHAPE_TOLERANCE = 0.0156
BOW_MEAN_TOLERANCE = 0.0078

# clocks with frozen words after the clock that takes a frequency write
FREEZE_CLOCKS = 18


def clamp(freq_word):
    return min(max(freq_word, FREQ_MIN), FREQ_MAX)


def reciprocal(freq_word):
    return ((1 << 35) // freq_word + 1) >> 1


def scaled_gain(freq_word, gain_word):
    return (gain_word * reciprocal(freq_word) + (1 << 18)) >> 19


def bow_shape(residue):
    """4 r (1 - r) in units of 2^-14, from the upper 8 residue bits."""
    upper = residue >> 8
    return upper * (255 - upper)


def residue_class(residue):
    """(r >= 1/2, 4 r (1 - r) >= 2/3) as the calibration reads them."""
    return residue >> 15, int(bow_shape(residue) >= 10923)


def dtc_code(residue, gain_scaled, carried=0, bow_word=0):
    """Code and rounding error, with the error of the previous step added
    (units of 2^-17 code). bow_word is B in 1/32 code. A code saturated at
    either end carries no error."""
    value = (residue >> 2) * gain_scaled + ((bow_shape(residue) * bow_word) >> 2) + carried
    if value < -(1 << 16):
        return 0, 0
    whole = (value + (1 << 16)) >> 17
    if whole > CODE_MAX:
        return CODE_MAX, 0
    return whole, value - (whole << 17)


class Reference:
    def __init__(self, freq_word, gain_word, residue=0, error=0, bow_word=0):
        self.freq_word = clamp(freq_word)
        self.gain_word = gain_word
        self.bow_word = bow_word
        self.residue = residue
        self.error = error

    def step(self):
        base_is_14 = self.freq_word >= BASE_14
        fraction = self.freq_word - (BASE_14 if base_is_14 else BASE_13)
        total = self.residue + fraction
        carry = total >> 16
        self.residue = total & 0xFFFF
        modulus = (1 if base_is_14 else 0) + carry
        code, self.error = dtc_code(self.residue, scaled_gain(self.freq_word, self.gain_word),
                                    self.error, self.bow_word)
        return modulus, code, self.residue

    def pair(self):
        first = self.step()
        second = self.step()
        return (first[0], first[1]), (second[0], second[1])


def ideal_code(residue, freq_word, gain_word, bow_word=0):
    r = residue / 65536
    return r * (gain_word / 16) / (freq_word / 65536) + 4 * r * (1 - r) * bow_word / 32


# -----------------------------------------------------------------------------
# Simulation helpers
# -----------------------------------------------------------------------------

TRACE = re.compile(
    r"^(reset|busy|hold|run|write|stop) (\d+) busy ([01x]) error ([01x]) "
    r"a ([01x]{12}) b ([01x]{12}) class ([01x]{2}) ([01x]{2})$"
)
WRAPPER_TRACE = re.compile(r"^(change|sample) (\d+) a ([01x]{12}) b ([01x]{12})$")
EDGE_TRACE = re.compile(r"^edge (\d+)$")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(1[fp]s\)$")


def require_tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")


def compile_bench(name, sources):
    require_tools()
    BUILD.mkdir(parents=True, exist_ok=True)
    output = BUILD / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(output)] + [str(path) for path in sources]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        pytest.fail(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return output


def run_bench(vvp_file, plusargs):
    command = ["vvp", "-n", str(vvp_file)] + [f"+{key}={value}" for key, value in plusargs.items()]
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    if result.returncode != 0 or result.stderr.strip():
        pytest.fail(f"vvp failed:\n{result.stdout}{result.stderr}")
    return result.stdout.splitlines()


def decode(bits):
    if "x" in bits:
        pytest.fail(f"unknown bits in word {bits}")
    value = int(bits, 2)
    return value >> 10, value & 0x3FF


@pytest.fixture(scope="module")
def accumulator_bench():
    return compile_bench("accumulator_tb", [ACCUMULATOR, CASES / "accumulator_tb.sv"])


@pytest.fixture(scope="module")
def wrapper_bench():
    return compile_bench("loop_logic_tb", [ACCUMULATOR, WRAPPER, CASES / "loop_logic_tb.sv"])


def trace_accumulator(vvp_file, **plusargs):
    rows = []
    finished = False
    for line in run_bench(vvp_file, plusargs):
        match = TRACE.match(line)
        if match:
            phase, index, busy, error, word_a, word_b, class_a, class_b = match.groups()
            rows.append({"phase": phase, "index": int(index), "busy": busy,
                         "error": error, "a": word_a, "b": word_b,
                         "class_a": class_a, "class_b": class_b})
        elif FINISH.match(line):
            finished = True
        else:
            pytest.fail(f"unparsed testbench line: {line!r}")
    if not finished or not rows:
        pytest.fail("testbench did not run to its end")
    return rows


def pairs(rows, phases):
    return [(decode(row["a"]), decode(row["b"])) for row in rows if row["phase"] in phases]


def load_cases():
    with open(CASES / "accumulator_cases.toml", "rb") as handle:
        return tomllib.load(handle)["case"]


CASE_LIST = load_cases()

# -----------------------------------------------------------------------------
# Sequences against the reference
# -----------------------------------------------------------------------------


@pytest.mark.parametrize("case", CASE_LIST, ids=[case["name"] for case in CASE_LIST])
def test_sequence(accumulator_bench, case):
    freq_word = case["freq_word"]
    gain_word = case["gain_word"]
    bow_word = case.get("bow_word", 0)
    run_clocks = case["run_clocks"]
    rows = trace_accumulator(accumulator_bench, freq_word=freq_word, gain_word=gain_word,
                             bow_word=bow_word, hold_clocks=3, run_clocks=run_clocks)

    # reset acts before the first clock edge, with words for P = 14
    reset_row = rows[0]
    assert reset_row["phase"] == "reset"
    assert (reset_row["busy"], reset_row["error"]) == ("0", "0")
    assert (decode(reset_row["a"]), decode(reset_row["b"])) == ((1, 0), (1, 0))

    for row in rows:
        assert "x" not in row["busy"] + row["error"] + row["a"] + row["b"], row
        assert row["error"] == "0"

    # held words are steps 1 and 2 from residue 0
    held = pairs(rows, {"hold"})
    assert len(held) == 3
    first_pair = Reference(freq_word, gain_word, bow_word=bow_word).pair()
    assert all(pair == first_pair for pair in held)

    # running words continue with steps 3, 4 and on
    reference = Reference(freq_word, gain_word, bow_word=bow_word)
    reference.pair()
    running_rows = [row for row in rows if row["phase"] == "run"]
    running = pairs(rows, {"run"})
    assert len(running) == run_clocks
    moduli = []
    code_errors = []
    for clock, (word_a, word_b) in enumerate(running):
        classes = (running_rows[clock]["class_a"], running_rows[clock]["class_b"])
        for word, word_class in zip((word_a, word_b), classes):
            modulus, code, residue = reference.step()
            assert word == (modulus, code), f"clock {clock}"
            assert word_class == "%d%d" % residue_class(residue), f"clock {clock}"
            ideal = min(ideal_code(residue, freq_word, gain_word, bow_word), CODE_MAX)
            bow = abs(bow_word) / 32
            assert abs(code - ideal) <= CODE_TOLERANCE + BOW_SHAPE_TOLERANCE * bow, f"clock {clock}"
            code_errors.append(code - ideal)
            moduli.append(modulus + 13)
    if max(code for pair in running for _, code in pair) < CODE_MAX:
        mean_tolerance = MEAN_TOLERANCE + BOW_MEAN_TOLERANCE * abs(bow_word) / 32
        assert abs(sum(code_errors) / len(code_errors)) <= mean_tolerance + 1 / len(code_errors)

    # average modulus is P within one step of residue
    steps = len(moduli)
    assert abs(sum(moduli) / steps - freq_word / 65536) <= 1 / steps


def test_exact_integer_channel_has_zero_codes(accumulator_bench):
    rows = trace_accumulator(accumulator_bench, freq_word=917504, gain_word=220000,
                             run_clocks=300)
    for word_a, word_b in pairs(rows, {"hold", "run"}):
        assert word_a == (1, 0)
        assert word_b == (1, 0)


def test_fine_fraction_carries_once_per_4096_steps(accumulator_bench):
    rows = trace_accumulator(accumulator_bench, freq_word=917520, gain_word=210000,
                             hold_clocks=1, run_clocks=4200)
    steps = [word for pair in pairs(rows, {"run"}) for word in pair]
    carries = [number for number, (modulus, code) in enumerate(steps, start=3) if modulus == 2]
    assert carries == [4096, 8192]


# -----------------------------------------------------------------------------
# Known codes
# -----------------------------------------------------------------------------

# P = 937165 / 65536 and K = 12500 give K / P = 874.126 codes. The fraction over
# base 14 is 19661 / 65536 = 0.30000, so the residues of steps 1 to 4 are 0.3,
# 0.6, 0.9 and 0.2 (after the carry of step 4). Each code carries the rounding
# error of the one before, so 262.24, 524.48, 786.71 and 174.83 give 262, 525,
# 786 and 175. A doubled or halved code, a code paired with the modulus of the
# neighbouring step, or an error fed back with the wrong sign misses these.


def test_known_codes(accumulator_bench):
    rows = trace_accumulator(accumulator_bench, freq_word=937165, gain_word=200000,
                             hold_clocks=1, run_clocks=1)
    assert pairs(rows, {"hold"}) == [((1, 262), (1, 525))]
    assert pairs(rows, {"run"}) == [((1, 786), (2, 175))]


# With B = 10 codes (bow word 320) the same steps add 4 r (1 - r) B from the
# upper 8 residue bits: 8.30, 9.53, 3.51 and 6.35 codes for r = 0.3, 0.6, 0.9
# and 0.2. With the error of the code before, the codes are 270.54, 533.54,
# 789.73 and 180.88 before rounding: 271, 534, 790 and 181. Without the bow
# they are 262, 525, 786 and 175, and a bow with the wrong sign gives 254, 515,
# 783 and 169.
# The classes are r >= 1/2 and 4 r (1 - r) >= 2/3: 01, 11, 10 and 00.


def test_known_codes_with_bow(accumulator_bench):
    rows = trace_accumulator(accumulator_bench, freq_word=937165, gain_word=200000,
                             bow_word=320, hold_clocks=1, run_clocks=1)
    assert pairs(rows, {"hold"}) == [((1, 271), (1, 534))]
    assert pairs(rows, {"run"}) == [((1, 790), (2, 181))]
    held = [row for row in rows if row["phase"] == "hold"][0]
    running = [row for row in rows if row["phase"] == "run"][0]
    assert (held["class_a"], held["class_b"]) == ("01", "11")
    assert (running["class_a"], running["class_b"]) == ("10", "00")


def test_negative_bow_never_gives_a_negative_code(accumulator_bench):
    rows = trace_accumulator(accumulator_bench, freq_word=917760, gain_word=65536,
                             bow_word=-4095, run_clocks=300)
    codes = [word[1] for pair in pairs(rows, {"run"}) for word in pair]
    assert min(codes) == 0
    assert max(codes) < CODE_MAX


def test_saturates_at_code_limit(accumulator_bench):
    rows = trace_accumulator(accumulator_bench, freq_word=897843, gain_word=262143,
                             run_clocks=100)
    codes = [word[1] for pair in pairs(rows, {"run"}) for word in pair]
    assert max(codes) == CODE_MAX
    assert codes.count(CODE_MAX) > 5


# -----------------------------------------------------------------------------
# Modes, garbled words, rewrite and stop
# -----------------------------------------------------------------------------


def test_integer_mode(accumulator_bench):
    rows = trace_accumulator(accumulator_bench, freq_word=937165, gain_word=200000,
                             integer_mode=1, run_clocks=50)
    for word_a, word_b in pairs(rows, {"hold", "run"}):
        assert word_a == (1, 0)
        assert word_b == (1, 0)


@pytest.mark.parametrize("freq_word", [0, 884736, 897842, 937166, 1310720, 2097151])
def test_garbled_frequency_word_is_clamped_and_flagged(accumulator_bench, freq_word):
    rows = trace_accumulator(accumulator_bench, freq_word=freq_word, gain_word=200000,
                             hold_clocks=1, run_clocks=40, rewrite_word=917600,
                             rewrite_at=10)
    phases = [row["phase"] for row in rows]
    before_write = rows[1:phases.index("write")]
    assert all(row["error"] == "1" for row in before_write if row["busy"] == "0")

    # clamped to the nearer end of 13.7 to 14.3
    clamped = FREQ_MIN if freq_word < FREQ_MIN else FREQ_MAX
    assert Reference(freq_word, 200000).freq_word == clamped
    reference = Reference(clamped, 200000)
    assert pairs(before_write, {"hold"}) == [reference.pair()]
    running = pairs(before_write, {"run"})
    assert len(running) == 10
    for word_pair in running:
        assert word_pair == reference.pair()

    # a valid write clears the flag
    assert rows[-1]["error"] == "0"


@pytest.mark.parametrize("first_word, second_word", [(937165, 897843), (897843, 917520)])
def test_rewrite_holds_words_then_continues(accumulator_bench, first_word, second_word):
    rows = trace_accumulator(accumulator_bench, freq_word=first_word, gain_word=200000,
                             hold_clocks=1, run_clocks=40, rewrite_word=second_word,
                             rewrite_at=10)
    reference = Reference(first_word, 200000)
    reference.pair()
    running = [row for row in rows if row["phase"] in {"run", "write"}]

    # the write clock still steps with the old word
    write_index = next(number for number, row in enumerate(running) if row["phase"] == "write")
    for row in running[:write_index + 1]:
        assert (decode(row["a"]), decode(row["b"])) == reference.pair()

    # words freeze for the 15 quotient clocks and the three settling clocks
    frozen = running[write_index]
    after_write = running[write_index + 1:]
    for row in after_write[:FREEZE_CLOCKS]:
        assert (row["a"], row["b"]) == (frozen["a"], frozen["b"])
    assert [row["busy"] for row in after_write[:FREEZE_CLOCKS + 1]] == ["1"] * 17 + ["0"] * 2

    # then the new word continues from the residue reached
    reference = Reference(second_word, 200000, residue=reference.residue,
                          error=reference.error)
    continued = after_write[FREEZE_CLOCKS:]
    assert len(continued) > 10
    for row in continued:
        assert (decode(row["a"]), decode(row["b"])) == reference.pair()


# Run low is registered once, the residues restart from 0 at the next edge,
# and the restarted pair passes the product and code stages before it
# reaches the words, at the fifth rising edge after run falls.
RESTART_EDGE = 5

# A gain or bow word written after one edge reaches the words at the fourth.
WORD_LATENCY = 4


def test_short_stop_restarts_from_residue_zero(accumulator_bench):
    rows = trace_accumulator(accumulator_bench, freq_word=937165, gain_word=200000,
                             hold_clocks=1, run_clocks=16, reset_at=8, stop_clocks=2)
    reference = Reference(937165, 200000)
    reference.pair()
    phases = [row["phase"] for row in rows]
    first_stop = phases.index("stop")
    after_hold = rows[phases.index("run"):]
    stop_at = first_stop - phases.index("run")

    # the sequence runs on until the restarted pair arrives
    for row in after_hold[:stop_at + RESTART_EDGE - 1]:
        assert (decode(row["a"]), decode(row["b"])) == reference.pair(), row
    restarted = Reference(937165, 200000)
    for row in after_hold[stop_at + RESTART_EDGE - 1:]:
        assert (decode(row["a"]), decode(row["b"])) == restarted.pair(), row
    assert len(after_hold[stop_at + RESTART_EDGE - 1:]) >= 4


def test_long_stop_holds_steps_one_and_two(accumulator_bench):
    rows = trace_accumulator(accumulator_bench, freq_word=937165, gain_word=200000,
                             hold_clocks=1, run_clocks=12, reset_at=8, stop_clocks=9)
    stops = pairs(rows, {"stop"})
    assert len(stops) == 9
    first_pair = Reference(937165, 200000).pair()
    running = Reference(937165, 200000)
    running.pair()
    for _ in range(8):
        running.pair()
    for word_pair in stops[:RESTART_EDGE - 1]:
        assert word_pair == running.pair()
    assert stops[RESTART_EDGE - 1:] == [first_pair] * (9 - RESTART_EDGE + 1)

    # the first clock with run high moves the words to steps 3 and 4
    phases = [row["phase"] for row in rows]
    last_stop = len(phases) - 1 - phases[::-1].index("stop")
    after = pairs(rows[last_stop + 1:], {"run"})
    assert len(after) == 3
    reference = Reference(937165, 200000)
    reference.pair()
    for word_pair in after:
        assert word_pair == reference.pair()


# -----------------------------------------------------------------------------
# Gain and bow words written while running
# -----------------------------------------------------------------------------


@pytest.mark.parametrize("gain_change, bow_change", [(230000, 0), (170000, 0), (200000, 640),
                                                     (200000, -900), (225000, -300)])
def test_word_change_reaches_the_words_at_the_fourth_edge(accumulator_bench, gain_change,
                                                          bow_change):
    rows = trace_accumulator(accumulator_bench, freq_word=918528, gain_word=200000,
                             hold_clocks=1, run_clocks=40, change_at=10,
                             gain_change=gain_change, bow_change=bow_change)
    running = pairs(rows, {"run"})
    reference = Reference(918528, 200000)
    reference.pair()
    switched = 10 + WORD_LATENCY - 1
    for clock, word_pair in enumerate(running):
        if clock == switched:
            reference.gain_word = gain_change
            reference.bow_word = bow_change
        assert word_pair == reference.pair(), f"clock {clock}"

    # one clock earlier or later gives other codes
    for shift in (-1, 1):
        other = Reference(918528, 200000)
        other.pair()
        pairs_other = []
        for clock in range(len(running)):
            if clock == switched + shift:
                other.gain_word = gain_change
                other.bow_word = bow_change
            pairs_other.append(other.pair())
        assert pairs_other != running


# -----------------------------------------------------------------------------
# Co-simulation wrapper
# -----------------------------------------------------------------------------


def trace_wrapper(vvp_file, **plusargs):
    changes = []
    edges = []
    sample = None
    finished = False
    for line in run_bench(vvp_file, plusargs):
        match = WRAPPER_TRACE.match(line)
        edge = EDGE_TRACE.match(line)
        if match:
            kind, time, word_a, word_b = match.groups()
            entry = (int(time), (decode(word_a), decode(word_b)))
            if kind == "sample":
                sample = entry
            else:
                changes.append(entry)
        elif edge:
            edges.append(int(edge.group(1)))
        elif FINISH.match(line):
            finished = True
        else:
            pytest.fail(f"unparsed wrapper line: {line!r}")
    if not finished or sample is None:
        pytest.fail("wrapper testbench did not run to its end")
    return sample, changes, edges


NS = 1_000_000


def test_wrapper_words_valid_before_first_edge(wrapper_bench):
    sample, changes, edges = trace_wrapper(wrapper_bench, freq_word=937165, gain_word=200000,
                                           end_ns=60)
    reference = Reference(937165, 200000)
    assert sample == (1 * NS, reference.pair())

    # settled within the first picosecond, then one change at every rising edge
    assert changes[0][0] < 1000
    assert [time for time, _ in changes[1:]] == edges
    for _, words in changes[1:]:
        assert words == reference.pair()


def test_wrapper_reset_release_latency(wrapper_bench):
    sample, changes, edges = trace_wrapper(wrapper_bench, freq_word=897843, gain_word=190000,
                                           reset_low_ns=11, end_ns=60)
    first_pair = Reference(897843, 190000).pair()
    assert sample[1] == first_pair

    # release at 11 ns, first advance at the third rising edge after it (34 ns)
    advancing = [(time, words) for time, words in changes if time >= NS]
    assert advancing[0][0] == 34 * NS
    reference = Reference(897843, 190000)
    reference.pair()
    for _, words in advancing:
        assert words == reference.pair()


def test_wrapper_reset_pulse_restarts(wrapper_bench):
    sample, changes, edges = trace_wrapper(wrapper_bench, freq_word=937165, gain_word=200000,
                                           stop_at_ns=43, end_ns=100)
    reference = Reference(937165, 200000)
    reference.pair()
    later = {time: words for time, words in changes if time >= 2 * NS}

    # the pulse at 43 ns lets four more pairs through, the restarted words
    # follow at the fifth rising edge after it (82 ns)
    for time in range(2, 75, 8):
        assert later[time * NS] == reference.pair(), time
    restarted = Reference(937165, 200000)
    assert later[82 * NS] == restarted.pair()
    assert later[90 * NS] == restarted.pair()


@pytest.mark.parametrize("plusargs, message", [
    ({"freq_word": 937165}, "loop_logic error: +gain_word missing"),
    ({"gain_word": 200000}, "loop_logic error: +freq_word missing"),
    ({"freq_word": 1310720, "gain_word": 200000}, "loop_logic error: +freq_word 1310720 outside"),
    ({"freq_word": 3014656, "gain_word": 200000}, "loop_logic error: +freq_word 3014656 outside"),
    ({"freq_word": 937165, "gain_word": 0}, "loop_logic error: +gain_word 0 outside"),
])
def test_wrapper_rejects_bad_plusargs(wrapper_bench, plusargs, message):
    lines = run_bench(wrapper_bench, dict(plusargs, end_ns=20))
    assert any(line.startswith(message) for line in lines), lines
