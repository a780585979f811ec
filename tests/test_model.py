"""The model's measurement code against known answers."""
import dataclasses
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from model import characterise, design, spice  # noqa: E402
from model.blocks import (Amplifier, Bench, BiasLines, CurrentBuffer, Divider, FeedForward, FitError,  # noqa: E402
                          Follower, OutputCapacitor, PassDevice, coupling)
from model.build import residual_paths  # noqa: E402
from model.network import Network  # noqa: E402
from model.regulator import (BOLTZMANN, NODES, Regulator, ResidualPath, integrated_noise,  # noqa: E402
                             output_noise, phase_margin, resistor_noise)

# the block benches' grid, and a coarser one for benches of every block at once
GRID = np.logspace(1, 8, 71)
COARSE = np.logspace(1, 8, 15)

# figures with no two alike, so a swapped pair shows
FIGURES = {
    "amplifier": Amplifier(gm=2.4e-6, mirror_hz=3.3e5, g_gnd=1.5e-9, g_vin=0.7e-9, c_gnd=0.35e-12,
                           c2=1.8e-12, c_fb=0.12e-12),
    "buffer": CurrentBuffer(gm_cg=4e-6, g_x=0.3e-6, cc=0.9e-12, c_x=0.25e-12, g_gnd=2e-9, g_vin=1e-9,
                            c_gnd=0.15e-12, c_vin=0.22e-12),
    "follower": Follower(gm=8e-6, c_gs=0.2e-12, c_in=0.05e-12, g_gnd=3e-8, g_vin=1e-8, c_gnd=0.4e-12,
                         c_vin=0.3e-12, gm_source=5e-7, c_source=0.06e-12),
    "pass_device": PassDevice(gm=1.5e-3, gds=2e-5, c_gs=3e-12, c_gd=0.4e-12, c_dg=0.7e-12, c_db=1.1e-12),
    "feed_forward": FeedForward(gm=1e-5, c_couple=0.5e-12, c_gate=0.1e-12, g_gate=2e-8, g_out=1e-7,
                                c_out=0.2e-12, k_bias=0.35, g_bias=4e-7),
    "divider": Divider(g_upper=2.5e-7, c_upper=0.08e-12, g_lower=3.1e-7, c_lower=0.11e-12, c_vout=0.3e-12),
    "output": OutputCapacitor(c=1.3e-9),
}
FITS = {"amplifier": Amplifier, "buffer": CurrentBuffer, "follower": Follower, "pass_device": PassDevice,
        "feed_forward": FeedForward, "divider": Divider, "output": OutputCapacitor}

# the bias core's conductances and the gates' and bypass capacitors' loads, kept apart to fit them over two benches
CORE = {("pbias", "vin"): 1.0e-6, ("pbias", "pbias"): -1.3e-6, ("pbias", "nbias"): 0.2e-6,
        ("nbias", "vin"): 0.05e-6, ("nbias", "pbias"): -0.4e-6, ("nbias", "nbias"): -0.9e-6}
LOADS = {("pbias", "vin"): 2e-12, ("pbias", "pbias"): -2.6e-12, ("pbias", "nbias"): 0.15e-12,
         ("nbias", "vin"): 0.03e-12, ("nbias", "pbias"): 0.07e-12, ("nbias", "nbias"): -1.1e-12}

# nets inside a block, left free on its bench
INNER = {"buffer": ("x",), "feed_forward": ("gate",)}

# the figure whose sign each fit checks
SIGNED = {"amplifier": "gm", "buffer": "gm_cg", "follower": "gm", "pass_device": "gm", "feed_forward": "gm",
          "divider": "g_upper"}


def quiet(kind):
    return kind(*[0.0] * len(dataclasses.fields(kind)))


def bias_lines(conductance=None, capacitance=None):
    """Bias lines with every entry zero but those given."""
    keys = [(row, column) for row in BiasLines.NETS for column in BiasLines.COLUMNS]
    return BiasLines({key: (conductance or {}).get(key, 0.0) for key in keys},
                     {key: (capacitance or {}).get(key, 0.0) for key in keys})


def alone(role, figures):
    """A regulator in which only one block has figures."""
    parts = {name: quiet(kind) for name, kind in FITS.items()}
    parts["bias"] = bias_lines()
    parts[role] = figures
    return Regulator(**parts)


def whole():
    return Regulator(**FIGURES, bias=bias_lines(CORE, LOADS))


def bench_of(regulator, free=(), frequency=GRID):
    """A block bench read from the regulator's own stamps, with every node but the free ones held by a source."""
    driven = [node for node in NODES if node not in free]
    admittance = {(net, column): np.zeros(len(frequency), complex) for net in driven for column in driven}
    probe = {(inner, column): np.zeros(len(frequency), complex) for inner in free for column in driven}
    for k, hz in enumerate(frequency):
        for column in driven:
            network = regulator.network(2j * np.pi * hz)
            sources = {net: network.voltage_source(net, "gnd", 1.0 if net == column else 0.0) for net in driven}
            voltages, currents = network.solve()
            for net in driven:
                admittance[(net, column)][k] = currents[sources[net]]
            for inner in free:
                probe[(inner, column)][k] = voltages[inner]
    return Bench(frequency, admittance, probe)


def near(expected, rel):
    """Compare by relative tolerance only, because pytest's default absolute 1e-12 passes any figure in farads."""
    return pytest.approx(expected, rel=rel, abs=0)


def assert_figures(found, expected, rel=1e-5):
    for name, value in dataclasses.asdict(expected).items():
        assert getattr(found, name) == near(value, rel), name


def one_pole(hz, gain, pole_hz):
    return gain / (1 + 1j * hz / pole_hz)


# networks

def test_resistor_divider_and_source_current():
    network = Network(["in", "mid"])
    network.admittance("in", "mid", 1 / 1e3)
    network.admittance("mid", "gnd", 1 / 3e3)
    source = network.voltage_source("in", "gnd", 1.0)
    voltages, currents = network.solve()
    assert voltages["mid"] == near(0.75, 1e-12)

    # a source's current is counted from its plus terminal through it, so 0.25 mA delivered reads negative
    assert currents[source] == near(-0.25e-3, 1e-12)


@pytest.mark.parametrize("upper, lower", [(1e-12, 3e-12), (3e-12, 1e-12)])
def test_capacitive_divider(upper, lower):
    for hz in (1e3, 1e6):
        s = 2j * np.pi * hz
        network = Network(["in", "mid"])
        network.admittance("in", "mid", s * upper)
        network.admittance("mid", "gnd", s * lower)
        network.voltage_source("in", "gnd", 1.0)
        voltages, _ = network.solve()
        assert voltages["mid"] == near(upper / (upper + lower), 1e-12)


def test_transconductance_sign():
    gm, ohms = 2e-4, 5e3
    for into, out_of, expected in (("gnd", "drain", -gm * ohms), ("drain", "gnd", gm * ohms)):
        network = Network(["gate", "drain"])
        network.transadmittance(into, out_of, "gate", "gnd", gm)
        network.admittance("drain", "gnd", 1 / ohms)
        network.voltage_source("gate", "gnd", 1.0)
        voltages, _ = network.solve()
        assert voltages["drain"] == near(expected, 1e-12)


def test_current_into_a_node():
    network = Network(["out"])
    network.admittance("out", "gnd", 1 / 2e3)
    network.current("out", 1e-3)
    voltages, _ = network.solve()
    assert voltages["out"] == near(2.0, 1e-12)


# phase margin

def test_one_pole_loop():
    hz = np.logspace(0, 8, 801)
    margin, crossing = phase_margin(hz, one_pole(hz, 1e3, 100.0))
    assert crossing == near(1e5, 1e-3)
    assert margin == pytest.approx(180 - np.degrees(np.arctan(1e3)), abs=0.05)
    assert margin == pytest.approx(90, abs=0.1)


def test_two_pole_loop():
    # second pole at the one-pole crossover: the textbook 51.8 degrees
    hz = np.logspace(0, 9, 901)
    gain, first, second = 1e5, 10.0, 1e6
    margin, crossing = phase_margin(hz, one_pole(hz, gain, first) / (1 + 1j * hz / second))

    # |L| = 1 where (1 + f^2/f1^2)(1 + f^2/f2^2) = A^2, a quadratic in f^2
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2
    expected_hz = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    expected = 180 - np.degrees(np.arctan(expected_hz / first) + np.arctan(expected_hz / second))
    assert crossing == near(expected_hz, 2e-3)
    assert margin == pytest.approx(expected, abs=0.2)
    assert margin == pytest.approx(51.8, abs=0.3)


def test_three_pole_loop_is_unstable():
    # three poles at 1 kHz and a gain of 25 cross unity at 2.748 kHz, 210 degrees behind
    hz = np.logspace(0, 6, 601)
    margin, crossing = phase_margin(hz, 25 / (1 + 1j * hz / 1e3) ** 3)
    expected_hz = 1e3 * np.sqrt(25 ** (2 / 3) - 1)
    assert crossing == near(expected_hz, 2e-3)
    assert margin == pytest.approx(180 - 3 * np.degrees(np.arctan(expected_hz / 1e3)), abs=0.2)
    assert margin == pytest.approx(-30, abs=0.3)


@pytest.mark.parametrize("first_deg, last_deg", [(30.0, 60.0), (60.0, 30.0)])
def test_worse_of_two_crossings(first_deg, last_deg):
    # falls through unity at 10^3.03 and 10^6.27 Hz, back above it between 10^5.11 and 10^6.27,
    # with the phase falling from zero at 1 Hz so that the feedback is negative
    hz = np.logspace(0, 8, 801)
    u = np.log10(hz)
    gain_db = -20 * (u - 3.03) * (u - 5.11) * (u - 6.27)
    phase = np.interp(u, [0.0, 3.03, 6.27], [0.0, first_deg - 180, last_deg - 180])
    margin, crossing = phase_margin(hz, 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase)))
    assert margin == pytest.approx(30.0, abs=0.2)
    worse_hz = 10 ** 3.03 if first_deg < last_deg else 10 ** 6.27
    assert crossing == near(worse_hz, 0.01)


def test_inverted_loop_raises():
    # the same loop with its sign inverted would read 270 degrees
    hz = np.logspace(0, 8, 801)
    assert phase_margin(hz, one_pole(hz, 1e3, 100.0))[0] == pytest.approx(90, abs=0.1)
    with pytest.raises(ValueError, match="not positive"):
        phase_margin(hz, -one_pole(hz, 1e3, 100.0))


@pytest.mark.parametrize("gain", [10.0, 0.1])
def test_loop_without_crossing_raises(gain):
    hz = np.logspace(0, 8, 81)
    with pytest.raises(ValueError):
        phase_margin(hz, np.full(hz.size, gain, complex))


def test_loop_rising_through_unity_raises():
    hz = np.logspace(0, 8, 81)
    with pytest.raises(ValueError):
        phase_margin(hz, hz / 1e4 + 0j)


# noise

def test_resistor_noise():
    assert resistor_noise(1e3, 300.0) == near(4 * 1.380649e-23 * 300.0 / 1e3, 1e-12)
    assert resistor_noise(2e3, 300.0) == near(resistor_noise(1e3, 300.0) / 2, 1e-12)
    assert resistor_noise(1e3, 150.0) == near(resistor_noise(1e3, 300.0) / 2, 1e-12)


def test_flat_density_over_a_band():
    # points outside the band must be left out
    hz = np.concatenate([[1.0, 3.0], np.geomspace(10.0, 1e5, 41), [3e5, 1e6]])
    density = np.full(hz.size, 20e-9)
    rms = integrated_noise(hz, density, 10.0, 1e5)
    assert rms == near(np.sqrt(20e-9 ** 2 * (1e5 - 10.0)), 1e-9)


def test_flicker_density_over_a_band():
    hz = np.geomspace(10.0, 1e5, 161)
    power = 1e-14
    rms = integrated_noise(hz, np.sqrt(power / hz), 10.0, 1e5)
    assert rms == near(np.sqrt(power * np.log(1e4)), 1e-3)


def test_band_without_points_raises():
    hz = np.logspace(1, 7, 61)
    with pytest.raises(ValueError):
        integrated_noise(hz, np.ones(hz.size), 1.1e3, 1.2e3)


class ParallelRC:
    """A resistor and a capacitor at VOUT, with a second node that feeds VOUT through a resistor."""

    def __init__(self, ohms, farad):
        self.ohms, self.farad = ohms, farad

    def transimpedance_to_vout(self, node, hz):
        network = Network(["vout", "fb"])
        network.admittance("vout", "gnd", 1 / self.ohms + 2j * np.pi * hz * self.farad)
        network.admittance("fb", "vout", 1 / 7e3)
        network.current(node, 1.0)
        return network.solve()[0]["vout"]


def test_kt_over_c():
    ohms, farad, kelvin = 1e5, 1e-12, 300.0
    pole = 1 / (2 * np.pi * ohms * farad)
    hz = np.geomspace(pole * 1e-4, pole * 1e4, 801)
    density = output_noise(ParallelRC(ohms, farad), hz, {"vout": np.full(hz.size, resistor_noise(ohms, kelvin))})
    assert density[0] == near(np.sqrt(4 * BOLTZMANN * kelvin * ohms), 1e-6)
    rms = integrated_noise(hz, density, hz[0], hz[-1])
    band = np.arctan(hz[-1] / pole) - np.arctan(hz[0] / pole)
    assert rms == near(np.sqrt(2 * BOLTZMANN * kelvin / (np.pi * farad) * band), 1e-4)
    assert rms == near(np.sqrt(BOLTZMANN * kelvin / farad), 1e-3)


def test_uncorrelated_sources_add_in_power():
    hz = np.array([10.0, 100.0])
    density = np.full(hz.size, 1e-24)
    both = output_noise(ParallelRC(1e4, 0.0), hz, {"vout": density, "fb": density})
    assert both == near(np.sqrt(2e-24) * 1e4, 1e-9)


# block fits

@pytest.mark.parametrize("role", list(FITS))
def test_fit_recovers_the_stamped_figures(role):
    bench = bench_of(alone(role, FIGURES[role]), INNER.get(role, ()))
    assert_figures(FITS[role].fit(bench), FIGURES[role])


def test_pass_device_by_hand():
    gm, gds, c_gs, c_gd, c_dg, c_db = 1.5e-3, 2e-5, 3e-12, 0.4e-12, 0.7e-12, 1.1e-12
    s = 2j * np.pi * GRID
    admittance = {("vout", "v1"): -gm + s * c_dg, ("vout", "vout"): -(gds + s * (c_dg + c_db)),
                  ("v1", "v1"): -s * (c_gs + c_gd), ("v1", "vout"): s * c_gd, ("v1", "vin"): s * c_gs}
    assert_figures(PassDevice.fit(Bench(GRID, admittance)), FIGURES["pass_device"])

    # a gate that raises the drain current is refused
    admittance[("vout", "v1")] = gm + s * c_dg
    with pytest.raises(FitError):
        PassDevice.fit(Bench(GRID, admittance))


@pytest.mark.parametrize("role", list(SIGNED))
def test_fit_refuses_a_swapped_sign(role):
    name = SIGNED[role]
    swapped = dataclasses.replace(FIGURES[role], **{name: -getattr(FIGURES[role], name)})
    with pytest.raises(FitError):
        FITS[role].fit(bench_of(alone(role, swapped), INNER.get(role, ())))


def test_follower_source_sign():
    swapped = dataclasses.replace(FIGURES["follower"], gm_source=-5e-7)
    found = Follower.fit(bench_of(alone("follower", swapped)))
    assert found.gm_source == near(-5e-7, 1e-6)


def test_bias_lines_over_two_benches():
    # the core's conductances on one bench, the loads' capacitances on another
    core = bench_of(alone("bias", bias_lines(CORE)), frequency=COARSE)
    loads = bench_of(alone("bias", bias_lines(capacitance=LOADS)), frequency=COARSE)
    found = BiasLines.fit([core, loads])
    assert found.conductance == near(CORE, 1e-9)
    assert found.capacitance == near(LOADS, 1e-9)

    # one bench alone leaves the other's part out
    assert BiasLines.fit([core]).capacitance == {key: 0.0 for key in LOADS}


def test_bias_lines_need_every_column():
    core = bench_of(alone("bias", bias_lines(CORE)), frequency=COARSE)
    loads = bench_of(alone("bias", bias_lines(capacitance=LOADS)), frequency=COARSE)
    del core.admittance[("nbias", "pbias")]

    # the other bench still drives it
    assert BiasLines.fit([core, loads]).capacitance[("nbias", "pbias")] == near(0.07e-12, 1e-9)

    del loads.admittance[("nbias", "pbias")]
    with pytest.raises(FitError, match="no bench drives pbias into nbias"):
        BiasLines.fit([core, loads])
    with pytest.raises(FitError):
        BiasLines.fit([])


@pytest.mark.parametrize("row", BiasLines.NETS)
@pytest.mark.parametrize("own", [1.3e-6, 0.0])
def test_bias_lines_need_their_own_conductance(row, own):
    conductance = {**CORE, (row, row): own}
    with pytest.raises(FitError, match=f"{row} has no conductance"):
        BiasLines.fit([bench_of(alone("bias", bias_lines(conductance, LOADS)), frequency=COARSE)])


def test_feed_forward_bias_sign():
    swapped = dataclasses.replace(FIGURES["feed_forward"], k_bias=-0.35, g_bias=-4e-7)
    found = FeedForward.fit(bench_of(alone("feed_forward", swapped), ("gate",)))
    assert found.k_bias == near(-0.35, 1e-5)
    assert found.g_bias == near(-4e-7, 1e-5)


@pytest.mark.parametrize("table, key", [("probe", ("gate", "nbias")), ("admittance", ("vout", "nbias"))])
def test_feed_forward_needs_the_nbias_column(table, key):
    bench = bench_of(alone("feed_forward", FIGURES["feed_forward"]), ("gate",), COARSE)
    del getattr(bench, table)[key]
    with pytest.raises(FitError, match="nbias column"):
        FeedForward.fit(bench)


def test_block_formulas():
    amplifier, buffer, divider = FIGURES["amplifier"], FIGURES["buffer"], FIGURES["divider"]

    # half the pair's current is lost above the mirror's pole
    assert amplifier.transconductance(2j * np.pi * 1.0).real == near(amplifier.gm, 1e-6)
    assert abs(amplifier.transconductance(2j * np.pi * 1e12)) == near(amplifier.gm / 2, 1e-6)

    assert buffer.input_pole_hz() == near(4.3e-6 / (2 * np.pi * 1.15e-12), 1e-12)
    assert divider.ratio(0.0) == near(2.5e-7 / 5.6e-7, 1e-12)
    assert divider.ratio(1e15j, c_fb=0.1e-12) == near(0.08 / 0.29, 1e-6)


def test_coupling_of_an_inner_net():
    bench = bench_of(alone("buffer", FIGURES["buffer"]), ("x",))
    s = 2j * np.pi * 1e6
    expected = s * 0.9e-12 / (4.3e-6 + s * 1.15e-12)
    assert coupling(bench, "x", {"vout": "vout"})["vout"] == near(expected, 1e-9)


def test_bench_refuses_a_poor_grid():
    with pytest.raises(FitError):
        Bench(np.logspace(3, 7, 41), {})
    with pytest.raises(FitError):
        Bench(np.logspace(1, 7, 20), {})
    with pytest.raises(FitError):
        OutputCapacitor.fit(Bench(GRID, {("fb", "fb"): np.zeros(GRID.size, complex)}))


# regulator

def simple_regulator(amplifier_gm=2e-6, c_v2=0.0):
    """Resistive blocks and one capacitor, so every figure has a closed form.

    VIN reaches VOUT through the pass device alone. The nets that no block drives get 1 S to
    avoid a singular matrix, and V2BUF a femtofarad, because double injection divides by the
    current into it."""
    parts = {name: quiet(kind) for name, kind in FITS.items()}
    parts["amplifier"] = dataclasses.replace(parts["amplifier"], gm=amplifier_gm, mirror_hz=1e12, g_gnd=1e-8,
                                             c_gnd=c_v2)
    parts["buffer"] = dataclasses.replace(parts["buffer"], g_x=1.0)
    parts["follower"] = dataclasses.replace(parts["follower"], gm=1e-5, g_gnd=1e-7, c_in=1e-15)
    parts["pass_device"] = dataclasses.replace(parts["pass_device"], gm=1e-3, gds=1e-5)
    parts["feed_forward"] = dataclasses.replace(parts["feed_forward"], g_gate=1.0)
    parts["divider"] = dataclasses.replace(parts["divider"], g_upper=2e-6, g_lower=2e-6)
    bias = bias_lines({("pbias", "vin"): 1.0, ("pbias", "pbias"): -1.0, ("nbias", "nbias"): -1.0})
    return Regulator(**parts, bias=bias)


# amplifier 200, follower 1/1.01, pass device into gds and the divider 1e-3/1.1e-5, divider 0.5
LOOP_GAIN = 200 / 1.01 * (1e-3 / 1.1e-5) * 0.5
LOAD = 1.1e-5


def test_loop_gain_by_double_injection():
    # V2BUF's femtofarad is part of the loop, a pole near 1.6 MHz
    hz = np.array([1.0, 1e3, 1e5])
    expected = LOOP_GAIN / (1 + 2j * np.pi * hz * 1e-15 / 1e-8)
    assert simple_regulator().loop_gain(hz) == near(expected, 1e-6)
    inverted = simple_regulator(amplifier_gm=-2e-6).loop_gain([1.0])
    assert inverted[0] == near(-LOOP_GAIN, 1e-6)


def test_regulator_one_pole_margin():
    # one pole at V2: 1e-8 S on 1 pF
    pole = 1e-8 / (2 * np.pi * 1e-12)
    hz = np.logspace(0, 9, 361)
    margin, crossing = phase_margin(hz, simple_regulator(c_v2=1e-12).loop_gain(hz))
    assert crossing == near(LOOP_GAIN * pole, 0.01)
    assert margin == pytest.approx(90, abs=1.0)


def test_regulator_with_inverted_amplifier_has_no_margin():
    hz = np.logspace(0, 9, 361)
    with pytest.raises(ValueError, match="not positive"):
        phase_margin(hz, simple_regulator(amplifier_gm=-2e-6, c_v2=1e-12).loop_gain(hz))


def test_closed_loop_output_and_supply():
    model = simple_regulator()
    impedance = 1 / (LOAD * (1 + LOOP_GAIN))
    assert model.output_impedance(1.0) == near(-impedance, 1e-6)
    assert model.transimpedance_to_vout("vout", 1.0) == near(impedance, 1e-6)

    ripple = (1e-3 + 1e-5) * impedance
    assert model.supply_rejection_db(1.0)[0] == pytest.approx(-20 * np.log10(ripple), abs=1e-4)
    current, voltages = model.supply_current_held(1.0)
    assert current == near(1e-3 + 1e-5, 1e-6)
    assert voltages["vout"] == 0

    hz = np.array([1.0, 10.0])
    density = output_noise(model, hz, {"vout": np.full(2, 1e-24)})
    assert density == near(np.full(2, 1e-12 * impedance), 1e-6)


# one block's ports

def assert_currents(found, expected):
    """Every outer node's current, zero where none is expected."""
    assert set(found) == {node for node in NODES if node not in ("x", "gate")}
    for node, value in found.items():
        assert value == pytest.approx(expected.get(node, 0.0), rel=1e-9, abs=1e-21), node


def test_output_capacitor_ports():
    model, hz = whole(), 2e4
    s = 2j * np.pi * hz
    assert_currents(model.block_admittance("output", hz, "vout"), {"vout": -s * 1.3e-9})
    assert_currents(model.block_admittance("output", hz, "vin"), {})


def test_pass_device_ports():
    model, hz = whole(), 3e5
    p = FIGURES["pass_device"]
    s = 2j * np.pi * hz

    # gate driven: the drain current falls, charge through both gate capacitances
    drain = -p.gm + s * p.c_dg
    gate = -s * (p.c_gs + p.c_gd)
    assert_currents(model.block_admittance("pass_device", hz, "v1"), {"vout": drain, "v1": gate, "vin": -drain - gate})

    # source driven with gate and drain held: the gate is pulled below its source
    drain = p.gm + p.gds + s * p.c_db
    gate = s * p.c_gs
    assert_currents(model.block_admittance("pass_device", hz, "vin"), {"vout": drain, "v1": gate, "vin": -drain - gate})


def test_buffer_ports_leave_x_free():
    model, hz = whole(), 1e6
    b = FIGURES["buffer"]
    s = 2j * np.pi * hz
    x = s * b.cc / (b.gm_cg + b.g_x + s * (b.cc + b.c_x))
    assert_currents(model.block_admittance("buffer", hz, "vout"), {"vout": -s * b.cc * (1 - x), "v2": b.gm_cg * x})


def test_feed_forward_ports_from_nbias():
    model, hz = whole(), 1e3
    m = FIGURES["feed_forward"]
    s = 2j * np.pi * hz
    gate = m.g_gate * m.k_bias / (m.g_gate + s * (m.c_couple + m.c_gate))
    assert_currents(model.block_admittance("feed_forward", hz, "nbias"),
                    {"vout": -m.g_bias - m.gm * gate, "v1": s * m.c_couple * gate})


def test_unknown_block_raises():
    with pytest.raises(ValueError, match="no block"):
        whole().stamp("bandgap", Network(NODES), 1j)


# residual paths

def test_residual_path_interpolation():
    path = ResidualPath("buffer", "v2", "vin", np.array([1e2, 1e3, 1e4]), np.array([1 + 2j, 3 - 4j, -5 + 0j]))

    # exact at the points, linear in log frequency between them
    assert path.at(1e3) == 3 - 4j
    assert path.at(10 ** 2.5) == pytest.approx(2 - 1j, abs=1e-12)
    assert path.at(10 ** 3.25) == pytest.approx(1 - 3j, abs=1e-12)

    # held at the end values outside the grid
    assert path.at(1.0) == 1 + 2j
    assert path.at(1e6) == -5 + 0j


def block_benches(model, frequency):
    """Each block's bench from its own figures, and one bench for the bias lines alone."""
    benches = {role: bench_of(alone(role, getattr(model, role)), INNER.get(role, ()), frequency) for role in FITS}
    benches["bias"] = bench_of(alone("bias", model.bias), (), frequency)
    return benches


def lag(hz, siemens, corner_hz):
    return siemens / (1 + 1j * hz / corner_hz)


def test_residual_paths_hold_what_the_figures_miss():
    model = whole()
    benches = block_benches(model, COARSE)

    # a lag from VIN into V2 on the buffer's bench, and a load on PBIAS from the follower's
    extra = {("buffer", "v2", "vin"): lag(COARSE, 5e-9, 2e4), ("bias", "pbias", "vin"): lag(COARSE, -3e-9, 4e5)}
    benches["buffer"].admittance[("v2", "vin")] += extra[("buffer", "v2", "vin")]
    benches["follower"].admittance[("pbias", "vin")] += extra[("bias", "pbias", "vin")]

    paths = residual_paths(model, benches, {role: role for role in FITS})
    found = {(path.block, path.row, path.column): path for path in paths}
    for key, values in extra.items():
        assert found[key].frequency == near(COARSE, 1e-12)
        assert found[key].values == near(values, 1e-6), key
    for key, path in found.items():
        if key not in extra:
            assert np.max(abs(path.values)) < 1e-15, key

    # the figures with the residuals give every bench's sum back
    model.residuals = paths
    network = bench_of(model, ("x", "gate"), COARSE)
    for key, value in network.admittance.items():
        summed = sum(bench.admittance[key] for bench in benches.values())
        assert value == pytest.approx(summed, rel=1e-9, abs=1e-18), key

    # and without them miss exactly the extra
    alone_network = bench_of(model.figures_alone(), ("x", "gate"), COARSE)
    for (_, row, column), values in extra.items():
        missing = network.admittance[(row, column)] - alone_network.admittance[(row, column)]
        assert missing == near(values, 1e-6)


def test_figures_alone_drops_the_residuals():
    path = ResidualPath("buffer", "v2", "vin", np.array([1.0, 1e6]), np.array([5e-9 + 0j, 5e-9 + 0j]))
    model = dataclasses.replace(simple_regulator(), residuals=[path])
    plain = model.figures_alone()
    assert plain.residuals == []
    assert len(model.residuals) == 1 and model.residuals[0] is path
    assert plain.pass_device is model.pass_device

    # 5 nS from VIN on V2's 10 nS lifts V2 by half the ripple, which the pass device's gate then follows
    ripple = (1e-3 + 1e-5 - 1e-3 * 0.5 / 1.01) / (LOAD + 1e-3 * 100 / 1.01)
    assert model.supply_rejection_db(1.0)[0] == pytest.approx(-20 * np.log10(ripple), abs=1e-4)
    assert plain.supply_rejection_db(1.0) == near(simple_regulator().supply_rejection_db(1.0), 1e-12)


# simulation output

@pytest.fixture
def one_thread(monkeypatch):
    monkeypatch.setenv("OMP_NUM_THREADS", "1")


def run_case(name, folder, expect=()):
    shutil.copy(CASES / name, folder / name)
    return spice.run(name, folder, expect)


def test_ngspice_and_network_agree(tmp_path, one_thread):
    log = run_case("model_rc.sp", tmp_path, expect=["rc.txt"])
    assert spice.figures(log)["corner_hz"] == near(1e3, 1e-5)
    data = spice.read_wrdata(tmp_path / "rc.txt")
    assert set(data) == {"frequency", "v(out)", "i(V1)"}

    # a source's current, in ngspice and in the network, flows from its plus terminal through it
    for k, hz in enumerate(data["frequency"].real):
        network = Network(["in", "out"])
        network.admittance("in", "out", 1e-3)
        network.admittance("out", "gnd", 2j * np.pi * hz * 159.155e-9)
        source = network.voltage_source("in", "gnd", 1.0)
        voltages, currents = network.solve()
        assert data["v(out)"][k] == near(voltages["out"], 1e-6)
        assert data["i(V1)"][k] == near(currents[source], 1e-6)
    assert data["v(out)"][2] == near(0.5 - 0.5j, 1e-6)


def test_ngspice_exit_fails(tmp_path, one_thread):
    with pytest.raises(spice.SimulationError, match="exited"):
        run_case("model_no_model.sp", tmp_path)


def test_ngspice_error_line_fails(tmp_path, one_thread):
    with pytest.raises(spice.SimulationError, match="undefined_function"):
        run_case("model_bad_function.sp", tmp_path)


def test_ngspice_figure_named_error_passes(tmp_path, one_thread):
    log = run_case("model_error_figure.sp", tmp_path)
    assert spice.figures(log)["error_pct"] == near(0.5, 1e-9)


def test_ngspice_echoed_error_fails(tmp_path, one_thread):
    with pytest.raises(spice.SimulationError, match="the supply is out of range"):
        run_case("model_error_line.sp", tmp_path)


@pytest.mark.parametrize("line, fails", [
    ("Error: no such vector", True), ("ERROR : no such vector", True), ("  fatal: out of memory", True),
    ("Fatal\t: out of memory", True), ("error_pct = 5.0e-01", False), ("errors = 0", False),
    ("Note: no error: here", False)])
def test_error_lines_by_spelling(tmp_path, monkeypatch, line, fails):
    # stand in for ngspice, so that each spelling costs no run
    def printed(command, **options):
        return subprocess.CompletedProcess(command, 0, f"Circuit: stand-in\n{line}\n", "")

    monkeypatch.setattr(spice.subprocess, "run", printed)
    if fails:
        with pytest.raises(spice.SimulationError, match=line.strip()[:5]):
            spice.run("stand_in.sp", tmp_path)
    else:
        spice.run("stand_in.sp", tmp_path)
    assert (tmp_path / "stand_in.log").read_text().splitlines()[1] == line


def test_ngspice_missing_output_fails(tmp_path, one_thread):
    with pytest.raises(spice.SimulationError, match="wrote no"):
        run_case("model_rc.sp", tmp_path, expect=["rc.txt", "absent.txt"])


def test_block_benches_in_ngspice(tmp_path, one_thread):
    parts = [design.Instance("xdiv", ["vout", "fb", "gnd"], "ldo_divider"),
             design.Instance("xbias", ["vin", "gnd", "nbias", "pbias"], "ldo_bias")]
    op = {"vin": 1.5, "pbias": 0.9, "nbias": 0.4, "fb": 0.6, "vout": 1.2, "gnd": 0.0}
    include_lines = [f".include {CASES / 'model_blocks.spice'}"]
    frequency, admittance, probe = characterise.measure(tmp_path, parts, op, include_lines)
    assert frequency == near(GRID, 1e-6)
    benches = {name: Bench(frequency, admittance[name], probe[name]) for name in ("xdiv", "xbias")}
    assert_figures(Divider.fit(benches["xdiv"]), Divider(1 / 4e6, 80e-15, 1 / 3.2e6, 110e-15, 300e-15))

    # PBIAS hangs from VIN on 1 Mohm and 2 pF with 0.5 pF to ground, NBIAS rests on 10 Mohm
    found = BiasLines.fit(list(benches.values()))
    conductance = bias_lines({("pbias", "vin"): 1e-6, ("pbias", "pbias"): -1e-6, ("nbias", "nbias"): -1e-7})
    capacitance = bias_lines(capacitance={("pbias", "vin"): 2e-12, ("pbias", "pbias"): -2.5e-12})
    assert found.conductance == pytest.approx(conductance.conductance, rel=1e-5, abs=1e-15)
    assert found.capacitance == pytest.approx(capacitance.capacitance, rel=1e-5, abs=1e-18)

    # both noise analyses, read from their own plots, against 4kT/R at ngspice's 27 C
    noise = characterise.measure_noise(tmp_path, parts, op, include_lines, frequency)
    kelvin = 300.15
    parallel = 1 / (1 / 4e6 + 1 / 3.2e6)
    assert noise["xdiv"] == near(np.full(GRID.size, resistor_noise(parallel, kelvin)), 1e-3)
    assert noise["xbias"] == near(np.full(GRID.size, resistor_noise(1e6, kelvin)), 1e-3)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="missing"):
        spice.read_wrdata(tmp_path / "ac_vin.txt")


def test_wrdata_without_rows_fails(tmp_path):
    path = tmp_path / "ac_vin.txt"
    path.write_text(" frequency       v(out)          v(out)\n")
    with pytest.raises(spice.SimulationError, match="no data"):
        spice.read_wrdata(path)


def test_garbled_wrdata_fails():
    with pytest.raises(spice.SimulationError, match="garbled"):
        spice.read_wrdata(CASES / "model_ac_garbled.txt")


def test_short_wrdata_rows_fail(tmp_path):
    with pytest.raises(spice.SimulationError, match="names"):
        spice.read_wrdata(CASES / "model_ac_short.txt")

    # one short row among full ones
    path = tmp_path / "ac_vin.txt"
    path.write_text(" frequency  v(out)  v(out)\n 1.0e+02  0.5  -0.5\n 1.0e+03  0.5\n")
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(path)


def test_wrdata_not_finite_fails(tmp_path):
    path = tmp_path / "ac_vin.txt"
    path.write_text(" frequency  v(out)  v(out)\n 1.0e+02  nan  0.0\n")
    with pytest.raises(spice.SimulationError, match="finite"):
        spice.read_wrdata(path)


def test_figures():
    assert spice.figures("psrr_db = -61.25\n  op_vin =1.5e+00\n") == {"psrr_db": -61.25, "op_vin": 1.5}
    garbage = "Error: no such vector\npsrr_db = \nvout = 1.2 V\n= 3\nvout_op = nan\n3x = 2\n\x00\x7f"
    assert spice.figures(garbage) == {}


def test_figures_skip_garbled_numbers():
    text = "op_vin = 1.5\nx = -\nx = e\nx = .\nx = 1-2\nop_v1 = -2.5e-1\nop_vin = 1-2\n"
    assert spice.figures(text) == {"op_vin": 1.5, "op_v1": -0.25}


# design

def test_blocks_from_circuit_files():
    parts, joined = design.blocks(CASES, top="model_top", core="model_core")
    assert [(part.name, part.nets, part.model) for part in parts] == [
        ("xea", ["fb", "vref", "v2", "gnd"], "ldo_ea"),
        ("xbuf", ["v2buf", "v1", "vin"], "ldo_buf"),
        ("xdiv", ["vout", "fb", "gnd"], "ldo_divider")]
    assert parts[0].params == {"m": "1"}
    assert joined == [("v2", "v2buf")]


def test_core_port_on_another_net_fails(tmp_path):
    (tmp_path / "model_core.spice").write_text((CASES / "model_core.spice").read_text())
    (tmp_path / "model_top.spice").write_text(
        ".subckt model_top VIN VOUT VREF GND\nXCORE VIN VOUT VREF feedback GND v2 v2 model_core\n.ends\n")
    with pytest.raises(design.DesignError, match="feedback"):
        design.blocks(tmp_path, top="model_top", core="model_core")


def test_element_that_is_no_instance_fails(tmp_path):
    (tmp_path / "model_core.spice").write_text(".subckt model_core A B\nR1 A B 1k\n.ends\n")
    with pytest.raises(design.DesignError, match="no instance"):
        design.instances(tmp_path / "model_core.spice", "model_core")
