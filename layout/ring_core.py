import pya

# device sizes, as in the schematic
PAIR_LENGTH = 0.3
INTERNAL_WIDTH = 4.72
INTERNAL_FINGERS = 4
INJECTOR_WIDTH = 2.7
INJECTOR_FINGERS = 4
COMPLEMENT_WIDTH = 5.06
COMPLEMENT_FINGERS = 4
LOAD_WIDTH = 1.0
LOAD_LENGTH = 3.3
FIXED_SIDE = 8.29
UNIT_SIDE = 1.73
# the low bits' units larger, for the wiring on their bottom plates
BIT_SIDES = {0: 1.765, 1: 1.745}
# top row: x shift of each column, keeping 0.6 um between units and inside the bank's width
TOP_SHIFTS = [0.0, 0.015, 0.0, -0.035]
SWITCH_WIDTH = 0.42
SWITCH_LENGTH = 0.13
INVERTER_PMOS_WIDTH = 0.6
INVERTER_NMOS_WIDTH = 0.3
INVERTER_LENGTH = 0.13

# bank rows from the fixed capacitor up: bits of each of the four units, None where a place is empty
BANK_ROWS = [[5] * 4] * 8 + [[4] * 4] * 4 + [[3] * 4] * 2 + [[2] * 4] + [[1, 1, None, 0]]
# switches: bit, fingers, bank row, bank column, code line below the switch
SWITCHES = [(5, 16, 1, 0, -0.4), (5, 16, 5, 0, -0.4), (4, 16, 9, 0, -0.4), (3, 8, 12, 0, -0.4),
            (2, 4, 14, 0, -0.4), (1, 2, 15, 0, -0.4), (0, 1, 15, 3, -0.95)]
CODE_NETS = ["fine0b", "fine1b", "fine2b", "fine3b", "band0b", "band1b"]
CODE_INPUTS = ["fine0", "fine1", "fine2", "fine3", "band0", "band1"]

# floorplan
STAGES = 4
STAGE_POSITIONS = [0, 2, 3, 1]
UNIT_PITCH = 2.33
# rows of different bits 0.6 um further apart, which halves the coupling between their bottom plates
GROUP_PITCH = 3.53
BANK_WIDTH = (len(BANK_ROWS[0]) - 1) * UNIT_PITCH + UNIT_SIDE
SHEET_WIDTH = max(FIXED_SIDE, BANK_WIDTH) + 1.2
SHEET_GAP = 1.64
# the two top plate sheets of a stage three top metal spaces apart, to keep their coupling small
PAIR_GAP = 4.92
SHIELD_WIDTH = 1.64
STAGE_WIDTH = 2 * SHEET_WIDTH + PAIR_GAP + 2 * SHEET_GAP + SHIELD_WIDTH
CHAIN_GAP = 1.6
# the two injector rows 0.4 um further apart, for the crossing of their spines between them
INJECTOR_GAP = 0.4
INJECTOR_PITCH = 0.8
TIE_GAP = 1.4
# a tie row between the + injector row and the internal pair, 1.7 um from either, because the internal
# pair's lower gate line couples to the + injector row's outer gate line, which is injn alone
ROW_GAPS = {"na": CHAIN_GAP + INJECTOR_GAP, "pa": 2 * TIE_GAP + 0.6, "i": CHAIN_GAP, "nc": CHAIN_GAP}
INJECTORS = ("injp", "injn")
SPINE_PITCH = 1.6
TRACK_PITCH = 1.5
TRACK_ORDER = ["o0p", "o1p", "o2p", "o3p", "o0n", "o1n", "o2n", "o3n"]

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "psd": (14, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
}
METAL_NUMBERS = {"m1": 8, "m2": 10, "m3": 30, "m4": 50, "m5": 67, "tm1": 126}
CONTACT_PITCH = 0.38
VIA = 0.19


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.layers = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
        self.variants = {}
        self.vias = {}

    def rect(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layers[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, side):
        self.rect(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def label(self, metal, text, x, y):
        self.cell.shapes(self.layout.layer(METAL_NUMBERS[metal], 25)).insert(pya.DText(text, x, y))

    def device(self, name, params, x, y, mirror=False):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", params)
        rotation = pya.DTrans.M90 if mirror else pya.DTrans.R0
        self.cell.insert(pya.DCellInstArray(self.variants[key].cell_index(), pya.DTrans(rotation, x, y)))

    # vias between metal n and n + 1, each metal given its own pad; a via closer to one already drawn
    # than the via spacing is left out, since both metals already overlap there
    def via(self, n, x, y, pads=True):
        if any(abs(x - px) < VIA + 0.22 and abs(y - py) < VIA + 0.22 for px, py in self.vias.setdefault(n, [])):
            return
        self.vias[n].append((x, y))
        self.square("v%d" % n, x, y, VIA)
        if pads:
            self.square("m%d" % n, x, y, 0.29 if n == 1 else 0.38)
            self.square("m%d" % (n + 1), x, y, 0.38)

    def stack(self, x, y, low, high):
        for n in range(low, high):
            self.via(n, x, y)

    def top_via(self, x, y):
        self.square("tv1", x, y, 0.42)
        self.square("m5", x, y, 0.62)

    def hline(self, layer, x1, x2, y, width=0.3):
        self.rect(layer, x1, y - width / 2, x2, y + width / 2)

    def vline(self, layer, x, y1, y2, width=0.3):
        self.rect(layer, x - width / 2, y1, x + width / 2, y2)


def nmos(width, length, fingers):
    return {"model": "sg13_lv_nmos", "w": "%gu" % round(width * fingers, 4), "l": "%gu" % length, "ng": str(fingers)}


def chain_width(fingers):
    return 2 * fingers * (PAIR_LENGTH + CONTACT_PITCH) + PAIR_LENGTH


def draw_chain(d, x0, y0, width, fingers, nets, spines, flipped=False):
    pitch = PAIR_LENGTH + CONTACT_PITCH
    columns, groups = [], []

    # devices: two-finger units in ABBA order, a tail column at either end
    order = (["A", "B", "B", "A"] * fingers)[:fingers]
    for k, side in enumerate(order):
        x = x0 + 2 * k * pitch
        d.device("nmos", nmos(width, PAIR_LENGTH, 2), x, y0)
        columns += [(x + 0.15, "tail"), (x + 0.15 + pitch, "d" + side)]
        groups.append((side, x + 0.34, x + 0.34 + pitch + PAIR_LENGTH))
    columns.append((x0 + 0.15 + 2 * len(order) * pitch, "tail"))
    x_end = x0 + 2 * len(order) * pitch + PAIR_LENGTH

    # gate bars, A above the row and B below, or the other way round in a flipped row
    upper = "B" if flipped else "A"
    contacts = {"A": [], "B": []}
    for side, left, right in groups:
        edge, bar = (y0 + width, y0 + width + 0.25) if side == upper else (y0, y0 - 0.25)
        outer = bar + (0.3 if side == upper else -0.3)
        for finger in range(round((right - left + CONTACT_PITCH) / pitch)):
            fx = left + finger * pitch
            d.rect("poly", fx, edge, fx + PAIR_LENGTH, bar)
        d.rect("poly", left, bar, right, outer)
        cx, cy = (left + right) / 2, (bar + outer) / 2
        d.square("cont", cx, cy, 0.16)
        contacts[side].append((cx, cy))

    for side in "AB":
        gate = nets["g" + side]
        xs = [cx for cx, _ in contacts[side]]
        cy = contacts[side][0][1]
        x_via = max(xs) + 0.4 if spines[gate] > x0 else min(xs) - 0.4
        d.rect("m1", min(xs + [x_via]) - 0.145, cy - 0.145, max(xs + [x_via]) + 0.145, cy + 0.145)
        d.via(1, x_via, cy, pads=False)
        d.hline("m2", x_via - 0.145 if spines[gate] > x0 else x_via + 0.145, spines[gate] + (0.145 if spines[gate] > x0 else -0.145), cy)
        d.via(2, spines[gate], cy, pads=False)

    # source and drain lines
    span = min(1.0, width / 2 - 0.5)
    rows = {"tail": y0 + width / 2, "d" + upper: y0 + width / 2 + span, "d" + ("A" if flipped else "B"): y0 + width / 2 - span}
    for x, net in columns:
        d.rect("m1", x - 0.145, rows[net] - 0.145, x + 0.145, rows[net] + 0.145)
        d.via(1, x, rows[net], pads=False)
    tails = [x for x, net in columns if net == "tail"]
    reach = 0.3 if len(tails) == 1 else 0.145
    d.hline("m2", min(tails) - reach, max(tails) + reach, rows["tail"])
    for net in ("dA", "dB"):
        xs = [x for x, name in columns if name == net] + [spines[nets[net]]]
        d.hline("m2", min(xs) - 0.145, max(xs) + 0.145, rows[net])
        d.via(2, spines[nets[net]], rows[net], pads=False)

    # a dummy finger on the same diffusion at each end, every terminal on the tail, so that no working
    # finger sits at a diffusion edge and the dummies load the tail rather than a ring node. Its gate
    # contact is on the side of the B gates, which leave the ends of the row free.
    sign, edge = (1, y0 + width) if flipped else (-1, y0)
    for xd in (x0 - pitch, x_end - PAIR_LENGTH):
        d.device("nmos", nmos(width, PAIR_LENGTH, 1), xd, y0)
        d.rect("poly", xd + 0.34, edge, xd + 0.64, edge + sign * 0.55)
        d.square("cont", xd + 0.49, edge + sign * 0.4, 0.16)
        d.rect("m1", xd + 0.07, edge + sign * 0.255, xd + 0.91, edge + sign * 0.545)
        d.rect("m1", xd + 0.07, edge - sign * 0.1, xd + 0.23, edge + sign * 0.3)
        d.rect("m1", xd + 0.75, edge - sign * 0.1, xd + 0.91, edge + sign * 0.3)

    return {"tail": rows["tail"], "dA": rows["dA"], "dB": rows["dB"], "gA": contacts["A"][0][1], "gB": contacts["B"][0][1]}


def ptap_row(d, x1, x2, y, taps):
    d.device("ptap1", {"w": "%gu" % round(x2 - x1, 3), "l": "0.6u"}, x1, y - 0.3)
    for x in taps:
        d.stack(x, y, 1, 3)


def draw_stage(d, k, x_stage, plan):
    center = x_stage + STAGE_WIDTH / 2
    widest = chain_width(max(INTERNAL_FINGERS, INJECTOR_FINGERS, COMPLEMENT_FINGERS))
    vss_x = (center - widest / 2 - 0.79, center + widest / 2 + 0.79)
    out_p, out_n, in_p, in_n = ("o%dp" % k, "o%dn" % k) + (("o3n", "o3p") if k == 0 else ("o%dp" % (k - 1), "o%dn" % (k - 1)))
    spines = {
        in_n: vss_x[0] - 1.2 - SPINE_PITCH, out_p: vss_x[0] - 1.2 - 3 * SPINE_PITCH,
        in_p: vss_x[1] + 1.2 + SPINE_PITCH, out_n: vss_x[1] + 1.2 + 3 * SPINE_PITCH,
    }
    # a vss line between each output spine and the input spine beside it
    screens = (vss_x[0] - 1.2 - 2 * SPINE_PITCH, vss_x[1] + 1.2 + 2 * SPINE_PITCH)

    # injp and injn come up as a pair on either side, inner and outer, and change places between the
    # two injector rows, so every drain line of a ring node crosses each line once in each place and
    # every injector gate line takes the inner spine beside it
    inner = (vss_x[0] - 1.2, vss_x[1] + 1.2)
    outer = (vss_x[0] - 1.2 - INJECTOR_PITCH, vss_x[1] + 1.2 + INJECTOR_PITCH)
    below = {"injp": (inner[0], outer[1]), "injn": (outer[0], inner[1])}
    injector_spines = {"na": {"injp": inner[0], "injn": inner[1]}, "pa": {"injp": inner[1], "injn": inner[0]}}

    # pairs from the injector lines up: each row's A devices drive o_n, B devices o_p; the + injector
    # row is flipped, so the two injector rows mirror each other about the gap between them
    pairs = [
        ("na", INJECTOR_WIDTH, INJECTOR_FINGERS, "injn", "injp"),
        ("pa", INJECTOR_WIDTH, INJECTOR_FINGERS, "injp", "injn"),
        ("i", INTERNAL_WIDTH, INTERNAL_FINGERS, in_p, in_n),
        ("nc", COMPLEMENT_WIDTH, COMPLEMENT_FINGERS, in_p, in_n),
        ("pc", COMPLEMENT_WIDTH, COMPLEMENT_FINGERS, in_p, in_n),
    ]
    tail_offsets = {"na": -1.8, "pa": -0.9, "i": 0.0, "nc": 0.9, "pc": 1.8}
    y = plan["chains"]
    rows = {}
    for name, width, fingers, gate_a, gate_b in pairs:
        # every pair centred on the stage, its halves interdigitated about the centre
        x0 = center - chain_width(fingers) / 2
        rows[name] = draw_chain(d, x0, y, width, fingers,
                                {"tail": name, "dA": out_n, "dB": out_p, "gA": gate_a, "gB": gate_b},
                                dict(spines, **injector_spines.get(name, {})), flipped=name == "pa")
        tail_x = center + tail_offsets[name]
        d.via(2, tail_x, rows[name]["tail"], pads=False)
        d.vline("m3", tail_x, 0.0, rows[name]["tail"] + 0.15)
        d.label("m3", "t%d%s" % (k, name), tail_x, 0.3)
        y += width + ROW_GAPS.get(name, 0.0)

    # ties below and above the pairs, and between the injector rows and the internal pair, so that both
    # injector rows have ties beyond their outer gate lines. The middle row carries a vss line on Metal2,
    # without which the internal pair's lower gate line coupled 0.1 fF to injn.
    tie_y = (rows["pa"]["gB"] + rows["i"]["gB"]) / 2
    ptap_row(d, spines[out_p] - 0.6, spines[out_n] + 0.6, plan["chains"] - TIE_GAP, vss_x)
    ptap_row(d, spines[out_p] + 0.6, spines[out_n] - 0.6, tie_y, vss_x)
    d.hline("m2", outer[0] - 0.3, outer[1] + 0.3, tie_y)
    ptap_row(d, spines[out_p] - 0.6, spines[out_n] + 0.6, plan["chains_top"] + 0.6, vss_x)
    for x in vss_x:
        d.vline("m3", x, plan["vss_rail"] - 0.5, plan["chains_top"] + 0.6)
        d.via(3, x, plan["vss_rail"], pads=False)
    for x in screens:
        d.vline("m3", x, plan["vss_rail"] - 0.5, plan["shields"][-1] + 0.15)
        for y in [plan["vss_rail"]] + plan["shields"]:
            d.via(3, x, y, pads=False)

    # loads, mirrored about the stage centre
    load_y = plan["chains_top"] - LOAD_LENGTH - 0.3
    for net, body_x in ((out_p, spines[out_p] - 1.5 - LOAD_WIDTH), (out_n, spines[out_n] + 1.5)):
        d.device("rppd", {"w": "%gu" % LOAD_WIDTH, "l": "%gu" % LOAD_LENGTH}, body_x, load_y)
        cx = body_x + LOAD_WIDTH / 2
        d.via(1, cx, load_y - 0.28, pads=False)
        d.hline("m2", cx - 0.145 if spines[net] > cx else cx + 0.145, spines[net] + (0.145 if spines[net] > cx else -0.145), load_y - 0.28)
        d.via(2, spines[net], load_y - 0.28, pads=False)
        top = load_y + LOAD_LENGTH + 0.28
        d.via(1, cx, top)
        d.via(2, cx, top)
        d.via(3, cx, top)
        d.vline("m4", cx, top, plan["vdd_rail"], width=0.38)

    # injector spines from their rails up, crossed between the rows, each side's pair ending together
    twist = (rows["na"]["gA"] + rows["pa"]["gA"]) / 2
    reach = twist - rows["na"]["gA"]
    for side, drain, gate in ((0, "dB", "gB"), (1, "dA", "gA")):
        top = max(rows["pa"][drain] + 0.6, rows["pa"][gate] + 0.15)
        for net in INJECTORS:
            low = below[net][side]
            high = outer[side] if low == inner[side] else inner[side]
            d.vline("m3", low, plan[net] - 0.15, twist + (0.15 if low == inner[side] else -reach))
            d.via(3, low, plan[net], pads=False)
            if low == inner[side]:
                d.hline("m3", min(low, high) - 0.15, max(low, high) + 0.15, twist)
                d.vline("m3", high, twist - 0.15, top)
            else:
                d.via(3, low, twist - reach)
                d.vline("m4", low, twist - reach, twist, width=0.38)
                d.hline("m4", min(low, high) - 0.19, max(low, high) + 0.19, twist, width=0.38)
                d.vline("m4", high, twist, twist + reach, width=0.38)
                d.via(3, high, twist + reach)
                d.vline("m3", high, twist + reach, top)

    # internal and complement gates, each spine crossing the whole bundle whichever track it takes
    for net in (in_p, in_n):
        low = min(rows[name]["gA" if net == in_p else "gB"] for name in ("i", "nc", "pc"))
        d.vline("m3", spines[net], low - 0.15, plan["tracks"][TRACK_ORDER[-1]] + 0.15)
        d.via(3, spines[net], plan["tracks"][net], pads=False)

    # outputs up through the bundle to the capacitors
    for net in (out_p, out_n):
        low = min(rows[name]["dA" if net == out_n else "dB"] for name in rows)
        d.vline("m3", spines[net], low - 0.15, plan["landing"] + 0.19)
        d.via(3, spines[net], plan["tracks"][net], pads=False)
        d.via(3, spines[net], plan["landing"])
        d.via(4, spines[net], plan["landing"])
        d.top_via(spines[net], plan["landing"])
    return spines, out_p, out_n


def draw_bank(d, x0, y0):
    """Units left to right from x0, rows up from y0 (lower left corner of the first unit)."""
    plates = {}
    y = y0
    row_ys = []
    for r, bits in enumerate(BANK_ROWS):
        if r:
            y += UNIT_PITCH if BANK_ROWS[r - 1][0] == bits[0] else GROUP_PITCH
        row_ys.append(y)
        for c, bit in enumerate(bits):
            if bit is None:
                continue
            x = x0 + c * UNIT_PITCH + (TOP_SHIFTS[c] if r == len(BANK_ROWS) - 1 else 0.0)
            side = BIT_SIDES.get(bit, UNIT_SIDE)
            d.device("cmim", {"w": "%gu" % side, "l": "%gu" % side}, x, y)
            box = plates.setdefault((r if r == len(BANK_ROWS) - 1 else None, bit), [x, y, x + side, y + side])
            box[0], box[1] = min(box[0], x), min(box[1], y)
            box[2], box[3] = max(box[2], x + side), max(box[3], y + side)
    for (_, bit), (x1, y1, x2, y2) in plates.items():
        d.rect("m5", x1 - 0.6, y1 - 0.6, x2 + 0.6, y2 + 0.6)

    # one multi-finger switch for each bit under its own plate, drains shared and stacked up once;
    # a switch and a stack under every unit put three times the wiring on the plates
    lines = []
    pitch = SWITCH_LENGTH + CONTACT_PITCH
    for bit, fingers, row, column, line_offset in SWITCHES:
        sx, sy = x0 + column * UNIT_PITCH, row_ys[row] + 0.9
        d.device("nmos", nmos(SWITCH_WIDTH, SWITCH_LENGTH, fingers), sx, sy)
        x_end = sx + fingers * pitch + 0.3
        for j in range(fingers + 1):
            x = sx + 0.15 + j * pitch
            if j % 2:
                d.rect("m1", x - 0.08, sy + 0.32, x + 0.08, sy + 0.8)
            else:
                d.rect("m1", x - 0.08, sy - 1.5, x + 0.08, sy + 0.1)
        drains = [sx + 0.15 + j * pitch for j in range(1, fingers + 1, 2)]
        d.rect("m1", sx - 0.445, sy + 0.72, max(drains) + 0.08, sy + 1.02)
        d.stack(sx - 0.3, sy + 0.87, 1, 5)
        for j in range(fingers):
            fx = sx + 0.34 + j * pitch
            d.rect("poly", fx, sy - 0.25, fx + SWITCH_LENGTH, sy)
        d.rect("poly", sx + 0.34, sy - 0.55, x_end + 0.6, sy - 0.25)
        d.square("cont", x_end + 0.35, sy - 0.4, 0.16)
        line_y = sy + line_offset
        d.rect("m1", x_end + 0.19, line_y - 0.145, x_end + 0.51, sy - 0.25)
        d.via(1, x_end + 0.35, line_y, pads=False)
        lines.append((bit, sy, line_y))
    top = row_ys[-1] + max([UNIT_SIDE] + list(BIT_SIDES.values())) + 0.6
    return row_ys, top, lines


def draw_inverters(d, x0, y0):
    """Six code inverters in a row, PMOS above NMOS on one gate line each."""
    x_end = x0 + len(CODE_NETS) * 2.2
    outputs = {}
    for i, (net_in, net_out) in enumerate(zip(CODE_INPUTS, CODE_NETS)):
        x = x0 + i * 2.2
        d.device("nmos", nmos(INVERTER_NMOS_WIDTH, INVERTER_LENGTH, 1), x, y0)
        d.device("pmos", {"model": "sg13_lv_pmos", "w": "%gu" % INVERTER_PMOS_WIDTH, "l": "%gu" % INVERTER_LENGTH, "ng": "1"},
                 x, y0 + 1.5)

        # gate and input
        gate_x = x + 0.34 + INVERTER_LENGTH / 2
        d.rect("poly", gate_x - INVERTER_LENGTH / 2, y0, gate_x + INVERTER_LENGTH / 2, y0 + 1.5)
        d.rect("poly", x - 0.6, y0 + 0.6, gate_x + INVERTER_LENGTH / 2, y0 + 0.9)
        d.square("cont", x - 0.45, y0 + 0.75, 0.16)
        d.rect("m1", x - 0.595, y0 + 0.2, x - 0.305, y0 + 0.895)
        d.via(1, x - 0.45, y0 + 0.35, pads=False)
        d.rect("m2", x - 0.595, y0 - 1.2, x - 0.305, y0 + 0.55)
        d.label("m2", net_in, x - 0.45, y0 - 1.0)

        # drains joined, sources to the rails
        drain_x = x + 0.66
        d.rect("m1", drain_x - 0.08, y0, drain_x + 0.08, y0 + 1.5 + INVERTER_PMOS_WIDTH)
        d.rect("m1", drain_x - 0.08, y0 + 0.55, drain_x + 0.21, y0 + 0.95)
        d.via(1, drain_x + 0.065, y0 + 0.75, pads=False)
        d.via(2, drain_x + 0.065, y0 + 0.75, pads=False)
        d.square("m2", drain_x + 0.065, y0 + 0.75, 0.38)
        d.square("m3", drain_x + 0.065, y0 + 0.75, 0.38)
        d.rect("m1", x + 0.07, y0 - 0.6, x + 0.23, y0 + 0.1)
        d.rect("m1", x + 0.07, y0 + 1.5 + INVERTER_PMOS_WIDTH - 0.1, x + 0.23, y0 + 2.9)
        outputs[net_out] = (drain_x + 0.065, y0 + 0.75)

    # rails, well and ties
    d.rect("m1", x0 - 1.8, y0 - 0.85, x_end, y0 - 0.55)
    d.rect("m1", x0 - 1.8, y0 + 2.85, x_end + 1.1, y0 + 3.15)
    d.rect("nwell", x0 - 0.6, y0 + 1.1, x_end + 1.6, y0 + 3.4)
    d.device("ntap1", {"w": "1u", "l": "1u"}, x_end + 0.2, y0 + 2.0)
    d.rect("m1", x_end + 0.28, y0 + 2.03, x_end + 1.12, y0 + 3.15)
    d.device("ptap1", {"w": "%gu" % round(x_end - x0 + 0.6, 3), "l": "0.6u"}, x0 - 0.6, y0 - 1.55)
    d.rect("m1", x0 - 0.6, y0 - 1.3, x_end, y0 - 0.55)
    d.stack(x0 - 1.5, y0 - 0.7, 1, 3)
    d.stack(x0 - 0.9, y0 + 3.0, 1, 3)
    return outputs, (x0 - 1.5, y0 - 0.7), (x0 - 0.9, y0 + 3.0)


def build(layout):
    cell = layout.create_cell("ring_core")
    d = Drawing(layout, cell)
    x_right = STAGES * STAGE_WIDTH
    x_left = -17.0

    # vertical plan, bottom up
    plan = {"vss_rail": 0.8, "injn": 2.25, "injp": 3.25, "inj_shield": 4.7, "chains": 6.8}
    heights = [INJECTOR_WIDTH, INJECTOR_WIDTH, INTERNAL_WIDTH, COMPLEMENT_WIDTH, COMPLEMENT_WIDTH]
    plan["chains_top"] = plan["chains"] + sum(heights) + sum(ROW_GAPS.values()) + 0.55
    plan["vdd_rail"] = plan["chains_top"] + 2.2
    first_track = plan["vdd_rail"] + 1.5 + TRACK_PITCH
    # a vss shield on either side of every track
    plan["tracks"] = {net: first_track + 2 * i * TRACK_PITCH for i, net in enumerate(TRACK_ORDER)}
    shields = [first_track + (2 * i - 1) * TRACK_PITCH for i in range(len(TRACK_ORDER) + 1)]
    plan["shields"] = shields
    plan["landing"] = shields[-1] + 1.2
    fixed_low = plan["landing"] + 1.8
    bank_low = fixed_low + FIXED_SIDE + 1.8
    vss_strap = fixed_low + 7.5

    # stages, all alike and in the same orientation, placed 0 3 1 2 so that every ring node spans three stage pitches
    first_position = {}
    for k in range(STAGES):
        x_stage = STAGE_POSITIONS[k] * STAGE_WIDTH
        spines, out_p, out_n = draw_stage(d, k, x_stage, plan)
        first, last = spines[out_p] - x_stage, spines[out_n] - x_stage
        taken = (STAGE_POSITIONS[k], STAGE_POSITIONS[(k + 1) % STAGES])
        first_position[k] = min(min(taken), STAGES - 3)

        # fixed capacitor and bank of each output, all drawn alike, each under its own top plate sheet
        for net, half in ((out_p, 0), (out_n, 1)):
            half_center = x_stage + STAGE_WIDTH / 2 + (half - 0.5) * (SHEET_WIDTH + PAIR_GAP)
            fx = half_center - FIXED_SIDE / 2
            d.device("cmim", {"w": "%gu" % FIXED_SIDE, "l": "%gu" % FIXED_SIDE}, fx, fixed_low)
            bx = half_center - BANK_WIDTH / 2
            row_ys, bank_top, lines = draw_bank(d, bx, bank_low)
            d.rect("tm1", fx - 0.6, fixed_low - 0.6, fx + FIXED_SIDE + 0.6, fixed_low + FIXED_SIDE + 0.6)
            d.rect("tm1", bx - 0.6, fixed_low + FIXED_SIDE, bx + BANK_WIDTH + 0.6, bank_top)
            d.rect("tm1", spines[net] - 0.82, plan["landing"] - 0.63, spines[net] + 0.82, fixed_low)
            for i in range(int((FIXED_SIDE - 1.2) / 1.08) + 1):
                d.via(4, fx + 0.6 + i * 1.08, vss_strap)

    # top plate shields on vss at every stage boundary
    for k in range(STAGES + 1):
        x = k * STAGE_WIDTH
        d.rect("tm1", x - SHIELD_WIDTH / 2, plan["landing"] - 0.63, x + SHIELD_WIDTH / 2, bank_top)
        d.top_via(x, vss_strap)
        d.via(4, x, vss_strap)

    # ring tracks of one length, each over three stage pitches, with a vss shield on either side
    for net, y in plan["tracks"].items():
        left = first_position[int(net[1])] * STAGE_WIDTH + first - 0.5
        right = left + 2 * STAGE_WIDTH + last - first + 1.0
        d.hline("m4", left, right, y)
        d.label("m4", net, left + 0.3, y)
    for y in shields:
        d.hline("m4", -0.6, x_right + 0.6, y)

    # rails
    d.hline("m4", x_left, x_right + 0.6, plan["vss_rail"], width=1.0)
    d.label("m4", "vss", x_left + 0.5, plan["vss_rail"])
    d.hline("m4", x_left, x_right, plan["vdd_rail"], width=1.0)
    d.label("m4", "vdd", x_left + 0.5, plan["vdd_rail"])
    # injector lines over the full width, tapped alike by every stage, vss on either side
    for net in ("injn", "injp"):
        d.hline("m4", 0.0, x_right, plan[net])
        d.label("m4", net, 0.3, plan[net])
    d.hline("m4", -0.6, x_right + 0.6, plan["inj_shield"], width=1.0)
    d.hline("m4", -0.6, x_right + 0.6, vss_strap, width=1.0)

    # vss down every stage boundary
    for k in range(STAGES + 1):
        x = k * STAGE_WIDTH
        d.vline("m3", x, plan["vss_rail"] - 0.5, max(sy for _, sy, _ in lines) - 1.36)
        d.via(3, x, plan["vss_rail"], pads=False)
        d.via(3, x, plan["inj_shield"], pads=False)
        d.via(3, x, vss_strap, pads=False)
        for y in shields:
            d.via(3, x, y, pads=False)

    # code inverters at the left, each output up its own code spine
    outputs, vss_point, vdd_point = draw_inverters(d, x_left + 2.0, fixed_low + 2.0)
    d.vline("m3", vss_point[0], plan["vss_rail"] - 0.15, vss_point[1])
    d.via(3, vss_point[0], plan["vss_rail"], pads=False)
    d.vline("m3", vdd_point[0], plan["vdd_rail"] - 0.15, vdd_point[1])
    d.via(3, vdd_point[0], plan["vdd_rail"], pads=False)

    # switch rows: a vss rail with ties along the sources, and the code line of each switch
    code_top = {}
    for y in sorted({sy for _, sy, _ in lines}):
        d.rect("m1", -0.6, y - 1.7, x_right + 0.6, y - 1.4)
        for k in range(2 * STAGES + 1):
            x = k * STAGE_WIDTH / 2
            d.device("ptap1", {"w": "0.6u", "l": "0.6u"}, x - 0.3, y - 1.85)
            if k % 2 == 0:
                d.stack(x, y - 1.55, 1, 3)
    for bit, _, line_y in lines:
        net = CODE_NETS[bit]
        x = outputs[net][0]
        d.hline("m2", x - 0.19, x_right, line_y, width=0.29)
        d.via(2, x, line_y, pads=False)
        code_top[net] = max(code_top.get(net, line_y), line_y)
    for net, (x, y) in outputs.items():
        d.vline("m3", x, y, code_top[net] + 0.19)
    return cell


layout = pya.Layout()
layout.dbu = 0.001
build(layout)
layout.write(out)
