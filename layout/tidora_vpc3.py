# tidora_vpc3 layout: the converter trio (spice/tidora_vpc3.spice, three spice/tidora_vpc.spice) on SG13G2.
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/tidora_vpc3.py  (make layout)
# Writes build/layout/tidora_vpc3.gds (never committed) and docs/tidora_vpc3_layout.png, a picture generated
# from that GDS by this script (TIDORA_PNG=0 skips it). Checked by signoff/tidora_vpc3.toml (DRC, LVS).
#
# Floorplan (x to the right, y up):
#   row B      : each converter's bootstrap capacitor over its bootstrap; over the ZCD inputs, each converter's
#                ZCD load, load cascode, latch pull-down XMzk, the z hold pair and the NOR that z drives, then the other latch
#                gates; the local reference PMOS
#   channel    : one Metal3 track a net; the top plates at the bottom, each between empty tracks; z at the top
#   row A      : each converter's bootstrap, the three sampling gates, the matched rows (cascode halves with the
#                local cascode in the centre, ZCD inputs, steering switches), the dump cascodes, the matched
#                sink row with the local diode in the centre
#   bottom tier: the capacitor array (12 quarter units common-centroid inside a ring of 18 dummy units) under
#                the sampling gates, cascodes and ZCD inputs, one Metal4 lane a converter rising to the channel; to
#                its right the shift band (each converter's bottom-plate switches and their bootstraps, with a
#                channel of its own that runs on under the array to the bottom-plate lanes)
# The top plate of a converter, its sampling gate, its cascode halves and its ZCD gate lie within about 100 um;
# z joins the ZCD input, the load cascode, XMzk, the hold and the NOR gate over about 20 um, alike in the three.
# Devices are the kit's PCells (SG13_dev) and standard cells; the wires are placed by this script.
import os
import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
GDS = os.path.join(ROOT, "build", "layout", "tidora_vpc3.gds")
PNG = os.path.join(ROOT, "docs", "tidora_vpc3_layout.png")

# ---- device sizes (um), as in spice/tidora_vpc.spice and spice/tidora_vpc3.spice ----
LMIN = 0.13
W_SN = 8.0                  # sampling NMOS, bootstrapped: R about 100 Ohm on C + Cp (vpc_track, tt)
W_SP = 0.3                  # sampling PMOS half, minimal: its charge on the top grows with vin
W_BOOT = 2.0                # bootstrap switches (chg, bin, bser, bgnd, btg)
W_BX = 0.3                  # bootstrap gate drivers (bxu, bxd, bxg) and shift drivers (xu, xd, xg)
W_OFF = 1.0                 # gate discharge and its cascode (off, offc; of, oc)
C_BOOT = 16.0               # Cboot side: 385 fF against about 30 fF on gboot
C_U = (18.0, 18.0)          # fixed quarter unit C_u (w, l): 489 fF
C_S = (18.0, 22.6)          # switched unit C_s = C_u + Cp/2 (w, l): pw_inl, trio_match at tt
C_B = 10.0                  # shift bootstrap capacitor side: 150 fF against about 35 fF on sg
W_UP = 8.0                  # bottom plate to vrefp: Vsg 1.0 V holds vrefp
W_DN = 16.0                 # bottom plate to vrefn, bootstrapped: plate sag under 1 mV (ss_cold)
W_SHB = 1.0                 # shift bootstrap switches (ch, bn, bg, bt)
SINK = (11.0, 9.6)          # sink half (w, l): 22 uA, 211 um2 a converter for sigma I 0.19 %
W_STEER = 6.0               # steering switches st, sw: about 10 mV at 45 uA
CASC = (5.7, 0.5)           # top-plate cascode half (w, l), at the ncas replica's density
DUMP = (11.4, 0.5)          # dump cascode, both halves' width
ZCD = (2.2, 7.3)            # ZCD input (w, l): 16 um2, sigma Vt 0.97 mV
ZLOAD = (8.4, 2.8)          # ZCD load (w, l) on pbias: 23.5 um2
W_ZC = 2.0                  # ZCD load cascode on nlow
W_ZK = 0.5                  # latch pull-down of z
W_ZH = 0.5                  # z hold from shm to the ramp, two in series (zh on shm, zr on rampb)
REF_P = (3.6, 0.2)          # local reference PMOS finger (w, l), two of them: six pbias units each, 27 uA
REF_C = (3.4, 0.5)          # local reference cascode finger (w, l), two of them
REF_D = (7.5, 9.6)          # local reference diode finger (w, l), two of them: each 11 um sink half carries 1.6 times a finger's current

# ---- drawing rules used (um) ----
GAP = 0.3                   # between slots in a row
DROP = 0.2                  # Metal2 / Metal4 drop width, Metal3 track width
PAD = 0.29                  # metal pad around a 0.19 um via (0.05 on every side)
TRACK_SPACE = 0.3           # Metal3 track edge to edge (pads included)
MIN_DROP_PITCH = 0.46       # pad to neighbouring drop 0.21
TM1_W = 1.64                # TopMetal1 stub width, and its space to another plate's TopMetal1 (TM1.a, TM1.b)

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
ly.read(os.path.join(PDK, "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"))
top = ly.create_cell("tidora_vpc3")
LAY = {n: ly.layer(a, b) for n, (a, b) in dict(
    Activ=(1, 0), GatPoly=(5, 0), Cont=(6, 0), pSD=(14, 0), NWell=(31, 0), M1=(8, 0), V1=(19, 0),
    M2=(10, 0), V2=(29, 0), M3=(30, 0), V3=(49, 0), M4=(50, 0), V4=(66, 0), M5=(67, 0), TV1=(125, 0),
    TM1=(126, 0), M3pin=(30, 2), M3text=(30, 25)).items()}


def rect(layer, x1, y1, x2, y2):
    top.shapes(LAY[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, a):
    rect(layer, x - a / 2, y - a / 2, x + a / 2, y + a / 2)


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def pcell(name, **params):
    return ly.create_cell(name, "SG13_dev", {k: ("%gu" % v if k in "wl" else v) for k, v in params.items()})


def via_top(x, y):
    """TopMetal1 to Metal5: a TopVia1 with its Metal5 pad (the TopMetal1 is drawn by the caller)."""
    square("TV1", x, y, 0.42)
    square("M5", x, y, 0.62)


# ---- rows of slots; a row's terminals drop to its channel on Metal2 (row under it) or Metal4 ----
class Row:
    def __init__(self, base, chan, metal):
        self.base, self.x, self.chan, self.metal = base, 0.0, chan, metal
        self.terms = []         # (x_via, y_via, x_drop, net, level)
        self.top = base
        self.wells = []         # [net, x1, x2, ytop]
        self.well = None

    def term(self, x, y, net, xd=None, level="M1"):
        self.terms.append((x, y, x if xd is None else xd, net, level))

    def mos(self, kind, w, l, d, g, s):
        x0, y0, lx = self.x + 0.55, self.base, l + 0.68
        place(pcell(kind, w=w, l=l, ng="1"), x0, y0)
        gx = x0 + 0.34 + l / 2
        rect("GatPoly", gx - 0.15, y0 + w + 0.18, gx + 0.15, y0 + w + 0.58)  # gate pad above the active
        square("Cont", gx, y0 + w + 0.35, 0.16)
        rect("M1", gx - PAD / 2, y0 + w + 0.18, gx + PAD / 2, y0 + w + 0.54)  # 0.1 um2 (M1.d)
        rect("M1", x0 - 0.55, y0 + w - 0.29, x0 + 0.23, y0 + w)           # source jog out to the left
        rect("M1", x0 + lx - 0.23, y0 + w - 0.29, x0 + lx + 0.55, y0 + w)  # drain jog out to the right
        self.term(x0 - 0.40, y0 + w - 0.145, s)
        self.term(gx, y0 + w + 0.35, g)
        self.term(x0 + lx + 0.40, y0 + w - 0.145, d)
        if self.well:
            self.well[2], self.well[3] = x0 + lx + 0.41, max(self.well[3], y0 + w + 0.41)
        self.top = max(self.top, y0 + w + 0.55)
        self.x = x0 + lx + 0.55 + GAP

    def tap(self, net, pwell):
        x0, y0 = self.x + 0.2, self.base
        rect("Activ", x0, y0, x0 + 0.6, y0 + 0.6)
        if pwell:
            rect("pSD", x0 - 0.1, y0 - 0.1, x0 + 0.7, y0 + 0.7)
        square("Cont", x0 + 0.3, y0 + 0.3, 0.16)
        square("M1", x0 + 0.3, y0 + 0.3, 0.44)
        self.term(x0 + 0.3, y0 + 0.3, net)
        if self.well:
            self.well[2] = x0 + 0.85
        self.x += 1.0 + GAP

    def begin_well(self, net):
        self.well = [net, self.x - 0.05, self.x, self.base + 1.0]
        self.tap(net, False)

    def end_well(self):
        self.tap(self.well[0], False)
        self.wells.append(self.well)
        self.well = None
        self.x += 1.9          # NW.b1: 1.8 um of PWell between wells of different nets

    # kit cells: (width, pins as (name, x_via, y_via, x_drop)); rails reached beyond the cell's sides. A row
    # that drops down takes the NOR's output off beside the cell, clear of its B input under it.
    CELLS = {
        "sg13g2_inv_1": (1.44, [("A", 0.47, 1.685, None), ("Y", 0.97, 2.4, None)]),
        "sg13g2_buf_1": (1.92, [("A", 0.48, 2.095, None), ("X", 1.45, 2.5, None)]),
        "sg13g2_nor2_1": (1.92, [("A", 0.515, 1.685, None), ("B", 1.41, 1.685, 2.32), ("Y", 1.41, 2.7, None)]),
        "sg13g2_nand2_1": (1.92, [("B", 0.475, 1.685, None), ("Y", 0.96, 2.6, None), ("A", 1.435, 1.685, None)]),
    }
    CELLS_DOWN = dict(CELLS, sg13g2_nor2_1=(1.92, [("A", 0.515, 1.685, None), ("B", 1.41, 1.685, None),
                                                   ("Y", 1.41, 2.7, 2.32)]))

    def cell(self, name, vdd="vdd", vss="vss", **pins):
        w, pinlist = (self.CELLS if self.metal == "M2" else self.CELLS_DOWN)[name]
        x0, y0 = self.x + 0.6, self.base
        place(ly.cell(name), x0, y0)
        xvdd = max([w] + [p[3] or 0 for p in pinlist]) + 0.5
        rect("M1", x0 - 0.6, y0 - 0.22, x0, y0 + 0.22)                 # VSS rail out to the left
        rect("M1", x0 + w, y0 + 3.56, x0 + xvdd + 0.2, y0 + 4.0)        # VDD rail out to the right
        self.term(x0 - 0.4, y0, vss)
        self.term(x0 + xvdd, y0 + 3.78, vdd)
        for pin, xv, yv, xd in pinlist:
            self.term(x0 + xv, y0 + yv, pins[pin], None if xd is None else x0 + xd)
        self.top = max(self.top, y0 + 4.17)
        self.x = x0 + xvdd + 0.35 + GAP

    def cap(self, w, l, t, b):
        """cmim, top plate out on a TopMetal1 stub to a TopVia1, bottom plate out on a Metal5 stub."""
        x0, y0 = self.x + 0.6, self.base + 3.8
        place(pcell("cmim", w=w, l=l), x0, y0)
        rect("TM1", x0 + 0.5, y0 - 3.82, x0 + 2.2, y0 + 1.0)       # leaves the plate square to its edge (MIM.e)
        via_top(x0 + 1.35, y0 - 3.0)
        rect("M5", x0 + w - 0.9, y0 - 2.0, x0 + w + 0.6, y0 - 0.5)
        self.term(x0 + 1.35, y0 - 3.0, t, level="M5")
        self.term(x0 + w - 0.15, y0 - 1.45, b, level="M5")
        self.top = max(self.top, y0 + l + 0.6)
        self.x = x0 + w + 0.6 + 1.0 + GAP


class Channel:
    """Metal3 tracks, bottom up. A level holds one net, or several ('|') whose spans must not overlap;
    '~' is 1 um of empty space."""
    def __init__(self, levels):
        self.levels = [lv.split("|") for lv in levels]
        self.pts = {}           # net -> drop x positions

    def lay(self, y):
        self.y, self.w = {}, {}
        for lv in self.levels:
            if lv == ["~"]:
                y += 1.0
                continue
            w = 1.0 if lv[0] in ("vdd", "vss") else DROP
            for n in lv:
                self.y[n], self.w[n] = y + w / 2, w
            y += w + TRACK_SPACE
        self.ytop = y
        return y


GLOBAL = ["vdd", "vss", "vin", "vrefp", "vrefn", "trk", "trkb", "ramp", "sh1", "sh2", "shm", "nbias", "ncas", "pbias",
          "pin", "plo", "pmid", "nsink", "nlx"]
PORTS = ["vdd", "vss", "vin", "vrefp", "vrefn", "trk", "trkb", "ramp", "sh1", "sh2", "shm", "nbias", "ncas", "pbias",
         "pin", "plo", "pmid"]
CONV = {"in": dict(pout="pin"),                                         # port nets of each tidora_vpc
        "lo": dict(vin="vrefn", sh1="vss", sh2="vss", pout="plo"),
        "mid": dict(vin="vrefp", sh1="shm", sh2="shm", pout="pmid")}
ORDER = ["in", "lo", "mid"]
ZORDER = ["mid", "in", "lo"]    # ZCD inputs: in and lo side by side (the trip offset is theirs)


def namer(c):
    return lambda name: CONV[c].get(name, name if name in GLOBAL else c + "." + name)


def each(*names, order=ORDER):
    return ["|".join("%s.%s" % (c, n) for c in order) for n in names]


def apart(*nets):
    """each net on its own level with 2 um of empty space either side"""
    return [x for n in nets for x in (n, "~", "~")]


# main channel, bottom up: the top plates (Metal4 lanes from the array come up to them), the bootstrap gates
# and the converters' bootstrap nets, the switching nets, the bias between the vss and vdd tracks (a pulse
# output beside pbias kicked it by about 36 fF and moved the other converters' trips), the pulses and latch
# nets, z at the top (row B's ZCD loads and latches drop straight onto it)
MAIN = Channel(["~", "~"] + apart("in.top", "lo.top", "mid.top") + ["in.gboot", "lo.gboot", "mid.gboot"] +
               each("bb", "bvin", "holdd", "bx", "goff", "bt") + ["vin", "trk", "trkb", "vrefp", "vrefn"] +
               ["%s.%s" % (c, n) for n in ("st", "sx", "sdump") for c in ORDER] +
               ["vss", "ncas", "nsink", "nlx", "nbias", "pbias", "vdd", "pin", "plo", "pmid", "ramp", "shm"] +
               ["%s.%s" % (c, n) for n in ("poutb", "q", "qb", "rampb", "zx") for c in ORDER] +
               each("zl", order=ZORDER) + ["~"] + each("z", order=ZORDER) + ["~"])
# shift band's channel, bottom up; the bottom plates run on left under the array to its lanes
SHIFT = Channel(["vss", "vrefn", "sh1", "sh2", "shm"] +
                each("sg1", "sg2", "bb1", "bb2", "bx1", "bx2", "go1", "go2", "bt1", "bt2", "sh1b", "sh2b") +
                ["vrefp", "vdd", "~"] + ["%s.%s" % (c, n) for c in ORDER for n in ("bp1", "bp2")])


def matched(row, kind, w, l, devices, tap_each=True):
    """A matched row of (d, g, s) or (d, g, s, w, l) devices, a dummy at each end with all its terminals
    on vss, a substrate tap before each device (tap_each) or only at the ends."""
    devs = [("vss", "vss", "vss")] + devices + [("vss", "vss", "vss")]
    xs = []
    for i, dev in enumerate(devs):
        if tap_each or i in (0, len(devs) - 1):
            row.tap("vss", True)
        d, g, s, wd, ld = tuple(dev) + (w, l)[len(dev) - 3:]
        xs.append(row.x)
        row.mos(kind, wd, ld, d, g, s)
    row.tap("vss", True)
    return xs[1:-1]


# ---- the capacitor array: columns Dl c0 c1 c2 Dr, rows (bottom up) D0 r3 r2 r1 r0 D1; c0 c1 c2 hold the
# converters in, lo, mid as   r0: in lo mid (C_s, bp1)   r1: in lo mid (C_u)   r2: mid lo in (C_u)
# r3: mid lo in (C_s, bp2), so each converter's two C_u and its two C_s have their centroid at the centre ----
ARRAY_COLS = ["c0", "c1", "c2"]     # r1 and r2 bottoms (vss) meet through the row straps, not across the bridges
ROWS = [("D0", C_U[1]), ("r3", C_S[1]), ("r2", C_U[1]), ("r1", C_U[1]), ("r0", C_S[1]), ("D1", C_U[1])]
COLS = ["Dl", "c0", "c1", "c2", "Dr"]
ARR = {("r0", "c0"): ("in", "bp1"), ("r0", "c1"): ("lo", "bp1"), ("r0", "c2"): ("mid", "bp1"),
       ("r1", "c0"): ("in", "vss"), ("r1", "c1"): ("lo", "vss"), ("r1", "c2"): ("mid", "vss"),
       ("r2", "c0"): ("mid", "vss"), ("r2", "c1"): ("lo", "vss"), ("r2", "c2"): ("in", "vss"),
       ("r3", "c0"): ("mid", "bp2"), ("r3", "c1"): ("lo", "bp2"), ("r3", "c2"): ("in", "bp2")}
# lanes in the gap right of each column: the top plate of each converter rises at the gap's left from its r0
# unit, the bottom plates of r0 and r3 fall at the gap's right. in and mid keep their lower pair (r2, r3) in the
# other outer column; the centre row gap bridges it to the upper pair (in on Metal5 above, mid on Metal3 below,
# each reached by TopMetal1 stubs from r1 and r2), 40 um where a second lane over the array and row A ran
# 88-93 um of Metal4 beside the other converter's lane. lo's column crosses the bridges on a narrow TopMetal1
# strap (a full-width join put 1 fF more from in to lo). Extracted (Magic): top in/lo/mid 49.9/44.6/55.7 ->
# 45.4/44.5/51.8 fF, mostly in to mid 4.6 -> 1.8 fF; top to vss stays 28/22/28 fF. TopMetal1 lanes instead of
# Metal4 were tried and raised the top by 4-12 fF (1.64 um wide, 2 um thick). pw_inl on the extracted trio
# (schematic without its wire loads), before -> after: tt 1.23 -> 1.14, ff_cold 1.47 -> 1.29, ss_hot 2.90 ->
# 2.95, ss_cold 4.14 -> 4.18 LSB; at ss the error sits in every coarse level (k = 0 too), not in the shift.
UP_LANES = {"c0": ["r0"], "c1": ["r0"], "c2": ["r0"]}
DOWN_LANES = ["r0", "r3"]
AW, RGAP = C_U[0], 2.5
MIDGAP = 6.6                # r1 to r2: stubs 1.66 um from the far plate's TopMetal1, 2 um between the bridges
BRIDGES = {"in": ("M5", 4.3), "mid": ("M3", 2.3)}   # metal and height over r2's edge of each bridge
STUB_UP, STUB_DN = 2.5, 6.0  # stub from r1 / from r2, from the plate edge that faces the other column


def array(x0, ArrUp, ArrDown):
    colx = {"Dl": x0, "c0": x0 + AW + RGAP}
    for a, b in zip(COLS[1:], COLS[2:]):
        colx[b] = colx[a] + AW + 7.0                              # 7 um gaps hold the lanes of the column left
    rowy, yy = {}, 0.6
    for r, h in ROWS:
        rowy[r] = yy
        yy += h + (MIDGAP if r == "r2" else RGAP)
    H = dict(ROWS)
    unit = {}
    for r, h in ROWS:
        for k in COLS:
            c, bot = ARR.get((r, k), (None, "vss"))
            unit[r, k] = ("%s.top" % c if c else "vss", "vss" if bot == "vss" else "%s.%s" % (c, bot))
            place(pcell("cmim", w=AW, l=h), colx[k], rowy[r])
    for i, (r, h) in enumerate(ROWS):
        for j, k in enumerate(COLS):
            t, b = unit[r, k]
            if i + 1 < len(ROWS) and unit[ROWS[i + 1][0], k][0] == t:      # same top plate above: TopMetal1
                xa, xb = colx[k] + 1.0, colx[k] + AW - 1.0
                if r == "r2" and k in ARRAY_COLS:                  # over the bridges: a narrow strap at the centre
                    xa, xb = colx[k] + (AW - TM1_W) / 2, colx[k] + (AW + TM1_W) / 2
                rect("TM1", xa, rowy[r] + h - 1.0, xb, rowy[ROWS[i + 1][0]] + 1.0)
            if i + 1 < len(ROWS) and unit[ROWS[i + 1][0], k][1] == b and not (r == "r2" and k in ARRAY_COLS):
                rect("M5", colx[k] + AW / 2 - 1.0, rowy[r] + h, colx[k] + AW / 2 + 1.0, rowy[ROWS[i + 1][0]])
            if j + 1 < len(COLS) and unit[r, COLS[j + 1]][1] == b:
                rect("M5", colx[k] + AW, rowy[r] + h / 2 - 1.0, colx[COLS[j + 1]], rowy[r] + h / 2 + 1.0)
            if j + 1 < len(COLS) and unit[r, COLS[j + 1]][0] == t:
                rect("TM1", colx[k] + AW - 1.0, rowy[r] + 1.0, colx[COLS[j + 1]] + 1.0, rowy[r] + h - 1.0)
    for k, rows in UP_LANES.items():
        for i, r in enumerate(rows):
            xl, yc = colx[k] + AW + 1.2 + 2.0 * i, rowy[r] + H[r] - 2.0
            rect("TM1", colx[k] + AW - 1.0, yc - 0.82, xl + 0.82, yc + 0.82)
            via_top(xl, yc)
            ArrUp.term(xl, yc, unit[r, k][0], level="M5")
        for i, r in enumerate(DOWN_LANES):
            xl, yc = colx[k] + AW + 5.0 + 0.6 * i, rowy[r] + 2.0
            rect("M5", colx[k] + AW + 0.4, yc - 0.5, xl + 0.31, yc + 0.5)
            ArrDown.term(xl, yc, unit[r, k][1], level="M5")
    for c, (metal, yb) in BRIDGES.items():                         # centre-gap bridges of in and mid
        ku = [k for k in ARRAY_COLS if ARR["r1", k][0] == c][0]
        kl = [k for k in ARRAY_COLS if ARR["r2", k][0] == c][0]
        sgn = 1 if colx[kl] > colx[ku] else -1                     # +1: the lower pair lies right
        y0 = rowy["r2"] + H["r2"]
        xs = []
        for k, off, side in ((ku, STUB_UP, -sgn), (kl, STUB_DN, sgn)):
            x = colx[k] + (AW - off if side < 0 else off)
            if k == ku:
                rect("TM1", x - TM1_W / 2, y0 + yb - TM1_W / 2, x + TM1_W / 2, rowy["r1"] + 1.0)
            else:
                rect("TM1", x - TM1_W / 2, y0 - 1.0, x + TM1_W / 2, y0 + yb + TM1_W / 2)
            via_top(x, y0 + yb)
            if metal == "M3":
                square("V4", x, y0 + yb, 0.19)
                for mm in ("M4", "M3"):
                    rect(mm, x - PAD / 2, y0 + yb - 0.26, x + PAD / 2, y0 + yb + 0.26)
                square("V3", x, y0 + yb, 0.19)
            xs.append(x)
        rect(metal, min(xs), y0 + yb - DROP / 2, max(xs), y0 + yb + DROP / 2)
    for k, sgn in (("Dl", -1), ("Dr", +1)):                        # short the dummy ring's plates, tie it to vss
        r = "D0" if k == "Dl" else "D1"
        xe = colx[k] + (0 if sgn < 0 else AW)
        yc = rowy[r] + H[r] / 2
        rect("TM1", xe + sgn * 2.6, yc - 0.82, xe - sgn * 1.0, yc + 0.82)
        via_top(xe + sgn * 1.6, yc)
        rect("M5", xe + sgn * 2.0, yc - 0.5, xe + sgn * 0.5, yc + 0.5)
    ArrUp.term(colx["Dl"] + AW / 2, rowy["D1"] + H["D1"] / 2, "vss", level="M5")
    return colx["Dr"] + AW + 0.6, yy


# ---- bottom tier: the array, then the shift band to its right ----
X_ARRAY = 95.0                   # lanes under the sampling gates, cascodes and ZCD inputs of row A
ArrUp, ArrDown = Row(0, MAIN, "M4"), Row(0, SHIFT, "M4")
x_arr_end, y_arr_top = array(X_ARRAY, ArrUp, ArrDown)
AS = Row(0.0, SHIFT, "M2")
y = SHIFT.lay(AS.base + W_DN + 1.2)
BS = Row(y + 0.6, SHIFT, "M4")
AS.x = BS.x = x_arr_end + 2.5
for c in ORDER:
    n = namer(c)
    AS.x = BS.x = max(AS.x, BS.x)                                 # a converter's nets stay in its own span
    BS.begin_well("vdd")
    for d, g, s, w in [("bp1", "sh1", "vrefp", W_UP), ("bx1", "sh1", "vdd", W_BX), ("bp2", "sh2", "vrefp", W_UP),
                       ("bx2", "sh2", "vdd", W_BX)]:
        BS.mos("pmos", w, LMIN, n(d), n(g), n(s))
    BS.end_well()
    for k in "12":
        BS.begin_well(n("bt" + k))                                # floating well on the bootstrap capacitor
        BS.mos("pmos", W_SHB, LMIN, "vdd", n("sg" + k), n("bt" + k))
        BS.mos("pmos", W_SHB, LMIN, n("sg" + k), n("bx" + k), n("bt" + k))
        BS.end_well()
    for k in "12":
        BS.cap(C_B, C_B, n("bt" + k), n("bb" + k))
        AS.tap("vss", True)
        for d, g, s, w in [("bp{k}", "sg{k}", "vrefn", W_DN), ("bb{k}", "sg{k}", "vrefn", W_SHB),
                           ("bb{k}", "sh{k}b", "vss", W_SHB), ("bx{k}", "sh{k}", "bb{k}", W_BX),
                           ("bx{k}", "sg{k}", "bb{k}", W_BX), ("sg{k}", "vdd", "go{k}", W_OFF),
                           ("go{k}", "sh{k}b", "vss", W_OFF)]:
            AS.mos("nmos", w, LMIN, n(d.format(k=k)), n(g.format(k=k)), n(s.format(k=k)))
    AS.cell("sg13g2_inv_1", Y=n("sh1b"), A=n("sh1"))
    AS.cell("sg13g2_inv_1", Y=n("sh2b"), A=n("sh2"))
AS.tap("vss", True)

# ---- row A: bootstraps, sampling gates, matched rows, sinks ----
A = Row(max(y_arr_top, BS.base + C_B + 4.6) + 2.5, MAIN, "M2")
boot_x = {}
for c in ORDER:
    n = namer(c)
    boot_x[c] = A.x
    A.tap("vss", True)
    for d, g, s, w in [("bb", "gboot", "bvin", W_BOOT), ("bb", "holdd", "vss", W_BOOT),
                       ("bx", "trk", "bb", W_BX), ("bx", "gboot", "bb", W_BX), ("gboot", "vdd", "goff", W_OFF),
                       ("goff", "trkb", "vss", W_OFF)]:
        A.mos("nmos", w, LMIN, n(d), n(g), n(s))
    A.cell("sg13g2_buf_1", X=n("holdd"), A="trkb")
    A.x += 0.6                                                    # NW.b: from the cell's well
    A.begin_well("vdd")
    A.mos("pmos", W_BOOT, LMIN, n("bvin"), "trkb", n("vin"))
    A.mos("pmos", W_BX, LMIN, n("bx"), "trk", "vdd")
    A.end_well()
    A.begin_well(n("bt"))                                         # floating well on the bootstrap capacitor
    A.mos("pmos", W_BOOT, LMIN, "vdd", n("gboot"), n("bt"))
    A.mos("pmos", W_BOOT, LMIN, n("gboot"), n("bx"), n("bt"))
    A.end_well()
A.tap("vss", True)
for c in ORDER:
    A.mos("nmos", W_SN, LMIN, namer(c)("vin"), "%s.gboot" % c, "%s.top" % c)
A.tap("vss", True)
A.x += 0.7
A.begin_well("vdd")
for c in ORDER:
    A.mos("pmos", W_SP, LMIN, namer(c)("vin"), "trkb", "%s.top" % c)
A.end_well()
matched(A, "nmos", CASC[0], CASC[1], [("%s.top" % c, "ncas", "%s.st" % c) for c in ORDER] +
        [("nsink", "ncas", "nlx", REF_C[0], REF_C[1])] * 2 +
        [("%s.top" % c, "ncas", "%s.st" % c) for c in reversed(ORDER)], False)
zx = matched(A, "nmos", ZCD[0], ZCD[1], [("%s.z" % c, "%s.top" % c, "vss") for c in ZORDER])
matched(A, "nmos", W_STEER, LMIN, [d for c in ORDER for d in [("%s.st" % c, CONV[c]["pout"], "%s.sx" % c),
                                                              ("%s.sdump" % c, "%s.poutb" % c, "%s.sx" % c)]],
        tap_each=False)
A.tap("vss", True)
for c in ORDER:
    A.mos("nmos", DUMP[0], DUMP[1], "vdd", "ncas", "%s.sdump" % c)
A.x += 1.0
matched(A, "nmos", SINK[0], SINK[1], [("%s.sx" % c, "nsink", "vss") for c in ORDER] +
        [("nlx", "nsink", "vss", REF_D[0], REF_D[1])] * 2 + [("%s.sx" % c, "nsink", "vss") for c in reversed(ORDER)])

# ---- main channel, then row B ----
y = MAIN.lay(A.top + 0.6)
B = Row(y + 0.6, MAIN, "M4")
for c in ORDER:                                                   # bootstrap capacitor over its bootstrap
    B.x = max(B.x, boot_x[c] + 8.0)
    B.cap(C_BOOT, C_BOOT, namer(c)("bt"), namer(c)("bb"))
# each converter's ZCD load, cascode, XMzk and NOR over its ZCD input, the z terminals (cascode drain, XMzk
# drain, NOR input) gathered over the ZCD drain: the outer two clusters face the middle one
for i, c in enumerate(ZORDER):
    n = namer(c)
    xd = zx[i] + 0.55 + ZCD[1] + 0.68 + 0.40                     # the ZCD input's drain terminal
    B.x = max(B.x, xd - (22.0, 10.5, 1.5)[i])
    if i < 2:
        B.begin_well("vdd")
        B.mos("pmos", ZLOAD[0], ZLOAD[1], n("zl"), "pbias", "vdd")
        B.mos("pmos", W_ZC, LMIN, n("z"), "nlx", n("zl"))
        B.end_well()
        B.x -= 1.0
        B.tap("vss", True)
        B.mos("nmos", W_ZK, LMIN, n("z"), n("q"), "vss")
        B.mos("nmos", W_ZH, LMIN, n("z"), "shm", n("zx"))
        B.mos("nmos", W_ZH, LMIN, n("zx"), n("rampb"), "vss")
        B.cell("sg13g2_nor2_1", Y=n("qb"), A=n("z"), B=n("q"))
    else:
        B.cell("sg13g2_nor2_1", Y=n("qb"), A=n("z"), B=n("q"))
        B.tap("vss", True)
        B.mos("nmos", W_ZH, LMIN, n("zx"), n("rampb"), "vss")
        B.mos("nmos", W_ZH, LMIN, n("z"), "shm", n("zx"))
        B.mos("nmos", W_ZK, LMIN, n("z"), n("q"), "vss")
        B.x += 0.9
        B.begin_well("vdd")
        B.mos("pmos", W_ZC, LMIN, n("z"), "nlx", n("zl"))
        B.mos("pmos", ZLOAD[0], ZLOAD[1], n("zl"), "pbias", "vdd")
        B.end_well()
for c in ZORDER:
    n = namer(c)
    B.cell("sg13g2_inv_1", Y=n("rampb"), A="ramp")
    B.cell("sg13g2_nor2_1", Y=n("q"), A=n("rampb"), B=n("qb"))
    B.cell("sg13g2_nand2_1", Y=n("poutb"), A="ramp", B=n("qb"))
    B.cell("sg13g2_inv_1", Y=n("pout"), A=n("poutb"))
B.tap("vss", True)
B.x += 1.0
B.begin_well("vdd")                                               # local reference PMOS
B.mos("pmos", REF_P[0], REF_P[1], "nsink", "pbias", "vdd")
B.mos("pmos", REF_P[0], REF_P[1], "nsink", "pbias", "vdd")
B.end_well()

# ---- wells ----
for row in (A, B, AS, BS):
    for net, x1, x2, yt in row.wells:
        rect("NWell", x1 - 0.36, row.base - 0.41, x2, yt)

# ---- drops to the tracks; drops on one metal never come too close where they overlap ----
segs = {"M2": [], "M4": []}
for row in (A, B, AS, BS, ArrUp, ArrDown):
    ch, m = row.chan, row.metal
    for xv, yv, xd, net, level in row.terms:
        yt = ch.y[net]
        ch.pts.setdefault(net, []).append(xd)
        if m == "M2":
            square("V1", xv, yv, 0.19)
            square("M2", xv, yv, PAD)
            if xd != xv:
                rect("M2", xv, yv - PAD / 2, xd, yv + PAD / 2)
                square("M2", xd, yv, PAD)
            rect("M2", xd - DROP / 2, yv, xd + DROP / 2, yt)
            square("M2", xd, yt, PAD)
            square("V2", xd, yt, 0.19)
        else:
            vias = ["V1", "V2", "V3"] if level == "M1" else ["V4"]
            for v, mm in zip(vias, ["M2", "M3", "M4"] if level == "M1" else ["M4"]):
                square(v, xv, yv, 0.19)
                rect(mm, xv - PAD / 2, yv - 0.26, xv + PAD / 2, yv + 0.26)     # 0.15 um2 (M2.d, M3.d)
            if xd != xv:
                rect("M4", xv, yv - PAD / 2, xd, yv + PAD / 2)
                square("M4", xd, yv, PAD)
            rect("M4", xd - DROP / 2, yt, xd + DROP / 2, yv)
            square("M4", xd, yt, PAD)
            square("V3", xd, yt, 0.19)
        square("M3", xd, yt, PAD)
        lo, hi = min(yv, yt) - PAD / 2, max(yv, yt) + PAD / 2
        for xo, lo2, hi2, n2 in segs[m]:
            assert n2 == net or abs(xo - xd) >= MIN_DROP_PITCH or hi < lo2 or hi2 < lo, (net, n2, xd, xo)
        segs[m].append((xd, lo, hi, net))

# ---- globals in both channels: Metal2 straps at the right end ----
BOTH = ["vss", "vdd", "vrefn", "vrefp", "shm"]
x_strap = max(x for v in segs.values() for x, _, _, _ in v) + 2.0
strap = {}
for net in BOTH:
    w = 1.0 if net in ("vdd", "vss") else 0.4
    strap[net] = x_strap + w / 2
    rect("M2", x_strap, SHIFT.y[net] - 0.6, x_strap + w, MAIN.y[net] + 0.6)
    for ch in (SHIFT, MAIN):
        for dx in ((-0.25, 0.25) if w > 0.5 else (0,)):
            square("V2", strap[net] + dx, ch.y[net], 0.19)
            square("M3", strap[net] + dx, ch.y[net], PAD)
        ch.pts.setdefault(net, []).append(strap[net])
    x_strap += w + 0.6

# ---- tracks; nets sharing a level must not overlap; the ports labelled at the channel's left end ----
for ch in (MAIN, SHIFT):
    xleft = min(min(v) for v in ch.pts.values()) - 2.5
    for lv in ch.levels:
        spans = []
        for net in lv:
            label = net in PORTS and (ch is MAIN or net not in MAIN.y)
            if net == "~" or (net not in ch.pts and not label):
                continue
            xs = ch.pts.get(net, [xleft + 2.0])
            x1, x2 = min(xs) - PAD / 2, max(xs) + PAD / 2
            if label:
                x1 = xleft
            for a, b, other in spans:
                assert x2 + 0.5 < a or b + 0.5 < x1, ("track overlap", net, other)
            spans.append((x1, x2, net))
            yc, w = ch.y[net], ch.w[net]
            rect("M3", x1, yc - w / 2, x2, yc + w / 2)
            xs = sorted(xs)
            for xa, xb in zip(xs, xs[1:]):                         # pads close together: one pad (M3.b)
                if xb - xa < PAD + 0.3:
                    rect("M3", xa, yc - PAD / 2, xb, yc + PAD / 2)
            if label:
                rect("M3pin", xleft, yc - w / 2, xleft + 1.0, yc + w / 2)
                top.shapes(LAY["M3text"]).insert(pya.DText(net, pya.DTrans(xleft + 0.5, yc)))
assert set(PORTS) <= set(MAIN.y) | set(SHIFT.y), "a port without a track"

# ---- write: the GDS (build/layout, never committed) and the generated picture for docs/ ----
for c in list(ly.top_cells()):
    if c.cell_index() != top.cell_index():
        ly.delete_cell_rec(c.cell_index())
os.makedirs(os.path.dirname(GDS), exist_ok=True)
ly.write(GDS)
bb = top.dbbox()
print("tidora_vpc3: %.1f x %.1f um = %.0f um2, %d + %d tracks, written to %s" % (
    bb.width(), bb.height(), bb.width() * bb.height(), len(MAIN.y), len(SHIFT.y), GDS))
if os.environ.get("TIDORA_PNG", "1") == "1":
    view = pya.LayoutView()
    view.load_layout(GDS, "sg13g2")
    view.load_layer_props(os.path.join(PDK, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, 1500, int(1500 * bb.height() / bb.width()) + 20)
    print("picture written to", PNG)
