# Deliberate test bug: moves one supply band of one instance of an abutment row by
# 0.10 um along the ring, in the built GDS, after the geometry core has checked the cell.
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
import sfkit

SHIFT_UM = 0.10
VICTIM = 2


def metal_numbers():
    try:
        return {sfkit.layer(name)[0] for name in ("Metal2", "Metal3")}
    except sfkit.KitError as error:
        sys.exit(f"band_off_pitch: {error}")


def main(path):
    metals = metal_numbers()
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    instances = sorted(top.each_inst(), key=lambda instance: instance.bbox().left)
    victim = instances[VICTIM]
    box = victim.bbox()
    victim.flatten()

    # the VSS band of the flattened instance, on Metal2 and Metal3
    moved = 0
    band = db.Box(box.left, int(1.20 / layout.dbu), box.right, int(4.20 / layout.dbu))
    shift = db.Trans(int(round(SHIFT_UM / layout.dbu)), 0)
    for layer_index in layout.layer_indexes():
        info = layout.get_info(layer_index)
        if info.layer not in metals:
            continue
        for shape in list(top.shapes(layer_index).each()):
            if shape.is_box() and shape.box == band:
                shape.transform(shift)
                moved += 1
    if moved == 0:
        sys.exit(f"{path}: no band of instance {VICTIM} found to move")
    layout.write(path)
    print(f"moved {moved} band shapes of instance {VICTIM} by {SHIFT_UM} um")


if __name__ == "__main__":
    main(sys.argv[1])
