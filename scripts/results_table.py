"""Prints the README's table of results from the folders of signoff runs.

The table between the results markers of README.md is written by this script:
python3 scripts/results_table.py build/signoff/devrix build/signoff/core
Each folder's configuration is signoff/NAME.toml, with what it includes.
"""

import csv
import json
import os
import re
import sys
import tomllib

CORNERS = ("tt_1v80_27c", "ss_1v70_m30c", "ff_1v90_85c")


def load_config(path):
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    if "include" in config:
        included = load_config(config["include"])
        for key in ("spec", "bench", "cell"):
            config[key] = included.get(key, []) + config.get(key, [])
    return config


def includes_of(path, seen=None):
    """A deck's text with the text of every project file that it includes."""
    seen = seen or set()
    if path in seen or not os.path.exists(path):
        return ""
    seen.add(path)
    with open(path) as handle:
        text = handle.read()
    for included in re.findall(r"^\.include\s+(\S+)", text, flags=re.MULTILINE | re.IGNORECASE):
        text += includes_of(included, seen)
    return text


def drawn_benches(config):
    """Names of the benches that simulate a cell drawn and extracted in this configuration."""
    drawn = {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}
    benches = set()
    for bench in config.get("bench", []):
        cells = bench.get("cell", [])
        cells = set([cells] if isinstance(cells, str) else cells)
        if "deck" in bench:
            instances = re.findall(r"^x\S*\s.*?(\S+)\s*$", includes_of(bench["deck"]), flags=re.MULTILINE | re.IGNORECASE)
            cells |= {name.lower() for name in instances}
        if cells & (drawn | {"devrix"}):
            benches.add(bench["name"])
    return benches


# benches whose figures are not a simulation of the netlists alone
VIEWS = {
    "trim": "model of the extracted core",
    "model": "model against the extracted core",
    "noise": "estimate, extracted core",
    "logic_sim": "RTL in Icarus",
    "logic_flow": "routed logic",
}


def view(record, spec, drawn):
    if record["netlist"] == "layout":
        return "extracted"
    bench = spec["figure"].split(".")[0]
    if bench in VIEWS:
        return VIEWS[bench]
    return "extracted core" if bench in drawn else "schematic"


def collect(folder):
    name = os.path.basename(os.path.normpath(folder))
    config = load_config(f"signoff/{name}.toml")
    specs = {spec["name"]: spec for spec in config.get("spec", [])}
    drawn = drawn_benches(config)
    rows = {}
    with open(os.path.join(folder, "spec", "values.csv")) as handle:
        for record in csv.DictReader(handle):
            spec = specs[record["row"]]
            corner = re.sub(r"[ ,].*", "", record["where"])
            value = float(record["value"])
            row = rows.setdefault(record["row"], {"spec": spec, "unit": record["unit"], "values": {},
                                                  "view": view(record, spec, drawn)})
            row["values"].setdefault(corner, []).append(value)
    with open(os.path.join(folder, "report.json")) as handle:
        figures = json.load(handle)["figures"]
    areas = {key.split(".")[0]: value for key, value in figures.items() if key.endswith(".area_um2")}
    return rows, areas


def ranged(spec):
    return ("min" in spec) == ("max" in spec)


def cell(spec, unit, values):
    """The worst value against the row's limit, or the range where the row has both limits or none."""
    if ranged(spec) and min(values) != max(values):
        return f"{min(values):.4g} to {max(values):.4g} {unit}".strip()
    worst = max(values) if "max" in spec and "min" not in spec else min(values)
    return f"{worst:.4g} {unit}".strip()


def label(spec, name):
    """The row's description, which must not name a worst draw where its cells give a range."""
    about = spec.get("about", name)
    if ranged(spec):
        about = about.replace("worst draw", "lowest and highest draw")
    return about


def limit_text(spec, unit):
    bounds = []
    if "min" in spec:
        bounds.append(f"at least {spec['min']} {unit}".strip())
    if "max" in spec:
        bounds.append(f"at most {spec['max']} {unit}".strip())
    limit = ", ".join(bounds) or "printed"
    if spec.get("stretch"):
        limit += " (stretch)"
    if spec.get("samples"):
        limit += f", {spec['samples']} mismatch samples"
    return limit


def table(folders):
    lines = ["| Row | Limit | tt_1v80_27c | ss_1v70_m30c | ff_1v90_85c | View |", "|---|---|---|---|---|---|"]
    areas = {}
    merged = {}
    for folder in folders:
        rows, cell_areas = collect(folder)
        areas.update(cell_areas)
        for name, row in rows.items():
            spec, unit = row["spec"], row["unit"]
            cells = []
            for corner in CORNERS:
                if corner in row["values"]:
                    cells.append(cell(spec, unit, row["values"][corner]))
                else:
                    sampled_at_tt = spec.get("samples") and "corners" not in spec and corner != CORNERS[0]
                    limited = corner not in spec.get("corners", CORNERS) or sampled_at_tt
                    cells.append("" if limited else "not run")

            # rows that judge one figure and print the same cells share a line
            key = (spec["figure"], tuple(cells), row["view"])
            entry = merged.setdefault(key, {"about": label(spec, name), "names": [], "limits": []})
            entry["names"].append(name)
            entry["limits"].append(limit_text(spec, unit))
    for (_, cells, view_name), entry in merged.items():
        names = ", ".join(f"`{name}`" for name in entry["names"])
        if len(set(entry["limits"])) == 1:
            limit = entry["limits"][0]
        else:
            limit = "; ".join(f"{text} (`{name}`)" for text, name in zip(entry["limits"], entry["names"]))
        lines.append(f"| {entry['about']} ({names}) | {limit} | " + " | ".join(cells) + f" | {view_name} |")
    for name, area in sorted(areas.items()):
        lines.append(f"| Area of the drawn {name} | | {area / 1e6:.4f} mm2 | | | layout |")
    return "\n".join(lines)


if __name__ == "__main__":
    print(table(sys.argv[1:] or ["build/signoff/devrix", "build/signoff/core"]))
