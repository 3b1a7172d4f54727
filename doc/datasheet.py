# Write doc/datasheet.md and its power chart from one sign-off run's values
#
# Usage: datasheet.py SPEC_FOLDER RUN_NAME
# SPEC_FOLDER holds values.csv of a `signoff run` of signoff/punch_sar.toml, RUN_NAME says which
# run it was. The rows' limits and words come from the configuration and its locked include.

import csv
import os
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
from chart import Chart  # noqa: E402

CORNERS = ["typical", "slow", "fast"]

# Each row's section, with the mode a shared bench must be read at
SECTIONS = {
    "fast": [("dc_codes", 0), ("comparator_delay_fast", None), ("comparator_delay_sweep_fast", 0),
             ("comparator_mismatch", None), ("comparator_mismatch_worst_cm", None),
             ("comparator_offset_sigma", None), ("comparator_race_threshold", None),
             ("sndr_fast", None), ("model_dc_agreement", None), ("power_fast", None),
             ("power_fast_corners", None), ("power_bias_fast", None), ("powerup_code_error", None),
             ("powerup_idle_settled", None), ("powerup_idle_current", None),
             ("powerup_well_settled", None)],
    "lp": [("dc_codes", 1), ("comparator_delay_lp", None), ("comparator_delay_sweep_lp", 1),
           ("power_lp", None), ("power_bias_lp", None)],
    "both": [("convert_typical", None), ("convert_corners", None), ("oxide_stress", None),
             ("sampling_settling", None), ("logic_bench", None), ("logic_slack", None),
             ("logic_routing", None)],
}
TITLES = {"fast": "Fast mode (200 kS/s, 2 MHz clock)", "lp": "Low-power mode (10 kS/s, 500 kHz clock)",
          "both": "Both modes"}


# Rows of the configuration and its include, by name
def read_rows():
    with open(os.path.join(ROOT, "signoff", "punch_sar.toml"), "rb") as stream:
        config = tomllib.load(stream)
    rows = {}
    with open(os.path.join(ROOT, config["include"]), "rb") as stream:
        for row in tomllib.load(stream).get("spec", []):
            rows[row["name"]] = row
    for row in config.get("spec", []):
        rows[row["name"]] = row
    return rows


# Values by row, as (where, value) pairs; a value that is not a number stops the script
def read_values(folder):
    path = os.path.join(folder, "values.csv")
    if not os.path.exists(path):
        sys.exit(f"no values.csv in {folder}")
    values = {}
    with open(path) as stream:
        for line in csv.DictReader(stream):
            if line["value"] == "":
                continue
            try:
                number = float(line["value"])
            except ValueError:
                sys.exit(f"{path}: row {line['row']} at {line['where']} has value '{line['value']}'")
            values.setdefault(line["row"], []).append((line["where"], number))
    return values


def limit_words(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        if row["min"] == row["max"]:
            return f"exactly {row['min']:g} {unit}"
        return f"{row['min']:g} to {row['max']:g} {unit}"
    if "max" in row:
        return f"at most {row['max']:g} {unit}"
    return f"at least {row['min']:g} {unit}"


# The worst value at one corner, or a range where the row bounds both sides
def worst(row, pairs, corner, mode):
    chosen = [value for where, value in pairs
              if where.split()[0].rstrip(",") == corner and (mode is None or f"mode={mode}" in where.split())]
    if not chosen:
        return ""
    if "min" in row and "max" in row:
        low, high = min(chosen), max(chosen)
        return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"
    return f"{(max(chosen) if 'max' in row else min(chosen)):.4g}"


# Locked rows of the logic name no view in their words
LOGIC_VIEWS = {"logic_bench": "RTL in Icarus", "logic_slack": "routed logic", "logic_routing": "routed logic"}


def view(row):
    if row["name"] in LOGIC_VIEWS:
        return LOGIC_VIEWS[row["name"]]
    about = row.get("about", "")
    if about.endswith(")") and "(" in about:
        return about[about.rindex("(") + 1:-1]
    sys.exit(f"row {row['name']} names no view at the end of its about text")


def table(rows, values, section):
    lines = ["| Row | Limit | Typical | Slow | Fast | View | Measures |", "|---|---|---|---|---|---|---|"]
    for name, mode in SECTIONS[section]:
        if name not in rows:
            sys.exit(f"row {name} is not in the configuration")
        row = rows[name]
        pairs = values.get(name, [])
        cells = [worst(row, pairs, corner, mode) for corner in CORNERS]
        ruled = row.get("corners", CORNERS)
        cells = [cell if cell else ("not measured" if corner in ruled else "") for cell, corner in zip(cells, CORNERS)]
        title = name + (" (stretch)" if row.get("stretch") else "")
        about = row.get("about", "")
        about = about[:about.rindex("(")].strip() if "(" in about else about
        lines.append(f"| {title} | {limit_words(row)} | " + " | ".join(cells) + f" | {view(row)} | {about} |")
    return "\n".join(lines)


# Fast-mode power at each corner and low-power power at typical, split into the well bias and the rest
def power_chart(values, png):
    def at(name, corner):
        for where, value in values.get(name, []):
            if where.split()[0] == corner:
                return value
        sys.exit(f"values.csv has no {name} at the {corner} corner")

    bars = [(f"fast, {corner}", at("power_fast_corners", corner), at("power_bias_fast", corner))
            for corner in CORNERS]
    bars.append(("low-power, typical", at("power_lp", "typical"), at("power_bias_lp", "typical")))
    top = max(total for _, total, _ in bars) * 1.1
    chart = Chart((-0.5, len(bars) - 0.5), (0.0, top))
    step = 1.0 if top < 8 else 2.0
    chart.y_grid([step * index for index in range(1, int(top / step) + 1)], "uW")
    for index, (words, total, bias) in enumerate(bars):
        chart.bar(index, bias, 0.6, 0xd62728)
        chart.bar(index, total, 0.6, 0x1f77b4, base=bias)
        chart.label(words, chart.place(index, 0).x - 90, -40)
        print(f"{words}: {total:.3f} uW, well bias {bias:.3f} uW")
    chart.legend([("well bias", 0xd62728), ("the rest", 0x1f77b4)])
    chart.save(png)


def main(folder, run):
    rows = read_rows()
    values = read_values(folder)
    power_chart(values, os.path.join(HERE, "power_by_block.png"))
    parts = [
        "# punch-sar datasheet",
        "",
        f"Generated by doc/datasheet.py from the values of {run}; edit the script, not this file.",
        "",
        "punch-sar is an 8-bit differential SAR ADC for SKY130 with a rail-to-rail comparator built from"
        " sky130_fd_sc_hd cells. Each figure is the worst over the run's conditions at that corner: typical"
        " (tt, 1.1 V, 27 C), slow (ss, 1.0 V, 0 C) and fast (ff, 1.2 V, 70 C). The view says what was"
        " simulated: E is the drawn comparator's extraction, S with E the whole circuit from its schematics"
        " with that extraction, M the real-number model. A blank cell is a corner that the row does not"
        " name; 'not measured' is a row whose bench has not run. A stretch row gates nothing.",
    ]
    for section in ("fast", "lp", "both"):
        parts += ["", f"## {TITLES[section]}", "", table(rows, values, section)]
    parts += [
        "",
        "sndr_fast carries each comparator stage's noise as an estimate from .noise at the stage's balance"
        " point, which doc/design_notes.md (Model) expects to overstate it. logic_slack is timed at the"
        " kit's slowest and fastest sky130_fd_sc_hd Liberty views (ss, -40 C, 1.28 V and ff, -40 C, 1.95 V),"
        " since the kit has none at 1.0 or 1.2 V.",
    ]
    parts += [
        "",
        "## Curves",
        "",
        "![Comparator delay against common mode](comparator_delay.png)",
        "",
        "Comparator delay at 4 mV against its input common mode at three corners, x4 (fast mode) thick and"
        " x1 (low-power mode) thin, from the cmp_sweep runs of the same run (E); doc/plot_delay.py draws it.",
        "",
        "![Power by block](power_by_block.png)",
        "",
        "Analog power, VREF included, split into the well bias with its bipolars' collector current and the"
        " rest, in fast mode at each corner and in low-power mode at typical (S with E).",
        "",
        "The model's transfer curve with DNL and INL from a code histogram, and its output spectrum, are not"
        " drawn yet.",
        "",
    ]
    with open(os.path.join(HERE, "datasheet.md"), "w") as stream:
        stream.write("\n".join(parts))
    print(f"wrote {os.path.join(HERE, 'datasheet.md')}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: datasheet.py SPEC_FOLDER RUN_NAME")
    main(sys.argv[1], sys.argv[2])
