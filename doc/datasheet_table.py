#!/usr/bin/env python3
"""Write doc/datasheet_table.rst, the datasheet's electrical characteristics, from a signoff run.

    python3 doc/datasheet_table.py build/signoff/paveclass --run "what was run" \
        --out doc/datasheet_table.rst

The folder is the --out of `signoff run signoff/paveclass.toml` (or of `signoff sim` of the
same benches at the five corners). Each line of the table is one figure of one bench at each
corner, read from the run's run.log and post.log. A figure that no run gave stops the script.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from power_tables import TableError, figures, list_table  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
# (label, bench, figure, format)
LINES = (
    ("Output power (dBm)", "main", "pout_dbm", "{:.2f}"),
    ("Drain efficiency (%)", "main", "drain_eff_pct", "{:.1f}"),
    ("Power-added efficiency (%)", "main", "pae_pct", "{:.1f}"),
    ("Drain-rail power (mW)", "main", "drain_mw", "{:.1f}"),
    ("Driver-rail power (mW)", "main", "driver_mw", "{:.2f}"),
    ("Bias-pin power (mW)", "main", "bias_mw", "{:.3f}"),
    ("Total supply power (mW)", "main", "supply_mw", "{:.1f}"),
    ("Drain at switch turn-on (V)", "model", "von_transistors_v", "{:.2f}"),
    ("Drain peak (V)", "main", "vdrain_peak", "{:.2f}"),
    ("Common-node peak (V)", "main", "vmid_peak", "{:.2f}"),
    ("Second harmonic (dBc)", "main", "harmonic2_dbc", "{:.1f}"),
    ("Third harmonic (dBc)", "main", "harmonic3_dbc", "{:.1f}"),
    ("Driver-rail sideband, 20 mV at 48.8 MHz (dBc)", "ripple_driver", "sideband_dbc",
     "{:.1f}"),
    ("Its floor, no ripple (dBc)", "ripple_driver", "floor_dbc", "{:.1f}"),
    ("Drain-rail sideband, 10 mV at 48.8 MHz (dBc)", "ripple_drain", "sideband_dbc", "{:.1f}"),
    ("Start-up from a dead driver rail (ns)", "startup", "settle_ns", "{:.1f}"),
    ("Drain peak during a 10 ns rail ramp (V)", "startup", "vdrain_peak", "{:.2f}"),
    ("Common-node peak during a 10 ns rail ramp (V)", "startup", "vmid_peak", "{:.2f}"),
    ("Driver-rail peak during a 10 ns rail ramp (V)", "startup", "driver_rail_peak", "{:.2f}"),
    ("Self-bias loop phase margin (deg)", "loop", "phase_margin_deg", "{:.1f}"),
    ("Stack output capacitance (fF)", "stack", "cout_ff", "{:.1f}"),
    ("Model output power (dBm)", "model", "pout_dbm", "{:.2f}"),
    ("Model less transistors, output power (dB)", "model", "pout_error_db", "{:+.2f}"),
    ("Model less transistors, drain efficiency (points)", "model", "de_error_pts", "{:+.2f}"),
    ("Driver jitter floor, estimate (dBc/Hz)", "model", "jitter_floor_dbc_hz", "{:.1f}"),
)


def write(base: Path, run: str) -> str:
    cache: dict[tuple[str, str], dict[str, float]] = {}
    rows = []
    for label, bench, name, form in LINES:
        cells = []
        for corner in CORNERS:
            folder = base / "spec" / bench / corner
            if (bench, corner) not in cache:
                if not folder.is_dir():
                    raise TableError(f"{folder}: no such run")
                cache[(bench, corner)] = figures(folder)
            found = cache[(bench, corner)]
            if name not in found:
                raise TableError(f"{folder}: no figure {name}")
            cells.append(form.format(found[name]))
        rows.append([label] + cells)
    return "\n".join([".. Written by doc/datasheet_table.py; do not edit by hand.",
                      f".. Run: {run}", "",
                      list_table(["Figure"] + list(CORNERS), rows)])


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run_folder", type=Path)
    parser.add_argument("--run", required=True, help="the run, as the datasheet names it")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        text = write(args.run_folder, args.run)
    except TableError as err:
        print(f"datasheet_table: error: {err}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
