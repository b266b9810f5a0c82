#!/usr/bin/env python3
import os
import re
import shutil
import struct
import subprocess
import sys

import klayout.db as db

tests = os.path.dirname(os.path.abspath(__file__))
root = os.path.dirname(tests)
sys.path.insert(0, os.path.join(root, "tools"))
import rule_check
from checks import check, expect, finish

script = os.path.join(root, "tools", "rule_check.py")
cases_file = os.path.join(tests, "cases", "rule_cases.txt")
scratch = os.path.join(root, "build", "rule_tests")
rules = ["LU.b"] + [rule[0] for rule in rule_check.SPACING_RULES]


def run(*paths, environment=None):
    result = subprocess.run([sys.executable, script, *paths], capture_output=True, text=True,
                            env=environment or os.environ, timeout=120)
    return result.returncode, result.stdout, result.stderr


def readings(stdout):
    found = {}
    for line in stdout.splitlines():
        match = re.match(r"^(\S+)\s+(\S+)\s+(\d+)\s*(.*)$", line)
        if match and match[2] in rules:
            found[(match[1], match[2])] = (int(match[3]), match[4])
    return found


def write_layout(path, cells):
    layout = db.Layout()
    layout.dbu = 0.001
    for name, boxes in cells.items():
        cell = layout.create_cell(name)
        for layer, box in boxes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(path)


# cases
def read_cases():
    cases = {}
    for line in open(cases_file):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if fields[0] == "case":
            name = fields[1]
            cases[name] = {"boxes": [], "expect": {}}
        elif fields[0] == "box":
            cases[name]["boxes"].append((fields[1], [float(value) for value in fields[2:6]]))
        elif fields[0] == "expect":
            cases[name]["expect"][fields[1]] = (int(fields[2]), fields[3])
        else:
            raise ValueError(f"unparsed line in {cases_file}: {line.strip()}")
    return cases


def layer_of(name):
    return layers[rule_check.drawing(name)]


def case_check(name, case):
    path = os.path.join(scratch, name + ".gds")
    write_layout(path, {name: [(layer_of(layer), box) for layer, box in case["boxes"]]})
    status, stdout, stderr = run(path)
    found = readings(stdout)
    expect(len(found) == len(rules), f"{len(found)} of {len(rules)} rules printed: {stdout}{stderr}")

    violations = 0
    for rule in rules:
        count, worst = case["expect"].get(rule, (0, None))
        reading, detail = found[(name, rule)]
        expect(reading == count, f"{rule} reads {reading}, expected {count} ({detail})")
        violations += reading
        if worst == "notie":
            expect("no substrate tie" in detail, f"{rule} detail '{detail}' does not name a missing tie")
        elif worst is not None:
            figure = re.search(r"worst (\S+) um", detail)
            expect(figure is not None, f"{rule} detail '{detail}' has no worst figure")
            expect(abs(float(figure[1]) - float(worst)) <= 0.002,
                   f"{rule} worst {figure[1]} um, expected {worst} um")
    expect(status == (1 if violations else 0), f"exit status {status} with {violations} violations")


# inputs that can't be judged
def unjudged(path, reason, environment=None):
    status, stdout, stderr = run(path, environment=environment)
    expect(status != 0, f"exit status 0 on {path}")
    expect(reason in stderr, f"stderr '{stderr.strip()}' does not say '{reason}'")


def garbled_gds():
    path = os.path.join(scratch, "garbled.gds")
    with open(path, "w") as stream:
        stream.write("this is no layout\n")
    unjudged(path, "not a GDS file")


def truncated_gds():
    whole = os.path.join(scratch, "whole.gds")
    write_layout(whole, {"whole": [(layer_of("Metal1"), (0, 0, 5, 0.31))] * 50})
    with open(whole, "rb") as stream:
        data = stream.read()
    path = os.path.join(scratch, "truncated.gds")
    with open(path, "wb") as stream:
        stream.write(data[:len(data) // 2])
    unjudged(path, "unreadable GDS")


def empty_file():
    path = os.path.join(scratch, "empty.gds")
    open(path, "w").close()
    unjudged(path, "empty file")


def no_top_cell():
    path = os.path.join(scratch, "no_top.gds")
    db.Layout().write(path)
    unjudged(path, "0 top cells")


def empty_top_cell():
    path = os.path.join(scratch, "empty_top.gds")
    write_layout(path, {"empty_top": []})
    unjudged(path, "holds no shapes")


def labels_only():
    path = os.path.join(scratch, "labels_only.gds")
    layout = db.Layout()
    cell = layout.create_cell("labels_only")
    cell.shapes(layout.layer(*layers["Metal1.text"])).insert(db.DText("vdd", db.DTrans(db.DVector(1.0, 1.0))))
    layout.write(path)
    unjudged(path, "holds no shapes")


def two_top_cells():
    path = os.path.join(scratch, "two_tops.gds")
    write_layout(path, {"first": [(layer_of("Metal1"), (0, 0, 1, 1))],
                        "second": [(layer_of("Metal1"), (0, 0, 1, 1))]})
    unjudged(path, "2 top cells")


def unnamed_layer():
    number = next(number for number in range(255, 0, -1) if (number, 0) not in layers.values())
    path = os.path.join(scratch, "unnamed_layer.gds")
    write_layout(path, {"unnamed_layer": [((number, 0), (0, 0, 5, 0.31)),
                                          (layer_of("Metal1"), (0, 0, 5, 0.31))]})
    unjudged(path, "a layer the kit does not name")


def wrong_kit():
    path = os.path.join(scratch, "m1_gap_0p23.gds")
    environment = dict(os.environ, PDK_ROOT=os.path.join(scratch, "nokit"))
    unjudged(path, "unreadable", environment)


def one_file_of_two_missing():
    good = os.path.join(scratch, "m1_gap_0p23.gds")
    status, stdout, stderr = run(good, os.path.join(scratch, "absent.gds"))
    expect(status == 2, f"exit status {status}, expected 2")
    expect(("m1_gap_0p23", "M1.e") in readings(stdout), "the readable file was not reported")


def violation_in_second_file():
    status, stdout, stderr = run(os.path.join(scratch, "m1_gap_0p23.gds"),
                                 os.path.join(scratch, "m1_gap_0p21.gds"))
    found = readings(stdout)
    expect(status == 1, f"exit status {status}, expected 1")
    expect(found[("m1_gap_0p23", "M1.e")][0] == 0 and found[("m1_gap_0p21", "M1.e")][0] == 1,
           "the two cells' counts are mixed up")


# layout picture
def layout_picture():
    png = os.path.join(scratch, "lu_worst_upper.png")
    result = subprocess.run([sys.executable, os.path.join(root, "tools", "layout_png.py"),
                             os.path.join(scratch, "lu_worst_upper.gds"), png], capture_output=True, text=True, timeout=120)
    expect(result.returncode == 0, f"exit status {result.returncode}: {result.stderr.strip()}")
    with open(png, "rb") as stream:
        data = stream.read()
    expect(data[:8] == b"\x89PNG\r\n\x1a\n", "no PNG signature")
    width, height = struct.unpack(">II", data[16:24])
    expect(max(width, height) == 800, f"picture is {width} x {height} px")
    expect(len(data) < 100000, f"picture is {len(data)} bytes")


def layout_picture_of_missing_gds():
    result = subprocess.run([sys.executable, os.path.join(root, "tools", "layout_png.py"),
                             os.path.join(scratch, "absent.gds"), os.path.join(scratch, "absent.png")],
                            capture_output=True, text=True, timeout=120)
    expect(result.returncode != 0, "exit status 0")
    expect(not os.path.exists(os.path.join(scratch, "absent.png")), "a picture was written")


def kit_layer_map():
    layers.update(rule_check.kit_layers())


shutil.rmtree(scratch, ignore_errors=True)
os.makedirs(scratch)
layers = {}
check("kit layer map", kit_layer_map)

for name, case in read_cases().items():
    check(name, lambda: case_check(name, case))

check("missing GDS", lambda: unjudged(os.path.join(scratch, "absent.gds"), "no such file"))
check("garbled GDS", garbled_gds)
check("truncated GDS", truncated_gds)
check("empty file", empty_file)
check("GDS without a top cell", no_top_cell)
check("top cell without shapes", empty_top_cell)
check("top cell with labels only", labels_only)
check("two top cells", two_top_cells)
check("shapes on a layer the kit does not name", unnamed_layer)
check("kit layer map missing", wrong_kit)
check("one file of two missing", one_file_of_two_missing)
check("violation in the second file", violation_in_second_file)
check("layout picture", layout_picture)
check("layout picture of a missing GDS", layout_picture_of_missing_gds)

finish()
