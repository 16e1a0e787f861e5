"""DTC layout: draws the DTC from the kit's devices as Magic cells, placed and wired here, and writes
build/layout/dtc.tcl, build/layout/*.mag and build/gds/dtc.gds (python3 layout/dtc.py [--drc])."""

import os
import subprocess
import sys
from pathlib import Path

GRID = 0.005  # um, Magic's internal grid with magscale 1 2

# SKY130 rules used below (um), from Magic's sky130A.tech DRC section
M1_W = 0.14
M2_W = 0.14
CONT = 0.17           # licon and mcon cut
VIA1 = 0.26           # via1 as Magic paints it: cut 0.15 + 2 x 0.055
VIA2 = 0.28           # via2: cut 0.2 + 2 x 0.04
VIA3 = 0.32           # via3 and mimcc: cut 0.2 + 2 x 0.06
MIM_M3 = 0.14         # met3 around capm (capm.3)


def snap(x):
    return round(round(x / GRID) * GRID, 3)


class Cell:
    """A Magic cell: paint, labels and placed children, in um; tracks its bounding box."""

    def __init__(self, name):
        self.name = name
        self.ops = []
        self.children = []
        self.box = None

    def _grow(self, x0, y0, x1, y1):
        b = self.box
        self.box = (x0, y0, x1, y1) if b is None else (min(b[0], x0), min(b[1], y0), max(b[2], x1), max(b[3], y1))

    def paint(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{self.name}: empty {layer} rectangle {x0} {y0} {x1} {y1}")
        self.ops.append(f"box values {x0}um {y0}um {x1}um {y1}um\npaint {layer}")
        self._grow(x0, y0, x1, y1)

    def label(self, net, layer, x0, y0, x1, y1, port=None):
        """A net label on metal; port = index makes it a port of this cell."""
        self.paint(layer, x0, y0, x1, y1)
        self.ops.append(f"label {net} FreeSans 0.1um 0 0 0 c {layer}")
        if port is not None:
            self.ops.append(f"port make {port}")

    def place(self, child, x, y, orient=""):
        """Child's origin at (x, y); orient '' (as drawn), 'h' (mirror x), 'v' (mirror y), '180'."""
        x, y = snap(x), snap(y)
        self.ops.append(f"getcell {child.name} {orient} child 0 0 parent {x}um {y}um".replace("  ", " "))
        self.children.append(child)
        bx0, by0, bx1, by1 = child.box
        sx = -1 if orient in ("h", "180") else 1
        sy = -1 if orient in ("v", "180") else 1
        xs = sorted((x + sx * bx0, x + sx * bx1))
        ys = sorted((y + sy * by0, y + sy * by1))
        self._grow(xs[0], ys[0], xs[1], ys[1])

    def tcl(self):
        return "\n".join([f"load {self.name} -silent", "box values 0 0 0 0", *self.ops, f"save {self.name}"])


# --- devices ---------------------------------------------------------------------------------------------------
# A MOSFET as the kit's generator draws it: vertical poly gates, W along y, source/drain strips of 0.29 um with
# licon and mcon, so each terminal ends on metal1. Fingers alternate source and drain from the left.

SD = 0.29             # source/drain strip: contact 0.17 with 0.06 to gate and to diffusion edge
POLY_EXT = 0.13       # poly past diffusion (poly.8)
GATE_PAD = 0.33       # poly pad of a gate contact
GATE_GAP = 0.17       # diffusion edge to the gate pad: puts the poly contact 0.25 off diffusion (licon.9 >= 0.235)


class Mos:
    """Terminal rectangles of a drawn MOSFET, in the parent's um: s[k], d[k] (metal1 strips), g (metal1 pad)."""

    def __init__(self, s, d, g, diff, poly):
        self.s, self.d, self.g, self.diff, self.poly = s, d, g, diff, poly


def mos(cell, kind, x, y, w, l=0.15, nf=1, gate="top"):
    """Paint a MOSFET with its lower-left diffusion corner at (x, y). kind: nfet, pfet, nfetlvt."""
    diff_layer = "pdiff" if kind.startswith("p") else "ndiff"
    cont_layer = "pdiffc" if kind.startswith("p") else "ndiffc"
    chan = {"nfet": "nmos", "pfet": "pmos", "nfetlvt": "nmoslvt"}[kind]
    width = nf * l + (nf + 1) * SD
    cell.paint(diff_layer, x, y, x + width, y + w)
    strips = []
    for k in range(nf + 1):
        sx = x + k * (SD + l)
        strips.append(sx)
        cx0, cx1 = sx + 0.06, sx + 0.06 + CONT
        cell.paint(cont_layer, cx0, y + 0.06, cx1, y + w - 0.06)
        cell.paint("locali", cx0, y + 0.06 - 0.08, cx1, y + w - 0.06 + 0.08)  # li.5: 0.08 past the contact
        cell.paint("viali", cx0, y + 0.06, cx1, y + w - 0.06)
        cell.paint("metal1", cx0 - 0.03, y, cx1 + 0.03, y + w)
    gates = []
    for k in range(nf):
        gx = x + SD + k * (SD + l)
        cell.paint(chan, gx, y, gx + l, y + w)
        top_ext = GATE_GAP if gate == "top" else POLY_EXT  # the contact side reaches the pad
        bot_ext = GATE_GAP if gate == "bottom" else POLY_EXT
        cell.paint("poly", gx, y + w, gx + l, y + w + top_ext)
        cell.paint("poly", gx, y - bot_ext, gx + l, y)
        gates.append(gx)
    # gate contacts: one poly bar across the fingers, licon + mcon at the middle
    gy = y + w + GATE_GAP if gate == "top" else y - GATE_GAP - GATE_PAD
    gx0, gx1 = gates[0], gates[-1] + l
    mid = (gx0 + gx1) / 2
    px0, px1 = min(gx0, mid - GATE_PAD / 2), max(gx1, mid + GATE_PAD / 2)
    cell.paint("poly", px0, gy, px1, gy + GATE_PAD)
    cell.paint("polycont", mid - CONT / 2, gy + 0.08, mid + CONT / 2, gy + 0.08 + CONT)
    cell.paint("locali", mid - CONT / 2 - 0.08, gy + 0.08, mid + CONT / 2 + 0.08, gy + 0.08 + CONT)
    cell.paint("viali", mid - CONT / 2, gy + 0.08, mid + CONT / 2, gy + 0.08 + CONT)
    g = (mid - CONT / 2 - 0.06, gy + 0.02, mid + CONT / 2 + 0.06, gy + 0.08 + CONT + 0.06)  # 0.29 x 0.29 (met1.6)
    cell.paint("metal1", *g)
    rect = [(sx + 0.03, y, sx + 0.26, y + w) for sx in strips]
    return Mos(rect[0::2], rect[1::2], g, (x, y, x + width, y + w), (px0, gy, px1, gy + GATE_PAD))


def tap(cell, kind, x0, y0, x1, y1):
    """A substrate (kind 'p') or n-well (kind 'n') tap strip on metal1, x0..x1 by y0..y1 (>= 0.41 tall)."""
    diff, cont = ("psubdiff", "psubdiffcont") if kind == "p" else ("nsubdiff", "nsubdiffcont")
    cy = (y0 + y1) / 2
    cell.paint(diff, x0, y0, x1, y1)
    cell.paint(cont, x0 + 0.12, cy - CONT / 2, x1 - 0.12, cy + CONT / 2)
    cell.paint("locali", x0 + 0.12, cy - CONT / 2 - 0.08, x1 - 0.12, cy + CONT / 2 + 0.08)
    cell.paint("viali", x0 + 0.12, cy - CONT / 2, x1 - 0.12, cy + CONT / 2)
    cell.paint("metal1", x0 + 0.09, cy - CONT / 2 - 0.06, x1 - 0.09, cy + CONT / 2 + 0.06)


def mim(cell, x, y, w, l):
    """A cap_mim_m3_1 of w x l with its lower-left capm corner at (x, y): met3 bottom plate around it by
    MIM_M3, a mimcc contact in the middle to met4. Returns (bottom met3 rect, top met4 rect)."""
    cell.paint("metal3", x - MIM_M3, y - MIM_M3, x + w + MIM_M3, y + l + MIM_M3)
    cell.paint("mimcap", x, y, x + w, y + l)
    cx, cy = x + w / 2, y + l / 2
    half = max(VIA3, min(w, l) - 2 * 0.08 - 0.2) / 2  # mimcc within capm by 0.08
    cell.paint("mimcc", cx - half, cy - half, cx + half, cy + half)
    top = (cx - half - 0.05, cy - half - 0.05, cx + half + 0.05, cy + half + 0.05)
    cell.paint("metal4", *top)
    return (x - MIM_M3, y - MIM_M3, x + w + MIM_M3, y + l + MIM_M3), top


VIA_STACK = {  # contact type, its painted size, metal below, metal above
    "locali": ("viali", CONT, "locali", "metal1"),
    "metal1": ("via1", VIA1, "metal1", "metal2"),
    "metal2": ("via2", VIA2, "metal2", "metal3"),
    "metal3": ("via3", VIA3, "metal3", "metal4"),
}
LAYERS = ["locali", "metal1", "metal2", "metal3", "metal4"]


def via(cell, x, y, lower, upper):
    """A stack of contacts centred on (x, y) from layer lower up to layer upper, each landing enclosed."""
    for layer in LAYERS[LAYERS.index(lower):LAYERS.index(upper)]:
        cut, size, below, above = VIA_STACK[layer]
        h = size / 2
        cell.paint(cut, x - h, y - h, x + h, y + h)
        for metal in (below, above):
            e = h + (0.0 if metal == "locali" else 0.03)
            if cut == "via2" and metal == "metal2":
                e = h + 0.045  # via2.4a: met2 past the painted via2 by 0.045
            cell.paint(metal, x - e, y - e, x + e, y + e)
    return x, y


def wire(cell, layer, points, width):
    """A Manhattan path through points, width w, square ends extended by w/2."""
    h = width / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 != x1 and y0 != y1:
            raise ValueError(f"{cell.name}: diagonal {layer} segment {points}")
        cell.paint(layer, min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h)


# --- magic -----------------------------------------------------------------------------------------------------

def magic(script, folder):
    """Run a Magic Tcl script in batch in folder; returns its output (raises on a Tcl error)."""
    if not os.environ.get("PDK_ROOT"):
        raise RuntimeError("PDK_ROOT is not set: Magic needs the kit's sky130A.magicrc")
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)], cwd=folder,
                         capture_output=True, text=True, timeout=900)
    out = run.stdout + run.stderr
    if run.returncode != 0 or "Error while reading" in out or "invalid command" in out:
        raise RuntimeError(f"magic failed on {script}:\n{out[-3000:]}")
    return out


def cells_in_order(top):
    """Every cell below top, children before parents, each once."""
    seen, order = set(), []

    def visit(c):
        for child in c.children:
            visit(child)
        if c.name not in seen:
            seen.add(c.name)
            order.append(c)
    visit(top)
    return order


def write(top, folder, gds, drc=False):
    """Write the cells and the GDS; with drc, print Magic's full-rule DRC count of the top cell."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.mag"):  # load would read last run's cells
        old.unlink()
    lines = ["drc off", "snap internal", "crashbackups stop"]
    for c in cells_in_order(top):
        lines.append(c.tcl())
    # GDS before DRC: a cell's second CIF pass in a session loses the poly resistor's URPM (79/20)
    lines += [f"load {top.name}", "select top cell", "expand", f"gds write {Path(gds).resolve()}"]
    if drc:
        lines += ["drc style drc(full)", "drc on", "drc check", "drc catchup",
                  'puts "DRC_COUNT [drc listall count total]"', 'puts "DRC_WHY [drc listall why]"']
    lines += ["quit -noprompt"]
    script = folder / f"{top.name}.tcl"
    script.write_text("\n".join(lines) + "\n")
    Path(gds).parent.mkdir(parents=True, exist_ok=True)
    return magic(script.name, folder)


# --- delay line: input stage, stages 0-4 (31 taps), their TG muxes, the mux inverter that drives s5 -------------
# Rows as in standard cells: vss rail at y = 0, vdd at LINE_ROW in a row's own frame. Each device cell has its
# own rails, taps and well; the block joins them with full-width rails and wells. A stage folds into two rows
# that share the vdd rail, "out" (upper, mirrored in y, taps run right) and "back" (lower, taps run left), so the
# chain end e_k comes back beside the stage input s_k at the mux. Stage 4 is at the bottom, where s5 leaves.

LINE_ROW = 3.6                    # rail to rail: taps inside the row and the s5 driver's 1.0 um pfet fingers
LINE_TAP_H = 0.41                 # taps inside the row at each rail: rows that share a rail never stack contacts
LINE_YN = 0.68                    # nfet bottom, 0.27 above the vss tap
LINE_YP = LINE_YN + 1.09          # pfet bottom of a 0.42 / 0.78 inverter: both gate pads meet between them
LINE_YN_VIA = LINE_YN + 0.21      # via height on a 0.42 nfet's strips
LINE_BAND = LINE_YN + 0.755       # gate pad centre of a line inverter
LINE_YM = 2.23                    # TG output via on the pfet; the met2 from the TGs to the mux inverter
LINE_MUX_SE = 2.9                 # mux: s and e leave the TGs on met1 at this height, over the TG pfets
LINE_TRACK = LINE_YP + 0.39       # met2 track of the line nodes, level with the pfet drain vias: short risers
LINE_YMIM = 1.8                   # MIM centre, over the transistors
LINE_MIM_VIA = 0.5                # MIM via2 past its driver's drain: the plate lies over its own node's track
LINE_TAP_W = 6.0                  # second inverter half a tap after the first, so both nodes wire alike
LINE_NWELL = 1.55                 # n-well edge: 0.34 past the tallest nfet (top 1.18), 0.18 short of pdiff
LINE_X0 = 10.5                    # left device of the mux TGs
LINE_CHANNEL_X = 2.7              # first dc line
LINE_CHANNEL_PITCH = 0.7          # the dc lines end in the bottom pins, 0.7 apart
LINE_CKDIV_X = 9.5                # ckdiv_rt runs up beside the channel to the top strip
LINE_BOTTOM = 0.5                 # bottom vss rail
HEAD_WP = 1.05                    # NAND/NOR pfet fingers: the tallest whose drain strap clears the n-tap
LINE_END_MIM = {0: 1.2, 1: 1.2, 2: 1.26, 3: 1.27, 4: 1.04}  # chain-end MIMs, as in circuits/dtc.spice


def line_via1(cell, x, y):
    """via1 with 0.26 x 0.32 landings (0.03 enclosure on the long sides only), so vias sit on adjacent strips."""
    cell.paint("via1", x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2)
    for metal in ("metal1", "metal2"):
        cell.paint(metal, x - VIA1 / 2, y - VIA1 / 2 - 0.03, x + VIA1 / 2, y + VIA1 / 2 + 0.03)


def line_vwire(cell, layer, x, y0, y1, width=M2_W):
    cell.paint(layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


def line_hwire(cell, layer, y, x0, x1, width=M2_W):
    cell.paint(layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)


def line_to_rails(cell, m, vss_side):
    """Source strips of m (Mos) run on metal1 into the vss rail (below) or the vdd rail (above)."""
    for x0, y0, x1, y1 in m.s:
        if vss_side:
            cell.paint("metal1", x0, 0.1, x1, y0 + 0.01)
        else:
            cell.paint("metal1", x0, y1 - 0.01, x1, LINE_ROW - 0.1)


def line_row_supply(cell, x0, x1, x_diff=None):
    """Rails, contacted taps and n-well over x0..x1 of a row cell, so each device cell passes DRC alone; the tap
    diffusion alone runs on to x_diff."""
    tap(cell, "p", x0, 0, x1, LINE_TAP_H)
    tap(cell, "n", x0, LINE_ROW - LINE_TAP_H, x1, LINE_ROW)
    x_end = max(x1, x_diff or x1)
    if x_end > x1:
        cell.paint("psubdiff", x1 - 0.1, 0, x_end, LINE_TAP_H)
        cell.paint("nsubdiff", x1 - 0.1, LINE_ROW - LINE_TAP_H, x_end, LINE_ROW)
    cell.paint("nwell", x0 - 0.18, LINE_NWELL, x_end + 0.18, LINE_ROW + 0.18)
    for y in (0, LINE_ROW):  # li across the rail, to merge with the tap of the row mirrored beyond it (li.3)
        cell.paint("locali", x0 + 0.12, y - 0.1, x1 - 0.12, y + 0.1)
    cell.paint("metal1", x0, -0.24, x1, 0.24)
    cell.paint("metal1", x0, LINE_ROW - 0.24, x1, LINE_ROW + 0.24)


def line_mim(size):
    """A line MIM centred on (0, 0); a via2 at the plate's left edge, clear of the capm, lands on the node's
    track (LINE_TRACK - LINE_YMIM above the centre)."""
    cell = Cell(f"dtc_line_mim{round(size * 100)}")
    mim(cell, -size / 2, -size / 2, size, size)
    via(cell, -size / 2 - 0.26, LINE_TRACK - LINE_YMIM, "metal2", "metal3")
    return cell


def line_mim_dx(size):
    """MIM centre past its driver's drain."""
    return LINE_MIM_VIA + size / 2 + 0.26


def line_inverter(name, wn, wp, nf=1):
    """Inverter at x = 0 (ports a, y, vdd, vss): nfet over the vss rail, pfet in the n-well, one shared gate pad
    in the band. Input a: via1 at (-0.2, band); output y: met2 between the drain vias at x = 0.585."""
    cell = Cell(name)
    # tap diffusion 0.4 into the next cell's (3 um on, mirrored) in the row that shares the rail, so the implant
    # round both is one wide shape (nsdm.2); their contacts stay 0.28 apart
    line_row_supply(cell, -0.4, nf * 0.44 + 0.48, nf * 0.44 + 0.82)
    n = mos(cell, "nfet", 0, LINE_YN, wn / nf, nf=nf, gate="top")
    p = mos(cell, "pfet", 0, LINE_YN + wn / nf + 0.67, wp / nf, nf=nf, gate="bottom")
    line_to_rails(cell, n, True)
    line_to_rails(cell, p, False)
    band = (n.g[1] + n.g[3]) / 2
    cell.paint("metal1", -0.33, n.g[1], n.g[2], n.g[3])  # pad reaches the input via left of the source strip
    line_via1(cell, -0.2, band)
    yn, yp = LINE_YN + wn / nf / 2, (p.diff[1] + p.diff[3]) / 2
    line_via1(cell, 0.585, yn)
    line_via1(cell, 0.585, yp)
    line_vwire(cell, "metal2", 0.585, yn, yp)
    cell.band, cell.yn, cell.yp = band, yn, yp
    return cell


def line_nand():
    """Stage 3's first inverter gated by dc3_q (ports in, en, y, vdd, vss): pfets in parallel, nfets in series (the
    static dc3_q one four fingers, out to the left, the s3 one two). G (dc3_q) pads are reached by metal1 in the
    band from the left; input from the track at x = 1.3, output to the track at x = 2.085, as a tap's first line
    inverter."""
    cell = Cell("dtc_line_nand")
    line_row_supply(cell, -0.78, 2.86, 3.2)  # tap diffusion 0.4 into the back row's next cell
    ng = mos(cell, "nfet", -0.68, LINE_YN, 0.42, nf=4, gate="top")  # xn_3_1g: vss | n3_g | vss | n3_g | vss
    na = mos(cell, "nfet", 1.65, LINE_YN, 0.42, nf=2, gate="top")  # xn_3_1a: n3_g | a3_1 | n3_g
    pg = mos(cell, "pfet", -0.02, LINE_YP, 0.42, gate="bottom")  # xp_3_1g: vdd | a3_1; pad on ng's
    pa = mos(cell, "pfet", 1.87, LINE_YP, HEAD_WP, gate="bottom")  # xp_3_1a: a3_1 | vdd
    line_to_rails(cell, ng, True)
    cell.paint("metal1", pg.s[0][0], pg.s[0][3], pg.s[0][2], LINE_ROW - 0.1)
    cell.paint("metal1", pa.d[0][0], pa.d[0][3], pa.d[0][2], LINE_ROW - 0.1)  # drawn d is the vdd side here
    for x in (-0.095, 0.785, 1.795, 2.675):  # n3_g under the nfets on met2, clear of the s3 riser on the left
        line_via1(cell, x, LINE_YN_VIA)
        line_vwire(cell, "metal2", x, 0.3, LINE_YN_VIA)
    line_hwire(cell, "metal2", 0.3, -0.095, 2.675)
    line_via1(cell, 2.235, LINE_YN_VIA)  # a3_1 up through the track to the pfet drains
    line_vwire(cell, "metal2", 2.235, LINE_YN_VIA, LINE_YP + HEAD_WP + 0.26)
    cell.paint("metal2", 2.165, LINE_TRACK - 0.185, 2.6, LINE_TRACK + 0.185)  # joins the node MIM's via2
    y_top = LINE_YP + HEAD_WP  # both pfet drains over the pfets
    cell.paint("metal1", pg.d[0][0], y_top + 0.14, 2.13, y_top + 0.28)
    cell.paint("metal1", pg.d[0][0], pg.d[0][3] - 0.01, pg.d[0][2], y_top + 0.28)
    cell.paint("metal1", pa.s[0][0], pa.s[0][3] - 0.01, pa.s[0][2], y_top + 0.28)
    line_via1(cell, 2.015, y_top + 0.13)
    cell.paint("metal2", 2.015 - 0.13, y_top - 0.03, 2.305, y_top + 0.29)
    cell.paint("metal1", 1.17, LINE_BAND - 0.145, 2.38, LINE_BAND + 0.145)  # input pad out to the via at 1.3
    line_via1(cell, 1.3, LINE_BAND)
    line_vwire(cell, "metal2", 1.3, LINE_BAND, LINE_TRACK)
    return cell


def line_nor():
    """Stage 4's first inverter gated by dc4_xb (ports in, en, y, vdd, vss): pfets in series (the static dc4_xb one
    six fingers, out to the left, so the pair pulls up like a line pfet; the s4 one two), nfets in parallel. Same
    terminals as the NAND; the gate pfet's vdd strips reach the rail on li so p4_g can cross on metal1."""
    cell = Cell("dtc_line_nor")
    line_row_supply(cell, -1.66, 2.86, 3.2)
    pg = mos(cell, "pfet", -1.56, LINE_YP, HEAD_WP, nf=6, gate="bottom")  # xp_4_1g: vdd | p4_g | ... | vdd
    pa = mos(cell, "pfet", 1.65, LINE_YP, HEAD_WP, nf=2, gate="bottom")  # xp_4_1a: p4_g | a4_1 | p4_g
    ng = mos(cell, "nfet", 0.42, LINE_YN, 0.42, gate="top")  # xn_4_1g: vss | a4_1
    na = mos(cell, "nfet", 1.65, LINE_YN, 0.42, nf=2, gate="top")  # xn_4_1a: vss | a4_1 | vss
    line_to_rails(cell, ng, True)
    line_to_rails(cell, na, True)
    for x0, y0, x1, y1 in pg.s:  # vdd on li under the p4_g metal1
        cell.paint("locali", x0 + 0.03, y1 - 0.1, x1 - 0.03, LINE_ROW - 0.2)
    y_top = LINE_YP + HEAD_WP
    cell.paint("metal1", pg.d[0][0], y_top + 0.14, 2.79, y_top + 0.28)  # p4_g over the pfets
    for x0, y0, x1, y1 in pg.d:
        cell.paint("metal1", x0, y1 - 0.01, x1, y_top + 0.28)
    for x0, y0, x1, y1 in pa.s:
        cell.paint("metal1", x0, y1 - 0.01, x1, y_top + 0.28)
    line_via1(cell, 2.235, LINE_YP + 0.39)  # a4_1: pfet drain, both nfet drains
    line_via1(cell, 1.005, LINE_YN_VIA)
    line_via1(cell, 2.235, LINE_YN_VIA)
    line_hwire(cell, "metal2", LINE_YN_VIA, 1.005, 2.235)
    line_vwire(cell, "metal2", 2.235, LINE_YN_VIA, LINE_TRACK)
    cell.paint("metal2", 2.165, LINE_TRACK - 0.185, 2.6, LINE_TRACK + 0.185)  # joins the node MIM's via2
    cell.paint("metal1", 1.17, LINE_BAND - 0.145, 2.38, LINE_BAND + 0.145)
    line_via1(cell, 1.3, LINE_BAND)
    line_vwire(cell, "metal2", 1.3, LINE_BAND, LINE_TRACK)
    return cell


def line_tap(name, head, inv, mim_a):
    """A tap pair, the cell placed at each of the 31 taps, as the schematic's subcircuit of the same name (ports
    in, out, vdd, vss; en too where head is gated): the first inverter (head: the line inverter inv, or stage 3's
    NAND, stage 4's NOR), node a's MIM, the second inverter, and the tracks of the input, node a and the output.
    The MIM's top plate reaches vss through the block's met4 strip; the block adds the output MIM (1.04, or the
    chain-end trim) at the same place in every tap."""
    cell = Cell(name)
    if head is inv:  # input from the track at x = 1.3, output to the track at x = 2.085, as the NAND's and NOR's
        cell.place(inv, 1.5, 0)
        line_vwire(cell, "metal2", 1.3, inv.band, LINE_TRACK)
    else:
        cell.place(head, 0, 0)
    # the two inverters' wells joined, so that the cell passes DRC alone (in the block, the row's well covers this)
    cell.paint("nwell", 3.3, LINE_NWELL, 4.0, LINE_ROW + 0.18)
    cell.paint("metal2", 0, LINE_TRACK - 0.07, 1.37, LINE_TRACK + 0.07)  # input, from the cell edge
    cell.paint("metal2", 2.015, LINE_TRACK - 0.07, 4.37, LINE_TRACK + 0.07)  # node a
    cell.paint("metal2", 5.015, LINE_TRACK - 0.07, LINE_TAP_W, LINE_TRACK + 0.07)  # output, to the cell edge
    cell.place(mim_a, 2.085 + line_mim_dx(1.04), LINE_YMIM)
    cell.place(inv, 4.5, 0)
    line_vwire(cell, "metal2", 4.3, inv.band, LINE_TRACK)
    return cell


def line_tg():
    """TG at x = 0 (ports s, n, p, m, vdd, vss): nfet on the left, pfet (pad beside the nfet's) on the right;
    terminals s (met1 at LINE_MUX_SE: via at 0.145 and the pfet's strip at 1.465), m (via at (1.025, LINE_YM)),
    gate pads n at 0.365 and p at 1.245."""
    cell = Cell("dtc_line_tg")
    line_row_supply(cell, -0.3, 1.91)
    n = mos(cell, "nfet", 0, LINE_YN, 0.42, gate="top")
    p = mos(cell, "pfet", 0.88, LINE_YP, 0.84, gate="bottom")
    cell.paint("metal1", 0.47, LINE_YN + 0.28, 0.96, LINE_YN + 0.42)  # m: nfet drain round the pads to the pfet
    cell.paint("metal1", 0.82, LINE_YN + 0.28, 0.96, LINE_YP + 0.14)
    cell.paint("metal1", 0.82, LINE_YP, 1.14, LINE_YP + 0.14)
    line_via1(cell, 1.025, LINE_YM)
    line_via1(cell, 0.145, LINE_YN_VIA)  # s
    line_vwire(cell, "metal2", 0.145, LINE_YN_VIA, LINE_MUX_SE)
    line_via1(cell, 0.145, LINE_MUX_SE)
    cell.paint("metal1", 1.35, LINE_YP + 0.83, 1.58, LINE_MUX_SE + 0.07)
    return cell


def line_block():
    """The delay line as Magic cell dtc_line; returns (cell, pins)."""
    top = Cell("dtc_line")
    inv = line_inverter("dtc_line_inv", 0.84, 1.56, nf=2)
    inv_out = line_inverter("dtc_line_inv_out", 1.0, 2.0, nf=2)
    mim_tap = line_mim(1.04)
    tap_plain = line_tap("dtc_line_tap", inv, inv, mim_tap)
    tap_nand = line_tap("dtc_line_tap_nand", line_nand(), inv, mim_tap)
    tap_nor = line_tap("dtc_line_tap_nor", line_nor(), inv, mim_tap)
    tg = line_tg()
    mims = {s: line_mim(s) for s in set(LINE_END_MIM.values()) | {1.04}}

    x0 = LINE_X0
    x_j, x_i = x0 + 2.4, x0 + 2.9  # s/e via onto the track; mux inverter
    x_r = x_i + 0.585  # mux inverter output: riser to the next stage, s MIM
    col0 = x0 + 4.6
    width = round(col0 + 8 * LINE_TAP_W + 3.5, 3)  # stage 4's turn 1.5 um clear of the vdd stripe, like the others
    rows = 10
    height = round(LINE_BOTTOM + rows * LINE_ROW + 1.0, 3)

    def base(k):
        return LINE_BOTTOM + (4 - k) * 2 * LINE_ROW

    def ry(k, row, y):
        """A row-frame y in stage k's out or back row, as block y."""
        return base(k) + 2 * LINE_ROW - y if row == "out" else base(k) + y

    def rpaint(k, row, layer, xa, ya, xb, yb):
        top.paint(layer, xa, ry(k, row, ya), xb, ry(k, row, yb))

    def rvia1(k, row, x, y):
        line_via1(top, x, ry(k, row, y))

    def rplace(k, row, child, x, mirror_x=False, y=0):
        """child's origin at row-frame (x, y), mirrored in y in the out row and in x when asked."""
        if row == "out":
            top.place(child, x, ry(k, row, y), "180" if mirror_x else "v")
        else:
            top.place(child, x, ry(k, row, y), "h" if mirror_x else "")

    # supplies: stripes, rails, wells (the taps are in the device cells)
    for x_a, x_b, net in ((0, 0.8, "vss"), (1.2, 2.0, "vdd"), (width - 0.8, width, "vss"),
                          (width - 2.0, width - 1.2, "vdd")):
        top.label(net, "metal2", x_a, 0, x_b, height)
    for j in range(rows + 1):
        y = LINE_BOTTOM + j * LINE_ROW
        top.paint("metal1", 0, y - 0.24, width, y + 0.24)
        if j % 2 == 0:
            xs = (0.22, 0.58, width - 0.58, width - 0.22)
        else:  # taps are in the device cells; this well joins theirs along the row
            top.paint("nwell", 0.1, y - (LINE_ROW - LINE_NWELL), width - 0.1, y + (LINE_ROW - LINE_NWELL))
            xs = (1.42, 1.78, width - 1.78, width - 1.42)
        for x in xs:
            top.paint("via1", x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2)
    for k in range(5):  # MIM top plates: a met4 strip along each row, down to the vss stripes
        for row in ("out", "back"):
            y = ry(k, row, LINE_YMIM)
            top.paint("metal4", 0.1, y - 0.15, width - 0.1, y + 0.15)  # minimum width: less of it over the plates
            for x in (0.4, width - 0.4):
                via(top, x, y, "metal2", "metal4")
                top.paint("metal3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)  # met3.6: 0.24 um2

    pins = {}
    for k in range(5):
        taps = 2 ** k
        # stage 0's one tap sits in the back row: its detour falls on s0, which both paths share, not on e0
        n_out = taps // 2
        n_back = taps - n_out
        mirrored = k == 4  # stage 4's TGs mirrored: the out row's right pad is then dc4_xb, which the NOR takes
        xq, xb = LINE_CHANNEL_X + 2 * k * LINE_CHANNEL_PITCH, LINE_CHANNEL_X + (2 * k + 1) * LINE_CHANNEL_PITCH
        if mirrored:  # dc line of each TG's left pad (reached in the band) and right pad (reached from below)
            lines = {"out": (xq, xb), "back": (xb, xq)}
        else:
            lines = {"out": (xb, xq), "back": (xq, xb)}
        for row in ("out", "back"):
            if mirrored:
                rplace(k, row, tg, x0 + 1.61, mirror_x=True)
            else:
                rplace(k, row, tg, x0)
            # left pad from the channel in the band; right pad from below the TG on met2
            x_left, x_right = lines[row]
            rpaint(k, row, "metal1", x_left, LINE_BAND - 0.07, x0 + 0.365, LINE_BAND + 0.07)
            rvia1(k, row, x_left, LINE_BAND)
            rpaint(k, row, "metal1", x_right, 0.75 - 0.07, x0 - 0.4, 0.75 + 0.07)
            rvia1(k, row, x_right, 0.75)
            rvia1(k, row, x0 - 0.4, 0.75)
            rpaint(k, row, "metal2", x0 - 0.47, 0.23, x0 - 0.33, 0.75)
            rpaint(k, row, "metal2", x0 - 0.47, 0.23, x0 + 1.97, 0.37)
            rpaint(k, row, "metal2", x0 + 1.83, 0.23, x0 + 1.97, LINE_BAND)
            rvia1(k, row, x0 + 1.9, LINE_BAND)
            gate_end = col0 + 0.93 if (row == "out" and k in (3, 4)) else x0 + 1.9
            rpaint(k, row, "metal1", x0 + 1.245, LINE_BAND - 0.07, gate_end, LINE_BAND + 0.07)
            # s (out) or e (back): met1 over the TG pfets past the m riser, then met2 down to the track
            rpaint(k, row, "metal1", x0 + 0.015, LINE_MUX_SE - 0.07, x_j + 0.13, LINE_MUX_SE + 0.07)
            rvia1(k, row, x_j, LINE_MUX_SE)
            x_drop = x_j if row == "out" else col0 - 0.2  # back row: over the mux inverter first
            rpaint(k, row, "metal2", x_j, LINE_MUX_SE - 0.07, x_drop + 0.07, LINE_MUX_SE + 0.07)
            rpaint(k, row, "metal2", x_drop - 0.07, LINE_TRACK - 0.07, x_drop + 0.07, LINE_MUX_SE + 0.07)
            rpaint(k, row, "metal2", x_drop, LINE_TRACK - 0.07, col0 + 0.07, LINE_TRACK + 0.07)
        top_y = max(ry(k, "out", LINE_BAND), ry(k, "out", 0.75))
        for x in (xq, xb):
            top.paint("metal2", x - 0.1, 0, x + 0.1, top_y + 0.16)
        for net, x in ((f"dc{k}_q", xq), (f"dc{k}_xb", xb)):
            top.label(net, "metal2", x - 0.15, 0, x + 0.15, 0.5)
            pins[net] = (round(x - 0.15, 3), 0.0, round(x + 0.15, 3), 0.5)

        # m: TG outputs joined across the vdd rail, then to the mux inverter in the back row
        x_m = x0 + (0.585 if mirrored else 1.025)
        line_vwire(top, "metal2", x_m, ry(k, "back", LINE_YM), ry(k, "out", LINE_YM))
        mux_inv = inv_out if k == 4 else inv
        rplace(k, "back", mux_inv, x_i)
        if mirrored:  # on metal1, under the TG's s riser
            rpaint(k, "back", "metal1", x_m, LINE_YM - 0.07, x_i - 0.13, LINE_YM + 0.07)
            rpaint(k, "back", "metal1", x_i - 0.27, mux_inv.band, x_i - 0.13, LINE_YM + 0.07)
        else:
            rpaint(k, "back", "metal2", x_m, LINE_YM - 0.07, x_i - 0.13, LINE_YM + 0.07)
            rpaint(k, "back", "metal2", x_i - 0.27, mux_inv.band, x_i - 0.13, LINE_YM + 0.07)
        # mux output: down to the next stage's track, or to the s5 pin
        y_low = ry(k + 1, "out", LINE_TRACK) - 0.07 if k < 4 else 0
        rpaint(k, "back", "metal2", x_r - 0.07, mux_inv.yn, x_r + 0.07, 0)
        top.paint("metal2", x_r - 0.07, y_low, x_r + 0.07, ry(k, "back", mux_inv.yn))
        if k == 4:
            top.label("s5", "metal2", x_r - 0.15, 0, x_r + 0.15, 0.5)
            pins["s5"] = (round(x_r - 0.15, 3), 0.0, round(x_r + 0.15, 3), 0.5)
        # stage input MIM on the track
        rplace(k, "out", mims[1.04], x_r + 0.3, y=LINE_YMIM)  # its via clear of the drop at x_j

        # taps: out row left to right, turn, back row right to left
        for c in range(taps):
            if c < n_out:
                row, x, mirror_x = "out", col0 + c * LINE_TAP_W, False
            else:
                row, x, mirror_x = "back", col0 + (taps - c) * LINE_TAP_W, True
            tap = tap_nand if (k == 3 and c == 0) else tap_nor if (k == 4 and c == 0) else tap_plain
            rplace(k, row, tap, x, mirror_x)
            size = LINE_END_MIM[k] if c == taps - 1 else 1.04
            mim_x = x + 5.085 + line_mim_dx(size) if not mirror_x else x - 5.085 - line_mim_dx(size)
            rplace(k, row, mims[size], mim_x, mirror_x, y=LINE_YMIM)
        x_turn = col0 + n_back * LINE_TAP_W
        top.paint("metal2", x_turn - 0.23, ry(k, "back", LINE_TRACK) - 0.07, x_turn - 0.09,
                  ry(k, "out", LINE_TRACK) + 0.07)  # against the last out tap's MIM via, not 0.09 beside it
        if n_out == 0:  # stage 0: s0 runs along the empty out row to its tap
            rpaint(k, "out", "metal2", col0, LINE_TRACK - 0.07, x_turn, LINE_TRACK + 0.07)

    # input stage: in stage 0's out row where later stages take the riser from the stage above
    rplace(0, "out", inv, x_i)
    rpaint(0, "out", "metal2", x_r - 0.07, inv.yp, x_r + 0.07, LINE_TRACK + 0.07)
    y_strip = ry(0, "out", -0.6)
    y_pin = ry(0, "out", 2.6)
    rpaint(0, "out", "metal2", x_i - 0.27, LINE_BAND, x_i - 0.13, -0.67)
    top.paint("metal2", LINE_CKDIV_X - 0.07, y_strip - 0.07, x_i - 0.13, y_strip + 0.07)
    top.paint("metal2", LINE_CKDIV_X - 0.07, y_pin, LINE_CKDIV_X + 0.07, y_strip + 0.07)
    line_via1(top, LINE_CKDIV_X, y_pin)
    top.paint("metal1", 0, y_pin - 0.07, LINE_CKDIV_X, y_pin + 0.07)
    top.label("ckdiv_rt", "metal1", 0, y_pin - 0.15, 0.5, y_pin + 0.15)  # met1: met2 at the left edge is vss
    pins["ckdiv_rt"] = (0.0, round(y_pin - 0.15, 3), 0.5, round(y_pin + 0.15, 3))
    return top, pins


# --- fine stage, output and latch pulse ---------------------------------------------------------------------------
# Banks of 127 units on fa (nfet_lvt to vss) and fb (pfet to vdd), the driver and latch-pulse row between them.
# A row's units of one bit share one met3 bottom plate, and a vss met3 line between rows shields each plate from
# the next: unshielded, plate-to-plate sidewall coupling (~2 fF a row pair) makes a bit's weight depend on whether
# its neighbour floats, 3 LSB of INL in the extracted bank. Gate straps run down a met2 spine to the pins.

UNIT_W, UNIT_H = 1.84, 2.48   # capm 1 + 0.84 across (same-bit plates merge); 1 + 0.14 + 1.34 (capm.11) up
UNIT_GAP = 0.92               # between bits in a row: capm to the next bit's plate 0.42 + 0.92 = 1.34
ROW_PITCH = 3.98              # capm 1 + 1.34 + shield 0.3 + 1.34 (capm.11 both sides)


def fine_unit(side):
    """One fine LSB: a 1 x 1 um MIM, top plate on met4 (fa or fb), bottom plate switched by a minimum device.
    side 'a': nfet_lvt to vss; side 'b': pfet to vdd. Gate line at the bottom, rail in the middle."""
    c = Cell(f"dtc_fine_unit_{side}")
    c.paint("metal1", 0, 0.04, UNIT_W, 0.33)  # gate line, joins along the row
    m = mos(c, "nfetlvt" if side == "a" else "pfet", 0.555, 0.52, 0.42, gate="bottom")
    tap(c, "p" if side == "a" else "n", 0.2, 1.24, 1.64, 1.65)  # a tap in every unit keeps LU.2/LU.3 trivially
    c.paint("metal1", 0, 1.26, UNIT_W, 1.63)  # rail
    s = m.s[0]
    c.paint("metal1", s[0], s[3], s[2], 1.26)
    c.paint("metal1", m.d[0][0], 0.57, 1.825, 0.89)
    via(c, 1.665, 0.73, "metal1", "metal3")  # beside the capm: via2 keeps 0.1 off it
    mim(c, 0.42, 0.70, 1, 1)
    c.paint("metal3", 0, 0.56, UNIT_W, 1.84)  # bottom plate to both side edges: same-bit neighbours merge
    c.paint("metal4", 0, 0.83, UNIT_W, 1.57)  # top plate strip along the row
    if side == "b":
        c.paint("nwell", 0, 0, UNIT_W, UNIT_H)
    return c


BANK_ROWS = [None, 4, 5, 5, 6, 6, 6, 6]  # bottom up; None: bits 0..3. A bit's rows adjacent: no d strap passes
# another bit's plate (that coupling alone left 1.4 LSB of INL with interleaved rows)
MIXED = [(0, 1), (1, 2), (2, 4), (3, 8)]  # (bit, units), left to right, a UNIT_GAP before each but the first
MIXED_TRACK = {1: 1.2, 2: 1.67, 3: 2.14}  # met2 over the row (clear of the units' via pads) to the spine
BANK_W = 15 * UNIT_W + 3 * UNIT_GAP       # the mixed row; full rows are 16 units, 29.44
BANK_H = (len(BANK_ROWS) - 1) * ROW_PITCH + UNIT_H

# Block plan (um): spine of pin tracks on the left, banks and the driver row to its right, plate straps and
# lat/lat_b on the right, supply stripes at both edges.
FINE_W = 49.6
X_BANK = 13.6
Y_FA = 1.0
SPINE = ["s5"] + [f"df{k}_{q}" for k in range(7) for q in ("q", "xb")]
SPINE_X = {net: 2.75 + 0.7 * i for i, net in enumerate(SPINE)}
D_STRAP = {6: 44.6, 5: 45.3}
LAT_X, LATB_X = 46.0, 46.7

# driver row, local y: vss rail, bottom met2 track, nfets (tops aligned), shared gate pads, pfets, two top
# met2 tracks, vdd rail
ROW_VSS, ROW_VDD = (0.0, 0.48), (7.35, 7.83)
T_BOT, T_TOP, T_TOP2 = 0.86, 6.55, 6.97
Y_NTOP, Y_PAD, Y_P = 2.6, 2.935, 3.27   # nfet top + 0.17 gap = gate pad = pfet bottom - 0.5: pads coincide
Y_NV, Y_PV = 2.35, 3.52                 # drain vias, clear of the gate pads by 0.28
CH = 0.8                                # channel between columns: the output via drops to met1 here
Y_ROW = snap(Y_FA + BANK_H + 0.56)       # the row's MIMs 1.34 clear of the fa bank's top capms
Y_FB = snap(Y_ROW + ROW_VDD[1] + 0.3)
ROW_COLS = [  # name, nfet (w, fingers), pfet (w, fingers), l
    ("pre", (1.5, 2), (3.0, 2), 0.15),
    ("fa", (1.15, 4), (2.2, 10), 0.15),
    ("fb", (1.28, 6), (2.3, 2), 0.15),
    ("out", (1.0, 1), (2.0, 1), 0.15),
    ("pgx", (0.42, 1), (0.55, 1), 0.15),
    ("pgn1", (0.84, 1), (2.0, 1), 0.15),   # NOR input pg_x: xn_pgn1 / xp_pgn1
    ("pgd1", (0.42, 1), (0.42, 1), 0.5),
    ("pgd2", (0.42, 1), (0.42, 1), 0.5),
    ("pgd3", (0.42, 1), (0.42, 1), 0.5),
    ("pgn2", (0.84, 1), (2.0, 1), 0.15),   # NOR input pg_d3: xn_pgn2 / xp_pgn2 (on top of xp_pgn1 via pg_n)
    ("lat", (0.84, 1), (1.68, 1), 0.15),
]


def mos_width(l, nf):
    return nf * l + (nf + 1) * SD


def strap(cell, x, y0, y1, layer="metal2", width=0.3):
    cell.paint(layer, x - width / 2, y0, x + width / 2, y1)


def fine_bank(c, side, y0):
    """One bank of 127 units with its row wiring; returns {spine net: highest y its strap must reach}."""
    unit = fine_unit(side)
    gate = "q" if side == "a" else "xb"
    rail_x = FINE_W - 0.4 if side == "a" else FINE_W - 1.6  # vss or vdd stripe on the right
    reach = {}   # strap net -> highest y it must reach
    plates = {}  # bit -> via y on its d strap
    for r, bit in enumerate(BANK_ROWS):
        y = y0 + r * ROW_PITCH
        if r:  # shield, 1.34 from the capms on either side, to the vss stripe
            c.paint("metal3", X_BANK - 0.3, y - 0.94, FINE_W, y - 0.64)
            via(c, FINE_W - 0.4, y - 0.79, "metal2", "metal3")
        if bit is not None:
            for i in range(16):
                c.place(unit, X_BANK + i * UNIT_W, y)
            segments = [(bit, X_BANK, None)]
        else:
            segments, x = [], X_BANK
            for k, (b, n) in enumerate(MIXED):
                gap = None
                if k:
                    gap, x = x, x + UNIT_GAP
                for i in range(n):
                    c.place(unit, x + i * UNIT_W, y)
                segments.append((b, x, gap))
                x += n * UNIT_W
        for b, x, gap in segments:
            net = f"df{b}_{gate}"
            sx = SPINE_X[net]
            if gap is None:  # gate line straight left to its strap
                c.paint("metal1", sx, y + 0.04, x, y + 0.33)
                via(c, sx, y + 0.185, "metal1", "metal2")
                reach[net] = y + 0.35
            else:  # from the gap up to a met2 track, left past the bank, then met1 across the spine
                ty = y + MIXED_TRACK[b]
                gx = gap + 0.5
                vx = X_BANK - 0.45  # between the spine and the bank
                c.paint("metal1", gap + 0.34, y + 0.04, gap + UNIT_GAP, y + 0.33)
                via(c, gx, y + 0.185, "metal1", "metal2")
                wire(c, "metal2", [(gx, y + 0.185), (gx, ty), (vx, ty)], 0.2)
                via(c, vx, ty, "metal1", "metal2")
                wire(c, "metal1", [(vx, ty), (sx, ty)], 0.26)
                via(c, sx, ty, "metal1", "metal2")
                reach[net] = ty + 0.17
        c.paint("metal1", X_BANK, y + 1.26, rail_x + 0.3, y + 1.63)  # rail, also across the mixed row's gaps
        via(c, rail_x, y + 1.445, "metal1", "metal2")
        c.paint("metal4", X_BANK - 0.6, y + 0.83, X_BANK + BANK_W + 0.6, y + 1.57)
        if bit in D_STRAP:  # multi-row bit: plate out to its d strap
            c.paint("metal3", X_BANK + 16 * UNIT_W, y + 0.56, D_STRAP[bit] + 0.17, y + 1.84)
            via(c, D_STRAP[bit], y + 1.2, "metal2", "metal3")
            plates.setdefault(bit, []).append(y + 1.2)
    for bit, ys in plates.items():
        strap(c, D_STRAP[bit], min(ys) - 0.19, max(ys) + 0.19)
    top = y0 + BANK_H
    for x in (X_BANK - 0.35, X_BANK + BANK_W + 0.35):  # top plate: join the rows at both ends
        strap(c, x, y0 + 0.83, top - UNIT_H + 1.57, "metal4", 0.5)
    if side == "b":
        c.paint("nwell", X_BANK, y0, X_BANK + BANK_W, top)  # one well, gaps and row ends included
    return reach


def fine_column(c, x, y0, n, p, l, n_src=True, p_src=True):
    """An nfet below a pfet on one centre line, gate pads coinciding at Y_PAD; sources to the rails unless
    told otherwise. Returns (nfet, pfet, centre x)."""
    wn, wp = mos_width(l, n[1]), mos_width(l, p[1])
    xc = snap(x + max(wn, wp) / 2)
    mn = mos(c, "nfet", xc - wn / 2, y0 + Y_NTOP - n[0], n[0], l, n[1], gate="top")
    mp = mos(c, "pfet", xc - wp / 2, y0 + Y_P, p[0], l, p[1], gate="bottom")
    if n_src:
        for s in mn.s:
            c.paint("metal1", s[0], y0 + ROW_VSS[1], s[2], s[1])
    if p_src:
        for s in mp.s:
            c.paint("metal1", s[0], s[3], s[2], y0 + ROW_VDD[0])
    return mn, mp, xc


def xmid(rect):
    return (rect[0] + rect[2]) / 2


def drains_to_bus(c, y0, mn, mp, x_end):
    """Every drain strip up or down to a met2 bus at Y_PAD that runs on to x_end."""
    xs = []
    for d in mn.d:  # verticals end flush with the bus: no notches between n and p drains 0.44 apart
        via(c, xmid(d), y0 + Y_NV, "metal1", "metal2")
        strap(c, xmid(d), y0 + Y_NV - 0.16, y0 + Y_PAD + 0.14, width=0.32)
        xs.append(xmid(d))
    for d in mp.d:
        via(c, xmid(d), y0 + Y_PV, "metal1", "metal2")
        strap(c, xmid(d), y0 + Y_PAD - 0.14, y0 + Y_PV + 0.16, width=0.32)
        xs.append(xmid(d))
    wire(c, "metal2", [(min(xs), y0 + Y_PAD), (x_end, y0 + Y_PAD)], 0.28)


def fine_row(c, y0):
    """Pre-driver, fa and fb drivers, output inverter and the latch pulse, left to right."""
    x = X_BANK + 0.5
    col, ch = {}, {}
    for name, n, p, l in ROW_COLS:
        src = {"pgn2": (True, False)}.get(name, (True, True))
        col[name] = fine_column(c, x, y0, n, p, l, *src)
        x += max(mos_width(l, n[1]), mos_width(l, p[1]))
        ch[name] = snap(x + CH / 2)  # channel right of the column
        x += CH
    row_end = x - CH
    if row_end > LAT_X - 0.6:
        raise ValueError(f"fine row too long: {row_end}")
    yp = y0 + Y_PAD

    def pad(name):
        return col[name][2]

    # s5 from its spine track to the pre-driver
    via(c, SPINE_X["s5"], yp, "metal1", "metal2")
    wire(c, "metal1", [(SPINE_X["s5"], yp), (pad("pre"), yp)], 0.29)
    # plain chain stages: output bus to the channel, down to met1, on to the next gate(s)
    chain = [("pre", ["fa"]), ("fa", ["fb"]), ("fb", ["out", "pgx"]), ("pgx", ["pgn1", "pgd1"]),
             ("pgd1", ["pgd2"]), ("pgd2", ["pgd3"]), ("pgd3", ["pgn2"])]
    for name, loads in chain:
        mn, mp, _ = col[name]
        drains_to_bus(c, y0, mn, mp, ch[name])
        via(c, ch[name], yp, "metal1", "metal2")
        wire(c, "metal1", [(ch[name], yp), (pad(loads[-1]), yp)], 0.29)
    # fa and fb up to met4 at their channels, for the banks' top plates
    for name in ("fa", "fb"):
        via(c, ch[name], yp, "metal2", "metal4")
        c.paint("metal3", ch[name] - 0.25, yp - 0.25, ch[name] + 0.25, yp + 0.25)  # met3.6 area
    # out: ckfb straight up to the top track
    mn, mp, _ = col["out"]
    dx = xmid(mn.d[0])
    via(c, dx, y0 + Y_NV, "metal1", "metal2")
    via(c, dx, y0 + Y_PV, "metal1", "metal2")
    wire(c, "metal2", [(dx, y0 + Y_NV), (dx, y0 + T_TOP2), (FINE_W - 2.4, y0 + T_TOP2)], 0.28)
    # NOR: pull-downs' drains to lat on the bottom track, series pull-ups through pg_n on the top track
    n1, p1, _ = col["pgn1"]
    n2, p2, _ = col["pgn2"]
    via(c, xmid(n1.d[0]), y0 + Y_NV, "metal1", "metal2")
    wire(c, "metal2", [(xmid(n1.d[0]), y0 + Y_NV), (xmid(n1.d[0]), y0 + T_BOT)], 0.32)
    via(c, xmid(n2.d[0]), y0 + Y_NV, "metal1", "metal2")
    via(c, xmid(p2.d[0]), y0 + Y_PV, "metal1", "metal2")
    wire(c, "metal2", [(xmid(n2.d[0]), y0 + Y_PV), (xmid(n2.d[0]), y0 + T_BOT)], 0.32)
    wire(c, "metal2", [(xmid(n1.d[0]), y0 + T_BOT), (LAT_X, y0 + T_BOT)], 0.28)
    y_pg = y0 + Y_P + 2.0 - 0.25  # near the pfets' tops, away from the lat vias
    for strip in (p1.d[0], p2.s[0]):
        via(c, xmid(strip), y_pg, "metal1", "metal2")
        strap(c, xmid(strip), y_pg - 0.16, y0 + T_TOP + 0.14, width=0.32)
    wire(c, "metal2", [(xmid(p1.d[0]), y0 + T_TOP), (xmid(p2.s[0]), y0 + T_TOP)], 0.28)
    # lat up from the bottom track to the lat_b inverter; lat_b out on its bus to its pin track
    wire(c, "metal2", [(ch["pgn2"], y0 + T_BOT), (ch["pgn2"], yp)], 0.28)
    via(c, ch["pgn2"], yp, "metal1", "metal2")
    wire(c, "metal1", [(ch["pgn2"], yp), (pad("lat"), yp)], 0.29)
    mn, mp, _ = col["lat"]
    drains_to_bus(c, y0, mn, mp, LATB_X)
    # the two delay MIMs over the pgd1/pgd2 nfets, bottom plates on one vss plate, tops dropped onto the drains
    mims = [xmid(col[name][0].d[0]) for name in ("pgd1", "pgd2")]
    for cx in mims:
        mim(c, cx - 0.5, y0 + 0.6, 1, 1)
        via(c, cx, y0 + 3.2, "metal2", "metal4")
        c.paint("metal3", cx - 0.25, y0 + 2.95, cx + 0.25, y0 + 3.45)  # met3.6 area; 1.35 above the capm
        wire(c, "metal4", [(cx, y0 + 1.1), (cx, y0 + 3.2)], 0.4)
    c.paint("metal3", mims[0] - 0.64, y0 + 0.15, mims[1] + 0.64, y0 + 1.74)
    via(c, mims[0], y0 + 0.32, "metal1", "metal3")  # via2 0.1 below the capm (capm.8), onto the vss rail
    # rails, taps, well
    c.paint("metal1", 0, y0 + ROW_VSS[0], FINE_W, y0 + ROW_VSS[1])
    c.paint("metal1", 0, y0 + ROW_VDD[0], FINE_W - 1.2, y0 + ROW_VDD[1])
    for vx in (0.4, FINE_W - 0.4):
        via(c, vx, y0 + 0.24, "metal1", "metal2")
    for vx in (1.6, FINE_W - 1.6):
        via(c, vx, y0 + 7.59, "metal1", "metal2")
    tap(c, "p", X_BANK, y0 + 0.035, row_end + 0.3, y0 + 0.445)
    tap(c, "n", X_BANK, y0 + 7.385, row_end + 0.3, y0 + 7.795)
    c.paint("nwell", X_BANK - 0.2, y0 + Y_P - 0.18, max(row_end + 0.5, X_BANK + BANK_W), Y_FB)
    return ch


def fine_block():
    """Fine stage, output inverter and latch pulse: cell 'dtc_fine' and its pins {net: rect}."""
    c = Cell("dtc_fine")
    reach = fine_bank(c, "a", Y_FA)
    reach.update(fine_bank(c, "b", Y_FB))
    ch = fine_row(c, Y_ROW)
    # fa and fb on met4 from their channels to the nearest row's top-plate strip; not across the bank, where
    # it would load the units under it with plate overlap
    strap(c, ch["fa"], Y_FA + BANK_H - UNIT_H + 0.83, Y_ROW + Y_PAD + 0.19, "metal4", 0.5)
    strap(c, ch["fb"], Y_ROW + Y_PAD - 0.19, Y_FB + 1.57, "metal4", 0.5)
    height = snap(Y_FB + BANK_H + 0.6)
    reach["s5"] = Y_ROW + Y_PAD + 0.17
    pins = {}
    for net, x in SPINE_X.items():
        strap(c, x, 0, reach[net])
        pins[net] = (x - 0.15, 0, x + 0.15, 0.5)
    strap(c, LAT_X, 0, Y_ROW + T_BOT + 0.14)
    strap(c, LATB_X, 0, Y_ROW + Y_PAD + 0.14)
    pins["lat"] = (LAT_X - 0.15, 0, LAT_X + 0.15, 0.5)
    pins["lat_b"] = (LATB_X - 0.15, 0, LATB_X + 0.15, 0.5)
    # ckfb: met1 under the right vdd stripe, up into a cut in the vss stripe at the edge
    yk = Y_ROW + T_TOP2
    via(c, FINE_W - 2.4, yk, "metal1", "metal2")
    wire(c, "metal1", [(FINE_W - 2.4, yk), (FINE_W - 0.3, yk)], 0.29)
    via(c, FINE_W - 0.3, yk, "metal1", "metal2")
    pins["ckfb"] = (FINE_W - 0.6, yk - 0.25, FINE_W, yk + 0.25)
    # supply stripes; a vss strap across the top feeds the right vss stripe above the ckfb cut
    c.paint("metal1", 0, height - 0.5, FINE_W, height - 0.1)
    for vx in (0.4, FINE_W - 0.4):
        via(c, vx, height - 0.3, "metal1", "metal2")
    for net, x0 in (("vss", 0), ("vdd", 1.2)):
        c.label(net, "metal2", x0, 0, x0 + 0.8, height)
    c.label("vdd", "metal2", FINE_W - 2.0, 0, FINE_W - 1.2, height)
    c.label("vss", "metal2", FINE_W - 0.8, 0, FINE_W, yk - 0.6)
    c.paint("metal2", FINE_W - 0.8, yk + 0.6, FINE_W, height)
    for net, rect in pins.items():
        c.label(net, "metal2", *rect)
    return c, pins


# --- code latches ----------------------------------------------------------------------------------------------
# Twelve transparent latches (entry inverter, TG on lat/lat_b, q and xb inverters, xb->x hold resistor), one cell
# per bit, abutted in a row: dc bits at a wide pitch under the line, df bits at a narrow one under the fine stage.

HOLD_RES_LEN = 18.16  # res_xhigh_po_0p35 l=14 as the generator draws it: 13.84 body + two 2.16 contact heads
HOLD_PAD = 2.1        # its metal1 end pads, each from 0.03 inside the end


def hold_resistor():
    """The hold resistor (res_xhigh_po w=0.35 l=14), drawn by the kit's generator, centred on its origin."""
    cell = Cell("dtc_hold_res")
    # no guard ring: the body is vss, which is the substrate
    cell.ops.append("sky130::sky130_fd_pr__res_xhigh_po_0p35_draw [dict merge "
                    "[sky130::sky130_fd_pr__res_xhigh_po_0p35_defaults] {w 0.35 l 14 guard 0}]")
    cell.box = (-0.175, -HOLD_RES_LEN / 2, 0.175, HOLD_RES_LEN / 2)
    return cell


# Bit row, bottom to top (um): vss rail, lat trunk (met3) on the TG nfet's gate, nfets top-aligned, shared gate
# pads and the links between stages, pfets bottom-aligned in the n-well, lat_b trunk on the TG pfet's gate, vdd
# rail, then the resistor. Columns: in, tg, q, xb; a met2 track beside each of tg, q, xb carries x, q, xb up.
LATCH_VSS = (0.1, 0.58)  # 0.1 up: the p-tap's implant stays inside the box
LATCH_VDD = (4.80, 5.28)
LATCH_NTOP = 2.14     # nfet tops: the inverters' n and p gate pads coincide in the 0.67 gap
LATCH_PBOT = 2.81
LATCH_NWELL = (2.55, 5.44)  # 0.34 from ndiff, 0.18 around pdiff and the n-tap
LATCH_RES_Y = 6.1     # resistor's lower end: 0.84 above the n-tap (poly.9 needs 0.48)
LATCH_H = 26.0
LATCH_COL = 1.8       # device column pitch
LATCH_TRACK = 1.36    # met2 track right of a column: clear of its drain wire and the next column's source
LATCH_SPAN = 3 * LATCH_COL + LATCH_TRACK + 0.16  # in column's left edge to the xb via's right edge
TRUNK_W = 0.5         # met3 lat and lat_b trunks
TRACK_W = 0.2
LAT_FEED = 1.4        # extra right margin: lat and lat_b pins there, under their drivers in the fine stage
LAT_PINS = (0.35, 1.05)  # lat, lat_b: from the last bit's right edge


def latch_bit(name, width, x0, xb_wn, xb_wp):
    """One code latch bit in a cell width wide, its devices from x0, as the schematic's subcircuit of the same name
    (ports d, lat, lat_b, q, xb, vdd, vss); returns (cell, marks): the x of the input (d), q and xb tracks and the
    y of the lat and lat_b trunks."""
    cell = Cell(name)
    xin, xtg, xq, xxb = (x0 + k * LATCH_COL for k in range(4))

    # rails, taps (0.2 short of the cell edges so that neighbours' taps stay 0.4 apart), n-well, trunks
    cell.paint("metal1", 0, LATCH_VSS[0], width, LATCH_VSS[1])
    cell.paint("metal1", 0, LATCH_VDD[0], width, LATCH_VDD[1])
    tap(cell, "p", 0.2, LATCH_VSS[0] + 0.03, width - 0.2, LATCH_VSS[1] - 0.03)
    tap(cell, "n", 0.2, LATCH_VDD[0] + 0.02, width - 0.2, LATCH_VDD[1] - 0.02)
    cell.paint("nwell", 0, LATCH_NWELL[0], width, LATCH_NWELL[1])

    def inverter(x, wn, wp):
        n = mos(cell, "nfet", x, LATCH_NTOP - wn, wn, gate="top")
        p = mos(cell, "pfet", x, LATCH_PBOT, wp, gate="bottom")
        n_src, p_src = n.s[0], p.s[0]
        cell.paint("metal1", n_src[0], LATCH_VSS[1] - 0.1, n_src[2], n_src[1] + 0.1)  # sources to the rails
        cell.paint("metal1", p_src[0], p_src[3] - 0.1, p_src[2], LATCH_VDD[0] + 0.1)
        # drain wire 0.15 right of the gate pad's via landing, across the gap
        cell.paint("metal1", x + 0.68, n.d[0][3] - 0.3, x + 0.82, p.d[0][1] + 0.3)
        return n.g

    pad_in = inverter(xin, 0.84, 1.68)
    pad_q = inverter(xq, 0.84, 1.68)
    pad_xb = inverter(xxb, xb_wn, xb_wp)
    gate_y = (pad_in[1] + pad_in[3]) / 2

    # transmission gate: gates outside, so both strips join n to p across the gap
    tn = mos(cell, "nfet", xtg, LATCH_NTOP - 0.84, 0.84, gate="bottom")
    tp = mos(cell, "pfet", xtg, LATCH_PBOT, 0.84, gate="top")
    for a, b in ((tn.s[0], tp.s[0]), (tn.d[0], tp.d[0])):
        cell.paint("metal1", a[0], a[1], a[2], b[3])
    lat_y = (tn.g[1] + tn.g[3]) / 2
    latb_y = (tp.g[1] + tp.g[3]) / 2
    for y in (lat_y, latb_y):
        via(cell, xtg + 0.365, y, "metal1", "metal3")
        cell.paint("metal3", 0, y - TRUNK_W / 2, width, y + TRUNK_W / 2)

    # stage links in the gap: i (in -> tg), x (tg -> q gate), q (q -> xb gate), xb (xb drain -> its track)
    half = M1_W / 2
    cell.paint("metal1", xin + 0.68, gate_y - half, xtg + 0.26, gate_y + half)
    cell.paint("metal1", xtg + 0.47, gate_y - half, pad_q[2], gate_y + half)
    cell.paint("metal1", xq + 0.68, gate_y - half, pad_xb[2], gate_y + half)
    cell.paint("metal1", xxb + 0.68, gate_y - half, xxb + LATCH_TRACK, gate_y + half)

    # met2: code input up to the entry gate; x, q, xb up from the gap
    track_in, track_x, track_q, track_xb = xin + 0.365, xtg + LATCH_TRACK, xq + LATCH_TRACK, xxb + LATCH_TRACK
    via(cell, track_in, gate_y, "metal1", "metal2")
    wire(cell, "metal2", [(track_in, 0.1), (track_in, gate_y)], TRACK_W)
    for t in (track_x, track_q, track_xb):
        via(cell, t, gate_y, "metal1", "metal2")
    wire(cell, "metal2", [(track_q, gate_y), (track_q, LATCH_H - 0.1)], TRACK_W)
    wire(cell, "metal2", [(track_xb, gate_y), (track_xb, LATCH_H - 0.1)], TRACK_W)

    # hold resistor above the row on the x track: x at its lower end, xb at its upper end
    res = hold_resistor()
    cell.place(res, track_x, LATCH_RES_Y + HOLD_RES_LEN / 2)
    low = LATCH_RES_Y + 0.03 + HOLD_PAD / 2
    high = LATCH_RES_Y + HOLD_RES_LEN - 0.03 - HOLD_PAD / 2
    via(cell, track_x, low, "metal1", "metal2")
    wire(cell, "metal2", [(track_x, gate_y), (track_x, low)], TRACK_W)
    wire(cell, "metal1", [(track_x, high), (track_xb, high)], 0.2)
    via(cell, track_xb, high, "metal1", "metal2")
    cell.box = (0, 0, width, LATCH_H)
    return cell, {"in": track_in, "q": track_q, "xb": track_xb, "lat": lat_y, "lat_b": latb_y}


def latch_block():
    """The twelve code latches, cell dtc_latch; returns (cell, pins). Inputs on the bottom edge, lat, lat_b and
    the q/xb outputs on the top edge; lat and lat_b reach all bits alike on met3 trunks through every bit."""
    edge = 2.5                       # supply stripes plus their spacing
    dc_pitch, df_pitch = 8.2, 8.2    # one pitch: the row fits under the line and the fine stage side by side
    dc_bit, dc_marks = latch_bit("dtc_latch_bit_dc", dc_pitch, snap((dc_pitch - LATCH_SPAN) / 2), 0.42, 0.84)
    df_bit, df_marks = latch_bit("dtc_latch_bit_df", df_pitch, 0.5, 0.84, 1.68)
    block = Cell("dtc_latch")
    bits = [(f"dc{k}", dc_bit, dc_marks, edge + k * dc_pitch) for k in range(5)]
    bits += [(f"df{k}", df_bit, df_marks, edge + 5 * dc_pitch + k * df_pitch) for k in range(7)]
    right = edge + LAT_FEED
    width = snap(edge + 5 * dc_pitch + 7 * df_pitch + right)
    lat_x = [width - right + x for x in LAT_PINS]
    height = LATCH_H

    pins = {}

    def pin(net, x, top):
        y0, y1 = (height - 0.6, height) if top else (0, 0.6)
        block.label(net, "metal2", x - 0.15, y0, x + 0.15, y1)
        pins[net] = (snap(x - 0.15), snap(y0), snap(x + 0.15), snap(y1))

    for net, bit, marks, x in bits:
        block.place(bit, x, 0)
        pin(net, x + marks["in"], top=False)
    for net, x in zip(("lat", "lat_b"), lat_x):
        pin(net, x, top=True)
    for net, bit, marks, x in bits:
        pin(f"{net}_q", x + marks["q"], top=True)
        pin(f"{net}_xb", x + marks["xb"], top=True)

    # lat and lat_b drop onto the right end of their trunks, extended into the margin, straight under their
    # drivers; a centre feed would add ~100 um of line each, and their coupling, to save a far-end skew of
    # ~0.3 ps (15 ohm of trunk, ~45 fF spread along it)
    for net, x in zip(("lat", "lat_b"), lat_x):
        y = dc_marks[net]
        block.paint("metal3", width - right - 0.1, y - TRUNK_W / 2, x + 0.25, y + TRUNK_W / 2)
        wire(block, "metal2", [(x, height - 0.1), (x, y)], TRACK_W)
        via(block, x, y, "metal2", "metal3")

    # supplies: rails across the margins onto the met2 stripes at both edges
    for net, rail, stripes in (("vss", LATCH_VSS, ((0, 0.8), (width - 0.8, width))),
                               ("vdd", LATCH_VDD, ((1.2, 2.0), (width - 2.0, width - 1.2)))):
        block.paint("metal1", 0, rail[0], edge, rail[1])
        block.paint("metal1", width - right, rail[0], width, rail[1])
        for x0, x1 in stripes:
            block.label(net, "metal2", x0, 0, x1, height)
            for dx in (-0.2, 0.2):
                via(block, (x0 + x1) / 2 + dx, (rail[0] + rail[1]) / 2, "metal1", "metal2")
    block.box = (0, 0, width, height)
    return block, pins


# --- top: the blocks, the channel between them, the ports ----------------------------------------------------
# The latch row at the bottom; the line and, abutting it on the right, the fine stage above it. The left supply
# stripes of the latch row and the line run straight through the channel; the line's and the fine stage's meet
# where they abut (vss) or through a met1 bridge (vdd). Each channel net has its own met1 track; met2 stubs drop
# from the upper blocks' bottom pins and rise from the latch row's top pins.

PORTS = ["ckdiv_rt"] + [f"dc{k}" for k in range(5)] + [f"df{k}" for k in range(7)] + ["ckfb", "vdd", "vss"]
TRACK_PITCH = 0.6     # met1 tracks: 0.32 wide (via1 pads), 0.28 apart
STUB_W = 0.3          # met2 stubs, as wide as the pins
STUB_CLEAR = 0.7      # stubs of different nets closer than this may not overlap in y


def track_order(low, high):
    """Channel nets ordered bottom track first, so that a rising stub (from a latch pin) never meets a falling
    stub (from an upper pin) of another net at the same x: low and high map net -> list of pin x."""
    nets = sorted(set(low) | set(high), key=lambda n: min(low.get(n, []) + high.get(n, [])))
    below = {n: set() for n in nets}  # below[b] holds the nets whose track must lie under b's
    for a in low:
        for b in high:
            if a != b and any(abs(xa - xb) < STUB_CLEAR for xa in low[a] for xb in high[b]):
                below[b].add(a)
    order = []
    while below:
        free = [n for n in nets if n in below and not below[n] - set(order)]
        if not free:
            raise ValueError(f"channel: stub conflicts form a cycle among {sorted(below)}")
        order.append(free[0])
        del below[free[0]]
    return order


def draw():
    """The whole DTC, cell dtc."""
    latch, latch_pins = latch_block()
    line, line_pins = line_block()
    fine, fine_pins = fine_block()
    top = Cell("dtc")
    top.place(latch, 0, 0)

    # channel nets: pins on the latch row's top edge (low) and on the upper blocks' bottom edges (high)
    fine_x = line.box[2]
    low = {}
    for net, (x0, y0, x1, y1) in latch_pins.items():
        if y1 == latch.box[3]:
            low.setdefault(net, []).append((x0 + x1) / 2)
    high = {}
    for pins, dx in ((line_pins, 0), (fine_pins, fine_x)):
        for net, (x0, y0, x1, y1) in pins.items():
            if y0 == 0:
                high.setdefault(net, []).append(dx + (x0 + x1) / 2)
    for net in set(low) | set(high):
        if len(low.get(net, [])) + len(high.get(net, [])) < 2:
            raise ValueError(f"channel: net {net} has one pin")
    order = track_order(low, high)
    y_low = latch.box[3]
    y_track = [y_low + 0.8 + k * TRACK_PITCH for k in range(len(order))]
    y_high = snap(y_track[-1] + 1.2)  # the top track, then the vdd bridge
    top.place(line, 0, y_high)
    top.place(fine, fine_x, y_high)
    for net, y in zip(order, y_track):
        xs = sorted(low.get(net, []) + high.get(net, []))
        wire(top, "metal1", [(xs[0], y), (xs[-1], y)], 0.32)
        for x in low.get(net, []):
            wire(top, "metal2", [(x, y_low), (x, y)], STUB_W)
            via(top, x, y, "metal1", "metal2")
        for x in high.get(net, []):
            wire(top, "metal2", [(x, y), (x, y_high)], STUB_W)
            via(top, x, y, "metal1", "metal2")
            near = [xl for xl in low.get(net, []) if 0 < abs(xl - x) < STUB_CLEAR]
            for xl in near:  # one net's two stubs side by side: fill the notch between them at the track
                top.paint("metal2", min(x, xl) - 0.16, y - 0.16, max(x, xl) + 0.16, y + 0.16)
        if net == "lat":  # probed by the code-step bench
            top.label(net, "metal1", xs[0] - 0.16, y - 0.16, xs[0] + 0.16, y + 0.16)

    # supplies: the left stripes joined through the channel; the line's right vdd stripe bridged on met1 to the
    # fine stage's left one, just under the blocks (their vss stripes abut)
    for x0, x1 in ((0, 0.8), (1.2, 2.0)):
        top.paint("metal2", x0, y_low, x1, y_high)
    y_bridge = y_high - 0.4
    wire(top, "metal1", [(fine_x - 1.6, y_bridge), (fine_x + 1.6, y_bridge)], 0.32)
    for x in (fine_x - 1.6, fine_x + 1.6):
        via(top, x, y_bridge, "metal1", "metal2")
        top.paint("metal2", x - 0.4, y_bridge - 0.2, x + 0.4, y_high)

    # ports, labelled on metal in the top cell in the schematic's order
    def port(net, rect, layer="metal2"):
        top.label(net, layer, *rect, port=PORTS.index(net) + 1)

    for net in PORTS[1:13]:
        port(net, latch_pins[net])
    x0, y0, x1, y1 = line_pins["ckdiv_rt"]
    port("ckdiv_rt", (x0, y_high + y0, x1, y_high + y1), "metal1")  # on met1: the line's left met2 stripe is vss
    x0, y0, x1, y1 = fine_pins["ckfb"]
    port("ckfb", (fine_x + x0, y_high + y0, fine_x + x1, y_high + y1))
    port("vss", (0, y_low, 0.8, y_high))
    port("vdd", (1.2, y_low, 2.0, y_high))
    return top


def main():
    top = draw()
    out = write(top, "build/layout", "build/gds/dtc.gds", drc="--drc" in sys.argv)
    for line in out.splitlines():
        if line.startswith("DRC_"):
            print(line)


if __name__ == "__main__":
    main()
