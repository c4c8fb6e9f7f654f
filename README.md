# paveclass

paveclass is a 2.44 GHz cascode Class-E power amplifier for the radio of a wireless microcontroller, in IHP SG13G2. It delivers about 6.7 dBm into 50 ohms at 37% drain efficiency from a 0.9 V drain rail at typical. The bench LO enters through an AC-coupled, resistively self-biased sg13_lv inverter, and a tapered sg13_lv chain on a 1.08 to 1.32 V driver rail drives an sg13_lv switch under an sg13_hv common-gate device. The stages before the last run from an RC-filtered copy of the driver rail (`vdd_quiet`), and the last stage runs from the raw rail with its input at quiet levels, so its turn-off delay grows with driver-rail ripple against the residual speed-up of the filtered stages. The choke, the series resonator and the L-match to 50 ohms are lumped elements outside the chip.

```
 lo ──┤Cc├──┬─[inv]──[predriver]──[stage 1]──[stage 2]── gate ─┐     drain ── resonator ── L-match ── 50 ohm
            └─Rfb─┘                                            │ hv ┤ bias_cascode    │
        lo_buffer   └──── vdd_quiet ────┘      vdd_driver      └─ lv ┴ mid            choke ── vdd
                         (decoupling: R and C from vdd_driver)        pa_core          load_network
```

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| `lo` | input | 0 to 1.2 V, 2.44 GHz, 50 ohm source | AC-coupled inside; must park low between bursts |
| `drain` | output | up to 3.6 V peak | Class-E node, to the choke and the resonator |
| `bias_cascode` | bias | 1.6 to 1.8 V, static | decoupled on chip |
| `vdd_driver` | supply | 1.08 to 1.32 V | driver rail |
| `vss` | ground | | one substrate ground |

The drain rail (0.85 to 0.95 V) reaches the chip only through the choke. The chain from `lo` to the switch gate has four inversions, so a low `lo` holds the switch off. A burst must end with `lo` low: a high park holds the switch on until the input bias recovers and overdrives the drain on release.

## Results

Every figure is from `signoff run signoff/paveclass.toml` on schematics with estimated wire loads at this commit. No layout has been drawn yet, so nothing here is from an extracted netlist, and the Class-E model is not built.

| Row | Limit | tt | Worst | Where | Status |
|---|---|---|---|---|---|
| Output power (`main.pout_dbm`) | at least 6 dBm | 6.73 | 4.40 | ss_hot | open |
| Drain efficiency (`main.drain_eff_pct`) | at least 30% | 37.4 | 31.3 | ss_hot | met |
| Peak drain voltage (`main.vdrain_peak`) | at most 3.6 V | 2.43 | 2.48 | ss_cold | met |
| Peak common-node voltage (`main.vmid_peak`) | at most 1.4 V | 1.23 | 1.42 | ff_cold | open |
| Driver-rail ripple sideband (`ripple_driver.sideband_dbc`) | at most -33 dBc | -38.2 | -32.5 | ss_cold | open |
| Drain-rail ripple sideband (`ripple_drain.sideband_dbc`) | at most -40 dBc | -42.8 | -42.3 | ss_cold | met |
| Total supply power (`main.supply_mw`) | at most 35 mW at tt | 17.7 | | tt | met |
| Whole amplifier at typical (`main.pout_dbm`) | at least 6 dBm at tt | 6.73 | | tt | met |
| Start-up from a dead driver rail (`startup.settle_ns`) | at most 50 ns | 26.0 | 36.3 | ss_hot | met |
| Self-bias loop phase margin (`loop.phase_margin_deg`) | at least 45 deg | 91.0 | 87.4 | ss_cold | met |
| Switch-gate duty, 16 mismatch samples (`duty.duty_pct`) | 45 to 55% at tt | 50.6 to 52.5 | 52.5 | tt sample 12 | met |
| Model against transistors (`model.pout_error_db`) | within 1 dB | | | | not built |
| Power-added efficiency (`main.pae_pct`, stretch) | at least 30% at tt | 25.9 | | tt | missed |
| Output power (`main.pout_dbm`, stretch) | at least 8 dBm at tt | 6.73 | | tt | missed |
| Drain peak during a 10 ns rail ramp (`startup.vdrain_peak`) | at most 3.6 V | 2.04 | 2.62 | ff_cold | met |
| Common-node peak during a 10 ns rail ramp (`startup.vmid_peak`) | at most 1.4 V | 1.10 | 1.44 | ff_cold | open |

The last two rows are the project's own. Open rows and parts not built yet are listed with their reasons in `signoff/pending`, which CI prints. The loss budget and the ripple analysis are in *Error budget*, the map and the soft-switching search in *Switch and load sizing*, and the review cases in *Design review*, all under `doc/`.

## Use

The project needs these tools on the machine: `signoff`, the sign-off command, which runs the benches at every corner and judges each figure; ngspice 45 or later; the IHP SG13G2 PDK under `$PDK_ROOT`; Python 3 with `venv`. Only a run that ends in SIGNOFF PASS is signed off. While rows stay in `signoff/pending`, the verdict is SIGNOFF OPEN.

```
make typical     # the main bench at typical, then its table
make test        # unit tests, signoff run on every configuration, the open list
```

Both set up a virtual environment in `build/venv` from `requirements.txt` first. `make bench BENCH=ripple_driver CORNER=ss_hot` runs one bench at one corner. `make map` runs the Class-E map at the five corners (1450 runs, 5 to 9 minutes a corner at two runs at a time), `make nominal` runs the whole amplifier at the specification's nominal Class-E point beside the chosen one, and `make soft-switching` runs the soft-switching search. None of them is part of CI.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a file: `lo_buffer`, `predriver`, `pa_core`, `decoupling` (leaf cells), `pa` (the amplifier), `load_network` (lumped bench model) |
| `benches/` | ngspice decks, one a bench, and the shared amplifier fixture |
| `paveclass/` | measurement code: raw-file reader, FFT over whole periods, sidebands, AM/PM split, cycle duty and edge timing, bench post scripts |
| `sizing/` | the Class-E sizing map and the soft-switching search |
| `signoff/` | the sign-off configuration, the locked limits and the open list |
| `tests/` | unit tests; `tests/cases/` holds the inputs the project writes itself |
| `doc/` | error budget, sizing, design review, and a note for each design failure in `doc/notes/` |

The raw-file reader is the project's own. It reads the binary and ASCII forms that ngspice writes and rejects truncated and garbled files, which the tests need to show.
