#!/usr/bin/env python3
import os
import shutil
import subprocess
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from checks import check, expect, finish

tests = os.path.dirname(os.path.abspath(__file__))
root = os.path.dirname(tests)
script = os.path.join(root, "tools", "well_check.py")
core = os.path.join(tests, "cases", "well_core.spice")
scratch = os.path.join(root, "build", "well_tests")


def write_gds(name, layer, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    index = layout.layer(*layer)
    for x1, y1, x2, y2 in boxes:
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    path = os.path.join(scratch, f"{name}.gds")
    layout.write(path)
    return path


def run(core_path, stage, buffer):
    result = subprocess.run([sys.executable, script, core_path, stage, buffer],
                            capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


def write_core(name, text):
    path = os.path.join(scratch, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


shutil.rmtree(scratch, ignore_errors=True)
os.makedirs(scratch)
stage = write_gds("stage", (31, 0), [(0, 0, 21.22, 7.94)])
buffer = write_gds("buffer", (31, 0), [(5, 5, 15, 5.8), (5, 10.2, 15, 11), (5, 5, 5.8, 11), (14.2, 5, 15, 11)])
with open(core) as handle:
    core_text = handle.read()


def as_drawn():
    code, output = run(core, stage, buffer)
    expect(code == 0, f"exit {code}: {output}")
    expect("aruwa_well_y: 21.22 x 7.94 um, as drawn" in output, output)


def one_side_off():
    wide = write_gds("buffer_wide", (31, 0), [(5, 5, 15.05, 11)])
    code, output = run(core, stage, wide)
    expect(code == 1 and "MISS aruwa_well_rfout" in output, f"exit {code}: {output}")


def sides_swapped():
    turned = write_gds("buffer_turned", (31, 0), [(5, 5, 11, 15)])
    code, output = run(core, stage, turned)
    expect(code == 1 and "MISS aruwa_well_rfout" in output, f"exit {code}: {output}")


def two_wells():
    double = write_gds("stage_double", (31, 0), [(0, 0, 21.22, 7.94), (30, 0, 40, 5)])
    code, output = run(core, double, buffer)
    expect(code == 1 and "not one" in output, f"exit {code}: {output}")


def no_well_drawn():
    empty = write_gds("buffer_empty", (32, 0), [(0, 0, 3, 3)])
    code, output = run(core, stage, empty)
    expect(code == 1 and "well check failed" in output, f"exit {code}: {output}")


def missing_gds():
    code, output = run(core, stage, os.path.join(scratch, "absent.gds"))
    expect(code == 1 and "well check failed" in output, f"exit {code}: {output}")


def junction_missing():
    text = core_text.replace("xjunction rfout rfout vss isolbox w=10u l=6u\n", "")
    code, output = run(write_core("no_junction.spice", text), stage, buffer)
    expect(code == 1 and "aruwa_well_rfout: no isolbox instance" in output, f"exit {code}: {output}")


def junction_garbled():
    text = core_text.replace("w=10u l=6u", "w=10u")
    code, output = run(write_core("garbled.spice", text), stage, buffer)
    expect(code == 1 and "aruwa_well_rfout: no isolbox instance" in output, f"exit {code}: {output}")


def missing_core():
    code, output = run(os.path.join(scratch, "absent.spice"), stage, buffer)
    expect(code == 1 and "well check failed" in output, f"exit {code}: {output}")


for name, body in [("as drawn, the rfout well a ring", as_drawn), ("one side 50 nm off", one_side_off),
                   ("width and length swapped", sides_swapped), ("two wells on the layer", two_wells),
                   ("no well drawn", no_well_drawn), ("missing GDS", missing_gds),
                   ("junction missing", junction_missing), ("junction without l", junction_garbled),
                   ("missing core", missing_core)]:
    check(name, body)

finish()
