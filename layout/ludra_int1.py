# ludra_int1 drawn with klayout.db: one row of transistors under a routing channel, the capacitor array above
import sys
import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "label3": (70, 5),
}

# unit sizes and pitches (um)
GAP = 0.6            # diffusion to diffusion in one well
GAP_WELL = 2.5       # nmos to pmos
GAP_NWELLS = 3.0     # nwell to nwell
TRACK = 0.8          # routing channel pitch, 0.4 um met3 tracks
CONTACT = 0.36       # licon and mcon pitch along a column
UNIT = 4.85          # capacitor unit, cap_mim_m3_1 w = l
PLATE = UNIT + 0.28  # met3 bottom plate
UNIT_X = 6.4         # plate spacing 1.27 against the 1.2 that capm.2b asks for
SPINE = 0.8          # pitch of the met4 spines beside the array

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ludra_int1")
shapes = {name: db.Region() for name in LAYERS}


def box(layer, x1, y1, x2, y2):
    shapes[layer].insert(db.DBox(x1, y1, x2, y2).to_itype(layout.dbu))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# Transistor row. Each strip is one diffusion whose source/drain columns alternate with its gates,
# so terminals "a b c" with gates "g h" are two devices sharing b. Every column and every gate has
# its own met2 riser to its net's track in the channel above. Kinds are n and p, and nl and pl for
# lvt. Zones are the wells: N on the substrate, P in an nwell on the body net named.

# interdigitated pairs, each pattern symmetric about its own centre:
#   input pair    A B B A A B B A A B B A A B B A  (A = inp side, drain foldn; B = inn side, foldp)
#   sinks         A B B A   (foldp, foldn on a shared vss source)
#   top sources   A B B A   (topp, topn, two fingers on each drain column)
#   n cascodes    A | B B | A,  p cascodes A A | B B B B | A A (no terminal in common)
#   reference     pref, then pcmb
# The model's current density changes with finger width, so pref takes the 6.4 um fingers of the
# tail and top sources, and pcmb the width nearest to them that divides its 16 um.
INPAIR = " ".join(["foldn tail foldp tail"] * 4 + ["foldn"])

SIDE_P = [
    ("N", "vss", [
        ("n", 2.5, 0.15, "vcmi tinp gp tfbp vcmi tqap gp tqbp vcmi gp", "s1t t1t t1t s1t s1t t1t t1tq s1tq pre"),
        ("nl", 6, 0.15, "inp binp trefp", "s1in s1tp"),
        ("nl", 6, 0.15, "trefn binp vcm bfbp v2n", "s1tn r1b r1b s1b"),
        ("nl", 6, 0.15, "v1n bqap vcm bqbp v1n", "s1b r1b r1bq s1bq"),
    ]),
    ("P", "vdd", [
        ("pl", 8.5, 0.35, "inp binp trefp", "s1inb s1tpb"),
        ("pl", 8.5, 0.35, "trefn binp vcm bfbp v2n", "s1tnb r1bb r1bb s1bb"),
        ("pl", 8.5, 0.35, "v1n bqap vcm bqbp v1n", "s1bb r1bb r1bqb s1bqb"),
    ]),
]

CENTRE = [
    ("P", "vdd", [
        ("pl", 2, 0.35, "v1p rop vcm ron v1n", "phi1b phi2b phi2b phi1b"),
        ("pl", 8, 0.35, "v1p vcm v1n", "preb preb"),
        ("pl", 6.4, 1, "topp o1p topp", "vbpc vbpc"),
        ("pl", 6.4, 1, "topn o1n topn o1n topn", "vbpc vbpc vbpc vbpc"),
        ("pl", 6.4, 1, "topp o1p topp", "vbpc vbpc"),
        ("p", 6.4, 2, "vdd topp vdd topn vdd topn vdd topp vdd", "ibp " * 8),
        ("pl", 2, 1, "vdd pbmid", "vbpc"),
        ("pl", 8, 1, "pbmid vbpc pbmid", "vbpc vbpc"),
    ]),
    ("N", "vss", [
        ("nl", 1, 0.15, "v1p rop vcm ron v1n", "phi1 phi2 phi2 phi1"),
        ("nl", 4, 0.15, "v1p vcm v1n", "pre pre"),
        ("n", 0.42, 0.15, "cmc rcp vcmb rcn cmc", "phi1 phi2 phi2 phi1"),
        ("n", 1, 0.15, "cmc vcmb", "pre"),
        ("n", 8, 1, "foldp o1p", "ibn"),
        ("n", 8, 1, "o1n foldn o1n", "ibn ibn"),
        ("n", 8, 1, "o1p foldp", "ibn"),
    ]),
    ("P", "tail", [
        ("pl", 7, 1.5, INPAIR, "gn gp gp gn " * 4),
    ]),
    ("N", "vss", [
        ("n", 8, 2.5, "foldp vss foldn vss foldp", "cmc " * 4),
        ("n", 5, 1, "nbmid ibn nbmid ibn nbmid", "ibn " * 4),
        ("n", 1.5, 2, "nbmid vss", "ibn"),
        ("n", 5, 1, "cmbmid vcmb cmbmid", "ibn ibn"),
        ("n", 5, 1, "pcsmid vbpc pcsmid", "ibn ibn"),
        ("n", 4.6, 2.5, "cmbmid vss pcsmid", "vcmb vcmb"),
    ]),
    ("P", "vdd", [
        ("p", 6.4, 2, "vdd ibp vdd ibp vdd ibp", "ibp " * 5),
        ("p", 5.34, 2, "vdd vcmb vdd vcmb", "ibp " * 3),
        ("p", 6.4, 2, " ".join(["vdd tail"] * 6 + ["vdd"]), "ibp " * 12),
    ]),
]


def mirrored(zones):
    """The n side: every strip reversed and its p nets renamed to n nets."""
    swap = {"inp": "inn", "tinp": "tinn", "binp": "binn", "tfbp": "tfbn", "bfbp": "bfbn", "tqap": "tqan",
            "bqap": "bqan", "tqbp": "tqbn", "bqbp": "bqbn", "gp": "gn", "v1n": "v1p", "v2n": "v2p",
            "trefp": "trefn", "trefn": "trefp"}
    flip = lambda words: " ".join(swap.get(w, w) for w in reversed(words.split()))
    return [(well, body, [(k, w, l, flip(t), flip(g)) for k, w, l, t, g in reversed(items)])
            for well, body, items in reversed(zones)]


ROW = SIDE_P + CENTRE + mirrored(SIDE_P)

verticals = []   # (x, y from, net): met2 risers into the channel
shields = []     # x of the vss met2 risers between the risers of a shielded strip

# cmc floats for the whole clock, and the refresh plates and vcmb are sampled as their switches
# open, so a strip that switches one of them on a phase gets a vss riser between every two risers.
PHASES = {"phi1", "phi1b", "phi2", "phi2b"}
SHIELDED = {"cmc", "rcp", "rcn", "vcmb"}
SHIELD_PITCH = 0.9   # column to gate: 0.3 risers, a 0.2 shield and 0.2 spaces


def column(x, width, net):
    """A contacted source/drain or tap column, met1 along it and a met2 riser from its top."""
    count = max(1, int((width - 0.41) / CONTACT) + 1)
    start = (width - (count - 1) * CONTACT) / 2
    ys = [start + i * CONTACT for i in range(count)]
    for y in ys:
        square("licon", x, y, 0.17)
        square("mcon", x, y, 0.17)
    box("li", x - 0.085, ys[0] - 0.165, x + 0.085, ys[-1] + 0.165)
    # a single contact leaves too little met1 under the via for via.5a
    box("met1", x - 0.145, ys[0] - (0.165 if count == 1 else 0.145), x + 0.145, ys[-1] + 0.175)
    square("via1", x, ys[-1], 0.15)
    verticals.append((x, ys[-1] - 0.175, net))


def gate(x, length, width, net):
    pad = width + 0.35
    centre = pad + 0.185
    box("poly", x - length / 2, -0.15, x + length / 2, pad)
    half = max(length, 0.37) / 2
    box("poly", x - half, pad, x + half, pad + 0.37)
    square("licon", x, centre, 0.17)
    square("npc", x, centre, 0.37)
    box("li", x - 0.085, centre - 0.165, x + 0.085, centre + 0.165)
    square("mcon", x, centre, 0.17)
    box("met1", x - 0.16, centre - 0.2, x + 0.16, centre + 0.2)
    square("via1", x, centre, 0.15)
    verticals.append((x, centre - 0.175, net))


def strip(x, kind, width, length, terms, gates):
    half = max(0.6, round(length / 2 + 0.3, 2))
    terms, gates = terms.split(), gates.split()
    assert len(gates) == len(terms) - 1
    if SHIELDED & set(terms) and PHASES & set(gates):
        half = max(half, SHIELD_PITCH)
        shields.extend(x + half * (i + 0.5) for i in range(2 * len(gates)))
    left, right = x - 0.2, x + 2 * half * (len(terms) - 1) + 0.2
    box("diff", left, 0, right, width)
    box("psdm" if kind[0] == "p" else "nsdm", left - 0.125, -0.125, right + 0.125, width + 0.125)
    if kind.endswith("l"):
        box("lvtn", left - 0.2, -0.35, right + 0.2, width + 0.2)
    for i, net in enumerate(terms):
        column(x + 2 * half * i, width, net)
    for i, net in enumerate(gates):
        gate(x + 2 * half * i + half, length, width, net)
    return right


def tap(x, well, net):
    box("tap", x - 0.2, -1.3, x + 0.2, 2)
    box("nsdm" if well == "P" else "psdm", x - 0.325, -1.425, x + 0.325, 2.125)
    column(x, 2, net)
    return x + 0.2


x, tallest, previous = 0.0, 0.0, None
for well, body, items in ROW:
    if previous:
        x += GAP_NWELLS if (well == "P" and previous[0] == "P") else GAP_WELL
    start = x
    x = tap(x + 0.2, well, body) + GAP
    for kind, width, length, terms, gates in items:
        assert kind[0] == well.lower() or (well == "N" and kind[0] == "n")
        x = strip(x + 0.2, kind, width, length, terms, gates)
        x += GAP
        tallest = max(tallest, width)
    x = tap(x + 0.2, well, body)
    # Taps at the ends alone leave the middle of a long zone more than 15 um from one (LU.2, LU.3
    # in Magic's rules), so a contacted tap bar runs under the whole zone.
    box("tap", start, -1.3, x, -0.9)
    box("li", start + 0.4, -1.185, x - 0.4, -1.015)
    for i in range(int((x - start - 1.2) / 2.0) + 1):
        square("licon", start + 0.6 + i * 2.0, -1.1, 0.17)
    box("nsdm" if well == "P" else "psdm", start - 0.125, -1.425, x + 0.125, -0.775)
    if well == "P":
        height = max(width for _, width, *_ in items)
        box("nwell", start - 0.4, -1.7, x + 0.4, height + 0.4)
    previous = (well, body)
row_right = x

# Capacitor array. One letter a unit, upper case for the p side and lower case for the n side:
#   I Cin 12, F Cfb 12, Q Cq fixed 8, T Cq test part 5, C CI1 65, S CMFB sense 2, R CMFB refresh 1,
#   D dummy (both plates on vss, so LVS drops it).
# The n side is the p side mirrored about the vertical axis. Every p capacitor is made of pairs
# symmetric about the centre, plus cells of the middle row, so every centroid lies on the middle
# row. Cin's four cells there sum to zero in x. The odd counts (T, C, R) have one cell there each,
# which leaves T's centroid 0.1 of a pitch right of centre and C's 0.04. The ring of dummies gives
# the outer units the same neighbours as the inner ones.
PATTERN = [
    "D D D D D D D D D D D D D D D D",
    "D c C c C c C c C c C c C c C D",
    "D C c C c C c C c C c C c C c D",
    "D c C c C c C c C c C c C c C D",
    "D C c C c C c C c C c C c C c D",
    "D c C c C t S t T s T c C c C D",
    "D F q I f Q i F f I q F i Q f D",
    "D f Q i F q I f F i Q f I q F D",
    "D i I I i c R t T r C I i i I D",
    "D F q I f Q i F f I q F i Q f D",
    "D f Q i F q I f F i Q f I q F D",
    "D C c C c T s T t S t C c C c D",
    "D c C c C c C c C c C c C c C D",
    "D C c C c C c C c C c C c C c D",
    "D c C c C c C c C c C c C c C D",
    "D C c C c C c C c C c C c C c D",
    "D D D D D D D D D D D D D D D D",
]
PLATES = {  # top plate, bottom plate
    "I": ("tinp", "binp"), "F": ("tfbp", "bfbp"), "Q": ("tqap", "bqap"), "T": ("tqbp", "bqbp"),
    "C": ("gp", "v1p"), "S": ("cmc", "v1p"), "R": ("rcp", "rop"),
    "i": ("tinn", "binn"), "f": ("tfbn", "bfbn"), "q": ("tqan", "bqan"), "t": ("tqbn", "bqbn"),
    "c": ("gn", "v1n"), "s": ("cmc", "v1n"), "r": ("rcn", "ron"), "D": ("vss", "vss"),
}
COUNTS = {"I": 12, "F": 12, "Q": 8, "T": 5, "C": 65, "S": 2, "R": 1}

cells = [row.split() for row in reversed(PATTERN)]   # bottom row first
for letter, count in COUNTS.items():
    for unit in (letter, letter.lower()):
        places = [(c, r) for r, row in enumerate(cells) for c, ch in enumerate(row) if ch == unit]
        assert len(places) == count, unit
        assert sum(r - 8 for _, r in places) == 0, unit
        if count % 2 == 0:
            assert sum(c - 7.5 for c, _ in places) == 0, unit

# Nets of the array go down to the channel on met4 spines, p nets at the left edge, n nets at the
# right, mirrored; cmc and vss get one each side. The vss spine lies between gp and rcp, whose
# charge sets the refresh and which gp's common-mode step between the phases had moved. The
# other neighbours stay as they were, since they set part of the filter's coefficients.
side = lambda net: "both" if net in ("cmc", "vss") else ("n" if net[-1] == "n" else "p")
spine_nets = sorted({n for pair in PLATES.values() for n in pair})
left_nets = [n for n in spine_nets if side(n) in ("p", "both") and n != "vss"]
left_nets.insert(left_nets.index("gp") + 1, "vss")
right_nets = [{"cmc": "cmc", "vss": "vss"}.get(n, n[:-1] + "n") for n in left_nets]

tracks = {}      # channel tracks: (y, net) -> [x from, x to]
vias = []        # (layer, x, y) onto a track


def touch(y, net, x):
    span = tracks.setdefault((round(y, 3), net), [x, x])
    span[0], span[1] = min(span[0], x), max(span[1], x)


# Routing channel over the row, one met3 track a net. gp and gn lie between supply tracks. The
# CMFB's tracks reach far past the short phase tracks below them, so a vss track (shield) runs
# under their whole length; without it they faced the switch tracks across an empty gap.
CHANNEL_NETS = (
    "vdd gp vss gn vcmi vcm ibp ibn inp inn trefp trefn v2p v2n v1p v1n o1p o1n "
    "tinp tinn binp binn tfbp tfbn bfbp bfbn tqap tqan bqap bqan tqbp tqbn bqbp bqbn "
    "s1t t1t s1tq t1tq pre preb s1in s1inb s1tp s1tpb s1tn s1tnb r1b r1bb s1b s1bb r1bq r1bqb s1bq s1bqb "
    "phi1 phi1b phi2 phi2b shield cmc vcmb rcp rcn rop ron tail foldp foldn topp topn vbpc "
    "nbmid cmbmid pcsmid pbmid").split()
channel_y = tallest + 2.0
track_y = {net: channel_y + i * TRACK for i, net in enumerate(CHANNEL_NETS)}
for x, y, net in verticals:
    box("met2", x - 0.15, y, x + 0.15, track_y[net] + 0.185)
    vias.append(("via2", x, track_y[net]))
    touch(track_y[net], net, x)

# Cancelling stub. The switches from the refresh plates to cmc leave part of their channel charge
# on cmc as phi1 falls, which raises v1's common mode in phi2. A phi2 stub between the two cmc
# risers at the end of the shielded strip gives it back, about 0.18 fF a micron. Its length leaves
# v1's common mode in phi2, when the second integrator samples it, slightly below that in phi1.
CANCEL_LENGTH = 6.5
risers = sorted(verticals)
for (xa, _, a), (xb, _, b) in zip(risers, risers[1:]):
    if a == b == "cmc" and xb - xa < 1.1 and not any(xa < x < xb for x in shields):
        xm = (xa + xb) / 2
        box("met2", xm - 0.1, track_y["phi2"] - CANCEL_LENGTH, xm + 0.1, track_y["phi2"] + 0.185)
        box("met2", xm - 0.14, track_y["phi2"] - 0.185, xm + 0.14, track_y["phi2"] + 0.185)
        vias.append(("via2", xm, track_y["phi2"]))
        touch(track_y["phi2"], "phi2", xm)

# shield risers from the diffusion up to the shield track, tied to it and to the vss track
for x in shields:
    box("met2", x - 0.1, 0, x + 0.1, track_y["shield"] + 0.185)
    for net in ("vss", "shield"):
        box("met2", x - 0.14, track_y[net] - 0.185, x + 0.14, track_y[net] + 0.185)
        vias.append(("via2", x, track_y[net]))
        touch(track_y[net], net, x)

# the array, bottom row first, each row's channel under it
array_left = (row_right - len(cells[0]) * UNIT_X) / 2
array_right = array_left + (len(cells[0]) - 1) * UNIT_X + PLATE
left_x = {net: array_left - 1.0 - i * SPINE for i, net in enumerate(left_nets)}
right_x = {net: array_right + 1.0 + i * SPINE for i, net in enumerate(right_nets)}
y = channel_y + len(CHANNEL_NETS) * TRACK + 2.0
spine_top = {}
for row in cells:
    # top plates nearest the units, then the vss shield, then the bottom plates: a top and a
    # bottom track side by side would add to the capacitor between them
    tops = [PLATES[letter][0] for letter in row if letter != "D"]
    bottoms = [PLATES[letter][1] for letter in row if letter != "D"]
    used = list(dict.fromkeys(tops + ["vss"] + bottoms))
    here = {net: y + 0.2 + (len(used) - 1 - i) * TRACK for i, net in enumerate(used)}
    plate_y = y + len(used) * TRACK + 1.2
    for c, letter in enumerate(row):
        ux = array_left + c * UNIT_X
        top_net, bottom_net = PLATES[letter]
        box("met3", ux, plate_y, ux + PLATE, plate_y + PLATE)
        box("capm", ux + 0.14, plate_y + 0.14, ux + 0.14 + UNIT, plate_y + 0.14 + UNIT)
        # top plate: four via3 left of centre, a met4 stub down to its track
        sx, sy = ux + 1.6, plate_y + PLATE / 2
        for dx in (-0.2, 0.2):
            for dy in (-0.2, 0.2):
                square("via3", sx + dx, sy + dy, 0.2)
        box("met4", sx - 0.5, sy - 0.5, sx + 0.5, sy + 0.5)
        box("met4", sx - 0.2, here[top_net] - 0.2, sx + 0.2, sy)
        vias.append(("via3", sx, here[top_net]))
        touch(here[top_net], top_net, sx)
        # bottom plate: a met3 tab, via2 and a met2 stub down to its track
        bx = ux + 3.6
        box("met3", bx - 0.2, plate_y - 0.6, bx + 0.2, plate_y)
        square("via2", bx, plate_y - 0.3, 0.2)
        box("met2", bx - 0.15, here[bottom_net] - 0.185, bx + 0.15, plate_y - 0.115)
        vias.append(("via2", bx, here[bottom_net]))
        touch(here[bottom_net], bottom_net, bx)
    for net, ty in here.items():
        for spines in (left_x, right_x):
            if net in spines:
                vias.append(("via3", spines[net], ty))
                touch(ty, net, spines[net])
                spine_top[(spines[net], net)] = ty
    y = plate_y + PLATE + 1.2

for (sx, net), ty in spine_top.items():
    box("met4", sx - 0.2, track_y[net] - 0.2, sx + 0.2, ty + 0.2)
    vias.append(("via3", sx, track_y[net]))
    touch(track_y[net], net, sx)

# the shield track as long as the CMFB's tracks above it
for net in ("cmc", "vcmb", "rcp", "rcn", "rop", "ron"):
    for end in tracks[(round(track_y[net], 3), net)]:
        touch(track_y["shield"], "shield", end)

for (ty, net), (x1, x2) in tracks.items():
    box("met3", x1 - 0.25, ty - 0.2, x2 + 0.25, ty + 0.2)
for layer, vx, vy in vias:
    square(layer, vx, vy, 0.2)

# ports, and the inner nets that the loops bench probes, labelled on their channel tracks
PORTS = ("inp inn v2p v2n trefp trefn v1p v1n o1p o1n vcm vcmi ibp ibn phi1 phi1b phi2 phi2b pre preb "
         "s1t t1t s1b s1bb r1b r1bb s1in s1inb s1tp s1tpb s1tn s1tnb s1tq t1tq s1bq s1bqb r1bq r1bqb "
         "vdd vss gp gn vcmb cmc").split()
label = layout.layer(*LAYERS["label3"])
for net in PORTS:
    x1 = tracks[(round(track_y[net], 3), net)][0]
    top.shapes(label).insert(db.DText(net, db.DTrans(x1, track_y[net])))

# Implants and wells closed over gaps that the rules would not allow
for layer, gap in (("nsdm", 0.6), ("psdm", 0.6), ("lvtn", 0.6), ("nwell", 1.4)):
    shapes[layer] = shapes[layer].merged().sized(int(gap * 500)).sized(-int(gap * 500))
for name, region in shapes.items():
    if name != "label3":
        top.shapes(layout.layer(*LAYERS[name])).insert(region.merged())

layout.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ludra_int1.gds")
