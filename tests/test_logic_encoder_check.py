import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def check():
    spec = importlib.util.spec_from_file_location("encoder_check", ROOT / "benches/logic/encoder_check.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_every_code_and_single_bubble(check):
    table = list(check.patterns())
    assert len(table) == 16 + sum(range(1, 15))
    assert len({tuple(bits) for bits, _ in table}) == len(table)
    for bits, code in table:
        ones = [k + 1 for k, bit in enumerate(bits) if bit]
        assert max(ones, default=0) == code
        assert len(ones) in (code, code - 1)


def test_known_bubble(check):
    table = dict((tuple(bits), code) for bits, code in check.patterns())
    bits = tuple(k in (1, 2, 4, 5) for k in range(1, 16))
    assert table[bits] == 5
    assert table[tuple(k <= 4 for k in range(1, 16))] == 4


def test_waveform_timing(check):
    text = check.waveform([False, True])
    rise = check.PERIOD + check.FIRST_EDGE + check.PERIOD / 2 + check.DECIDE
    fall = 2 * check.PERIOD + check.FIRST_EDGE + check.RESET
    assert f" {rise:g}n {{vhigh}}" not in text
    assert f" {rise:g}n 0 {rise + check.EDGE:g}n {{vhigh}}" in text
    assert f" {fall:g}n {{vhigh}} {fall + check.EDGE:g}n 0" in text


def test_deck_expects_each_code(check):
    deck = check.deck()
    expected = [line for line in deck.splitlines() if line.startswith("compose expected")]
    assert len(expected) == len(check.LEVELS)
    codes = [int(value) for value in expected[0].split()[3:]]
    assert codes[:16] == list(range(16))
    assert codes[16:19] == [2, 3, 3]
    assert deck.count("encoder_misses") == len(check.LEVELS)


def test_random_patterns_hold_several_bubbles(check):
    table = list(check.random_patterns())
    assert len(table) == check.RANDOM_PATTERNS
    assert table == list(check.random_patterns())
    several = [bits for bits, _ in table if sum(1 for k in range(14) if bits[k + 1] and not bits[k]) > 1]
    assert len(several) > check.RANDOM_PATTERNS // 2
    assert all(code == check.encode(bits) for bits, code in table)


def test_deck_compares_the_model_and_every_output(check):
    deck = check.deck()
    assert deck.count("echo misses = ") == len(check.LEVELS)
    assert deck.count("model_misses") >= 2 * len(check.LEVELS)
    assert "encoder_logic" in deck and " encode\n" in deck and " outputs\n" in deck
    for name in check.OUTPUTS:
        assert f"model_{name}[at]" in deck


def test_words_invert_for_two_cycles(check):
    count = len(check.table())
    toggle, back = check.toggle_times(count)
    assert back - toggle == pytest.approx(2 * check.PERIOD)
    text = check.word_waveform(0, count)
    assert f" {toggle - 0.05:g}n 0 {toggle + 0.05:g}n {{vdd}}" in text
    assert f" {back - 0.05:g}n {{vdd}} {back + 0.05:g}n 0" in text


def test_committed_deck_is_the_generator_output(check):
    assert (ROOT / "benches/logic/encoder_check.sp").read_text() == check.deck()
