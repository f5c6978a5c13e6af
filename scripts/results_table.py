"""Prints the README's table of results from the values.csv of a signoff run.

The table between the results markers of README.md is written by this script:
python3 scripts/results_table.py build/signoff/devrix/spec/values.csv
"""

import csv
import re
import sys
import tomllib

CORNERS = ("tt_1v80_27c", "ss_1v70_m30c", "ff_1v90_85c")
CONFIGS = ("signoff/devrix.limits.toml", "signoff/devrix.toml")


def rows_of(configs):
    rows = {}
    for path in configs:
        with open(path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                rows[spec["name"]] = spec
    return rows


def table(values_path, configs=CONFIGS):
    specs = rows_of(configs)
    worst = {}
    with open(values_path) as handle:
        for record in csv.DictReader(handle):
            corner = re.sub(r" .*", "", record["where"])
            sampled = "sample" in record["where"]
            spec = specs[record["row"]]
            value = float(record["value"])
            key = (record["row"], corner)
            pick = min if "min" in spec else max
            worst[key] = pick(worst.get(key, value), value)
            worst[(record["row"], "sampled")] = sampled or worst.get((record["row"], "sampled"), False)
            worst[(record["row"], "unit")] = record["unit"]
            worst[(record["row"], "netlist")] = record["netlist"]
    lines = ["| Row | Limit | tt_1v80_27c | ss_1v70_m30c | ff_1v90_85c | View |", "|---|---|---|---|---|---|"]
    for name, spec in specs.items():
        if not any((name, corner) in worst for corner in CORNERS):
            continue
        unit = worst[(name, "unit")]
        limit = f"at least {spec['min']} {unit}" if "min" in spec else f"at most {spec['max']} {unit}"
        if spec.get("stretch"):
            limit += " (stretch)"
        if spec.get("samples"):
            limit += f", {spec['samples']} mismatch samples"
        cells = []
        for corner in CORNERS:
            if (name, corner) in worst:
                cells.append(f"{worst[(name, corner)]:.4g} {unit}".strip())
            else:
                limited = corner not in spec.get("corners", CORNERS) or (spec.get("samples") and corner != CORNERS[0])
                cells.append("" if limited else "not run")
        lines.append(f"| {spec.get('about', name)} (`{name}`) | {limit.strip()} | " + " | ".join(cells)
                     + f" | {worst[(name, 'netlist')]} |")
    return "\n".join(lines)


if __name__ == "__main__":
    print(table(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/devrix/spec/values.csv"))
