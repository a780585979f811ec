# skoldo

skoldo is a nanopower 1.2 V low-dropout regulator, a hard macro for the always-on domain of a
microcontroller on IHP SG13G2. It takes 1.5 to 2.2 V at VIN, serves loads of 1 to 60 uA, and keeps
its own 250 pF cap_cmim as the only storage on VOUT. Its main figure is supply rejection at 1 MHz.
The loop is the one of the published RFID-tag regulator ("A Nano-Watt Low-Drop-Out Voltage Regulator
for UHF RFID Tag IC", section Design Implementation): an error amplifier, a common-gate current buffer
that carries the Miller capacitor, a source follower that drives a PMOS pass device, and a
feed-forward transconductance on the output, fed by a beta-multiplier bias core with its own start-up.
The 0.6 V reference comes from outside, so the divider has a gain of 2.

```
 VIN ─────────┬──────────────┬───────────────┬──────────────┐
              │              │               │              │
         ┌────┴────┐    ┌────┴────┐     ┌────┴────┐    ┌────┴────┐
 VREF ──►│ ldo_ea  │ V2 │ ldo_buf │ V1  │ldo_pass │    │ldo_bias │─► NBIAS, PBIAS
 FB ────►│ HV pair,├─┬─►│LV follo-├─┬──►│ Mp 300u │    │beta-mul,│
         │ mirror, │ │  │wer,clamp│ │   │ /0.4u   │    │start-up,│─► REARM
         │ C2 2 pF,│ │  │ holds,  │ │   └────┬────┘    │ buffer  │
         │kick and │ │  │ drive   │ │        │ VOUT    └─────────┘
         │limiter  │ │  │ limit   │ │        │
         └────┬────┘ │  └─────────┘ │        │
          kick│ ┌────┴─────┐        │        ├──────────┬────────────┬─────► load
              └►│ ldo_cbuf │◄─ VOUT └──►┌────┴────┐ ┌───┴─────┐ ┌────┴──────┐
                │CG, Cc 2.6│            │ ldo_ff  │ │ldo_cout │ │ldo_divider│─► FB
                │pF, strong│            │Mf, pseu-│ │ 250 pF  │ │rhigh + MIM│
                │-inversion│            │do-resis-│ └─────────┘ └───────────┘
                │source and│            │tor bias │
                │sink with │            └─────────┘
                │replica,  │
                │start-up  │
                │latch, V2 │
                │floor     │
                └──────────┘
        ldo_core = ldo_ea + ldo_cbuf + ldo_buf + ldo_ff + ldo_pass, drawn in layout/ldo_core.py
        REARM (high while the bias core starts) re-arms the latch in ldo_cbuf and the holds in ldo_buf
```

## Results

The integrator's view, with the pins, the electrical characteristics, the curves and how to
simulate the macro, is the datasheet, `doc/datasheet.rst`. The model of errors and noise is
described in `doc/model.rst`.

From run K3 in `doc/design_notes.rst` (section Runs of the revised core): `signoff run
signoff/ldo_core.toml` and `signoff run signoff/skoldo.toml` whole, 2026-12-25, with the redrawn
output limiter and the divider's lower plate at 0.34 pF. Run K6 (2026-12-26), on the layout as it
is now, with a substrate tap beside each N device of the amplifier's tail row for the latch-up
rule, gave every figure of the table the same at the precision shown. Every transistor figure is
**extracted**: the drawn core (`layout/ldo_core.py`, capacitance only) inside the schematic of the bias core, the divider and the output capacitor, which
are not drawn; signoff's table calls this "on the schematic" for that reason. The model's rows are
marked **model**. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.5 V, 0 C, wcs), ff_hot (ff, 2.2 V, 70 C,
bcs); rows marked "both inputs" run at 1.5 and 2.2 V at each corner.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_typ, settled VOUT at 1 and 60 uA, tt | 1.164 to 1.236 V | 1.2000 to 1.2007 V | tt | met |
| function, every corner, both inputs | 1.164 to 1.236 V | 1.1995 to 1.2032 V | ff_hot 2.2 V | met |
| function_mismatch (own row), 30 samples at tt | 1.164 to 1.236 V | 1.1840 to 1.2275 V | tt, sample 11 | met |
| pm, phase margin at 1 to 60 uA, loop broken at V2 | at least 45 deg | 51.22 deg | ss_cold, 2.2 V | met |
| pm_mismatch (own row), 30 samples at tt | at least 45 deg | 56.17 deg | tt, sample 13 | met |
| iq, no load, 1.8 V | at most 2.5 uA | 2.436 uA | tt | met |
| psrr, 1 MHz, 60 uA | at least 25 dB | 26.85 dB | ss_cold, 1.5 V | met |
| psrr_mismatch (own row), 30 samples at tt | at least 25 dB | 27.73 dB | tt, sample 13 | met |
| droop, 1 to 60 uA in 5 us | at most 150 mV | 123.4 mV | ss_cold, 1.5 V | met |
| droop_stretch | at most 100 mV | 123.4 mV | ss_cold, 1.5 V | missed (stretch, pending) |
| release_overshoot (own row), 60 to 1 uA | at most 120 mV | 99.0 mV | ss_cold, 1.5 V | met |
| release_dip (own row), VOUT under its set point in the 200 us after that release | at most 150 mV | 8.1 mV | ff_hot, 1.5 V | met |
| droop_after_release_10us (own row), a 1 to 60 uA step 10 us after a release | at most 150 mV | 126.3 mV | ss_cold, 2.2 V | met |
| droop_after_release_25us (own row), the same 25 us after | at most 150 mV | 125.7 mV | ff_hot, 1.5 V | met |
| droop_after_release_50us (own row), the same 50 us after | at most 150 mV | 122.6 mV | ss_cold, 1.5 V | met |
| droop_after_release_40us (own row), the same 40 us after (run K4) | at most 150 mV | 123.4 mV | tt, 1.5 V | met |
| droop_after_release_40us_ss_70c (own row), the same at ss, 70 C, 1.5 V (run K4) | at most 150 mV | 148.8 mV | ss, wcs, 70 C | met |
| regulation, 1.5 to 2.2 V and 1 to 60 uA | at most 10 mV | 1.38 mV | ff_hot | met |
| startup, error 50 us after a 10 us ramp | at most 5 % | 1.82 % | tt, 2.2 V | met |
| startup_peak (own row) | at most 1.32 V | 1.246 V | ss_cold, 1.5 V | met |
| startup_held (own row), VIN up, bias core at zero, error at 60 us | at most 5 % | 3.75 % | ss_cold, 1.5 V | met |
| startup_held_peak (own row) | at most 1.32 V | 1.246 V | ss_cold, 1.5 V | met |
| startup_tt_0c (own row), the start-up at tt, 0 C, both inputs | at most 5 % | 3.38 % | tt, 0 C, 2.2 V | met |
| startup_held_tt_0c (own row), the held start-up there | at most 5 % | 2.99 % | tt, 0 C, 1.5 V | met |
| bias_start, bias current 50 us after the ramp | at least 5 nA | 17.0 nA | ss_cold, 1.5 V | met |
| event_peak (own row), dip to 1.0 V for 30 us or to 0 V for 5 us, 10 uA | at most 1.32 V | 1.357 V | ff_hot, 2.2 V, dip to 1.0 V | missed (pending) |
| event_error (own row), 50 us after VIN is back | at most 5 % | 9.0 % | ss_cold, 1.5 V, cycle to 0 V | missed (pending) |
| line_step (own row), 2.2 to 1.5 to 2.2 V in 1 us, 1 and 60 uA | at most 50 mV | 31.9 mV | ss_cold, 1 uA | met |
| line_step_rearm (own row), holds re-armed by that step | none | none | every corner | met |
| offset_sigma, 30 mismatch samples (stretch) | at most 8 mV | 10.16 mV | tt | missed (stretch, pending) |
| lv_stress (own row), LV terminal voltage at 2.2 V | at most 1.2 V | 0.64 V | ss_cold | met |
| model_psrr, model against transistors, PSRR at 1 MHz, 60 uA | at most 3 dB | 1.38 dB (model) | ff_hot | met |
| model_psrr_db (own row), the model's PSRR at 1 MHz, 60 uA | at least 25 dB | 27.74 dB (model) | ss_cold | met |

The verdicts of run J6 (`.ci/run` on a clean clone, run K6's circuit and benches) are SIGNOFF PASS for ldo_core and SIGNOFF OPEN for skoldo: the supply-event rows
are missed and stand in `signoff/pending` with their best figures, causes and attempts. Only
SIGNOFF PASS is signed off. The two stretch rows are printed as missed and gate nothing. The
recorded sweep of supply dips (`make sweep`, run X3) and what it misses are in the design notes.
`signoff/skoldo.toml` also plants three circuit faults (a dead start-up device; C2's bottom plate on
ground, which must move the model's own rejection; the core's REARM pin on ground, which must fail
the held start-up), and all three are caught. `signoff/ldo_core.toml` judges the drawn core alone:
DRC in the kit's KLayout deck, LVS, extraction, psrr extracted and the planted layout fault. Of the
crossings of the specification's ranges, the start-up at all four and the droop at ss_hot were run
on this circuit (runs H4 and H5), and every row there is met; the others were last run before the
restart circuitry (run H). The start-up rows also run at tt, 0 C in CI. Under mismatch the start-up
misses 5 % or 1.32 V in some samples at ss_cold, at tt, 0 C and at tt, 27 C (run M3); this stands
in `signoff/pending` too. The whole `.ci/run` took 20.9 minutes on 8 cores on a clean clone with an
empty HOME (run J6). The floorplan and its matching are in `doc/core_layout.rst`; the restarts
and the power-down mode that comes next are planned in `doc/modes_plan.rst`.

![ldo_core layout](doc/ldo_core_layout.png)

## Set-up

The project needs the machine's `signoff` command (the project's sign-off; read `signoff help`),
ngspice 45, KLayout and the IHP SG13G2 kit under `PDK_ROOT`. Python 3.11 with numpy and scipy runs
the model, KLayout's Python module measures the layout's latch-up reach, pytest runs the tests,
and matplotlib draws the datasheet's curves. On a fresh machine, install the Python packages first:

    python3 -m pip install pytest numpy scipy klayout matplotlib

`.ci/run` is the test command: it installs what the project uses (matplotlib aside) and runs `make
test`. The targets:

    make sim     # the function bench at tt with its 30 mismatch samples (about a minute on 8 cores)
    make layout  # build/gds/ldo_core.gds from layout/ldo_core.py, and its latch-up reach
    make extract # build/sim/ldo_core.spice, the extracted core as the benches simulate it
    make test    # the layout, the tests, `signoff run` whole on each configuration in signoff/, and signoff/pending

`make bench BENCH=psrr CORNER=ss_cold` runs one bench at one corner while designing; add
`--schematic` to a `signoff sim` command to run the same bench on the schematic core. `make records`
(about ten minutes), `make curves` and `make plots` redraw the datasheet's curves, and `make sweep`
(about 15 minutes) runs the supply dips outside CI and prints their table.

## Layout of the repository

- `circuits/`: one block a file, hand-written SPICE subcircuits, with the reason for each size beside
  the device; `skoldo.spice` is the top (VIN VOUT VREF GND).
- `benches/`: plain ngspice decks, one for each row; each includes `circuits/skoldo.spice` and prints
  the row's figure. `benches/model.py` is the model's bench, a command that simulates every block
  alone at the whole circuit's operating point. `benches/blocks/` holds the block benches used while
  designing.
- `model/`: the model of errors and noise (`doc/model.rst`): block benches, each block's figures,
  and the regulator's small-signal equations.
- `signoff/`: `skoldo.limits.toml` and `ldo_core.limits.toml` (the specification's corners and
  rows, locked copies), `skoldo.toml` (cells, the core's layout, benches, the project's own rows and
  the planted circuit fault), `ldo_core.toml` (the drawn core, judged extracted, with the planted
  layout fault), `extra/crossings.toml` (the crossings of the specification's ranges, run by hand
  outside CI), `extra/records.toml` (the model's sweeps, `make records`) and `pending`.
- `layout/`: `ldo_core.py`, the script that draws the core with the kit's PCells; `sim_netlist.py`,
  which writes the extracted core that the benches simulate (`make extract`,
  `build/sim/ldo_core.spice`): signoff's extraction less its 68 shorted dummies, with its parallel
  fingers merged, because ngspice's operating point failed on the netlist as extracted (design
  notes, failures 41 and 44); `tie_reach.py`, which `make layout` runs: how far each part of an
  active lies from its tie, against the latch-up rules' 20 um (LU.a, LU.b), since signoff's drc
  judges those rules only for an active as a whole; and `plot.py`, which draws
  `doc/ldo_core_layout.png`.
- `tests/`: pytest checks on the project's files, on `layout/sim_netlist.py`, on
  `layout/tie_reach.py` and on the model;
  `tests/faults/` holds the planted circuit and layout faults, `tests/cases/` the inputs that the
  tests feed them.
- `doc/`: `datasheet.rst`, `model.rst`, `design_review.rst` (review faults and how each is
  covered), `design_notes.rst` (each design failure, its cause and fix, and the recorded runs),
  `core_layout.rst` (the core's floorplan, matching and how to change a device), and the curves,
  drawn by `plots.py` from the runs that the datasheet names.
