#!/usr/bin/env python3
"""Metal current density of the drawn cells"""

import sys

import klayout.db as db

from rules import CheckError, load, read_layer_map as read_kit_layers

# Kit limits, SG13G2 process specification, section 2.15 "Maximum Current Densities" (11 years at 105 C).
# Metal: least width (um), top of the narrow range (um), current in the narrow range (mA), density above it (mA/um)
METAL_LIMITS = {
    "Metal1": (0.16, 0.36, 0.36, 1.0),
    "Metal2": (0.2, 0.3, 0.6, 2.0),
    "Metal3": (0.2, 0.3, 0.6, 2.0),
    "Metal4": (0.2, 0.3, 0.6, 2.0),
    "Metal5": (0.2, 0.3, 0.6, 2.0),
    "TopMetal1": (0.0, 0.0, 0.0, 15.0),
    "TopMetal2": (0.0, 0.0, 0.0, 16.0),
}
# Cuts: mA each
CUT_LIMITS = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "TopVia2": 10.0}

# Core current I1 at fast, the largest of the four corners (signoff sim signoff/mulra.toml ac --corner fast
# --samples 0, i1_ma)
CORE_MA = 5.2931
# Replica at the search's largest trial at fast, code 16: both sides and the side on sp, which conducts more
# (signoff sim signoff/mulra.toml replica --corner fast --samples 0, tail_ma_search_max and side_ma_search_max)
TAIL_MA = 3.2363
SIDE_MA = 2.2015

# Fingers on each net as the schematic has them
M1_FINGERS = 64
M2_FINGERS = 128
SIDE_FINGERS = 16

# Widest finger taken for M_HOLD rather than M1 or M2 (um)
HOLD_MAX_UM = 1.5

# Reach from a strip's Metal1 to the gates beside it (um)
GATE_REACH = 0.15

LAYERS = ["Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4",
          "Metal5"]


def metal_limit(layer, width):
    least, narrow_top, narrow_ma, density = METAL_LIMITS[layer]
    if width < least:
        return 0.0
    if width <= narrow_top:
        return narrow_ma
    return density * width


def cut_limit(layer, count):
    return CUT_LIMITS[layer] * count


class Cell:
    def __init__(self, layout, layers):
        self.layout = layout
        self.dbu = layout.dbu
        self.top = layout.top_cells()[0]
        self.regions = {name: self.region(layers, f"{name}.drawing") for name in LAYERS}
        self.pins = {}
        self.labels = {}
        for name in ["Metal2", "Metal3", "Metal4", "Metal5"]:
            self.pins[name] = self.region(layers, f"{name}.pin")
            for purpose in ["pin", "text"]:
                self.read_labels(layers, f"{name}.{purpose}", name)

    def region(self, layers, name):
        if name not in layers:
            raise CheckError(f"layer {name} is not in the layer map")
        index = self.layout.find_layer(*layers[name])
        merged = db.Region()
        if index is not None:
            merged = db.Region(self.top.begin_shapes_rec(index))
        merged.merge()
        return merged

    def read_labels(self, layers, name, metal):
        index = self.layout.find_layer(*layers[name])
        if index is None:
            return
        shapes = self.top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                point = shapes.trans() * shape.text.trans * db.Point(0, 0)
                self.labels[shape.text.string] = (metal, point)
            shapes.next()

    def port(self, name):
        """Metal polygon and pin box of a labelled port."""
        if name not in self.labels:
            raise CheckError(f"no port {name} in {self.top.name}")
        metal, point = self.labels[name]
        probe = db.Region(db.Box(point, point).enlarged(1, 1))
        polygon = self.regions[metal].interacting(probe)
        pin = self.pins[metal].interacting(probe)
        if polygon.is_empty():
            raise CheckError(f"port {name} of {self.top.name} labels no {metal}")
        return polygon, (pin.bbox() if not pin.is_empty() else polygon.bbox())

    def um(self, value):
        return value * self.dbu


# Element of a path: its worst instance decides
class Element:
    def __init__(self, path, what, layer):
        self.path = path
        self.what = what
        self.layer = layer
        self.worst = None

    def add(self, size, current):
        if self.layer in CUT_LIMITS:
            limit = cut_limit(self.layer, size)
        else:
            limit = metal_limit(self.layer, size)
        margin = (limit - current) / limit if limit > 0 else -1.0
        if self.worst is None or margin < self.worst[3]:
            self.worst = (size, current, limit, margin)


class Report:
    def __init__(self, cell_name):
        self.cell_name = cell_name
        self.elements = []

    def element(self, path, what, layer):
        for element in self.elements:
            if (element.path, element.what, element.layer) == (path, what, layer):
                return element
        element = Element(path, what, layer)
        self.elements.append(element)
        return element

    def add(self, path, what, layer, size, current):
        self.element(path, what, layer).add(size, current)


def narrow_side(region):
    box = region.bbox()
    return min(box.width(), box.height())


def cross_section(region, low, high):
    """Shortest vertical cut through region between x = low and x = high (dbu), for current along x."""
    stops = {low, high}
    for polygon in region.each():
        for point in polygon.each_point_hull():
            if low < point.x < high:
                stops.add(point.x)
    stops = sorted(stops)
    box = region.bbox()
    least = None
    for left, right in zip(stops, stops[1:]):
        middle = (left + right) // 2
        cut = db.Region(db.Box(middle, box.bottom - 1, middle + 1, box.top + 1))
        length = (region & cut).area()
        if least is None or length < least:
            least = length
    if least is None:
        raise CheckError("empty range for a cross-section")
    return least


def strip_stack(cell, strip):
    """Cut counts and widths from a Metal2 strip down to the diffusion."""
    regions = cell.regions
    via1 = regions["Via1"].inside(strip)
    metal1 = regions["Metal1"].interacting(via1)
    contacts = regions["Cont"].inside(metal1).inside(regions["Activ"]).not_interacting(regions["GatPoly"])
    return via1.count(), metal1, contacts.count()


def gates(cell):
    return (cell.regions["GatPoly"] & cell.regions["Activ"])


def strap_layout(cell, strap, per_finger, fingers):
    """Strips and taps of one horizontal Metal3 strap, with the current of each strip."""
    regions = cell.regions
    via2 = regions["Via2"].inside(strap)
    strips = []
    for strip in regions["Metal2"].interacting(via2).each():
        strip = db.Region(strip)
        via1_count, metal1, contact_count = strip_stack(cell, strip)
        beside = fingers.interacting(metal1.sized(round(GATE_REACH / cell.dbu)))
        strips.append({
            "x": strip.bbox().center().x,
            "via2": via2.interacting(strip).count(),
            "metal2": narrow_side(strip),
            "via1": via1_count,
            "metal1": min((narrow_side(db.Region(polygon)) for polygon in metal1.each()), default=0),
            "contacts": contact_count,
            "fingers": {(polygon.bbox().left, polygon.bbox().bottom) for polygon in beside.each()},
            "current": beside.count() * per_finger,
        })
    taps = []
    for piece in (regions["Metal4"] & strap).each():
        piece = db.Region(piece)
        cuts = regions["Via3"].inside(strap).interacting(piece).count()
        if cuts:
            box = piece.bbox()
            taps.append({"x1": box.left, "x2": box.right, "via3": cuts, "piece": piece})
    taps.sort(key=lambda tap: tap["x1"])
    return strips, taps


def catchments(strips, taps, total):
    """Segment currents along a strap and the current of each tap, bounded by the net's total.

    A strap segment between two taps is taken to carry every strip current that enters it, and a tap to
    collect its own strips and both segments beside it, which bounds the real division from above.
    """
    if not taps:
        raise CheckError("a strap with strips has no via to a trunk")
    segments = [0.0] * (len(taps) + 1)
    direct = [0.0] * len(taps)
    for strip in strips:
        for index, tap in enumerate(taps):
            if tap["x1"] <= strip["x"] <= tap["x2"]:
                direct[index] += strip["current"]
                break
        else:
            gap = sum(1 for tap in taps if tap["x2"] < strip["x"])
            segments[gap] += strip["current"]
    tap_currents = [min(total, direct[index] + segments[index] + segments[index + 1]) for index in range(len(taps))]
    return [min(total, segment) for segment in segments], tap_currents


def check_strips(report, path, strips):
    for strip in strips:
        current = strip["current"]
        report.add(path, "contacts of a strip", "Cont", strip["contacts"], current)
        report.add(path, "strip", "Metal1", strip["metal1"] * 1e-3, current)
        report.add(path, "Via1 of a strip", "Via1", strip["via1"], current)
        report.add(path, "strip", "Metal2", strip["metal2"] * 1e-3, current)
        report.add(path, "Via2 onto the strap", "Via2", strip["via2"], current)


def check_strap(cell, report, path, strap, per_finger, total, fingers):
    """Strips, strap and taps of one strap; returns the taps with their currents and the fingers served."""
    strips, taps = strap_layout(cell, strap, per_finger, fingers)
    strips = [strip for strip in strips if strip["fingers"]]
    if not strips:
        raise CheckError(f"{path}: a strap without strips")
    check_strips(report, path, strips)
    segments, tap_currents = catchments(strips, taps, total)
    low = min([strip["x"] for strip in strips] + [tap["x1"] for tap in taps])
    high = max([strip["x"] for strip in strips] + [tap["x2"] for tap in taps])
    # A strip under a tap still crosses the strap to reach the tap's vias
    current = max(segments + [strip["current"] for strip in strips])
    report.add(path, "strap", "Metal3", cell.um(cross_section(strap, low, high)), min(total, current))
    for tap, current in zip(taps, tap_currents):
        tap["current"] = current
        report.add(path, "Via3 onto Metal4", "Via3", tap["via3"], current)
    served = set()
    for strip in strips:
        served |= strip["fingers"]
    return taps, served


def straps_on(cell, trunks):
    via3 = cell.regions["Via3"].interacting(trunks)
    return [db.Region(polygon) for polygon in cell.regions["Metal3"].interacting(via3).each()]


def expect_fingers(name, served, expected):
    if len(served) != expected:
        raise CheckError(f"{name}: {len(served)} fingers found, {expected} expected")


def trunk_currents(trunks, taps):
    """Sum of the tap currents on each trunk piece."""
    sums = []
    for trunk in trunks.each():
        trunk = db.Region(trunk)
        sums.append((trunk, sum(tap["current"] for tap in taps if not tap["piece"].interacting(trunk).is_empty())))
    return sums


def trunk_and_straps(metal, pin, taps, total):
    """Split a port's Metal4 into the trunk under its pin and the straps that join it from the side.

    Each strap is taken to carry every tap current that enters it, bounded by the net's total, and is
    measured by its narrowest cut between its first tap and the trunk.
    """
    box = metal.bbox()
    trunk = metal & db.Region(db.Box(pin.left, box.bottom, pin.right, box.top))
    straps = []
    for strap in (metal - trunk).each():
        strap = db.Region(strap)
        collected = [tap for tap in taps if not tap["piece"].interacting(strap).is_empty()]
        if not collected:
            raise CheckError("a Metal4 strap beside a trunk has no via from a track")
        if strap.bbox().left < pin.left:
            low, high = min(tap["x1"] for tap in collected), pin.left
        else:
            low, high = pin.right, max(tap["x2"] for tap in collected)
        current = min(total, sum(tap["current"] for tap in collected))
        straps.append((cross_section(strap, low, high), current))
    return trunk, straps


def check_lna_core(cell):
    report = Report("lna_core")
    regions = cell.regions

    # Leave out M_HOLD, whose 1 um finger carries only leakage and the cascode node's charge
    fingers = gates(cell).with_bbox_height(round(HOLD_MAX_UM / cell.dbu), None, False)

    # Find the three nets from the src and out ports
    tab, src_pin = cell.port("src")
    via4 = regions["Via4"].interacting(tab)
    src_trunks = regions["Metal4"].interacting(via4)
    out, out_pin = cell.port("out")
    out_trunks = out & db.Region(db.Box(out.bbox().left, out.bbox().bottom, out.bbox().right, out_pin.bottom))
    gate, _ = cell.port("gate")
    gate_metal3 = regions["Metal3"].interacting(regions["Via2"].interacting(gate))
    gate_metal4 = regions["Metal4"].interacting(regions["Via3"].interacting(gate_metal3))
    cascode_trunks = regions["Metal4"].interacting(regions["Via3"]) - src_trunks - out - gate_metal4
    if src_trunks.is_empty() or out_trunks.is_empty() or cascode_trunks.is_empty():
        raise CheckError("lna_core: source, cascode or output trunks not found")

    # M1 sources down to the tab
    path = "M1 source"
    taps, m1_fingers = [], set()
    for strap in straps_on(cell, src_trunks):
        strap_taps, served = check_strap(cell, report, path, strap, CORE_MA / M1_FINGERS, CORE_MA, fingers)
        taps += strap_taps
        m1_fingers |= served
    expect_fingers(path, m1_fingers, M1_FINGERS)
    for trunk, current in trunk_currents(src_trunks, taps):
        report.add(path, "src trunk", "Metal4", cell.um(narrow_side(trunk)), current)
        report.add(path, "Via4 onto the tab", "Via4", via4.interacting(trunk).count(), current)
    # Leave out Ce's bottom plate under the tab, which widens it
    band = tab & db.Region(db.Box(tab.bbox().left, src_pin.bottom, tab.bbox().right, src_pin.top))
    low = min(polygon.bbox().left for polygon in via4.each())
    report.add(path, "src tab", "Metal5", cell.um(cross_section(band, low, src_pin.left)), CORE_MA)

    # M2 drains up to the output bar
    path = "M2 drain"
    taps, m2_fingers = [], set()
    for strap in straps_on(cell, out):
        strap_taps, served = check_strap(cell, report, path, strap, CORE_MA / M2_FINGERS, CORE_MA, fingers)
        taps += strap_taps
        m2_fingers |= served
    expect_fingers(path, m2_fingers, M2_FINGERS)
    for trunk, current in trunk_currents(out_trunks, taps):
        report.add(path, "out trunk", "Metal4", cell.um(narrow_side(trunk)), current)
    bar = out - out_trunks
    report.add(path, "out bar", "Metal4", cell.um(cross_section(bar, out_pin.right, bar.bbox().right)), CORE_MA)

    # Cascode node: M2 sources down to M1 drains
    sides = {"M1 drain": [], "M2 source": []}
    for strap in straps_on(cell, cascode_trunks):
        probe_strips, _ = strap_layout(cell, strap, 0.0, fingers)
        served = set().union(*(strip["fingers"] for strip in probe_strips))
        if served and served <= m1_fingers:
            path, per_finger = "M1 drain", CORE_MA / M1_FINGERS
        elif served and served <= m2_fingers:
            path, per_finger = "M2 source", CORE_MA / M2_FINGERS
        else:
            raise CheckError("lna_core: a cascode strap serves neither M1 nor M2 alone")
        strap_taps, _ = check_strap(cell, report, path, strap, per_finger, CORE_MA, fingers)
        sides[path] += strap_taps
    if not sides["M1 drain"] or not sides["M2 source"]:
        raise CheckError("lna_core: the cascode trunks miss M1's drains or M2's sources")
    for trunk in cascode_trunks.each():
        trunk = db.Region(trunk)
        current = max(sum(tap["current"] for tap in taps if not tap["piece"].interacting(trunk).is_empty())
                      for taps in sides.values())
        report.add("cascode", "cascode trunk", "Metal4", cell.um(narrow_side(trunk)), min(current, CORE_MA))
    return report


def check_head(cell, report, path, head, current):
    """Cuts of one R_REP head, from its Metal2 bar down to the poly."""
    via1_count, metal1, _ = strip_stack(cell, head)
    report.add(path, "contacts of a head", "Cont", cell.regions["Cont"].inside(metal1).count(), current)
    report.add(path, "Via1 of a head", "Via1", via1_count, current)
    report.add(path, "Via2 onto a head", "Via2", cell.regions["Via2"].interacting(head).count(), current)


def check_replica_pair(cell):
    report = Report("replica_pair")
    regions = cell.regions
    fingers = gates(cell)
    per_finger = SIDE_MA / SIDE_FINGERS

    # Tail pads or tracks up to the tail trunk and its straps; every finger taken at the larger side's current
    path = "tail"
    metal, pin = cell.port("tail")
    taps, served = [], set()
    for track in straps_on(cell, metal):
        track_taps, track_fingers = check_strap(cell, report, path, track, per_finger, TAIL_MA, fingers)
        taps += track_taps
        served |= track_fingers
    expect_fingers(path, served, 2 * SIDE_FINGERS)
    trunk, straps = trunk_and_straps(metal, pin, taps, TAIL_MA)
    for width, current in straps:
        report.add(path, "tail strap", "Metal4", cell.um(width), current)
    report.add(path, "tail trunk", "Metal4", cell.um(narrow_side(trunk)), TAIL_MA)

    # Drain tracks, trunks and the R_REP heads they reach
    for net in ["dp", "dn"]:
        trunk, _ = cell.port(net)
        served, heads = set(), 0
        for track in straps_on(cell, trunk):
            strips, taps = strap_layout(cell, track, per_finger, fingers)
            if any(strip["fingers"] for strip in strips):
                _, track_fingers = check_strap(cell, report, net, track, per_finger, SIDE_MA, fingers)
                served |= track_fingers
            head_strips = [strip for strip in strips if not strip["fingers"]]
            if not head_strips:
                continue

            # The head's track may join a row's track over the trunk, so it is measured beside the trunk
            path = f"{net} to R_REP"
            tap = next((tap for tap in taps if not tap["piece"].interacting(trunk).is_empty()), None)
            if tap is None:
                raise CheckError(f"replica_pair: the R_REP track of {net} has no via to its trunk")
            for head in regions["Metal2"].interacting(regions["Via2"].inside(track)).each():
                head = db.Region(head)
                if any(strip["x"] == head.bbox().center().x for strip in head_strips):
                    check_head(cell, report, path, head, SIDE_MA)
                    heads += 1
                    width = cross_section(track, tap["x2"], head.bbox().left)
                    report.add(path, "track to the head", "Metal3", cell.um(width), SIDE_MA)
            report.add(path, "Via3 onto the trunk", "Via3", tap["via3"], SIDE_MA)
        expect_fingers(net, served, SIDE_FINGERS)
        if heads != 1:
            raise CheckError(f"replica_pair: {heads} R_REP heads on {net}, 1 expected")
        report.add(net, f"{net} trunk", "Metal4", cell.um(narrow_side(trunk)), SIDE_MA)

    # Inner heads joined as top
    path = "top"
    plate, _ = cell.port("top")
    heads = [db.Region(head) for head in regions["Metal2"].interacting(regions["Via2"].inside(plate)).each()]
    if len(heads) != 2:
        raise CheckError(f"replica_pair: {len(heads)} R_REP heads on top, 2 expected")
    for head in heads:
        check_head(cell, report, path, head, SIDE_MA)
    report.add(path, "top plate", "Metal3", cell.um(narrow_side(plate)), TAIL_MA)
    return report


CHECKS = {"lna_core": check_lna_core, "replica_pair": check_replica_pair}


def check(path, layers):
    layout = load(path)
    name = layout.top_cells()[0].name
    if name not in CHECKS:
        raise CheckError(f"{path}: top cell {name} is none of {', '.join(CHECKS)}")
    return CHECKS[name](Cell(layout, layers))


def print_report(report):
    print(f"  {'path':16} {'element':22} {'layer':7} {'size':>10} {'current':>11} {'limit':>9} {'margin':>7}")
    over = 0
    for element in report.elements:
        size, current, limit, margin = element.worst
        if element.layer in CUT_LIMITS:
            size_text = f"{size} cut" + ("" if size == 1 else "s")
        else:
            size_text = f"{size:.3f} um"
        flag = "" if current <= limit else "  OVER"
        over += current > limit
        print(f"  {element.path:16} {element.what:22} {element.layer:7} {size_text:>10} {current:8.3f} mA "
              f"{limit:6.3f} mA {100 * margin:6.0f}%{flag}")
    return over


def main(paths):
    if not paths:
        print("usage: current_density.py FILE.gds [FILE.gds ...]")
        return 2
    try:
        layers = read_kit_layers(purposes=None)
    except CheckError as error:
        print(f"error: {error}")
        return 2
    status = 0
    for path in paths:
        print(f"checking {path}")
        try:
            report = check(path, layers)
        except CheckError as error:
            print(f"  error: {error}")
            status = 2
            continue
        over = print_report(report)
        print(f"  {over} elements over their limit")
        if over and status == 0:
            status = 1
    print("current density: " + ("within the kit's limits" if status == 0 else "FAILED"))
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
