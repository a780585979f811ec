"""The regulator's small-signal equations: loop gain, output impedance, supply rejection, noise."""

from dataclasses import dataclass, field

import numpy as np

from .blocks import (Amplifier, BiasLines, CurrentBuffer, Divider, FeedForward, Follower, OutputCapacitor,
                     PassDevice)
from .network import Network

NODES = ("vin", "pbias", "nbias", "v2", "v2buf", "v1", "x", "gate", "vout", "fb")
INNER = {"x": "buffer", "gate": "feed_forward"}   # nodes inside one block, by the block
SUPPLY = ("vin", "pbias", "nbias")
SIGNAL = ("v2", "v2buf", "v1", "vout", "fb")
BOLTZMANN = 1.380649e-23


@dataclass
class ResidualPath:
    """What a block's bench measured from one net into another beyond the block's figures.

    Mostly the lag of the current buffer's large gates and of the bias core behind VIN, which no
    single capacitance describes; interpolated in log frequency between the bench's points."""
    block: str
    row: str
    column: str
    frequency: np.ndarray
    values: np.ndarray

    def at(self, hz):
        position = np.log10(self.frequency)
        where = np.log10(hz)
        return np.interp(where, position, self.values.real) + 1j * np.interp(where, position, self.values.imag)


@dataclass
class Regulator:
    amplifier: Amplifier
    buffer: CurrentBuffer
    follower: Follower
    pass_device: PassDevice
    feed_forward: FeedForward
    divider: Divider
    output: OutputCapacitor
    bias: BiasLines
    residuals: list = field(default_factory=list)

    ROLES = ("amplifier", "buffer", "follower", "pass_device", "feed_forward", "divider", "output", "bias")

    def stamp(self, role, n, s):
        """One block's terms in Kirchhoff's current law, from its own figures."""
        if role == "amplifier":
            # FB to V2, C2 and the output to VIN and ground
            a = self.amplifier
            n.transadmittance("v2", "gnd", "fb", "gnd", a.transconductance(s))
            n.admittance("v2", "gnd", a.g_gnd + s * a.c_gnd)
            n.admittance("v2", "vin", a.g_vin + s * a.c2)
            n.admittance("fb", "gnd", s * a.c_fb)
        elif role == "buffer":
            # VOUT through Cc into x, the common-gate device from x to V2
            b = self.buffer
            n.admittance("vout", "x", s * b.cc)
            n.admittance("x", "gnd", b.g_x + s * b.c_x)
            n.transadmittance("v2", "x", "x", "gnd", b.gm_cg)
            n.admittance("v2", "gnd", b.g_gnd + s * b.c_gnd)
            n.admittance("v2", "vin", b.g_vin + s * b.c_vin)
        elif role == "follower":
            # V2 to V1, and the follower's source biased from PBIAS
            f = self.follower
            n.transadmittance("v1", "gnd", "v2buf", "v1", f.gm)
            n.admittance("v2buf", "v1", s * f.c_gs)
            n.admittance("v2buf", "gnd", s * f.c_in)
            n.admittance("v1", "gnd", f.g_gnd + s * f.c_gnd)
            n.admittance("v1", "vin", f.g_vin + s * f.c_vin)
            n.transadmittance("v1", "gnd", "vin", "pbias", f.gm_source - s * f.c_source)
        elif role == "pass_device":
            # VIN is its source and body
            p = self.pass_device
            n.transadmittance("vout", "vin", "v1", "vin", -p.gm + s * p.c_dg)
            n.transadmittance("vout", "vin", "vout", "vin", -(p.gds + s * (p.c_dg + p.c_db)))
            n.transadmittance("v1", "vin", "v1", "vin", -s * (p.c_gs + p.c_gd))
            n.transadmittance("v1", "vin", "vout", "vin", s * p.c_gd)
        elif role == "feed_forward":
            # V1 through the coupling capacitor onto Mf's gate, Mf sinks from VOUT
            m = self.feed_forward
            n.admittance("v1", "gate", s * m.c_couple)
            n.admittance("gate", "gnd", m.g_gate + s * m.c_gate)
            n.transadmittance("gnd", "vout", "gate", "gnd", m.gm)
            n.admittance("vout", "gnd", m.g_out + s * m.c_out)
            n.transadmittance("gate", "gnd", "nbias", "gnd", m.g_gate * m.k_bias)
            n.transadmittance("gnd", "vout", "nbias", "gnd", m.g_bias)
        elif role == "divider":
            d = self.divider
            n.admittance("vout", "fb", d.g_upper + s * d.c_upper)
            n.admittance("fb", "gnd", d.g_lower + s * d.c_lower)
            n.admittance("vout", "gnd", s * d.c_vout)
        elif role == "output":
            n.admittance("vout", "gnd", s * self.output.c)
        elif role == "bias":
            # PBIAS follows VIN through the bias core's diode and its bypass
            for row in BiasLines.NETS:
                for column in BiasLines.COLUMNS:
                    n.transadmittance(row, "gnd", column, "gnd", self.bias.admittance(row, column, s))
        else:
            raise ValueError(f"no block {role}")

    def network(self, s):
        """Kirchhoff's current law at every node: each block's figures, then what they leave out."""
        n = Network(NODES)
        for role in self.ROLES:
            self.stamp(role, n, s)
        hz = (s / (2j * np.pi)).real
        for path in self.residuals:
            n.transadmittance(path.row, "gnd", path.column, "gnd", path.at(hz))
        return n

    def figures_alone(self):
        """The same regulator without the residual paths: what the named figures explain."""
        return Regulator(**{**self.__dict__, "residuals": []})

    def block_admittance(self, role, hz, column):
        """Current that one block's figures send into each outer node per volt on column, the rest held."""
        s = 2j * np.pi * hz
        n = Network(NODES)
        self.stamp(role, n, s)
        held = [node for node in NODES if node not in INNER]
        sources = {node: n.voltage_source(node, "gnd", 1.0 if node == column else 0.0) for node in held}
        for node in INNER:
            if role != INNER[node]:
                n.admittance(node, "gnd", 1.0)
        _, currents = n.solve()
        return {node: currents[index] for node, index in sources.items()}

    def _solve(self, hz, supply=0.0, vout_held=False, inject=None, v2_source=0.0, v2_current=0.0):
        s = 2j * np.pi * hz
        n = self.network(s)
        n.voltage_source("vin", "gnd", supply)
        v2_link = n.voltage_source("v2buf", "v2", v2_source)
        held = n.voltage_source("vout", "gnd", 0.0) if vout_held else None
        if inject:
            n.current(inject, 1.0)
        if v2_current:
            n.current("v2", v2_current)
        voltages, currents = n.solve()
        return voltages, currents, v2_link, held

    def supply_rejection_db(self, hz):
        """Ripple at VIN over ripple at VOUT, loop closed, in dB."""
        return np.array([-20 * np.log10(abs(self._solve(f, supply=1.0)[0]["vout"])) for f in np.atleast_1d(hz)])

    def gate_errors(self, hz):
        """V2 against VIN and V1 against V2, per volt of ripple, loop closed (as the psrr bench)."""
        voltages = self._solve(hz, supply=1.0)[0]
        return abs(1 - voltages["v2"]), abs(voltages["v2"] - voltages["v1"])

    def output_impedance(self, hz):
        """VOUT per ampere drawn from it, loop closed."""
        return -self._solve(hz, inject="vout")[0]["vout"]

    def supply_current_held(self, hz):
        """Current that one volt of ripple at VIN drives into VOUT when VOUT is held.

        With the output impedance Z, the rejection is 1 / |Z I|: the pass device's gate error
        times its gm, plus its gds, makes nearly all of I."""
        voltages, currents, _, held = self._solve(hz, supply=1.0, vout_held=True)
        return currents[held], voltages

    def loop_gain(self, hz):
        """Return ratio at V2 by double injection, as the loop bench takes it."""
        gains = []
        for f in np.atleast_1d(hz):
            voltages = self._solve(f, v2_source=1.0)[0]
            by_voltage = -voltages["v2"] / voltages["v2buf"]
            _, currents, link, _ = self._solve(f, v2_current=1.0)
            through = currents[link]
            by_current = (1 + through) / -through
            gains.append((by_voltage * by_current - 1) / (by_voltage + by_current + 2))
        return np.array(gains)

    def transimpedance_to_vout(self, node, hz):
        """VOUT per ampere of noise current into node, loop closed."""
        return self._solve(hz, inject=node)[0]["vout"]


def phase_margin(hz, gain):
    """Margin at the first and the last unity-gain crossing, the smaller of the two, in degrees.

    A loop with no crossing, or with positive feedback, has no margin and raises."""
    magnitude = 20 * np.log10(abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if gain[0].real <= 0:
        raise ValueError("the loop gain is not positive at the lowest frequency, so the feedback is not negative")
    falling = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    if falling.size == 0:
        raise ValueError("the loop gain never falls through unity")
    margins, crossings = [], []
    for k in (falling[0], falling[-1]):
        share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        log_hz = np.log10(hz[k]) + share * (np.log10(hz[k + 1]) - np.log10(hz[k]))
        crossings.append(10 ** log_hz)
        margins.append(180 + phase[k] + share * (phase[k + 1] - phase[k]))
    worst = int(np.argmin(margins))
    return margins[worst], crossings[worst]


def noise_contributions(regulator, hz, sources):
    """Each source's output noise density, V/sqrt(Hz): sources maps a name to (node, A^2/Hz over hz).

    The transfer to VOUT is taken once for each node, however many sources share it."""
    transfers = {}
    contributions = {}
    for name, (node, density) in sources.items():
        if node not in transfers:
            transfers[node] = np.array([abs(regulator.transimpedance_to_vout(node, f)) for f in hz])
        contributions[name] = transfers[node] * np.sqrt(np.asarray(density))
    return contributions


def output_noise(regulator, hz, densities):
    """Output noise density, V/sqrt(Hz), from each block's noise current into its node.

    densities maps a node to A^2/Hz over hz; the blocks' noise is taken as uncorrelated."""
    contributions = noise_contributions(regulator, hz, {node: (node, density) for node, density in densities.items()})
    total = np.zeros(len(hz))
    for part in contributions.values():
        total += part ** 2
    return np.sqrt(total)


def integrated_noise(hz, density, low, high):
    """RMS of a density over [low, high] Hz by the trapezoid rule on the given points."""
    band = (hz >= low) & (hz <= high)
    if band.sum() < 2:
        raise ValueError("too few points in the noise band")
    return float(np.sqrt(np.trapezoid(np.asarray(density)[band] ** 2, hz[band])))


def resistor_noise(ohms, kelvin):
    """Thermal noise current density of a resistor, A^2/Hz."""
    return 4 * BOLTZMANN * kelvin / ohms
