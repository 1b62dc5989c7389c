"""Estimates the macro's periphery area from its netlists, for the datasheet."""

import argparse
import re
import sys
from pathlib import Path

from model.netlist import NetlistError, logical_lines

KIT_LEF = Path("/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef")
KIT_PREFIX = "sky130_fd_sc_hd__"

# Hand-drawn devices are taken at the drawn bit cell's density, 55.2 um2 for 14 devices, and every block's
# placement and wiring at the share a placed row of kit cells usually needs.
DEVICE_UM2 = 55.2 / 14
WIRING_FACTOR = 1.5


def kit_areas(lef_text):
    """Area in um2 of every kit cell, from the SIZE of its MACRO."""
    areas = {}
    for name, width, height in re.findall(r"^MACRO (\S+)\n(?:.*\n)*?\s*SIZE ([\d.]+) BY ([\d.]+) ;", lef_text,
                                          re.MULTILINE):
        areas[name] = float(width) * float(height)
    if not areas:
        raise NetlistError("no MACRO with a SIZE in the kit's LEF")
    return areas


def subcircuits(text):
    """{name: [instance lines]} of every subcircuit in the text."""
    blocks, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            current = blocks.setdefault(words[1], [])
        elif words[0].lower().startswith(".ends"):
            current = None
        elif current is not None and words[0][0] in "xX":
            current.append(words)
    return blocks


def count(blocks, top, kit, tally=None, copies=1):
    """Kit cells and hand-drawn devices below top, as {"kit cell name" or "device": number}."""
    tally = {} if tally is None else tally
    if top not in blocks:
        raise NetlistError(f"no subcircuit {top}")
    for words in blocks[top]:
        reference = next((word for word in reversed(words) if "=" not in word), None)
        if reference in blocks:
            count(blocks, reference, kit, tally, copies)
        elif reference.startswith(KIT_PREFIX):
            if reference not in kit:
                raise NetlistError(f"{reference} is not in the kit's LEF")
            tally[reference] = tally.get(reference, 0) + copies
        elif reference.startswith("sky130_fd_pr__"):
            tally["device"] = tally.get("device", 0) + copies
        else:
            raise NetlistError(f"{top}: {words[0]} instantiates {reference}, which no netlist defines")
    return tally


def estimate(tally, kit):
    cells = sum(kit[name] * number for name, number in tally.items() if name != "device")
    devices = DEVICE_UM2 * tally.get("device", 0)
    return cells, devices, WIRING_FACTOR * (cells + devices)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("top", help="the periphery's subcircuit")
    parser.add_argument("netlists", nargs="+")
    args = parser.parse_args(argv)
    try:
        blocks = {}
        for path in args.netlists:
            blocks.update(subcircuits(Path(path).read_text()))
        kit = kit_areas(KIT_LEF.read_text())
        tally = count(blocks, args.top, kit)
    except (OSError, NetlistError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    cells, devices, total = estimate(tally, kit)
    print(f"kit_cells = {sum(n for name, n in tally.items() if name != 'device')}")
    print(f"kit_cell_um2 = {cells:.1f}")
    print(f"devices = {tally.get('device', 0)}")
    print(f"device_um2 = {devices:.1f}")
    print(f"periphery_um2 = {total:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
