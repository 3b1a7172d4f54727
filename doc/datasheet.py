# Write doc/datasheet.md and its charts from one sign-off run's values
#
# Usage: datasheet.py SPEC_FOLDER RUN_NAME [OUTPUT_FOLDER]
# SPEC_FOLDER holds values.csv and the sndr/typical run folder of a `signoff run` of
# signoff/punch_sar.toml, RUN_NAME says which run it was. The rows' limits and words come from the
# configuration and its locked include. OUTPUT_FOLDER defaults to doc/.

import csv
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
from chart import Chart  # noqa: E402

CORNERS = ["typical", "slow", "fast"]
WORK = os.path.join(ROOT, "build", "datasheet")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
CONDITIONS = re.compile(r"^# VDD ([0-9.]+) V, VREF ([0-9.]+) V,")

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

# Cells that hold no figure, because the top level's buf_2 on CLKC lets 4 mV be decided wrongly there
IN_WORDS = {(name, corner): "4 mV decided wrongly near VDD"
            for name in ("comparator_delay_fast", "comparator_delay_sweep_fast") for corner in ("typical", "fast")}

# Conditions of a row's bench that the configuration's words leave out
POWER_INPUT = "The bench converts a -0.9 dBFS 90 kHz sine at an input common mode of VDD/2"
MISMATCH_CLOCK = "Measured with CLKC through 200 ohm from a 0.3 ns edge. With the top level's buf_2 on CLKC"
NOTES = {
    "comparator_mismatch": f"{MISMATCH_CLOCK} the slowest decision at cm_pos 0 is later than given",
    "comparator_offset_sigma": f"{MISMATCH_CLOCK} the offset spread at cm_pos 0 is larger than given",
    "power_fast": POWER_INPUT, "power_fast_corners": POWER_INPUT, "power_lp": POWER_INPUT,
    "power_bias_fast": POWER_INPUT, "power_bias_lp": POWER_INPUT,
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
        cells = [IN_WORDS.get((name, corner)) or worst(row, pairs, corner, mode) for corner in CORNERS]
        ruled = row.get("corners", CORNERS)
        cells = [cell if cell else ("not measured" if corner in ruled else "") for cell, corner in zip(cells, CORNERS)]
        title = name + (" (stretch)" if row.get("stretch") else "")
        about = row.get("about", "")
        about = about[:about.rindex("(")].strip() if "(" in about else about
        if name in NOTES:
            about = f"{about}. {NOTES[name]}"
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


# The sndr bench's run folder at the typical corner, failing on a missing file
def sndr_run(folder):
    run = os.path.abspath(os.path.join(folder, "sndr", "typical"))
    for name in ("model.params", "sndr_codes.txt"):
        if not os.path.isfile(os.path.join(run, name)):
            sys.exit(f"no {name} in {run}: the model curves need the sndr bench's run at the typical corner")
    return run


# Run one of the project's Tcl scripts and return the figures it prints
def tcl(*words):
    print("tclsh " + " ".join(words))
    done = subprocess.run(["tclsh", *words], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit(f"tclsh {' '.join(words)} failed:\n{done.stdout}{done.stderr}")
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def figure(figures, name, script):
    if name not in figures:
        sys.exit(f"{script} printed no {name}")
    return figures[name]


# VDD and VREF that the parameters were characterised at, from their header
def conditions(parameters):
    with open(parameters) as stream:
        for line in stream:
            match = CONDITIONS.match(line)
            if match:
                return match.group(1), match.group(2)
    sys.exit(f"{parameters} names no VDD and VREF in its header")


# Rows of a table of words, comment lines left out, failing on a row of the wrong width
def read_rows_of(path, columns):
    rows = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            if line.startswith("#") or not line.strip():
                continue
            words = line.split()
            if len(words) != columns:
                sys.exit(f"{path}: line {number} has {len(words)} columns, expected {columns}")
            rows.append(words)
    if not rows:
        sys.exit(f"{path} holds no rows")
    return rows


def to_number(path, word):
    try:
        return float(word)
    except ValueError:
        sys.exit(f"{path}: '{word}' is not a number")


# The ramp record of the run, or a ramp run on the run's model parameters when it has none
def model_ramp(run, vdd, vref):
    codes, inputs = (os.path.join(run, name) for name in ("ramp_codes.txt", "ramp_inputs.txt"))
    if os.path.isfile(codes) and os.path.isfile(inputs):
        print(f"using the ramp record in {run}")
        return codes, inputs, "as the run recorded it"
    if os.path.exists(codes) or os.path.exists(inputs):
        sys.exit(f"{run} holds only one of ramp_codes.txt and ramp_inputs.txt")
    folder = os.path.join(WORK, "ramp")
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    tcl("scripts/linearity.tcl", "model", os.path.join(run, "model.params"), folder, vdd, vref)
    return (os.path.join(folder, "ramp_codes.txt"), os.path.join(folder, "ramp_inputs.txt"),
            "converted by doc/datasheet.py on the run's model.params with seed 1")


# Code against input, with DNL and INL against code below, from a linearity table
def transfer_chart(path, vref, png):
    rows = read_rows_of(path, 5)
    if [int(row[0]) for row in rows] != list(range(256)):
        sys.exit(f"{path} does not list codes 0 to 255 in order")
    levels = [(int(row[0]), to_number(path, row[4]) * 1000.0) for row in rows[1:]]
    dnl = [(int(row[0]), to_number(path, row[2])) for row in rows[1:-1]]
    inl = [(int(row[0]), to_number(path, row[3])) for row in rows[1:]]

    # Staircase through the transitions, the ideal one grey underneath
    span = 1.1 * vref * 1000.0
    lsb = 2.0 * vref * 1000.0 / 256
    transfer = Chart((-span, span), (0.0, 256.0), height=500)
    transfer.y_grid([64, 128, 192, 255], "")

    def staircase(edges):
        points = [(-span, 0)]
        for code, level in edges:
            points += [(level, code - 1), (level, code)]
        return points + [(span, 255)]

    transfer.line(staircase([(code, (code - 128) * lsb) for code in range(1, 256)]), 0xbbbbbb, 8)
    transfer.line(staircase(levels), 0x1f77b4, 2)
    transfer.x_labels([(-vref * 1000.0, "-VREF"), (-0.5 * vref * 1000.0, "input"), (0.0, "0"),
                       (vref * 1000.0, "+VREF")])
    transfer.legend([("model", 0x1f77b4), ("ideal", 0x888888)])

    # DNL and INL, each on a scale of at least 1 LSB either side
    above = transfer
    for name, points in (("DNL", dnl), ("INL", inl)):
        top = max(1.0, math.ceil(2.0 * max(abs(value) for _, value in points)) / 2.0)
        chart = Chart((0.0, 256.0), (-top, top), height=260, under=above)
        chart.y_grid([-top, 0.0, top], "LSB")
        chart.line(points, 0x1f77b4, 2)
        chart.x_labels([(0, "0"), (64, "64"), (96, "code"), (128, "128"), (192, "192"), (255, "255")])
        chart.legend([(name, 0x1f77b4)])
        above = chart
    transfer.save(png)


# dBFS against frequency as a share of the conversion rate, from a spectrum file
def spectrum_chart(path, signal_bin, png):
    rows = read_rows_of(path, 2)
    if [int(row[0]) for row in rows] != list(range(1, len(rows) + 1)):
        sys.exit(f"{path} does not list bins 1 to N/2 in order")
    count = 2 * len(rows)
    points = [(int(row[0]) / count, to_number(path, row[1])) for row in rows]
    chart = Chart((0.0, 0.5), (-120.0, 0.0))
    chart.y_grid([-100, -80, -60, -40, -20], "dBFS")
    chart.x_labels([(0.0, "0"), (0.1, "0.1 fs"), (0.2, "0.2 fs"), (0.3, "0.3 fs"), (0.4, "0.4 fs"), (0.5, "0.5 fs")])
    chart.line(points, 0x1f77b4, 1.5)
    chart.legend([("model", 0x1f77b4)])
    chart.save(png)
    return count, points[signal_bin - 1][1]


# The model's transfer curve and spectrum from the run's sndr folder, and the words about them
def model_curves(run_folder, run, output):
    parameters = os.path.join(run_folder, "model.params")
    vdd, vref = conditions(parameters)

    # Ramp linearity
    codes, inputs, source = model_ramp(run_folder, vdd, vref)
    os.makedirs(WORK, exist_ok=True)
    table = os.path.join(WORK, "ramp_linearity.txt")
    script = "scripts/linearity.tcl"
    ramp = tcl(script, codes, table, inputs)
    names = ("dnl_min", "dnl_max", "dnl_worst", "inl_min", "inl_max", "inl_worst", "hits_per_code", "missing_codes")
    dnl_min, dnl_max, dnl_worst, inl_min, inl_max, inl_worst, hits, missing = (
        figure(ramp, name, script) for name in names)
    transfer_chart(table, float(vref), os.path.join(output, "model_transfer.png"))
    samples = len(read_rows_of(codes, 1))

    # Spectrum of the sndr bench's codes
    sine = os.path.join(run_folder, "sndr_codes.txt")
    spectrum = os.path.join(WORK, "sndr_spectrum.txt")
    script = "scripts/sndr.tcl"
    tcl(script, "spectrum", sine, spectrum)
    sndr = tcl(script, sine)
    signal_bin = int(figure(sndr, "signal_bin", script))
    count, level = spectrum_chart(spectrum, signal_bin, os.path.join(output, "model_spectrum.png"))
    print(f"ramp: DNL {dnl_min:+.2f} to {dnl_max:+.2f} LSB, INL {inl_min:+.2f} to {inl_max:+.2f} LSB;"
          f" sine: {level:.2f} dBFS in bin {signal_bin} of {count}")

    return [
        "![Model transfer curve, DNL and INL](model_transfer.png)",
        "",
        "![Model output spectrum](model_spectrum.png)",
        "",
        f"These two charts come from the real-number model (M) in fast mode at the typical corner ({vdd} V,"
        f" VREF {vref} V), with the parameters that the sndr bench of {run} characterised and with its"
        " comparator noise estimate. The transfer curve, DNL and INL come from a code histogram of a slow"
        f" ramp of {samples} conversions, {source}, with {hits:.1f} hits a code on average. The transfer"
        " curve places each transition where the count of lower codes puts it on the ramp. DNL lies between"
        f" {dnl_min:+.2f} and {dnl_max:+.2f} LSB (worst {dnl_worst:+.2f} LSB) and end-point INL between"
        f" {inl_min:+.2f} and {inl_max:+.2f} LSB (worst {inl_worst:+.2f} LSB), with"
        + (" no missing code." if missing == 0 else f" {missing} missing codes."),
        "",
        f"The spectrum is that of the same bench's {count} codes of the near-Nyquist sine, against frequency as a"
        f" share of the conversion rate fs. The tone lies in bin"
        f" {signal_bin} ({signal_bin / count:.4f} fs) at {level:.2f} dBFS, where 0 dBFS is a sine of +-VREF,"
        f" and the record gives an SNDR of {figure(sndr, 'sndr_db', script):.1f} dB and an SFDR of"
        f" {figure(sndr, 'sfdr_db', script):.1f} dB.",
        "",
    ]


def main(folder, run, output):
    rows = read_rows()
    values = read_values(folder)
    run_folder = sndr_run(folder)
    os.makedirs(output, exist_ok=True)
    power_chart(values, os.path.join(output, "power_by_block.png"))
    model_words = model_curves(run_folder, run, output)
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
        "sndr_fast carries each comparator stage's noise as an estimate from .noise: the stage with its"
        " outputs held at their precharge rail, its output current noise over its transconductance,"
        " integrated up to half the inverse of the time its outputs take to move a quarter of VDD"
        " (doc/design_notes.md, Model, holds a transient-noise check of it). logic_slack is timed at the"
        " kit's slowest and fastest sky130_fd_sc_hd Liberty views (ss, -40 C, 1.28 V and ff, -40 C, 1.95 V),"
        " since the kit has none at 1.0 or 1.2 V. At the slow and fast corners the power depends on the input"
        " common mode, so other inputs than the power bench's sine draw more or less than the power rows give.",
    ]
    parts += [
        "",
        "## Curves",
        "",
        "![Comparator delay against common mode](comparator_delay.png)",
        "",
        "Comparator delay at 4 mV against its input common mode at three corners, x4 (fast mode) thick and"
        " x1 (low-power mode) thin, from the cmp_sweep runs of the same run (E); doc/plot_delay.py draws it."
        " At the typical and fast corners the x4 stages decide 4 mV wrongly at some common modes near VDD, where"
        " the NAND3 outputs fall together and the latch races, so the ADC keeps its comparator at or below"
        " VDD - 0.44 V.",
        "",
        "![Power by block](power_by_block.png)",
        "",
        "Analog power, VREF included, split into the well bias with its bipolars' collector current and the"
        " rest, in fast mode at each corner and in low-power mode at typical (S with E).",
        "",
    ] + model_words
    path = os.path.join(output, "datasheet.md")
    with open(path, "w") as stream:
        stream.write("\n".join(parts))
    print(f"wrote {path}")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: datasheet.py SPEC_FOLDER RUN_NAME [OUTPUT_FOLDER]")
    main(sys.argv[1], sys.argv[2], os.path.abspath(sys.argv[3]) if len(sys.argv) == 4 else HERE)
