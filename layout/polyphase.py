import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import polyphase_netlist as netlist  # noqa: E402

OUT = "build/layout/polyphase.gds"

# LAYERS
POLY = (66, 20)
LICON = (66, 44)
POLYRES = (66, 13)
NPC = (95, 20)
PSDM = (94, 20)
RPM = (86, 20)
TAP = (65, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
LABEL = {MET1: (68, 5), MET3: (70, 5)}

# UNIT RESISTORS
# Shapes of one unit as Magic's res_high_po generator draws it, about its centre.
LEG = {
    "width": 0.6, "length": 7.07, "pitch_x": 1.08, "pitch_y": 7.8,
    "head": (1.4, 3.505), "metal": 0.25, "body": 1.455,
    "licon": [(-0.095, 1.455, 0.095, 3.455)],
    "li": (1.375, 3.535),
    "mcon_x": [-0.085], "mcon_y": [1.465, 1.825, 2.185, 2.545, 2.905, 3.265],
}
STAGE = {
    "width": 1.4, "length": 14.66, "pitch_x": 1.88, "pitch_y": 15.6,
    "head": (5.195, 7.3), "metal": 0.65, "body": 5.25,
    "licon": [(-0.45, 5.25, -0.26, 7.25), (0.26, 5.25, 0.45, 7.25)],
    "li": (5.17, 7.33),
    "mcon_x": [-0.445, -0.085, 0.275], "mcon_y": [5.26, 5.62, 5.98, 6.34, 6.7, 7.06],
}

# UNIT CAPACITOR
CAP = 4.3
CAP_PITCH_X = 5.5
CAP_PITCH_Y = 6.2
CAP_PLATE = 0.3  # met3 beyond the capm edge

TRACK = 0.45  # met2 track pitch in a row's body band
LINE = 0.8  # pitch of vertical lines
BUS_PITCH = 0.8  # from a bus to its shield

# OUTPUT TRIM
# Met1 stub length on each output line by output type (k mod 4), in um. The 22.5 and 67.5 degree
# outputs have 41 units in their legs against 34, so more strap and jog capacitance, and lag
# the others; the stubs load the lighter outputs to match.
TRIM = {0: 12.0, 1: 6.0, 2: 13.0, 3: 0.0}
BLOCK_GAP = 10.5  # between divider blocks, for their lines
SLICE = 84.0  # width of one arm's slice of stage resistors and capacitors


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("polyphase")
        self.layers = {}

    def box(self, layer, x1, y1, x2, y2):
        if layer not in self.layers:
            self.layers[layer] = self.layout.layer(*layer)
        self.top.shapes(self.layers[layer]).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer, x, y, text):
        self.box(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        target = LABEL[layer]
        if target not in self.layers:
            self.layers[target] = self.layout.layer(*target)
        self.top.shapes(self.layers[target]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def via1(self, x, y):
        self.box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box(MET1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        self.box(MET2, x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def via2(self, x, y):
        self.box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box(MET2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.box(MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    def via3(self, x, y):
        self.box(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box(MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        self.box(MET4, x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    def resistor(self, unit, x, y):
        half = unit["width"] / 2
        self.box(POLY, x - half, y - unit["length"] / 2, x + half, y + unit["length"] / 2)
        self.box(POLYRES, x - half, y - unit["body"], x + half, y + unit["body"])
        self.box(NPC, x - half - 0.095, y - unit["length"] / 2 - 0.095,
                 x + half + 0.095, y + unit["length"] / 2 + 0.095)
        for sign in (1, -1):
            for x1, y1, x2, y2 in unit["licon"]:
                self.box(LICON, x + x1, y + sign * y1, x + x2, y + sign * y2)
            self.box(LI, x - half, y + sign * unit["li"][0], x + half, y + sign * unit["li"][1])
            for mx in unit["mcon_x"]:
                for my in unit["mcon_y"]:
                    low = my if sign > 0 else -my - 0.17
                    self.box(MCON, x + mx, y + low, x + mx + 0.17, y + low + 0.17)
            self.head(unit, x, y, sign, unit["metal"])

    def head(self, unit, x, y, sign, half):
        low, high = unit["head"]
        self.box(MET1, x - half, y + sign * low, x + half, y + sign * high)


class ResistorArray:
    """Rows of serpentine segments, a dummy ring, met2 tracks to side lines."""

    def __init__(self, drawing, unit, x0, y0, rows, columns):
        self.drawing = drawing
        self.unit = unit
        self.x0 = x0
        self.y0 = y0
        self.rows = rows
        self.columns = columns
        self.used = {}
        self.terminals = []  # (net, x, y, side)

    def position(self, row, column):
        return (self.x0 + (column + 1) * self.unit["pitch_x"],
                self.y0 + (row + 1) * self.unit["pitch_y"])

    def segment(self, row, first, nets):
        """Units first.. along one row, in series through nets[0] .. nets[-1]."""
        count = len(nets) - 1
        for index in range(count):
            self.used[(row, first + index)] = True
        for index in range(count - 1):
            sign = 1 if index % 2 == 0 else -1
            xa, y = self.position(row, first + index)
            xb, _ = self.position(row, first + index + 1)
            low, high = self.unit["head"]
            self.drawing.box(MET1, xa, y + sign * low, xb, y + sign * high)
        start = self.position(row, first)
        end = self.position(row, first + count - 1)
        end_sign = -1 if count % 2 == 0 else 1
        self.terminals.append((nets[0], start[0], start[1], -1, row))
        self.terminals.append((nets[-1], end[0], end[1], end_sign, row))

    def junction(self, row, column):
        """Position of the bottom strap between unit column - 1 and unit column."""
        xa, y = self.position(row, column - 1)
        xb, _ = self.position(row, column)
        return (xa + xb) / 2, y - self.unit["head"][1]

    def fill(self):
        """Every unused place becomes a dummy, tied to a met1 frame that goes to vss."""
        low, high = self.unit["head"]
        half = self.unit["metal"]
        for row in range(-1, self.rows + 1):
            for column in range(-1, self.columns + 1):
                x, y = self.position(row, column)
                self.drawing.resistor(self.unit, x, y)
                if not self.used.get((row, column)):
                    self.drawing.box(MET1, x - half, y - high, x + half, y + high)

        # frame along both dummy rows and both dummy columns
        x1, y1 = self.position(-1, -1)
        x2, y2 = self.position(self.rows, self.columns)
        for y in (y1, y2):
            self.drawing.box(MET1, x1, y - high, x2, y - low)
            self.drawing.box(MET1, x1, y + low, x2, y + high)
        for x in (x1, x2):
            self.drawing.box(MET1, x - half, y1, x + half, y2)

        # padding at the row ends joins the frame
        for row in range(self.rows):
            used = [column for column in range(self.columns) if self.used.get((row, column))]
            _, y = self.position(row, 0)
            for sign in (1, -1):
                self.drawing.box(MET1, x1, y + sign * low, self.position(row, used[0] - 1)[0], y + sign * high)
                self.drawing.box(MET1, self.position(row, used[-1] + 1)[0], y + sign * low, x2, y + sign * high)

    def bounds(self):
        x1, y1 = self.position(-1, -1)
        x2, y2 = self.position(self.rows, self.columns)
        return (x1 - self.unit["pitch_x"] / 2, y1 - self.unit["length"] / 2,
                x2 + self.unit["pitch_x"] / 2, y2 + self.unit["length"] / 2)

    def implants(self):
        x1, y1, x2, y2 = self.bounds()
        self.drawing.box(PSDM, x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
        self.drawing.box(RPM, x1 - 0.3, y1 - 0.3, x2 + 0.3, y2 + 0.3)

    def route(self, left_lines, right_lines):
        """Each terminal gets a track in its row's body band and runs to its side's line."""
        x_left, _, x_right, _ = self.bounds()
        middle = (x_left + x_right) / 2
        slots = {}
        for net, x, y, sign, row in self.terminals:
            side = "left" if x < middle else "right"
            index = slots.get((row, side), 0)
            slots[(row, side)] = index + 1
            assert index < 5, "more than five terminals on one side of a row"
            track_y = y + (index - 2) * TRACK * (1 if side == "left" else -1)
            low = self.unit["head"][0]
            # met1 jog from the head into the body band, over the unit's own body
            self.drawing.box(MET1, x - 0.15, y + sign * low, x + 0.15, track_y)
            self.drawing.via1(x, track_y)
            lines = left_lines if side == "left" else right_lines
            line_x = lines.place(net, track_y)
            self.drawing.box(MET2, x, track_y - 0.1, line_x, track_y + 0.1)
            self.drawing.via1(line_x, track_y)


class Lines:
    """Vertical met1 lines beside an array, one for each net."""

    def __init__(self, drawing, x, direction):
        self.drawing = drawing
        self.x = x
        self.direction = direction
        self.nets = {}

    def place(self, net, y):
        if net not in self.nets:
            self.nets[net] = [self.x + self.direction * LINE * len(self.nets), y, y]
        entry = self.nets[net]
        entry[1] = min(entry[1], y)
        entry[2] = max(entry[2], y)
        return entry[0]

    def finish(self, buses, reach):
        """Draws every line; a net with a bus runs across all the buses to reach, so every
        such line has the same length."""
        for net, (x, low, high) in self.nets.items():
            if net in buses.nets:
                low, high = min(low, reach), max(high, reach)
                self.drawing.via1(x, buses.nets[net])
            self.drawing.box(MET1, x - 0.15, low - 0.16, x + 0.15, high + 0.16)


class SplitLines:
    """Output lines nearest the block, quadrature lines beyond them."""

    def __init__(self, outputs, others):
        self.outputs = outputs
        self.others = others

    def place(self, net, y):
        return (self.outputs if net.startswith("p") else self.others).place(net, y)


class Buses:
    """Horizontal buses across the whole cell, each between two vss shields."""

    def __init__(self, drawing, layer, top, nets, x1, x2, pitch):
        self.drawing = drawing
        self.nets = {}
        self.shields = []
        y = top
        for net in nets:
            self.shields.append(y)
            self.nets[net] = y - pitch
            y -= 2 * pitch
        self.shields.append(y)
        self.bottom = y
        for y in self.shields + list(self.nets.values()):
            drawing.box(layer, x1, y - 0.2, x2, y + 0.2)


def half_split(count):
    return (count + 1) // 2, count // 2


def halves(name, start, end, units):
    nodes = netlist.chain_units(name, start, end, units)
    size = half_split(units)[0]
    first = [nodes[0][0]] + [b for _, b in nodes[:size]]
    second = [nodes[size][0]] + [b for _, b in nodes[size:]]
    return first, second


def divider_block(drawing, output, x0, y0, upper, q_buses):
    """Legs a and b of one output in four rows, a outside and b inside, so both centre alike."""
    legs = {leg: next(c for c in netlist.resistor_chains() if c[0] == f"dv{output}{leg}") for leg in "ab"}
    block = ResistorArray(drawing, LEG, x0, y0, 4, 15)
    a_first, a_second = halves(*legs["a"])
    b_first, b_second = halves(*legs["b"])
    order = [a_first, b_first, list(reversed(b_second)), list(reversed(a_second))]
    for index, nets in enumerate(order):
        row = index if upper else 3 - index
        block.segment(row, (15 - (len(nets) - 1)) // 2, nets)
    block.fill()
    block.implants()
    x_left, y_bottom, x_right, y_top = block.bounds()
    # the two rows of blocks take separate quadrature line positions, as those lines cross
    outputs = Lines(drawing, x_left - 2.0, -1)
    quadrature = Lines(drawing, x_left - 2.0 - LINE * (1 if upper else 3), -1)
    right = Lines(drawing, x_right + 2.0, 1)
    block.route(SplitLines(outputs, quadrature), right)
    reach = q_buses.shields[-1] if upper else q_buses.shields[0]
    for lines in (outputs, quadrature, right):
        lines.finish(q_buses, reach)
    port = f"p{output}"
    x, low, high = outputs.nets[port]
    drawing.label(MET1, x, (low + high) / 2, port)
    trim = TRIM[output % 4]
    if trim:
        if upper:
            drawing.box(MET1, x - 0.15, high, x + 0.15, high + trim)
        else:
            drawing.box(MET1, x - 0.15, low - trim, x + 0.15, low)

    # frame to the nearest vss shield
    frame_x, _ = block.position(-1, -1)
    edge_y = block.position(-1 if upper else 4, -1)[1]
    shield_y = q_buses.shields[0] if upper else q_buses.shields[-1]
    drawing.box(MET1, frame_x - 0.25, min(edge_y, shield_y), frame_x + 0.25, max(edge_y, shield_y))
    drawing.via1(frame_x, shield_y)
    return block


def stage_slice(drawing, arm, x0, y0, buses):
    """The sixteen stage units of one arm in one serpentine, tapped between stages."""
    nets = []
    for number in range(len(netlist.STAGES)):
        name, start, end, units = netlist.resistor_chains()[4 * number + arm]
        nodes = netlist.chain_units(name, start, end, units)
        if not nets:
            nets.append(nodes[0][0])
        nets += [b for _, b in nodes]
    count = len(nets) - 1
    array = ResistorArray(drawing, STAGE, x0, y0, 1, count)
    array.segment(0, 0, nets)
    array.fill()
    array.implants()

    # taps at the chain's ends and between stages, all on bottom heads, down to the buses
    taps = [(nets[0], array.position(0, 0)[0])]
    column = 0
    for units, _ in netlist.STAGES:
        column += units
        if column < count:
            taps.append((nets[column], array.junction(0, column)[0]))
    taps.append((nets[-1], array.position(0, count - 1)[0]))
    _, y = array.position(0, 0)
    low = STAGE["head"][0]
    for net, x in taps:
        bus_y = buses.nets[net]
        drawing.box(MET1, x - 0.16, y - low - 0.4, x + 0.16, y - low)
        drawing.via1(x, y - low - 0.24)
        drawing.box(MET2, x - 0.15, buses.bottom, x + 0.15, y - low - 0.24)
        drawing.via2(x, bus_y)
    return array


def capacitor_slice(drawing, arm, x0, y0, buses):
    """One arm's capacitors, a run for each stage in its own row, plates leaving right."""
    groups = netlist.capacitor_groups()
    line_x = x0 + max(units for _, units in netlist.STAGES) * CAP_PITCH_X + 3.0
    lines = []
    for number, (_, units) in enumerate(netlist.STAGES):
        top_net, bottom_net, _ = groups[4 * number + arm]
        y = y0 - number * CAP_PITCH_Y
        left = x0
        right = left + (units - 1) * CAP_PITCH_X + CAP
        drawing.box(MET3, left - CAP_PLATE, y - CAP_PLATE, right + CAP_PLATE, y + CAP + CAP_PLATE)
        for unit in range(units):
            cx = left + unit * CAP_PITCH_X
            drawing.box(CAPM, cx, y, cx + CAP, y + CAP)
            drawing.box(MET4, cx + 0.2, y + 0.2, cx + CAP - 0.2, y + CAP - 0.2)
            vy = y + 0.5
            while vy + 0.2 <= y + CAP - 0.45:
                vx = cx + 0.5
                while vx + 0.2 <= cx + CAP - 0.45:
                    drawing.box(VIA3, vx, vy, vx + 0.2, vy + 0.2)
                    vx += 0.4
                vy += 0.4
            if unit + 1 < units:
                drawing.box(MET4, cx + CAP - 0.2, y + 1.9, cx + CAP_PITCH_X + 0.2, y + 2.4)

        # bottom plate on met3, top plate through a met3 stub 1.34 um clear of the capm
        bottom_x = line_x + LINE * len(lines)
        lines.append((bottom_net, bottom_x, y + 1.0))
        drawing.box(MET3, right, y + 0.75, bottom_x + 0.25, y + 1.25)
        drawing.via3(bottom_x, y + 1.0)
        top_x = line_x + LINE * len(lines)
        lines.append((top_net, top_x, y + CAP - 1.0))
        drawing.box(MET4, right - 0.2, y + CAP - 1.25, right + 2.25, y + CAP - 0.75)
        drawing.via3(right + 2.0, y + CAP - 1.0)
        drawing.box(MET3, right + 2.0, y + CAP - 1.25, top_x + 0.25, y + CAP - 0.75)
        drawing.via3(top_x, y + CAP - 1.0)

    for net, x, y in lines:
        bus_y = buses.nets[net]
        drawing.box(MET4, x - 0.25, buses.bottom, x + 0.25, y)
        drawing.via3(x, bus_y)


def main():
    drawing = Drawing()
    stage_nets = ["inp", "inn"] + [f"st{number}_{arm}" for number in range(1, 4) for arm in range(4)]
    q_nets = [f"q{arm}" for arm in range(4)]
    block_width = 17 * LEG["pitch_x"]
    row_width = 8 * (block_width + BLOCK_GAP)
    width = 4 * SLICE

    # STAGE BUSES
    # Every stage node and quadrature node runs the whole width, so the four arms of each see
    # the same wire.
    stage_buses = Buses(drawing, MET3, 0.0, stage_nets + q_nets, -16.0, width, BUS_PITCH)

    # STAGE RESISTORS
    stage_y = 8.0
    arrays = []
    for arm in range(4):
        arrays.append(stage_slice(drawing, arm, arm * SLICE, stage_y, stage_buses))
    _, _, _, stage_top = arrays[0].bounds()

    # CAPACITORS
    # Over the stage resistors, in the same slices.
    for arm in range(4):
        capacitor_slice(drawing, arm, arm * SLICE + 2.0, stage_top - CAP - 2.0, stage_buses)

    # DIVIDER BLOCKS
    # Outputs 4s and 4s + 1 of every slice s sit above the quadrature buses and 4s + 2 and 4s + 3
    # below, mirrored, so every quadrature node reaches the same set of blocks over the same
    # lengths.
    lower_y = stage_top + 6.0 + max(TRIM.values())
    block_height = 6 * LEG["pitch_y"]
    q_top = lower_y + block_height + 4.0 + 8 * BUS_PITCH
    q_buses = Buses(drawing, MET2, q_top, q_nets, -16.0, row_width, BUS_PITCH)
    upper_y = q_top + 4.0
    for index in range(8):
        x = index * (block_width + BLOCK_GAP)
        number, side = divmod(index, 2)
        divider_block(drawing, 4 * number + side, x, upper_y, True, q_buses)
        divider_block(drawing, 4 * number + side + 2, x, lower_y, False, q_buses)

    # QUADRATURE AND VSS LINKS
    # Each quadrature bus meets its stage bus through one line at the left edge. The links run
    # between vss lines and all span both bus sets, so the four quadrature nodes see alike.
    low = stage_buses.bottom
    high = q_buses.shields[0]
    for index in range(5):
        x = -7.2 - 2 * LINE * index
        drawing.box(MET1, x - 0.15, low, x + 0.15, high)
        for y in q_buses.shields:
            drawing.via1(x, y)
        for y in stage_buses.shields:
            drawing.via1(x, y)
            drawing.via2(x, y)
    for index, net in enumerate(q_nets):
        x = -8.0 - 2 * LINE * index
        drawing.box(MET1, x - 0.15, low, x + 0.15, high)
        drawing.via1(x, q_buses.nets[net])
        drawing.via1(x, stage_buses.nets[net])
        drawing.via2(x, stage_buses.nets[net])

    # PORTS
    drawing.label(MET3, width - 2.0, stage_buses.nets["inp"], "inp")
    drawing.label(MET3, width - 2.0, stage_buses.nets["inn"], "inn")

    # SUBSTRATE TAP
    # One strip under each stage slice names the substrate vss and ties the slice's frame.
    for array in arrays:
        x1, y1, x2, _ = array.bounds()
        frame_x, frame_y = array.position(-1, -1)
        ty = y1 - 1.2
        tx1, tx2 = frame_x - 0.25, frame_x + 6.0
        drawing.box(TAP, tx1, ty - 0.25, tx2, ty + 0.25)
        drawing.box(PSDM, tx1 - 0.125, ty - 0.375, tx2 + 0.125, ty + 0.375)
        drawing.box(LI, tx1, ty - 0.25, tx2, ty + 0.25)
        drawing.box(MET1, tx1, ty - 0.25, tx2, ty + 0.25)
        x = tx1 + 0.2
        while x + 0.17 <= tx2 - 0.2:
            drawing.box(LICON, x, ty - 0.085, x + 0.17, ty + 0.085)
            drawing.box(MCON, x, ty - 0.085, x + 0.17, ty + 0.085)
            x += 0.5
        drawing.box(MET1, frame_x - 0.25, ty, frame_x + 0.25, frame_y)
        drawing.via1(tx2 - 0.3, ty)
        drawing.box(MET2, tx2 - 0.45, stage_buses.shields[0], tx2 - 0.15, ty)
        drawing.via2(tx2 - 0.3, stage_buses.shields[0])
    drawing.label(MET1, arrays[0].position(-1, -1)[0] + 3.0, arrays[0].bounds()[1] - 1.2, "vss")

    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    drawing.layout.write(OUT)


if __name__ == "__main__":
    main()
