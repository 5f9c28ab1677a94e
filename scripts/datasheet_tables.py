"""Datasheet tables from a sign-off run"""

import argparse
import csv
import json
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from crossings import by_description  # noqa: E402
from results import rows, statuses, values, worst  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff"
DATASHEET = ROOT / "doc" / "datasheet.rst"
PENDING = ROOT / "signoff" / "pending"
CORNERS = ("tt", "slow", "fast")
BANDS = 8
TARGET_GHZ = 6.4

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?[0-9.]+(?:e[-+]?\d+)?)$")
JITTER = re.compile(r"^noise: jitter by source, reference (\d+) fs, oscillator (\d+) fs, pump (\d+) fs, "
                    r"resistor (\d+) fs, bias (\d+) fs, dividers (\d+) fs rms from 10 kHz to 100 MHz", re.M)
EDGE = re.compile(r"^noise: divider and PFD jitter ([0-9.]+) fs rms a reference edge", re.M)
PHASE_NOISE = re.compile(r"^noise: oscillator L\(1 MHz\) (-[0-9.]+) dBc/Hz", re.M)
STARTUP = re.compile(r"^startup: ([0-9.]+) ns, fb free-runs at ([0-9.]+) MHz before the tank", re.M)
LOGIC = re.compile(r"^logic: band (\d), code (\d+), locked ([0-9.]+) us after power-up, trim took ([0-9.]+) us "
                   r"\(logic run (\w+),", re.M)

UNITS = {"deg": "°", "us": "µs", "uA": "µA"}
SOURCES = {
    "vco": "extracted layout",
    "pfdcp": "schematic",
    "model": "model",
    "stability": "model",
    "loop": "extracted layout",
    "logic": "RTL around the model",
    "divider": "schematic",
    "bias": "schematic",
    "driver": "schematic",
    "core": "extracted layout, finger by finger",
    "flow": "routed layout (OpenROAD flow, RC extracted by OpenRCX)",
}
ROW_SOURCES = {
    "model_agreement": "model against extracted layout",
    "startup_within_wait": "extracted layout",
}
DESCRIPTIONS = {
    "pfd_reset_pulse_typical": "PFD reset pulse at typical",
    "pfd_reset_pulse_slow": "PFD reset pulse at slow",
}
SOURCE_WORDS = ("transistors", "schematic", "model", "extracted layout", "model with the logic",
                "model against transistors")
POWER = (
    ("Oscillator core and coil (vdda), each band at the middle tap", "vco", "vco_power_mw"),
    ("CML divide-by-2 (vddd), 6.4 GHz input", "divider", "div2_power_mw"),
    ("CML to CMOS converter (vddd)", "divider", "cml2cmos_power_mw"),
    ("TSPC divide-by-16 (vddd)", "divider", "tspc_power_mw"),
    ("PFD (vddd) and charge pump (vdda) in lock at the acquisition code 7, both ends and the middle of the control range", "pfdcp",
     "pfdcp_power_mw"),
    ("Bias cell (vdda), pd low", "bias", "bias_power_mw"),
    ("CML driver (vddd), 6.4 GHz into 150 fF a side", "driver", "driver_power_mw"),
    ("Locked loop, every supply (run check_lag)", "loop", "power_mw"),
)


class TableError(ValueError):
    pass


def number(value, digits):
    return f"{value:.{digits}f}".replace("-", "−")


def span(numbers, digits):
    low, high = min(numbers), max(numbers)
    if number(low, digits) == number(high, digits):
        return number(low, digits)
    return f"{number(low, digits)} to {number(high, digits)}"


def read(path):
    if not path.is_file():
        raise TableError(f"{path}: missing")
    return path.read_text()


def figures(text):
    """Every name = value line of a bench log, values in order."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found.setdefault(match[1], []).append(float(match[2]))
    return found


def single(found, name, where):
    if len(found.get(name, [])) != 1:
        raise TableError(f"{where}: {len(found.get(name, []))} values of {name}, one wanted")
    return found[name][0]


def one_match(pattern, text, where):
    matches = pattern.findall(text)
    if len(matches) != 1:
        raise TableError(f"{where}: {len(matches)} lines match '{pattern.pattern[:40]}', one wanted")
    return matches[0]


def list_table(title, header, body, widths):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header] + body:
        if len(cells) != len(header):
            raise TableError(f"{title}: a line of {len(cells)} cells under {len(header)} headings")
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines)


# Band map

def tuning(path):
    """(middle tap, lowest, highest) frequency of each band in GHz, and the control voltages, from tuning.csv.
    The middle tap is the middle point of the band's sweep."""
    reader = csv.DictReader(read(path).splitlines())
    if reader.fieldnames is None or not {"band", "vctrl_v", "frequency_ghz"} <= set(reader.fieldnames):
        raise TableError(f"{path}: columns {reader.fieldnames}, band, vctrl_v and frequency_ghz wanted")
    points = {}
    try:
        for entry in reader:
            points.setdefault(int(entry["band"]), []).append((float(entry["vctrl_v"]), float(entry["frequency_ghz"])))
    except (TypeError, ValueError) as error:
        raise TableError(f"{path}: unreadable line {reader.line_num}: {error}") from None
    if sorted(points) != list(range(BANDS)):
        raise TableError(f"{path}: bands {sorted(points)}, 0 to {BANDS - 1} wanted")
    sweeps = [sorted(points[band]) for band in range(BANDS)]
    voltages = [voltage for voltage, _ in sweeps[0]]
    if len(voltages) % 2 == 0 or any([voltage for voltage, _ in sweep] != voltages for sweep in sweeps):
        raise TableError(f"{path}: every band needs the same odd number of control voltages")
    bands = []
    for sweep in sweeps:
        frequencies = [frequency for _, frequency in sweep]
        bands.append((frequencies[len(frequencies) // 2], min(frequencies), max(frequencies)))
    return bands, voltages


def reaching(bands, target=TARGET_GHZ):
    return [band for band, (_, low, high) in enumerate(bands) if low <= target <= high]


def nearest(bands, target=TARGET_GHZ):
    return min(range(len(bands)), key=lambda band: abs(bands[band][0] - target))


def band_map(run):
    corners = {corner: tuning(run / "fintank" / "spec" / "vco" / corner / "tuning.csv") for corner in CORNERS}
    header = ["Band"] + [f"{corner} {part}" for corner in CORNERS for part in ("middle tap", "range")]
    body = [[str(band)] + [cell for corner in CORNERS for cell in (
        number(corners[corner][0][band][0], 3), f"{number(corners[corner][0][band][1], 3)} to "
        f"{number(corners[corner][0][band][2], 3)}")] for band in range(BANDS)]
    body.append(["Control range (V)"] + [cell for corner in CORNERS for cell in (
        number(corners[corner][1][len(corners[corner][1]) // 2], 2),
        f"{number(corners[corner][1][0], 2)} to {number(corners[corner][1][-1], 2)}")])
    body.append(["6.4 GHz"] + [cell for corner in CORNERS for cell in (
        f"nearest: band {nearest(corners[corner][0])}",
        "within bands " + ", ".join(map(str, reaching(corners[corner][0]))))])
    return list_table("Band map in GHz (generated from tuning.csv of the vco bench at each corner)",
                      header, body, [8] + [10, 16] * len(CORNERS))


# Jitter budget

def jitter(text, where):
    """Jitter by source in fs, with the total, a reference edge's divider and PFD jitter, L(1 MHz), the
    supply pushing and the vdda density for which the jitter row holds."""
    reference, oscillator, pump, resistor, bias, dividers = map(int, one_match(JITTER, text, where))
    found = figures(text)
    return {
        "reference": reference, "oscillator": oscillator, "pump": pump, "resistor": resistor,
        "bias": bias, "dividers": dividers, "total": single(found, "jitter_ps", where) * 1e3,
        "edge": float(one_match(EDGE, text, where)), "phase_noise": float(one_match(PHASE_NOISE, text, where)),
        "pushing": single(found, "supply_pushing_mhz_per_v", where),
        "vdda_limit": single(found, "vdda_noise_limit_nv", where),
    }


def jitter_budget(run):
    logs = {corner: run / "fintank" / "spec" / "model" / corner / "command.log" for corner in CORNERS}
    corners = {corner: jitter(read(path), path) for corner, path in logs.items()}
    lines = (
        ("Reference (fs rms)", "reference", 0),
        ("Oscillator (fs rms)", "oscillator", 0),
        ("Charge pump and its reference current (fs rms)", "pump", 0),
        ("Loop filter resistor (fs rms)", "resistor", 0),
        ("Varactor biases (fs rms)", "bias", 0),
        ("Dividers and PFD (fs rms)", "dividers", 0),
        ("All sources together, the jitter row (fs rms)", "total", 0),
        ("Dividers and PFD, one reference edge, unfiltered (fs rms)", "edge", 0),
        ("Oscillator L(1 MHz) (dBc/Hz)", "phase_noise", 1),
        ("Supply pushing at the lock point (MHz/V)", "pushing", 0),
        ("White vdda noise that keeps the jitter at 1.5 ps (nV/√Hz)", "vdda_limit", 0),
    )
    body = [[label] + [number(corners[corner][key], digits) for corner in CORNERS] for label, key, digits in lines]
    return list_table("Jitter from 10 kHz to 100 MHz by source (generated from the model bench's log at each "
                      "corner)", ["Source"] + list(CORNERS), body, [52, 16, 16, 16])


# Start-up and lock times

def timing(text, where):
    startup, free_running = map(float, one_match(STARTUP, text, where))
    runs = {name: (int(band), int(code), float(lock), float(trim)) for band, code, lock, trim, name in LOGIC.findall(text)}
    if "power_up" not in runs:
        raise TableError(f"{where}: no logic run power_up")
    band, code, lock, trim = runs["power_up"]
    found = figures(text)
    if single(found, "lock_time_us", where) != lock or single(found, "trim_time_us", where) != trim:
        raise TableError(f"{where}: lock_time_us and trim_time_us differ from logic run power_up")
    return {"startup": startup, "free_running": free_running, "band": band, "code": code, "lock": lock,
            "trim": trim, "trims": [entry[3] for entry in runs.values()], "locks": [entry[2] for entry in runs.values()]}


def timing_table(run):
    logs = {corner: run / "fintank" / "spec" / "model" / corner / "command.log" for corner in CORNERS}
    corners = {corner: timing(read(path), path) for corner, path in logs.items()}
    body = [
        ["Start-up from the supply ramp and pd release (ns)"] + [number(corners[c]["startup"], 0) for c in CORNERS],
        ["fb before the tank starts, free-running divider (MHz)"]
        + [number(corners[c]["free_running"], 1) for c in CORNERS],
        ["Band chosen by the search"] + [str(corners[c]["band"]) for c in CORNERS],
        ["Pump code chosen by the trim"] + [str(corners[c]["code"]) for c in CORNERS],
        ["Lock time from power-up (µs)"] + [number(corners[c]["lock"], 3) for c in CORNERS],
        ["Trim time, from lock to ready (µs)"] + [number(corners[c]["trim"], 3) for c in CORNERS],
        ["Lock time, power-up and every forced case (µs)"] + [span(corners[c]["locks"], 3) for c in CORNERS],
        ["Trim time, power-up and every forced case (µs)"] + [span(corners[c]["trims"], 3) for c in CORNERS],
    ]
    return list_table("Start-up, lock and trim, model with the RTL (generated from the model bench's log at each "
                      "corner)", ["Figure"] + list(CORNERS), body, [52, 16, 16, 16])


# Power by block

def power_table(run):
    cells = {}
    for label, bench, name in POWER:
        for corner in CORNERS:
            path = run / "fintank" / "spec" / bench / corner / "command.log"
            found = figures(read(path)).get(name, [])
            if not found:
                raise TableError(f"{path}: no {name}")
            cells[label, corner] = span(found, 2)
    body = [[label] + [cells[label, corner] for corner in CORNERS] for label, _, _ in POWER]
    return list_table("Power in mW by block (generated from the benches' logs at each corner)",
                      ["Block and condition"] + list(CORNERS), body, [52, 16, 16, 16])


# Rows of the sign-off

def pending_rows(path):
    """Row names that stand on the pending list, from its 'configuration:spec:row' keys."""
    names = set()
    for line in read(path).splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() else ""
        if key.count(":") == 2 and key.split(":")[1] == "spec":
            names.add(key.split(":")[2])
    return names


def limit_text(row):
    unit = UNITS.get(row.get("unit", ""), row.get("unit", ""))
    unit = "" if not unit else unit if unit == "°" else f" {unit}"
    if "min" in row and "max" in row:
        text = f"{row['min']} to {row['max']}{unit}"
    elif "min" in row:
        text = f"at least {row['min']}{unit}"
    elif "max" in row:
        text = f"at most {row['max']}{unit}"
    else:
        text = "reported"
    return text.replace("-", "−")


def description(row):
    about = row.get("about", DESCRIPTIONS.get(row["name"], ""))
    if ": " in about and about.split(": ", 1)[0] in SOURCE_WORDS:
        about = about.split(": ", 1)[1]
    # A bare pipe, as in |df/dvdda|, would open a substitution in reStructuredText
    return about.replace("|", "\\|")


def cell(row, found, corner):
    """The value nearest the limit at one corner, and any other place of that corner (such as its cold end)."""
    parts = []
    if corner in found:
        parts.append(worst(row, found[corner]))
    for where, numbers in found.items():
        if where.split(" ")[0] == corner and where != corner:
            temperature = re.fullmatch(r"\w+ temp=(-?\d+)", where)
            if temperature is None:
                raise TableError(f"{row['name']}: place '{where}' not understood")
            parts.append(f"{worst(row, numbers)} at {temperature[1]} °C")
    return ", ".join(parts).replace("-", "−")


def row_table(title, selected, measured, status, pending):
    body = []
    for row in selected:
        found = measured.get(row["name"], {})
        bench = row["figure"].split(".")[0]
        verdict = (by_description(status, row) or "not in the run's table").replace(" on the schematic", "")
        if row["name"] in pending:
            verdict += ", open"
        source = f"{ROW_SOURCES.get(row['name'], SOURCES.get(bench, bench))} (``{bench}``)"
        body.append([f"``{row['name']}``: {description(row)}", limit_text(row)]
                    + [cell(row, found, corner) for corner in CORNERS] + [source, verdict])
    return list_table(title, ["Row", "Limit"] + list(CORNERS) + ["Source", "Status"], body,
                      [34, 12, 9, 9, 9, 15, 12])


def configuration(run, name):
    spec = run / name / "spec"
    for path in (spec / "values.csv", spec / "table.md"):
        read(path)
    return values(spec / "values.csv"), statuses(spec / "table.md")


def spec_tables(run, pending):
    """The specification's rows (the locked limits files), the project's own rows, and the drawn core's own."""
    pll_values, pll_status = configuration(run, "fintank")
    core_values, core_status = configuration(run, "vco_core")
    measured, status = {**pll_values, **core_values}, {**pll_status, **core_status}
    locked = rows(ROOT / "signoff" / "fintank.limits.toml") + rows(ROOT / "signoff" / "vco_core.limits.toml")
    names = {row["name"] for row in locked}
    project = [row for row in rows(ROOT / "signoff" / "fintank.toml") if row["name"] not in names]
    core = [row for row in rows(ROOT / "signoff" / "vco_core.toml") if row["name"] not in names]
    return {
        "spec_rows": row_table("Rows of the specification (generated from values.csv and table.md of both "
                               "configurations)", locked, measured, status, pending),
        "design_rows": row_table("Rows of the design (generated from values.csv and table.md of signoff/fintank.toml)",
                                 project, measured, status, pending),
        "core_rows": row_table("Rows of the drawn core (generated from values.csv and table.md of "
                               "signoff/vco_core.toml)", core, measured, status, pending),
    }


# Checks of the drawn core

def core_checks(run):
    path = run / "vco_core" / "report.json"
    try:
        report = json.loads(read(path))
        checks = report["checks"]
        area = report["figures"]["vco_core.area_um2"]
        lines = []
        for check, label in (("drc", "DRC, the kit's KLayout deck"), ("lvs", "LVS, Magic and netgen"),
                             ("pex", "Extraction, capacitance only"), ("faults", "Planted layout fault")):
            items = "; ".join(f"{item['name']}: {item['status']}, {item['text'].split(':')[0]}"
                              for item in checks[check]["items"])
            notes = "; ".join(checks[check]["notes"])
            lines.append([label, checks[check]["status"], items + (f" ({notes})" if notes else "")])
    except (KeyError, TypeError, json.JSONDecodeError) as error:
        raise TableError(f"{path}: unreadable report: {error}") from None
    lines.append(["Area (µm²)", "recorded", number(area, 0)])
    return list_table("Checks of the drawn core (generated from report.json of signoff/vco_core.toml)",
                      ["Check", "Status", "Result"], lines, [26, 10, 64])


# Datasheet blocks

def replace(text, name, body):
    """Put body between the datasheet's markers of one generated table."""
    begin, end = f".. begin generated {name}\n", f".. end generated {name}\n"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise TableError(f"the markers of table {name} are missing, doubled or out of order")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n{body}\n\n{end}{tail}"


def tables(run, name, pending):
    found = {"run": f"The tables marked as generated were written by scripts/datasheet_tables.py from {name}."}
    found.update(spec_tables(run, pending))
    found["timing"] = timing_table(run)
    found["band_map"] = band_map(run)
    found["jitter"] = jitter_budget(run)
    found["power"] = power_table(run)
    found["core_checks"] = core_checks(run)
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=RUN, help="the signoff folder of a run, with fintank/ and vco_core/")
    parser.add_argument("--name", required=True, help="the run's name, as the datasheet gives it")
    parser.add_argument("--datasheet", type=Path, default=DATASHEET)
    arguments = parser.parse_args()

    # Build every table from the run
    print(f"datasheet: reading {arguments.run}", flush=True)
    try:
        found = tables(arguments.run, arguments.name, pending_rows(PENDING))
        text = read(arguments.datasheet)
        for table, body in found.items():
            text = replace(text, table, body)
            print(f"datasheet: table {table}", flush=True)
    except TableError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    # Write the datasheet back
    arguments.datasheet.write_text(text)
    print(f"datasheet: {len(found)} tables written to {arguments.datasheet}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
