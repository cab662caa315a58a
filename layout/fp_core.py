import sys
from pathlib import Path

import klayout.db as db

# LAYERS
NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
LI, MCON, MET1, VIA1, MET2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
NSDM, PSDM, NPC, LVTN = (93, 44), (94, 20), (95, 20), (125, 44)
MET1_TEXT, MET2_TEXT = (68, 5), (69, 5)

# DEVICE RULES, NM
SD = 290              # source and drain length, as ad = 0.29 W in the netlists
ENDCAP = 130
BAR = (200, 470)      # gate poly bar above the near diffusion edge
GATE_CUT = (250, 420)
GATE_M1 = (190, 480)
STRAP_A, STRAP_B = 350, 940   # strap centres below the far diffusion edge
PITCH = 500           # met2 columns and met1 tracks
SLOT_PAD = 300
CENTRE_GAP = 1000     # each side of the centre line, kept free for the paired bridges
SUPPLIES = ("VDD", "VSS")
SHARED = ("EN", "VCM", "INP", "INN", "G1P", "G1N", "G2P", "G2N")
OWN_PORTS = ("CK", "W", "Q", "L1P", "L1N", "L2P", "L2N")
PAIRS = (("outp", "outn"), ("xp", "xn"))

# The comparator's differential nets take the tracks next to the rows, each
# between grounded shields. xp and xn have one NMOS pin each, which rises
# straight to their PMOS-side tracks.
DIRECT = ("xp", "xn")
N_GROUP = ["shield", "outp", "shield", "outn", "shield"]
P_GROUP = ["shield", "outp", "shield", "outn", "shield", "xp", "xn", "shield"]

# SLICE DEVICES
# name, kind, W um, L um, fingers, drain, gate, source
COMPARATOR = """
gate_pa p 1 0.25 1 reset CK VDD
gate_pb p 1 0.25 1 reset EN VDD
tail p 8 0.25 2 tail reset VDD
inn_a plvt 12 0.35 4 xp INN tail
inn_b plvt 12 0.35 4 xp INN tail
inp_a plvt 12 0.35 4 xn INP tail
inp_b plvt 12 0.35 4 xn INP tail
latch_pp plvt 4 0.35 2 outp outn xp
latch_pn plvt 4 0.35 2 outn outp xn
set_pa p 4 0.25 2 set_mid outp VDD
set_pb p 4 0.25 2 held_b held set_mid
rst_pa p 4 0.25 2 rst_mid outn VDD
rst_pb p 4 0.25 2 held held_b rst_mid
park p 0.5 0.25 1 held_b EN VDD
q_p p 4 0.25 2 Q held_b VDD
qb_p p 4 0.25 2 QB held VDD
gate_na n 3 0.25 1 reset CK gate_mid
gate_nb n 3 0.25 1 gate_mid EN VSS
latch_np n 1 0.25 1 outp outn VSS
latch_nn n 1 0.25 1 outn outp VSS
clear_xp n 1 0.15 1 xp reset VSS
clear_xn n 1 0.15 1 xn reset VSS
clear_outp n 0.5 0.15 1 outp reset VSS
clear_outn n 0.5 0.15 1 outn reset VSS
set_n n 2 0.25 1 held_b outp VSS
set_fb n 1 0.25 1 held_b held hold_mid
set_en n 2 0.15 1 hold_mid EN VSS
rst_n n 2 0.25 1 held outn VSS
rst_fb n 1 0.25 1 held held_b VSS
q_n n 2 0.25 1 Q held_b VSS
qb_n n 2 0.25 1 QB held VSS
"""

SWITCH = """
winb_p p 16 0.25 2 winb W VDD
wind_p p 16 0.25 2 wind winb VDD
str_pa p 16 0.25 2 straightb wind VDD
str_pb p 16 0.25 2 straightb QB VDD
str_pc p 16 0.25 2 straightb parkp VDD
crs_pa p 16 0.25 2 crossb wind VDD
crs_pb p 16 0.25 2 crossb Q VDD
crs_pc p 16 0.25 2 crossb parkp VDD
park_pw p 16 0.25 2 parkb winb VDD
park_ps p 1 0.25 1 parkb straightp VDD
park_pc p 1 0.25 1 parkb crossp VDD
park_pe p 1 0.25 1 parkb EN VDD
strn_p p 24 0.25 3 straightn straightb VDD
crsn_p p 24 0.25 3 crossn crossb VDD
prkn_p p 24 0.25 3 parkn parkb VDD
strp_p p 24 0.25 3 straightp straightn VDD
crsp_p p 24 0.25 3 crossp crossn VDD
prkp_p p 24 0.25 3 parkp parkn VDD
winb_n n 8 0.25 1 winb W VSS
wind_n n 8 0.25 1 wind winb VSS
str_na n 24 0.25 3 straightb wind str_mid1
str_nb n 24 0.25 3 str_mid1 QB str_mid2
str_nc n 24 0.25 3 str_mid2 parkp VSS
crs_na n 24 0.25 3 crossb wind crs_mid1
crs_nb n 24 0.25 3 crs_mid1 Q crs_mid2
crs_nc n 24 0.25 3 crs_mid2 parkp VSS
park_nw n 4 0.25 1 parkb winb park_mid1
park_ns1 n 2 0.25 1 park_mid1 straightp park_a
park_nc1 n 2 0.25 1 park_a crossp park_mid2
park_nc2 n 2 0.25 1 park_mid1 crossp park_b
park_ns2 n 2 0.25 1 park_b straightp park_mid2
park_ne n 4 0.25 1 park_mid2 EN VSS
strn_n n 12 0.25 2 straightn straightb VSS
crsn_n n 12 0.25 2 crossn crossb VSS
prkn_n n 12 0.25 2 parkn parkb VSS
strp_n n 12 0.25 2 straightp straightn VSS
crsp_n n 12 0.25 2 crossp crossn VSS
prkp_n n 12 0.25 2 parkp parkn VSS
"""

# One transmission gate per leg and position: leg, far end, gate line.
GATES = [("s1p", "L1P", "G1P", "straight"), ("s1n", "L1N", "G1N", "straight"),
         ("s2p", "L2P", "G2P", "straight"), ("s2n", "L2N", "G2N", "straight"),
         ("c1p", "L1P", "G1N", "cross"), ("c1n", "L1N", "G1P", "cross"),
         ("c2p", "L2P", "G2N", "cross"), ("c2n", "L2N", "G2P", "cross"),
         ("p1p", "L1P", "VCM", "park"), ("p1n", "L1N", "VCM", "park"),
         ("p2p", "L2P", "VCM", "park"), ("p2n", "L2N", "VCM", "park")]
for name, leg, end, line in GATES:
    SWITCH += f"{name}_n nlvt 10 0.15 2 {leg} {line}n {end}\n{name}_p p 2 0.15 1 {leg} {line}p {end}\n"

# ROW ORDER
# The comparator's rows run outward from its centre line. The input pair's
# halves are crossed about it (ABBA), and the regeneration pairs, reset devices
# and latch inputs are mirrored about it. The switch slice is a block of its own
# on the right, so its gate lines never cross the comparator, and its taller
# channel leaves the comparator's short.
P_LEFT = "gate_pa gate_pb tail park set_pb set_pa latch_pp inn_a inp_a".split()
P_RIGHT = "inp_b inn_b latch_pn rst_pa rst_pb qb_p q_p".split()
N_LEFT = "gate_na gate_nb set_en set_fb set_n clear_outp latch_np clear_xp".split()
N_RIGHT = "clear_xn latch_nn clear_outn rst_n rst_fb qb_n q_n".split()
P_SWITCH = ("str_pa str_pb str_pc crs_pa crs_pb crs_pc park_pw park_ps park_pc park_pe winb_p wind_p "
            "strn_p crsn_p prkn_p strp_p crsp_p prkp_p " + " ".join(f"{name}_p" for name, *_ in GATES)).split()
N_SWITCH = ("str_na str_nb str_nc crs_na crs_nb crs_nc park_nw park_ns1 park_nc1 park_nc2 park_ns2 park_ne "
            "winb_n wind_n strn_n crsn_n prkn_n strp_n crsp_n prkp_n " + " ".join(f"{name}_n" for name, *_ in GATES)).split()
BLOCK_GAP = 2000
# Wide switch fingers keep the extracted device count down, and leave the slots
# short, so each switch slot keeps two spare columns for the bridges.
SWITCH_SPARE = 2
LEFT_TRUNKS = ("EN", "INP", "INN")
# INT2's virtual grounds sit nearest the switch block, and VCM stands between
# them and INT1's. Coupling between the virtual grounds costs INT2's loop
# phase margin at ss_cold, so these trunks are spread wider than the columns.
RIGHT_TRUNKS = ("G2P", "G2N", "VCM", "G1P", "G1N")
RIGHT_PITCH = 1500

# Packed tracks go to the comparator's nets first, nearest the paired group,
# then to the steering logic, and to the other trunk nets last.
FIRST = ["held", "held_b", "Q", "QB", "reset", "tail", "CK", "gate_mid", "hold_mid", "set_mid", "rst_mid", "EN"]
APART = {frozenset(("held", "held_b"))}   # the SR latch's two sides, never on neighbouring tracks


def devices_of(index):
    table = {}
    for line in (COMPARATOR + SWITCH).split("\n"):
        if not line:
            continue
        name, kind, width, length, fingers, drain, gate, source = line.split()
        table[name] = dict(kind=kind, w=round(float(width) * 1000), l=round(float(length) * 1000),
                           nf=int(fingers), d=drain, g=gate, s=source)
    return table


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("fp_core")

    def box(self, layer, x1, y1, x2, y2, trans=db.Trans()):
        shape = trans * db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layout.layer(*layer)).insert(shape)

    def text(self, layer, name, x, y):
        self.top.shapes(self.layout.layer(*layer)).insert(db.Text(name, db.Trans(x, y)))

    def mcon(self, x, y, trans):
        self.box(MCON, x, y, x + 170, y + 170, trans)

    def via(self, x, y):
        self.box(VIA1, x - 75, y - 75, x + 75, y + 75)
        self.box(MET1, x - 160, y - 145, x + 160, y + 145)
        self.box(MET2, x - 145, y - 160, x + 145, y + 160)

    def riser(self, x, y1, y2, taps=None):
        """met2 from y1 to y2, with vias at both ends or only at the taps given."""
        for y in (y1, y2) if taps is None else taps:
            self.via(x, y)
        self.box(MET2, x - 70, min(y1, y2), x + 70, max(y1, y2))

    def track(self, x1, x2, y):
        self.box(MET1, x1 - 160, y - 70, x2 + 160, y + 70)


def snap(value):
    return int(round(value / 5.0)) * 5


def length_of(device):
    return device["nf"] * device["l"] + (device["nf"] + 1) * SD


def pins_of(device):
    return ["g"] + [terminal for terminal in ("d", "s") if device[terminal] not in SUPPLIES]


def slot_of(device, spare=0):
    return max(length_of(device), (len(pins_of(device)) + spare) * PITCH) + 2 * SLOT_PAD


def mosfet(art, trans, device, columns, rail_top):
    """One device in its own frame: near diffusion edge at y = 0, fingers below, gate
    bar above, source and drain straps under the far edge. Returns {terminal: point}."""
    nf, gate_length = device["nf"], device["l"]
    finger = snap(device["w"] / nf)
    length = length_of(device)
    art.box(DIFF, 0, -finger, length, 0, trans)

    # GATE
    centres = [SD + i * (gate_length + SD) + gate_length // 2 for i in range(nf)]
    for centre in centres:
        art.box(POLY, centre - gate_length // 2, -finger - ENDCAP, centre + gate_length // 2, BAR[1], trans)
        art.box(LICON, centre - 85, GATE_CUT[0], centre + 85, GATE_CUT[1], trans)
        art.mcon(centre - 85, GATE_CUT[0], trans)
    art.box(POLY, min(centres[0] - 165, SD), BAR[0], max(centres[-1] + 165, length - SD), BAR[1], trans)
    art.box(LI, centres[0] - 180, GATE_CUT[0], centres[-1] + 180, GATE_CUT[1], trans)
    places = {}
    xs = [centres[0] - 145, centres[-1] + 145]
    if "g" in columns:
        xs += [columns["g"] - 145, columns["g"] + 145]
        places["g"] = trans * db.Point(columns["g"], (GATE_M1[0] + GATE_M1[1]) // 2)
    art.box(MET1, min(xs), GATE_M1[0], max(xs), GATE_M1[1], trans)

    # SOURCE AND DRAIN
    count = max(1, (finger - 290) // 340 + 1)
    bottom = -finger // 2 - (170 + (count - 1) * 340) // 2
    rail = "s" if device["s"] in SUPPLIES else "d" if device["d"] in SUPPLIES else None
    outer = rail or "s"
    for terminal in ("d", "s"):
        centre = -finger - (STRAP_B if terminal == outer else STRAP_A)
        xs = []
        for column in range(1 if terminal == "d" else 0, nf + 1, 2):
            x = column * (gate_length + SD)
            for k in range(count):
                art.box(LICON, x + 60, bottom + k * 340, x + 230, bottom + k * 340 + 170, trans)
            art.box(LI, x + 60, centre - 95, x + 230, 20, trans)
            art.mcon(x + 60, centre - 85, trans)
            xs += [x, x + 290]
        if terminal in columns:
            xs += [columns[terminal] - 145, columns[terminal] + 145]
            places[terminal] = trans * db.Point(columns[terminal], centre)
        art.box(MET1, min(xs), centre - 145, max(xs), centre + 145, trans)
        if terminal == rail:
            art.box(MET1, min(xs), centre, max(xs), rail_top, trans)
    return places


def place_row(art, names, devices, centre, origin_y, flip, finger_max, pins, gap=CENTRE_GAP, spare=0):
    """Slots run outward from the centre line, the right half drawn mirrored."""
    left, right = names
    rail_top = -finger_max - 1300
    for side, group in (("left", reversed(left)), ("right", right)):
        x = centre + (gap if side == "right" else -gap)
        for name in group:
            device = devices[name]
            slot = slot_of(device, spare)
            content = slot - 2 * SLOT_PAD
            start = x if side == "right" else x - slot
            x = start + slot if side == "right" else start
            if side == "right":
                trans = db.Trans(db.Trans.R180 if flip else db.Trans.M90, start + SLOT_PAD + content, origin_y)
            else:
                trans = db.Trans(db.Trans.M0 if flip else db.Trans.R0, start + SLOT_PAD, origin_y)
            columns = {terminal: 145 + i * PITCH for i, terminal in enumerate(pins_of(device))}
            for terminal, point in mosfet(art, trans, device, columns, rail_top).items():
                pins.append((device[terminal], point.x, point.y))
            offset = content - length_of(device) if side == "right" else 0
            device["place"] = (start + SLOT_PAD + offset, start + SLOT_PAD + offset + length_of(device))


def row_layers(art, x1, x2, origin_y, flip, finger_max, kind):
    """Implants, gate-contact marker, substrate or well ties and the supply rail of one row."""
    trans = db.Trans(db.Trans.M0 if flip else db.Trans.R0, 0, origin_y)
    art.box(NSDM if kind == "n" else PSDM, x1, -finger_max - 125, x2, 125, trans)
    art.box(NPC, x1, 150, x2, 520, trans)
    tap = (-finger_max - 1690, -finger_max - 1390)
    art.box(TAP, x1, tap[0], x2, tap[1], trans)
    art.box(PSDM if kind == "n" else NSDM, x1 - 125, tap[0] - 125, x2 + 125, tap[1] + 125, trans)
    art.box(LI, x1 + 70, tap[0] + 65, x2 - 70, tap[1] - 65, trans)
    for x in range(x1 + 150, x2 - 320, 340):
        art.box(LICON, x, tap[0] + 65, x + 170, tap[1] - 65, trans)
    for x in range(x1 + 150, x2 - 320, 680):
        art.mcon(x, tap[0] + 65, trans)
    art.box(MET1, x1, -finger_max - 1780, x2, -finger_max - 1300, trans)
    if kind == "p":
        art.box(NWELL, x1 - 300, -finger_max - 1900, x2 + 300, 700, trans)


def bridge_at(goal, used, span):
    """The nearest column to goal inside span that keeps a pitch from every used one."""
    for step in range(0, span[1] - span[0], 50):
        for x in (goal + step, goal - step):
            if span[0] + 300 <= x <= span[1] - 300 and all(abs(x - u) >= PITCH for u in used):
                return x
    raise SystemExit(f"no free column for a bridge near x = {goal}")


def pack(spans):
    """First-fit track assignment in order of priority: {net: track}, track 0 nearest the group."""
    rank = {net: i for i, net in enumerate(FIRST)}
    order = sorted(spans, key=lambda net: (rank.get(net, len(FIRST)), net in SHARED, spans[net]))
    taken, tracks = [], {}

    def overlap(a, b):
        return not (a[1] + 520 <= b[0] or b[1] + 520 <= a[0])

    def fits(net, i):
        if i < len(taken) and any(overlap(spans[net], spans[other]) for other in taken[i]):
            return False
        for j in (i - 1, i + 1):
            if 0 <= j < len(taken) and any(frozenset((net, other)) in APART for other in taken[j]):
                return False
        return True

    for net in order:
        i = 0
        while not fits(net, i):
            i += 1
        while len(taken) <= i:
            taken.append([])
        taken[i].append(net)
        tracks[net] = i
    return tracks, len(taken)


def frame():
    """x of the comparator's centre line, of the switch block and of the right edge."""
    devices = devices_of(0)
    width = lambda names: sum(slot_of(devices[name]) for name in names)
    centre = CENTRE_GAP + max(width(P_LEFT), width(N_LEFT))
    switch = centre + CENTRE_GAP + max(width(P_RIGHT), width(N_RIGHT)) + BLOCK_GAP
    spared = lambda names: sum(slot_of(devices[name], SWITCH_SPARE) for name in names)
    return centre, switch, switch + max(spared(P_SWITCH), spared(N_SWITCH))


def plan(index, centre, switch, width, trunks):
    """Placement, bridges and tracks of one slice, worked out on a scratch drawing.
    Track keys: "n" for the NMOS side, "c" and "s" for the PMOS sides of the
    comparator and switch blocks."""
    devices = devices_of(index)
    found = {"n": [], "c": [], "s": []}
    scratch = Drawing()
    place_row(scratch, (N_LEFT, N_RIGHT), devices, centre, 0, False, FINGER_N, found["n"])
    place_row(scratch, ([], N_SWITCH), devices, switch, 0, False, FINGER_N, found["n"], gap=0, spare=SWITCH_SPARE)
    place_row(scratch, (P_LEFT, P_RIGHT), devices, centre, 0, True, FINGER_P, found["c"])
    place_row(scratch, ([], P_SWITCH), devices, switch, 0, True, FINGER_P, found["s"], gap=0, spare=SWITCH_SPARE)
    pins = {side: [(net, x, y) for net, x, y in found[side]] for side in found}
    nets = {side: {net for net, _, _ in pins[side]} for side in pins}
    grouped = {net for pair in PAIRS for net in pair}
    reach = {(side, net): [x for one, x, _ in pins[side] if one == net] for side in pins for net in nets[side]}
    for net in DIRECT:
        for x in reach[("n", net)]:
            near = [(one, u) for one, u, _ in pins["c"] if abs(x - u) < PITCH]
            if near:
                raise SystemExit(f"the {net} riser at x = {x} meets PMOS pins {near}")
        reach[("c", net)] += reach.pop(("n", net))
        nets["n"].discard(net)

    # BRIDGES
    bridges = {("c", "outp"): centre - PITCH, ("c", "outn"): centre + PITCH}
    # Other bridges stay three pitches from the paired ones, whose coupling to a
    # neighbour on one side only would unbalance the pair.
    used = [x for side in pins for net, x, _ in pins[side]] + list(bridges.values())
    used += [centre + sign * k * PITCH for sign in (-1, 1) for k in (2, 3)]
    spans = {"c": (0, switch - BLOCK_GAP), "s": (switch, width)}
    for side in "cs":
        for net in sorted((nets["n"] & nets[side]) - grouped):
            xs = reach[("n", net)] + reach[(side, net)]
            bridges[(side, net)] = x = bridge_at(snap(sum(xs) / len(xs)), used, spans[side])
            used.append(x)
    for (side, net), x in bridges.items():
        reach[("n", net)].append(x)
        reach[(side, net)].append(x)
    for net in SHARED:
        side = "n" if net in nets["n"] else "c"
        reach[(side, net)].append(trunks[net])
    for side in "nc":
        for a, b in PAIRS:
            if (side, a) in reach:
                reach[(side, a)] = reach[(side, b)] = reach[(side, a)] + reach[(side, b)]

    # TRACKS
    tracks = {}
    for side in pins:
        extents = {net: (min(reach[(side, net)]), max(reach[(side, net)])) for net in nets[side] - grouped}
        tracks[side] = pack(extents)
    low = [i for net, i in tracks["n"][0].items() if min(reach[("n", net)]) < switch - BLOCK_GAP]
    return dict(devices=devices, pins=pins, reach=reach, bridges=bridges, tracks=tracks,
                comparator_levels=max(low) + 1)


FINGER_N, FINGER_P = 8000, 8000


def draw(out):
    art = Drawing()
    centre, switch, width = frame()
    trunks = {"VSS": -1500, "VDD": -3000} | {net: -4000 - i * 600 for i, net in enumerate(LEFT_TRUNKS)}
    trunks |= {net: width + 1500 + i * RIGHT_PITCH for i, net in enumerate(RIGHT_TRUNKS)}
    plans = [plan(index, centre, switch, width, trunks) for index in range(4)]

    # SLICE FRAME
    # From the NMOS row up: the paired group and the NMOS-side tracks. Above
    # them the comparator has its PMOS-side tracks, its paired group and its
    # PMOS row; the switch block has its PMOS-side tracks and PMOS row higher up.
    count = {side: max(one["tracks"][side][1] for one in plans) for side in "ncs"}
    low = max(one["comparator_levels"] for one in plans)
    n_origin = FINGER_N + 1980
    n_group = n_origin + 1000
    n_first = n_group + len(N_GROUP) * PITCH
    c_first = n_first + (low + 1) * PITCH
    c_group = c_first + (count["c"] + len(P_GROUP) - 1) * PITCH
    c_origin = c_group + 1000
    s_first = n_first + (count["n"] + 1) * PITCH
    s_origin = max(s_first + (count["s"] - 1) * PITCH + 1000, c_origin + 1500)
    height = max(c_origin, s_origin) + FINGER_P + 1980
    firsts = {"c": c_first, "s": s_first}

    for index, one in enumerate(plans):
        base = index * (height + 500)
        devices = one["devices"]
        found = {"n": [], "c": [], "s": []}
        place_row(art, (N_LEFT, N_RIGHT), devices, centre, base + n_origin, False, FINGER_N, found["n"])
        place_row(art, ([], N_SWITCH), devices, switch, base + n_origin, False, FINGER_N, found["n"], gap=0, spare=SWITCH_SPARE)
        place_row(art, (P_LEFT, P_RIGHT), devices, centre, base + c_origin, True, FINGER_P, found["c"])
        place_row(art, ([], P_SWITCH), devices, switch, base + s_origin, True, FINGER_P, found["s"], gap=0, spare=SWITCH_SPARE)
        row_layers(art, 0, width, base + n_origin, False, FINGER_N, "n")
        row_layers(art, 0, switch - BLOCK_GAP, base + c_origin, True, FINGER_P, "p")
        row_layers(art, switch, width, base + s_origin, True, FINGER_P, "p")

        # LOW-VT GROUPS
        for first, last, origin, finger, flip in (("latch_pp", "latch_pn", c_origin, FINGER_P, True),
                                                  ("s1p_n", "p2n_n", n_origin, FINGER_N, False)):
            x1 = min(devices[first]["place"][0], devices[last]["place"][0]) - 250
            x2 = max(devices[first]["place"][1], devices[last]["place"][1]) + 250
            trans = db.Trans(db.Trans.M0 if flip else db.Trans.R0, 0, base + origin)
            art.box(LVTN, x1, -finger - 400, x2, 600, trans)

        # TRACK HEIGHTS
        where = {"n": {}, "c": {}, "s": {}}
        for net, i in one["tracks"]["n"][0].items():
            where["n"][net] = base + n_first + i * PITCH
        for side in "cs":
            for net, i in one["tracks"][side][0].items():
                where[side][net] = base + firsts[side] + (count[side] - 1 - i) * PITCH
        for group, start, step, side in ((N_GROUP, n_group, PITCH, "n"), (P_GROUP, c_group, -PITCH, "c")):
            for i, net in enumerate(group):
                y = base + start + i * step
                if net == "shield":
                    right = max(x for pair in PAIRS for name in pair for x in one["reach"].get((side, name), []))
                    art.via(trunks["VSS"], y)
                    art.track(trunks["VSS"], right, y)
                else:
                    where[side][net] = y

        # WIRES
        # Every riser and bridge of a paired net spans its whole group, whatever
        # its own track, so both nets of a pair meet the same aggressors over the
        # same lengths.
        far = {"n": base + n_group + (len(N_GROUP) - 1) * PITCH, "c": base + c_group - (len(P_GROUP) - 1) * PITCH}
        near = {"n": base + n_group, "c": base + c_group}
        grouped = {net for pair in PAIRS for net in pair}
        for side in found:
            for net, x, y in found[side]:
                if net in DIRECT and side == "n":
                    art.riser(x, y, near["c"], (y, where["c"][net]))
                elif net in grouped:
                    art.riser(x, y, far[side], (y, where[side][net]))
                else:
                    art.riser(x, y, where[side][net])
            for net in where[side]:
                xs = one["reach"][(side, net)]
                y = where[side][net]
                art.track(min(xs), max(xs), y)
                if net in SHARED and trunks[net] in xs:
                    art.via(trunks[net], y)
                if net in OWN_PORTS and (side == "n" or net not in where["n"]):
                    art.text(MET1_TEXT, f"{net}{index}", min(xs), y)
        for (side, net), x in one["bridges"].items():
            if net in grouped:
                art.riser(x, near["n"], near[side], (where["n"][net], where[side][net]))
            else:
                art.riser(x, where["n"][net], where[side][net])

        # RAILS TO TRUNKS
        # The switch block's VDD rail passes above the comparator's PMOS row.
        y = base + n_origin - FINGER_N - 1540
        art.box(MET1, trunks["VSS"] - 400, y - 240, 0, y + 240)
        for dx in (-200, 200):
            art.via(trunks["VSS"] + dx, y)
        for origin, right in ((c_origin, 0), (s_origin, switch)):
            y = base + origin + FINGER_P + 1540
            art.box(MET1, trunks["VDD"] - 400, y - 240, right, y + 240)
            for dx in (-200, 200):
                art.via(trunks["VDD"] + dx, y)

    # TRUNKS
    top = 4 * height + 3 * 500
    for net, x in trunks.items():
        half_width = 400 if net in SUPPLIES else 145
        art.box(MET2, x - half_width, 0, x + half_width, top)
        art.text(MET2_TEXT, net, x, 1000)

    out.parent.mkdir(parents=True, exist_ok=True)
    art.layout.write(str(out))


if __name__ == "__main__":
    draw(Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/fp_core.gds"))
