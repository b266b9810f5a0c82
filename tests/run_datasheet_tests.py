#!/usr/bin/env python3
import importlib.util
import json
import os
import shutil
import subprocess
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from checks import check, expect, finish

tests = os.path.dirname(os.path.abspath(__file__))
root = os.path.dirname(tests)
script = os.path.join(root, "tools", "datasheet.py")
scratch = os.path.join(root, "build", "datasheet_tests")

spec = importlib.util.spec_from_file_location("datasheet", script)
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


def write(name, text):
    path = os.path.join(scratch, name)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def fails_with(words, body):
    try:
        body()
    except datasheet.InputError as error:
        expect(words in str(error), f"failed for another reason: {error}")
        return
    raise AssertionError(f"no failure, wanted one with '{words}'")


shutil.rmtree(scratch, ignore_errors=True)
os.makedirs(scratch)

# curve files

wrdata = """ frequency         s21_db            s11_db
 5.0000000000e+08  5.6102031938e+00 -5.1039692713e+00
 6.0000000000e+08  7.1427325864e+00 -5.5611614020e+00
"""


def curve_as_written():
    rows = datasheet.read_columns(write("band.dat", wrdata), ("frequency", "s21_db", "s11_db"), 2)
    expect(rows == [[5e8, 5.6102031938, -5.1039692713], [6e8, 7.1427325864, -5.561161402]], f"rows {rows}")


def curve_garbled():
    path = write("garbled.dat", wrdata.replace("7.1427325864e+00", "7.14x7325864e+00"))
    fails_with("line 3: '7.14x7325864e+00' is not a number",
               lambda: datasheet.read_columns(path, ("frequency", "s21_db", "s11_db"), 2))
    path = write("nan.dat", wrdata.replace("7.1427325864e+00", "nan"))
    fails_with("not a finite number", lambda: datasheet.read_columns(path, ("frequency", "s21_db", "s11_db"), 2))


def curve_short_row():
    path = write("short.dat", wrdata.replace(" -5.5611614020e+00", ""))
    fails_with("line 3: 2 fields, expected 3", lambda: datasheet.read_columns(path, ("frequency", "s21_db", "s11_db"), 2))


def curve_other_header():
    path = write("header.dat", wrdata.replace("s11_db", "s12_db"))
    fails_with("expected 'frequency s21_db s11_db'",
               lambda: datasheet.read_columns(path, ("frequency", "s21_db", "s11_db"), 2))


def curve_missing_or_cut():
    fails_with("missing", lambda: datasheet.read_columns(os.path.join(scratch, "none.dat"), ("frequency",), 1))
    path = write("cut.dat", wrdata.splitlines()[0] + "\n")
    fails_with("0 rows, expected at least 2", lambda: datasheet.read_columns(path, ("frequency", "s21_db", "s11_db"), 2))
    fails_with("empty", lambda: datasheet.read_columns(write("empty.dat", ""), ("frequency",), 1))


def two_tone_run(log):
    runs = os.path.join(scratch, "runs")
    write("runs/model.tt.dat", "frequency_hz output_dbm\n5.99e9 -14.1\n6.01e9 -14.2\n")
    write("runs/model.tt.command", "signoff sim signoff/aruwa.toml model --corner tt --samples 0\n")
    write("runs/model.tt.log", log)
    return datasheet.Run(runs, "model", "tt", ("frequency_hz", "output_dbm"), 2)


def run_with_figures():
    run = two_tone_run("model tt: iip3_dbm=-4.1, gain6_error_db=0.2\n")
    expect(run.rows == [[5.99e9, -14.1], [6.01e9, -14.2]], f"rows {run.rows}")


def run_without_figures():
    fails_with("model printed no figures at tt (SIGNOFF ERROR: there is no bench model)",
               lambda: two_tone_run("SIGNOFF ERROR: there is no bench model\n"))


def run_of_another_corner():
    def body():
        two_tone_run("model tt: iip3_dbm=-4.1\n")
        write("runs/model.tt.command", "signoff sim signoff/aruwa.toml model --corner ss_hot --samples 0\n")
        datasheet.Run(os.path.join(scratch, "runs"), "model", "tt", ("frequency_hz", "output_dbm"), 2)
    fails_with("is not a signoff sim of model at tt", body)


# figure table: a whole run whose every row has one value at tt, but the model's

def configuration_rows():
    with open(os.path.join(root, "signoff", "aruwa.toml"), "rb") as handle:
        settings = tomllib.load(handle)
    with open(os.path.join(root, settings["include"]), "rb") as handle:
        locked = tomllib.load(handle)["spec"]
    return locked + settings["spec"]


def whole_run(name, values=None, swap=False, inputs=None):
    run = os.path.join(scratch, name)
    rows = configuration_rows()
    if values is None:
        values = ["row,where,value,unit,netlist"]
        values += [f"{row['name']},tt,1.5,{row.get('unit', '')},schematic"
                   for row in rows if not row["figure"].startswith("model.")]
    table = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        status = "not measured" if row["figure"].startswith("model.") else "met on the schematic"
        table.append(f"| {row['about']} | | | | | | | {status} |")
    if swap:
        table[2], table[3] = table[3], table[2]
    write(f"{name}/spec/values.csv", "\n".join(values) + "\n")
    write(f"{name}/spec/table.md", "\n".join(table) + "\n")
    write(f"{name}/report.json", json.dumps({"version": "1.6c", "inputs": inputs or {}}))
    for cell in datasheet.DRAWN_CELLS:
        write(f"{name}/netlists/{cell}.spice", f"* {cell}, extracted by Magic\n")
    write(f"{name}/netlists/aruwa_bias.schematic.spice", "* aruwa_bias\n")
    return run


def table(mode, run, name, *options):
    out = os.path.join(scratch, name)
    if os.path.exists(out):
        os.remove(out)
    result = subprocess.run([sys.executable, script, mode, "--run", run, "--out", out, *options],
                            capture_output=True, text=True, timeout=60, cwd=root)
    text = ""
    if os.path.exists(out):
        with open(out) as handle:
            text = handle.read()
    return result.returncode, result.stderr, text


def figures(run):
    pending = write("pending", "aruwa:spec:iip3 no model yet\naruwa:spec:model_agreement no model yet\n")
    return table("figures", run, "figures.rst", "--pending", pending)


def table_of_a_run():
    code, errors, text = figures(whole_run("run"))
    expect(code == 0, f"exit {code}: {errors}")
    expect(text.startswith(".. generated by tools/datasheet.py"), f"first line '{text.splitlines()[0]}'")
    for row in configuration_rows():
        expect(f"* - {row['name']}\n" in text, f"row {row['name']} is missing")
    iip3 = text[text.index("* - iip3\n"):].split("   * - ")[0]
    expect("behavioural model" in iip3 and "- open" in iip3 and "not built" in iip3, f"iip3 reads {iip3}")
    s21 = text[text.index("* - s21_band\n"):].split("   * - ")[0]
    expect("extracted layout" in s21 and "- met" in s21 and "1.5 dB at tt" in s21, f"s21_band reads {s21}")


def table_of_rows_out_of_order():
    code, errors, text = figures(whole_run("swapped", swap=True))
    expect(code == 1 and "stands where" in errors, f"exit {code}: {errors}")
    expect(text == "", "a table was written")


def table_of_a_garbled_value():
    values = ["row,where,value,unit,netlist", "s21_band,tt,8.1x,dB,schematic"]
    code, errors, text = figures(whole_run("garbled", values=values))
    expect(code == 1 and "'8.1x' is not a number" in errors, f"exit {code}: {errors}")
    values = ["row,where,value,unit,netlist", "s21_band,tt,8.1,dB"]
    code, errors, text = figures(whole_run("short", values=values))
    expect(code == 1 and "wrong number of fields" in errors, f"exit {code}: {errors}")


def table_of_a_missing_run():
    code, errors, text = figures(os.path.join(scratch, "no_run"))
    expect(code == 1 and "report.json: missing" in errors, f"exit {code}: {errors}")


def table_of_changed_sources():
    code, errors, text = figures(whole_run("changed", inputs={"signoff/pending": "0" * 64}))
    expect(code == 1 and "signoff/pending has changed since the run" in errors, f"exit {code}: {errors}")


def model_run(name, drop=None, garble=None):
    run = whole_run(name)
    names = [f"param_{entry[0]}" for entry in datasheet.MODEL_PARAMETERS] + [entry[0] for entry in datasheet.MODEL_FIGURES]
    for corner in datasheet.corner_table("signoff/corners.toml"):
        lines = ["12:00:00 start"]
        lines += [f"{name} = {'1.5x' if name == garble else '4'}" for name in names if name != drop]
        write(f"{name}/spec/model/{corner}/command.log", "\n".join(lines) + "\n")
    return run


def model_table(run):
    return table("model", run, "model.rst")


def model_table_of_a_run():
    code, errors, text = model_table(model_run("model_run"))
    expect(code == 0, f"exit {code}: {errors}")
    expect(text.startswith(".. generated by tools/datasheet.py model"), f"first line '{text.splitlines()[0]}'")
    for entry in datasheet.MODEL_PARAMETERS + datasheet.MODEL_FIGURES:
        expect(f"* - ``{entry[0]}``\n" in text, f"{entry[0]} is missing")


def model_table_of_a_short_or_garbled_log():
    code, errors, text = model_table(model_run("model_short", drop="param_k3"))
    expect(code == 1 and "printed no param_k3" in errors and text == "", f"exit {code}: {errors}")
    code, errors, text = model_table(model_run("model_garbled", garble="iip3_dbm"))
    expect(code == 1 and "'1.5x' is not a number" in errors and text == "", f"exit {code}: {errors}")


check("curve file as ngspice writes it", curve_as_written)
check("curve file with a garbled number fails", curve_garbled)
check("curve file with a short row fails", curve_short_row)
check("curve file with another header fails", curve_other_header)
check("curve file missing, cut off or empty fails", curve_missing_or_cut)
check("run that printed its figures", run_with_figures)
check("run whose bench printed no figures fails", run_without_figures)
check("run made at another corner fails", run_of_another_corner)
check("figure table of a whole run keeps the model's rows as open", table_of_a_run)
check("figure table with rows out of order fails", table_of_rows_out_of_order)
check("figure table with a garbled value fails", table_of_a_garbled_value)
check("figure table of a missing run fails", table_of_a_missing_run)
check("figure table of sources changed since the run fails", table_of_changed_sources)
check("model table of a whole run", model_table_of_a_run)
check("model table of a log that lacks or garbles a figure fails", model_table_of_a_short_or_garbled_log)
shutil.rmtree(scratch, ignore_errors=True)
finish()
