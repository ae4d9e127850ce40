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
    regions["Metal3"] = db.Region(shapes("Metal3", required=False))
    labels = {name: [(item.shape().text.string, item.trans() * item.shape().text.position())
                     for item in shapes(name, "text", required=name == "Metal2").each() if item.shape().is_text()]
              for name in ("Metal2", "Metal3")}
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


def y_column(regions, labels, path):
    """The Y pin, its Metal1 and Metal2 column and the row of Via1 cuts under the pin."""
    point = only([position for text, position in labels["Metal2"] if text == "Y"], "Y label on Metal2", path)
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
    return {"pin": pin, "metal1": metal1, "metal2": metal2, "pin_cuts": pin_row.count(), "pin_y": pin_y}


def vss_band(regions, labels, path):
    point = only([position for text, position in labels["Metal3"] if text == "VSS"], "VSS label on Metal3", path)
    return only([polygon.bbox() for polygon in regions["Metal3"].merged().each() if polygon.bbox().contains(point)],
                "Metal3 band under VSS", path)


# OUTPUT NMOS

def nmos_devices(regions):
    """Every NMOS active with its channels from left to right, one channel a finger."""
    channels = boxes(((regions["Activ"] & regions["GatPoly"]) - regions["NWell"]).merged())
    found = []
    for active in boxes(regions["Activ"].merged()):
        inside = sorted((channel for channel in channels if channel.inside(active)), key=lambda box: box.left)
        if inside:
            found.append((active, inside))
    return found


def diffusions(active, channels):
    """The source and drain areas of an active, left to right, between its channels."""
    edges = [active.left] + [edge for channel in channels for edge in (channel.left, channel.right)] + [active.right]
    return [db.Box(edges[index], active.bottom, edges[index + 1], active.top) for index in range(0, len(edges), 2)]


def diffusion_sides(regions, active, channels, strap, band):
    """Contacts and Metal1 of each source and drain area, named y (cuts onto the strap), vss or inner."""
    sides = []
    for area in diffusions(active, channels):
        contacts = regions["Cont"].merged().inside(db.Region(area))
        metal1 = regions["Metal1"].merged().interacting(contacts)
        cuts = count_inside(regions["Via1"], metal1, db.Region(strap)) if strap is not None else 0
        if cuts:
            kind = "y"
        elif band is not None and metal1.overlapping(db.Region(band)).count():
            kind = "vss"
        else:
            kind = "inner"
        sides.append({"kind": kind, "contacts": contacts, "metal1": metal1, "cuts": cuts})
    return sides


def strap_of(regions, column, active, path):
    """The Metal2 strap from the Y column over the active, or None for an active that it does not reach."""
    straps = [box for box in boxes(regions["Metal2"]) if box != column["metal2"] and box.overlaps(column["metal2"])
              and box.bottom < active.top and box.top > active.bottom
              and box.left < active.right and box.right > active.left]
    if len(straps) > 1:
        raise HandError(f"{path}: {len(straps)} Metal2 straps of the Y column reach over the active at {active}")
    return straps[0] if straps else None


def pull_down(regions, labels, column, path):
    """Active, channels, strap and sides of the NMOS between the Y strap and VSS, in any number of fingers.

    XMPU, the other NMOS on the strap, is told apart by its drain rising to the VDD band, so the
    VSS band is read only where both are drawn.
    """
    found = []
    for active, channels in nmos_devices(regions):
        strap = strap_of(regions, column, active, path)
        if strap is None:
            continue
        if any(side["kind"] == "y" for side in diffusion_sides(regions, active, channels, strap, None)):
            found.append((active, channels, strap))
    if not found:
        raise HandError(f"{path}: no NMOS has Via1 cuts onto a Metal2 strap of the Y column")

    band = vss_band(regions, labels, path) if len(found) > 1 else None
    devices = []
    for active, channels, strap in found:
        sides = diffusion_sides(regions, active, channels, strap, band)
        if band is None or any(side["kind"] == "vss" for side in sides):
            devices.append({"active": active, "channels": channels, "strap": strap, "sides": sides})
    return only(devices, "NMOS pull-down between the Y strap and VSS", path)


def database_unit(layout, path):
    if not layout.dbu > 0:
        raise HandError(f"{path}: database unit {layout.dbu}")
    return layout.dbu


def no_zeros(geometry, what, path):
    numbers = {name: number for name, number in geometry.items() if not isinstance(number, list)}
    for name in ("strips", "rails", "others"):
        for index, item in enumerate(geometry.get(name, [])):
            numbers.update({f"{name}[{index}].{key}": number for key, number in item.items()})
    bad = [name for name, number in numbers.items() if not number > 0]
    if bad:
        raise HandError(f"{path}: the {what} of the pull-down has no {', '.join(bad)}")


def pull_down_geometry(path, cell):
    """Cut counts and lengths in um along the Y path of the pull-down, read from the GDS."""
    # Keep the layout while its regions are in use, because they read its shapes lazily.
    layout, regions, labels = read_layers(path, cell)
    dbu = database_unit(layout, path)
    column = y_column(regions, labels, path)
    device = pull_down(regions, labels, column, path)
    metal1, metal2, strap = column["metal1"], column["metal2"], device["strap"]

    # Y strips, farthest from the column first
    strips = []
    for side in device["sides"]:
        if side["kind"] == "y":
            centre = side["metal1"].bbox().center().x
            strips.append({"contacts": side["contacts"].count(), "cuts": side["cuts"],
                           "strap_length": max(metal1.left - centre, centre - metal1.right) * dbu})
    strips.sort(key=lambda strip: -strip["strap_length"])

    geometry = {
        "channels": len(device["channels"]),
        "strips": strips,
        "column_cuts": count_inside(regions["Via1"], db.Region(metal2)),
        "pin_cuts": column["pin_cuts"],
        "strap_height": strap.height() * dbu,
        "both_length": (metal2.top - strap.center().y) * dbu,
        "metal1_length": (column["pin_y"] - metal2.top) * dbu,
        "metal1_width": metal1.width() * dbu,
        "metal2_width": metal2.width() * dbu,
    }
    if len(strips) == 1:
        geometry.update(contacts=strips[0]["contacts"], strip_cuts=strips[0]["cuts"],
                        strap_length=strips[0]["strap_length"])
    no_zeros(geometry, "Y path", path)
    return geometry


def pull_down_supply_geometry(path, cell):
    """Contact and cut counts and lengths in um along the VSS path of the pull-down, read from the GDS."""
    layout, regions, labels = read_layers(path, cell)
    dbu = database_unit(layout, path)
    column = y_column(regions, labels, path)
    device = pull_down(regions, labels, column, path)
    band = db.Region(vss_band(regions, labels, path))
    sides = diffusion_sides(regions, device["active"], device["channels"], device["strap"], band.bbox())
    rails = [side for side in sides if side["kind"] == "vss"]
    if not rails:
        raise HandError(f"{path}: no source of the pull-down reaches the VSS band on Metal1")

    # Metal1 over the tap strip under the rails
    metal1 = regions["Metal1"].merged()
    pieces = (metal1 & band).merged()
    own = pieces.interacting(rails[0]["metal1"])
    if own.count() != 1 or any(not pieces.interacting(rail["metal1"]).interacting(own).count() for rail in rails):
        raise HandError(f"{path}: the sources of the pull-down do not meet on one Metal1 piece over the VSS band")
    contacts = regions["Cont"].merged()
    tap = only([box for box in boxes(regions["Activ"].merged() & band) if own.interacting(
        contacts.inside(db.Region(box))).count()], "tap strip under the pull-down's Metal1", path)

    # rail strips, as wide as their Metal1 beside the contacts
    strips = []
    for rail in rails:
        cuts = rail["contacts"].bbox()
        slab = db.Box(device["active"].left, cuts.bottom, device["active"].right, cuts.top)
        strips.append((rail, (rail["metal1"] & db.Region(slab)).interacting(rail["contacts"]).bbox()))

    # the piece's own top, with the rails' x-spans taken out of it
    stubs = db.Region()
    for _, strip in strips:
        stubs.insert(db.Box(strip.left, own.bbox().bottom, strip.right, own.bbox().top))
    body = own - stubs
    if body.is_empty():
        raise HandError(f"{path}: the Metal1 over the VSS band is no wider than the pull-down's rails")
    top = body.bbox().top

    geometry = {"rails": [], "tap_contacts": count_inside(contacts, own, db.Region(tap)),
                "tap_cuts": count_inside(regions["Via1"], own), "others": []}
    for rail, strip in strips:
        middle = rail["contacts"].bbox().center().y
        geometry["rails"].append({"contacts": rail["contacts"].count(), "length": (middle - top) * dbu,
                                  "width": strip.width() * dbu})
    for piece in pieces.each():
        piece = db.Region(piece)
        if piece.interacting(own).count():
            continue
        joined = count_inside(contacts, piece, db.Region(tap))
        cuts = count_inside(regions["Via1"], piece)
        if joined and cuts:
            geometry["others"].append({"contacts": joined, "cuts": cuts})
    if not geometry["others"]:
        raise HandError(f"{path}: no other Metal1 piece joins the tap strip to the band")
    no_zeros(geometry, "VSS path", path)
    return geometry


# HAND MODEL

def parallel(first, second):
    return first * second / (first + second)


def strip_ladder(strips, rules, height):
    """Y strips on the strap, farthest first, each its contacts and Via1 cuts, joined along the strap."""
    total, reached = None, None
    for strip in strips:
        own = rules["cont"] / strip["contacts"] + rules["via1"] / strip["cuts"]
        if total is None:
            total = own
        else:
            total = parallel(total + rules["metal2"] * (reached - strip["strap_length"]) / height, own)
        reached = strip["strap_length"]
    return total + rules["metal2"] * reached / height


def pull_down_y_path(geometry, rules):
    """Series parts of the Y path of the pull-down, in ohm.

    R = R_contacts + R_strip_cuts + R_strap + R_column + R_column_cuts + R_pin_cuts. The strap runs
    from the strip's centre to the column's edge. The column runs from the strap's middle to the pin
    row, Metal1 and Metal2 in parallel up to the Metal2 top and Metal1 alone above. All of the current
    enters the column on Metal2 and leaves it on Metal1, so the column's Via1 array is in series.
    Several Y strips (fingers) make one ladder part, "strips", in place of the first three.
    """
    both = geometry["both_length"]
    if len(geometry.get("strips", [])) > 1:
        strips = {"strips": strip_ladder(geometry["strips"], rules, geometry["strap_height"])}
    else:
        strips = {
            "contacts": rules["cont"] / geometry["contacts"],
            "strip_cuts": rules["via1"] / geometry["strip_cuts"],
            "strap": rules["metal2"] * geometry["strap_length"] / geometry["strap_height"],
        }
    return {
        **strips,
        "column": (parallel(rules["metal1"] * both / geometry["metal1_width"],
                            rules["metal2"] * both / geometry["metal2_width"])
                   + rules["metal1"] * geometry["metal1_length"] / geometry["metal1_width"]),
        "column_cuts": rules["via1"] / geometry["column_cuts"],
        "pin_cuts": rules["via1"] / geometry["pin_cuts"],
    }


def pull_down_supply_path(geometry, rules):
    """Series parts of the VSS path of the pull-down, in ohm.

    Each rail runs on Metal1 from the middle of its contact column down to the Metal1 piece over the
    tap strip, and rails of several fingers are in parallel. The kit's Magic rules give the tap
    diffusion no sheet resistance, so the current leaves the piece through its own Via1 cuts and,
    in parallel, through its contacts, the tap strip and the contacts and Via1 cuts of every other
    piece on the band. The Metal2 and Metal3 bands, joined by Via2 along the whole row, count as
    one node. A stack's inner node is one shared diffusion, which adds nothing for the same reason.
    """
    rails = [(rules["cont"] / rail["contacts"], rules["metal1"] * rail["length"] / rail["width"])
             for rail in geometry["rails"]]
    if len(rails) == 1:
        parts = {"contacts": rails[0][0], "rail": rails[0][1]}
    else:
        parts = {"rails": 1 / sum(1 / (contacts + strip) for contacts, strip in rails)}
    others = 1 / sum(1 / (rules["cont"] / other["contacts"] + rules["via1"] / other["cuts"])
                     for other in geometry["others"])
    parts["tap"] = parallel(rules["via1"] / geometry["tap_cuts"], rules["cont"] / geometry["tap_contacts"] + others)
    return parts
