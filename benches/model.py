#!/usr/bin/env python3
"""skoldo model bench"""

import argparse
import os
import sys
import traceback
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import build, characterise, design, regulator, spice  # noqa: E402

REFERENCE_HZ = 1e6
NOISE_BAND = (10.0, 100e3)


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RuntimeError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--loads", default="60u", help="comma-separated loads; the first is judged")
    parser.add_argument("--record", action="store_true", help="write sweeps for the records")
    args = parser.parse_args()

    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    kelvin = float(env["SIGNOFF_TEMP"]) + 273.15
    parts, _ = design.blocks(ROOT / "circuits")
    include_lines = characterise.includes(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], ROOT / "circuits", parts)

    for number, load in enumerate(args.loads.split(",")):
        # whole circuit: operating point and the transistors' rejection
        print(f"load {load}: whole circuit", flush=True)
        work = folder / f"load_{load}"
        work.mkdir(exist_ok=True)
        printed, op = build.run_circuit(work, ROOT / "benches" / "psrr.sp", include_lines, ROOT / "circuits", load)

        # blocks at that operating point
        print(f"load {load}: block benches", flush=True)
        model, frequency, sources = build.fit(work, parts, op, include_lines)

        # supply rejection against the transistors
        psrr_model = float(model.supply_rejection_db(REFERENCE_HZ)[0])
        psrr_figures = float(model.figures_alone().supply_rejection_db(REFERENCE_HZ)[0])
        error_v2, error_v1 = model.gate_errors(REFERENCE_HZ)
        hz = np.logspace(1, 8, 281)
        gain = model.loop_gain(hz)
        margin, crossing = regulator.phase_margin(hz, gain)

        # output noise from the blocks' densities
        contributions = regulator.noise_contributions(model, frequency, sources)
        density = np.sqrt(sum(part ** 2 for part in contributions.values()))
        rms = regulator.integrated_noise(frequency, density, *NOISE_BAND)
        divider_expected = regulator.resistor_noise(1 / (model.divider.g_upper + model.divider.g_lower), kelvin)
        at_1k = int(np.argmin(abs(frequency - 1e3)))
        divider_ratio = float(sources["ldo_divider"][1][at_1k] / divider_expected)

        if number == 0:
            report("psrr_db", psrr_model)
            report("psrr_transistor_db", printed["psrr_db"])
            report("psrr_error_db", abs(psrr_model - printed["psrr_db"]))
            report("psrr_figures_db", psrr_figures)
            report("pm_deg", margin)
            report("noise_uv", rms * 1e6)
        else:
            report(f"psrr_db_{load}", psrr_model)
            report(f"psrr_transistor_db_{load}", printed["psrr_db"])
            report(f"psrr_figures_db_{load}", psrr_figures)
            report(f"pm_deg_{load}", margin)
            report(f"noise_uv_{load}", rms * 1e6)
        suffix = "" if number == 0 else f"_{load}"
        report(f"gate_err_v2_pct{suffix}", 100 * error_v2)
        report(f"gate_err_v1_pct{suffix}", 100 * error_v1)

        # rejection as 1/|Z I|: output impedance and the current that ripple drives into a held VOUT
        impedance = abs(model.output_impedance(REFERENCE_HZ))
        held, _ = model.supply_current_held(REFERENCE_HZ)
        report(f"zout_ohm{suffix}", impedance)
        report(f"held_current_us{suffix}", abs(held) * 1e6)
        report(f"psrr_from_zi_db{suffix}", -20 * np.log10(impedance * abs(held)))

        # the inner loop's and the side paths' own figures at 1 MHz
        s = 2j * np.pi * REFERENCE_HZ
        report(f"branch_pole_mhz{suffix}", model.buffer.input_pole_hz() / 1e6)
        report(f"mf_coupling{suffix}", abs(model.feed_forward.coupling(s)))
        report(f"divider_ratio{suffix}", abs(model.divider.ratio(s, model.amplifier.c_fb)))
        report(f"crossover_khz{suffix}", crossing / 1e3)
        report(f"divider_noise_ratio{suffix}", divider_ratio)

        # each block's share of the output noise
        for block, part in contributions.items():
            share = regulator.integrated_noise(frequency, part, *NOISE_BAND)
            print(f"  noise from {block} into {sources[block][0]}: {share * 1e6:.3g} uV rms")
        print(f"load {load}: output noise {rms * 1e6:.3g} uV rms from {NOISE_BAND[0]:g} Hz to "
              f"{NOISE_BAND[1] / 1e3:g} kHz is an estimate from .noise of each block, taken as uncorrelated")
        if not 0.5 < divider_ratio < 2:
            raise RuntimeError(f"the divider's rhigh gives {divider_ratio:.3g} of its thermal noise")

        # figures of each block, for the record
        for role in model.ROLES:
            for name, value in getattr(model, role).__dict__.items():
                if isinstance(value, dict):
                    for (row, column), entry in value.items():
                        print(f"  {role}.{name}[{row}, {column}] {entry:.4g}")
                else:
                    print(f"  {role}.{name} {float(value):.4g}")
        print(f"  {len(model.residuals)} residual paths beyond the figures")

        if args.record:
            curve = spice.read_wrdata(work / "psrr_curve.txt")
            np.savetxt(work / "psrr_transistors.csv", np.column_stack([curve["frequency"].real, curve["rejection"].real]),
                       delimiter=",", header="hz,psrr_db", comments="")
            sweep = np.logspace(1, 7, 121)
            np.savetxt(work / "psrr.csv", np.column_stack([sweep, model.supply_rejection_db(sweep)]),
                       delimiter=",", header="hz,psrr_db", comments="")
            np.savetxt(work / "loop.csv", np.column_stack([hz, 20 * np.log10(abs(gain)),
                                                            np.degrees(np.unwrap(np.angle(gain)))]),
                       delimiter=",", header="hz,gain_db,phase_deg", comments="")
            np.savetxt(work / "noise.csv", np.column_stack([frequency, density]),
                       delimiter=",", header="hz,noise_v_per_rthz", comments="")


if __name__ == "__main__":
    try:
        main()
    except Exception:
        traceback.print_exc()
        sys.exit(1)
