# paveclass

paveclass is a 2.44 GHz cascode Class-E power amplifier for the radio of a wireless microcontroller, in IHP SG13G2. On its drawn and extracted core (the run of the results table below) it delivers 9.4 dBm into 50 ohms at 41% drain efficiency from a 0.9 V drain rail at typical, and at least 7.06 dBm at 33% at every corner. The bench LO enters through an AC-coupled, resistively self-biased sg13_lv inverter and a predriver, and a tapered sg13_lv chain on a 1.08 to 1.32 V driver rail drives an sg13_lv switch under an sg13_hv common-gate device. Stage 2 runs from the raw driver rail. Stage 1 is split: the half that drives stage 2's PMOS runs from the raw rail, so its timing moves with stage 2's, and the half that drives stage 2's NMOS runs from an RC-filtered copy of the rail (`vdd_quiet`). A second RC section (`vdd_input`) feeds the LO buffer and the predriver. While the driver rail comes up, a timer holds two PMOS devices across both filter resistors, so the drive settles within 30 ns of a dead rail at every corner. The choke, the series resonator and the L-match to 50 ohms are lumped elements outside the chip.

```
 lo ──┤Cc├──┬─[inv]──[predriver]──┬─[stage 1, raw]───[stage 2 pmos]─┬─ gate ─┐     drain ── resonator ── L-match ── 50 ohm
            └─Rfb─┘   │ drive_en  └─[stage 1, quiet]─[stage 2 nmos]─┘        │ hv ┤ cascode_gate    │
        lo_buffer     gate        vdd_input                                 └─ lv ┴ mid            choke ── vdd
                                                                                  pa_core           load_network
 bias_cascode ── 2k ──┬── cascode_gate (50 pF)
                      ├─ leg 1 ── R ──┤replica├──┤switch├── vss      legs 1 to 31, thermometer code
                      ├─ ...                                         ramp_dac
                      └─ off switch ── vss (gate_off)
        decoupling: vdd_driver ─R─ vdd_quiet ─R─ vdd_input, each with its MOS capacitor, both R bypassed at power-up
```

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| `lo` | input | 0 to 1.2 V, 2.44 GHz, 50 ohm source | AC-coupled inside; must park low between bursts |
| `drain` | output | up to 3.6 V peak | Class-E node, to the choke and the resonator |
| `bias_cascode` | bias | 1.6 to 1.8 V, static; source at most 10 ohm with power control | feeds the cascode gate through 2 kohm; no current at full power or idle, up to 1 mA at other levels |
| `vdd_driver` | supply | 1.08 to 1.32 V | driver rail |
| `drive_en` | input | driver-rail CMOS | high runs the switch drive; low holds the switch off with the LO running |
| `gate_off` | input | driver-rail CMOS | high pulls the cascode gate to `vss` (output off) |
| `leg1` to `leg31` | input | driver-rail CMOS | thermometer code: level L has `leg1` to `leg(31-L)` high; all low is full power |
| `vss` | ground | | one substrate ground |

The drain rail (0.85 to 0.95 V) reaches the chip only through the choke. The chain from `lo` to the switch gate has four inversions, so a low `lo` holds the switch off. A burst must end with `lo` low: a high park holds the switch on until the input bias recovers and overdrives the drain on release.

## Results

Every figure below is from `signoff run signoff/paveclass.toml` at the commit that moved the ripple benches' window to 32 ns (0573c09), on the extracted `pa_core` (Magic's extraction of the drawn core with parallel fingers merged, wiring as capacitance only). The LO buffer, predriver and decoupling are not drawn and run as schematics, which is why signoff labels the rows "on the schematic". The core passes DRC, LVS and extraction in `signoff run signoff/pa_core.toml` and measures 4033 um2.

| Row | Limit | tt | Worst | Where | Status |
|---|---|---|---|---|---|
| Output power (`main.pout_dbm`) | at least 6 dBm | 9.42 | 7.06 | ss_hot | met |
| Drain efficiency (`main.drain_eff_pct`) | at least 30% | 41.1 | 33.3 | ss_hot | met |
| Peak drain voltage (`main.vdrain_peak`) | at most 3.6 V | 2.54 | 3.01 | ss_cold | met |
| Peak common-node voltage (`main.vmid_peak`) | at most 1.4 V | 1.05 | 1.17 | ff_cold | met |
| Driver-rail ripple sideband (`ripple_driver.sideband_dbc`) | at most -33 dBc | -39.2 | -35.9 | ss_cold | met |
| Drain-rail ripple sideband (`ripple_drain.sideband_dbc`) | at most -40 dBc | -44.5 | -44.3 | ff_cold | met |
| Total supply power (`main.supply_mw`) | at most 35 mW at tt | 29.7 |  | tt | met |
| Whole amplifier at typical (`main.pout_dbm`) | at least 6 dBm at tt | 9.42 |  | tt | met |
| Start-up from a dead driver rail (`startup.settle_ns`) | at most 50 ns | 4.5 | 29.6 | ss_hot | met |
| Self-bias loop phase margin (`loop.phase_margin_deg`) | at least 45 deg | 92.2 | 92.2 | tt | met |
| Switch-gate duty, 16 mismatch samples (`duty.duty_pct`) | 45 to 55% at tt | 51.6 to 54.0 | 54.0 | tt sample 15 | met |
| Model against transistors (`model.pout_error_db`) | within 1 dB | +0.36 | +0.82 | ss_hot | met |
| Power-added efficiency (`main.pae_pct`, stretch) | at least 30% at tt | 28.7 |  | tt | missed |
| Output power (`main.pout_dbm`, stretch) | at least 8 dBm at tt | 9.42 |  | tt | met |
| Drain peak during a 10 ns rail ramp (`startup.vdrain_peak`) | at most 3.6 V | 2.09 | 2.44 | ff_cold | met |
| Common-node peak during a 10 ns rail ramp (`startup.vmid_peak`) | at most 1.4 V | 1.03 | 1.16 | ff_hot | met |
| Stack output capacitance under C_E (`stack.cout_ff`) | at most 460.6 fF | 376.4 | 380.0 | ss_cold | met |
| Driver-rail peak during a 10 ns rail ramp (`startup.driver_rail_peak`) | not specified | 1.22 | 1.35 | ff_cold | reported |
| Second harmonic at the load (`main.harmonic2_dbc`) | not specified | -22.0 | -21.1 | ff_cold | reported |
| Third harmonic at the load (`main.harmonic3_dbc`) | not specified | -41.9 | -36.6 | ss_cold | reported |

The last three rows before the driver-rail peak are the project's own. The driver-rail peak and the harmonics have no limit in the specification and are given for the radio's integrator. Open rows and parts not built yet are listed with their reasons in `signoff/pending`, which CI prints. The chosen switch and load point departs from the specification's nominal Class-E point (shunt capacitor C_E less the stack's capacitance, X = 1.152 R_L), because at that point the whole amplifier misses 6 dBm and 30% at ss_hot (5.80 dBm, 27.7%, schematic); the departure stands in the open list as `classe_sizing`. At one crossing of the ranges outside the corners, ss devices at -40 C with worst-case passives, a 0.95 V drain rail, a 1.08 V driver rail and a 1.80 V pin, the LO restart after a 3 ns park drives the drain to 3.65 V against 3.6 V; it stands in the open list as `paveclass:spec:drain_peak_ss_cold_wcs_d095_r108_b180` after eight recorded attempts. With power control the LO stops and starts only while the drive is gated. The shift of every row from schematic to extracted core, the crossings of the ranges and the loss budget are in *Error budget*, the map and the nominal point in *Switch and load sizing*, the drawing in *Layout*, and the review cases in *Design review*, all under `doc/`.

## Use

The project needs these tools on the machine: `signoff`, the sign-off command, which runs DRC, LVS and extraction of the drawn core and the benches at every corner and judges each figure; ngspice 45 or later; Magic and KLayout; the IHP SG13G2 PDK under `$PDK_ROOT`; Python 3 with `venv`. Only a run that ends in SIGNOFF PASS is signed off. While rows stay in `signoff/pending`, the verdict is SIGNOFF OPEN.

```
make typical     # the main bench at typical, then its table
make test        # unit tests, the layout rule checks, signoff run on every configuration, the open list
```

Both set up a virtual environment in `build/venv` from `requirements.txt` first. `make bench BENCH=ripple_driver CORNER=ss_hot` runs one bench at one corner. `make map` runs the Class-E map at the five corners (1450 runs, 5 to 9 minutes a corner at two runs at a time), `make nominal` runs the whole amplifier at the specification's nominal Class-E point beside the chosen one, `make gate-edges` reads the switch-gate edges of the extracted core at every corner, `make crossings` runs every bench at the crossings of the ranges (figures in the error budget), and `make soft-switching` runs the soft-switching search. `make levels` runs all 32 power levels and the idle state at every corner and at the crossings' ends, `make levels-weak-pin` runs the levels at tt with the bias pin through 1 kohm, and `make power-plot` draws the output power against level from `make levels`; `doc/power_tables.py` writes the tables of *Power control* from the same runs. `make model CORNER=ss_hot` runs the Class-E model against the transistors at one corner, and `make model-sweeps` sweeps the drain rail, the bias pin and temperature with the model. `make datasheet-plots` runs the benches behind the datasheet's plots afresh on the extracted core into `build/datasheet/` (17 minutes at two runs at a time) and draws the plots into `doc/figures/`. None of them is part of CI. `make rules` measures LU.b and the wide-line spacing rules on the drawn core with the project's own scripts, and is part of `make test`. `make layout` draws `pa_core` with Magic into `build/layout/` and writes its extraction with merged fingers into `build/extracted/`, and `make layout-png` draws the committed figure of it.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a file: `lo_buffer`, `predriver`, `ramp_dac`, `pa_core`, `decoupling` (leaf cells), `pa` (the amplifier), `load_network` (lumped bench model) |
| `benches/` | ngspice decks, one a bench; the amplifier fixture (`amplifier.inc`, with the dac) and the fixture without the dac (`amplifier_reference.inc`, `drive_chain.inc`), which the rail, start-up and duty benches hold; the crossings of the ranges and their tables' generator |
| `paveclass/` | measurement code: raw-file reader, FFT over whole periods, sidebands, AM/PM split, cycle duty and edge timing, bench post scripts; the Class-E model (`classe.py`) and its bench (`model_bench.py`) |
| `sizing/` | the Class-E sizing map, the nominal point, the gate-edge reader and the soft-switching search |
| `layout/` | the Magic script that draws `pa_core` with its size table, the configuration that extracts it and the finger-merging step, the project's own LU.b and wide-line spacing checks, and the figure's generator |
| `signoff/` | the sign-off configurations (the amplifier, and `pa_core` alone), the locked limits and the open list |
| `tests/` | unit tests; `tests/cases/` holds the inputs the project writes itself, `tests/faults/` the planted faults (deliberate test bugs applied to a copy by signoff) |
| `doc/` | datasheet and the script that draws its plots, power control with its tables' generator and plot script, error budget, Class-E model, sizing, layout, design review, and a note for each design failure in `doc/notes/` |

The raw-file reader is the project's own. It reads the binary and ASCII forms that ngspice writes and rejects truncated and garbled files, which the tests need to show.
