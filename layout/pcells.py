import csv
import os
import re

import pya

# ARGUMENTS
table = globals().get("table", "layout/devices.csv")
out = globals().get("out", "build/layout/devices")
block = globals().get("block", "")

SCALE = {"u": 1.0, "n": 1e-3, "m": 1e3}
CONTACT = (6, 0)


def microns(text):
    match = re.fullmatch(r"([0-9.]+)([unm]?)", text)
    if not match:
        raise ValueError(f"cannot read the length {text!r}")
    return float(match.group(1)) * SCALE[match.group(2) or "u"]


def rows(path):
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            if not block or row["block"] == block:
                yield row


def parameters(text):
    values = {}
    for item in text.split():
        key, value = item.split("=", 1)
        values[key] = value
    return values


# KIT TRAPS
# The kit's PCells go on drawing when these are broken, and give devices without contacts or
# with overlapping bodies, so such rows are refused before they reach the PCell.
def check(name, pcell, values):
    if pcell in ("nmos", "pmos"):
        finger = microns(values["w"]) / int(values["ng"])
        if finger < 0.3 or abs(finger * 100 - round(finger * 100)) > 1e-6:
            legal = max(0.3, round(finger, 2))
            raise RuntimeError(f"{name}: a finger of {finger:.4f} um is under 0.3 um or off the 10 nm grid; "
                               f"nearest legal w = {legal * int(values['ng']):.2f}u for ng = {values['ng']}")
    if pcell in ("rppd", "rsil"):
        bends = int(values.get("b", "0"))
        if bends % 2 == 0 and bends > 0 and microns(values.get("ps", "0.18u")) >= 0.4:
            raise RuntimeError(f"{name}: an even b with ps of 0.4 um or more is drawn broken")
        if int(values.get("NumberOfSegments", "1")) != 1:
            raise RuntimeError(f"{name}: segments overlap in the PCell; draw one instance a segment")
    if pcell == "ntap1" and microns(values["w"]) < 1.0:
        raise RuntimeError(f"{name}: an ntap1 under 1 um wide breaks NBL.a")


def make(row, library):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    name = f"{row['block']}_{row['instance']}"
    values = parameters(row["parameters"])
    check(name, row["pcell"], values)

    top = layout.create_cell(name)
    pcell = layout.create_cell(row["pcell"], library.name(), values)
    if pcell is None:
        raise RuntimeError(f"{name}: no PCell {row['pcell']} in {library.name()}")
    top.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
    top.flatten(True)
    contacts = layout.find_layer(*CONTACT)
    if row["pcell"] != "cmim" and (contacts is None or top.shapes(contacts).is_empty()):
        raise RuntimeError(f"{name}: the PCell drew no contacts for {row['parameters']}")

    path = os.path.join(out, name + ".gds")
    layout.write(path)
    print(f"{path}: {row['pcell']} {row['parameters']}")


library = pya.Library.library_by_name("SG13_dev", "sg13g2") or pya.Library.library_by_name("SG13_dev")
if library is None:
    raise RuntimeError("the SG13_dev library is missing: set KLAYOUT_PATH to the kit's klayout folder")
os.makedirs(out, exist_ok=True)
for row in rows(table):
    make(row, library)
