#!/usr/bin/env python3
"""Write doc/power_tables.rst, the power-control tables, from signoff's run folders.

    python3 doc/power_tables.py --levels DIR [DIR ...] --idle DIR --corners DIR \
        --run "what was run" --out doc/power_tables.rst

Each DIR is a folder that `signoff sim` wrote with --out. The levels folders hold runs of the
levels bench (parts 0 to 4), the idle folder runs of its part 7, and the corners folder runs of
ramp_dac and full_power at the five corners. A figure that a table needs and that no run gave
stops the script, so a table never has a silent gap.
"""
from __future__ import annotations

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from paveclass.passives import read_figures  # noqa: E402
from paveclass.power import step_figures  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
RUN_FOLDER = re.compile(r"^(tt|ss_hot|ss_cold|ff_hot|ff_cold)(?:_part_(\d+)(?:\.0)?)?$")


class TableError(Exception):
    """A figure that a table needs and that no run gave."""


def figures(folder: Path) -> dict[str, float]:
    """Every 'name = number' of a run's run.log, post.log and command.log, the later winning."""
    found: dict[str, float] = {}
    for name in ("run.log", "post.log", "command.log"):
        log = folder / name
        if log.is_file():
            found.update(read_figures(log.read_text(errors="replace")))
    for name, value in found.items():
        if not math.isfinite(value):
            raise TableError(f"{folder}: {name} reads {value}")
    return found


def runs(base: Path, bench: str) -> dict[tuple[str, int | None], dict[str, float]]:
    folder = base / "spec" / bench
    if not folder.is_dir():
        raise TableError(f"{folder}: no such folder")
    result = {}
    for run in sorted(folder.iterdir()):
        match = RUN_FOLDER.match(run.name)
        if match:
            part = int(match.group(2)) if match.group(2) is not None else None
            result[(match.group(1), part)] = figures(run)
    if not result:
        raise TableError(f"{folder}: no run of a lock corner")
    return result


CROSSING_FOLDER = re.compile(r"^((?:ss|tt|ff)_(?:hot|cold)_(?:wcs|bcs)_d\d+_r\d+_b\d+)"
                             r"_part_(\d+)(?:\.0)?$")


def crossing_table(base: Path) -> str:
    """Level 0, the steps, full power and the peaks at each crossing whose 32 levels ran, and
    the idle currents where part 7 ran."""
    folder = base / "spec" / "levels"
    if not folder.is_dir():
        raise TableError(f"{folder}: no such folder")
    found: dict[str, dict[int, dict[str, float]]] = {}
    for run in sorted(folder.iterdir()):
        match = CROSSING_FOLDER.match(run.name)
        if match:
            found.setdefault(match.group(1), {})[int(match.group(2))] = figures(run)
    rows = []
    incomplete = []
    for name, parts in found.items():
        levels_ran = [part for part in range(5) if any(key.startswith("pout_dbm_")
                                                       for key in parts.get(part, {}))]
        if levels_ran and len(levels_ran) < 5:
            incomplete.append(name)
        elif len(levels_ran) == 5:
            pout = {}
            for part in range(5):
                for key, value in parts[part].items():
                    level = re.fullmatch(r"pout_dbm_(\d+)", key)
                    if level:
                        pout[int(level.group(1))] = value
            if sorted(pout) != list(range(32)):
                raise TableError(f"{name}: levels {sorted(set(range(32)) - set(pout))} missing")
            steps = step_figures(pout)
            at = int(steps["step_ratio_from_level"])
            largest = pout[at + 1] - pout[at]
            peaks = [need(parts[part], key, f"{name} part {part}")
                     for part in range(5) for key in ("vdrain_peak",)]
            mids = [need(parts[part], "vmid_peak", f"{name} part {part}") for part in range(5)]
            rows.append([name, f"{pout[0]:.2f}",
                         f"{steps['step_min_db']:.2f} ({int(steps['step_min_from_level'])})",
                         f"{largest:.2f} of {largest / steps['step_ratio']:.0f} ({at})",
                         f"{pout[31]:.2f}", f"{max(peaks):.2f}", f"{max(mids):.2f}"])
    idle = [[name, f"{need(parts[7], 'idle_drain_ua', name):.2g}",
             f"{need(parts[7], 'idle_pin_ua', name):.2g}",
             f"{need(parts[7], 'idle_out_dbm', name):.0f}"]
            for name, parts in found.items() if 7 in parts]
    if not rows and not idle:
        raise TableError(f"{folder}: no crossing ran all 32 levels or the idle part")
    out = []
    if incomplete:
        out.append("Not all 32 levels gave figures at: " + ", ".join(incomplete) + ".\n")
    if rows:
        out.append(list_table(["Crossing", "Level 0 (dBm)", "Smallest step (dB, from level)",
                               "Largest step (dB of dB, from level)", "Level 31 (dBm)",
                               "Drain peak (V)", "Common-node peak (V)"], rows))
    if idle:
        out.append(list_table(["Crossing", "Idle drain (uA)", "Idle pin (uA)",
                               "Idle output (dBm)"], idle))
    return "\n".join(out)


def need(table: dict[str, float], name: str, where: str) -> float:
    if name not in table:
        raise TableError(f"{where}: no figure {name}")
    return table[name]


def level_table(folders: list[Path]) -> dict[str, dict[int, dict[str, float]]]:
    """Output power, gate voltage and ripple per level and corner; later folders win."""
    levels: dict[str, dict[int, dict[str, float]]] = {}
    for base in folders:
        for (corner, part), found in runs(base, "levels").items():
            if part is None or part > 4:
                continue
            for name, value in found.items():
                match = re.fullmatch(r"(pout_dbm|gate_v|gate_ripple_mv)_(\d+)", name)
                if match:
                    levels.setdefault(corner, {}).setdefault(int(match.group(2)), {})[
                        match.group(1)] = value
    for corner in CORNERS:
        missing = [level for level in range(32) if "pout_dbm" not in
                   levels.get(corner, {}).get(level, {})]
        if missing:
            raise TableError(f"{corner}: no output power at levels {missing}")
    return levels


def list_table(header: list[str], rows: list[list[str]], title: str = "") -> str:
    lines = [f".. list-table::{(' ' + title) if title else ''}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return "\n".join(lines) + "\n"


def write(args: argparse.Namespace) -> str:
    levels = level_table(args.levels)
    idle = runs(args.idle, "levels")
    dac = runs(args.corners, "ramp_dac")
    full = runs(args.corners, "full_power")
    out = [".. Written by doc/power_tables.py; do not edit by hand.",
           f".. Runs: {args.run}", ""]

    out.append("Output power per level (dBm)\n" + "~" * 28 + "\n")
    rows = []
    for level in range(31, -1, -1):
        rows.append([str(level)] + [f"{levels[c][level]['pout_dbm']:.2f}" for c in CORNERS])
    out.append(list_table(["Level"] + list(CORNERS), rows))

    out.append("Steps and level 0\n" + "~" * 17 + "\n")
    rows = {"least": [], "largest": [], "lowest": [], "gate0": [], "gate30": []}
    for corner in CORNERS:
        pout = {level: levels[corner][level]["pout_dbm"] for level in range(32)}
        found = step_figures(pout)
        smallest, low_at = found["step_min_db"], int(found["step_min_from_level"])
        ratio_at = int(found["step_ratio_from_level"])
        largest = pout[ratio_at + 1] - pout[ratio_at]
        bound = largest / found["step_ratio"]
        rows["least"].append(f"{smallest:.2f} ({low_at} to {low_at + 1})")
        rows["largest"].append(f"{largest:.2f} of {bound:.0f} ({ratio_at} to {ratio_at + 1})")
        rows["lowest"].append(f"{pout[0]:.2f}")
        rows["gate0"].append(f"{levels[corner][0].get('gate_v', math.nan):.3f}")
        rows["gate30"].append(f"{levels[corner][30].get('gate_v', math.nan):.3f}")
    out.append(list_table(["Figure"] + list(CORNERS), [
        ["Smallest step (dB, levels)"] + rows["least"],
        ["Largest step against its bound (dB of dB, levels)"] + rows["largest"],
        ["Level 0 (dBm)"] + rows["lowest"],
        ["Gate at level 0 (V)"] + rows["gate0"],
        ["Gate at level 30 (V)"] + rows["gate30"]]))

    out.append("Gate time constants (ns)\n" + "~" * 24 + "\n")
    rows = []
    for corner in CORNERS:
        found = dac.get((corner, None))
        if found is None:
            raise TableError(f"ramp_dac: no run at {corner}")
        where = f"ramp_dac at {corner}"
        down = [need(found, f"tau_down_ns_{level}", where) for level in range(31)]
        up = [need(found, f"tau_up_ns_{level}", where) for level in range(1, 32)]
        rows.append([corner, f"{min(down):.1f} to {max(down):.1f}",
                     f"{min(up):.1f} to {max(up):.1f}",
                     f"{need(found, 'tau_off_ns', where):.1f}",
                     f"{need(found, 'tau_release_ns', where):.1f}",
                     f"{need(found, 'tau_max_ns', where):.1f}"])
    out.append(list_table(["Corner", "Steps down", "Steps up", "Into the off state",
                           "Off state to level 0", "Longest (tau_max_ns)"], rows))

    out.append("Static current\n" + "~" * 14 + "\n")
    table = {key: [] for key in ("full", "levels", "off", "driver", "ipin", "idrain", "iout")}
    for corner in CORNERS:
        found, where = dac[(corner, None)], f"ramp_dac at {corner}"
        table["full"].append(f"{need(found, 'pin_full_ua', where):.2g}")
        table["levels"].append(f"{need(found, 'pin_ma_max', where):.2f}")
        table["off"].append(f"{need(found, 'pin_off_ma', where):.2f}")
        table["driver"].append(f"{1e3 * need(found, 'driver_ma_max', where):.2g}")
        quiet = idle.get((corner, 7))
        if quiet is None:
            raise TableError(f"levels part 7: no run at {corner}")
        where = f"levels part 7 at {corner}"
        table["ipin"].append(f"{need(quiet, 'idle_pin_ua', where):.2g}")
        table["idrain"].append(f"{need(quiet, 'idle_drain_ua', where):.2g}")
        table["iout"].append(f"{need(quiet, 'idle_out_dbm', where):.0f}")
    out.append(list_table(["Mode"] + list(CORNERS), [
        ["Full power, every leg off, pin (uA)"] + table["full"],
        ["Levels 0 to 30, largest, pin (mA)"] + table["levels"],
        ["Off switch closed, every leg on, pin (mA)"] + table["off"],
        ["Levels 0 to 30, driver rail over full power (uA)"] + table["driver"],
        ["Idle, pin (uA)"] + table["ipin"],
        ["Idle, drain rail (uA)"] + table["idrain"],
        ["Idle, output (dBm)"] + table["iout"]]))

    out.append("Full power against the amplifier without power control\n" + "~" * 54 + "\n")
    rows = []
    for corner in CORNERS:
        found = full.get((corner, None))
        if found is None:
            raise TableError(f"full_power: no run at {corner}")
        where = f"full_power at {corner}"
        rows.append([corner, f"{need(found, 'pout_dbm', where):.2f}",
                     f"{need(found, 'pout_delta_db', where):+.4f}",
                     f"{need(found, 'drain_eff_pct', where):.1f}",
                     f"{need(found, 'drain_eff_delta_pts', where):+.3f}",
                     f"{need(found, 'pae_delta_pts', where):+.3f}",
                     f"{need(found, 'supply_delta_mw', where):+.3f}",
                     f"{1e3 * need(found, 'drain_peak_delta_v', where):+.1f}",
                     f"{1e3 * need(found, 'mid_peak_delta_v', where):+.1f}",
                     f"{need(found, 'gate_ripple_mv', where):.1f}",
                     f"{need(found, 'gate_ripple_ratio', where):.3f}"])
    out.append(list_table(["Corner", "Output power (dBm)", "Difference (dB)",
                           "Drain efficiency (%)", "Difference (points)",
                           "PAE difference (points)", "Supply difference (mW)",
                           "Drain peak difference (mV)", "Common-node peak difference (mV)",
                           "Gate ripple (mV)", "Ripple ratio"], rows))
    return "\n".join(out)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--levels", type=Path, nargs="+", required=True)
    parser.add_argument("--idle", type=Path, required=True)
    parser.add_argument("--corners", type=Path, required=True)
    parser.add_argument("--run", required=True, help="the runs, as the document names them")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--crossings", type=Path, nargs="*", default=[],
                        help="levels runs at crossings of the ranges, tabled after the corners")
    args = parser.parse_args(argv)
    try:
        text = write(args)
        if args.crossings:
            text += "\nLevels at crossings of the ranges\n" + "~" * 33 + "\n\n"
        for base in args.crossings:
            text += crossing_table(base) + "\n"
    except TableError as err:
        print(f"power_tables: error: {err}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
