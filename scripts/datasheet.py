#!/usr/bin/env python3
# Only the standard library here, because the tests run where matplotlib is absent.
import csv
import math
import os
import re
import sys
import tomllib


class SheetError(Exception):
    pass


def parse_number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise SheetError(f"{what} is not a number: \"{text}\"") from None
    if not math.isfinite(value):
        raise SheetError(f"{what} is not finite: {text}")
    return value


# waveform files written by wrdata with wr_vecnames and wr_singlescale

def read_waveform(path):
    if not os.path.isfile(path):
        raise SheetError(f"{path}: no such file")
    names = []
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if not names:
                try:
                    float(fields[0])
                except ValueError:
                    names = fields
                    continue
                raise SheetError(f"{path}: line {number} holds numbers where the column names belong")
            if len(fields) != len(names):
                raise SheetError(f"{path}: line {number} has {len(fields)} fields for {len(names)} columns")
            rows.append([parse_number(field, f"{path}: line {number} field") for field in fields])
    if not names:
        raise SheetError(f"{path}: empty file")
    if len(rows) < 2:
        raise SheetError(f"{path}: {len(rows)} rows of data, at least 2 are needed")
    if len(set(names)) != len(names):
        raise SheetError(f"{path}: a column name appears twice ({' '.join(names)})")
    return {"path": path, "names": names, "columns": [list(values) for values in zip(*rows)]}


def column(wave, name):
    if name not in wave["names"]:
        raise SheetError(f"{wave['path']}: no column \"{name}\" (columns: {', '.join(wave['names'])})")
    return wave["columns"][wave["names"].index(name)]


def require_increasing(wave, name, values):
    for earlier, later in zip(values, values[1:]):
        if later <= earlier:
            raise SheetError(f"{wave['path']}: {name} is not increasing at {later:g}")


# the first column: time, frequency or the swept source
def scale(wave):
    values = wave["columns"][0]
    require_increasing(wave, wave["names"][0], values)
    return values


def window(wave, name, begin, end):
    times = scale(wave)
    values = column(wave, name)
    if times[0] > begin or times[-1] < end:
        raise SheetError(f"{wave['path']}: the record covers {times[0]:g} to {times[-1]:g} s, not {begin:g} to {end:g} s")
    pairs = [(time, value) for time, value in zip(times, values) if begin <= time <= end]
    return [time for time, _ in pairs], [value for _, value in pairs]


# loop gain in dB and phase in degrees, unwrapped from the lowest frequency
def loop_curve(wave):
    frequencies = column(wave, "frequency")
    require_increasing(wave, "frequency", frequencies)
    gains = []
    phases = []
    last = None
    for real, imaginary in zip(column(wave, "re"), column(wave, "im")):
        magnitude = math.hypot(real, imaginary)
        if magnitude == 0:
            raise SheetError(f"{wave['path']}: the loop gain is zero")
        angle = math.degrees(math.atan2(imaginary, real))
        if last is None:
            phase = angle + 360 if angle <= -180 else angle
        else:
            step = angle - last
            step -= 360 * math.ceil((step - 180) / 360)
            phase = phases[-1] + step
        last = angle
        gains.append(20 * math.log10(magnitude))
        phases.append(phase)

    # an inverted loop gain would be drawn 180 degrees off
    if abs(phases[0]) >= 90:
        raise SheetError(f"{wave['path']}: the phase at the lowest frequency is {phases[0]:.1f} degrees, so the loop gain is inverted")
    return frequencies, gains, phases


# sign-off values

def read_values(path):
    if not os.path.isfile(path):
        raise SheetError(f"{path}: no such file")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise SheetError(f"{path}: the first line is not row,where,value,unit,netlist")
    entries = []
    for number, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        if len(fields) != 5:
            raise SheetError(f"{path}: line {number} has {len(fields)} fields, not 5")
        row, where, value, unit, netlist = fields
        corner, at, note = parse_where(where, f"{path}: line {number}")
        entries.append({
            "row": row, "where": where, "corner": corner, "at": at, "note": note,
            "value": parse_number(value, f"{path}: line {number} value"), "unit": unit,
        })
    if not entries:
        raise SheetError(f"{path}: no values")
    return entries


# "tt cload=0 iload=0 vset=1.2" or "tt vset=1.2, 3sigma of 30 samples"
def parse_where(where, what):
    head, _, note = where.partition(",")
    fields = head.split()
    if not fields or not re.fullmatch(r"\w+", fields[0]):
        raise SheetError(f"{what}: cannot read the corner of \"{where}\"")
    at = {}
    for field in fields[1:]:
        match = re.fullmatch(r"(\w+)=(\S+)", field)
        if not match:
            raise SheetError(f"{what}: cannot read \"{field}\" in \"{where}\"")
        at[match.group(1)] = parse_number(match.group(2), f"{what}: {match.group(1)}")
    return fields[0], at, note.strip()


# configuration rows, the included files' first

# benches whose figures come from another view than the transistors
VIEWS = {"model": "model", "trim_logic": "RTL", "trim_flow": "routed logic"}


def read_config(path):
    if not os.path.isfile(path):
        raise SheetError(f"{path}: no such file")
    with open(path, "rb") as handle:
        try:
            config = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise SheetError(f"{path}: {error}") from None
    name = config.get("name", os.path.splitext(os.path.basename(path))[0])
    rows = []
    corners = []
    cells = {
        "drawn": [cell["name"] for cell in config.get("cell", []) if "layout" in cell],
        "schematic": config.get("library", {}).get("cells", []),
        "uncornered": [bench["name"] for bench in config.get("bench", []) if "no_corners" in bench],
    }
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        _, included_rows, included_corners, included_cells = read_config(include)
        rows += included_rows
        corners += included_corners
        cells["uncornered"] += included_cells["uncornered"]
    rows += config.get("spec", [])
    corners += [corner["name"] for corner in config.get("corner", [])]
    for row in rows:
        for key in ("name", "figure"):
            if key not in row:
                raise SheetError(f"{path}: a row lacks {key}")
        if "min" not in row and "max" not in row:
            raise SheetError(f"{path}: row {row['name']} has no limit")
    return name, rows, corners, cells


def read_pending(path, name):
    if not os.path.isfile(path):
        raise SheetError(f"{path}: no such file")
    keys = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split(None, 1)
            if fields and not fields[0].startswith("#"):
                keys[fields[0]] = fields[1].strip() if len(fields) > 1 else ""
    prefix = f"{name}:spec:"
    return {key[len(prefix):]: reason for key, reason in keys.items() if key.startswith(prefix)}


def within(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


# the worst of several values against the row's limit: the greatest under a max, the least over a
# min, and the farthest from the middle of a window
def worst(row, values):
    if "min" in row and "max" in row:
        middle = (row["min"] + row["max"]) / 2
        return max(values, key=lambda value: abs(value - middle))
    return max(values) if "max" in row else min(values)


def summarise(row, entries, typical="tt"):
    values = [entry["value"] for entry in entries]
    if not values:
        return {"least": None, "typical": None, "greatest": None, "met": None, "worst": None}
    typical_values = [entry["value"] for entry in entries if entry["corner"] == typical]
    return {
        "least": min(values),
        "typical": worst(row, typical_values) if typical_values else None,
        "greatest": max(values),
        "met": all(within(row, value) for value in values),
        "worst": worst(row, values),
    }


def status(row, summary):
    if summary["met"] is None:
        text = "not measured"
    else:
        text = "met" if summary["met"] else "NOT MET"
    if summary["met"] is False and row.get("out_of_reach"):
        text += " (out of reach)"
    return text + " (stretch)" if row.get("stretch") else text


# untrimmed error: each 3 sigma group gives its two bounds, mean - 3 sigma and mean + 3 sigma
def error_statistics(entries):
    groups = {}
    for entry in entries:
        match = re.fullmatch(r"3sigma of (\d+) samples", entry["note"])
        if not match:
            raise SheetError(f"{entry['row']} at {entry['where']}: not a 3 sigma figure")
        key = (entry["row"], entry["corner"], entry["at"].get("vset"), int(match.group(1)))
        groups.setdefault(key, []).append(entry["value"])
    results = []
    for (row, corner, setting, samples), bounds in groups.items():
        if len(bounds) != 2:
            raise SheetError(f"{row} at {corner}, {setting} V: {len(bounds)} bounds, not 2")
        low, high = sorted(bounds)
        results.append({
            "row": row, "corner": corner, "setting": setting, "samples": samples,
            "mean": (low + high) / 2, "sigma": (high - low) / 6, "low": low, "high": high,
        })
    return results


# dropout against load from the run folders of one signoff sim, CORNER_iload_AMPS_vset_VOLTS

def read_figure(path, name):
    if not os.path.isfile(path):
        raise SheetError(f"{path}: no such file")
    found = []
    with open(path) as handle:
        for line in handle:
            match = re.fullmatch(rf"{name}\s*=\s*(\S+)\s*", line.rstrip("\n"))
            if match:
                found.append(parse_number(match.group(1), f"{path}: {name}"))
    if len(found) != 1:
        raise SheetError(f"{path}: {len(found)} lines of {name}, not 1")
    return found[0]


def dropout_curve(runs):
    if not os.path.isdir(runs):
        raise SheetError(f"{runs}: no such folder")
    curves = {}
    for folder in sorted(os.listdir(runs)):
        match = re.fullmatch(r"(\w+?)_iload_([^_]+)_vset_([^_]+)", folder)
        if not match:
            raise SheetError(f"{runs}: cannot read the run folder {folder}")
        corner = match.group(1)
        load = parse_number(match.group(2), f"{folder}: load")
        dropout = read_figure(os.path.join(runs, folder, "post.log"), "dropout_mv")
        points = curves.setdefault(corner, {})
        if load in points:
            raise SheetError(f"{runs}: two runs at {corner} and {load} A")
        points[load] = dropout
    if not curves:
        raise SheetError(f"{runs}: no runs")
    for corner, points in curves.items():
        if len(points) < 2:
            raise SheetError(f"{runs}: {corner} has {len(points)} load, at least 2 are needed")
    return {corner: sorted(points.items()) for corner, points in curves.items()}


# characteristics table

def significant(value, digits=3):
    if value is None:
        return ""
    if value == 0:
        return "0"
    places = max(digits - 1 - math.floor(math.log10(abs(value))), 0)
    text = f"{value:.{places}f}"
    return "0" if float(text) == 0 else text


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "max" in row:
        return f"at most {row['max']:g}"
    return f"at least {row['min']:g}"


def listing(values):
    values = [str(value) for value in values]
    return values[0] if len(values) == 1 else ", ".join(values[:-1]) + " and " + values[-1]


def amounts(values, factor):
    return listing([f"{value * factor:g}" for value in values])


def condition_text(row, corners, all_corners):
    parts = [row.get("about", row["name"])]
    at = row.get("at", {})
    for key, values in at.items():
        values = values if isinstance(values, list) else [values]
        if key == "vset":
            parts.append(f"VOUT set to {listing(values)} V")
        elif key == "iload":
            parts.append(f"load {amounts(values, 1e3)} mA")
        elif key == "cload":
            parts.append(f"CLOAD {amounts(values, 1e12)} pF")
        else:
            parts.append(f"{key} {listing(values)}")
    if row.get("samples"):
        parts.append(f"{row['samples']} mismatch samples")
    if corners and sorted(corners) == sorted(all_corners):
        parts.append("every corner")
    elif corners:
        parts.append(listing(corners))
    return ", ".join(parts)


def escape(text):
    return re.sub(r"([\\|*`])", r"\\\1", text)


def rst_table(header, lines, widths):
    text = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for line in [header] + lines:
        for index, cell in enumerate(line):
            cell = str(cell)
            # a cell of punctuation alone (a unit of %) would read as a section adornment
            if re.fullmatch(r"[^\w\s]+", cell):
                cell = "\\" + cell
            text.append(("   * - " if index == 0 else "     - ") + cell)
    return "\n".join(line.rstrip() for line in text)


def characteristics(config_path, values_path, pending_path, command, run):
    name, rows, all_corners, drawn = read_config(config_path)
    entries = read_values(values_path)
    pending = read_pending(pending_path, name)

    names = [row["name"] for row in rows]
    for entry in entries:
        if entry["row"] not in names:
            raise SheetError(f"{values_path}: row {entry['row']} is not in {config_path}")

    lines = []
    unmet = []
    for row in rows:
        own = [entry for entry in entries if entry["row"] == row["name"]]
        units = {entry["unit"] for entry in own}
        if len(units) > 1 or (own and "unit" in row and units != {row["unit"]}):
            raise SheetError(f"{values_path}: row {row['name']} is in {', '.join(sorted(units))}, not {row.get('unit')}")
        if not own and row["name"] not in pending:
            raise SheetError(f"{values_path}: row {row['name']} has no values and is not pending")
        summary = summarise(row, own)
        bench = row["figure"].split(".")[0]
        corners = [] if bench in drawn["uncornered"] else [
            corner for corner in all_corners if any(entry["corner"] == corner for entry in own)]
        view = VIEWS.get(bench) or ("extracted core" if drawn["drawn"] else "schematic")
        state = status(row, summary)
        if summary["met"] is not True:
            unmet.append(row["name"])
        lines.append([
            f"``{row['name']}``", escape(condition_text(row, corners, all_corners)), limit_text(row),
            significant(summary["least"]), significant(summary["typical"]), significant(summary["greatest"]),
            row.get("unit", ""), view, f"``{run}``, bench {bench}" if own else "", state,
        ])

    errors = []
    for statistic in error_statistics([entry for entry in entries if entry["note"]]):
        errors.append([
            f"``{statistic['row']}``", statistic["corner"], f"{statistic['setting']:g}",
            statistic["samples"], f"{statistic['mean']:.2f}", f"{statistic['sigma']:.2f}",
            f"{statistic['low']:.2f}", f"{statistic['high']:.2f}",
        ])

    text = [f".. generated by {command}, do not edit", "", "Electrical characteristics", "=" * 26, ""]
    if drawn["drawn"]:
        view = f"The extracted core view is {listing(drawn['drawn'])} from the extraction of its drawn layout"
        view += f", with {listing(drawn['schematic'])} from their schematics." if drawn["schematic"] else "."
    else:
        view = "Every transistor row ran on the schematics."
    text += [
        f"Every row of ``{config_path}`` and its included limits is listed with the figures of one ``{run}``. "
        "The min and max columns give the least and greatest figure over the corners and conditions that ran, "
        "and the typ column gives the figure at tt nearest the limit, where the row is taken at tt. "
        f"{view} A row that has no figure is not measured and stands in the pending list. "
        "A row marked out of reach names the records of three attempts and may stand unmet at a release.",
        "",
    ]
    text.append(rst_table(
        ["row", "conditions", "limit", "min", "typ (tt)", "max", "unit", "view", "run", "status"],
        lines, [10, 30, 8, 6, 6, 6, 5, 8, 12, 8]))
    text += [
        "", "Untrimmed error over mismatch", "-" * 29, "",
        "The untrimmed error rows judge the mean plus and minus three standard deviations over their mismatch "
        "samples at each corner and setting. The mean and sigma below are taken back from those two bounds.", "",
    ]
    text.append(rst_table(
        ["row", "corner", "setting (V)", "samples", "mean (mV)", "sigma (mV)", "mean - 3 sigma (mV)", "mean + 3 sigma (mV)"],
        errors, [14, 10, 8, 8, 8, 8, 10, 10]))
    return "\n".join(text) + "\n", unmet


def main(arguments):
    usage = ("usage: datasheet.py characteristics CONFIG VALUES PENDING OUTPUT RUN\n"
             "       datasheet.py errors VALUES\n"
             "       datasheet.py dropout RUNS\n"
             "       datasheet.py loop FILE\n"
             "       datasheet.py window FILE COLUMN BEGIN END\n"
             "       datasheet.py summary CONFIG VALUES")
    if not arguments:
        print(usage, file=sys.stderr)
        return 2
    action, rest = arguments[0], arguments[1:]

    if action == "characteristics" and len(rest) == 5:
        config, values, pending, output, run = rest
        command = f"make datasheet: python3 scripts/datasheet.py characteristics {' '.join(rest[:4])} '{run}'"
        text, unmet = characteristics(config, values, pending, command, run)
        with open(output, "w") as handle:
            handle.write(text)
        print(f"{output}: {len(unmet)} rows not met or not measured: {' '.join(unmet)}")
    elif action == "errors" and len(rest) == 1:
        for statistic in error_statistics([entry for entry in read_values(rest[0]) if entry["note"]]):
            print(f"{statistic['row']} {statistic['corner']} {statistic['setting']:g} {statistic['samples']}"
                  f" mean = {statistic['mean']:.4f} sigma = {statistic['sigma']:.4f}")
    elif action == "dropout" and len(rest) == 1:
        for corner, points in dropout_curve(rest[0]).items():
            for load, dropout in points:
                print(f"{corner} {load * 1e3:g} mA dropout_mv = {dropout:g}")
    elif action == "window" and len(rest) == 4:
        times, values = window(read_waveform(rest[0]), rest[1], parse_number(rest[2], "begin"), parse_number(rest[3], "end"))
        for time, value in zip(times, values):
            print(f"{time:.6g} {value:.6g}")
    elif action == "loop" and len(rest) == 1:
        frequencies, gains, phases = loop_curve(read_waveform(rest[0]))
        for frequency, gain, phase in zip(frequencies, gains, phases):
            print(f"{frequency:.6g} {gain:.4f} {phase:.4f}")
    elif action == "summary" and len(rest) == 2:
        _, rows, _, _ = read_config(rest[0])
        entries = read_values(rest[1])
        for row in rows:
            summary = summarise(row, [entry for entry in entries if entry["row"] == row["name"]])
            print(f"{row['name']} least = {significant(summary['least'])} typical = {significant(summary['typical'])}"
                  f" greatest = {significant(summary['greatest'])} worst = {significant(summary['worst'])}"
                  f" status = {status(row, summary)}")
    else:
        print(usage, file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except SheetError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
