# paveclass

paveclass is a 2.44 GHz cascode Class-E power amplifier for the radio of a wireless microcontroller, in IHP SG13G2. On its drawn and extracted core (the run of the results table below) it delivers 9.3 dBm into 50 ohms at 41% drain efficiency from a 0.9 V drain rail at typical, and at least 6.87 dBm at 33% at every corner. A ramp DAC on the cascode gate sets 32 static output levels, from a lowest level of -24.5 to -20.0 dBm over the corners up to full power, and a drive gate holds the switch off while the LO runs; the sequencer that runs bursts is not built yet. The bench LO enters through an AC-coupled, resistively self-biased sg13_lv inverter and a predriver, and a tapered sg13_lv chain on a 1.08 to 1.32 V driver rail drives an sg13_lv switch under an sg13_hv common-gate device. Stage 2 runs from the raw driver rail. Stage 1 is split: the half that drives stage 2's PMOS runs from the raw rail, so its timing moves with stage 2's, and the half that drives stage 2's NMOS runs from an RC-filtered copy of the rail (`vdd_quiet`). A second RC section (`vdd_input`) feeds the LO buffer and the predriver. While the driver rail comes up, a timer holds two PMOS devices across both filter resistors, so the drive settles within 30 ns of a dead rail at every corner. The choke, the series resonator and the L-match to 50 ohms are lumped elements outside the chip.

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

Every figure below is from the CI run of commit 18f25df (`.ci/run` on a clean clone with an empty HOME: 1649 s on 8 cores, 11411 s of CPU), whose `signoff run signoff/paveclass.toml` ended SIGNOFF OPEN with 82 of 100 rows met and the other 18 on the open list, and `signoff run signoff/pa_core.toml` ended SIGNOFF PASS. The core is the extracted `pa_core` (Magic's extraction of the drawn core with parallel fingers merged, wiring as capacitance only). The LO buffer, predriver, ramp DAC and decoupling are not drawn and run as schematics, which is why signoff labels the rows "on the schematic". Those schematics carry no wiring on `lo`, `buffered` (buffer to predriver) and `in` (predriver to the core), except in the rows "with the estimated wiring", which add 5 fF on each of `buffered` and `in` and 20 fF on `lo` (`benches/wiring.inc`). A drawn LO buffer and predriver must keep each of `buffered` and `in` within 5 fF, because the switch-gate duty at the slow corners falls steeply with the capacitance on these nets. The core passes DRC, LVS and extraction and measures 4033 um2. The table is written by `doc/results_table.py` from the run's `spec/values.csv`; "tt" is the figure at typical (a range where several samples or parts run there), "Worst" the worst over every corner, sample and part.

| Row | Limit | tt | Worst | Where | Status |
|---|---|---|---|---|---|
| Output power at 2.44 GHz into 50 ohms (`main.pout_dbm`) | at least 6 dBm | 9.345 | 6.87 | ss_hot | met |
| Drain efficiency, output power over drain-rail power (`main.drain_eff_pct`) | at least 30 % | 41.41 | 33.49 | ss_hot | met |
| Peak voltage at the output drain (`main.vdrain_peak`) | at most 3.6 V | 2.249 | 3.047 | ss_cold | met |
| Peak voltage at the node between the two switch devices (`main.vmid_peak`) | at most 1.4 V | 1.047 | 1.157 | ff_cold | met |
| Larger sideband for 20 mV peak, 48.8 MHz ripple on the driver rail (`ripple_driver.sideband_dbc`) | at most -33 dBc | -39.7 | -36.55 | ss_cold | met |
| Larger sideband for 10 mV peak, 48.8 MHz ripple on the drain rail (`ripple_drain.sideband_dbc`) | at most -40 dBc | -43.88 | -43.88 | tt | met |
| Total power from the drain rail, driver rail and bias pin (`main.supply_mw`) | at most 35 mW | 29.26 | 29.26 | tt | met |
| Whole amplifier from the LO pin to 50 ohms at typical (`main.pout_dbm`) | at least 6 dBm | 9.345 | 9.345 | tt | met |
| Driver rail from 0 V to a settled switch drive (full swing, 45 to 55% duty) (`startup.settle_ns`) | at most 50 ns | 4.516 | 11.51 | ss_cold | met |
| Phase margin of the input buffer's resistive self-bias loop (`loop.phase_margin_deg`) | at least 45 deg | 85.84 | 82.86 | ss_cold | met |
| Switch drive duty cycle over mismatch at typical (`duty.duty_pct`) | 45 to 55 % | 50.68 to 52.58 | 52.58 | tt sample 15 | met |
| Model output power less transistor output power (`model.pout_error_db`) | -1 to 1 dB | 0.08273 | 0.1975 | ss_cold | met |
| Power-added efficiency at typical (`main.pae_pct`) | at least 30 % (stretch) | 28.7 | 28.7 | tt | missed |
| Output power at typical (`main.pout_dbm`) | at least 8 dBm (stretch) | 9.345 | 9.345 | tt | met |
| Checks of the sequencer that disagree with its reference model (`logic.failures`) | at most 0 | | | | open, not built |
| Sequencer outputs still unknown after reset (`logic.unknown_outputs`) | at most 0 | | | | open, not built |
| Design-rule violations after detailed routing of the sequencer (`flow.route_violations`) | at most 0 | | | | open, not built |
| Worst setup slack of the routed sequencer at the slow corner (`flow.setup_slack_slow_ns`) | at least 0 ns | | | | open, not built |
| Worst setup slack of the routed sequencer at the fast corner (`flow.setup_slack_fast_ns`) | at least 0 ns | | | | open, not built |
| Worst hold slack of the routed sequencer at the slow corner (`flow.hold_slack_slow_ns`) | at least 0 ns | | | | open, not built |
| Worst hold slack of the routed sequencer at the fast corner (`flow.hold_slack_fast_ns`) | at least 0 ns | | | | open, not built |
| Model drain efficiency less transistor drain efficiency (`model.de_error_pts`) | -3 to 3 points (stretch) | 0.3509 | 0.7385 | ss_hot | met |
| Peak drain voltage while the driver rail ramps from 0 V in 10 ns (`startup.vdrain_peak`) | at most 3.6 V | 2.074 | 2.42 | ff_cold | met |
| Peak common-node voltage while the driver rail ramps from 0 V in 10 ns (`startup.vmid_peak`) | at most 1.4 V | 1.019 | 1.162 | ff_hot | met |
| Drain capacitance of the stack and its wiring with the switch off, at twice the drain rail, less the shunt capacitor (`stack.cout_ff`) | at most 460.6 fF | 376.4 | 380 | ss_cold | met |
| Output power at 2.44 GHz into 50 ohms, ss devices at -40 C with best-case passives, 0.85 V drain rail, 1.08 V driver rail, 1.60 V bias pin (`main_bcs.pout_dbm`) | at least 6 dBm |  | 7.594 | ss_cold | met |
| Output power at 2.44 GHz into 50 ohms, ss devices at 85 C with best-case passives, 0.85 V drain rail, 1.08 V driver rail, 1.60 V bias pin (`main_bcs.pout_dbm`) | at least 6 dBm |  | 6.676 | ss_hot | met |
| Drain efficiency, output power over drain-rail power, ss devices at -40 C with best-case passives, 0.85 V drain rail, 1.08 V driver rail, 1.60 V bias pin (`main_bcs.drain_eff_pct`) | at least 30 % |  | 39.37 | ss_cold | met |
| Drain efficiency, output power over drain-rail power, ss devices at 85 C with best-case passives, 0.85 V drain rail, 1.08 V driver rail, 1.60 V bias pin (`main_bcs.drain_eff_pct`) | at least 30 % |  | 32.6 | ss_hot | met |
| Driver rail from 0 V to a settled switch drive (full swing, 45 to 55% duty), ss devices at -40 C with best-case passives, 0.85 V drain rail, 1.08 V driver rail, 1.60 V bias pin (`startup_bcs.settle_ns`) | at most 50 ns |  | 11.88 | ss_cold | met |
| Driver rail from 0 V to a settled switch drive (full swing, 45 to 55% duty), ss devices at 85 C with best-case passives, 0.85 V drain rail, 1.08 V driver rail, 1.60 V bias pin (`startup_bcs.settle_ns`) | at most 50 ns |  | 11.14 | ss_hot | met |
| Output power at 2.44 GHz into 50 ohms, with the estimated wiring of the undrawn LO buffer and predriver (`main_wiring.pout_dbm`) | at least 6 dBm |  | 6.748 | ss_hot | met |
| Drain efficiency, output power over drain-rail power, with the estimated wiring of the undrawn LO buffer and predriver (`main_wiring.drain_eff_pct`) | at least 30 % |  | 33.52 | ss_hot | met |
| Peak voltage at the output drain, LO restart included, with the estimated wiring of the undrawn LO buffer and predriver (`main_wiring.vdrain_peak`) | at most 3.6 V |  | 3.146 | ss_cold | met |
| Peak voltage at the node between the two switch devices, LO restart included, with the estimated wiring of the undrawn LO buffer and predriver (`main_wiring.vmid_peak`) | at most 1.4 V |  | 1.033 | ss_cold | met |
| Larger sideband for 20 mV peak, 48.8 MHz ripple on the driver rail, with the estimated wiring of the undrawn LO buffer and predriver (`ripple_driver_wiring.sideband_dbc`) | at most -33 dBc |  | -37.58 | ss_hot | met |
| Bias-pin current at every level from 0 to 30, pin through 10 ohm (`ramp_dac.pin_ma_max`) | at most 1 mA | 0.5359 | 0.6964 | ff_hot | met |
| Bias-pin current with every leg off and the core's switch held off (`ramp_dac.pin_full_ua`) | at most 1 uA | 6.917e-05 | 0.01674 | ff_hot | met |
| Bias-pin current with the off switch closed, pin through 10 ohm (`ramp_dac.pin_off_ma`) | at most 1 mA | 0.7987 | 0.9691 | ff_cold | met |
| Driver-rail current that any level from 0 to 30 adds over full power, the dac on the core held off (`ramp_dac.driver_ma_max`) | at most 0.2 mA | 0 | 0 | tt | met |
| Output power at full power less that of the amplifier without power control (`full_power.pout_delta_db`) | -0.1 to 0.1 dB | -0.00199 | -0.004007 | ss_hot | met |
| Drain efficiency at full power less that of the amplifier without power control (`full_power.drain_eff_delta_pts`) | -0.5 to 0.5 pts | -0.004753 | -0.01537 | ss_hot | met |
| Power-added efficiency at full power less that of the amplifier without power control (`full_power.pae_delta_pts`) | -0.5 to 0.5 pts | 0.003327 | 0.01509 | ff_cold | met |
| Drain peak at full power less that of the amplifier without power control (`full_power.drain_peak_delta_v`) | -0.03 to 0.03 V | -0.000629 | -0.002425 | ss_cold | met |
| Common-node peak at full power less that of the amplifier without power control (`full_power.mid_peak_delta_v`) | -0.03 to 0.03 V | -2e-06 | -0.002758 | ff_hot | met |
| Total supply power at full power less that of the amplifier without power control (1% at tt) (`full_power.supply_delta_mw`) | -0.3 to 0.3 mW | -0.01713 | -0.02227 | ff_hot | met |
| Smallest rise in output power from one level to the next, over all 32 levels (`levels.step_min_db`) | at least 0.3 dB |  | 0.6031 | ss_cold part=0 | met |
| Largest step against its limit, 2 dB where the upper level is above -10 dBm and 3 dB below, over all 32 levels (`levels.step_ratio`) | at most 1 |  | 0.7453 | ff_hot part=0 | met |
| Smallest rise in output power from one level to the next, levels 25 to 31 (`levels.step_min_db`) | at least 0.3 dB | 0.8552 | 0.3573 | ff_cold part=4 | met |
| Largest step against its limit, 2 dB where the upper level is above -10 dBm and 3 dB below, levels 25 to 31 (`levels.step_ratio`) | at most 1 | 0.5931 | 0.9447 | ss_hot part=4 | met |
| Output power at level 0, the lowest on-level (`levels.lowest_dbm`) | -26 to -20 dBm |  | -21.84 | ss_cold part=0 | met |
| Output power at level 0, the lowest on-level (`levels.lowest_dbm`) | -26 to -20 dBm | -22.42 | -20.04 | ff_cold part=5 | met |
| Output power at level 31 (full power) with the pin through 10 ohm (`levels.full_dbm`) | at least 6 dBm |  | 8.041 | ss_cold part=4 | met |
| Output power at level 31 (full power) with the pin through 10 ohm (`levels.full_dbm`) | at least 6 dBm | 9.352 | 6.926 | ss_hot part=6 | met |
| Peak drain voltage at any level, LO start included (`levels.vdrain_peak`) | at most 3.6 V |  | 2.731 | ss_cold part=4 | met |
| Peak drain voltage at any level, LO start included (`levels.vdrain_peak`) | at most 3.6 V | 1.203 to 2.244 | 2.558 | ff_cold part=6 | met |
| Peak common-node voltage at any level, LO start included (`levels.vmid_peak`) | at most 1.4 V |  | 1.154 | ff_hot part=4 | met |
| Peak common-node voltage at any level, LO start included (`levels.vmid_peak`) | at most 1.4 V | 0.675 to 1.046 | 1.155 | ff_cold part=6 | met |
| Bias-pin current at any level from 0 to 30 with the drive running (`levels.pin_ma_max`) | at most 1 mA |  | 0.6965 | ff_hot part=0 | met |
| Bias-pin current at any level from 0 to 30 with the drive running (`levels.pin_ma_max`) | at most 1 mA | 0.3587 to 0.5361 | 0.6619 | ff_cold part=5 | met |
| Output power with the drive gated, the LO running and the cascode gate at the pin (`levels.idle_out_dbm`) | at most -50 dBm | -113.9 | -109.2 | ff_hot part=7 | met |
| Drain-rail current with the drive gated, the LO running and the cascode gate at the pin (`levels.idle_drain_ua`) | at most 2 uA | 0.02468 | 1.618 | ss_cold part=7 | met |
| Bias-pin current with the drive gated, the LO running and the cascode gate at the pin (`levels.idle_pin_ua`) | at most 1 uA | 0.1719 | 0.2924 | ff_cold part=7 | met |
| Carrier ripple on the cascode gate at full power over that on the bias node of the amplifier without power control (`full_power.gate_ripple_ratio`) | at most 1.03 | 0.9903 | 0.9915 | ss_cold | met |

39 crossing rows hold crossings of the ranges at their corners: 28 met, missed: `drain_peak_ss_cold_wcs_d095_r108_b180` (3.645), `levels_step_max_ss_hot_wcs_d085_r132_b160` (1.037), `levels_step_max_ss_hot_wcs_d095_r108_b160` (1.099), `levels_step_max_ss_hot_wcs_d095_r132_b160` (1.222), `levels_step_max_ss_hot_bcs_d085_r132_b160` (1.087), `levels_step_max_ss_hot_bcs_d095_r108_b160` (1.119), `levels_step_max_ss_hot_bcs_d095_r132_b160` (1.282), `levels_step_min_ff_cold_bcs_d085_r108_b180` (0.2787), `levels_step_min_ff_cold_bcs_d085_r132_b180` (0.2793), `levels_step_min_ff_cold_wcs_d085_r108_b180` (0.2497), `levels_step_min_ff_cold_wcs_d085_r132_b180` (0.2619).

Open rows and parts not built yet are listed with their reasons in `signoff/pending`, which CI prints: the sequencer's seven logic rows, the sequencer itself, its burst bench, splatter rows and logic fault, and eleven crossings of the ranges that miss a row. At ten of them, crossings of ss_hot with the pin at 1.60 V and a higher rail and of ff_cold with the drain rail at 0.85 V, the step at the top of the power ladder leaves its bounds (2.07 to 2.56 dB against 2 dB, 0.25 to 0.28 dB against 0.3 dB; note "Top of the ladder at the crossings"); the ladder does not see the rails, and no fix has been tried there yet. At ss devices at -40 C with worst-case passives, a 0.95 V drain rail, a 1.08 V driver rail and a 1.80 V pin, the LO restart after a 3 ns park drives the drain to 3.65 V against 3.6 V, after eight recorded attempts. With power control the LO stops and starts only while the drive is gated. The chosen switch and load point departs from the specification's nominal Class-E point (shunt capacitor C_E less the stack's capacitance, X = 1.152 R_L), because at that point the whole amplifier misses 6 dBm and 30% at ss_hot (5.80 dBm, 27.7%, schematic); the departure stands in the open list as `classe_sizing`. Power-added efficiency at typical is a stretch row and is missed (28.7% against 30%). The benches of the rails and of start-up hold the amplifier without the DAC, which `full_power` holds equal to the amplifier with it at every corner. The shift of every row from schematic to extracted core, the crossings of the ranges and the loss budget are in *Error budget*, the power-control path in *Power control*, the map and the nominal point in *Switch and load sizing*, the drawing in *Layout*, and the review cases in *Design review*, all under `doc/`.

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
| `benches/` | ngspice decks, one a bench; the amplifier fixture (`amplifier.inc`, with the dac) and the fixture without the dac (`amplifier_reference.inc`, `drive_chain.inc`), which the rail, start-up and duty benches hold; the estimated wiring of the undrawn blocks (`wiring.inc`); the crossings of the ranges and their tables' generator |
| `paveclass/` | measurement code: raw-file reader, FFT over whole periods, sidebands, AM/PM split, cycle duty and edge timing, bench post scripts; the Class-E model (`classe.py`) and its bench (`model_bench.py`) |
| `sizing/` | the Class-E sizing map, the nominal point, the gate-edge reader and the soft-switching search |
| `layout/` | the Magic script that draws `pa_core` with its size table, the configuration that extracts it and the finger-merging step, the project's own LU.b and wide-line spacing checks, and the figure's generator |
| `signoff/` | the sign-off configurations (the amplifier, and `pa_core` alone), the locked limits and the open list |
| `tests/` | unit tests; `tests/cases/` holds the inputs the project writes itself, `tests/faults/` the planted faults (deliberate test bugs applied to a copy by signoff) |
| `doc/` | datasheet and the script that draws its plots, power control with its tables' generator and plot script, error budget, Class-E model, sizing, layout, design review, and a note for each design failure in `doc/notes/` |

The raw-file reader is the project's own. It reads the binary and ASCII forms that ngspice writes and rejects truncated and garbled files, which the tests need to show.
