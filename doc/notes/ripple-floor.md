# Measurement floor of the ripple sidebands

With the ripple set to zero, the ripple benches still read -56 dBc at ss_cold, -57 dBc at tt and -62 dBc at ff_cold in the sideband bins. The output keeps drifting in amplitude and phase through the two-period window after 32 ns (note "Output drift inside the ripple window"), and a rectangular window spreads that drift into every bin. A figure taken from one record is the sum of the ripple's sidebands and this leak, so the driver-rail figure was uncertain by about 0.9 dB and the drain-rail figure by up to 2 dB, and the 0.2 dB miss at the ss_cold_bcs crossing could not be told from the floor.

## Fix

Each ripple deck now runs its record twice in one run folder: first with the ripple, then with `alterparam ripple=0`, `reset` and `run` again, written as `<bench>_quiet.raw`. The drift is the same in both records, so the post script takes the complex spectrum of each over the same window and grid and reads the sidebands of their difference. The quiet record's own sideband bins are printed beside every figure as the floor (`floor_dbc`), and the old one-record figure as `single_record_dbc`. The AM and PM parts are taken the same way, period by period against the quiet record.

Both records save the rail source (`rail`). The post script fails if the quiet record's rail carries more than 1e-4 of the ripple's tone, or if its mean differs from the ripple record's by more than 10 uV. At tt on the extracted core the quiet record's output is bit for bit the output of a separate run of the drain deck with the ripple at zero from the start (same 147826 time points, largest difference 0 V), so `reset` rebuilds the same circuit with only the ripple changed.

## Effect

Figures from `signoff sim signoff/paveclass.toml ripple_driver ripple_drain --corner tt,ss_hot,ss_cold,ff_hot,ff_cold -j 2` at commit 8ec242e, extracted core.

| Corner | Driver rail | Floor | One record | Drain rail | One record |
|---|---|---|---|---|---|
| tt | -39.4 dBc | -57.2 dBc | -39.3 dBc | -43.8 dBc | -44.5 dBc |
| ss_hot | -32.5 dBc | -49.8 dBc | -31.9 dBc | -45.3 dBc | -49.6 dBc |
| ss_cold | -25.9 dBc | -40.5 dBc | -25.2 dBc | -46.9 dBc | -44.5 dBc |
| ff_hot | -44.7 dBc | -63.8 dBc | -44.5 dBc | -44.0 dBc | -44.3 dBc |
| ff_cold | -43.9 dBc | -61.9 dBc | -43.8 dBc | -43.9 dBc | -44.3 dBc |

Both benches share the quiet record at a corner, so the floor is the same for both. The drain-rail figure moves most, by 4.3 dB at ss_hot, where the leak had partly cancelled the ripple's own sideband. The ss figures of this run carry the drive gate of the predriver (note "Predriver drive gate at the slow corners"), which raises the floor there to -49.8 and -40.5 dBc.
