#!/usr/bin/env python3
from __future__ import annotations

import argparse
import csv
import math
import sys
from collections import Counter, defaultdict
from pathlib import Path

from classe_map import DRAIN_MAX, EFF_MIN_PCT, MID_MAX, POUT_MIN_DBM, shunt_cap

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
FRONTIER_CORNER = "ss_hot"
LEVELS = (30.0, 35.0, 40.0)
SUPPLY_MAX_MW = 35.0
DRIVER_MW = 4.0
KEYS = ("rl", "lch_nh", "lv_um", "hv_um", "duty", "edge_ps", "cx_scale", "xe_scale")
FIELDS = ["run", *KEYS, "cx_ff", "xe_ohm", "cstack_ff", "rule", "pout_min", "pout_where",
          "eff_min", "eff_where", "mid_max", "drain_max", "meets"]


def read_rows(path: Path) -> list[dict]:
    if not path.is_file():
        raise SystemExit(f"{path}: missing; every corner's map is needed")
    with path.open(newline="") as handle:
        return list(csv.DictReader(handle))


def frontier(rows: list[dict], pout: str = "pout_dbm",
             eff: str = "drain_eff_pct") -> list[dict]:
    """Rows that no other row beats in both output power and drain efficiency, by efficiency."""
    ordered = sorted(rows, key=lambda row: (-float(row[eff]), -float(row[pout])))
    kept, best = [], -math.inf
    for row in ordered:
        if float(row[pout]) > best:
            kept.append(row)
            best = float(row[pout])
    return kept[::-1]


def drain_power(row: dict) -> float:
    """Drain-rail power of a run in mW, from its output power and drain efficiency."""
    return 10 ** (float(row["pout_dbm"]) / 10) / (float(row["drain_eff_pct"]) / 100)


def best_power(rows: list[dict], eff_min: float = EFF_MIN_PCT) -> dict | None:
    """Highest output power among rows of at least `eff_min` drain efficiency."""
    good = [row for row in rows if float(row["drain_eff_pct"]) >= eff_min]
    return max(good, key=lambda row: float(row["pout_dbm"])) if good else None


def strongest_drive(rows: list[dict]) -> list[dict]:
    """Rows of the longest duty cycle and, among those, the fastest gate edge."""
    duty = max(float(row["duty"]) for row in rows)
    longest = [row for row in rows if float(row["duty"]) == duty]
    edge = min(float(row["edge_ps"]) for row in longest)
    return [row for row in longest if float(row["edge_ps"]) == edge]


def worst_over_corners(by_corner: dict[str, dict]) -> dict:
    """Worst figures of one design over its corners, and whether it meets every row."""
    if len(by_corner) != len(CORNERS) or any(row["status"] != "ok"
                                             for row in by_corner.values()):
        return {"pout_min": math.nan, "eff_min": math.nan, "mid_max": math.nan,
                "drain_max": math.nan, "pout_where": "", "eff_where": "", "meets": False}
    pout = {corner: float(row["pout_dbm"]) for corner, row in by_corner.items()}
    eff = {corner: float(row["drain_eff_pct"]) for corner, row in by_corner.items()}
    worst = {
        "pout_where": min(pout, key=pout.get),
        "eff_where": min(eff, key=eff.get),
        "mid_max": max(float(row["vmid_peak"]) for row in by_corner.values()),
        "drain_max": max(float(row["vdrain_peak"]) for row in by_corner.values()),
    }
    worst["pout_min"] = pout[worst["pout_where"]]
    worst["eff_min"] = eff[worst["eff_where"]]
    worst["meets"] = (worst["pout_min"] >= POUT_MIN_DBM and worst["eff_min"] >= EFF_MIN_PCT
                      and worst["mid_max"] <= MID_MAX and worst["drain_max"] <= DRAIN_MAX)
    return worst


def designs(folder: Path) -> tuple[list[dict], dict[str, dict[str, dict]]]:
    runs: dict[str, dict[str, dict]] = defaultdict(dict)
    stack: dict[tuple[str, str], float] = defaultdict(float)
    for corner in CORNERS:
        for row in read_rows(folder / f"map_{corner}_runs.csv"):
            runs[row["run"]][corner] = row
        for row in read_rows(folder / f"map_{corner}_stack.csv"):
            key = (row["lv_um"], row["hv_um"])
            stack[key] = max(stack[key], float(row["cstack_ff"]))

    table = []
    for label, by_corner in runs.items():
        first = by_corner["tt"]
        entry = {"run": label, **{key: first[key] for key in KEYS},
                 "cx_ff": first["cx_ff"], "xe_ohm": first["xe_ohm"]}
        entry["cstack_ff"] = stack[first["lv_um"], first["hv_um"]]
        entry["rule"] = entry["cstack_ff"] < 1e15 * shunt_cap(float(first["rl"]))
        entry.update(worst_over_corners(by_corner))
        table.append(entry)
    return table, runs


def line(entry: dict) -> str:
    return (f"{entry['run']:<18} rl {entry['rl']:>4} lch {entry['lch_nh']:>5} "
            f"hv {entry['hv_um']:>6} duty {entry['duty']:>4} edge {entry['edge_ps']:>4} "
            f"cx {entry['cx_ff']:>6} xe {entry['xe_ohm']:>6}  pout {entry['pout_min']:5.2f} "
            f"({entry['pout_where']}) eff {entry['eff_min']:5.1f} ({entry['eff_where']}) "
            f"mid {entry['mid_max']:.3f} drain {entry['drain_max']:.2f}"
            f"{'' if entry['rule'] else '  stack over C_E'}")


def corner_line(row: dict) -> str:
    return (f"{row['run']:<18} rl {row['rl']:>4} lch {row['lch_nh']:>5} hv {row['hv_um']:>6} "
            f"duty {row['duty']:>4} edge {row['edge_ps']:>4} cx {row['cx_ff']:>6} "
            f"xe {row['xe_ohm']:>6}  "
            f"pout {float(row['pout_dbm']):5.2f} eff {float(row['drain_eff_pct']):5.1f} "
            f"pdrain {drain_power(row):5.1f} "
            f"drain {float(row['vdrain_peak']):.2f} mid {float(row['vmid_peak']):.3f} "
            f"von {float(row['von']):.2f}")


def main() -> int:
    parser = argparse.ArgumentParser(description='Read the Class-E maps of every corner together.')
    parser.add_argument("folder", type=Path, nargs="?", default=Path("build/sizing"))
    parser.add_argument("--top", type=int, default=10)
    args = parser.parse_args()
    table, runs = designs(args.folder)
    with (args.folder / "map_corners.csv").open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(table)

    # stack
    print(f"stack at {FRONTIER_CORNER} (switch off at twice the drain rail, on at "
          f"30 mA), and its largest capacitance over the corners")
    rows = read_rows(args.folder / f"map_{FRONTIER_CORNER}_stack.csv")
    print(f"  {'lv':>5} {'hv':>6} {'cout_fF':>8} {'ron_lv':>7} {'ron_hv':>7} {'ron':>7} "
          f"{'w_ron_cout':>10} {'cout_max':>8}")
    for row in rows:
        largest = max(float(other["cstack_ff"]) for corner in CORNERS
                      for other in read_rows(args.folder / f"map_{corner}_stack.csv")
                      if other["hv_um"] == row["hv_um"] and other["lv_um"] == row["lv_um"])
        print(f"  {row['lv_um']:>5} {row['hv_um']:>6} {row['cstack_ff']:>8} "
              f"{row['ron_lv_ohm']:>7} {row['ron_hv_ohm']:>7} {row['ron_ohm']:>7} "
              f"{row['omega_ron_cout']:>10} {largest:8.1f}")
    print("  C_E: " + ", ".join(f"{1e15 * shunt_cap(rl):.0f} fF at {rl:g} ohm"
                               for rl in sorted({float(entry['rl']) for entry in table})))

    # every corner at once
    measured = [entry for entry in table if not math.isnan(entry["pout_min"])]
    meeting = [entry for entry in measured if entry["meets"]]
    ruled = [entry for entry in meeting if entry["rule"]]
    print(f"\n{len(table)} designs, {len(table) - len(measured)} with a failed run; "
          f"{len(meeting)} meet 6 dBm, 30 %, {DRAIN_MAX:g} V and {MID_MAX:g} V at every "
          f"corner, {len(ruled)} of them with the stack under C_E")
    count = Counter((entry["rl"], entry["hv_um"]) for entry in meeting)
    print("  meeting, by rl and hv: " + ", ".join(
        f"{rl}/{hv} {number}" for (rl, hv), number in sorted(
            count.items(), key=lambda item: (float(item[0][0]), float(item[0][1])))))
    binding = Counter()
    for entry in measured:
        if entry["meets"]:
            continue
        binding["pout"] += entry["pout_min"] < POUT_MIN_DBM
        binding["eff"] += entry["eff_min"] < EFF_MIN_PCT
        binding["drain"] += entry["drain_max"] > DRAIN_MAX
        binding["mid"] += entry["mid_max"] > MID_MAX
    print("  designs missing each row: " + ", ".join(f"{name} {number}"
                                                    for name, number in binding.items()))
    where = Counter(entry["pout_where"] for entry in measured)
    print("  corner of the lowest output power: " + ", ".join(
        f"{corner} {number}" for corner, number in where.most_common()))
    print("\nhighest worst-corner output power among designs meeting every row:")
    for entry in sorted(meeting, key=lambda entry: -entry["pout_min"])[:args.top]:
        print("  " + line(entry))
    drain_max = SUPPLY_MAX_MW - DRIVER_MW
    within = [entry for entry in ruled if drain_power(runs[entry["run"]]["tt"]) <= drain_max]
    print(f"\nthe same with the stack under C_E and at most {drain_max:g} mW of drain power "
          f"at tt ({SUPPLY_MAX_MW:g} mW of supply less {DRIVER_MW:g} mW for the driver), "
          f"{len(within)} designs:")
    for entry in sorted(within, key=lambda entry: -entry["pout_min"])[:args.top]:
        print(f"  {line(entry)}  pdrain at tt {drain_power(runs[entry['run']]['tt']):.1f}")
    print("\nhighest worst-corner drain efficiency among designs meeting every row:")
    for entry in sorted(meeting, key=lambda entry: -entry["eff_min"])[:args.top]:
        print("  " + line(entry))

    # frontier at one corner
    print(f"\nfrontier at {FRONTIER_CORNER}: highest output power at {EFF_MIN_PCT:g} % or "
          f"more, for each rl and hv")
    pairs = sorted({(float(entry["rl"]), float(entry["hv_um"])) for entry in table})
    worst = {entry["run"]: entry for entry in table}
    for rl, hv in pairs:
        group = [by_corner[FRONTIER_CORNER] for by_corner in runs.values()
                 if FRONTIER_CORNER in by_corner
                 and by_corner[FRONTIER_CORNER]["status"] == "ok"
                 and float(by_corner[FRONTIER_CORNER]["rl"]) == rl
                 and float(by_corner[FRONTIER_CORNER]["hv_um"]) == hv
                 and float(by_corner[FRONTIER_CORNER]["drain_eff_pct"]) >= EFF_MIN_PCT]
        if not group:
            print(f"  rl {rl:g} hv {hv:g}: no run at {EFF_MIN_PCT:g} %")
            continue
        best = max(group, key=lambda row: float(row["pout_dbm"]))
        entry = worst[best["run"]]
        print(f"  {corner_line(best)}  | worst pout {entry['pout_min']:.2f} "
              f"({entry['pout_where']}) eff {entry['eff_min']:.1f} mid {entry['mid_max']:.3f}")

    # worst-corner frontier
    print(f"\nworst-corner frontier: highest worst-corner output power at {EFF_MIN_PCT:g} % "
          f"or more at every corner, for each rl and hv")
    for rl, hv in pairs:
        group = [entry for entry in measured if float(entry["rl"]) == rl
                 and float(entry["hv_um"]) == hv and entry["eff_min"] >= EFF_MIN_PCT]
        if not group:
            print(f"  rl {rl:g} hv {hv:g}: no design at {EFF_MIN_PCT:g} % everywhere")
            continue
        print("  " + line(max(group, key=lambda entry: entry["pout_min"])))

    # frontier and chosen point at every corner
    frontier_rows = []
    for corner in CORNERS:
        good = [by_corner[corner] for by_corner in runs.values()
                if corner in by_corner and by_corner[corner]["status"] == "ok"]
        edge = frontier(good)
        frontier_rows += edge
        print(f"\nfrontier at {corner}, {len(edge)} of {len(good)} runs, by efficiency:")
        for row in edge:
            print("  " + corner_line(row))
        for level in LEVELS:
            best = best_power(good, level)
            print(f"  at {level:g} % or more: " + (corner_line(best) if best else "none"))
        for row in sorted((row for row in good if row["cx_scale"] == "chosen"),
                          key=lambda row: float(row["edge_ps"])):
            beside = [other for other in edge
                      if float(other["drain_eff_pct"]) >= float(row["drain_eff_pct"])]
            gap = (max(float(other["pout_dbm"]) for other in beside) - float(row["pout_dbm"])
                   if beside else 0.0)
            print(f"  chosen, {float(row['edge_ps']):g} ps: pout {float(row['pout_dbm']):.2f} "
                  f"eff {float(row['drain_eff_pct']):.1f}, {gap:.2f} dB under the frontier "
                  f"at the same efficiency")
    with (args.folder / "map_frontier.csv").open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(frontier_rows[0]) if frontier_rows
                                else ["run"], extrasaction="ignore")
        writer.writeheader()
        writer.writerows(frontier_rows)

    # best power at ss_hot over the efficiency row
    good = [by_corner[FRONTIER_CORNER] for by_corner in runs.values()
            if FRONTIER_CORNER in by_corner and by_corner[FRONTIER_CORNER]["status"] == "ok"]
    best = best_power(good)
    print(f"\nbest output power at {FRONTIER_CORNER} with {EFF_MIN_PCT:g} % or more:")
    print("  " + (corner_line(best) if best else "none"))
    strong = strongest_drive(good)
    best = best_power(strong)
    print(f"  same, strongest drive tried (duty {strong[0]['duty']}, "
          f"{strong[0]['edge_ps']} ps edges, {len(strong)} runs):")
    print("  " + (corner_line(best) if best else "none"))
    print(f"  highest output power of any run at {FRONTIER_CORNER}:")
    print("  " + corner_line(max(good, key=lambda row: float(row["pout_dbm"]))))

    print("\nnominal points (shunt C_E less the stack, xe 1.152 rl), best worst-corner power:")
    nominal = [entry for entry in measured
               if entry["cx_scale"] == "stack" and float(entry["xe_scale"]) == 1.152]
    for entry in sorted(nominal, key=lambda entry: -entry["pout_min"])[:args.top]:
        print("  " + line(entry))
    return 0


if __name__ == "__main__":
    sys.exit(main())
