#!/usr/bin/env python3
# ==============================================================================
# integ1.py          Layout of integrator 1, the drawn core
# ==============================================================================

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
NETLISTS = ["integ1.sp", "ota1.sp", "cmfb1.sp", "tune_cap.sp", "reset_switch.sp"]
PORTS_OF = "integ1"

# ------------------------------------------------------------------------------
# Layers and rules (um)
# ------------------------------------------------------------------------------

LAYER = {"dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
         "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
         "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
         "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "met4label": (71, 5),
         "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20)}

CONTACT = 0.17            # licon and mcon
GATE_SPACE = 0.075        # licon to gate
STRIP = 0.32              # contacted diffusion between two gates
END_STRIP = 0.33          # contacted diffusion at an island end
TRACK_PITCH = 0.8         # met3 channel tracks
TRACK_WIDTH = 0.33
TRUNK_PITCH = 1.0         # met4 trunks
TRUNK_WIDTH = 0.4
DROP_WIDTH = 0.26         # met2 drops
DEVICE_GAP = 1.2


def snap(value):
    return round(value / 0.005) * 0.005


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def read_subcircuits():
    subcircuits = {}
    for name in NETLISTS:
        lines = []
        for raw in (ROOT / "netlist" / name).read_text().splitlines():
            text = raw.split("$")[0].rstrip()
            if not text.strip() or text.lstrip().startswith("*"):
                continue
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:]
            else:
                lines.append(text)
        current = None
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                current = subcircuits[words[1]] = {"ports": words[2:], "items": []}
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None:
                params = dict(word.split("=") for word in words if "=" in word)
                plain = [word for word in words[1:] if "=" not in word]
                current["items"].append((words[0], plain[:-1], plain[-1],
                                         {k.lower(): v for k, v in params.items()}))
    return subcircuits


def flatten(subcircuits, cell, prefix="", netmap=None):
    netmap = netmap or {}
    devices = []
    for name, nodes, model, params in subcircuits[cell]["items"]:
        nets = [netmap.get(node, prefix + node) for node in nodes]
        if model in subcircuits:
            inner = dict(zip(subcircuits[model]["ports"], nets))
            devices += flatten(subcircuits, model, f"{prefix}{name}/", inner)
        else:
            devices.append({"name": prefix + name, "nets": nets, "model": model, "params": params})
    return devices


# ------------------------------------------------------------------------------
# Kit generators for resistors and MIM plates
# ------------------------------------------------------------------------------

def generate(cells):
    """Draws every resistor and capacitor cell with Magic's device generators."""
    script = ["proc make {name device params} {",
              "    set p [dict merge [sky130::${device}_defaults] $params]",
              "    load $name -silent", "    box 0 0 0 0",
              "    sky130::${device}_draw $p", "    save $name",
              "    gds write $name.gds", "}"]
    for name, (device, params) in sorted(cells.items()):
        script.append(f"make {name} sky130_fd_pr__{device} {{{params}}}")
    script.append("quit -noprompt")
    (BUILD / "gen.tcl").write_text("\n".join(script) + "\n")
    rc = (subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile",
                          f"{sys_pdk()}/sky130A/libs.tech/magic/sky130A.magicrc", "gen.tcl"],
                         cwd=BUILD, capture_output=True, text=True))
    (BUILD / "gen.log").write_text(rc.stdout + rc.stderr)
    for name in cells:
        if not (BUILD / f"{name}.gds").exists():
            sys.exit(f"integ1.py: Magic did not draw {name}, see {BUILD / 'gen.log'}")


def sys_pdk():
    import os
    return os.environ["PDK_ROOT"]


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(PORTS_OF)
        self.index = {key: self.layout.layer(*value) for key, value in LAYER.items()}
        self.library = {}
        self.target = self.top
        self.drawn = set()

    def box(self, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
        self.target.shapes(self.index[layer]).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def cuts(self, layer, x1, y1, x2, y2, size, space, margin):
        """An array of square cuts centred in a box, at least one."""
        pitch = size + space
        nx = max(1, int((x2 - x1 - 2 * margin + space) / pitch + 1e-6))
        ny = max(1, int((y2 - y1 - 2 * margin + space) / pitch + 1e-6))
        x0 = snap((x1 + x2 - nx * pitch + space) / 2)
        y0 = snap((y1 + y2 - ny * pitch + space) / 2)
        for i in range(nx):
            for j in range(ny):
                self.box(layer, x0 + i * pitch, y0 + j * pitch,
                         x0 + i * pitch + size, y0 + j * pitch + size)

    def load(self, name):
        if name not in self.library:
            other = db.Layout()
            other.read(str(BUILD / f"{name}.gds"))
            target = self.layout.create_cell(name)
            target.copy_tree(other.cell(name))
            self.library[name] = target
        return self.library[name]

    def place(self, name, x, y):
        cell = self.load(name)
        self.target.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        return cell.dbbox().moved(x, y)

    def shapes_of(self, name, layer):
        cell = self.load(name)
        return [shape.dbbox() for shape in cell.shapes(self.index[layer]).each()]

    # stacked contacts
    def via1(self, x, y):
        x, y = snap(x), snap(y)
        self.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.box("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    def via2(self, x, y):
        x, y = snap(x), snap(y)
        self.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
        self.box("met3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    def via3(self, x, y):
        x, y = snap(x), snap(y)
        self.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        self.box("met4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


# ------------------------------------------------------------------------------
# Transistor islands
# ------------------------------------------------------------------------------

def island(draw, x, y, kind, width, length, strips, gate):
    """One diffusion with len(strips) - 1 gates, the gates joined below it.

    Returns the right edge and the terminals (net, x, y of the via, lowest met1).
    """
    fingers = len(strips) - 1
    positions = []
    edge = x
    for index in range(len(strips)):
        wide = END_STRIP if index in (0, fingers) else STRIP
        positions.append((edge, edge + wide))
        edge += wide + (length if index < fingers else 0)
    right = edge
    top = y + width
    draw.box("diff", x, y, right, top)
    draw.box("nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.8, right + 0.125, top + 0.125)
    terminals = []

    # source and drain strips
    for (left, end), net in zip(positions, strips):
        centre = snap((left + end) / 2)
        half = CONTACT / 2
        draw.cuts("licon", centre - half, y + 0.06, centre + half, top - 0.06, CONTACT, CONTACT, 0)
        draw.box("li", centre - half, y - 0.04, centre + half, top + 0.04)
        draw.cuts("mcon", centre - half, y + 0.04, centre + half, top - 0.04, CONTACT, 0.19, 0)
        draw.box("met1", centre - 0.16, y, centre + 0.16, top)
        via_y = snap(y + min(0.25, width / 2))
        draw.via1(centre, via_y)
        terminals.append((net, centre, via_y))

    # gates and the poly bar below
    bar_top = y - 0.2
    bar_bottom = bar_top - 0.37
    for index in range(fingers):
        gate_left = positions[index][1]
        draw.box("poly", gate_left, bar_bottom, gate_left + length, top + 0.13)
    bar_left = x - 0.75
    draw.box("poly", bar_left, bar_bottom, right, bar_top)
    contact_y = bar_top - 0.1 - CONTACT
    draw.box("npc", bar_left - 0.1, contact_y - 0.1, right + 0.1, contact_y + CONTACT + 0.1)
    draw.cuts("licon", bar_left + 0.08, contact_y, right - 0.08, contact_y + CONTACT,
              CONTACT, CONTACT, 0)
    draw.box("li", bar_left, contact_y, right, contact_y + CONTACT)
    draw.cuts("mcon", bar_left + 0.06, contact_y, right - 0.06, contact_y + CONTACT,
              CONTACT, 0.19, 0)
    draw.box("met1", bar_left, contact_y - 0.075, right, contact_y + CONTACT + 0.075)
    gate_x = bar_left + 0.16
    draw.via1(gate_x, contact_y + CONTACT / 2)
    terminals.append((gate, gate_x, contact_y + CONTACT / 2))
    return right, terminals


def finger_strips(drain, source, fingers):
    return [source if index % 2 == 0 else drain for index in range(fingers + 1)]


def tap_strip(draw, x1, x2, y, kind):
    """A body tap row, with its met1 bar, from x1 to x2."""
    draw.box("tap", x1, y, x2, y + 0.53)
    draw.box("psdm" if kind == "p" else "nsdm", x1 - 0.125, y - 0.125, x2 + 0.125, y + 0.655)
    draw.cuts("licon", x1 + 0.12, y + 0.18, x2 - 0.12, y + 0.35, CONTACT, CONTACT, 0)
    draw.box("li", x1, y + 0.18, x2, y + 0.35)
    draw.cuts("mcon", x1 + 0.06, y + 0.18, x2 - 0.06, y + 0.35, CONTACT, 0.19, 0)
    draw.box("met1", x1, y + 0.105, x2, y + 0.425)
    draw.via1(x1 + 0.2, y + 0.265)
    return (x1 + 0.2, y + 0.265)



# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

class Row:
    """Devices side by side in a cell of their own, on one baseline at y = 0.

    Every terminal is a via1 at (x, y); the top cell drops it on met2 into
    the channel of met3 tracks below the row.
    """

    def __init__(self, draw, devices, name):
        self.draw, self.devices, self.name = draw, devices, name
        self.cell = draw.layout.create_cell(name)
        self.terminals = []
        self.x = 0.0
        self.nwell_columns = []

    def units(self, name, parts=1):
        device = self.devices[name]
        self.draw.drawn.add(name)
        drain, gate, source, body = device["nets"]
        fingers = int(device["params"].get("nf", 1))
        width = snap(float(device["params"]["w"]) / fingers)
        length = float(device["params"]["l"])
        sizes = [fingers // parts + (1 if index < fingers % parts else 0) for index in range(parts)]
        kind = "n" if "nfet" in device["model"] else "p"
        return [(kind, width, length, finger_strips(drain, source, size), gate, body)
                for size in sizes if size]

    def dummy(self, name):
        kind, width, length, _, _, body = self.units(name)[0]
        return (kind, width, length, [body, body], body, body)

    def segment(self, units, gap=1.5):
        """Islands that share one body net, with their tap above them."""
        draw = self.draw
        draw.target = self.cell
        kind, body = units[0][0], units[0][5]
        assert all(unit[0] == kind and unit[5] == body for unit in units), units
        start = self.x
        cursor = start + 1.4
        for unit_kind, width, length, strips, gate, _ in units:
            right, terminals = island(draw, cursor + 0.75, 0.0, unit_kind, width, length, strips, gate)
            self.terminals += terminals
            cursor = right + DEVICE_GAP
        end = cursor - DEVICE_GAP + 0.2
        tap_y = max(unit[1] for unit in units) + 0.6
        self.terminals.append((body, *tap_strip(draw, start, end, tap_y, "p" if kind == "n" else "n")))
        if kind == "p":
            draw.box("nwell", start - 0.5, -1.0, end + 0.7, tap_y + 0.95)
            self.nwell_columns.append((start - 0.5, end + 0.7))
        self.x = end + gap
        draw.target = draw.top

    def separator(self):
        """An n-well column between two isolated p-wells."""
        self.nwell_columns.append((self.x - 0.5, self.x + 0.5))
        self.x += 1.5

    def resistor(self, cell, bottom_net, top_net):
        draw = self.draw
        draw.target = self.cell
        bbox = draw.load(cell).dbbox()
        dx, dy = self.x - bbox.left, -bbox.bottom
        placed = draw.place(cell, dx, dy)
        pads = sorted(draw.shapes_of(cell, "met1"), key=lambda box: box.bottom)
        low, high = pads[0].moved(dx, dy), pads[-1].moved(dx, dy)
        draw.via1(low.center().x, low.center().y)
        self.terminals.append((bottom_net, low.center().x, low.center().y))
        lane = placed.right + 0.45
        draw.box("met1", high.right - 0.3, high.center().y - 0.16, lane + 0.13, high.center().y + 0.16)
        draw.via1(lane, high.center().y)
        self.terminals.append((top_net, lane, high.center().y))
        self.x = lane + 0.75
        draw.target = draw.top

    def capacitor(self, cell, top_net, bottom_net):
        draw = self.draw
        draw.target = self.cell
        bbox = draw.load(cell).dbbox()
        dx, dy = self.x - bbox.left, 2.4 - bbox.bottom
        placed = draw.place(cell, dx, dy)
        plates = sorted(draw.shapes_of(cell, "met4"), key=lambda box: -box.area())
        top, strip = plates[0].moved(dx, dy), plates[1].moved(dx, dy)
        tx, ty = top.left + 0.4, placed.top + 1.8
        draw.box("met4", tx - 0.2, top.top - 1.0, tx + 0.2, ty + 0.2)
        draw.via3(tx, ty)
        draw.via2(tx, ty)
        draw.via1(tx, ty)
        self.terminals.append((top_net, tx, ty))
        bx, by = strip.center().x, placed.bottom - 1.8
        draw.box("met4", bx - 0.2, by - 0.2, bx + 0.2, strip.bottom + 1.0)
        draw.via3(bx, by)
        draw.via2(bx, by)
        draw.via1(bx, by)
        self.terminals.append((bottom_net, bx, by))
        self.x = placed.right + 2.0
        draw.target = draw.top

    def deep_nwell(self):
        """One deep n-well under the whole row, ringed and split by n-well."""
        draw = self.draw
        draw.target = self.cell
        content = self.cell.dbbox()
        well = content.enlarged(2.2, 2.2)
        draw.box("dnwell", well.left, well.bottom, well.right, well.top)
        outer, inner = well.enlarged(0.5, 0.5), well.enlarged(-1.5, -1.5)
        for x1, y1, x2, y2 in ((outer.left, outer.bottom, outer.right, inner.bottom),
                               (outer.left, inner.top, outer.right, outer.top),
                               (outer.left, outer.bottom, inner.left, outer.top),
                               (inner.right, outer.bottom, outer.right, outer.top)):
            draw.box("nwell", x1, y1, x2, y2)
        for x1, x2 in self.nwell_columns:
            draw.box("nwell", x1, outer.bottom, x2, outer.top)
        draw.target = draw.top


# ------------------------------------------------------------------------------
# Channels and trunks
# ------------------------------------------------------------------------------

# OTA1's inner nets, its outputs and the summing nodes never run on neighbouring
# tracks or trunks: side by side at the least pitch, the cascode nodes and the
# tail took 5 to 6 degrees of OTA1's loop margin (design notes, extracted core).
def spaced(net):
    return net.startswith("xota_") or net in ("oxp", "oxn", "sump", "sumn")


def track_slots(nets):
    """Slot of each net in NETS (in order), an empty slot between two spaced nets."""
    slots, index, previous = {}, 0, None
    for net in nets:
        if previous is not None and spaced(previous) and spaced(net):
            index += 1
        slots[net] = index
        index += 1
        previous = net
    return slots


def channel_order(nets):
    """Quiet nets interleaved with spaced ones, so that few slots stay empty."""
    loud = sorted(net for net in nets if spaced(net))
    quiet = sorted(net for net in nets if not spaced(net))
    order = []
    while loud or quiet:
        if loud:
            order.append(loud.pop(0))
        if quiet:
            order.append(quiet.pop(0))
    return order


# The gate of the sink reference's mirror (np) is a weak node, so its track sits
# past an empty slot at the far end of a channel. Its drops inside the rows still
# couple about 70 fF each to ns and ncas.
APART = ("xota_np",)


def channel_tracks(nets):
    slots = track_slots(channel_order([net for net in nets if net not in APART]))
    index = max(slots.values(), default=-1) + 2
    for net in APART:
        if net in nets:
            slots[net] = index
            index += 1
    return slots


def wire(draw, rows, extra, ports, trunk_right):
    """Tracks below every row, met4 trunks at the left for nets that leave one."""
    channels = []
    for row, (dx, dy) in rows:
        nets = {}
        for net, x, y in row.terminals:
            nets.setdefault(net, []).append((x + dx, y + dy, "drop"))
        for net, x, kind in extra.get(row.name, []):
            nets.setdefault(net, []).append((x, None, kind))
        low = row.cell.dbbox().bottom + dy - 1.2
        tracks = {net: snap(low - slot * TRACK_PITCH) for net, slot in channel_tracks(nets).items()}
        channels.append((nets, tracks))

    seen = {}
    for nets, _ in channels:
        for net in nets:
            seen[net] = seen.get(net, 0) + 1
    trunked = [net for net in ports] + sorted(net for net, count in seen.items()
                                              if count > 1 and net not in ports)
    trunk_x = {net: snap(trunk_right - slot * TRUNK_PITCH)
               for net, slot in track_slots(trunked).items()}

    spans = {}
    for nets, tracks in channels:
        for net, points in nets.items():
            y = tracks[net]
            xs = [x for x, _, _ in points]
            if net in trunk_x:
                xs.append(trunk_x[net])
                draw.via3(trunk_x[net], y)
                spans.setdefault(net, []).append(y)
            draw.box("met3", min(xs) - 0.19, y - TRACK_WIDTH / 2, max(xs) + 0.19, y + TRACK_WIDTH / 2)
            for x, top, kind in points:
                if kind == "drop":
                    draw.box("met2", x - DROP_WIDTH / 2, y, x + DROP_WIDTH / 2, top)
                    draw.via2(x, y)
                else:
                    draw.via3(x, y)
    ends = {}
    for net, ys in spans.items():
        x = trunk_x[net]
        draw.box("met4", x - TRUNK_WIDTH / 2, min(ys) - 0.6, x + TRUNK_WIDTH / 2, max(ys) + 0.6)
        ends[net] = (x, max(ys))
    for net in ports:
        if net not in ends:
            sys.exit(f"integ1.py: port {net} reaches no device")
    return channels, ends


# ------------------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------------------

ARRAY_ORDER = ["XCP1", "XCN1", "XCN2", "XCP2", "XCP3", "XCN3", "XCN4", "XCP4"]
PLATE_GAP = 1.6
LINE_PITCH = 1.0


def plate_groups(devices, module):
    """Plates of one module from the channel end down: fixed, then bits 0 to 2."""
    groups = {}
    for name, device in devices.items():
        if name.startswith(module + "/") and "cap_mim" in device["model"]:
            groups.setdefault(device["nets"][0], []).append(device)
    order = sorted(groups, key=lambda net: ("/" in net, net))
    return [(net, sorted(groups[net], key=lambda d: -float(d["params"]["w"]))) for net in order]


def capacitor_array(draw, devices, left, top):
    """Module columns in common centroid, top plates stepped out to the left."""
    lines = []
    x = left
    for module in ARRAY_ORDER:
        groups = plate_groups(devices, module)
        plates = [(net, device) for net, members in groups for device in members]
        cells = [mim_cell(d["params"]["w"], d["params"]["l"]) for _, d in plates]
        strip_right = {c: sorted(draw.shapes_of(c, "met4"), key=lambda b: b.area())[0] for c in cells}
        widest = max(draw.load(c).dbbox().width() for c in cells)
        pitch = max(draw.load(c).dbbox().height() for c in cells) + PLATE_GAP
        line_x = [snap(x + 0.8 + index * LINE_PITCH) for index in range(len(groups))][::-1]
        body_left = x + 0.8 + len(groups) * LINE_PITCH + 0.6
        bus_x = None
        lowest = {}
        for index, ((net, device), cell) in enumerate(zip(plates, cells)):
            strip = strip_right[cell]
            dx = snap(body_left + widest - strip.right)
            cy = snap(top - (index + 0.5) * pitch)
            dy = snap(cy - draw.load(cell).dbbox().center().y)
            draw.place(cell, dx, dy)
            draw.drawn.add(device["name"])
            plate = sorted(draw.shapes_of(cell, "met4"), key=lambda b: -b.area())[0].moved(dx, dy)
            group = [g for g, _ in groups].index(net)
            draw.box("met4", line_x[group] - 0.2, cy - 1.0, plate.left + 1.0, cy + 1.0)
            lowest[net] = cy - 1.0
            bus_x = strip.moved(dx, dy).center().x
            bus_half = strip.width() / 2
            bottom_net = device["nets"][1]
        draw.box("met4", bus_x - bus_half, top - len(plates) * pitch, bus_x + bus_half, top)
        for (net, _), lx in zip(groups, line_x):
            lines.append((net, lx, lowest[net]))
        lines.append((bottom_net, bus_x, top - len(plates) * pitch))
        x = body_left + widest + 1.5
    return lines


def mim_cell(width, length):
    return f"mim_{float(width):g}x{float(length):g}".replace(".", "p")


def res_cell(model, length):
    return f"{model.split('__')[1]}_{float(length):g}".replace(".", "p")


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

SPLIT = {"XRinP", "XRinN", "XR15P", "XR15N"}      # drawn as two strips in series
ROW_GAP = 3.0
DEEP_GAP = 6.0


def head_um(width):
    """Body length worth one resistor head at the typical corner (kit model)."""
    weff = width - 0.001
    return 345.8312 / (weff + 0.1558) * weff / 325.0


def resistor_cells(devices):
    cells, strips = {}, {}
    for name, device in devices.items():
        model = device["model"]
        if "res_high_po" not in model:
            continue
        width = float(model.split("_")[-1].replace("p", "."))
        length = float(device["params"]["l"])
        if name in SPLIT:
            # each strip brings its own head, so the pair is one head shorter
            length = snap((length + 0.247 - head_um(width)) / 2 - 0.247)
        cell = res_cell(model, length)
        cells[cell] = (model.split("__")[1], f"l {length}")
        strips[name] = cell
    return cells, strips


def build_rows(draw, devices, strips):
    rows = []

    def row(name, deep=False):
        current = Row(draw, devices, name)
        current.deep = deep
        rows.append(current)
        return current

    def mos_row(name, names):
        current = row(name)
        units = []
        for item in names:
            units += current.units(item)
        current.segment(units)

    # CMFB1, error pair and averaging resistors mirrored about the axis
    mos_row("cmfb_p", ["Xcmfb/XS3", "Xcmfb/XM5", "Xcmfb/XMB1", "Xcmfb/XMB2", "Xcmfb/XS1",
                       "Xcmfb/XM6", "Xcmfb/XS4"])
    mos_row("cmfb_n", ["Xcmfb/XM3", "Xcmfb/XM1", "Xcmfb/XMB3", "Xcmfb/XS2", "Xcmfb/XM2",
                       "Xcmfb/XM4"])
    current = row("cmfb_rc")
    for name in ["Xcmfb/XC1", "Xcmfb/XR1", "Xcmfb/XR3", "Xcmfb/XR2", "Xcmfb/XC2"]:
        place_passive(current, devices, strips, name)

    # OTA1, pairs mirrored about the axis
    mos_row("ota_p", ["Xota/XS4", "Xota/XM5", "Xota/XM3", "Xota/XMB6", "Xota/XMB1",
                      "Xota/XMB2", "Xota/XMB8", "Xota/XMB3", "Xota/XS1", "Xota/XM4",
                      "Xota/XM6", "Xota/XS5"])
    mos_row("ota_n", ["Xota/XM9", "Xota/XM7", "Xota/XM11", "Xota/XS2", "Xota/XMR1", "Xota/XMB4",
                      "Xota/XMR2", "Xota/XMB7", "Xota/XM0", "Xota/XM13", "Xota/XMB5", "Xota/XS3",
                      "Xota/XS6", "Xota/XM12", "Xota/XM8", "Xota/XM10"])
    for name, pattern in (("pair_top", "ABBA"), ("pair_bottom", "BAAB")):
        current = row(name)
        pair = {"A": current.units("Xota/XM1", 4), "B": current.units("Xota/XM2", 4)}
        half = 0 if name == "pair_top" else 1
        units = [current.dummy("Xota/XM1")]
        taken = {"A": half * 2, "B": half * 2}
        for letter in pattern:
            units.append(pair[letter][taken[letter]])
            taken[letter] += 1
        units.append(current.dummy("Xota/XM1"))
        current.segment(units)
    current = row("ota_rc")
    for name in ["Xota/XC2P", "Xota/XC1P", "Xota/XC0P", "Xota/XCF1", "Xota/XCF2", "Xota/XR1",
                 "Xota/XR2", "Xota/XCF4", "Xota/XCF3", "Xota/XC0N", "Xota/XC1N", "Xota/XC2N"]:
        place_passive(current, devices, strips, name)

    # Miller bit switches, each in an isolated p-well of one deep n-well
    current = row("ota_bits", deep=True)
    last = None
    sections = [[f"Xota/XMI{bit}N" for bit in range(3)]
                + [f"Xota/XMW{bit}{side}{end}" for side in "PN" for bit in range(3) for end in "AS"]
                + [f"Xota/XMP{bit}{side}N" for side in "PN" for bit in range(3)],
                [f"Xota/XMI{bit}P" for bit in range(3)]
                + [f"Xota/XMP{bit}{side}P" for side in "PN" for bit in range(3)]]
    sections += [[f"Xota/XMS{bit}{side}"] for side in "PN" for bit in range(3)]
    for section in sections:
        units = []
        for name in section:
            units += current.units(name)
        if last == "n" and units[0][0] == "n":
            current.separator()
        current.segment(units)
        last = units[0][0]
    current.deep_nwell()

    # summing resistors, dummies at both ends
    # R12 and R13 move the high Q most, so their eight segments share one
    # centroid, P and N of each as well as the two resistors.
    current = row("summing")
    order = ["XRinP", "XRinN", "XR11P", "XR11N", "XR12P1", "XR13P1", "XR12N1", "XR13N1",
             "XR13N2", "XR12N2", "XR13P2", "XR12P2", "XR14P", "XR14N", "XR15P", "XR15N"]
    dummy = strips["XR11P"]
    current.resistor(dummy, "vss", "vss")
    index = 0
    while index < len(order):
        name = order[index]
        if name in SPLIT:
            pair = [name, order[index + 1]]
            for half in ("a", "b"):
                for member in pair:
                    first, second, _ = devices[member]["nets"]
                    middle = member + "/middle"
                    nets = (first, middle) if half == "a" else (middle, second)
                    current.resistor(strips[member], *nets)
                    draw.drawn.add(member)
            index += 2
        else:
            place_passive(current, devices, strips, name)
            index += 1
    current.resistor(dummy, "vss", "vss")

    # series resistors, P and N alternating
    current = row("series")
    names = [f"XRs{side}{index}" for index in range(1, 9) for side in "PN"]
    current.resistor(strips[names[0]], "vss", "vss")
    for name in names:
        place_passive(current, devices, strips, name)
    current.resistor(strips[names[0]], "vss", "vss")

    # module switches and reset switches in one deep n-well
    current = row("switches", deep=True)
    last = None
    sections = []
    for module in ARRAY_ORDER:
        sections += [[f"{module}/XMI0N", f"{module}/XMI1N", f"{module}/XMI2N", f"{module}/XMW0A",
                      f"{module}/XMW0S", f"{module}/XMW1A", f"{module}/XMW1S", f"{module}/XMW2A",
                      f"{module}/XMW2S", f"{module}/XMB0N", f"{module}/XMB1N", f"{module}/XMB2N"],
                     [f"{module}/XMI0P", f"{module}/XMI1P", f"{module}/XMI2P", f"{module}/XMB0P",
                      f"{module}/XMB1P", f"{module}/XMB2P"],
                     [f"{module}/XMS0"], [f"{module}/XMS1"], [f"{module}/XMS2"]]
    for reset in ("XrstP", "XrstN"):
        sections += [[f"{reset}/XMIN", f"{reset}/XMWA", f"{reset}/XMWS"],
                     [f"{reset}/XMIP", f"{reset}/XMP"], [f"{reset}/XMN"]]
    for section in sections:
        units = []
        for name in section:
            units += current.units(name)
        if last == "n" and units[0][0] == "n":
            current.separator()
        current.segment(units)
        last = units[0][0]
    current.deep_nwell()
    return rows


def place_passive(row, devices, strips, name):
    device = devices[name]
    row.draw.drawn.add(name)
    if "cap_mim" in device["model"]:
        row.capacitor(mim_cell(device["params"]["w"], device["params"]["l"]), *device["nets"][:2])
    else:
        row.resistor(strips[name], *device["nets"][:2])


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    subcircuits = read_subcircuits()
    ports = subcircuits[PORTS_OF]["ports"]
    devices = {device["name"]: device for device in flatten(subcircuits, PORTS_OF)}

    # generated cells
    cells, strips = resistor_cells(devices)
    for device in devices.values():
        if "cap_mim" in device["model"]:
            width, length = device["params"]["w"], device["params"]["l"]
            cells[mim_cell(width, length)] = ("cap_mim_m3_1", f"w {width} l {length}")
    generate(cells)

    draw = Drawing()
    rows = build_rows(draw, devices, strips)

    # rows stacked downwards, each centred on one axis above its channel
    placed = []
    cursor = 0.0
    for row in rows:
        box = row.cell.dbbox()
        tracks = max(channel_tracks({net for net, _, _ in row.terminals}).values()) + 1
        if row.deep:
            cursor -= DEEP_GAP
        if row.name == "switches":
            tracks += 5 * len(ARRAY_ORDER)
        dx, dy = snap(-box.center().x), snap(cursor - box.top)
        draw.top.insert(db.DCellInstArray(row.cell.cell_index(), db.DTrans(dx, dy)))
        placed.append((row, (dx, dy)))
        cursor = dy + box.bottom - 1.2 - tracks * TRACK_PITCH - (DEEP_GAP if row.deep else ROW_GAP)
    left = min(row.cell.dbbox().left + dx for row, (dx, dy) in placed)

    # capacitor array under the switch channel
    draw.target = draw.top
    lines = capacitor_array(draw, devices, left, cursor)
    extra = {"switches": [(net, x, "line") for net, x, _ in lines]}
    missing = sorted(set(devices) - draw.drawn)
    if missing:
        sys.exit(f"integ1.py: no place in the floorplan for {', '.join(missing)}")
    channels, ends = wire(draw, placed, extra, ports, left - 3.0)
    tracks = channels[-1][1]
    for net, x, low in lines:
        draw.box("met4", x - 0.2, low, x + 0.2, tracks[net] + 0.2)

    # port labels in the order of the schematic
    for net in ports:
        x, y = ends[net]
        draw.top.shapes(draw.index["met4label"]).insert(db.DText(net, db.DTrans(x, y)))
    draw.layout.write(str(BUILD / "integ1.gds"))
    print(f"integ1.py: {BUILD / 'integ1.gds'}, {len(devices)} devices, "
          f"{sum('cap_mim' in d['model'] for d in devices.values())} MIM plates")


def picture(path):
    """A small PNG of the drawn core for the documents."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(BUILD / "integ1.gds"), True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(path), 1000, 1000)


if __name__ == "__main__":
    main()
    if len(sys.argv) == 3 and sys.argv[1] == "--png":
        picture(sys.argv[2])
