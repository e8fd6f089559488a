import pytest

from cotally import gray
from cotally.gray import ZERO, State


def bits_of(text):
    """State bits from a string written B7 first, as codes are usually read."""
    return tuple(int(character) for character in reversed(text))


# SEQUENCE
def test_255_pulses_give_the_gray_codes():
    states = gray.run(255)
    assert len(states) == 255
    for count, state in enumerate(states, start=1):
        assert gray.code(state) == gray.gray(count)
        assert state.dum == bin(gray.code(state)).count("1") % 2


def test_one_bit_and_dum_change_per_pulse():
    previous = ZERO
    for state in gray.run(300):
        changed = sum(old != new for old, new in zip(previous.bits, state.bits))
        assert changed == 1
        assert state.dum != previous.dum
        previous = state


def test_wrap_at_256_and_after():
    states = gray.run(266)
    assert states[255] == ZERO
    for count in range(256, 266):
        assert states[count] == gray.step(states[count - 1])
        assert gray.code(states[count]) == gray.gray(count + 1 - 256)


# B7 CONDITION
def test_b7_clears_from_10000000():
    after = gray.step(State(bits_of("10000000"), 1))
    assert after == ZERO


def test_b7_ignores_a6():
    after = gray.step(State(bits_of("11000000"), 1))
    assert after == State(bits_of("01000000"), 0)


def test_b7_sets_from_01000000():
    after = gray.step(State(bits_of("01000000"), 1))
    assert after == State(bits_of("11000000"), 0)


def test_b7_holds_while_a_low_bit_is_set():
    after = gray.step(State(bits_of("10000001"), 1))
    assert after == State(bits_of("10000011"), 0)


def test_dum_clear_toggles_only_b0():
    after = gray.step(State(bits_of("10110100"), 0))
    assert after == State(bits_of("10110101"), 1)


# CODES
def test_code_has_b0_as_lsb():
    assert gray.code(State(bits_of("00000001"), 1)) == 1
    assert gray.code(State(bits_of("10000000"), 1)) == 128


@pytest.mark.parametrize("count", [0, 1, 2, 127, 128, 200, 255])
def test_decode_inverts_gray(count):
    assert gray.decode(gray.gray(count)) == count


def test_from_code_round_trip():
    state = State.from_code(0b11000000, 0)
    assert state.bits == bits_of("11000000")
    assert gray.code(state) == 0b11000000
    with pytest.raises(ValueError):
        State.from_code(256, 0)


# BAD STATES
@pytest.mark.parametrize(
    "bits, dum",
    [((0,) * 9, 0), ((0,) * 7, 0), ((2, 0, 0, 0, 0, 0, 0, 0), 0), ((0,) * 8, 2)],
)
def test_bad_state(bits, dum):
    with pytest.raises(ValueError):
        State(bits, dum)
