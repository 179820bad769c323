"""MASH 1-1 on the divide ratio in tenths of a VCO period, bit for bit as the logic has it."""

from dataclasses import dataclass

FRACTION_BITS = 16
ACCUMULATOR = 1 << FRACTION_BITS
TENTHS = 10
N_INT_MIN, N_INT_MAX = 7, 14
MODULUS_MIN, MODULUS_MAX = 7, 15
PHASES = 10


def word(n_int, fraction):
    """The ratio N_int + F / 2^16 in tenths as (integer tenths, 16-bit fraction of a tenth)."""
    if not 0 <= fraction < ACCUMULATOR:
        raise ValueError(f"F = {fraction} does not fit in {FRACTION_BITS} bits")
    scaled = TENTHS * fraction
    return TENTHS * n_int + (scaled >> FRACTION_BITS), scaled & (ACCUMULATOR - 1)


def allowed(n_int, fraction):
    """True when every cycle length the modulator can give divides by 7 to 15.

    The output moves from one below the integer tenths to two above, so the word must keep
    y - 1 and y + 2 inside the divider's moduli once split into whole periods."""
    if not N_INT_MIN <= n_int <= N_INT_MAX or not 0 <= fraction < ACCUMULATOR:
        return False
    whole, rest = word(n_int, fraction)
    low = whole - 1 if rest else whole
    high = whole + 2 if rest else whole
    return low // TENTHS >= MODULUS_MIN and high // TENTHS <= MODULUS_MAX


@dataclass
class Mash:
    """Two 16-bit accumulators in cascade; y = whole + c1 + c2 - c2 of the cycle before."""

    n_int: int
    fraction: int
    first: int = 0
    second: int = 0
    carry_before: int = 0

    def step(self):
        """One fb cycle: the cycle's length in tenths of a VCO period."""
        whole, rest = word(self.n_int, self.fraction)
        total = self.first + rest
        carry1, self.first = total >> FRACTION_BITS, total & (ACCUMULATOR - 1)
        total = self.second + self.first
        carry2, self.second = total >> FRACTION_BITS, total & (ACCUMULATOR - 1)
        length = whole + carry1 + carry2 - self.carry_before
        self.carry_before = carry2
        return length


def split(length):
    """A cycle of length tenths as (modulus, phase move in tenths)."""
    return divmod(length, TENTHS)


def sequence(n_int, fraction, cycles, modulator=None):
    """Modulus, move and phase after the move for each of cycles fb cycles from reset state."""
    modulator = modulator or Mash(n_int, fraction)
    phase = 0
    out = []
    for _ in range(cycles):
        modulus, move = split(modulator.step())
        phase = (phase + move) % PHASES
        out.append((modulus, move, phase))
    return out
