"""Each block's small-signal figures, taken from its own bench.

A block bench gives, for every net of the block and every driven net, the current that the
block sends into the net per volt (characterise.measure). PBIAS is driven together with VIN,
because every supply-side source is biased from VIN; NBIAS, KICK and VREF are quiet. Conductances
are read at the lowest frequency and capacitances at the model's reference frequency, 1 MHz."""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

REFERENCE_HZ = 1e6


class FitError(RuntimeError):
    pass


class Bench:
    """One block's admittances, with VIN and PBIAS driven as one."""

    def __init__(self, frequency, admittance, probe=None):
        self.frequency = np.asarray(frequency, float)
        self.admittance = admittance
        self.probe = probe or {}
        if self.frequency.size < 2 or self.frequency[0] > 100:
            raise FitError("a block bench must start at 100 Hz or lower")
        self.low = 0
        self.reference = int(np.argmin(abs(self.frequency - REFERENCE_HZ)))
        if abs(self.frequency[self.reference] / REFERENCE_HZ - 1) > 1e-3:
            raise FitError("a block bench must hold the reference frequency")

    def _column(self, table, row, column):
        if column == "vin":
            parts = [table.get((row, "vin")), table.get((row, "pbias"))]
            if parts[0] is None:
                raise FitError(f"no current into {row} for the VIN column")
            return parts[0] + (parts[1] if parts[1] is not None else 0)
        if (row, column) not in table:
            raise FitError(f"no current into {row} for the {column} column")
        return table[(row, column)]

    def y(self, row, column):
        return self._column(self.admittance, row, column)

    def v(self, inner, column):
        return self._column(self.probe, inner, column)

    def g(self, values):
        """Conductance: the real part at the lowest frequency."""
        return float(values[self.low].real)

    def c(self, values, at=None):
        """Capacitance: the imaginary part over omega at the reference frequency."""
        k = self.reference if at is None else at
        return float(values[k].imag / (2 * np.pi * self.frequency[k]))

    def at_hz(self, hz):
        return int(np.argmin(abs(self.frequency - hz)))


@dataclass
class Amplifier:
    gm: float          # FB to V2, at low frequency
    mirror_hz: float   # the PMOS mirror's pole
    g_gnd: float       # output conductance to ground (pair and cascodes)
    g_vin: float       # output conductance to VIN (mirror)
    c_gnd: float       # V2 to ground
    c2: float          # V2 to VIN: C2 and the mirror's output
    c_fb: float        # input capacitance that loads FB

    def transconductance(self, s):
        """Half the pair's current reaches V2 directly and half through the mirror."""
        mirror = 2 * np.pi * self.mirror_hz
        return self.gm * (1 + mirror / (s + mirror)) / 2

    @classmethod
    def fit(cls, bench):
        gain = bench.y("v2", "fb")
        gm = bench.g(gain)
        band = (bench.frequency >= 1e3) & (bench.frequency <= REFERENCE_HZ)
        if gm <= 0 or band.sum() < 3:
            raise FitError(f"amplifier: transconductance {gm:.3g} S, or too few points to fit its mirror")

        def misfit(log_hz):
            s = 2j * np.pi * bench.frequency[band]
            mirror = 2 * np.pi * 10 ** log_hz[0]
            error = gm * (1 + mirror / (s + mirror)) / 2 - gain[band]
            return np.concatenate([error.real, error.imag]) / gm

        mirror_hz = 10 ** least_squares(misfit, [5.0], bounds=([2.0], [9.0])).x[0]
        to_vin = bench.y("v2", "vin")
        total = bench.y("v2", "v2") + to_vin
        return cls(gm, mirror_hz, -bench.g(total), bench.g(to_vin), -bench.c(total), bench.c(to_vin),
                   -bench.c(bench.y("fb", "fb")))


@dataclass
class CurrentBuffer:
    gm_cg: float       # common-gate device, x to V2
    g_x: float         # the sink's conductance at x
    cc: float          # Miller capacitor, VOUT to x
    c_x: float         # x to ground
    g_gnd: float       # V2 to ground (common-gate drain)
    g_vin: float       # V2 to VIN (source)
    c_gnd: float
    c_vin: float

    def input_pole_hz(self):
        return (self.gm_cg + self.g_x) / (2 * np.pi * (self.cc + self.c_x))

    @classmethod
    def fit(cls, bench):
        # x against VOUT: 1/H = (gm + g_x)/(s Cc) + (Cc + C_x)/Cc
        k = bench.reference
        omega = 2 * np.pi * bench.frequency[k]
        cc = -bench.c(bench.y("vout", "vout"), at=bench.low)
        inverse = 1 / bench.v("x", "vout")[k]
        c_x = cc * (inverse.real - 1)
        g_total = -omega * cc * inverse.imag
        gm_cg = float((bench.y("v2", "vout")[k] / bench.v("x", "vout")[k]).real)
        if cc <= 0 or gm_cg <= 0:
            raise FitError(f"current buffer: Cc {cc:.3g} F, gm {gm_cg:.3g} S")
        to_vin = bench.y("v2", "vin")
        total = bench.y("v2", "v2") + to_vin
        return cls(gm_cg, g_total - gm_cg, cc, c_x, -bench.g(total), bench.g(to_vin),
                   -bench.c(total), bench.c(to_vin))


@dataclass
class Follower:
    gm: float          # V2 to V1
    c_gs: float        # V2 to V1, the follower's gate
    c_in: float        # V2 to ground, the rest of its gate
    g_gnd: float       # V1 to ground
    g_vin: float       # V1 to VIN (the follower's source)
    c_gnd: float       # V1 to ground
    c_vin: float       # V1 to VIN
    gm_source: float   # its source's current into V1 per volt of PBIAS below VIN
    c_source: float    # its source's gate to V1

    @classmethod
    def fit(cls, bench):
        gm = bench.g(bench.y("v1", "v2buf"))
        if gm <= 0:
            raise FitError(f"follower: transconductance {gm:.3g} S")
        c_gs = bench.c(bench.y("v2buf", "v1"))
        to_vin = bench.y("v1", "vin")
        rest = bench.y("v1", "v1") + bench.y("v1", "v2buf") + to_vin
        c_in = -bench.c(bench.y("v2buf", "v2buf") + bench.y("v2buf", "vin")) - c_gs
        source = bench.y("v1", "pbias")
        return cls(gm, c_gs, c_in, -bench.g(rest), bench.g(to_vin), -bench.c(rest), bench.c(to_vin),
                   -bench.g(source), bench.c(source))


@dataclass
class PassDevice:
    gm: float          # V1 to VOUT
    gds: float
    c_gs: float        # gate charge per source-gate volt
    c_gd: float        # gate charge per drain volt
    c_dg: float        # drain charge per gate volt (the charge model is not reciprocal)
    c_db: float        # drain to VIN

    @classmethod
    def fit(cls, bench):
        to_gate = bench.y("vout", "v1")
        gm = -bench.g(to_gate)
        if gm <= 0:
            raise FitError(f"pass device: transconductance {gm:.3g} S")
        c_dg = bench.c(to_gate)
        drain = bench.y("vout", "vout")
        c_gd = bench.c(bench.y("v1", "vout"))
        c_gs = bench.c(bench.y("v1", "vin"))
        return cls(gm, -bench.g(drain), c_gs, c_gd, c_dg, -bench.c(drain) - c_dg)


@dataclass
class FeedForward:
    gm: float          # Mf, its gate to VOUT
    c_couple: float    # V1 to Mf's gate
    c_gate: float      # Mf's gate to ground
    g_gate: float      # the pseudo-resistor
    g_out: float       # at VOUT
    c_out: float
    k_bias: float = 0.0   # Mf's gate at rest per volt of NBIAS, through its pseudo-resistor
    g_bias: float = 0.0   # the private NBIAS copy's own sink from VOUT

    def coupling(self, s):
        return s * self.c_couple / (self.g_gate + s * (self.c_couple + self.c_gate))

    @classmethod
    def fit(cls, bench):
        k = bench.reference
        s = 2j * np.pi * bench.frequency[k]
        gate = bench.v("gate", "v1")
        gm = float((-bench.y("vout", "v1")[k] / gate[k]).real)
        c_couple = float((-bench.y("v1", "v1")[k] / (s * (1 - gate[k]))).real)
        if gm <= 0 or c_couple <= 0:
            raise FitError(f"feed-forward: gm {gm:.3g} S, coupling {c_couple:.3g} F")

        # the gate's rest conductance where the coupling turns, near 10 kHz
        corner = bench.at_hz(1e4)
        inverse = 1 / gate[corner]
        c_gate = c_couple * (1 / gate[k]).real - c_couple
        g_gate = -2 * np.pi * bench.frequency[corner] * c_couple * inverse.imag
        out = bench.y("vout", "vout")
        k_bias = bench.g(bench.v("gate", "nbias"))
        g_bias = -bench.g(bench.y("vout", "nbias")) - gm * k_bias
        return cls(gm, c_couple, c_gate, g_gate, -bench.g(out), -bench.c(out), k_bias, g_bias)


@dataclass
class Divider:
    g_upper: float
    c_upper: float
    g_lower: float
    c_lower: float
    c_vout: float      # the strings' capacitance to ground, lumped at VOUT

    def ratio(self, s, c_fb=0.0):
        upper = self.g_upper + s * self.c_upper
        return upper / (upper + self.g_lower + s * (self.c_lower + c_fb))

    @classmethod
    def fit(cls, bench):
        upper = bench.y("vout", "fb")
        lower = -(bench.y("fb", "fb") + upper)
        if bench.g(upper) <= 0 or bench.g(lower) <= 0:
            raise FitError("divider: a string conducts nothing")
        return cls(bench.g(upper), bench.c(upper), bench.g(lower), bench.c(lower),
                   -bench.c(bench.y("vout", "vout") + upper))


@dataclass
class BiasLines:
    """PBIAS and NBIAS as the bias core drives them and every gate on them loads them.

    Each entry is the current into a bias net per volt on VIN, PBIAS or NBIAS, as a conductance
    and a capacitance, summed over every block's bench."""
    conductance: dict
    capacitance: dict

    NETS = ("pbias", "nbias")
    COLUMNS = ("vin", "pbias", "nbias")

    def admittance(self, row, column, s):
        return self.conductance[(row, column)] + s * self.capacitance[(row, column)]

    @classmethod
    def fit(cls, benches):
        if not benches:
            raise FitError("bias lines: no block bench")
        first = benches[0]
        conductance, capacitance = {}, {}
        for row in cls.NETS:
            for column in cls.COLUMNS:
                total = sum(bench.admittance.get((row, column), 0) for bench in benches)
                if np.isscalar(total):
                    raise FitError(f"bias lines: no bench drives {column} into {row}")
                conductance[(row, column)] = first.g(total)
                capacitance[(row, column)] = first.c(total)

        # each bias net must rest on its own source
        for row in cls.NETS:
            if conductance[(row, row)] >= 0:
                raise FitError(f"bias lines: {row} has no conductance of its own")
        return cls(conductance, capacitance)


@dataclass
class OutputCapacitor:
    c: float

    @classmethod
    def fit(cls, bench):
        return cls(-bench.c(bench.y("vout", "vout")))


def coupling(bench, inner, nodes):
    """How a net inside a block moves with each of the model's nodes, at the reference frequency."""
    return {node: complex(bench.v(inner, column)[bench.reference]) for column, node in nodes.items()}
