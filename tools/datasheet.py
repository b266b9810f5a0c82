#!/usr/bin/env python3
import argparse
import csv
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import textwrap
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SIZE_INCHES = (8.0, 5.0)
DPI = 100
BAND_GHZ = (3.1, 8.0)
CORNER_COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:green",
                  "ss": "tab:red", "ff": "tab:green", "sf": "tab:orange", "fs": "tab:purple"}
DRAWN_CELLS = ("aruwa_stage", "aruwa_buffer", "aruwa_dac")


class InputError(Exception):
    pass


# input files

def read_text(path):
    if not os.path.isfile(path):
        raise InputError(f"{path}: missing")
    with open(path, encoding="utf-8", errors="strict") as handle:
        try:
            return handle.read()
        except UnicodeDecodeError:
            raise InputError(f"{path}: not a text file") from None


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{where}: '{text}' is not a finite number")
    return value


def read_columns(path, columns, least_rows):
    lines = [(index, line) for index, line in enumerate(read_text(path).splitlines(), 1) if line.strip()]
    if not lines:
        raise InputError(f"{path}: empty")
    header = lines[0][1].split()
    if header != list(columns):
        raise InputError(f"{path}: header '{' '.join(header)}', expected '{' '.join(columns)}'")
    rows = []
    for index, line in lines[1:]:
        fields = line.split()
        where = f"{path} line {index}"
        if len(fields) != len(columns):
            raise InputError(f"{where}: {len(fields)} fields, expected {len(columns)}")
        rows.append([number(field, where) for field in fields])
    if len(rows) < least_rows:
        raise InputError(f"{path}: {len(rows)} rows, expected at least {least_rows}")
    return rows


def read_toml(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: {error}") from None


def corner_table(*paths):
    corners = {}
    for path in paths:
        for corner in read_toml(os.path.join(ROOT, path)).get("corner", []):
            corners[corner["name"]] = corner
    return corners


# runs and their provenance

def git(*arguments):
    result = subprocess.run(["git", "-C", ROOT, *arguments], capture_output=True, text=True)
    if result.returncode != 0:
        raise InputError(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
    return result.stdout.strip()


# the pictures and the table are committed beside the sources that made
# them, so their own changes do not count as local changes
def commit():
    head = git("rev-parse", "--short", "HEAD")
    changes = git("status", "--porcelain", "--untracked-files=no", "--", ".", ":(exclude)doc/datasheet")
    return f"{head} with local changes" if changes else head


def signoff_version():
    try:
        result = subprocess.run(["signoff", "--version"], capture_output=True, text=True)
    except OSError as error:
        raise InputError(f"signoff --version: {error}") from None
    text = result.stdout.strip()
    if result.returncode != 0 or not re.fullmatch(r"signoff \S+", text):
        raise InputError(f"signoff --version gave '{text}'")
    return text


# one named run's curve, the command that made it and its log
class Run:
    def __init__(self, runs, bench, corner, columns, least_rows):
        stem = os.path.join(runs, f"{bench}.{corner}")
        self.corner = corner
        self.command = read_text(stem + ".command").strip()
        if "\n" in self.command or not self.command.startswith("signoff sim ") \
                or f" {bench} --corner {corner} " not in self.command + " ":
            raise InputError(f"{stem}.command: '{self.command}' is not a signoff sim of {bench} at {corner}")
        self.log = stem + ".log"
        lines = read_text(self.log).splitlines()
        if not any(re.match(rf"{bench} {corner}[^:]*: \w+=", line) for line in lines):
            last = lines[-1].strip() if lines else "an empty log"
            raise InputError(f"{self.log}: {bench} printed no figures at {corner} ({last})")
        self.rows = read_columns(stem + ".dat", columns, least_rows)

    def code(self, bench):
        for line in read_text(self.log).splitlines():
            found = re.match(rf"{bench} {self.corner}\S*: code=(\d+),", line)
            if found:
                return int(found.group(1))
        raise InputError(f"{self.log}: no code printed by {bench} at {self.corner}")


def command_lines(runs):
    templates = {}
    for run in runs:
        template = run.command.replace(f"--corner {run.corner}", "--corner C")
        templates.setdefault(template, []).append(run.corner)
    return [f"{template}, C = {', '.join(corners)}" for template, corners in templates.items()]


def footer(figure, runs):
    lines = [f"generated by tools/datasheet.py at commit {commit()} from these runs ({signoff_version()}):"]
    lines += command_lines(runs)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=7, va="bottom", ha="left", family="monospace")
    return len(lines)


# matplotlib is loaded for the plots alone, so that the figure table and the
# tests of the readers run on a Python without it
def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def new_figure():
    figure, axes = pyplot().subplots(figsize=SIZE_INCHES, dpi=DPI)
    axes.grid(True, color="0.85")
    return figure, axes


def save(figure, runs, path):
    lines = footer(figure, runs)
    figure.tight_layout(rect=(0, 0.03 + 0.025 * lines, 1, 1))
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    figure.savefig(path, dpi=DPI)
    pyplot().close(figure)
    print(f"wrote {os.path.relpath(path, ROOT)}")


def corner_label(corners, name):
    corner = corners[name]
    return f"{name}, {corner['temp']} C, {corner['vdd']} V"


# plots

def band_marks(axes):
    axes.axvspan(*BAND_GHZ, color="0.93", zorder=0, label="band, 3.1 to 8 GHz")


def plot_sparam(arguments):
    corners = corner_table("signoff/corners.toml")
    runs = [Run(arguments.runs, "sparam", corner, ("frequency", "s21_db", "s11_db"), 100)
            for corner in arguments.corners]
    for run in runs:
        if run.corner not in corners:
            raise InputError(f"corner {run.corner} is not in signoff/corners.toml")
        frequencies = [row[0] for row in run.rows]
        if frequencies != sorted(frequencies) or frequencies[0] > 0.5e9 or frequencies[-1] < 12e9:
            raise InputError(f"{run.corner}: the sweep does not rise from 0.5 to 12 GHz")

    for column, name, path in ((1, "S21", "s21.png"), (2, "S11", "s11.png")):
        figure, axes = new_figure()
        band_marks(axes)
        if name == "S21":
            axes.hlines(7, *BAND_GHZ, colors="tab:red", linestyles="--", label="S21 at least 7 dB in the band")
            axes.errorbar([6], [10], yerr=[[1], [1]], fmt="D", color="0.3", capsize=4, zorder=5,
                          label="10 dB at 6 GHz, 9 to 11 dB after trim at 27 C and 1.2 V")
        else:
            axes.hlines(-7, *BAND_GHZ, colors="tab:red", linestyles="--", label="S11 at most -7 dB in the band")
        for run in runs:
            axes.plot([row[0] / 1e9 for row in run.rows], [row[column] for row in run.rows],
                      color=CORNER_COLOURS.get(run.corner), linewidth=1.4,
                      label=f"{corner_label(corners, run.corner)}, code {run.code('sparam')}")
        axes.set_xlim(0.5, 12)
        axes.set_xlabel("frequency (GHz)")
        axes.set_ylabel(f"{name} (dB)")
        axes.set_title(f"{name} after trim, extracted cells, at each corner's temperature and supply")
        axes.legend(fontsize=8, loc="lower center" if name == "S21" else "upper right")
        save(figure, runs, os.path.join(arguments.out, path))


def plot_noise(arguments):
    corners = corner_table("signoff/corners.toml")
    runs = [Run(arguments.runs, "noise", corner, ("frequency", "nf_db"), 2) for corner in arguments.corners]
    figure, axes = new_figure()
    axes.axhline(5, color="tab:red", linestyle="--", label="NF at most 5 dB")
    axes.axhline(4, color="tab:red", linestyle=":", label="NF at most 4 dB at tt (stretch)")
    for run in runs:
        if run.corner not in corners:
            raise InputError(f"corner {run.corner} is not in signoff/corners.toml")
        axes.plot([row[0] / 1e9 for row in run.rows], [row[1] for row in run.rows],
                  color=CORNER_COLOURS.get(run.corner), linewidth=1.4,
                  label=f"{corner_label(corners, run.corner)}, code {run.code('noise')}")
    axes.set_xlim(*BAND_GHZ)
    axes.set_ylim(0, max(6, max(row[1] for run in runs for row in run.rows) + 0.5))
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("NF (dB), referred to 290 K")
    axes.set_title("Noise figure after trim, extracted cells, at each corner's temperature and supply")
    axes.legend(fontsize=8, loc="lower right")
    save(figure, runs, os.path.join(arguments.out, "nf.png"))


def plot_trim(arguments):
    corners = corner_table("signoff/corners.toml", "tools/crossing_corners.toml")
    runs = [Run(arguments.runs, "trim", corner, ("code", "gain6_db", "chosen"), 16) for corner in arguments.corners]
    figure, axes = new_figure()
    axes.axhspan(9, 11, color="0.93", zorder=0, label="9 to 11 dB after trim")
    axes.axhline(10, color="0.5", linestyle="--", linewidth=1, label="target, 10 dB")
    for run in runs:
        if run.corner not in corners:
            raise InputError(f"corner {run.corner} is in neither signoff/corners.toml nor tools/crossing_corners.toml")
        codes = [row[0] for row in run.rows]
        if codes != list(range(16)):
            raise InputError(f"trim at {run.corner}: codes {codes}, expected 0 to 15 once each")
        chosen = [row for row in run.rows if row[2] == 1]
        if len(chosen) != 1 or any(row[2] not in (0, 1) for row in run.rows):
            raise InputError(f"trim at {run.corner}: expected exactly one chosen code")
        process = corners[run.corner]["process"]
        colour = CORNER_COLOURS.get(process)
        name = process if process == run.corner else f"{process} (corner {run.corner})"
        axes.plot(codes, [row[1] for row in run.rows], marker=".", color=colour, linewidth=1.2,
                  label=f"{name}, code {int(chosen[0][0])}")
        axes.plot([chosen[0][0]], [chosen[0][1]], marker="o", markersize=11, fillstyle="none",
                  color=colour, linestyle="none")
    axes.plot([], [], marker="o", markersize=11, fillstyle="none", color="0.4", linestyle="none",
              label="code chosen by the trim search")
    axes.set_xticks(range(16))
    axes.set_xlabel("trim code, trim3 to trim0")
    axes.set_ylabel("S21 at 6 GHz (dB)")
    axes.set_title("Gain at 6 GHz over the trim codes at 27 C and 1.2 V, extracted cells")
    axes.legend(fontsize=8, loc="lower right")
    save(figure, runs, os.path.join(arguments.out, "trim.png"))


def plot_two_tone(arguments):
    run = Run(arguments.runs, "model", "tt", ("frequency_hz", "output_dbm"), 2)
    for frequency, _ in run.rows:
        if frequency <= 0:
            raise InputError(f"model two-tone spectrum: line at {frequency} Hz")
    frequencies = [row[0] / 1e9 for row in run.rows]
    levels = [row[1] for row in run.rows]
    floor = min(levels) - 10

    figure, axes = new_figure()
    axes.vlines(frequencies, floor, levels, color="tab:blue", linewidth=1.5)
    axes.plot(frequencies, levels, "o", color="tab:blue")
    if len(levels) <= 12:
        for frequency, level in zip(frequencies, levels):
            axes.annotate(f"{level:.1f} dBm", (frequency, level), textcoords="offset points", xytext=(0, 5),
                          ha="center", fontsize=8)
    spread = max(frequencies) - min(frequencies)
    axes.set_xlim(min(frequencies) - 0.1 * spread - 0.01, max(frequencies) + 0.1 * spread + 0.01)
    axes.set_ylim(floor, max(levels) + 8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("output into 50 ohm (dBm)")
    axes.set_title("Two-tone output spectrum at 6 GHz, behavioural model, tt")
    save(figure, [run], os.path.join(arguments.out, "two_tone.png"))


# figure table

def spec_rows(config):
    settings = read_toml(os.path.join(ROOT, config))
    own = settings.get("spec", [])
    included = settings.get("include")
    if not included:
        raise InputError(f"{config} includes no limits file")
    locked = read_toml(os.path.join(ROOT, included)).get("spec", [])
    return included, locked, own


def pending_keys(path):
    keys = set()
    for line in read_text(path).splitlines():
        if line.strip():
            keys.add(line.split()[0])
    return keys


def read_values(path):
    values = {}
    text = read_text(path)
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
        raise InputError(f"{path}: header {reader.fieldnames}, expected row, where, value, unit, netlist")
    for index, record in enumerate(reader, 2):
        if None in record or None in record.values():
            raise InputError(f"{path} line {index}: wrong number of fields")
        where = f"{path} line {index}"
        values.setdefault(record["row"], []).append(
            (record["where"], number(record["value"], where), record["unit"], record["netlist"]))
    return values


def read_status(path, rows):
    lines = [line for line in read_text(path).splitlines() if line.startswith("|")]
    cells = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines]
    if len(cells) < 2 or cells[0][0] != "Row" or cells[0][-1] != "Status":
        raise InputError(f"{path}: no table with Row and Status columns")
    body = cells[2:]
    if len(body) != len(rows):
        raise InputError(f"{path}: {len(body)} rows, the configuration has {len(rows)}")
    status = {}
    for row, line in zip(rows, body):
        if line[0] != row.get("about", ""):
            raise InputError(f"{path}: row '{line[0]}' stands where '{row['name']}' ({row.get('about')}) should")
        status[row["name"]] = line[-1]
    return status


def check_inputs(run):
    report = json.loads(read_text(os.path.join(run, "report.json")))
    for path, digest in report.get("inputs", {}).items():
        full = os.path.join(ROOT, path)
        if not os.path.isfile(full):
            raise InputError(f"{run}: input {path} of the run is gone, so the run cannot be matched to the sources")
        with open(full, "rb") as handle:
            if hashlib.sha256(handle.read()).hexdigest() != digest:
                raise InputError(f"{run}: {path} has changed since the run; run signoff run again")
    for cell in DRAWN_CELLS:
        first = read_text(os.path.join(run, "netlists", f"{cell}.spice")).splitlines()[:1]
        if not first or "extracted" not in first[0]:
            raise InputError(f"{run}: the netlist of {cell} is not an extraction")
    read_text(os.path.join(run, "netlists", "aruwa_bias.schematic.spice"))
    if "version" not in report:
        raise InputError(f"{run}/report.json names no signoff version")
    return f"signoff {report['version']}"


def corner_name(where):
    return re.sub(r" temp=\S+ vdd=\S+$", "", where)


def quantity(value, unit):
    text = f"{value:.4g}"
    return f"{text} {unit}" if unit else text


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "min" in row:
        text = f"at least {row['min']:g}{unit}"
    elif "max" in row:
        text = f"at most {row['max']:g}{unit}"
    else:
        return "none, printed"
    return text + (" (stretch)" if row.get("stretch") else "")


def figure_text(row):
    text = row.get("about", row["name"])
    if "samples" in row and "sample" not in text:
        text += f", {row['samples']} mismatch samples"
    elif "samples" in row:
        text += f" ({row['samples']})"
    if row.get("corners"):
        text += f", at {', '.join(row['corners'])} only"
    return text


def status_text(signoff_status, row, pending):
    stretch = row.get("stretch", False)
    if signoff_status.startswith("met"):
        return "met (stretch)" if stretch else "met"
    if signoff_status.startswith("measured"):
        return "printed"
    if signoff_status.startswith(("missed", "not measured")):
        if stretch:
            return "open (stretch)"
        return "open" if f"aruwa:spec:{row['name']}" in pending else "missed, not in signoff/pending"
    raise InputError(f"row {row['name']}: unknown status '{signoff_status}'")


def table_rows(rows, values, status, pending, run_name):
    lines = []
    for row in rows:
        found = values.get(row["name"], [])
        if found:
            unit = found[0][2]
            low = min(found, key=lambda item: item[1])
            high = max(found, key=lambda item: item[1])
            typical = [item for item in found if corner_name(item[0]) == "tt"]
            cells = [quantity(low[1], unit) + f" at {corner_name(low[0])}",
                     quantity(typical[0][1], unit) if typical else "",
                     quantity(high[1], unit) + f" at {corner_name(high[0])}"]
            made_by = f"``{run_name}``"
        else:
            cells = ["", "not built" if row["figure"].startswith("model.") else "not measured", ""]
            made_by = "none"
        source = "behavioural model" if row["figure"].startswith("model.") else "extracted layout"
        lines.append([row["name"], figure_text(row), limit_text(row), *cells, source,
                      status_text(status[row["name"]], row, pending), made_by])
    return lines


def list_table(title, lines):
    header = ["row", "figure", "limit", "minimum", "typical (tt)", "maximum", "source", "status", "run"]
    text = [f".. list-table:: {title}", "   :header-rows: 1", "   :widths: 10 26 9 10 7 10 8 7 9", ""]
    for line in [header, *lines]:
        for index, cell in enumerate(line):
            text.append(f"   {'*' if index == 0 else ' '} - {cell}".rstrip())
    return "\n".join(text) + "\n"


def write_figures(arguments):
    run = arguments.run
    version = check_inputs(run)
    locked_file, locked, own = spec_rows(arguments.config)
    values = read_values(os.path.join(run, "spec", "values.csv"))
    status = read_status(os.path.join(run, "spec", "table.md"), locked + own)
    pending = pending_keys(arguments.pending)
    names = {row["name"] for row in locked + own}
    for name in values:
        if name not in names:
            raise InputError(f"{run}: values of row {name}, which the configuration does not have")

    command = f"signoff run {arguments.config}"
    corners = list(corner_table("signoff/corners.toml"))
    corners = ", ".join(corners[:-1]) + " and " + corners[-1]
    preamble = (
        f"Every figure in these tables is from ``{command}`` ({version}), whose recorded inputs match the "
        f"sources at commit {commit()}. Minimum and maximum are taken over the corners {corners}, "
        "and over the mismatch samples of a row that has them. A row at 27 C and 1.2 V runs at each corner's "
        "process. A row from the extracted layout simulates aruwa_stage, aruwa_buffer and aruwa_dac from "
        "their extraction with the coils attached, and aruwa_bias as its schematic, because aruwa_bias is "
        "not drawn. signoff's own table calls these rows \"on the schematic\" for that reason. A row marked "
        "open stands in ``signoff/pending``.")
    text = [
        f".. generated by tools/datasheet.py figures from {os.path.relpath(run, ROOT)}; do not edit",
        "",
        textwrap.fill(preamble, 100),
        "",
        list_table(f"Rows of the specification ({locked_file})", table_rows(locked, values, status, pending, command)),
        list_table(f"The project's own rows ({arguments.config})", table_rows(own, values, status, pending, command)),
    ]
    os.makedirs(os.path.dirname(os.path.abspath(arguments.out)), exist_ok=True)
    with open(arguments.out, "w", encoding="utf-8") as handle:
        handle.write("\n".join(text))
    print(f"wrote {os.path.relpath(arguments.out, ROOT)}")


# model parameters

MODEL_PARAMETERS = (
    ("gin", "S", "input conductance"),
    ("cin", "F", "input capacitance"),
    ("lin", "H", "input inductance to vss"),
    ("h0", "", "fold's current gain into z"),
    ("cfold", "F", "fold tank's capacitance"),
    ("lfold", "H", "fold tank's inductance"),
    ("rs", "ohm", "fold tank's resistance"),
    ("k3", "1/A2", "fold's cubic term"),
    ("gz", "S", "stage's conductance at z"),
    ("cz", "F", "stage's capacitance at z"),
    ("dac_base", "LSB", "tail current at code 0"),
    ("gm8", "S", "follower's transconductance at code 8"),
    ("gm_exp", "", "its exponent of the tail current"),
    ("go8", "S", "conductance at rfout at code 8"),
    ("go_exp", "", "its exponent of the tail current"),
    ("gm3_8", "A/V3", "follower's cubic at code 8"),
    ("gm3_slope", "A/V3", "its slope against the tail current"),
    ("cgs", "F", "follower's capacitance from z to rfout"),
    ("cgd", "F", "follower's capacitance from z to vss"),
    ("co", "F", "capacitance at rfout"),
    ("in_noise", "A/rtHz", "input noise current at rfin"),
)
MODEL_FIGURES = (
    ("code", "", "trimmed code, from the search on the model"),
    ("iip3_dbm", "dBm", "IIP3 at the trimmed code"),
    ("iip3_code0_dbm", "dBm", "IIP3 at code 0"),
    ("gain6_error_db", "dB", "largest gain error at 6 GHz over the codes"),
    ("gain6_error_code", "", "its code"),
    ("nf6_transistors_db", "dB", "NF at 6 GHz, extracted cells"),
    ("nf6_model_db", "dB", "NF at 6 GHz, model"),
    ("stage_compression_db", "dB", "compression of z at -25 dBm, extracted cells"),
    ("output_compression_db", "dB", "compression of p2 at -25 dBm, extracted cells"),
    ("model_s21_3g1_db", "dB", "S21 at 3.1 GHz, trimmed code, model"),
    ("transistors_s21_3g1_db", "dB", "S21 at 3.1 GHz, trimmed code, extracted cells"),
    ("model_s21_8g_db", "dB", "S21 at 8 GHz, trimmed code, model"),
    ("transistors_s21_8g_db", "dB", "S21 at 8 GHz, trimmed code, extracted cells"),
    ("model_s11_max_db", "dB", "largest S11, 3.1 to 8 GHz, model"),
    ("transistors_s11_max_db", "dB", "largest S11, 3.1 to 8 GHz, extracted cells"),
)


def model_log(run, corner):
    path = os.path.join(run, "spec", "model", corner, "command.log")
    values = {}
    for index, line in enumerate(read_text(path).splitlines(), 1):
        match = re.match(r"^(\w+) = (\S+)$", line)
        if match:
            values[match.group(1)] = number(match.group(2), f"{path} line {index}")
    return values


def write_model(arguments):
    run = arguments.run
    version = check_inputs(run)
    corners = list(corner_table("signoff/corners.toml"))
    logs = {corner: model_log(run, corner) for corner in corners}
    header = ["name", "unit", "meaning", *corners]
    lines = []
    for prefix, entries in (("param_", MODEL_PARAMETERS), ("", MODEL_FIGURES)):
        for name, unit, meaning in entries:
            cells = [f"``{name}``", unit, meaning]
            for corner in corners:
                if prefix + name not in logs[corner]:
                    raise InputError(f"the model bench printed no {prefix + name} at {corner}")
                value = logs[corner][prefix + name]
                cells.append(f"{value:.0f}" if name in ("code", "gain6_error_code") else f"{value:.4g}")
            lines.append(cells)
    preamble = (
        f"The model's parameters and figures at each corner, as the model bench printed them in "
        f"``signoff run {arguments.config}`` ({version}), whose recorded inputs match the sources at commit "
        f"{commit()}.")
    text = [f".. generated by tools/datasheet.py model from {os.path.relpath(run, ROOT)}; do not edit", "",
            textwrap.fill(preamble, 100), "", ".. list-table::", "   :header-rows: 1", ""]
    for line in [header, *lines]:
        for index, cell in enumerate(line):
            text.append(f"   {'*' if index == 0 else ' '} - {cell}".rstrip())
    os.makedirs(os.path.dirname(os.path.abspath(arguments.out)), exist_ok=True)
    with open(arguments.out, "w", encoding="utf-8") as handle:
        handle.write("\n".join(text) + "\n")
    print(f"wrote {os.path.relpath(arguments.out, ROOT)}")


def main():
    parser = argparse.ArgumentParser(prog="tools/datasheet.py")
    modes = parser.add_subparsers(dest="mode", required=True)
    for mode, action in (("sparam", plot_sparam), ("noise", plot_noise), ("trim", plot_trim),
                         ("two-tone", plot_two_tone)):
        sub = modes.add_parser(mode)
        sub.add_argument("--runs", required=True)
        sub.add_argument("--out", required=True)
        if mode != "two-tone":
            sub.add_argument("--corners", nargs="+", required=True)
        sub.set_defaults(action=action)
    sub = modes.add_parser("figures")
    sub.add_argument("--run", required=True)
    sub.add_argument("--config", default="signoff/aruwa.toml")
    sub.add_argument("--pending", default="signoff/pending")
    sub.add_argument("--out", required=True)
    sub.set_defaults(action=write_figures)
    sub = modes.add_parser("model")
    sub.add_argument("--run", required=True)
    sub.add_argument("--config", default="signoff/aruwa.toml")
    sub.add_argument("--out", required=True)
    sub.set_defaults(action=write_model)
    arguments = parser.parse_args()

    try:
        arguments.action(arguments)
    except InputError as error:
        print(f"datasheet {arguments.mode}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
