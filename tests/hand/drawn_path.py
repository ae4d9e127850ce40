import os
from pathlib import Path

import klayout.db as db

import hand
from hand import HandError
from sfkit import kit

GDS = Path(os.environ.get("SFCELLS_GDS", hand.ROOT / "build/gds"))

# Sign-off extracts with the plain ngspice() style. Its rc/flat.ext names that style, and a single
# Via1 cut of the Y column (49.2, 12.75 um) and a single tap contact extract as 9 and 17 ohm, the
# values that () shares with (lvs). The corner variants would give 20 and 22, or 5 and 8.
VARIANT = "()"
RULES = {  # Magic's milliohms per square or per cut
    "metal1": ("resist", "(allm1)/metal1"),
    "metal2": ("resist", "(allm2)/metal2"),
    "cont": ("contact", "alldiffcont"),
    "via1": ("contact", "via1"),
}
LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2")


# KIT EXTRACTION RULES

def extraction_rules(variant=VARIANT, path=None):
    """Sheet resistance in ohm per square and cut resistance in ohm per cut."""
    try:
        file = Path(path) if path is not None else kit.path("magic_extract")
        text = file.read_text()
    except (kit.KitError, OSError, UnicodeDecodeError) as error:
        raise HandError(f"cannot read the kit's Magic extraction rules: {error}") from error

    found = {}
    chosen = True
    for line in text.splitlines():
        words = line.split("#")[0].split()
        if words[:1] == ["end"]:
            break
        if words[:1] == ["variants"]:
            names = "".join(words[1:])
            chosen = names == "*" or variant in names.split(",")
        elif chosen and len(words) >= 3 and (words[0], words[1]) in RULES.values():
            try:
                found[(words[0], words[1])] = float(words[2]) / 1000
            except ValueError as error:
                raise HandError(f"{file}: garbled value in {line.strip()!r}") from error

    missing = [" ".join(key) for key in RULES.values() if key not in found]
    if missing:
        raise HandError(f"{file}: variant {variant} has no {', '.join(missing)}")
    return {name: found[key] for name, key in RULES.items()}


# DRAWN GEOMETRY

def gds(cell):
    return hand.built(GDS / f"{cell}.gds", "make gds")


def read_layers(path, cell):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise HandError(f"cannot read {path}: {error}") from error
    top = layout.cell(cell)
    if top is None:
        raise HandError(f"{path} has no cell {cell}")

    def shapes(name, purpose="drawing", required=True):
        try:
            index = layout.find_layer(db.LayerInfo(*kit.layer(name, purpose)))
        except kit.KitError as error:
            raise HandError(str(error)) from error
        if index is None:
            if required:
                raise HandError(f"{path}: {cell} has no {name}.{purpose}")
            return db.RecursiveShapeIterator()
        return top.begin_shapes_rec(index)

    regions = {name: db.Region(shapes(name)) for name in LAYERS}
    regions["NWell"] = db.Region(shapes("NWell", required=False))
    labels = [(item.shape().text.string, item.trans() * item.shape().text.position())
              for item in shapes("Metal2", "text").each() if item.shape().is_text()]
    return layout, regions, labels


def only(items, what, path):
    if len(items) != 1:
        raise HandError(f"{path}: expected one {what}, found {len(items)}")
    return items[0]


def boxes(region):
    return [polygon.bbox() for polygon in region.each()]


def count_inside(cuts, *areas):
    inside = cuts.merged()
    for area in areas:
        inside = inside.inside(area)
    return inside.count()


def pull_down_geometry(path, cell):
    """Cut counts and lengths in um along the Y path of the pull-down, read from the GDS."""
    # Keep the layout while its regions are in use, because they read its shapes lazily.
    layout, regions, labels = read_layers(path, cell)
    dbu = layout.dbu
    if not dbu > 0:
        raise HandError(f"{path}: database unit {dbu}")

    # pin and column
    point = only([position for text, position in labels if text == "Y"], "Y label on Metal2", path)
    pin = only([polygon.bbox() for polygon in regions["Metal2"].merged().each()
                if polygon.is_box() and polygon.bbox().contains(point)], "Metal2 pin rectangle under Y", path)
    metal1 = only([box for box in boxes(regions["Metal1"]) if (box.left, box.right) == (pin.left, pin.right)
                   and box.overlaps(pin)], "Metal1 column under the Y pin", path)
    metal2 = only([box for box in boxes(regions["Metal2"]) if (box.left, box.right) == (pin.left, pin.right)
                   and box.top < pin.bottom and box.inside(metal1)], "Metal2 column under the Y pin", path)
    pin_row = regions["Via1"].merged().inside(db.Region(pin & metal1))
    if pin_row.is_empty():
        raise HandError(f"{path}: no Via1 joins the Y column to its pin")
    pin_y = sum(cut.bbox().center().y for cut in pin_row.each()) / pin_row.count()

    # pull-down channel, the one outside the n-well
    channels = (regions["Activ"] & regions["GatPoly"]) - regions["NWell"]
    channel = only(boxes(channels.merged()), "NMOS channel", path)
    active = only([box for box in boxes(regions["Activ"].merged()) if box.overlaps(channel)], "NMOS active", path)
    strap = only([box for box in boxes(regions["Metal2"]) if box != metal2 and box.overlaps(metal2)
                  and box.bottom < channel.top and box.top > channel.bottom], "Metal2 strap over the NMOS", path)

    # The Y side is the one whose Metal1 strip carries Via1 cuts onto the strap.
    sides = []
    for side in (db.Box(active.left, active.bottom, channel.left, active.top),
                 db.Box(channel.right, active.bottom, active.right, active.top)):
        contacts = regions["Cont"].merged().inside(db.Region(side))
        strip = regions["Metal1"].merged().interacting(contacts)
        cuts = count_inside(regions["Via1"], strip, db.Region(strap))
        if cuts:
            sides.append((contacts.count(), strip.bbox(), cuts))
    contacts, strip, strip_cuts = only(sides, "NMOS side with Via1 cuts onto the strap", path)

    strap_middle = strap.center().y
    geometry = {
        "contacts": contacts,
        "strip_cuts": strip_cuts,
        "column_cuts": count_inside(regions["Via1"], db.Region(metal2)),
        "pin_cuts": pin_row.count(),
        "strap_length": (metal1.left - strip.center().x) * dbu,
        "strap_height": strap.height() * dbu,
        "both_length": (metal2.top - strap_middle) * dbu,
        "metal1_length": (pin_y - metal2.top) * dbu,
        "metal1_width": metal1.width() * dbu,
        "metal2_width": metal2.width() * dbu,
    }
    bad = [name for name, number in geometry.items() if not number > 0]
    if bad:
        raise HandError(f"{path}: the Y path of the pull-down has no {', '.join(bad)}")
    return geometry


# HAND MODEL

def parallel(first, second):
    return first * second / (first + second)


def pull_down_y_path(geometry, rules):
    """Series parts of the Y path of the pull-down, in ohm.

    R = R_contacts + R_strip_cuts + R_strap + R_column + R_column_cuts + R_pin_cuts. The strap runs
    from the strip's centre to the column's edge. The column runs from the strap's middle to the pin
    row, Metal1 and Metal2 in parallel up to the Metal2 top and Metal1 alone above. All of the current
    enters the column on Metal2 and leaves it on Metal1, so the column's Via1 array is in series.
    """
    both = geometry["both_length"]
    return {
        "contacts": rules["cont"] / geometry["contacts"],
        "strip_cuts": rules["via1"] / geometry["strip_cuts"],
        "strap": rules["metal2"] * geometry["strap_length"] / geometry["strap_height"],
        "column": (parallel(rules["metal1"] * both / geometry["metal1_width"],
                            rules["metal2"] * both / geometry["metal2_width"])
                   + rules["metal1"] * geometry["metal1_length"] / geometry["metal1_width"]),
        "column_cuts": rules["via1"] / geometry["column_cuts"],
        "pin_cuts": rules["via1"] / geometry["pin_cuts"],
    }
