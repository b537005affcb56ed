"""The biquad's clocked difference equations with the circuit's own errors and noise.

The ideal equations (ludra.ideal) are

    v1[n+1] = v1[n] - kq v1[n] + kin u[n] - kfb v2[n]
    v2[n+1] = v2[n] + ka v1[n+1]

and Biquad.clock() runs them with finite OTA gain, incomplete settling, capacitor mismatch and
the noise of every switch and OTA. The same clock serves the normal response, the noise spectra
(by running it on phasors) and the test-mode relay loop.
"""
import math
from dataclasses import dataclass, field

import numpy as np

from .ideal import F_CLOCK, UnitSet, relay_period_clocks

BOLTZMANN = 1.380649e-23
T_PHASE = 240e-9
BAND = (1.0, 50e3)

# Matching of cap_mim_m3_1 in the kit (libs.tech/combined/continuous): the subcircuit in
# models_capacitors.spice draws carea * (1 + AGAUSS(0, 1, 1) * sw_mm_cmim / sqrt(wc * lc * mult)),
# and models_global.spice gives sw_mm_cmim = 4.7e-3 um among its matching constants. Our unit is
# drawn 4.85 um square and grows by sw_cap_mim_dw (0.15 um nominal) to 5.0 um.
MIM_MATCHING_UM = 4.7e-3
UNIT_SIDE_UM = 4.85 + 0.15
SIGMA_UNIT = MIM_MATCHING_UM / UNIT_SIDE_UM


@dataclass(frozen=True)
class Capacitors:
    """Capacitors of one side in 50 fF units; mismatch makes them fractional."""
    c_in: float = 12
    c_fb: float = 12
    c_q_fixed: float = 8
    c_q_parked: float = 5
    c_i1: float = 65
    c_a: float = 15
    c_i2: float = 125

    def c_q(self, test=False):
        return self.c_q_fixed if test else self.c_q_fixed + self.c_q_parked


def drawn_capacitors(seed, sigma_unit=SIGMA_UNIT, units=UnitSet()):
    """Each capacitor of both sides as a sum of units with the kit's unit mismatch.

    The differential coefficients follow the mean of the p and n sides.
    """
    rng = np.random.default_rng(seed)
    counts = {"c_in": units.c_in, "c_fb": units.c_fb, "c_q_fixed": units.c_q_test,
              "c_q_parked": units.c_q - units.c_q_test, "c_i1": units.c_i1, "c_a": units.c_a, "c_i2": units.c_i2}
    drawn = {}
    for name, count in counts.items():
        sides = [count + sigma_unit * rng.standard_normal(count).sum() for _ in range(2)]
        drawn[name] = float(np.mean(sides))
    return Capacitors(**drawn)


@dataclass(frozen=True)
class Parameters:
    """Everything the model takes from the circuit. The defaults are the ideal filter."""
    capacitors: Capacitors = Capacitors()
    c_unit: float = 50e-15
    f_clock: float = F_CLOCK
    temperature: float = 300.15

    # OTA DC gain and the parasitic capacitance on each virtual ground
    gain1: float = math.inf
    gain2: float = math.inf
    c_parasitic1: float = 0.0
    c_parasitic2: float = 0.0

    # closed-loop time constants of each OTA with its switched load, and what is left of each
    # phase's step at its end (fractions)
    tau_transfer1: float = 0.0
    tau_hold1: float = 0.0
    tau_transfer2: float = 0.0
    tau_hold2: float = 0.0
    residual_transfer1: float = 0.0
    residual_hold1: float = 0.0
    residual_transfer2: float = 0.0
    residual_hold2: float = 0.0

    # resistance of a sampling path (gate and n switch)
    r_sample: float = 0.0

    # OTA input-referred noise, differential: thermal density (V^2/Hz) and flicker table
    ota_thermal: float = 0.0
    ota_flicker_f: tuple = ()
    ota_flicker_v2hz: tuple = ()

    # comparator: decision time = t0 + tau ln(1 V / overdrive)
    decision_t0: float = 0.0
    decision_tau: float = 0.0
    decision_available: float = T_PHASE

    v_ref: float = 0.35
    comparator_offset: float = 0.0


@dataclass(slots=True)
class Noise:
    """Noise samples of one clock, differential volts.

    ktc_*: the kT/C noise of Cin, Cfb, Cq and Ca as a voltage beside the value each samples.
    ota1_*, ota2_*: each OTA's virtual ground at the end of its transfer or hold phase.
    ota2_transfer_last is the previous clock's ota2_transfer, which Cfb samples in this one.
    """
    ktc_in: complex = 0.0
    ktc_fb: complex = 0.0
    ktc_q: complex = 0.0
    ktc_a: complex = 0.0
    ota1_transfer: complex = 0.0
    ota1_hold: complex = 0.0
    ota2_transfer: complex = 0.0
    ota2_transfer_last: complex = 0.0
    ota2_hold: complex = 0.0


QUIET = Noise()


class Biquad:
    """The filter at one set of parameters, in normal or test mode."""

    def __init__(self, parameters=Parameters(), test=False, scale=1.0):
        self.parameters = p = parameters
        self.test = test
        c = p.capacitors
        c_q = c.c_q(test)

        # ideal coefficients; scale moves the pole frequency at constant Q
        self.kin = scale * c.c_in / c.c_i1
        self.kfb = scale * c.c_fb / c.c_i1
        self.kq = scale * c_q / c.c_i1
        self.ka = scale * c.c_a / c.c_i2

        # finite gain: the charge left on each virtual ground
        c_sum1 = c.c_in + c.c_fb + c_q
        c_p1 = p.c_parasitic1 / p.c_unit
        c_p2 = p.c_parasitic2 / p.c_unit
        d1 = c.c_i1 + (c.c_i1 + c_p1 + c_sum1) / p.gain1
        d2 = c.c_i2 + (c.c_i2 + c_p2 + c.c_a) / p.gain2
        self.g1 = c.c_i1 / d1
        self.g2 = c.c_i2 / d2
        self.leak1 = scale * c_sum1 / p.gain1 / d1
        self.leak2 = scale * c.c_a / p.gain2 / d2

        # OTA noise: into the state through the sampled capacitors, and onto the held output
        self.k_sum1 = scale * c_sum1 / c.c_i1
        self.k_sum2 = self.ka
        self.h1 = 1 + c_p1 / c.c_i1
        self.h2 = 1 + c_p2 / c.c_i2

        # incomplete settling and sampling
        self.e_t1 = p.residual_transfer1
        self.e_h1 = p.residual_hold1
        self.e_t2 = p.residual_transfer2
        self.e_h2 = p.residual_hold2
        self.s_in = self._sampled(c.c_in)
        self.s_fb = self._sampled(c.c_fb)
        self.s_q = self._sampled(c_q)
        self.s_a = self._sampled(c.c_a)

    def _sampled(self, units):
        """Share of the source that a capacitor holds at the end of its sampling phase."""
        tau = self.parameters.r_sample * units * self.parameters.c_unit
        return 1.0 - math.exp(-T_PHASE / tau) if tau > 0 else 1.0

    def clock(self, v1, v2, u, noise=QUIET):
        """One clock: integrator 1 samples in phi1 and transfers in phi2, integrator 2 transfers in the next phi1.

        Returns v1, v2 and y, the output as the SAR samples it in phi2.
        """
        kin, kfb, kq, ka = self.kin, self.kfb, self.kq, self.ka

        # phi1: Cin, Cfb and Cq sample u, v2 and v1
        u_in = self.s_in * (u + noise.ktc_in)
        v2_fb = self.s_fb * (v2 + self.h2 * noise.ota2_transfer_last + noise.ktc_fb)
        v1_q = self.s_q * (1 - self.e_h1) * (v1 + self.h1 * noise.ota1_hold + noise.ktc_q)

        # phi2: integrator 1 transfers, Ca samples v1
        v1_next = v1 - self.leak1 * v1 + self.g1 * (kin * u_in - kfb * v2_fb - kq * v1_q)
        v1 = v1_next - self.e_t1 * (v1_next - v1) + self.k_sum1 * noise.ota1_transfer
        v1_a = self.s_a * (v1 + self.h1 * noise.ota1_transfer + noise.ktc_a)

        # next phi1: integrator 2 transfers
        v2_next = v2 - self.leak2 * v2 + self.g2 * ka * v1_a
        v2 = v2_next - self.e_t2 * (v2_next - v2) + self.k_sum2 * noise.ota2_transfer

        # next phi2: the SAR samples the held output from a capacitor reset to vcm
        y = (1 - self.e_h2) * (v2 + self.h2 * noise.ota2_hold)
        return v1, v2, y

    # linear analysis

    def _map(self, source):
        """The clock as matrices: state' = A state + b, y = c state + d, for one source phasor."""
        columns = [self.clock(1.0, 0.0, 0.0), self.clock(0.0, 1.0, 0.0)]
        a = np.array([[columns[0][0], columns[1][0]], [columns[0][1], columns[1][1]]], dtype=complex)
        c = np.array([columns[0][2], columns[1][2]], dtype=complex)
        v1, v2, y = source(self)
        return a, np.array([v1, v2], dtype=complex), c, complex(y)

    def transfer(self, f, source):
        """Transfer from a source to the SAR's samples at frequencies f."""
        f = np.atleast_1d(np.asarray(f, dtype=float))
        out = np.zeros(len(f), dtype=complex)
        for k, frequency in enumerate(f):
            z = np.exp(2j * np.pi * frequency / self.parameters.f_clock)
            a, b, c, d = self._map(lambda model: source(model, z))
            state = np.linalg.solve(z * np.eye(2) - a, b)
            out[k] = c @ state + d
        return out

    def signal_transfer(self, f):
        return self.transfer(f, lambda model, z: model.clock(0.0, 0.0, 1.0))

    def poles(self):
        a, *_ = self._map(lambda model: (0.0, 0.0, 0.0))
        return np.linalg.eigvals(a)

    def f0_q(self):
        p = self.poles()
        s = np.log(p[np.argmax(p.imag)]) * self.parameters.f_clock
        return abs(s) / (2 * np.pi), abs(s) / (-2 * s.real)

    def dc_gain(self):
        return abs(self.signal_transfer(1e-3)[0])

    def gain_db(self, f):
        """Gain relative to DC."""
        return 20 * np.log10(np.abs(self.signal_transfer(f)) / self.dc_gain())

    # noise

    def noise_sources(self):
        """Each noise source: its clock inputs at z, and its one-sided density at f (V^2/Hz) or a white variance."""
        p = self.parameters
        c = p.capacitors
        kt = BOLTZMANN * p.temperature
        half = p.f_clock / 2

        def ktc(units):
            # kT/C on each side in the sampling and in the transfer phase: 4 kT/C differential
            return 4 * kt / (units * p.c_unit) / half

        def sampled_thermal(tau):
            # single-pole closed loop: the virtual ground's noise bandwidth is 1/(4 tau)
            if tau <= 0:
                raise ValueError("OTA thermal noise needs every phase's closed-loop time constant")
            return p.ota_thermal / (4 * tau) / half

        def flicker(f):
            if not p.ota_flicker_f:
                return np.zeros_like(f)
            return np.exp(np.interp(np.log(f), np.log(p.ota_flicker_f), np.log(p.ota_flicker_v2hz)))

        def white(level):
            return lambda f: np.full_like(f, level)

        def with_noise(**fields):
            return lambda model, z: model.clock(0.0, 0.0, 0.0, Noise(**{
                name: (value / z if name == "ota2_transfer_last" else value) for name, value in fields.items()}))

        sources = [
            ("ktc_cin", with_noise(ktc_in=1.0), white(ktc(c.c_in))),
            ("ktc_cfb", with_noise(ktc_fb=1.0), white(ktc(c.c_fb))),
            ("ktc_cq", with_noise(ktc_q=1.0), white(ktc(c.c_q(self.test)))),
            ("ktc_ca", with_noise(ktc_a=1.0), white(ktc(c.c_a))),
        ]
        if p.ota_thermal > 0:
            sources += [
                ("ota1_thermal_transfer", with_noise(ota1_transfer=1.0), white(sampled_thermal(p.tau_transfer1))),
                ("ota1_thermal_hold", with_noise(ota1_hold=1.0), white(sampled_thermal(p.tau_hold1))),
                ("ota2_thermal_transfer", with_noise(ota2_transfer=1.0, ota2_transfer_last=1.0),
                 white(sampled_thermal(p.tau_transfer2))),
                ("ota2_thermal_hold", with_noise(ota2_hold=1.0), white(sampled_thermal(p.tau_hold2))),
            ]
        if p.ota_flicker_f:
            # flicker is slow beside a clock, so every sampling instant of a clock sees one value
            sources += [
                ("ota1_flicker", with_noise(ota1_transfer=1.0, ota1_hold=1.0), flicker),
                ("ota2_flicker", with_noise(ota2_transfer=1.0, ota2_transfer_last=1.0, ota2_hold=1.0), flicker),
            ]
        return sources

    def output_noise(self, band=BAND, points=400):
        """Integrated output noise in the band, V^2, by source."""
        f = np.geomspace(band[0], band[1], points)
        shares = {}
        for name, source, density in self.noise_sources():
            spectrum = np.abs(self.transfer(f, source)) ** 2 * density(f)
            shares[name] = float(np.sum((spectrum[1:] + spectrum[:-1]) / 2 * np.diff(f)))
        return shares

    # test mode

    def decision_time(self, overdrive):
        p = self.parameters
        return p.decision_t0 + p.decision_tau * math.log(1.0 / max(abs(overdrive), 1e-300))

    def relay_loop(self, clocks=2000, first=1.0):
        """The test loop: u = +/- v_ref by the sign of v1 strobed at the end of phi2.

        A decision that is ready in time steers the input capacitors in the next phi1; a later one
        acts a clock later, unless the next strobe's decision is on time and overrides it.
        """
        p = self.parameters
        v1 = v2 = 0.0
        applied, pending = first, None
        record = np.zeros((clocks, 3))
        for n in range(clocks):
            v1, v2, _ = self.clock(v1, v2, p.v_ref * applied)
            overdrive = v1 - p.comparator_offset
            decision = 1.0 if overdrive > 0 else -1.0
            if self.decision_time(overdrive) <= p.decision_available:
                applied, pending = decision, None
            else:
                if pending is not None:
                    applied = pending
                pending = decision
            record[n] = v1, v2, decision
        return record


def flicker_sequence(parameters, clocks, rng):
    """A sampled flicker noise with the OTA's tabulated input-referred density."""
    p = parameters
    f = np.fft.rfftfreq(clocks, 1 / p.f_clock)
    density = np.zeros_like(f)
    density[1:] = np.exp(np.interp(np.log(f[1:]), np.log(p.ota_flicker_f), np.log(p.ota_flicker_v2hz)))
    white = rng.standard_normal(clocks)
    # unit white noise has a one-sided density of 1/(fs/2)
    return np.fft.irfft(np.fft.rfft(white) * np.sqrt(density * p.f_clock / 2), clocks)


def simulate(parameters, u, seed=1, noisy=True):
    """The SAR's samples for the input sequence u, with every noise source drawn from a fixed seed."""
    p = parameters
    biquad = Biquad(p)
    clocks = len(u)
    rng = np.random.default_rng(seed)
    kt = BOLTZMANN * p.temperature
    c = p.capacitors
    zero = np.zeros(clocks)

    def white(variance):
        return rng.standard_normal(clocks) * math.sqrt(variance) if noisy and variance > 0 else zero

    def thermal(tau):
        return white(p.ota_thermal / (4 * tau)) if p.ota_thermal > 0 else zero

    ktc = {name: white(4 * kt / (units * p.c_unit))
           for name, units in (("ktc_in", c.c_in), ("ktc_fb", c.c_fb), ("ktc_q", c.c_q()), ("ktc_a", c.c_a))}
    flicker1 = flicker_sequence(p, clocks, rng) if noisy and p.ota_flicker_f else zero
    flicker2 = flicker_sequence(p, clocks, rng) if noisy and p.ota_flicker_f else zero
    ota1_transfer = thermal(p.tau_transfer1) + flicker1
    ota1_hold = thermal(p.tau_hold1) + flicker1
    ota2_transfer = thermal(p.tau_transfer2) + flicker2
    ota2_hold = thermal(p.tau_hold2) + flicker2

    v1 = v2 = 0.0
    y = np.zeros(clocks)
    for n in range(clocks):
        noise = Noise(ktc["ktc_in"][n], ktc["ktc_fb"][n], ktc["ktc_q"][n], ktc["ktc_a"][n],
                      ota1_transfer[n], ota1_hold[n], ota2_transfer[n], ota2_transfer[n - 1] if n else 0.0,
                      ota2_hold[n])
        v1, v2, y[n] = biquad.clock(v1, v2, u[n], noise)
    return y


@dataclass
class TestPeriod:
    period_clocks: float
    fosc_khz: float
    edge_pct: float
    v1_peak: float
    record: np.ndarray = field(repr=False, default=None)


def period_at(parameters, scale=1.0, clocks=2000):
    return relay_period_clocks(Biquad(parameters, test=True, scale=scale).relay_loop(clocks))


def test_period(parameters, edge=True):
    """Test-mode oscillation period, with the pole-frequency shift in % that moves it by a step."""
    biquad = Biquad(parameters, test=True)
    record = biquad.relay_loop()
    period = relay_period_clocks(record)
    edge_pct = period_edge_pct(parameters, period) if edge and math.isfinite(period) else math.nan
    return TestPeriod(period, parameters.f_clock / period / 1e3, edge_pct,
                      float(np.max(np.abs(record[400:, 0]))), record)


def period_edge_pct(parameters, period, reach=0.1, step=0.0025, halvings=12):
    """Smallest shift of the pole frequency, at constant Q, that changes the period.

    Signed: positive when the nearest step edge lies above the present pole frequency.
    """
    found = []
    for direction in (1, -1):
        inside, outside = 0.0, None
        shift = step
        while shift <= reach:
            if period_at(parameters, 1 + direction * shift) != period:
                outside = shift
                break
            inside = shift
            shift += step
        if outside is None:
            continue
        for _ in range(halvings):
            middle = (inside + outside) / 2
            if period_at(parameters, 1 + direction * middle) != period:
                outside = middle
            else:
                inside = middle
        found.append(direction * outside)
    if not found:
        return math.nan
    return 100 * min(found, key=abs)


def figures(parameters):
    """The figures of the model bench, name to value."""
    normal = Biquad(parameters)
    f0, q = normal.f0_q()
    result = {
        "f0_khz": f0 / 1e3,
        "q": q,
        "gain_50k_db": float(normal.gain_db(50e3)[0]),
        "dc_gain_db": 20 * math.log10(normal.dc_gain()),
    }
    shares = normal.output_noise()
    total = sum(shares.values())
    result["noise_uvrms"] = 1e6 * math.sqrt(total)
    groups = {
        "noise_ktc_uvrms": ("ktc_cin", "ktc_cfb", "ktc_cq", "ktc_ca"),
        "noise_ktc_cin_uvrms": ("ktc_cin",),
        "noise_ktc_cfb_uvrms": ("ktc_cfb",),
        "noise_ktc_cq_uvrms": ("ktc_cq",),
        "noise_ktc_ca_uvrms": ("ktc_ca",),
        "noise_ota1_thermal_uvrms": ("ota1_thermal_transfer", "ota1_thermal_hold"),
        "noise_ota2_thermal_uvrms": ("ota2_thermal_transfer", "ota2_thermal_hold"),
        "noise_ota1_flicker_uvrms": ("ota1_flicker",),
        "noise_ota2_flicker_uvrms": ("ota2_flicker",),
    }
    for name, members in groups.items():
        result[name] = 1e6 * math.sqrt(sum(shares.get(member, 0.0) for member in members))
    period = test_period(parameters)
    result["period_clocks"] = period.period_clocks
    result["fosc_khz"] = period.fosc_khz
    result["period_edge_pct"] = period.edge_pct
    result["test_v1_peak_v"] = period.v1_peak
    return result
