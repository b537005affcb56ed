"""Ideal difference equations of the biquad and of its self-test loop, for the chosen unit set."""
from dataclasses import dataclass

import numpy as np

F_CLOCK = 2e6
C_UNIT = 50e-15


@dataclass(frozen=True)
class UnitSet:
    c_in: int = 12
    c_fb: int = 12
    c_q: int = 13
    c_q_test: int = 8
    c_i1: int = 65
    c_a: int = 15
    c_i2: int = 125

    def coefficients(self, test=False):
        """k_in, k_fb, k_q and k_a of v1[n+1] = v1[n] - k_q v1[n] + k_in u[n] - k_fb v2[n], v2[n+1] = v2[n] + k_a v1[n+1]."""
        c_q = self.c_q_test if test else self.c_q
        return self.c_in / self.c_i1, self.c_fb / self.c_i1, c_q / self.c_i1, self.c_a / self.c_i2


def response(units, f, f_clock=F_CLOCK):
    """H(z) = k_a k_in z / ((z - 1 + k_q)(z - 1) + k_fb k_a z) from u to v2."""
    k_in, k_fb, k_q, k_a = units.coefficients()
    z = np.exp(2j * np.pi * np.asarray(f, dtype=float) / f_clock)
    return k_a * k_in * z / ((z - 1 + k_q) * (z - 1) + k_fb * k_a * z)


def gain_db(units, f, f_clock=F_CLOCK):
    return 20 * np.log10(np.abs(response(units, f, f_clock)))


def pole_f0_q(units, test=False, f_clock=F_CLOCK):
    """Pole frequency and Q of the equivalent continuous-time pole pair."""
    k_in, k_fb, k_q, k_a = units.coefficients(test)
    poles = np.roots([1.0, k_q - 2 + k_fb * k_a, 1 - k_q])
    s = np.log(poles[0]) * f_clock
    w0 = abs(s)
    return w0 / (2 * np.pi), w0 / (-2 * s.real)


def relay_loop(units, v_ref=0.35, offset=0.0, clocks=2000, first=1.0):
    """Self-test loop: u = +/- v_ref by the sign of v1 strobed at the end of phi2, used in the next phi1.

    Returns v1, v2 and the decisions, one entry a clock, starting from zero state with decision `first`.
    """
    k_in, k_fb, k_q, k_a = units.coefficients(test=True)
    v1 = v2 = 0.0
    decision = first
    record = np.zeros((clocks, 3))
    for n in range(clocks):
        v1 = v1 - k_q * v1 + k_in * decision * v_ref - k_fb * v2
        v2 = v2 + k_a * v1
        decision = 1.0 if v1 > offset else -1.0
        record[n] = v1, v2, decision
    return record


def relay_period_clocks(record, skip=400):
    """Mean oscillation period in clocks from the rising decisions after `skip` clocks."""
    decisions = record[skip:, 2]
    rising = np.nonzero((decisions[1:] > 0) & (decisions[:-1] < 0))[0]
    if len(rising) < 3:
        return float("nan")
    return float(np.mean(np.diff(rising)))


def main():
    """Print the ideal response of the unit set and its test-mode loop."""
    units = UnitSet()
    f0, q = pole_f0_q(units)
    print(f"unit set: {units}")
    print(f"gain_50k_db = {gain_db(units, 50e3):.3f}")
    print(f"gain_20k_db = {gain_db(units, 20e3):.3f}")
    print(f"f0_khz = {f0 * 1e-3:.2f}")
    print(f"q = {q:.3f}")
    print(f"q_test = {pole_f0_q(units, test=True)[1]:.3f}")
    record = relay_loop(units)
    print(f"test_period_clocks = {relay_period_clocks(record)}")
    print(f"test_v1_peak_v = {float(np.max(np.abs(record[400:, 0]))):.3f}")


if __name__ == "__main__":
    main()
