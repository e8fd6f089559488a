from dataclasses import dataclass

WIDTH = 8


@dataclass(frozen=True)
class State:
    bits: tuple  # B0 first
    dum: int

    def __post_init__(self):
        bits = tuple(self.bits)
        if len(bits) != WIDTH:
            raise ValueError(f"state needs {WIDTH} bits, got {len(bits)}")
        if any(bit not in (0, 1) for bit in bits) or self.dum not in (0, 1):
            raise ValueError(f"state bits and Dum must be 0 or 1, got {bits} Dum {self.dum}")
        object.__setattr__(self, "bits", tuple(int(bit) for bit in bits))
        object.__setattr__(self, "dum", int(self.dum))

    @classmethod
    def from_code(cls, value, dum):
        if not 0 <= value < 1 << WIDTH:
            raise ValueError(f"code {value} does not fit in {WIDTH} bits")
        return cls(tuple((value >> index) & 1 for index in range(WIDTH)), dum)


ZERO = State((0,) * WIDTH, 0)


def toggles(state):
    """Which of B0..B7 toggle on the next pulse, from the stored copies A."""
    copies = state.bits
    dum = state.dum
    flags = [dum == 0, dum == 1 and copies[0] == 1]
    for index in range(2, WIDTH - 1):
        flags.append(dum == 1 and copies[index - 1] == 1 and not any(copies[: index - 1]))

    # A6 is left out of B7 so that 10000000 wraps to 00000000
    flags.append(dum == 1 and not any(copies[: WIDTH - 2]))
    return flags


def step(state):
    bits = tuple(bit ^ flag for bit, flag in zip(state.bits, toggles(state)))
    return State(bits, 1 - state.dum)


def run(pulses, start=ZERO):
    states = []
    state = start
    for _ in range(pulses):
        state = step(state)
        states.append(state)
    return states


def code(state):
    return sum(bit << index for index, bit in enumerate(state.bits))


def gray(number):
    return number ^ (number >> 1)


def decode(value):
    """Count whose Gray code is value."""
    number = 0
    while value:
        number ^= value
        value >>= 1
    return number
