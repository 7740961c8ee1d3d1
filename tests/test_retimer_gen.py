# -----------------------------------------------------------------------------
# test_retimer_gen.py    Word patterns of the code retimer testbenches
# -----------------------------------------------------------------------------

import importlib.util
import math
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load_generator():
    spec = importlib.util.spec_from_file_location("retimer_gen", ROOT / "benches" / "retimer_gen.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


gen = load_generator()


# -----------------------------------------------------------------------------
# Accumulator pattern
# -----------------------------------------------------------------------------

def test_p137_moduli_and_residues():
    steps = gen.accumulator_steps(10)
    assert [13 + s[0] for s in steps] == [13, 14, 14, 13, 14, 14, 13, 14, 14, 14]
    assert [s[2] for s in steps] == pytest.approx([0.7, 0.4, 0.1, 0.8, 0.5, 0.2, 0.9, 0.6, 0.3, 0.0])
    assert sum(13 + s[0] for s in steps) == 137


def test_p137_codes_follow_the_residue():
    steps = gen.accumulator_steps(3)
    assert [s[1] for s in steps] == [round(0.7 * gen.K_OVER_P), round(0.4 * gen.K_OVER_P),
                                     round(0.1 * gen.K_OVER_P)]


# -----------------------------------------------------------------------------
# Word bits and start levels
# -----------------------------------------------------------------------------

def test_word_bits_and_expected_value():
    assert gen.word_bits((2, 0x201)) == [1, 0, 1, 0, 0, 0, 0, 0, 0, 0, 0, 1]
    assert gen.word_bits((1, 0)) == [0, 1] + [0] * 10
    assert gen.expect((0, 3)) == 5 * 1024 + 3
    assert gen.expect((2, 1023)) == 7 * 1024 + 1023


def test_slave_levels_are_the_complement():
    lines = gen.slave_ic((1, 0x200))
    text = " ".join(lines)
    assert len(lines) == 3
    assert "v(xdut.xword_b11.b)={vdd}" in text     # mod1 = 0
    assert "v(xdut.xword_b10.b)=0" in text         # mod0 = 1
    assert "v(xdut.xword_b9.b)=0" in text          # code9 = 1
    assert "v(xdut.xword_b0.b)={vdd}" in text


# -----------------------------------------------------------------------------
# Word latency and sign pairing
# -----------------------------------------------------------------------------

def numbered_words(count):
    # word A of clock j has code 2j + 1 and word B code 2j, so both sign bits
    # differ and every word is told apart
    return [((1, 4 * j + 1), (1, 4 * j + 2)) for j in range(count)]


def test_each_pair_serves_the_edges_one_clock_after_its_launch():
    words = numbered_words(8)
    assert gen.word_at(words, 1) == words[0][0]
    assert gen.word_at(words, 2) == words[0][1]
    assert gen.word_at(words, 3) == words[0][0]
    assert gen.word_at(words, 4) == words[0][1]
    assert gen.word_at(words, 5) == words[1][0]
    assert gen.word_at(words, 6) == words[1][1]
    assert gen.word_at(words, 11) == words[4][0]


def test_pair_signs_agree_with_the_comparisons():
    # signs1 at clock j is comparison 2j - 2, signs0 comparison 2j - 3
    words = [((0, a), (0, b)) for a, b in
             [(1, 0), (0, 1), (1, 1), (0, 0), (1, 0), (1, 1), (0, 1), (0, 0), (1, 0)]]
    for j in range(4, len(words)):
        assert gen.pair_signs(words, j) == (gen.comparison_sign(words, 2 * j - 2),
                                            gen.comparison_sign(words, 2 * j - 3))


def test_pair_signs_take_word_a_three_and_word_b_four_clocks_back():
    words = [((0, j % 2), (0, (j // 2) % 2)) for j in range(10)]
    assert gen.pair_signs(words, 7) == (words[4][0][1] & 1, words[3][1][1] & 1)
    # a latency of two clocks, or A and B swapped, gives another pair here
    assert gen.pair_signs(words, 7) != (words[5][0][1] & 1, words[4][1][1] & 1)
    assert gen.pair_signs(words, 7) != (words[3][1][1] & 1, words[4][0][1] & 1)


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def compose_lengths(text):
    return {name: len(values.split()) for name, values in
            re.findall(r"^compose (\w+) values (.*)$", text, re.M)}


def test_retimer_deck_lists_and_lead():
    text = "\n".join(gen.retimer_deck())
    lengths = compose_lengths(text)
    assert lengths["check_time"] == lengths["check_word"] == lengths["check_region"]
    assert lengths["check_time"] == 2 * (gen.J_MAIN + gen.J_SWEEP) + 2
    assert lengths["sign_time"] == lengths["sign_one"] == lengths["sign_zero"]
    assert "{4.000n-lead}" in text
    # every list carries its own length check
    for name, count in lengths.items():
        assert f"if length({name}) ne {count}" in text


def test_retimer_deck_has_no_negative_list_entry():
    # the expression parser reads "-1" in a list as a subtraction
    text = "\n".join(gen.retimer_deck())
    for values in re.findall(r"^compose \w+ values (.*)$", text, re.M):
        assert not re.search(r"(^|\s)-", values)


def test_p137_deck_moduli_list():
    text = "\n".join(gen.p137_deck())
    line = re.search(r"^compose modulus values (.*)$", text, re.M).group(1)
    assert [int(v) for v in line.split()] == [13 + s[0] for s in gen.accumulator_steps(gen.P_CYCLES)]
    assert "xmmd clk p2 p1 p0 div vdd vss mmd" in text


# -----------------------------------------------------------------------------
# DTC runs ahead of the bench
# -----------------------------------------------------------------------------

def bit_value(expression, code):
    body = expression.strip("{}").replace("vdd", "1").replace("dtc_code", str(code))
    return eval(body, {"floor": math.floor})


@pytest.mark.parametrize("code", [0, 1, 160, 595, 640, 1023])
def test_code_bit_levels_spell_the_code(code):
    bits = [bit_value(gen.code_bit_level(bit), code) for bit in range(10)]
    assert bits == [(code >> bit) & 1 for bit in range(10)]


def test_probe_run_reads_the_second_edge_at_its_code():
    lines = gen.probe_run(160, "delay_160")
    assert lines[:2] == ["alterparam dtc_code = 160", "reset"]
    assert any("v(probe_in)" in line and "rise=2" in line for line in lines)
    assert lines[-1] == 'set delay_160 = "$&delay"'
    # a failed meas keeps its old value, so both are cleared first
    assert lines.index("let tout = -1") < next(i for i, line in enumerate(lines)
                                              if "v(probe_out)" in line)


def test_probe_cell_is_the_dtc_with_every_code_bit():
    text = "\n".join(gen.probe_lines())
    assert re.search(r"^\+ probe_bypass probe_out vdd vss dtc$", text, re.M)
    for bit in range(10):
        assert f"vprobe_code{bit} probe_code{bit} 0 " in text


def control_lines(text):
    return text[text.index(".control"):].splitlines()


def test_retimer_deck_sets_lead_from_the_largest_code():
    text = "\n".join(gen.retimer_deck())
    assert "vdd <" not in text and "vdd >" not in text
    assert text.index(".if (probe == 1)") < text.index("xprobe ") < text.index(".else") \
        < text.index("xdut ") < text.index(".endif")
    lines = control_lines(text)
    runs = [line for line in lines if line.startswith("alterparam dtc_code")]
    assert runs == [f"alterparam dtc_code = {code}" for code in gen.SPAN_CODES] + \
        ["alterparam dtc_code = $largest_code"]
    bench = lines.index("alterparam probe = 0")
    assert lines[bench - 1] == "alterparam lead = $delay_largest"
    assert lines[bench + 1] == "reset"
    assert lines[bench + 2].startswith("tran 20p")


def test_p137_deck_places_ref_from_measured_edges():
    text = "\n".join(gen.p137_deck())
    assert "vdd <" not in text and "vdd >" not in text
    lines = control_lines(text)
    assert lines.index("alterparam dtc_code = 0") < lines.index("alterparam intrinsic = $delay_0") \
        < lines.index("alterparam probe = 0")
    stop = next(i for i, line in enumerate(lines) if line.startswith("stop when v(div)"))
    place = lines.index("alterparam first_div = $first_run")
    assert stop < lines.index("delete all") < place
    assert lines[place + 1] == "reset"
    main = next(line for line in lines[place:] if line.startswith("tran "))
    assert main == "tran 2p $&run_stop 0 11.68p"
