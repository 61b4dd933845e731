# GDS finish for Magic output on SG13G2

import argparse
import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# list the layers that the kit's deck expects on each resistor kind and Magic leaves out
MISSING = {
    "rhigh": [NSD, EXTBLOCK],
    "rppd": [EXTBLOCK],
}


# Magic writes rhigh and rppd with the same layers, so the kind is read
# from the name of the device cell that holds the PolyRes.
def resistor_kind(name):
    kinds = [kind for kind in MISSING if kind in name.lower()]
    if len(kinds) != 1:
        raise SystemExit(
            f"finish_gds: cell {name} holds PolyRes but its name does not say "
            f"rhigh or rppd, so its missing layers are unknown")
    return kinds[0]


def finish(path):
    layout = db.Layout()
    layout.read(path)
    polyres = layout.layer(*POLYRES)
    psd = layout.layer(*PSD)
    added = 0

    # copy each resistor's pSD onto the layers that Magic did not write
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        kind = resistor_kind(cell.name)
        implant = db.Region(cell.shapes(psd)).merged().interacting(bodies)
        if implant.is_empty():
            raise SystemExit(f"finish_gds: {kind} in cell {cell.name} has no pSD to copy")
        for layer in MISSING[kind]:
            index = layout.layer(*layer)
            present = db.Region(cell.shapes(index))
            wanted = implant - present
            if wanted.is_empty():
                continue
            cell.shapes(index).insert(wanted)
            added += wanted.count()
            print(f"finish_gds: {cell.name} ({kind}): {wanted.count()} shapes on {layer[0]}/{layer[1]}")

    layout.write(path)
    print(f"finish_gds: {path}: {added} shapes added")


def main():
    parser = argparse.ArgumentParser(description="Add the layers Magic leaves out of an SG13G2 GDS.")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args()
    for path in args.gds:
        finish(path)


if __name__ == "__main__":
    sys.exit(main())
