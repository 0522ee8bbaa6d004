"""Draws one BUKA column (16 bitcells, precharge, write driver, sense amplifier) with klayout.db."""

import argparse
from pathlib import Path

import klayout.db as db

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
NWELL = (31, 0)

PIN_LAYERS = {METAL1: (METAL1_PIN, METAL1_TEXT), METAL2: (METAL2_PIN, METAL2_TEXT),
              METAL3: (METAL3_PIN, METAL3_TEXT)}

# RULES USED BY THE DRAWING (um)
CONT_SIZE = 0.16
CONT_SPACE = 0.18
CONT_IN_ACTIV = 0.07
CONT_TO_GATE = 0.11
POLY_CONT_TO_ACTIV = 0.14
GATE_END = 0.18
GATE_SPACE = 0.18
POLY_TO_ACTIV = 0.07
PAD = CONT_SIZE + 2 * CONT_IN_ACTIV         # smallest Activ or GatPoly around one contact
VIA_SIZE = 0.19
METAL1_WIDTH = 0.16
METAL2_WIDTH = 0.20
NWELL_OVER_PACTIV = 0.31
PSD_OVER_PGATE = 0.30
PSD_OVER_PACTIV = 0.18

DBU = 0.001

# SHARED TRACKS
# The VSS rails are centred on the column's edges, so neighbouring columns share them. Two
# rails side by side would make a line wider than 0.39 um, which needs 0.24 um to the bitlines.
RAIL = (-0.1, 0.1)


def nm(value):
    """um to database units, snapped to the 5 nm grid."""
    return int(round(value / 0.005)) * 5


class Drawing:
    """Shapes of one cell, given in um."""

    def __init__(self, layout, name, labels=True):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.labels = labels
        self.ports = {}

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, spec, x0, y0, x1, y1):
        box = db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1)))
        self.cell.shapes(self.layer(spec)).insert(box)

    def centred(self, spec, x, y, width, height=None):
        height = width if height is None else height
        self.box(spec, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def contact(self, x, y):
        self.centred(CONT, x, y, CONT_SIZE)

    def pin(self, spec, name, x0, y0, x1, y1):
        """A port: metal, its pin shape and a label, all in this cell.

        Without labels only the metal is drawn and the port is kept in `ports`, so that the
        level above can label it under its own name.
        """
        pin, text = PIN_LAYERS[spec]
        self.box(spec, x0, y0, x1, y1)
        self.ports[name] = (spec, (x0, y0, x1, y1))
        if not self.labels:
            return
        self.box(pin, x0, y0, x1, y1)
        centre = db.Trans(nm((x0 + x1) / 2), nm((y0 + y1) / 2))
        self.cell.shapes(self.layer(text)).insert(db.Text(name, centre))

    def place(self, child, x=0.0, y=0.0, mirror_x=False, rotation=0):
        """Instance of child; mirror_x flips it about the x axis before the shift."""
        trans = db.Trans(rotation, mirror_x, nm(x), nm(y))
        self.cell.insert(db.CellInstArray(child.cell.cell_index(), trans))


# BITCELL
# Two half cells mirrored about the vertical centre line. Each half has its N strip at the outer
# edge (access on the bitline side, pull-down above it) and its P strip beside the centre, in
# one NWell. The cell is mirrored with its neighbours above and below, so a pair shares its
# bitline contacts and its VDDA contacts.
CELL_WIDTH = 4.29
CELL_HEIGHT = 2.21
N_LEFT = 0.36                   # N strip, outer edge
N_RIGHT = 0.91                  # N strip, inner edge (0.55 um pull-down)
P_CENTRE = 1.68                 # P strip centre of the left half
WORD_LINE = (0.22, 0.35)        # access gate across the whole cell
PULL_DOWN = (0.79, 0.92)        # pull-down gate
PULL_UP = (0.79, 1.99)          # 1.2 um pull-up gate
ACCESS_WIDTH = 0.20
PULL_UP_WIDTH = 0.15
BIT_CONTACT = 0.0               # bitline contact row, shared with the cell below
NODE_CONTACT = 0.57             # storage node contacts
GROUND_CONTACT = 1.11
SUPPLY_CONTACT = CELL_HEIGHT    # VDDA contact row, shared with the cell above
BIT_LINE = (N_LEFT + 0.05, N_LEFT + 0.25)   # Metal2 of BL over its contacts, BLB mirrored
CENTRE_TRACK = (CELL_WIDTH / 2 - 0.1, CELL_WIDTH / 2 + 0.1)   # VDDA in the array, VDDP below it


def mirrored(x):
    return CELL_WIDTH - x


def draw_bitcell(layout):
    cell = Drawing(layout, "bitcell")
    d = cell
    half_pad = PAD / 2

    for side in (1, -1):
        def x(value):
            return value if side == 1 else mirrored(value)

        # N strip: access channel, bitline pad, pull-down and its drain and source
        d.box(ACTIV, x(N_LEFT), BIT_CONTACT - half_pad, x(N_LEFT + ACCESS_WIDTH), WORD_LINE[1] + POLY_TO_ACTIV)
        d.box(ACTIV, x(N_LEFT), BIT_CONTACT - half_pad, x(N_LEFT + PAD), BIT_CONTACT + half_pad)
        d.box(ACTIV, x(N_LEFT), WORD_LINE[1] + POLY_TO_ACTIV, x(N_RIGHT), GROUND_CONTACT + half_pad)
        d.contact(x(N_LEFT + half_pad), BIT_CONTACT)
        d.contact(x(N_RIGHT - half_pad), NODE_CONTACT)
        d.contact(x(N_LEFT + half_pad), GROUND_CONTACT)

        # P strip: pull-up channel with a pad at each end
        centre = x(P_CENTRE)
        d.centred(ACTIV, centre, (NODE_CONTACT + SUPPLY_CONTACT) / 2, PULL_UP_WIDTH,
                  SUPPLY_CONTACT - NODE_CONTACT)
        d.centred(ACTIV, centre, NODE_CONTACT, PAD)
        d.centred(ACTIV, centre, SUPPLY_CONTACT, PAD)
        d.contact(centre, NODE_CONTACT)
        d.contact(centre, SUPPLY_CONTACT)

        # inverter gate: pull-up rectangle and the pull-down bar
        half_gate = PULL_UP_WIDTH / 2 + GATE_END
        d.box(GATPOLY, centre - half_gate, PULL_UP[0], centre + half_gate, PULL_UP[1])
        d.box(GATPOLY, x(N_LEFT - GATE_END), PULL_DOWN[0], centre, PULL_DOWN[1])

        # storage node: N drain to P drain
        d.box(METAL1, x(N_RIGHT - half_pad - 0.08), NODE_CONTACT - 0.08, centre, NODE_CONTACT + 0.08)
        d.box(METAL1, x(N_RIGHT - half_pad - 0.08), NODE_CONTACT - 0.13, x(N_RIGHT - half_pad + 0.08), NODE_CONTACT + 0.13)
        d.centred(METAL1, centre, NODE_CONTACT, 0.16, 0.26)

        # bitline: contact, via and the Metal2 line
        d.box(METAL1, x(N_LEFT + 0.02), BIT_CONTACT - 0.175, x(N_LEFT + 0.28), BIT_CONTACT + 0.175)
        d.centred(VIA1, x(N_LEFT + half_pad), BIT_CONTACT, VIA_SIZE)
        d.box(METAL2, x(BIT_LINE[0]), 0.0, x(BIT_LINE[1]), CELL_HEIGHT)

        # ground: contact to the Metal2 rail on the cell edge
        d.box(METAL1, x(RAIL[0] - 0.045), GROUND_CONTACT - 0.12, x(N_LEFT + 0.28), GROUND_CONTACT + 0.12)
        d.centred(VIA1, x(0.0), GROUND_CONTACT, VIA_SIZE)
        d.box(METAL2, x(RAIL[0]), 0.0, x(RAIL[1]), CELL_HEIGHT)

    # cross-coupling: the left gate is contacted in the centre gap and reached by the right
    # node over the right pull-up; the right gate is contacted beside its P strip and reached
    # by the left node over the top of both pull-ups.
    left, right = P_CENTRE, mirrored(P_CENTRE)
    left_gate_contact = (left + PULL_UP_WIDTH / 2 + 0.185 + 0.08, 1.28)
    d.centred(GATPOLY, left_gate_contact[0], left_gate_contact[1], PAD)
    d.box(GATPOLY, left, 1.13, left_gate_contact[0], 1.43)
    d.contact(*left_gate_contact)
    d.centred(METAL1, left_gate_contact[0], left_gate_contact[1], 0.16, 0.26)
    d.box(METAL1, left_gate_contact[0] - 0.08, 1.20, right + 0.08, 1.36)
    d.box(METAL1, right - 0.08, NODE_CONTACT - 0.13, right + 0.08, 1.36)

    right_gate_contact = (right + PULL_UP_WIDTH / 2 + POLY_CONT_TO_ACTIV + 0.08, 1.68)
    d.centred(GATPOLY, right_gate_contact[0], right_gate_contact[1], PAD)
    d.box(GATPOLY, right, 1.53, right_gate_contact[0], 1.83)
    d.contact(*right_gate_contact)
    d.centred(METAL1, right_gate_contact[0], right_gate_contact[1], 0.16, 0.26)
    d.box(METAL1, left - 0.08, NODE_CONTACT - 0.13, left + 0.08, 1.76)
    d.box(METAL1, left - 0.08, 1.60, right_gate_contact[0] + 0.08, 1.76)

    # word line, contacted at the cell's left edge
    d.box(GATPOLY, 0.0, WORD_LINE[0], CELL_WIDTH, WORD_LINE[1])
    word_line_contact = (0.1, (WORD_LINE[0] + WORD_LINE[1]) / 2)
    d.centred(GATPOLY, word_line_contact[0], word_line_contact[1], PAD)
    d.contact(*word_line_contact)
    d.box(METAL1, 0.0, word_line_contact[1] - 0.16, 0.2, word_line_contact[1] + 0.29)

    # VDDA rail at the shared supply contacts, with a Metal2 strap in the centre
    d.box(METAL1, 0.0, SUPPLY_CONTACT - 0.13, CELL_WIDTH, SUPPLY_CONTACT + 0.13)
    d.centred(VIA1, CELL_WIDTH / 2, SUPPLY_CONTACT, VIA_SIZE)
    d.box(METAL2, CENTRE_TRACK[0], 0.0, CENTRE_TRACK[1], CELL_HEIGHT)

    # wells and implant
    d.box(NWELL, left - PAD / 2 - NWELL_OVER_PACTIV, 0.0, right + PAD / 2 + NWELL_OVER_PACTIV, CELL_HEIGHT)
    d.box(PSD, left - PULL_UP_WIDTH / 2 - PSD_OVER_PGATE, NODE_CONTACT - PAD / 2 - PSD_OVER_PACTIV,
          right + PULL_UP_WIDTH / 2 + PSD_OVER_PGATE, CELL_HEIGHT)
    return cell


# TIE ROW
# Substrate ties on both sides and an NWell tie in the centre, drawn below the array's edge
# (y < 0) and mirrored for the top edge. They reach every array device within 20 um.
TIE_ROW = (-0.70, -0.40)


def draw_tie_row(layout):
    cell = Drawing(layout, "tie_row")
    d = cell
    low, high = TIE_ROW
    middle = (low + high) / 2
    nwell_left = P_CENTRE - PAD / 2 - NWELL_OVER_PACTIV
    nwell_right = mirrored(nwell_left)

    # substrate ties, tied to the VSS rails
    for x0, x1 in ((0.30, nwell_left - 0.24), (mirrored(nwell_left - 0.24), mirrored(0.30))):
        d.box(ACTIV, x0, low, x1, high)
        d.box(PSD, x0 - 0.03, low - 0.03, x1 + 0.03, high + 0.03)
        for index in range(2):
            d.contact(x0 + 0.15 + index * (x1 - x0 - 0.30), middle)
    d.box(METAL1, RAIL[0] - 0.045, middle - 0.13, nwell_left - 0.26, middle + 0.13)
    d.box(METAL1, mirrored(nwell_left - 0.26), middle - 0.13, mirrored(RAIL[0] - 0.045), middle + 0.13)
    for x in (0.0, CELL_WIDTH):
        d.centred(VIA1, x, middle, VIA_SIZE)
        d.centred(VIA2, x, middle, VIA_SIZE)
        d.box(METAL2, x + RAIL[0], low - 0.1, x + RAIL[1], 0.0)
    d.box(METAL3, RAIL[0] - 0.045, middle - 0.15, mirrored(RAIL[0] - 0.045), middle + 0.15)

    # NWell tie, tied to the VDDA strap on Metal2
    tie_left, tie_right = nwell_left + 0.24, nwell_right - 0.24
    d.box(NWELL, nwell_left, low - 0.24, nwell_right, 0.0)
    d.box(ACTIV, tie_left, low, tie_right, high)
    for index in range(3):
        d.contact(tie_left + 0.15 + index * (tie_right - tie_left - 0.30) / 2, middle)
    d.box(METAL1, tie_left + 0.02, middle - 0.13, tie_right - 0.02, middle + 0.13)
    d.centred(VIA1, CELL_WIDTH / 2, middle, VIA_SIZE)
    d.box(METAL2, CENTRE_TRACK[0], middle - 0.155, CENTRE_TRACK[1], 0.0)
    return cell


# PERIPHERY TRACKS
TRACK_VIA_LANDING = 0.29        # Metal1 under a Via1 on a track, with 0.05 at both ends


def draw_tracks(drawing, height, vss_port):
    """Metal2 rails and bitlines through the full block height."""
    d = drawing

    def track(name, x0, x1, is_port):
        if is_port:
            d.pin(METAL2, name, x0, 0.0, x1, height)
        else:
            d.box(METAL2, x0, 0.0, x1, height)

    track("vss", *RAIL, vss_port)
    track("vss", mirrored(RAIL[1]), mirrored(RAIL[0]), False)
    track("bl", *BIT_LINE, True)
    track("blb", mirrored(BIT_LINE[1]), mirrored(BIT_LINE[0]), True)
    track("vddp", *CENTRE_TRACK, True)


def track_via(drawing, x, y):
    """Via1 onto a Metal2 track, which already encloses it."""
    drawing.centred(VIA1, x, y, VIA_SIZE)
    drawing.centred(METAL1, x, y, TRACK_VIA_LANDING, VIA_SIZE + 0.02)


# PRECHARGE
# Mbl and Mblb share one P strip with the equalizer between them, so the strip reads
# vddp | Mbl | bl | Meq | blb | Mblb | vddp and is symmetric about the centre line.
PRECHARGE_HEIGHT = 1.92


def draw_precharge(layout, labels=False):
    d = Drawing(layout, "precharge", labels)
    height = PRECHARGE_HEIGHT
    bottom, top, centre_y = 0.66, 1.26, 0.96      # P strip, held 0.31 inside the NWell
    equalizer = (0.81, 1.11)                        # narrow part of the strip under Meq
    strip_left, neck_left = 1.23, 2.01
    supply_contact, bit_contact = 1.38, 1.89
    gate_left = 1.57
    tie = (0.67, 0.97)
    pre_contact = (1.20, 1.48)

    draw_tracks(d, height, vss_port=False)

    # P strip with the narrow equalizer neck
    d.box(ACTIV, strip_left, bottom, neck_left, top)
    d.box(ACTIV, neck_left, equalizer[0], mirrored(neck_left), equalizer[1])
    d.box(ACTIV, mirrored(neck_left), bottom, mirrored(strip_left), top)
    for x in (supply_contact, bit_contact, mirrored(bit_contact), mirrored(supply_contact)):
        d.contact(x, centre_y)

    # gates joined by a bar above the strip
    for x0 in (gate_left, CELL_WIDTH / 2 - 0.065, mirrored(gate_left + 0.13)):
        d.box(GATPOLY, x0, bottom - GATE_END, x0 + 0.13, 1.46)
    d.box(GATPOLY, 1.05, 1.33, mirrored(gate_left), 1.46)
    d.centred(GATPOLY, *pre_contact, PAD)
    d.contact(*pre_contact)

    # NWell ties beside the strip
    for x0, x1 in (tie, (mirrored(tie[1]), mirrored(tie[0]))):
        d.box(ACTIV, x0, bottom, x1, top)
        d.contact((x0 + x1) / 2, centre_y)

    # wells and implant
    d.box(NWELL, 0.35, 0.35, mirrored(0.35), top + NWELL_OVER_PACTIV)
    d.box(PSD, strip_left - PSD_OVER_PACTIV, bottom - PSD_OVER_PGATE,
          mirrored(strip_left - PSD_OVER_PACTIV), top + PSD_OVER_PGATE)

    # vddp: tie and source on Metal1, then a Metal2 bar to the centre track
    for side in (1, -1):
        def x(value):
            return value if side == 1 else mirrored(value)

        d.box(METAL1, x(tie[0] + 0.02), centre_y - 0.105, x(supply_contact + 0.13), centre_y + 0.105)
        d.centred(VIA1, x(1.10), centre_y, VIA_SIZE)
    d.box(METAL2, 0.955, centre_y - 0.1, mirrored(0.955), centre_y + 0.1)

    # bitlines: drop from the inner contacts and run out under the strip
    for side in (1, -1):
        def x(value):
            return value if side == 1 else mirrored(value)

        d.box(METAL1, x(bit_contact - 0.08), 0.25, x(bit_contact + 0.08), centre_y + 0.13)
        d.box(METAL1, x(BIT_LINE[0] - 0.045), 0.25, x(bit_contact + 0.08), 0.46)
        d.centred(VIA1, x(sum(BIT_LINE) / 2), 0.355, VIA_SIZE)

    # pre_n: gate contact up to the Metal3 line
    d.centred(METAL1, *pre_contact, 0.30, 0.31)       # 0.30 wide to reach the Metal1 minimum area
    d.centred(VIA1, *pre_contact, VIA_SIZE)
    d.box(METAL2, pre_contact[0] - 0.145, 1.27, pre_contact[0] + 0.145, 1.77)   # clear of the vddp bar
    d.centred(VIA2, *pre_contact, VIA_SIZE)
    line = (pre_contact[1] - 0.1, pre_contact[1] + 0.1)
    d.pin(METAL3, "pre_n", 0.0, line[0], CELL_WIDTH, line[1])
    return d


# WRITE DRIVER
# The two pull-down stacks run along x (W = 1.2 across the strip) with horizontal gates:
# bl contacts at the bottom, then wen, the stack node, the data gate and vss at the top.
# The inverter sits in an NWell band above, its Mdp folded into two 0.3 um fingers.
WRITE_DRIVER_HEIGHT = 2.95


def draw_write_driver(layout, labels=False):
    d = Drawing(layout, "write_driver", labels)
    height = WRITE_DRIVER_HEIGHT
    stack = (0.33, 1.53)                # left stack Activ in x
    stack_bottom, stack_top = 0.25, 1.37
    bit_row, ground_row = 0.40, 1.22
    enable_gate = (0.59, 0.72)
    data_gate = (0.90, 1.03)
    data_bar_contact = (1.76, 1.05)
    enable_contact = (CELL_WIDTH / 2, 0.40)
    enable_via = (1.73, 0.40)
    strip = (1.10, 2.42)                # Mdp fingers
    strip_bottom, strip_top, strip_y = 1.99, 2.29, 2.14
    finger_gates = (1.44, 1.95)
    pull_down = (3.04, 3.85)            # Mdn
    pull_down_gate = 3.38
    data_bar_route = 2.55               # d_b over the top of the inverter
    data_contact = (2.71, 1.65)
    data_riser = (2.56, 2.69)           # d poly from the blb stack up to the inverter
    gate_bar = (1.79, 1.92)
    ground_tie = (1.98, 2.40, 0.79, 1.34)
    well_tie = (0.59, 0.89, 1.92, 2.36)

    draw_tracks(d, height, vss_port=True)

    # pull-down stacks
    for side in (1, -1):
        def x(value):
            return value if side == 1 else mirrored(value)

        d.box(ACTIV, x(stack[0]), stack_bottom, x(stack[1]), stack_top)
        for contact_x in (0.75, 1.15):
            d.contact(x(contact_x), bit_row)
        for contact_x in (0.48, 0.88, 1.28):
            d.contact(x(contact_x), ground_row)
        d.box(METAL1, x(BIT_LINE[0] - 0.045), bit_row - 0.105, x(1.28), bit_row + 0.105)
        d.centred(VIA1, x(sum(BIT_LINE) / 2), bit_row, VIA_SIZE)
    d.box(METAL1, -0.145, ground_row - 0.105, 1.41, ground_row + 0.105)
    d.box(METAL1, 2.075, ground_row - 0.105, mirrored(-0.145), ground_row + 0.105)

    # VSS line joining both stacks. The right stack taps it at x 3.245 rather than on the
    # rail, whose vias belong to the inverter's source and the neighbour's stack.
    track_via(d, 0.0, ground_row)
    d.centred(VIA2, 0.0, ground_row, VIA_SIZE)
    d.centred(VIA1, 3.245, ground_row, VIA_SIZE)
    d.centred(METAL2, 3.245, ground_row, 0.29, 0.50)
    d.centred(VIA2, 3.245, ground_row, VIA_SIZE)
    d.box(METAL3, -0.145, ground_row - 0.1, mirrored(-0.145), ground_row + 0.1)

    # wen: one gate line through both stacks
    d.box(GATPOLY, stack[0] - GATE_END, enable_gate[0], mirrored(stack[0] - GATE_END), enable_gate[1])
    d.box(GATPOLY, enable_contact[0] - PAD / 2, 0.25, enable_contact[0] + PAD / 2, enable_gate[1])
    d.contact(*enable_contact)
    d.box(METAL1, enable_via[0] - 0.145, enable_contact[1] - 0.105, enable_contact[0] + 0.13,
          enable_contact[1] + 0.105)
    d.centred(VIA1, *enable_via, VIA_SIZE)
    d.box(METAL2, enable_via[0] - 0.1, 0.25, enable_via[0] + 0.1, 1.0)
    d.centred(VIA2, *enable_via, VIA_SIZE)
    wen_line = (enable_via[1] - 0.1, enable_via[1] + 0.1)
    d.pin(METAL3, "wen", 0.0, wen_line[0], CELL_WIDTH, wen_line[1])

    # data gates: d_b contacted beside the bl stack, d carried up on poly
    d.box(GATPOLY, stack[0] - GATE_END, data_gate[0], data_bar_contact[0] + PAD / 2, data_gate[1])
    d.box(GATPOLY, data_bar_contact[0] - PAD / 2, data_gate[0], data_bar_contact[0] + PAD / 2,
          data_gate[0] + PAD)
    d.contact(*data_bar_contact)
    d.box(GATPOLY, data_riser[0], data_gate[0], mirrored(stack[0] - GATE_END), data_gate[1])
    d.box(GATPOLY, data_riser[0], data_gate[0], data_riser[1], gate_bar[1])

    # substrate tie between the stacks, strapped to the blb stack source
    x0, x1, y0, y1 = ground_tie
    d.box(ACTIV, x0, y0, x1, y1)
    d.box(PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    d.contact((x0 + x1) / 2, 1.17)
    d.box(METAL1, 2.075, 1.04, 2.335, ground_row)

    # inverter: Mdp fingers in the NWell, Mdn beside it
    d.box(ACTIV, strip[0], strip_bottom, strip[1], strip_top)
    for contact_x in (1.25, 1.76, 2.27):
        d.contact(contact_x, strip_y)
    for gate_x in finger_gates:
        d.box(GATPOLY, gate_x, gate_bar[0], gate_x + 0.13, strip_top + GATE_END)
    d.box(ACTIV, pull_down[0], strip_bottom, pull_down[1], strip_top)
    d.contact(3.19, strip_y)
    d.contact(3.70, strip_y)
    d.box(GATPOLY, pull_down_gate, gate_bar[0], pull_down_gate + 0.13, strip_top + GATE_END)
    d.box(GATPOLY, finger_gates[0], gate_bar[0], pull_down_gate + 0.13, gate_bar[1])

    # NWell tie
    x0, x1, y0, y1 = well_tie
    d.box(ACTIV, x0, y0, x1, y1)
    d.contact((x0 + x1) / 2, strip_y)

    # wells and implant
    d.box(NWELL, 0.35, strip_bottom - NWELL_OVER_PACTIV, strip[1] + NWELL_OVER_PACTIV,
          strip_top + NWELL_OVER_PACTIV)
    d.box(PSD, strip[0] - PSD_OVER_PACTIV, strip_bottom - PSD_OVER_PGATE, strip[1] + PSD_OVER_PACTIV,
          strip_top + PSD_OVER_PGATE)

    # vddp: tie and left source through a Metal2 bar, right source straight onto the track
    d.box(METAL1, 0.61, strip_y - 0.105, 1.38, strip_y + 0.105)
    d.centred(VIA1, 1.05, strip_y, VIA_SIZE)
    d.box(METAL2, 0.905, strip_y - 0.1, CENTRE_TRACK[0], strip_y + 0.1)
    d.box(METAL1, 2.02, strip_y - 0.15, 2.47, strip_y + 0.15)   # via endcaps in y, the d_b riser is 0.18 to the left
    d.centred(VIA1, CELL_WIDTH / 2, strip_y, VIA_SIZE)

    # d_b: stack gate, Mdp drain and Mdn drain
    d.box(METAL1, 1.68, data_bar_contact[1] - 0.13, 1.84, data_bar_route + 0.08)
    d.box(METAL1, 1.68, data_bar_route - 0.08, 3.27, data_bar_route + 0.08)
    d.box(METAL1, 3.11, strip_y - 0.13, 3.27, data_bar_route + 0.08)

    # Mdn source to the right rail and down the edge to the blb stack source
    d.box(METAL1, 3.57, strip_y - 0.105, mirrored(-0.145), strip_y + 0.105)
    d.box(METAL1, mirrored(0.245), ground_row - 0.105, mirrored(-0.145), strip_y + 0.105)
    d.centred(VIA1, CELL_WIDTH, strip_y, VIA_SIZE)

    # d: contact on the riser, tapped on Metal2 for the port
    d.centred(GATPOLY, data_contact[0], data_contact[1], PAD)
    d.contact(*data_contact)
    d.box(METAL1, data_contact[0] - 0.145, data_contact[1] - 0.105, 3.00, data_contact[1] + 0.105)  # long for area
    d.centred(VIA1, *data_contact, VIA_SIZE)
    d.pin(METAL2, "d", data_contact[0] - 0.145, data_contact[1] - 0.25,
          data_contact[0] + 0.145, data_contact[1] + 0.25)
    return d


# STRIP GEOMETRY (um)
PAD_TO_GATE = 0.14              # contact to gate where the Activ widens into a pad
CONTACT_PITCH = CONT_SIZE + CONT_SPACE
VSS_LEFT, VSS_RIGHT = 0.0, CELL_WIDTH
VDDP_X = CELL_WIDTH / 2
BL_X = sum(BIT_LINE) / 2
BLB_X = mirrored(BL_X)
SN_X, SNB_X = 1.505, 2.785      # Metal2 columns of the sense nodes


class Strip:
    """A row of gates sharing diffusion, built from one edge (bottom for up=True)."""

    def __init__(self, d, x0, edge, items, up=True):
        self.d, self.edge, self.up = d, edge, up
        self.diffusions, self.gates = [], []
        x = x0
        for index, item in enumerate(items):
            if isinstance(item, tuple):
                net, width, length = item
                self.gates.append(dict(net=net, x0=x, x1=x + length, x=x + length / 2, w=width))
                x += length
                continue
            left = items[index - 1] if index > 0 else None
            right = items[index + 1] if index + 1 < len(items) else None
            height = max([0.30] + [item_[1] for item_ in (left, right) if item_])
            gaps = []
            for side in (left, right):
                if side is None:
                    gaps.append(CONT_IN_ACTIV)
                else:
                    gaps.append(PAD_TO_GATE if height > side[1] + 1e-6 else CONT_TO_GATE)
            width = gaps[0] + CONT_SIZE + gaps[1]
            self.diffusions.append(dict(net=item, x0=x, x1=x + width, x=x + gaps[0] + CONT_SIZE / 2, h=height,
                                        narrow=[side is not None and height > side[1] + 1e-6 for side in (left, right)]))
            x += width
        self.x1 = x
        self.height = max(diffusion["h"] for diffusion in self.diffusions)
        self.draw()

    def y(self, offset):
        return self.edge + offset if self.up else self.edge - offset

    def draw(self):
        d = self.d
        for gate in self.gates:
            d.box(ACTIV, gate["x0"], self.y(0), gate["x1"], self.y(gate["w"]))
        for diffusion in self.diffusions:
            x0, x1 = diffusion["x0"], diffusion["x1"]
            narrow_left, narrow_right = diffusion["narrow"]
            pad_x0 = x0 + (POLY_TO_ACTIV if narrow_left else 0.0)
            pad_x1 = x1 - (POLY_TO_ACTIV if narrow_right else 0.0)
            d.box(ACTIV, pad_x0, self.y(0), pad_x1, self.y(diffusion["h"]))
            # each gate sets the Activ height on its own side of the contact only
            for gate in self.gates:
                if abs(gate["x1"] - x0) < 1e-6:
                    d.box(ACTIV, x0, self.y(0), diffusion["x"], self.y(gate["w"]))
                elif abs(gate["x0"] - x1) < 1e-6:
                    d.box(ACTIV, diffusion["x"], self.y(0), x1, self.y(gate["w"]))
            count = max(1, int((diffusion["h"] - 2 * CONT_IN_ACTIV - CONT_SIZE) / CONTACT_PITCH + 1e-6) + 1)
            span = (count - 1) * CONTACT_PITCH + CONT_SIZE
            start = (diffusion["h"] - span) / 2
            centres = [start + CONT_SIZE / 2 + n * CONTACT_PITCH for n in range(count)]
            for offset in centres:
                d.contact(diffusion["x"], self.y(offset))
            diffusion["ends"] = (self.y(centres[0]), self.y(centres[-1]))
            # bare strap over the contacts; routes extend it
            d.box(METAL1, diffusion["x"] - 0.08, self.y(centres[0] - 0.13), diffusion["x"] + 0.08, self.y(centres[-1] + 0.13))
        for gate in self.gates:
            d.box(GATPOLY, gate["x0"], self.y(-GATE_END), gate["x1"], self.y(gate["w"] + GATE_END))

    def diffusion(self, index):
        return self.diffusions[index]

    def gate(self, index):
        return self.gates[index]

    def far_edge(self):
        return self.y(self.height)


def poly_contact(d, x, y, horizontal=True):
    """Gate contact: poly pad, contact and a Metal1 pad long in x (or in y)."""
    d.centred(GATPOLY, x, y, PAD)
    d.contact(x, y)
    if horizontal:
        d.centred(METAL1, x, y, 0.26, 0.16)
    else:
        d.centred(METAL1, x, y, 0.16, 0.26)


def via1(d, x, y, metal1=(0.21, 0.29), metal2=(0.20, 0.29)):
    d.centred(VIA1, x, y, VIA_SIZE)
    d.centred(METAL1, x, y, *metal1)
    d.centred(METAL2, x, y, *metal2)


def via2(d, x, y, metal2=(0.20, 0.29), metal3=(0.29, 0.20)):
    d.centred(VIA2, x, y, VIA_SIZE)
    d.centred(METAL2, x, y, *metal2)
    d.centred(METAL3, x, y, *metal3)


def vline(d, layer, x, y0, y1, width):
    d.box(layer, x - width / 2, y0, x + width / 2, y1)


def hline(d, layer, y, x0, x1, width):
    d.box(layer, x0, y - width / 2, x1, y + width / 2)


def wire(d, layer, width, *points):
    """Manhattan wire through the points, each segment extended by half its width."""
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        d.box(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def rail_tap(d, diffusion, left=True):
    """Strap a diffusion to the VSS rail at the cell edge, across its lowest contact."""
    y = diffusion["ends"][1]
    edge = RAIL[0] - 0.045 if left else CELL_WIDTH + RAIL[1] + 0.045
    d.box(METAL1, edge, y - 0.105, diffusion["x"], y + 0.105)
    d.centred(VIA1, VSS_LEFT if left else VSS_RIGHT, y, VIA_SIZE)


def stacked_via(d, x, y, stub=(0.29, 0.50)):
    """Via1 and Via2 on one spot, for a Metal1 node that leaves on Metal3."""
    d.centred(VIA1, x, y, VIA_SIZE)
    d.centred(VIA2, x, y, VIA_SIZE)
    d.centred(METAL1, x, y, 0.21, 0.29)
    d.centred(METAL2, x, y, *stub)
    d.centred(METAL3, x, y, 0.29, 0.20)


def substrate_tie(d, x, y):
    """P+ tap to the substrate, tall enough for the Activ and pSD minimum areas."""
    d.centred(ACTIV, x, y, PAD, 0.42)
    d.centred(PSD, x, y, 0.39, 0.66)
    d.contact(x, y)


def grow_to_minimum_area(d, spec, area, space, bounds):
    """Stretch every island of a layer below its minimum area where the extra piece stays clear."""
    layer = d.layer(spec)
    x_low, y_low, x_high, y_high = (nm(value) for value in bounds)
    merged = db.Region(d.cell.shapes(layer)).merged()
    target = area / DBU ** 2
    for polygon in list(merged.each()):
        if polygon.area() >= target:
            continue
        box = polygon.bbox()
        need_y = int(target / box.width()) - box.height() + 10
        need_x = int(target / box.height()) - box.width() + 10
        half_y, half_x = need_y // 2 + 5, need_x // 2 + 5
        # whole rectangles over the island, so the added piece leaves no notch
        candidates = [db.Box(box.left, box.bottom, box.right, box.top + need_y),
                      db.Box(box.left, box.bottom - need_y, box.right, box.top),
                      db.Box(box.left, box.bottom - half_y, box.right, box.top + half_y),
                      db.Box(box.left, box.bottom, box.right + need_x, box.top),
                      db.Box(box.left - need_x, box.bottom, box.right, box.top),
                      db.Box(box.left - half_x, box.bottom, box.right + half_x, box.top)]
        others = merged - db.Region(polygon)
        for candidate in candidates:
            candidate = db.Box(nm(candidate.left * DBU), nm(candidate.bottom * DBU),
                               nm(candidate.right * DBU), nm(candidate.top * DBU))
            if candidate.left < x_low or candidate.right > x_high or candidate.bottom < y_low or candidate.top > y_high:
                continue
            grown = db.Region(candidate) + db.Region(polygon)
            if (others & grown.sized(nm(space))).is_empty():
                d.cell.shapes(layer).insert(candidate)
                merged = (merged + db.Region(candidate)).merged()
                break


# OUTPUT STAGE
# The set_b and reset_b inverters, the output latch, the Q stage and the local sense clock, in a
# frame of their own. The caller mirrors the stage about the column's centre, so left and right
# in the comments below are swapped in the block.
OUTPUT_CUT = -12.80             # rows below this line move up to close the gap under the latch
OUTPUT_LIFT = 1.80


def draw_output_stage(layout):
    d = Drawing(layout, "sense_amp_output", False)

    # SET_B AND RESET_B INVERTERS, NMOS
    reset_b_n = Strip(d, 0.20, -10.60, ["vss", ("reset", 1.0, 0.13), "reset_b"], up=False)
    set_b_n = Strip(d, 3.28, -10.60, ["set_b", ("set", 1.0, 0.13), "vss"], up=False)
    inverter_row = -10.60 + 0.30
    gate_row = inverter_row
    for strip, column in ((reset_b_n, 0.92), (set_b_n, 3.37)):
        gate = strip.gate(0)
        d.box(GATPOLY, gate["x0"], -10.60, gate["x1"], gate_row)
        poly_contact(d, gate["x"], gate_row)
        wire(d, METAL1, 0.16, (gate["x"], gate_row), (column, gate_row))
        via1(d, column, gate_row)
    rail_tap(d, reset_b_n.diffusion(0), left=True)
    rail_tap(d, set_b_n.diffusion(1), left=False)
    for strip, column in ((reset_b_n, SN_X), (set_b_n, SNB_X)):
        drain = strip.diffusion(1 if column < VDDP_X else 0)
        wire(d, METAL1, 0.16, (drain["x"], drain["ends"][1]), (drain["x"], -12.62), (column, -12.62))
        via1(d, column, -12.62)

    # OUTPUT LATCH, NMOS
    # Two mirrored strips with their sources outside, so each reaches its own VSS rail.
    top = -15.15
    hold_n = Strip(d, 0.72, top, ["vss", ("iso_off", 1.5, 0.13), "down_hold", ("reset", 1.5, 0.13), "hold"], up=False)
    hold_b_n = Strip(d, 2.25, top, ["hold_b", ("set", 1.5, 0.13), "down_hold_b", ("iso_off", 1.5, 0.13), "vss"], up=False)
    for strip, index, left in ((hold_n, 0, True), (hold_b_n, 2, False)):
        y = strip.diffusion(index)["ends"][1]
        substrate_tie(d, 0.33 if left else CELL_WIDTH - 0.33, y)
        # The pSD runs out to the edge, where it joins the neighbouring column's tie.
        d.box(PSD, 0.0 if left else CELL_WIDTH - 0.525, y - 0.33, 0.525 if left else CELL_WIDTH, y + 0.33)
        rail_tap(d, strip.diffusion(index), left=left)
    gate_y = top + 0.29
    for gate, column in ((hold_n.gate(1), 0.92), (hold_b_n.gate(0), 3.37)):
        d.box(GATPOLY, gate["x0"], top, gate["x1"], gate_y)
        poly_contact(d, gate["x"], gate_y)
        wire(d, METAL1, 0.16, (gate["x"], gate_y), (column, gate_y))
        via1(d, column, gate_y)
    bottom_n = hold_n.far_edge()
    iso_off_y = bottom_n - 0.44
    hold_iso_off_y = iso_off_y
    d.box(GATPOLY, BL_X - 0.15, iso_off_y - 0.08, hold_b_n.gate(1)["x1"], iso_off_y + 0.08)
    for gate in (hold_n.gate(0), hold_b_n.gate(1)):
        d.box(GATPOLY, gate["x0"], iso_off_y, gate["x1"], bottom_n)
    poly_contact(d, BL_X, iso_off_y, horizontal=False)
    via1(d, BL_X, iso_off_y)

    # OUTPUT LATCH, PMOS
    top = -17.90
    hold_p = Strip(d, 0.975, top, ["hold", ("set_b", 2.0, 0.13), "up_hold", ("fire_b", 2.0, 0.13), "vddp",
                                   ("fire_b", 2.0, 0.13), "up_hold_b", ("reset_b", 2.0, 0.13), "hold_b"], up=False)
    via1(d, VDDP_X, top - 1.0)
    jog_y = -17.30
    for node, strip_n, index in ((0, hold_n, 2), (4, hold_b_n, 0)):
        x_n = strip_n.diffusion(index)["x"]
        x_p = hold_p.diffusion(node)["x"]
        wire(d, METAL1, 0.16, (x_n, strip_n.diffusion(index)["ends"][1]), (x_n, jog_y), (x_p, jog_y),
             (x_p, hold_p.diffusion(node)["ends"][0]))
    # fire_b runs over the top in poly, under the hold_b strap, out to its column
    fire_b_y = top + 0.44
    d.box(GATPOLY, hold_p.gate(1)["x0"], fire_b_y - 0.08, BLB_X + 0.15, fire_b_y + 0.08)
    for gate in (hold_p.gate(1), hold_p.gate(2)):
        d.box(GATPOLY, gate["x0"], top, gate["x1"], fire_b_y)
    poly_contact(d, BLB_X, fire_b_y, horizontal=False)
    via1(d, BLB_X, fire_b_y)

    # set_b and reset_b gates below, each bent towards the centre to clear the end straps
    bottom_p = hold_p.far_edge()
    set_b_y, reset_b_y = -20.42, -20.87
    gate = hold_p.gate(0)
    d.box(GATPOLY, gate["x0"], set_b_y, gate["x1"], bottom_p)
    d.box(GATPOLY, gate["x0"], set_b_y - 0.15, 1.635, set_b_y + 0.15)
    poly_contact(d, 1.635, set_b_y, horizontal=False)
    wire(d, METAL1, 0.16, (1.635, set_b_y), (SNB_X, set_b_y))
    via1(d, SNB_X, set_b_y)
    gate = hold_p.gate(3)
    d.box(GATPOLY, gate["x0"], reset_b_y, gate["x1"], bottom_p)
    d.box(GATPOLY, 2.655, reset_b_y - 0.15, gate["x1"], reset_b_y + 0.15)
    poly_contact(d, 2.655, reset_b_y)

    # SET_B AND RESET_B INVERTERS, PMOS
    top = -21.40
    inverters_b = Strip(d, 1.485, top, ["reset_b", ("reset", 0.5, 0.13), "vddp", ("set", 0.5, 0.13), "set_b"], up=False)
    y = inverters_b.diffusion(0)["ends"][0]
    via1(d, VDDP_X, y)
    via1(d, 1.66, y)
    via1(d, 2.63, y)
    d.box(METAL2, SN_X - 0.1, y - 0.145, 1.76, y + 0.145)
    d.box(METAL2, 2.53, y - 0.145, SNB_X + 0.1, y + 0.145)
    wire(d, METAL1, 0.16, (2.655, reset_b_y), (1.635, reset_b_y), (1.635, y))
    hold_x, hold_b_x = 1.29, CELL_WIDTH - 1.29
    wire(d, METAL1, 0.16, (hold_p.diffusion(0)["x"], hold_p.diffusion(0)["ends"][1]), (hold_p.diffusion(0)["x"], -20.05),
         (hold_x, -20.05), (hold_x, -23.82))
    wire(d, METAL1, 0.16, (hold_p.diffusion(4)["x"], hold_p.diffusion(4)["ends"][1]),
         (hold_p.diffusion(4)["x"], -21.20), (hold_b_x, -21.20), (hold_b_x, -23.40))
    gate_y = inverters_b.far_edge() - 0.30
    for gate, column in ((inverters_b.gate(0), 0.92), (inverters_b.gate(1), 3.37)):
        d.box(GATPOLY, gate["x0"], gate_y, gate["x1"], inverters_b.far_edge())
        d.box(GATPOLY, column, gate_y - 0.08, gate["x1"] if column < VDDP_X else gate["x0"], gate_y + 0.08)
        poly_contact(d, column, gate_y, horizontal=False)
        via1(d, column, gate_y)

    # fire leaves Metal3 here for its own column
    wire(d, METAL3, 0.20, (3.075, -22.75), (1.48, -22.75))

    # The NWell tie of the lower well hangs off the P4 source; pSD keeps a window over it.
    d.box(ACTIV, VDDP_X - 0.17, -22.74, VDDP_X + 0.17, -22.38)
    d.contact(VDDP_X, -22.53)
    d.box(METAL1, VDDP_X - 0.08, -22.66, VDDP_X + 0.08, inverters_b.diffusion(1)["ends"][0])
    tie_window = db.Box(nm(VDDP_X - 0.33), nm(-22.86), nm(VDDP_X + 0.33), nm(-22.20))

    # OUTPUT LATCH KEEPERS, PMOS
    top = -23.25
    keeper_p = Strip(d, 1.295, top, ["hold", ("hold_b", 0.15, 0.26), "vddp", ("hold", 0.15, 0.26), "hold_b"], up=False)
    y = keeper_p.diffusion(0)["ends"][0]
    via1(d, VDDP_X, y)
    wire(d, METAL1, 0.16, (0.92, y), (keeper_p.diffusion(0)["x"], y))
    via1(d, 0.92, y)
    wire(d, METAL1, 0.16, (keeper_p.diffusion(2)["x"], y), (hold_b_x, y))
    via1(d, 2.96, y)
    hold_b_y, hold_y = top + 0.27, top - 0.57
    gate = keeper_p.gate(0)
    d.box(GATPOLY, gate["x0"], hold_b_y, gate["x1"], top)
    poly_contact(d, gate["x"], hold_b_y)
    wire(d, METAL1, 0.16, (gate["x"], hold_b_y), (hold_b_x, hold_b_y))
    gate = keeper_p.gate(1)
    d.box(GATPOLY, gate["x0"], hold_y, gate["x1"], top - 0.15)
    poly_contact(d, gate["x"], hold_y)
    wire(d, METAL1, 0.16, (hold_x, hold_y), (gate["x"], hold_y))

    # Q STAGE, PMOS
    top = -25.34
    q_p = Strip(d, 0.975, top, ["q", ("hold_b", 2.0, 0.13), "q_s", ("iso", 2.0, 0.13), "vddp",
                                ("iso", 2.0, 0.13), "q_s", ("hold_b", 2.0, 0.13), "q"], up=False)
    via1(d, VDDP_X, top - 1.0)
    link_y = top + 0.28
    wire(d, METAL1, 0.16, (1.635, q_p.diffusion(1)["ends"][0]), (1.635, link_y), (2.655, link_y),
         (2.655, q_p.diffusion(3)["ends"][0]))

    # iso over the inner gates, hold_b over the outer ones, one bar above the other
    iso_y, hold_b_top = top + 0.62, top + 1.09
    d.box(GATPOLY, q_p.gate(1)["x0"], iso_y - 0.15, q_p.gate(2)["x1"], iso_y + 0.15)
    for gate in (q_p.gate(1), q_p.gate(2)):
        d.box(GATPOLY, gate["x0"], top, gate["x1"], iso_y)
    poly_contact(d, VDDP_X, iso_y)
    wire(d, METAL1, 0.16, (VDDP_X, iso_y), (3.37, iso_y))
    stacked_via(d, 3.37, iso_y, stub=(0.20, 0.74))
    hline(d, METAL3, iso_y, 0.0, CELL_WIDTH, 0.20)
    d.box(GATPOLY, q_p.gate(0)["x0"], hold_b_top - 0.08, 3.11, hold_b_top + 0.08)
    for gate in (q_p.gate(0), q_p.gate(3)):
        d.box(GATPOLY, gate["x0"], top, gate["x1"], hold_b_top)
    poly_contact(d, 2.96, hold_b_top, horizontal=False)
    via1(d, 2.96, hold_b_top)

    # Q STAGE, NMOS
    # Two mirrored halves under the outer PMOS fingers, so the hold_b gates run straight down.
    top = q_p.far_edge() - 0.62
    q_n_left = Strip(d, 0.975, top, ["q", ("hold_b", 1.0, 0.13), "vss"], up=False)
    q_n_right = Strip(d, 2.505, top, ["vss", ("hold_b", 1.0, 0.13), "q"], up=False)
    for gate in (q_p.gate(0), q_p.gate(3)):
        d.box(GATPOLY, gate["x0"], top, gate["x1"], q_p.far_edge())
    q_y = q_p.far_edge() - 0.30
    for strip_p, index_p, strip_n, index_n in ((q_p, 0, q_n_left, 0), (q_p, 4, q_n_right, 1)):
        x = strip_p.diffusion(index_p)["x"]
        wire(d, METAL1, 0.16, (x, strip_p.diffusion(index_p)["ends"][1]), (x, strip_n.diffusion(index_n)["ends"][0]))
    wire(d, METAL1, 0.16, (1.125, q_y), (3.37, q_y))
    via1(d, 3.37, q_y)
    d.box(METAL1, 3.085, q_y - 0.145, 3.475, q_y + 0.145)

    # SUBSTRATE TIE ROW
    tie_y = q_n_left.far_edge() - 0.50
    d.box(ACTIV, 0.30, tie_y - 0.15, CELL_WIDTH - 0.30, tie_y + 0.15)
    d.box(PSD, 0.27, tie_y - 0.18, CELL_WIDTH - 0.27, tie_y + 0.18)
    for index in range(8):
        d.contact(0.45 + index * 0.48, tie_y)
    d.box(METAL1, RAIL[0] - 0.045, tie_y - 0.105, CELL_WIDTH + RAIL[1] + 0.045, tie_y + 0.105)
    for x in (VSS_LEFT, VSS_RIGHT):
        d.centred(VIA1, x, tie_y, VIA_SIZE)
    for strip, index in ((q_n_left, 1), (q_n_right, 0)):
        x = strip.diffusion(index)["x"]
        wire(d, METAL1, 0.16, (x, strip.diffusion(index)["ends"][1]), (x, tie_y))

    # KEEPERS AND CLEAR, NMOS
    top = tie_y - 0.49
    keeper_n = Strip(d, 0.30, top, ["vss", ("iso", 0.15, 0.13), "hold", ("hold_b", 0.15, 0.26), "vss",
                                    ("hold", 0.15, 0.26), "hold_b"], up=False)
    keeper_q = Strip(d, 2.78, top, ["vss", ("iso", 0.15, 0.13), "q"], up=False)
    y = keeper_n.diffusion(0)["ends"][0]
    for strip, index in ((keeper_n, 0), (keeper_n, 2), (keeper_q, 0)):
        x = strip.diffusion(index)["x"]
        wire(d, METAL1, 0.16, (x, y), (x, tie_y))
    via1(d, 0.92, y)
    via1(d, 3.37, y)
    keeper_row_y = y
    levels = [keeper_n.far_edge() - offset for offset in (0.32, 0.72, 1.15)]
    gate = keeper_n.gate(1)
    d.box(GATPOLY, gate["x0"], levels[0], gate["x1"], top - 0.15)
    poly_contact(d, gate["x"], levels[0], horizontal=False)
    x = keeper_n.diffusion(3)["x"]
    wire(d, METAL1, 0.16, (gate["x"], levels[0]), (2.96, levels[0]))
    wire(d, METAL1, 0.16, (x, y), (x, levels[0]))
    via1(d, 2.96, levels[0])
    gate = keeper_n.gate(2)
    d.box(GATPOLY, gate["x0"], levels[1], gate["x1"], top - 0.15)
    poly_contact(d, gate["x"], levels[1])
    wire(d, METAL1, 0.16, (0.92, levels[1]), (gate["x"], levels[1]))
    via1(d, 0.92, levels[1])
    iso_bottom = levels[2]
    d.box(GATPOLY, keeper_n.gate(0)["x0"], iso_bottom - 0.08, 3.52, iso_bottom + 0.08)
    for gate in (keeper_n.gate(0), keeper_q.gate(0)):
        d.box(GATPOLY, gate["x0"], iso_bottom, gate["x1"], top - 0.15)
    poly_contact(d, 3.37, iso_bottom, horizontal=False)
    stacked_via(d, 3.37, iso_bottom, stub=(0.20, 0.74))
    d.box(METAL3, 3.27, iso_bottom, 3.47, iso_y)

    # LOCAL SENSE CLOCK
    # The NMOS row sits under a VSS strap and ties its sources up to it. The PMOS rows below share
    # one sae_b poly spine with the NMOS NOR input, and every output drops onto its own column.
    strap_y = -31.89
    d.box(METAL1, RAIL[0] - 0.045, strap_y - 0.105, CELL_WIDTH + RAIL[1] + 0.045, strap_y + 0.105)
    for x in (VSS_LEFT, VSS_RIGHT):
        d.centred(VIA1, x, strap_y, VIA_SIZE)
    top = -32.16
    clock_nl = Strip(d, 0.405, top, ["iso_off", ("sae_b", 0.3, 0.13), "vss", ("fire_b", 0.2, 0.13), "fire",
                                     ("sae_b", 0.4, 0.13), "vss"], up=False)
    clock_nr = Strip(d, 2.61, top, ["sae_b", ("sae", 0.8, 0.13), "vss", ("iso_off", 0.8, 0.13), "fire_b"], up=False)
    for strip, index in ((clock_nl, 1), (clock_nl, 3), (clock_nr, 1)):
        x = strip.diffusion(index)["x"]
        wire(d, METAL1, 0.16, (x, strip.diffusion(index)["ends"][0]), (x, strap_y))
    x = clock_nl.diffusion(0)["x"]
    wire(d, METAL1, 0.16, (x, clock_nl.diffusion(0)["ends"][0]), (x, -32.62))
    via1(d, BL_X, -32.62)
    y = clock_nl.diffusion(2)["ends"][0]
    via1(d, 1.635, y)
    d.box(METAL2, 1.23, y - 0.145, 1.735, y + 0.145)
    y = clock_nr.diffusion(0)["ends"][0]
    via1(d, 2.76, y)
    d.box(METAL2, 2.66, y - 0.145, 3.06, y + 0.145)
    via1(d, BLB_X, y)

    # clock gate levels under the NMOS row, top to bottom
    clock_fire_b_y, sae_b_y, sae_y, iso_off_y2 = -33.12, -33.60, -34.02, -34.43
    gate = clock_nl.gate(1)
    d.box(GATPOLY, gate["x0"], clock_fire_b_y, gate["x1"], top - 0.2)
    poly_contact(d, gate["x"], clock_fire_b_y)
    wire(d, METAL1, 0.16, (gate["x"], clock_fire_b_y), (BLB_X, clock_fire_b_y))
    via1(d, BLB_X, clock_fire_b_y)
    d.box(METAL1, BLB_X - 0.08, clock_fire_b_y, BLB_X + 0.08, clock_nr.diffusion(2)["ends"][1])
    d.box(GATPOLY, clock_nl.gate(0)["x0"], sae_b_y - 0.08, clock_nl.gate(2)["x1"], sae_b_y + 0.08)
    d.box(GATPOLY, clock_nl.gate(0)["x0"], sae_b_y, clock_nl.gate(0)["x1"], top - 0.3)
    d.box(GATPOLY, clock_nl.gate(2)["x0"], sae_b_y, clock_nl.gate(2)["x1"], top - 0.4)
    poly_contact(d, 1.35, sae_b_y)
    wire(d, METAL1, 0.16, (1.35, sae_b_y), (2.96, sae_b_y))
    via1(d, 2.96, sae_b_y)
    gate = clock_nr.gate(0)
    d.box(GATPOLY, gate["x0"], sae_y, gate["x1"], clock_nr.far_edge())
    poly_contact(d, gate["x"], sae_y)
    wire(d, METAL1, 0.16, (gate["x"], sae_y), (3.37, sae_y))
    stacked_via(d, 3.37, sae_y, stub=(0.20, 0.74))
    hline(d, METAL3, sae_y, 0.0, CELL_WIDTH, 0.20)
    gate = clock_nr.gate(1)
    d.box(GATPOLY, 2.365, iso_off_y2 - 0.08, gate["x1"], iso_off_y2 + 0.08)
    d.box(GATPOLY, gate["x0"], iso_off_y2, gate["x1"], clock_nr.far_edge())
    poly_contact(d, 2.55, iso_off_y2)
    wire(d, METAL1, 0.16, (BL_X, iso_off_y2), (2.55, iso_off_y2))
    via1(d, BL_X, iso_off_y2)

    # inverters sae_b to iso_off and iso_off to fire_b, PMOS
    top = -34.70
    clock_pa = Strip(d, 1.485, top, ["iso_off", ("sae_b", 1.5, 0.13), "vddp", ("iso_off", 0.3, 0.13), "fire_b"], up=False)
    via1(d, VDDP_X, top - 0.75)
    wire(d, METAL1, 0.16, (BL_X, -35.18), (1.635, -35.18))
    via1(d, BL_X, -35.18)
    y = clock_pa.diffusion(2)["ends"][0]
    wire(d, METAL1, 0.16, (clock_pa.diffusion(2)["x"], y), (BLB_X, y))
    via1(d, BLB_X, y)
    spine = clock_pa.gate(0)
    d.box(GATPOLY, spine["x0"], top, spine["x1"], sae_b_y)
    d.box(GATPOLY, 2.365, top, 2.495, iso_off_y2)

    # NOR and the sae to sae_b inverter, PMOS
    fire_b_y2, sae_y2 = -36.43, -36.85
    top = -37.10
    clock_pb = Strip(d, 0.975, top, ["fire", ("fire_b", 1.2, 0.13), "fire_s", ("sae_b", 1.2, 0.13), "vddp",
                                     ("sae", 0.3, 0.13), "sae_b"], up=False)
    d.box(GATPOLY, spine["x0"], top, spine["x1"], clock_pa.far_edge())
    via1(d, VDDP_X, top - 0.45)
    y = clock_pb.diffusion(0)["ends"][0]
    via1(d, 1.125, y)
    d.box(METAL2, 1.025, y - 0.145, 1.63, y + 0.145)
    # sae_b drops below its short diffusion, clear of the sae contact above
    x, y = clock_pb.diffusion(3)["x"], clock_pb.diffusion(3)["ends"][0] - 0.30
    wire(d, METAL1, 0.16, (x, y + 0.30), (x, y))
    via1(d, 2.96, y)
    d.box(METAL1, x - 0.08, y - 0.145, 3.065, y + 0.145)
    sae_b_bottom = y
    gate = clock_pb.gate(0)
    d.box(GATPOLY, gate["x0"], top, gate["x1"], fire_b_y2)
    poly_contact(d, gate["x"], fire_b_y2)
    wire(d, METAL1, 0.16, (gate["x"], fire_b_y2), (BLB_X, fire_b_y2))
    via1(d, BLB_X, fire_b_y2)
    gate = clock_pb.gate(2)
    d.box(GATPOLY, gate["x0"], top, gate["x1"], sae_y2)
    poly_contact(d, gate["x"], sae_y2)
    wire(d, METAL1, 0.16, (gate["x"], sae_y2), (3.37, sae_y2))
    via1(d, 3.37, sae_y2)

    # NWell tie of the clock well, strapped to the NOR source
    d.centred(ACTIV, 3.35, -38.00, PAD, 0.42)
    d.contact(3.35, -38.00)
    wire(d, METAL1, 0.16, (VDDP_X, -38.00), (3.35, -38.00))
    d.centred(METAL1, 3.35, -38.00, 0.26, 0.16)

    # COLUMNS
    d.box(METAL2, SN_X - 0.1, inverters_b.diffusion(0)["ends"][0], SN_X + 0.1, -12.475)
    d.box(METAL2, SNB_X - 0.1, inverters_b.diffusion(0)["ends"][0], SNB_X + 0.1, -12.475)
    d.box(METAL2, BL_X - 0.1, -35.18 - 0.145, BL_X + 0.1, -32.155)
    d.box(METAL2, BL_X - 0.1, iso_y - 0.60, BL_X + 0.1, iso_y + 0.60)
    d.centred(METAL2, BL_X, hold_iso_off_y, 0.20, 0.74)
    d.box(METAL2, 0.82, -22.345, 1.02, -10.155)
    d.box(METAL2, 3.27, -22.345, 3.47, -10.155)
    fire_b_turn = iso_bottom + 0.55
    d.box(METAL2, BLB_X - 0.1, fire_b_y2 - 0.145, BLB_X + 0.1, fire_b_turn + 0.145)
    d.box(METAL2, BLB_X - 0.1, iso_y - 0.60, BLB_X + 0.1, iso_y + 0.60)
    d.centred(METAL2, BLB_X, fire_b_y, 0.20, 0.74)
    d.box(METAL3, BLB_X - 0.1, iso_y + 0.31, BLB_X + 0.1, fire_b_y + 0.145)
    d.box(METAL3, BLB_X - 0.1, fire_b_turn - 0.145, BLB_X + 0.1, iso_y - 0.31)
    for y in (fire_b_y, iso_y + 0.455, iso_y - 0.455, fire_b_turn):
        d.centred(VIA2, BLB_X, y, VIA_SIZE)
    d.box(METAL2, 0.82, levels[1] - 0.145, 1.02, -23.40)
    d.box(METAL2, 2.86, levels[0] - 0.145, 3.06, -23.40)
    d.box(METAL2, 3.27, keeper_row_y - 0.145, 3.47, q_y)
    fire_top = clock_nl.diffusion(2)["ends"][0]
    d.box(METAL2, 1.43, clock_pb.diffusion(0)["ends"][0] - 0.145, 1.63, fire_top + 0.145)
    d.box(METAL2, 1.43, iso_y - 0.60, 1.63, iso_y + 0.60)
    d.box(METAL3, 1.43, iso_y + 0.31, 1.63, -22.75)
    d.box(METAL3, 1.43, fire_top - 0.145, 1.63, iso_y - 0.31)
    for y in (iso_y + 0.455, iso_y - 0.455, fire_top):
        d.centred(VIA2, 1.53, y, VIA_SIZE)
    d.box(METAL2, 2.86, sae_b_bottom - 0.145, 3.06, clock_nr.diffusion(0)["ends"][0])
    d.box(METAL2, 3.27, sae_y2 - 0.145, 3.47, sae_y)

    # WELLS
    psd = db.Region()
    d.box(NWELL, 0.35, q_p.far_edge() - 0.31, CELL_WIDTH - 0.35, -17.28)
    d.box(NWELL, 0.35, clock_pb.far_edge() - 0.31, CELL_WIDTH - 0.35, -34.0)
    psd += db.Region(db.Box(nm(0.48), nm(q_p.far_edge() - 0.30), nm(CELL_WIDTH - 0.48), nm(-17.35))) - db.Region(tie_window)
    psd += db.Region(db.Box(nm(0.48), nm(clock_pb.far_edge() - 0.30), nm(3.17), nm(-34.30)))
    d.cell.shapes(d.layer(PSD)).insert(psd)

    # CLOSE UP
    # Shapes under the cut move up and the columns that cross it get shorter.
    cut, lift = nm(OUTPUT_CUT), nm(OUTPUT_LIFT)
    for layer_index in layout.layer_indexes():
        shapes = d.cell.shapes(layer_index)
        for shape in list(shapes.each()):
            box = shape.bbox()
            if box.top <= cut:
                shapes.transform(shape, db.Trans(0, lift))
            elif box.bottom < cut:
                assert shape.is_box() and box.bottom + lift < cut
                shape.box = db.Box(box.left, box.bottom + lift, box.right, box.top)
    lift = OUTPUT_LIFT
    d.pins = {"q": (3.27, q_y - 0.40 + lift, 3.47, q_y + lift), "iso": iso_y + lift, "sae": sae_y + lift,
              "iso_off": hold_iso_off_y + lift, "iso_off_clock": -32.30 + lift, "set": (3.37, inverter_row),
              "reset": (0.92, inverter_row), "fire": (3.075, -22.75 + lift), "bottom": -39.00 + lift}
    return d


def draw_sense_amp(layout, labels=False):
    d = Drawing(layout, "sense_amp", labels)

    # LATCH CORE
    # Two PMOS rows with the isolation outside and the pull-ups inside sit over two NMOS rows with
    # the tail fingers outside and the pull-downs inside. Each pair of rows is a cross-quad, and
    # the sn and snb wiring is drawn so that the two nodes carry the same load. Shapes are drawn
    # from the top edge at y = 0 downwards and shifted up at the end.
    row1_top, row2_top, row_a_top, row_b_top = -1.32, -2.57, -3.69, -5.59
    row1 = Strip(d, 0.845, row1_top, ["bl", ("iso_off", 0.5, 0.13), "sn", ("snb", 0.5, 0.26), "vddp",
                                      ("sn", 0.5, 0.26), "snb", ("iso_off", 0.5, 0.13), "blb"], up=False)
    row2 = Strip(d, 0.845, row2_top, ["blb", ("iso_off", 0.5, 0.13), "snb", ("sn", 0.5, 0.26), "vddp",
                                      ("snb", 0.5, 0.26), "sn", ("iso_off", 0.5, 0.13), "bl"], up=False)
    row_a = (Strip(d, 0.405, row_a_top, ["vss", ("fire", 0.3, 0.13), "tail", ("sn", 1.0, 0.26), "snb"], up=False),
             Strip(d, 2.405, row_a_top, ["sn", ("snb", 1.0, 0.26), "tail", ("fire", 0.3, 0.13), "vss"], up=False))
    row_b = (Strip(d, 0.405, row_b_top, ["vss", ("fire", 0.3, 0.13), "tail", ("snb", 1.0, 0.26), "sn"], up=False),
             Strip(d, 2.405, row_b_top, ["snb", ("sn", 1.0, 0.26), "tail", ("fire", 0.3, 0.13), "vss"], up=False))
    p_left, p_right = row1.diffusion(1)["x"], row1.diffusion(3)["x"]
    p_gate1, p_gate2 = row1.gate(1), row1.gate(2)
    n_left, n_right = row_a[0].diffusion(2)["x"], row_a[1].diffusion(0)["x"]
    row1_mid, row2_mid = row1_top - 0.25, row2_top - 0.25
    row_a_mid, row_b_mid = row_a_top - 0.5, row_b_top - 0.5
    row1_bottom, row2_bottom = row1_top - 0.5, row2_top - 0.5
    row_a_bottom, row_b_bottom = row_a_top - 1.0, row_b_top - 1.0

    # above row 1: its snb gate, its snb drain and the snb column
    snb_y = row1_top + 0.25
    d.box(GATPOLY, p_gate1["x0"], row1_top, p_gate1["x1"], snb_y)
    poly_contact(d, p_gate1["x"], snb_y)
    hline(d, METAL1, snb_y, p_left - 0.145, p_right + 0.08, 0.21)
    vline(d, METAL1, p_right, row1_mid, snb_y, 0.16)
    via1(d, p_left, snb_y)

    # between the PMOS rows: every sn terminal of both rows
    low, high = row2_top + 0.22, row1_bottom - 0.22
    d.box(GATPOLY, row2.gate(1)["x0"], row2_top, row2.gate(1)["x1"], low)
    poly_contact(d, p_gate1["x"], low)
    d.box(GATPOLY, p_gate2["x0"], high, p_gate2["x1"], row1_bottom)
    poly_contact(d, p_gate2["x"], high)
    wire(d, METAL1, 0.16, (p_left, row1_mid), (p_left, low), (VDDP_X, low), (VDDP_X, high), (p_right, high),
         (p_right, row2_mid))

    # well gap: the gates jog onto the NMOS columns, the drains change over on Metal2
    jog_y = row_a_top + 0.15
    for p_gate, n_gate in ((row2.gate(1), row_a[0].gate(1)), (row2.gate(2), row_a[1].gate(0))):
        d.box(GATPOLY, p_gate["x0"], jog_y - 0.08, p_gate["x1"], row2_bottom)
        d.box(GATPOLY, min(p_gate["x0"], n_gate["x0"]), jog_y - 0.08, max(p_gate["x1"], n_gate["x1"]), jog_y + 0.08)
        d.box(GATPOLY, n_gate["x0"], row_a_top, n_gate["x1"], jog_y + 0.08)
    for p_x, n_x in ((p_left, n_left), (p_right, n_right)):
        via1(d, p_x, row2_mid)
        via1(d, n_x, row_a_mid)
        d.box(METAL2, p_x - 0.1, row_a_mid, p_x + 0.1, row2_mid)
        d.box(METAL2, min(p_x, n_x) - 0.1, row_a_mid - 0.145, max(p_x, n_x) + 0.1, row_a_mid + 0.145)

    # tail: both outer diffusions of both NMOS rows, joined across the well gap
    tail_left, tail_right = row_a[0].diffusion(1)["x"], row_a[1].diffusion(1)["x"]
    tail_y = row_a_top + 0.34
    wire(d, METAL1, 0.16, (tail_left, row_b_mid), (tail_left, tail_y), (tail_right, tail_y), (tail_right, row_b_mid))

    # between the NMOS rows: every snb terminal of both rows
    low, high = row_b_top + 0.29, row_a_bottom - 0.29
    left_gate, right_gate = row_b[0].gate(1), row_a[1].gate(0)
    left_x, right_x = left_gate["x"] + 0.04, right_gate["x"] - 0.04
    d.box(GATPOLY, left_gate["x0"], row_b_top, left_gate["x1"], low)
    d.centred(GATPOLY, left_x, low, PAD)
    d.box(GATPOLY, right_gate["x0"], high, right_gate["x1"], row_a_bottom)
    d.centred(GATPOLY, right_x, high, PAD)
    for x, y in ((left_x, low), (right_x, high)):
        d.contact(x, y)
        d.centred(METAL1, x, y, 0.16, 0.26)
    wire(d, METAL1, 0.16, (n_left, row_a_mid), (n_left, low))
    wire(d, METAL1, 0.16, (n_left, low), (n_right, low))
    wire(d, METAL1, 0.16, (n_right, row_b_mid), (n_right, high))
    d.box(METAL1, left_x - 0.08, low - 0.13, n_left + 0.08, low + 0.13)
    d.box(METAL1, n_right - 0.08, high - 0.13, right_x + 0.08, high + 0.13)

    # under row B: its sn drain and sn gate, down the sn column
    sn_y = row_b_bottom - 0.255
    sn_gate = row_b[1].gate(0)
    contact_x = sn_gate["x"] - 0.04
    d.centred(GATPOLY, contact_x, sn_y, PAD)
    d.contact(contact_x, sn_y)
    hline(d, METAL1, sn_y, n_left - 0.08, contact_x + 0.13, 0.21)
    vline(d, METAL1, n_left, row_b_mid, sn_y, 0.16)
    via1(d, p_right, sn_y, metal1=(0.29, 0.21))
    d.box(METAL2, p_right - 0.1, row2_mid, p_right + 0.1, -1.90)  # stub that matches the longer snb column
    d.box(METAL2, p_right - 0.1, sn_y, p_right + 0.1, row_a_mid)

    # ISOLATION GATES
    iso_y = -0.40
    for gate in (row1.gate(0), row1.gate(3)):
        d.box(GATPOLY, gate["x0"], row2_top, gate["x1"], row1_top)
        d.box(GATPOLY, gate["x0"], row1_top, gate["x1"], iso_y)
        poly_contact(d, gate["x"], iso_y)
    hline(d, METAL1, iso_y, 0.775, row1.gate(3)["x"] + 0.13, 0.16)
    via1(d, 0.92, iso_y)

    # BITLINES
    # Row 1 reaches both tracks directly. Row 2 has them swapped and crosses over on Metal3; the
    # BL track stops above the BLB stub on its own track position.
    for x, track in ((row1.diffusion(0)["x"], BL_X), (row1.diffusion(4)["x"], BLB_X)):
        hline(d, METAL1, row1_mid, min(x, track) - 0.08, max(x, track) + 0.08, 0.16)
        track_via(d, track, row1_mid)
    x = row2.diffusion(0)["x"]
    hline(d, METAL1, row2_mid, BL_X - 0.145, x + 0.08, 0.21)
    d.centred(VIA1, BL_X, row2_mid, VIA_SIZE)
    via2(d, BL_X, row2_mid)
    hline(d, METAL3, row2_mid, BL_X - 0.145, BLB_X + 0.145, 0.20)
    via2(d, BLB_X, row2_mid)
    crossing_y = row2_mid + 0.52
    x = row2.diffusion(4)["x"]
    via1(d, x, row2_mid)
    d.box(METAL2, x - 0.1, row2_mid, x + 0.1, crossing_y)
    via2(d, x, crossing_y)
    hline(d, METAL3, crossing_y, BL_X - 0.145, x + 0.145, 0.20)
    via2(d, BL_X, crossing_y)
    d.box(METAL2, BL_X - 0.1, row2_mid - 0.58, BL_X + 0.1, row2_mid)
    bl_bottom = crossing_y - 0.145
    blb_bottom = row2_mid - 0.145

    # NWell tie of the upper well, on Metal2 to the VDDP track
    tie = (3.40, row1_top + 0.48)
    d.centred(ACTIV, tie[0], tie[1], 0.42, 0.30)
    d.contact(*tie)
    d.box(METAL1, 3.135, tie[1] - 0.105, tie[0] + 0.13, tie[1] + 0.105)
    d.centred(VIA1, 3.28, tie[1], VIA_SIZE)
    d.box(METAL2, VDDP_X, tie[1] - 0.1, 3.425, tie[1] + 0.1)
    for row in (row1, row2):
        via1(d, VDDP_X, row.diffusion(2)["ends"][0])

    # SET AND RESET INVERTERS
    # NMOS under row B and PMOS under those, on the gates of row B, so the inverters take their
    # inputs straight from the latch.
    fire_y = sn_y - 0.105 - 0.18 - 0.08 - 0.20
    n0_top = fire_y - 0.24
    n0 = (Strip(d, 0.975, n0_top, ["vss", ("snb", 0.6, 0.13), "set"], up=False),
          Strip(d, 2.505, n0_top, ["reset", ("sn", 0.6, 0.13), "vss"], up=False))
    p0_top = n0_top - 0.6 - 0.62
    p0 = Strip(d, 1.485, p0_top, ["set", ("snb", 1.0, 0.13), "vddp", ("sn", 1.0, 0.13), "reset"], up=False)
    for gate in (row_b[0].gate(1), row_b[1].gate(0)):
        d.box(GATPOLY, gate["x0"], n0_top + 0.10, gate["x1"], row_b_bottom)
    well_y = n0_top - 0.6 - 0.31
    for n_gate, p_gate in ((n0[0].gate(0), p0.gate(0)), (n0[1].gate(0), p0.gate(1))):
        d.box(GATPOLY, n_gate["x0"], well_y - 0.08, n_gate["x1"], n0_top - 0.6)
        d.box(GATPOLY, min(n_gate["x0"], p_gate["x0"]), well_y - 0.08, max(n_gate["x1"], p_gate["x1"]), well_y + 0.08)
        d.box(GATPOLY, p_gate["x0"], p0_top, p_gate["x1"], well_y + 0.08)
    for x in (p0.diffusion(0)["x"], p0.diffusion(2)["x"]):
        vline(d, METAL1, x, p0_top - 0.5, n0_top - 0.3, 0.16)
    via1(d, VDDP_X, p0.diffusion(1)["ends"][0])
    n0_mid = n0_top - 0.3
    rail_tap(d, n0[0].diffusion(0), left=True)
    rail_tap(d, n0[1].diffusion(1), left=False)
    for x in (0.33, CELL_WIDTH - 0.33):
        substrate_tie(d, x, n0_mid)
        d.box(PSD, 0.0 if x < VDDP_X else CELL_WIDTH - 0.525, n0_mid - 0.33, 0.525 if x < VDDP_X else CELL_WIDTH,
              n0_mid + 0.33)

    # fire: both finger columns of both rows, on one line under the latch
    for gate in (row_b[0].gate(0), row_b[1].gate(1)):
        d.box(GATPOLY, gate["x0"], row_a_top - 0.3, gate["x1"], row_b_top)
        d.box(GATPOLY, gate["x0"], fire_y, gate["x1"], row_b_top - 0.3)
        poly_contact(d, gate["x"], fire_y)
    hline(d, METAL1, fire_y, row_b[0].gate(0)["x"] - 0.13, row_b[1].gate(1)["x"] + 0.13, 0.16)
    for strip, index, left in ((row_a[0], 0, True), (row_b[0], 0, True), (row_a[1], 2, False), (row_b[1], 2, False)):
        rail_tap(d, strip.diffusion(index), left=left)

    # OUTPUT STAGE AND LOCAL SENSE CLOCK
    # The stage is mirrored so that its set input lands on the left, next to the set inverter.
    output = draw_output_stage(layout)
    d.cell.insert(db.CellInstArray(output.cell.cell_index(), db.Trans(2, True, nm(CELL_WIDTH), 0)))
    d.cell.flatten(True)
    for x, name in ((p0.diffusion(0)["x"], "set"), (p0.diffusion(2)["x"], "reset")):
        column, y = output.pins[name]
        wire(d, METAL1, 0.16, (x, p0_top - 0.5), (x, y), (CELL_WIDTH - column, y))

    # iso_off crosses to the right edge above the NMOS rows and runs down on Metal3, clear of
    # the reset column and the rail
    hop_y = -3.60
    for x in (0.92, BLB_X):
        via2(d, x, hop_y)
    hline(d, METAL3, hop_y, 0.92 - 0.145, BLB_X + 0.145, 0.20)
    d.box(METAL2, BLB_X - 0.1, hop_y - 0.30, BLB_X + 0.1, hop_y + 0.425)
    iso = output.pins["iso"]
    d.box(METAL3, BLB_X - 0.1, iso + 0.31, BLB_X + 0.1, hop_y)
    clock = output.pins["iso_off_clock"]
    d.box(METAL3, BLB_X - 0.1, clock - 0.145, BLB_X + 0.1, iso - 0.31)
    for y in (output.pins["iso_off"], iso + 0.455, iso - 0.455, clock):
        d.centred(VIA2, BLB_X, y, VIA_SIZE)
    d.centred(METAL2, BLB_X, output.pins["iso_off"], 0.20, 0.74)
    x, y = output.pins["fire"]
    fire_x = CELL_WIDTH - x
    d.box(METAL3, fire_x - 0.1, y - 0.10, fire_x + 0.1, fire_y)
    stacked_via(d, fire_x, fire_y, stub=(0.20, 0.74))

    # NWell tie of the set and reset well, on Metal2 to the VDDP track
    tie = (0.87, p0_top - 0.5)
    d.centred(ACTIV, tie[0], tie[1], 0.42, 0.30)
    d.contact(*tie)
    d.centred(VIA1, tie[0], tie[1], VIA_SIZE)
    d.centred(METAL1, tie[0], tie[1], 0.29, 0.21)
    d.box(METAL2, tie[0] - 0.145, tie[1] - 0.1, VDDP_X, tie[1] + 0.1)
    bottom = output.pins["bottom"]

    # RAILS AND TRACKS
    d.box(METAL2, RAIL[0], bottom, RAIL[1], 0.0)
    d.box(METAL2, CELL_WIDTH + RAIL[0], bottom, CELL_WIDTH + RAIL[1], 0.0)
    d.box(METAL2, VDDP_X - 0.1, bottom, VDDP_X + 0.1, 0.0)
    d.box(METAL2, BL_X - 0.1, bl_bottom, BL_X + 0.1, 0.0)
    d.box(METAL2, BLB_X - 0.1, blb_bottom, BLB_X + 0.1, 0.0)
    d.box(METAL2, p_left - 0.1, row2_mid, p_left + 0.1, snb_y)
    d.box(METAL2, 0.82, hop_y, 1.02, iso_y)

    # WELLS
    d.box(NWELL, 0.35, row2_bottom - 0.31, CELL_WIDTH - 0.35, -0.35)
    d.box(NWELL, 0.35, p0_top - 1.0 - 0.31, CELL_WIDTH - 0.35, well_y)
    psd = db.Region(db.Box(nm(0.665), nm(row2_bottom - 0.30), nm(CELL_WIDTH - 0.665), nm(row1_top + 0.30)))
    psd += db.Region(db.Box(nm(1.125), nm(p0_top - 1.30), nm(CELL_WIDTH - 1.125), nm(p0_top + 0.30)))
    d.cell.shapes(d.layer(PSD)).insert(psd)

    # MINIMUM AREAS
    grow_to_minimum_area(d, METAL1, 0.09, 0.18, (0.15, bottom + 0.25, CELL_WIDTH - 0.15, -0.25))

    # PORTS
    d.pin(METAL2, "bl", BL_X - 0.1, -0.25, BL_X + 0.1, 0.0)
    d.pin(METAL2, "blb", BLB_X - 0.1, -0.25, BLB_X + 0.1, 0.0)
    d.pin(METAL2, "vddp", VDDP_X - 0.1, -0.25, VDDP_X + 0.1, 0.0)
    d.pin(METAL2, "vss", RAIL[0], -0.25, RAIL[1], 0.0)
    x0, y0, x1, y1 = output.pins["q"]
    d.pin(METAL2, "q", CELL_WIDTH - x1, y0, CELL_WIDTH - x0, y1)
    for name in ("iso", "sae"):
        y = output.pins[name]
        d.pin(METAL3, name, CELL_WIDTH - 0.3, y - 0.10, CELL_WIDTH, y + 0.10)

    height = -bottom
    d.cell.transform(db.Trans(0, nm(height)))
    d.ports = {name: (layer, (x0, y0 + height, x1, y1 + height))
               for name, (layer, (x0, y0, x1, y1)) in d.ports.items()}
    d.height = height
    return d


# COLUMN
WORDS = 16
ARRAY_TOP = WORDS * CELL_HEIGHT
# The periphery's NWell is on VDDP and the array's on VDDA, so the wells stay 1.8 um apart.
PERIPHERY_TOP = TIE_ROW[0] - 0.24 - 1.8 + 0.35
COLUMN_PORTS = {"pre_n": "pre_n", "wen": "wen", "d": "dq", "sae": "sae", "iso": "iso_ao", "q": "q"}


def draw_column(layout):
    bitcell = draw_bitcell(layout)
    ties = draw_tie_row(layout)
    top = Drawing(layout, "column")

    # array, mirrored in pairs, with a tie row at each end
    for word in range(WORDS):
        if word % 2 == 0:
            top.place(bitcell, 0, word * CELL_HEIGHT)
        else:
            top.place(bitcell, 0, (word + 1) * CELL_HEIGHT, mirror_x=True)
        offset = (WORD_LINE[0] + WORD_LINE[1]) / 2
        word_line = word * CELL_HEIGHT + offset if word % 2 == 0 else (word + 1) * CELL_HEIGHT - offset
        top.pin(METAL1, f"wl{word}", 0.0, word_line - 0.08, 0.2, word_line + 0.08)
    top.place(ties, 0, 0)
    top.place(ties, 0, ARRAY_TOP, mirror_x=True)

    # periphery below the array, precharge first
    y = PERIPHERY_TOP
    for draw in (draw_precharge, draw_write_driver, draw_sense_amp):
        block = draw(layout, labels=False)
        height = block.cell.dbbox().top
        y -= height
        top.place(block, 0, y)
        for name, (layer, (x0, y0, x1, y1)) in block.ports.items():
            if name in COLUMN_PORTS:
                top.pin(layer, COLUMN_PORTS[name], x0, y + y0, x1, y + y1)
        if draw is draw_precharge:
            top.pin(METAL2, "vddp", CENTRE_TRACK[0], y, CENTRE_TRACK[1], y + height)

    # tracks across the gap to the array, and bitline ends above the top tie row
    for x0, x1 in (BIT_LINE, (mirrored(BIT_LINE[1]), mirrored(BIT_LINE[0]))):
        top.box(METAL2, x0, PERIPHERY_TOP, x1, 0.0)
        top.box(METAL2, x0, ARRAY_TOP, x1, ARRAY_TOP + 0.2)
    for x in (0.0, CELL_WIDTH):
        top.box(METAL2, x + RAIL[0], PERIPHERY_TOP, x + RAIL[1], TIE_ROW[0])

    # ports of the array
    top.pin(METAL2, "bl", BIT_LINE[0], PERIPHERY_TOP, BIT_LINE[1], TIE_ROW[0])
    top.pin(METAL2, "blb", mirrored(BIT_LINE[1]), PERIPHERY_TOP, mirrored(BIT_LINE[0]), TIE_ROW[0])
    top.pin(METAL2, "vdda", CENTRE_TRACK[0], 0.0, CENTRE_TRACK[1], 1.0)
    top.pin(METAL2, "vss", RAIL[0], PERIPHERY_TOP, RAIL[1], TIE_ROW[0])
    return top


def write_picture(gds, png):
    """A small picture of the column, turned on its side, in the kit's layer colours."""
    import os

    import klayout.lay as lay

    layout = db.Layout()
    layout.read(str(gds))
    column = layout.cell("column")
    picture = layout.create_cell("picture")
    picture.insert(db.CellInstArray(column.cell_index(), db.Trans(db.Trans.R270)))

    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.active_cellview().cell = picture
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    view.load_layer_props(str(properties))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(str(png), 1600, 110)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/layout/column.gds")
    parser.add_argument("--png", help="write a picture of the drawn column here")
    arguments = parser.parse_args()
    if arguments.png:
        write_picture(arguments.gds, arguments.png)
        return

    layout = db.Layout()
    layout.dbu = DBU
    draw_column(layout)
    Path(arguments.gds).parent.mkdir(parents=True, exist_ok=True)
    layout.write(arguments.gds)


if __name__ == "__main__":
    main()
