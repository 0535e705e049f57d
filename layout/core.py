#!/usr/bin/env python3
"""core: the drawn unit of azodrainpa (design/core.sp), written with klayout.db.

    $PYTHON_EXE layout/core.py [OUT.gds]        default build/layout/core.gds

Draws every node that the carrier swings: the carrier gate (gate.sp: the NAND of RFIN and
OK, and its inverter), the driver chain drv (its three inverters), drv_last, the class-E
switch sw, the two gate-drain neutralisers (NA, NB and their MIMs) and the detector det on
SKY130, flat in one cell "core", with the ports VDD VSS RFIN OK SWD RFOUT IBDET DET
labelled on metal. Every device is drawn here from the kit's layers (the kit's PCell
library is not used); the sizes are the constants below, taken from design/gate.sp,
drv.sp, core.sp, sw.sp, drv_last.sp and det.sp, so a redraw after a change of the
schematic is one edit here (drv's stages are the list DRV).

Floorplan (y up):
  - bottom: the switch, 82 fingers side by side in three groups (28, 26, 28) between
    p-tap columns (no n-diffusion more than 15 um from a tap); gate straps along both ends
    of the fingers, joined by met2 straps at both sides, so that the gate is fed from both
    ends; each source and drain column with a met2 strip of its own (no met2 band across
    the other net's columns and the gates); the source strips over the lower half of the
    fingers up to a met3 plate (VSS, met4 on it) out to the VSS spine, with bridges over
    the lower gate strap to the VSS rail below; the drain strips over the upper half up to
    a met3 plate (SWD, met4 on it) that runs on to the right into the bottom plates of the
    two neutralising MIMs (CN, CD). Source and drain plates lie side by side, never
    stacked, and clear of the gate straps.
  - right against the switch's upper gate strap, centred on it: drv_last, NMOS row then
    PMOS row; their drains drop onto the gate strap through nine met3 straps along it.
  - beside drv_last, in the same two rows: the neutraliser inverters NA and NB.
  - left of drv_last, in the same two rows, one column a stage (P over N, one finger
    count, boxes abutting): the gate's NAND as two columns (RFIN: NPA over NNA; OK: NPB
    over NNB), its inverter, then drv's stages, the last against drv_last. Each column's
    gate straps are one met2 region between the rows; its output straps (met3, P drains
    to N drains, every 2 um) stand at its right part and run on as one met3 bar between
    the rows into the next column's region (drv's last stage: into DRVO, drv_last's and
    NA's gate region), so each stage's output is a few um long. Every device has a tap
    of its own (the RFIN column's at its left only, NNA's strapped to VSS on its own).
    RFIN enters on met2 at the left edge straight into its column; OK on met2 under the
    rows and a met3 strap up the OK column.
  - top: the detector, its devices about 22 um above every SWD shape: the pfet mirror,
    the nfet sinks, its met4 bus, the native devices (MR and MD side by side, same
    orientation, in one HV region); its MIMs and RB right of them, CC about 48 um from
    the nearest SWD shape.
Wiring: device source/drain/gate bands on met2 (drv_last's narrowed to 1.2 um in the
middle of their halves, the switch's sources and drains on strips), vertical straps on
met3, horizontal tracks on met4; VSS and VDD spines at the left edge, left of the chain.
"""
import sys
from pathlib import Path

import klayout.db as db

# ----------------------------------------------------------------------------- sizes (um)
# Each MOSFET: (total W, L, fingers); finger width = W / fingers on the 5 nm grid.
# gate.sp (the carrier gate): (W, L, drawn fingers), each drawn as one finger
G_NPA = (8, 0.15, 1)           # gate.sp XNPA, P on RFIN
G_NPB = (1, 0.15, 1)           # gate.sp XNPB, P on OK
G_NNA = (4, 0.15, 1)           # gate.sp XNNA, N on RFIN (at NG, the stack's top)
G_NNB = (6, 0.15, 1)           # gate.sp XNNB, N on OK (at VSS)
G_IP = (8, 0.15, 1)            # gate.sp XIP, output inverter
G_IN = (3, 0.15, 1)            # gate.sp XIN
# drv.sp: its inverters in order from the gate to drv_last, each (P width, N width) in um at
# L 0.15. Each stage is drawn with P and N of one finger count (so that its two devices line
# up, one column), the least that keeps P fingers within P_FINGER_MAX and N fingers within
# N_FINGER_MAX; a re-taper (other widths, 2 to 4 stages) is an edit of this list.
DRV = [(16, 8),                # XMP1 / XMN1
       (60, 30),               # XMP2 / XMN2
       (240, 120)]             # XMP3 / XMN3: DRVO
DRV_L = 0.15
P_FINGER_MAX = 10.0            # the P row's height (drv_last's P fingers)
N_FINGER_MAX = 4.95            # the N row's height over the switch (drv_last's N fingers)
SW = (1700, 0.5, 82)           # sw.sp XM1, nfet_g5v0d10v5
DL_P = (520, 0.15, 52)         # drv_last.sp XMP
DL_N = (220, 0.15, 40)         # drv_last.sp XMN
NA_P = (48, 0.15, 5)           # core.sp XNAP (drawn 5 x 9.6 um, to share drv_last's P row)
NA_N = (72, 0.15, 18)          # core.sp XNAN (drawn 18 x 4 um, to fit drv_last's N row)
NB_P = (260, 0.15, 26)         # core.sp XNBP (drawn 26 x 10 um)
NB_N = (56, 0.15, 14)          # core.sp XNBN (drawn 14 x 4 um)
CN = (18.5, 18.5)              # core.sp XCN, MIM w x l: NEU (top) to SWD
CD = (16, 16)                  # core.sp XCD, MIM: DRVO (top) to SWD
# det.sp
MR = (30, 0.5, 6)              # nfet_03v3_nvt, rectifier
MD = (30, 0.5, 6)              # nfet_03v3_nvt, MR's replica
MF = (80, 0.9, 16)             # nfet_03v3_nvt, output follower
MY = (20, 0.5, 4)              # nfet_01v8_lvt
MP0 = (16, 1, 4)               # pfet_01v8 mirror
MP1 = (16, 1, 4)
MP2 = (16, 1, 4)
MN0 = (4, 1, 1)                # nfet_01v8 sinks
MNN = (4, 1, 2)
MNH = (4, 1, 2)
MNF = (80, 1, 16)
CC = (14, 14)                # MIM RFOUT (top) to G
CSH = (2, 2)                   # MIM G (top) to VSS
CH = (22.4, 22.4)              # MIM H (top) to VSS
CVB = (10, 10)                 # MIM VB (top) to VSS
RB = (0.35, 20)                # res_high_po w x l, VB to G

SW_SEGMENTS = (28, 26, 28)     # the switch's fingers in three groups between p-tap columns
SW_GATE_STRAP = 1.5            # met1/met2 height of the switch's gate straps (um)
DL_GATE_STRAP = 0.8            # drv_last and neutraliser gate straps
DL_BAND = 1.2                  # drv_last's met2 bands: narrow, mid-half (less over the other net's columns)
M4_INSET = 1000                # met4 on the switch's source and drain plates, inset from the plates' edges (nm)

# ------------------------------------------------------------------------------ layers
L = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "hvi": (75, 20), "hvntm": (125, 20),
    "lvtn": (125, 44), "lvid": (81, 60), "rpm": (86, 20), "polyres": (66, 13), "capm": (89, 44),
}
LABEL = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PIN = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# Device kinds: model, p-type, thick oxide (HVI), low-Vt implant, native marker.
KINDS = {
    "n18": ("nfet_01v8", False, False, False, False),
    "p18": ("pfet_01v8", True, False, False, False),
    "nlvt": ("nfet_01v8_lvt", False, False, True, False),
    "nnvt": ("nfet_03v3_nvt", False, True, True, True),
    "n5": ("nfet_g5v0d10v5", False, True, False, False),
}

# Rules used (nm), from the kit's rules.
SD = 290            # source/drain width between gates: 60 + licon 170 + 60
LIC, LIC_P = 170, 340
MC, MC_P = 170, 360
V1, V1_P = 150, 320
V2, V2_P = 200, 400
V3, V3_P = 200, 400
MARG = 300          # implant/well/HVI margin of a device to its box
TAPW = 530
STRAP = 400         # met3 strap width
TRACK = 600         # met4 track width

nm = lambda v: int(round(v * 1000 / 5)) * 5


class Core:
    def __init__(self):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell("core")
        self.idx = {k: self.ly.layer(*v) for k, v in L.items()}
        self.m3 = []          # met3 rectangles placed so far, with their net (strap allocation)
        self.devices = []

    # ------------------------------------------------------------------ primitives
    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        assert x1 > x0 and y1 > y0, (layer, x0, y0, x1, y1)
        self.top.shapes(self.idx[layer]).insert(db.Box(x0, y0, x1, y1))

    def cuts(self, layer, x0, y0, x1, y1, size, pitch):
        """An array of square cuts centred in the rectangle; returns the count."""
        nx = (x1 - x0 - size) // pitch + 1
        ny = (y1 - y0 - size) // pitch + 1
        if nx < 1 or ny < 1:
            return 0
        ox = (x0 + x1 - (nx - 1) * pitch - size) // 2 // 5 * 5
        oy = (y0 + y1 - (ny - 1) * pitch - size) // 2 // 5 * 5
        for i in range(nx):
            for j in range(ny):
                self.box(layer, ox + i * pitch, oy + j * pitch, ox + i * pitch + size, oy + j * pitch + size)
        return nx * ny

    def via1(self, x0, y0, x1, y1, ix=85, iy=85):
        """via1 cuts where met1 and met2 both cover (x0, y0, x1, y1) with their margins
        (55 nm at least, 85 nm on two opposite sides)."""
        return self.cuts("via", x0 + ix, y0 + iy, x1 - ix, y1 - iy, V1, V1_P)

    def via2(self, x0, y0, x1, y1):
        return self.cuts("via2", x0 + 90, y0 + 90, x1 - 90, y1 - 90, V2, V2_P)

    def via3(self, x0, y0, x1, y1):
        return self.cuts("via3", x0 + 100, y0 + 100, x1 - 100, y1 - 100, V3, V3_P)

    def label(self, layer, text, x0, y0, x1, y1):
        self.top.shapes(self.ly.layer(*PIN[layer])).insert(db.Box(x0, y0, x1, y1))
        self.top.shapes(self.ly.layer(*LABEL[layer])).insert(db.Text(text, (x0 + x1) // 2, (y0 + y1) // 2))

    def contacts_column(self, xc, y0, y1):
        """licon, li, mcon and a 260 nm met1 strip on a diffusion column from y0 to y1."""
        n = (y1 - y0 - 120 - LIC) // LIC_P + 1
        oy = (y0 + y1 - (n - 1) * LIC_P - LIC) // 2 // 5 * 5
        for j in range(n):
            self.box("licon", xc - 85, oy + j * LIC_P, xc + 85, oy + j * LIC_P + LIC)
        m = (y1 - y0 - 120 - MC) // MC_P + 1
        my = (y0 + y1 - (m - 1) * MC_P - MC) // 2 // 5 * 5
        for j in range(m):
            self.box("mcon", xc - 85, my + j * MC_P, xc + 85, my + j * MC_P + MC)
        li0 = min(oy - 80, my)
        li1 = max(oy + (n - 1) * LIC_P + LIC + 80, my + (m - 1) * MC_P + MC)
        self.box("li", xc - 85, li0, xc + 85, li1)
        m0, m1 = my - 60, my + (m - 1) * MC_P + MC + 60
        self.box("met1", xc - 130, m0, xc + 130, m1)
        return m0, m1

    # ------------------------------------------------------------------ MOSFET
    def mos(self, name, kind, x, y, size, gate="top", split="SD", taps="lr", tap_to="S", hg=DL_GATE_STRAP,
            fw=None, strips=False, band_h=None, halves=True):
        """A MOSFET of nf fingers, fingers vertical. (x, y) is the lower-left corner of its
        diffusion. Returns a dict of met2 bands: S (even source/drain columns), D (odd
        ones), G (gate strap, or Gt/Gb for both ends), B (tap columns, when tap_to == 'B'),
        and its outer box. With strips, each S or D column gets a met2 strip of its own over
        its half (listed in Ss, Ds; S and D then give only the halves' extent), so that no
        met2 of one net lies over the other net's columns or the gates; band_h narrows the
        bands to that height (um) in the middle of their halves. Without halves no bands
        are drawn (a device too short for a via1 in each half, wired by its caller from
        the columns and taps it returns: cols, tapx, m1)."""
        w, l, nf = size
        model, ptype, hv, lvt, native = KINDS[kind]
        wf = nm(fw) if fw else nm(w / nf)
        l = nm(l)
        hg = nm(hg)
        pitch = l + SD
        wd = nf * pitch + SD
        x0, y0, x1, y1 = x, y, x + wd, y + wf
        self.box("diff", x0, y0, x1, y1)
        gap_t = 500 if hv else 400
        ends = {"top": ["t"], "bottom": ["b"], "both": ["t", "b"]}[gate]
        # gates
        gx = [x0 + SD + i * pitch for i in range(nf)]
        py0 = y0 - (620 if "b" in ends else 150)
        py1 = y1 + (620 if "t" in ends else 150)
        for g in gx:
            self.box("poly", g, py0, g + l, py1)
        # source/drain columns
        cols = {"S": [], "D": []}
        m1span = None
        for j in range(nf + 1):
            xc = x0 + j * pitch + SD // 2
            m1span = self.contacts_column(xc, y0, y1)
            cols["S" if j % 2 == 0 else "D"].append(xc)
        # taps
        tapx = []
        if "l" in taps:
            tapx.append(x0 - gap_t - TAPW)
        if "r" in taps:
            tapx.append(x1 + gap_t)
        for tx in tapx:
            self.box("tap", tx, y0, tx + TAPW, y1)
            outer = tx - MARG if tx < x0 else tx + TAPW + MARG
            self.box("nsdm" if ptype else "psdm", tx - 125 if tx > x0 else outer, y0 - 125,
                     tx + TAPW + 125 if tx < x0 else outer, y1 + 125)
            self.contacts_column(tx + TAPW // 2, y0, y1)
        self.box("psdm" if ptype else "nsdm", x0 - 125, y0 - 125, x1 + 125, y1 + 125)
        # bands over the diffusion: lower and upper half
        mid = (y0 + y1) // 2 // 5 * 5
        lo = (y0, mid - 150)
        hi = (mid + 150, y1)
        bands = {"cols": cols, "tapx": tapx, "m1": m1span}
        for net, (b0, b1) in (zip(split, (lo, hi)) if halves else ()):
            if band_h and b1 - b0 > nm(band_h):
                # a narrow band in the middle of its half: less of it over the other net's columns
                b0 = ((b0 + b1) // 2 - nm(band_h) // 2) // 5 * 5
                b1 = b0 + nm(band_h)
            bx0, bx1 = x0, x1
            xs = list(cols[net])
            if tap_to == net:
                bx0 = min([bx0] + tapx)
                bx1 = max([bx1] + [tx + TAPW for tx in tapx])
                xs += [tx + TAPW // 2 for tx in tapx]
            if strips:
                # one met2 strip on each column of the net, over its half only: no met2 of
                # this net over the other net's columns or over the gates
                bands[net + "s"] = []
                for xc in xs:
                    r = (xc - 140, max(b0, m1span[0]), xc + 140, min(b1, m1span[1]))
                    self.box("met2", *r)
                    bands[net + "s"].append(r)
            else:
                self.box("met2", bx0, b0, bx1, b1)
            for xc in xs:
                self.via1(xc - 130, max(b0, m1span[0]), xc + 130, min(b1, m1span[1]), ix=55)
            bands[net] = (bx0, b0, bx1, b1)
        if tap_to == "B":
            for k, tx in enumerate(tapx):
                xc = tx + TAPW // 2
                self.box("met2", xc - 250, y0, xc + 250, y1)
                self.via1(xc - 130, m1span[0], xc + 130, m1span[1], ix=55)
                bands[f"B{k}"] = (xc - 250, y0, xc + 250, y1)
        # gate straps
        lx0 = gx[0] + l // 2 - 165
        lx1 = gx[-1] + l // 2 + 165
        for e in ends:
            s = 1 if e == "t" else -1
            yb = y1 if e == "t" else y0
            yy = lambda a, b: (yb + s * a, yb + s * b)
            p0, p1 = sorted(yy(250, 620))
            self.box("poly", lx0, p0, lx1, p1)
            self.box("npc", lx0 - 20, p0, lx1 + 20, p1)
            c0, c1 = sorted(yy(350, 520))
            for g in gx:
                self.box("licon", g + l // 2 - 85, c0, g + l // 2 + 85, c1)
            self.box("li", lx0, *sorted(yy(310, 560))[:1], lx1, sorted(yy(310, 560))[1])
            self.cuts("mcon", lx0 + 60, c0, lx1 - 60, c1, MC, MC_P)
            g0, g1 = sorted(yy(290, 290 + hg))
            self.box("met1", lx0, g0, lx1, g1)
            self.box("met2", lx0, g0, lx1, g1)
            self.via1(lx0, g0, lx1, g1)
            bands["G" if len(ends) == 1 else "G" + e] = (lx0, g0, lx1, g1)
        # outer box, wells and markers
        bx0 = min([x0] + tapx) - MARG
        bx1 = max([x1] + [tx + TAPW for tx in tapx]) + MARG
        by0 = min(py0, y0 - 290 - hg if "b" in ends else y0) - MARG
        by1 = max(py1, y1 + 290 + hg if "t" in ends else y1) + MARG
        if ptype:
            self.box("nwell", bx0, by0, bx1, by1)
        if hv:
            self.box("hvi", bx0, by0, bx1, by1)
            self.box("hvntm", bx0, by0, bx1, by1)
        if lvt:
            self.box("lvtn", gx[0] - 180, y0 - 180, gx[-1] + l + 180, y1 + 180)
        if native:
            for g in gx:
                self.box("lvid", g - 100, y0 - 100, g + l + 100, y1 + 100)
        bands["box"] = (bx0, by0, bx1, by1)
        bands["diff"] = (x0, y0, x1, y1)
        self.devices.append((name, model, nf, wf, l))
        return bands

    def mos_at(self, name, kind, bx, y, size, taps="lr", **kw):
        """mos() with the left edge of its outer box at bx (y is still the diffusion's bottom)."""
        hv = KINDS[kind][2]
        off = MARG + ((500 if hv else 400) + TAPW if "l" in taps else 0)
        return self.mos(name, kind, bx + off, y, size, taps=taps, **kw)

    # ------------------------------------------------------------------ MIM
    def mim(self, x, y, size, net_bottom):
        """cap_mim_m3_1 of w x l um with its capm's lower-left corner at (x, y): met3 bottom
        plate 0.2 um around, met4 top plate on a via3 array. Returns (bottom, top) plates."""
        w, l = nm(size[0]), nm(size[1])
        self.box("capm", x, y, x + w, y + l)
        bot = (x - 200, y - 200, x + w + 200, y + l + 200)
        self.box("met3", *bot)
        topp = (x + 100, y + 100, x + w - 100, y + l - 100)
        self.box("met4", *topp)
        self.cuts("via3", x + 200, y + 200, x + w - 200, y + l - 200, V3, V3_P)
        self.m3.append((bot, net_bottom, True))
        return bot, topp

    # ------------------------------------------------------------------ poly resistor
    def res(self, x, y, size):
        """res_high_po, body vertical from (x, y) (lower-left of the 0.35 um poly body);
        returns the met2 pads of its lower and upper heads."""
        w, l = nm(size[0]), nm(size[1])
        xc = x + w // 2
        self.box("poly", x, y - 2080, x + w, y + l + 2080)
        self.box("polyres", x, y, x + w, y + l)
        self.box("rpm", xc - 635, y - 2280, xc + 635, y + l + 2280)
        self.box("psdm", xc - 735, y - 2380, xc + 735, y + l + 2380)
        self.box("npc", x - 95, y - 2175, x + w + 95, y + l + 2175)
        pads = []
        for h0 in (y - 2000, y + l):
            self.box("licon", xc - 95, h0, xc + 95, h0 + 2000)
            self.box("li", x, h0 - 80, x + w, h0 + 2080)
            self.cuts("mcon", x, h0 - 20, x + w, h0 + 2020, MC, MC_P)
            self.box("met1", xc - 175, h0 - 80, xc + 175, h0 + 2080)
            self.box("met2", xc - 300, h0 - 80, xc + 300, h0 + 2080)
            self.via1(xc - 175, h0 - 80, xc + 175, h0 + 2080, ix=100)
            pads.append((xc - 300, h0 - 80, xc + 300, h0 + 2080))
        return pads

    # ------------------------------------------------------------------ wiring
    def free(self, rect, net, plate=False):
        """No met3 of another net within 0.4 um (1.2 um where either is a MIM bottom plate)."""
        for (r, n, p) in self.m3:
            sp = 1200 if (p or plate) and n != net else 400
            if rect[0] < r[2] + sp and r[0] < rect[2] + sp and rect[1] < r[3] + sp and r[1] < rect[3] + sp:
                return False
        return True

    def strap(self, net, x, ya, yb, width=STRAP, plate=False):
        """A vertical met3 strap at x (centre) from ya to yb."""
        y0, y1 = sorted((ya, yb))
        r = (x - width // 2, y0, x + width // 2, y1)
        self.met3(net, *r, plate=plate)
        return r

    def met3(self, net, x0, y0, x1, y1, plate=False):
        self.box("met3", x0, y0, x1, y1)
        self.m3.append(((x0, y0, x1, y1), net, plate))

    def link(self, net, band, yt, count=1, prefer=None, plate=False, step=False):
        """met3 straps from a met2 band up or down to a met4 track centred at yt: via2 on the
        band, via3 on the track. Picks free x positions inside the band (spread out when
        step is set). Returns the x positions."""
        bx0, by0, bx1, by1 = band
        if step and count > 1:
            out = []
            for k in range(count):
                out += self.link(net, band, yt, 1, bx0 + (2 * k + 1) * (bx1 - bx0) // (2 * count) // 5 * 5, plate)
            return out
        ya = (by0 + by1) // 2
        lo, hi = (by0, max(by1, yt + TRACK // 2)) if yt > ya else (min(by0, yt - TRACK // 2), by1)
        placed = []
        for x in self._candidates(bx0, bx1, prefer):
            r = (x - STRAP // 2, lo, x + STRAP // 2, hi)
            if not self.free(r, net, plate):
                continue
            self.strap(net, x, lo, hi, plate=plate)
            self.via2(r[0], by0, r[2], by1)
            self.via3(r[0], yt - TRACK // 2, r[2], yt + TRACK // 2)
            placed.append(x)
            if len(placed) == count:
                break
        assert len(placed) == count, (net, band, yt)
        return placed

    def _candidates(self, x0, x1, prefer=None):
        c = prefer if prefer is not None else (x0 + x1) // 2
        c = c // 5 * 5
        out = []
        for k in range(0, (x1 - x0) // 50 + 2):
            for s in (1, -1):
                x = c + s * k * 50
                if x0 + STRAP // 2 <= x <= x1 - STRAP // 2 and x not in out:
                    out.append(x)
        return out

    def track(self, y, x0, x1, width=TRACK):
        self.box("met4", x0, y - width // 2, x1, y + width // 2)
        return (x0, y - width // 2, x1, y + width // 2)


# ================================================================================ the core
def build():
    c = Core()
    lab = c.label

    # ---------------------------------------------------------------- switch (sw.sp)
    # The fingers are drawn in SW_SEGMENTS groups with p-tap columns between them, so that
    # no n-diffusion is more than 15 um from a substrate tap (latch-up rule).
    wf = nm(SW[0] / SW[2])
    segs, bx = [], 0
    for k, nf in enumerate(SW_SEGMENTS):
        seg = c.mos_at(f"XSW.XM1.{k}", "n5", bx, 0, (wf * nf / 1000, SW[1], nf), gate="both", split="SD",
                       taps="lr", tap_to="S", hg=SW_GATE_STRAP, fw=wf / 1000, strips=True)
        segs.append(seg)
        bx = seg["box"][2]
    u = lambda key: (segs[0][key][0], segs[0][key][1], segs[-1][key][2], segs[0][key][3])
    S, D, Gt, Gb = u("S"), u("D"), u("Gt"), u("Gb")
    for band in (Gt, Gb):
        c.box("met2", *band)
    s_strips = [r for seg in segs for r in seg["Ss"]]
    d_strips = [r for seg in segs for r in seg["Ds"]]
    dx0, dy0, dx1, dy1 = segs[0]["diff"][0], segs[0]["diff"][1], segs[-1]["diff"][2], segs[0]["diff"][3]
    sbx0, sby0, sbx1, sby1 = segs[0]["box"][0], segs[0]["box"][1], segs[-1]["box"][2], segs[0]["box"][3]
    xc = (dx0 + dx1) // 2
    # gate straps at both ends of the fingers, joined at both sides (met2): fed symmetrically
    ls, rs = (sbx0 - 1000, sbx0 - 300), (sbx1 + 300, sbx1 + 1000)
    for a, b in (ls, rs):
        c.box("met2", a, Gb[1], b, Gt[3])
    c.box("met2", ls[0], Gt[1], rs[1], Gt[3])
    c.box("met2", ls[0], Gb[1], rs[1], Gb[3])
    # The carrier's chain left of drv_last, one column each (P over N): the gate's NAND as
    # two columns (RFIN, OK), its inverter, then drv's stages; boxes abutting, the last
    # column against drv_last's P row.
    TAP_SIDE = 400 + TAPW + MARG
    box_w = lambda size, taps="lr": size[2] * (nm(size[1]) + SD) + SD + 2 * MARG + len(taps) * (400 + TAPW)
    stages = []
    for wp, wn_ in DRV:
        nf = max(-(-wp // P_FINGER_MAX), -(-wn_ // N_FINGER_MAX))
        nf = int(nf)
        stages.append(((wp, DRV_L, nf), (wn_, DRV_L, nf)))
    wdp = DL_P[2] * (150 + SD) + SD
    x_dlp = xc - wdp // 2 - TAP_SIDE                  # drv_last's P box, left edge
    cols = [box_w(G_NPA, "l"), box_w(G_NPB), box_w(G_IP)] + [box_w(p) for p, n in stages]
    chain_x0 = x_dlp - sum(cols)
    # left edge: RFIN and OK ports (met2), VDD spine (met4), VSS spine (met3), left of
    # the chain and of the switch
    x_edge = min(0, chain_x0)
    XL = x_edge - 7000
    VDD_SP = (x_edge - 6400, x_edge - 5400)
    VSS_SP = (x_edge - 4400, x_edge - 3400)
    YB = -4000
    # source plate (met3, VSS) over the source strips, out to the VSS spine; the rail under
    # the switch clear of the lower gate strap, joined to the plate by bridges over the strap
    # at both ends and between the groups only
    splate = (VSS_SP[0], Gb[3] + 1000, S[2], S[3] - 100)
    c.met3("VSS", *splate)
    rail = (VSS_SP[0], YB, S[2], Gb[1] - 1000)
    c.met3("VSS", *rail)
    for k in range(len(segs) + 1):
        xb = segs[0]["box"][0] if k == 0 else segs[k - 1]["box"][2]
        xb = min(max(xb, S[0] + 1000), S[2] - 1000)
        c.met3("VSS", xb - 1000, rail[3] - 100, xb + 1000, splate[1] + 100)
    for r in s_strips:
        c.cuts("via2", r[0] + 40, max(r[1], splate[1]) + 85, r[2] - 40, min(r[3], splate[3]) - 85, V2, V2_P)
    lab("met3", "VSS", VSS_SP[0], YB, VSS_SP[0] + 1000, YB + 1000)
    # met4 on the source plate, inset 1 um so that the plate shields it from the drain
    # columns and the gate strap: it carries the sources' current to the spine in place of
    # the met2 band that the strips replace
    m4s = (splate[0], splate[1] + M4_INSET, splate[2] - M4_INSET, splate[3] - M4_INSET)
    c.box("met4", *m4s)
    c.via3(*m4s)
    # drain plate (met3, SWD): 1.2 um from the source plate and from the gate straps' met3
    dp = (D[0], S[3] - 100 + 1200, 0, Gt[1] - 1240)

    # ---------------------------------------------------------------- CN, CD (core.sp)
    cn_x = S[2] + 1700
    cn_bot, cn_top = c.mim(cn_x, dp[3] - 200 - nm(CN[1]), CN, "SWD")
    cd_x = cn_x + nm(CN[0]) + 1000
    cd_bot, cd_top = c.mim(cd_x, dp[3] - 200 - nm(CD[1]), CD, "SWD")
    # one met3 plate: switch drains and both MIMs' bottom plates (joined by a strip in the
    # gap between them, not across the area under CD)
    xr = cd_bot[2]
    c.met3("SWD", D[0], dp[1], cn_bot[0] + 400, dp[3], plate=True)
    c.met3("SWD", cn_bot[2] - 400, cd_bot[1] - 1200, cd_bot[0] + 400, dp[3], plate=True)
    for r in d_strips:
        c.cuts("via2", r[0] + 40, max(r[1], dp[1]) + 85, r[2] - 40, min(r[3], dp[3]) - 85, V2, V2_P)
    lab("met3", "SWD", xr - 1000, dp[1], xr, dp[1] + 1000)
    # met4 on the drain plate over the switch, the same way: the drains' current to CN
    m4d = (dp[0] + M4_INSET, dp[1] + M4_INSET, S[2], dp[3] - M4_INSET)
    c.box("met4", *m4d)
    c.via3(*m4d)

    # ---------------------------------------------------------------- drv_last and neutralisers
    yn1 = sby1 + 1000 + nm(DL_N[0] / DL_N[2])        # N row: diffusion tops aligned
    yp0 = yn1 + 2030                                  # P row: diffusion bottoms aligned
    wn = nm(DL_N[0] / DL_N[2])
    wdn = DL_N[2] * (150 + SD) + SD
    wdp = DL_P[2] * (150 + SD) + SD
    dn = c.mos("XDL.XMN", "n18", xc - wdn // 2, yn1 - wn, DL_N, gate="top", split="SD", band_h=DL_BAND)
    dpm = c.mos("XDL.XMP", "p18", xc - wdp // 2, yp0, DL_P, gate="bottom", split="DS", band_h=DL_BAND)
    box_w = lambda size: size[2] * (nm(size[1]) + SD) + SD + 2 * (400 + TAPW + MARG)
    nacol = max(box_w(NA_N), box_w(NA_P))
    x_na = dpm["box"][2]
    na_n = c.mos_at("XNAN", "n18", x_na + (nacol - box_w(NA_N)) // 2, yn1 - nm(NA_N[0] / NA_N[2]), NA_N,
                    gate="top", split="SD")
    na_p = c.mos_at("XNAP", "p18", x_na + (nacol - box_w(NA_P)) // 2, yp0, NA_P, gate="bottom", split="DS")
    x_nb = x_na + nacol
    nbcol = max(box_w(NB_N), box_w(NB_P))
    nb_n = c.mos_at("XNBN", "n18", x_nb + (nbcol - box_w(NB_N)) // 2, yn1 - nm(NB_N[0] / NB_N[2]), NB_N,
                    gate="top", split="SD")
    nb_p = c.mos_at("XNBP", "p18", x_nb + (nbcol - box_w(NB_P)) // 2, yp0, NB_P, gate="bottom", split="DS")
    gy0, gy1 = dn["G"][1], dpm["G"][3]
    # DRVO: the gate straps of drv_last and NA as one met2 region, from drv_last's left edge
    drvo = (x_dlp + 300, gy0, max(na_n["G"][2], na_p["G"][2]), gy1)
    c.box("met2", *drvo)

    # ---------------------------------------------------------------- the carrier's chain
    # (gate.sp, drv.sp) Each column's gate straps (P and N) are one met2 region across the
    # column between the rows; its input lands on the region's left part (LAND), its
    # output straps (met3, P drains to N drains) stand at its right part and run on, as
    # one met3 bar between the rows, into the next column's landing.
    LAND = 900
    x = chain_x0
    colx = []
    for w in cols:
        colx.append(x)
        x += w
    assert x == x_dlp
    region = lambda k: (colx[k] + 300, gy0, colx[k] + cols[k] - 300, gy1)
    nrow = lambda size: yn1 - nm(size[0] / size[2])
    # RFIN column: NPA over NNA, a tap at their left (NNA's source is NM, so its tap is
    # strapped to VSS on its own)
    npa = c.mos_at("XG.XNPA", "p18", colx[0], yp0, G_NPA, taps="l", gate="bottom", split="DS")
    nna = c.mos_at("XG.XNNA", "n18", colx[0], nrow(G_NNA), G_NNA, taps="l", gate="top", split="DS", tap_to="B")
    # OK column: NPB over NNB
    npb = c.mos_at("XG.XNPB", "p18", colx[1], yp0, G_NPB, gate="bottom", tap_to=None, halves=False)
    nnb = c.mos_at("XG.XNNB", "n18", colx[1], nrow(G_NNB), G_NNB, gate="top", split="SD")
    # the inverters: the gate's, then drv's stages
    invs = []
    for k, (p, n) in enumerate([(G_IP, G_IN)] + stages):
        name = "XG.XI" if k == 0 else f"XDRV.X{k}"
        pd_ = c.mos_at(name + "P", "p18", colx[2 + k], yp0, p, gate="bottom", split="DS")
        nd_ = c.mos_at(name + "N", "n18", colx[2 + k], nrow(n), n, gate="top", split="SD")
        invs.append((pd_, nd_))
    # NPB (1 um) is too short for a via1 in each half: its left column (NG) takes a via1 at
    # its foot; its right column (VDD) and both taps rise on met1 above the diffusion to a
    # met1 bar with a met2 pad
    xng_b, xvdd_b = npb["cols"]["S"][0], npb["cols"]["D"][0]
    m0, m1 = npb["m1"]
    c.via1(xng_b - 130, m0, xng_b + 130, m0 + 320, ix=55)
    c.box("met2", xng_b - 130, m0, xng_b + 130, m0 + 320)
    ybar = npb["diff"][3] + 300
    xt = [tx + TAPW // 2 for tx in npb["tapx"]]
    for xm in xt + [xvdd_b]:
        c.box("met1", xm - 130, m0, xm + 130, ybar + 500)
    c.box("met1", xt[0] - 130, ybar, xt[-1] + 130, ybar + 500)
    npb_vdd = (xt[0] - 130, ybar, xt[-1] + 130, ybar + 500)
    c.box("met2", *npb_vdd)
    c.via1(*npb_vdd, ix=85)
    # one n-well over the chain's P row, joined to drv_last's and the mirror row's above
    c.box("nwell", chain_x0, yp0 - 290 - nm(DL_GATE_STRAP) - MARG, x_dlp + MARG, dpm["box"][3])
    for k in range(len(cols)):
        c.box("met2", *(region(k) if k else (XL, gy0, region(0)[2], gy1)))
    lab("met2", "RFIN", XL, gy0, XL + 1000, gy1)
    # NM: NNA's source to NNB's drain, met2 across the upper halves
    ym0 = max(nna["S"][1], nnb["D"][1])
    c.box("met2", nna["S"][2] - 100, ym0, nnb["D"][0] + 100, yn1)
    # NG: NPA's and NPB's drains joined by met2 along the P row's foot; a met3 strap from
    # NNA's drain to NPA's; a thin met3 bar along the top of the gate band, over the OK
    # column, onto the inverter's landing
    c.box("met2", npa["D"][2] - 100, m0, xng_b + 130, m0 + 320)
    xng = (npa["D"][0] + npa["D"][2]) // 2 // 5 * 5
    r = c.strap("NG", xng, nna["D"][1], npa["D"][3])
    for band in (nna["D"], npa["D"]):
        c.via2(r[0], band[1], r[2], band[3])
    land = lambda k: colx[k] + 300 + LAND
    c.met3("NG", r[0], gy1 - 500, land(2), gy1 - 100)
    c.via2(colx[2] + 300, gy1 - 500, land(2), gy1 - 100)
    # OK: a via2 at the foot of the OK region, a met3 strap down the OK column (over NNB's
    # left tap) to a met2 run under the rows, out to the left edge
    xok = (nnb["box"][0] + 300 + TAPW // 2) // 5 * 5
    yok = min(d["diff"][1] for d in (nna, nnb)) - 1000
    c.strap("OK", xok, yok - 300, gy0 + 450)
    c.via2(xok - 200, gy0, xok + 200, gy0 + 450)
    c.via2(xok - 200, yok - 300, xok + 200, yok + 300)
    c.box("met2", XL, yok - 300, xok + 200, yok + 300)
    lab("met2", "OK", XL, yok - 300, XL + 1000, yok + 300)
    # each inverter's output: straps from the P drains to the N drains at the column's
    # right part, every 2 um, and a met3 bar between the rows into the next landing (the
    # DRVO region's left part after the last stage)
    jy0, jy1 = gy0 + 250, gy1 - 250
    for k, (pd_, nd_) in enumerate(invs):
        lo = max(nd_["D"][0], pd_["D"][0], land(2 + k) + 300 + STRAP // 2)
        hi = min(nd_["D"][2], pd_["D"][2]) - STRAP // 2
        assert hi >= lo, ("no room for the output strap", k)
        xs = list(range(hi, lo - 1, -2000))
        net = "RFG" if k == 0 else ("DRVO" if k == len(invs) - 1 else f"N{k}")
        for xo in xs:
            r = c.strap(net, xo, nd_["D"][1], pd_["D"][3])
            for band in (nd_["D"], pd_["D"]):
                c.via2(r[0], band[1], r[2], band[3])
        x_next = colx[3 + k] if k + 3 < len(colx) else x_dlp
        c.met3(net, min(xs) - STRAP // 2, jy0, x_next + 300 + LAND, jy1)
        c.via2(x_next + 300, jy0, x_next + 300 + LAND, jy1)
    # NA: the gate straps of NB
    nareg = (min(nb_n["G"][0], nb_p["G"][0]), gy0, max(nb_n["G"][2], nb_p["G"][2]), gy1)
    c.box("met2", *nareg)

    # SWG: met3 straps from drv_last's drains (P and N) down onto the switch's upper gate strap
    lo = max(dn["D"][0], dpm["D"][0], Gt[0]) + 400
    hi = min(dn["D"][2], dpm["D"][2], Gt[2]) - 400
    n_swg = (hi - lo) // 2000 + 1
    x0s = (lo + hi - (n_swg - 1) * 2000) // 2 // 5 * 5
    for k in range(n_swg):
        x = x0s + k * 2000
        r = c.strap("SWG", x, Gt[1], dpm["D"][3])
        for band in (Gt, dn["D"], dpm["D"]):
            c.via2(r[0], band[1], r[2], band[3])

    # NA: straps from NA_P's drains to NA_N's drains, and a met3 jog onto NB's gate region
    xa = min(na_n["D"][2], na_p["D"][2]) - 500
    r = c.strap("NA", xa, na_n["D"][1], na_p["D"][3])
    for band in (na_n["D"], na_p["D"]):
        c.via2(r[0], band[1], r[2], band[3])
    jy0, jy1 = gy0 + 250, gy1 - 250
    c.met3("NA", xa - 200, jy0, nareg[0] + 1000, jy1)
    c.via2(nareg[0], jy0, nareg[0] + 1000, jy1)

    # DRVO to CD's top plate: met3 down from the DRVO region, met4 across and down
    yd = Gt[3] + 800                                 # met4 DRVO run, between the gate strap and N row
    xdv = max(na_n["D"][0], na_p["D"][0]) + 500
    r = c.strap("DRVO", xdv, yd - 300, gy1)
    c.via2(r[0], gy0, r[2], gy1)
    c.via3(r[0], yd - 300, r[2], yd + 300)
    xcd = (cd_top[0] + cd_top[2]) // 2
    c.box("met4", r[0], yd - 300, xcd + 500, yd + 300)
    c.box("met4", xcd - 500, cd_top[3] - 500, xcd + 500, yd + 300)

    # NEU: straps from NB_P's drains to NB_N's drains, down past the N row, met4 onto CN
    nb_lo = max(nb_n["D"][0], nb_p["D"][0]) + 400
    nb_hi = min(nb_n["D"][2], nb_p["D"][2]) - 400
    yneu = yd - 1300                                 # NEU met4, under the DRVO run
    xs = list(range(nb_hi, nb_lo, -1600))[:3]
    for i, x in enumerate(xs):
        r = c.strap("NEU", x, yneu - 300 if i == 0 else nb_n["D"][1], nb_p["D"][3])
        for band in (nb_n["D"], nb_p["D"]):
            c.via2(r[0], band[1], r[2], band[3])
    c.via3(xs[0] - 200, yneu - 300, xs[0] + 200, yneu + 300)
    xcn = cn_top[0] + 1000
    c.box("met4", xs[0] - 200, yneu - 300, xcn + 500, yneu + 300)
    c.box("met4", xcn - 500, cn_top[3] - 500, xcn + 500, yneu + 300)

    # VSS of the N row and VDD of the P row: met4 tracks, met3 pads with via2 and via3
    yvss = (max(dn["S"][1], na_n["S"][1], nb_n["S"][1]) + min(dn["S"][3], na_n["S"][3], nb_n["S"][3])) // 10 * 5
    yvdd = (max(dpm["S"][1], na_p["S"][1], nb_p["S"][1]) + min(dpm["S"][3], na_p["S"][3], nb_p["S"][3])) // 10 * 5
    for dev, cnt in ((dn, 6), (na_n, 2), (nb_n, 2)):
        c.link("VSS", dev["S"], yvss, count=cnt, step=True)
    for dev, cnt in ((dpm, 6), (na_p, 1), (nb_p, 3)):
        c.link("VDD", dev["S"], yvdd, count=cnt, step=True)
    # the chain's: one strap every 5 um of row
    c.link("VSS", nna["B0"], yvss)
    c.link("VDD", npa["S"], yvdd)
    c.link("VDD", npb_vdd, yvdd)
    c.link("VSS", nnb["S"], yvss)
    for pd_, nd_ in invs:
        cnt = max(1, (pd_["S"][2] - pd_["S"][0]) // 5000)
        c.link("VDD", pd_["S"], yvdd, count=cnt, step=True)
        c.link("VSS", nd_["S"], yvss, count=cnt, step=True)
    xright_ps = max(nb_p["box"][2], nb_n["box"][2])
    c.track(yvss, VSS_SP[0], xright_ps - 300)
    c.via3(VSS_SP[0], yvss - 300, VSS_SP[1], yvss + 300)
    c.track(yvdd, VDD_SP[0], xright_ps - 300)

    ytop_ps = max(dpm["box"][3], na_p["box"][3], nb_p["box"][3])

    # ---------------------------------------------------------------- detector (det.sp)
    # Row 1: the pfet mirror (gates IB), its n-well joined to drv_last's.
    y = ytop_ps + 450
    mp0 = c.mos_at("XDET.XMP0", "p18", 0, y, MP0, gate="top", split="SD")
    mp1 = c.mos_at("XDET.XMP1", "p18", mp0["box"][2], y, MP1, gate="top", split="SD")
    mp2 = c.mos_at("XDET.XMP2", "p18", mp1["box"][2], y, MP2, gate="top", split="SD")
    gib = (mp0["G"][0], mp0["G"][1], mp2["G"][2], mp0["G"][3])
    c.box("met2", *gib)
    # The mirror row's n-well meets drv_last's only along the row's right end: a 2 um wide
    # n-well bridge there keeps the join wider than nwell.1's 0.84 um whatever the row's length.
    c.box("nwell", mp2["box"][2] - 2000, ytop_ps - 1000, mp2["box"][2], mp2["box"][1] + 1000)
    # Row 2: the nfet sinks (gates NB, one strap) and MY.
    y = mp0["box"][3] + 1000 + 300 + 290 + nm(DL_GATE_STRAP)
    my = c.mos_at("XDET.XMY", "nlvt", 0, y, MY, gate="bottom", split="DS")
    mn0 = c.mos_at("XDET.XMN0", "n18", my["box"][2], y, MN0, gate="bottom", split="DS")
    mnn = c.mos_at("XDET.XMNN", "n18", mn0["box"][2], y, MNN, gate="bottom", split="DS")
    mnh = c.mos_at("XDET.XMNH", "n18", mnn["box"][2], y, MNH, gate="bottom", split="DS")
    mnf = c.mos_at("XDET.XMNF", "n18", mnh["box"][2], y, MNF, gate="bottom", split="DS")
    gnb = (mn0["G"][0], mn0["G"][1], mnf["G"][2], mn0["G"][3])
    c.box("met2", *gnb)
    # the bus: met4 tracks
    ybus = max(d["box"][3] for d in (my, mn0, mnn, mnh, mnf)) + 1000
    nets = ["DET", "H", "N0", "NB", "VB", "IB", "G", "VSS", "VDD"]
    yt = {n: ybus + 300 + i * 1000 for i, n in enumerate(nets)}
    ybus1 = ybus + len(nets) * 1000
    # Row 3: the native devices, MR and MD side by side, same orientation, then MF.
    y = ybus1 + 1000 + 300 + 290 + nm(DL_GATE_STRAP)
    mr = c.mos_at("XDET.XMR", "nnvt", 2000, y, MR, gate="bottom", split="DS", tap_to="B")
    md = c.mos_at("XDET.XMD", "nnvt", mr["box"][2], y, MD, gate="bottom", split="DS", tap_to="B")
    mf = c.mos_at("XDET.XMF", "nnvt", md["box"][2], y, MF, gate="bottom", split="DS", tap_to="B")
    # MIMs and RB beside row 3, over the bus, right of the devices.
    ym = ybus1 + 3100
    links = []                                   # (net, band, plate)

    def mim(x, size, top_net, bot_net):
        bot, top = c.mim(x, ym, size, bot_net)
        xe = bot[2]
        if bot_net:
            # an ear of the bottom plate to its right, with a strap down to the bus
            c.met3(bot_net, bot[2] - 100, bot[1], bot[2] + 900, bot[1] + 900, plate=True)
            xb = bot[2] + 500
            r = c.strap(bot_net, xb, yt[bot_net] - 300, bot[1] + 100, plate=True)
            c.via3(r[0], yt[bot_net] - 300, r[2], yt[bot_net] + 300)
            xe = bot[2] + 900
        if top_net:
            # a met4 tab down out of the top plate, via3 onto a met3 landing 1.4 um under
            # the bottom plate, and a strap down to the bus
            xt = top[0] + 400
            yl = bot[1] - 1400
            c.box("met4", xt - 400, yl - 800, xt + 400, top[1] + 800)
            r = c.strap(top_net, xt, yt[top_net] - 300, yl)
            c.via3(r[0], yl - 800, r[2], yl)
            c.via3(r[0], yt[top_net] - 300, r[2], yt[top_net] + 300)
        return bot, top, xe

    cc_b, cc_t, xe = mim(max(d["box"][2] for d in (mf, mnf, mp2)) + 3000, CC, None, "G")
    # RFOUT: CC's top plate, out to the top edge
    ytop = ym + max(nm(CH[1]), nm(RB[1]) + 4200) + 1500
    c.box("met4", cc_t[0], cc_t[3] - 500, cc_t[0] + 1000, ytop)
    lab("met4", "RFOUT", cc_t[0], ytop - 1000, cc_t[0] + 1000, ytop)
    csh_b, csh_t, xe = mim(xe + 2400, CSH, "G", "VSS")
    # RB: VB at its lower head, G at its upper head
    xrb = xe + 3000
    pads = c.res(xrb, ym + 2100, RB)
    r = c.strap("VB", (pads[0][0] + pads[0][2]) // 2, yt["VB"] - 300, pads[0][3])
    c.via2(r[0], pads[0][1], r[2], pads[0][3])
    c.via3(r[0], yt["VB"] - 300, r[2], yt["VB"] + 300)
    gx = pads[1][0] - 1700
    c.box("met2", gx - 300, pads[1][1], pads[1][2], pads[1][3])
    r = c.strap("G", gx, yt["G"] - 300, pads[1][3])
    c.via2(r[0], pads[1][1], r[2], pads[1][3])
    c.via3(r[0], yt["G"] - 300, r[2], yt["G"] + 300)
    cvb_b, cvb_t, xe = mim(pads[0][2] + 2500, CVB, "VB", "VSS")
    ch_b, ch_t, xe = mim(xe + 2500, CH, "H", "VSS")

    # straps from the device bands to the bus (narrow and native rows first)
    for dev, net_of in ((mr, {"D": "VDD", "S": "H", "G": "G", "B0": "VSS"}),
                        (md, {"D": "VDD", "S": "N0", "G": "VB", "B1": "VSS"}),
                        (mf, {"D": "VDD", "S": "DET", "G": "H", "B1": "VSS"}),
                        (my, {"D": "VB", "G": "N0", "S": "VSS"}),
                        (mn0, {"D": "NB", "S": "VSS"}),
                        (mnn, {"D": "N0", "S": "VSS"}),
                        (mnh, {"D": "H", "S": "VSS"}),
                        (mnf, {"D": "DET", "S": "VSS"}),
                        (mp0, {"D": "IB", "S": "VDD"}),
                        (mp1, {"D": "VB", "S": "VDD"}),
                        (mp2, {"D": "NB", "S": "VDD"})):
        for key, net in net_of.items():
            c.link(net, dev[key], yt[net])
    c.link("NB", gnb, yt["NB"])
    c.link("IB", gib, yt["IB"])

    # tracks: each from its leftmost to its rightmost strap; IB and DET out to the right edge
    xr_all = max(xr, ch_b[2] + 1500)
    for net in nets:
        xs = [r[0] for r, n, p in c.m3 if n == net and r[1] <= yt[net] - 300 and r[3] >= yt[net] + 300]
        xe_ = [r[2] for r, n, p in c.m3 if n == net and r[1] <= yt[net] - 300 and r[3] >= yt[net] + 300]
        x0, x1 = min(xs) - 100, max(xe_) + 100
        if net == "VSS":
            x0 = VSS_SP[0]
        if net == "VDD":
            x0 = VDD_SP[0]
        if net in ("IB", "DET"):
            x1 = xr_all
        c.track(yt[net], x0, x1)
    lab("met4", "IBDET", xr_all - 1000, yt["IB"] - 300, xr_all, yt["IB"] + 300)
    lab("met4", "DET", xr_all - 1000, yt["DET"] - 300, xr_all, yt["DET"] + 300)

    # spines at the left edge
    c.met3("VSS", VSS_SP[0], YB, VSS_SP[1], yt["VSS"] + 300)
    c.via3(VSS_SP[0], yt["VSS"] - 300, VSS_SP[1], yt["VSS"] + 300)
    c.box("met4", VDD_SP[0], yvdd - 300, VDD_SP[1], yt["VDD"] + 300)
    lab("met4", "VDD", VDD_SP[0], yt["VDD"] - 300, VDD_SP[1], yt["VDD"] + 300)
    return c, dict(ytop=ytop, xr=xr_all)


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    c, info = build()
    c.ly.write(str(out))
    print(f"wrote {out}: {c.top.bbox().width() / 1000:.2f} x {c.top.bbox().height() / 1000:.2f} um")


if __name__ == "__main__":
    main()
