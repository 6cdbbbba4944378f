"""Butterworth prototype of the mask, and the design values of the leapfrog taken from it."""

import math
from dataclasses import dataclass

# mask
PASSBAND_DB = 1.0
EDGE_HZ = 20e3
STOPBAND_DB = 38.0
STOPBAND_HZ = 120e3

# capacitors and load
C1_FARAD = 4.0e-12
LOAD_FARAD = 2.0e-12
TRIM_FIXED = 0.70
TRIM_LSB = 0.048
TRIM_BITS = 4


def order(passband_db=PASSBAND_DB, stopband_db=STOPBAND_DB, edge_hz=EDGE_HZ, stopband_hz=STOPBAND_HZ):
    ratio = (10 ** (stopband_db / 10) - 1) / (10 ** (passband_db / 10) - 1)
    return math.ceil(math.log10(ratio) / (2 * math.log10(stopband_hz / edge_hz)))


def epsilon(passband_db=PASSBAND_DB):
    return math.sqrt(10 ** (passband_db / 10) - 1)


def pole_radius(n, passband_db=PASSBAND_DB):
    """The 3 dB frequency over the passband edge."""
    return epsilon(passband_db) ** (-1 / n)


def ladder_values(n, passband_db=PASSBAND_DB):
    """Doubly terminated ladder, unit terminations, normalised to the passband edge (C1, L2, C3, ...)."""
    radius = pole_radius(n, passband_db)
    return [2 * math.sin((2 * k - 1) * math.pi / (2 * n)) / radius for k in range(1, n + 1)]


def magnitude_db(f_hz, n, passband_db=PASSBAND_DB, edge_hz=EDGE_HZ):
    return -10 * math.log10(1 + epsilon(passband_db) ** 2 * (f_hz / edge_hz) ** (2 * n))


@dataclass(frozen=True)
class Design:
    n: int
    values: tuple
    tau: tuple
    gm: float
    c1: float
    c2: float
    c3: float
    c3_less_load: float
    c_fixed: tuple
    c_lsb: tuple

    def capacitance(self, node, code):
        """Differential capacitance of integrator node (1, 2 or 3) at a trim code, load included on node 3."""
        return self.c_fixed[node - 1] + code * self.c_lsb[node - 1] + (self.c3 - self.c3_less_load) * (node == 3)


def design(c1=C1_FARAD, load=LOAD_FARAD, edge_hz=EDGE_HZ):
    n = order()
    values = tuple(ladder_values(n))
    wp = 2 * math.pi * edge_hz
    tau = tuple(g / wp for g in values)
    gm = c1 / tau[0]
    c2 = gm * tau[1]
    c3 = gm * tau[2]

    # two single-ended loads act as half their value across the pair
    c3_less_load = c3 - load / 2
    fixed = (TRIM_FIXED * c1, TRIM_FIXED * c2, TRIM_FIXED * c3 - load / 2)
    lsb = (TRIM_LSB * c1, TRIM_LSB * c2, TRIM_LSB * c3)
    return Design(n, values, tau, gm, c1, c2, c3, c3_less_load, fixed, lsb)


if __name__ == "__main__":
    values = design()
    print(f"order = {values.n}")
    print(f"epsilon = {epsilon():.6f}")
    print(f"pole_radius = {pole_radius(values.n):.6f}")
    print("g = " + " ".join(f"{g:.6f}" for g in values.values))
    print("tau_us = " + " ".join(f"{t * 1e6:.4f}" for t in values.tau))
    print(f"gm_na_per_v = {values.gm * 1e9:.2f}")
    print(f"c1_pf = {values.c1 * 1e12:.4f}  c2_pf = {values.c2 * 1e12:.4f}  c3_less_load_pf = {values.c3_less_load * 1e12:.4f}")
    print("c_fixed_pf = " + " ".join(f"{c * 1e12:.4f}" for c in values.c_fixed))
    print("c_lsb_pf = " + " ".join(f"{c * 1e12:.4f}" for c in values.c_lsb))
