"""The R-C1-C2 filter driven by a constant current, solved exactly."""

import math

import numpy as np


class Charging:
    """vctrl and C1's voltage under a constant current into vctrl, from a given state.

    The total charge rises linearly, and the difference vctrl - vc1 relaxes with tp = R C1 C2 / (C1 + C2)
    toward I R C1 / (C1 + C2), the drop across R once the current divides in proportion to C1 and C2.
    """

    def __init__(self, vctrl, vc1, current, r, c1, c2):
        ct = c1 + c2
        self.mean = (c1 * vc1 + c2 * vctrl) / ct
        self.rate = current / ct
        self.final = current * r * c1 / ct
        self.start = vctrl - vc1 - self.final
        self.tp = r * c1 * c2 / ct
        self.share_c1 = c1 / ct
        self.share_c2 = c2 / ct

    def at(self, elapsed):
        mean = self.mean + self.rate * elapsed
        difference = self.final + self.start * math.exp(-elapsed / self.tp)
        return mean + difference * self.share_c1, mean - difference * self.share_c2


def drive(vctrl, vc1, current, elapsed, r, c1, c2):
    """vctrl and C1's voltage at each of an array of elapsed times."""
    charging = Charging(vctrl, vc1, current, r, c1, c2)
    elapsed = np.asarray(elapsed, float)
    mean = charging.mean + charging.rate * elapsed
    difference = charging.final + charging.start * np.exp(-elapsed / charging.tp)
    return mean + difference * charging.share_c1, mean - difference * charging.share_c2
