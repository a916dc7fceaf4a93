"""Draw the NORSA charge-amplifier core, norsa_core, from the kit's plain GDS layers.

Run as `$PYTHON_EXE layout/norsa_core.py [OUT.gds]`; it writes build/gds/norsa_core.gds. Every
size of the schematic (spice/norsa_core.spice) is a named constant below, and the floor plan
follows from them; lengths are in micrometres.
"""
import os
import sys

import klayout.db as db

# DEVICE SIZES (the schematic's)
M1_W, M1_L, M1_NF = 400.0, 0.5, 20          # input pfet_01v8
SINK_W, SINK_L, SINK_NF = 60.0, 4.0, 10     # fold sink nfet_01v8
RSINK_W, RSINK_L, RSINK_N = 0.35, 22.0, 10  # res_high_po degeneration, one per sink finger
CASN_W, CASN_L, CASN_NF = 10.0, 1.0, 10     # n cascode nfet_01v8
CASP_W, CASP_L, CASP_NF = 10.0, 1.0, 10     # p cascode pfet_01v8
LOAD_W, LOAD_L, LOAD_NF = 10.0, 5.0, 10     # load pfet_01v8
MF_W, MF_L = 4.0, 5.0                       # Mf, nfet_01v8_lvt
MC_W, MC_L = 4.1, 5.0                       # each Mc and the array's dummies, 2.5% over Mf
MC_N = 16                                   # copies Mc (and Cc, and their switches)
MIM_SIDE = 10.94                            # Cf and each Cc, cap_mim_m3_1
SW_W, SW_L = 0.42, 0.15                     # reset switches, nfet_01v8

GRID = 0.005

# GDS LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "rpm": (86, 20), "li": (67, 20),
    "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "capm": (89, 44),
}
PIN = {"li": (67, 16), "m1": (68, 16), "m2": (69, 16), "m3": (70, 16), "m4": (71, 16)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("norsa_core")
_index = {name: layout.layer(*gds) for name, gds in LAYERS.items()}
_pin = {name: layout.layer(*gds) for name, gds in PIN.items()}


def snap(value):
    return round(value / GRID) * GRID


def nm(value):
    units = round(value * 1000)
    if units % 5:
        raise ValueError(f"{value} um is off the 5 nm grid")
    return units


def rect(layer, x1, y1, x2, y2):
    """One box; corners in either order."""
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    top.shapes(_index[layer]).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))
    return (x1, y1, x2, y2)


def grow(box, d, dy=None):
    dy = d if dy is None else dy
    return (box[0] - d, box[1] - dy, box[2] + d, box[3] + dy)


def cuts(layer, size, space, box, enc=0.0, ency=None):
    """Fill box (shrunk by enc) with square cuts of size at the given spacing, centred."""
    ency = enc if ency is None else ency
    x1, y1, x2, y2 = box[0] + enc, box[1] + ency, box[2] - enc, box[3] - ency
    pitch = size + space
    nx = int((x2 - x1 - size + 1e-9) // pitch) + 1
    ny = int((y2 - y1 - size + 1e-9) // pitch) + 1
    if nx < 1 or ny < 1 or x2 - x1 < size - 1e-9 or y2 - y1 < size - 1e-9:
        raise ValueError(f"no room for a {layer} cut in {box}")
    ox = x1 + int((x2 - x1 - (nx * size + (nx - 1) * space)) / 2 / GRID + 1e-6) * GRID
    oy = y1 + int((y2 - y1 - (ny * size + (ny - 1) * space)) / 2 / GRID + 1e-6) * GRID
    for i in range(nx):
        for j in range(ny):
            x, y = ox + i * pitch, oy + j * pitch
            rect(layer, x, y, x + size, y + size)


def label(layer, text, box):
    """A port: pin shape and text on the pin datatype, inside the drawn metal."""
    x1, y1, x2, y2 = box
    top.shapes(_pin[layer]).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))
    top.shapes(_pin[layer]).insert(db.Text(text, db.Trans(nm(snap((x1 + x2) / 2)),
                                                          nm(snap((y1 + y2) / 2)))))


# DEVICES
SD = 0.48          # source/drain strip between gates
ENDCAP = 0.15      # poly past diff
BAR_GAP = 0.25     # diff to the gate bar
BAR_H = 0.37       # gate bar height
STRIP_W = 0.26     # li1 and met1 strip over a source/drain


def mos(x0, y0, w, l, nf, kind, implant=True):
    """A row of nf gate fingers of width w and length l on one diffusion.

    kind is "n", "nlvt" or "p". Returns the x centres of the nf + 1 source/drain strips, the
    diffusion box, the gate bar box and the li1/met1 box over the bar. The li1/met1 strips
    cover the diffusion only; the caller extends the met1 where it routes. The gate bar above
    the diffusion joins the fingers and is contacted along its length to li1 and met1.
    """
    pitch = l + SD
    width = nf * l + (nf + 1) * SD
    diff = rect("diff", x0, y0, x0 + width, y0 + w)
    by0 = y0 + w + BAR_GAP
    py0, py1 = y0 - ENDCAP, by0 + BAR_H
    bx0, bx1 = x0 + SD - 0.11, x0 + width - SD + 0.11
    gate_bar = rect("poly", bx0, by0, bx1, by0 + BAR_H)
    for i in range(nf):
        gx = x0 + SD + i * pitch
        rect("poly", gx, py0, gx + l, py1)
    cuts("licon", 0.17, 0.17, gate_bar, 0.1)
    rect("npc", *grow(gate_bar, 0.05))
    bar_li = rect("li", bx0, by0 + 0.02, bx1, by0 + BAR_H - 0.02)
    cuts("mcon", 0.17, 0.19, bar_li, 0.06, 0.08)
    rect("m1", *bar_li)
    centres = []
    for i in range(nf + 1):
        cx = snap(x0 + SD / 2 + i * pitch)
        centres.append(cx)
        cuts("licon", 0.17, 0.17, (cx - 0.085, y0 + 0.1, cx + 0.085, y0 + w - 0.1))
        strip = rect("li", cx - STRIP_W / 2, y0, cx + STRIP_W / 2, y0 + w)
        cuts("mcon", 0.17, 0.19, strip, 0.045, 0.08)
        rect("m1", *strip)
    if implant:
        rect("psdm" if kind == "p" else "nsdm", *grow(diff, 0.13))
    if implant and kind == "nlvt":
        rect("lvtn", *grow((x0 + SD, y0, x0 + width - SD, y0 + w), 0.18))
    return centres, diff, gate_bar, bar_li


def tap(box, kind):
    """A contacted tap strip with li1 and met1 over its length; kind "p" (substrate) or "n"."""
    rect("tap", *box)
    rect("psdm" if kind == "p" else "nsdm", *grow(box, 0.13))
    cuts("licon", 0.17, 0.17, box, 0.12, 0.12)
    # li1 and met1 stop 0.04 short of the tap's ends and 0.02 inside its sides
    dx, dy = (0.04, 0.02) if box[2] - box[0] >= box[3] - box[1] else (0.02, 0.04)
    inner = (box[0] + dx, box[1] + dy, box[2] - dx, box[3] - dy)
    rect("li", *inner)
    cuts("mcon", 0.17, 0.19, inner, dx + 0.04, dy + 0.04)
    rect("m1", *inner)
    return inner


HEAD = 2.08        # head poly past the 66/13 marker


def poly_res(x0, y0, w, length):
    """A horizontal res_high_po, marker length from x0, width w from y0.

    Each head carries one 0.19 x 2.0 licon slot. rpm, psdm and npc are the caller's (one region
    over the whole array). Returns the li1 boxes of the left and the right head, with their mcons."""
    rect("poly", x0 - HEAD, y0, x0 + length + HEAD, y0 + w)
    rect("polyres", x0, y0, x0 + length, y0 + w)
    heads = []
    for lo in (x0 - 2.0, x0 + length):
        rect("licon", lo, y0 + 0.08, lo + 2.0, y0 + w - 0.08)
        li = rect("li", lo - 0.08, y0, lo + 2.08, y0 + w)
        cuts("mcon", 0.17, 0.19, li, 0.08, 0.09)
        heads.append(li)
    return heads


# ROUTING
TRACK_W = 0.32     # met2 track, one via1 or via2 high
TRACK_P = 0.55
TRUNK_W = 0.40     # met3 line


def via(name, x, y):
    """One cut centred on (x, y)."""
    half = {"via": 0.075, "via2": 0.1, "via3": 0.1}[name]
    rect(name, x - half, y - half, x + half, y + half)


class Channel:
    """Horizontal met2 tracks below a device row. tracks maps each name to its track index
    (0 is the top one, at y_top); names that share an index are pieces of one track."""

    def __init__(self, y_top, tracks, pitch=TRACK_P):
        self.y = {name: (y_top - i * pitch - TRACK_W, y_top - i * pitch)
                  for name, i in tracks.items()}
        self.span = {name: [] for name in tracks}

    def centre(self, name):
        return sum(self.y[name]) / 2

    def drop(self, x, name, y_from):
        """A met1 strip at x from y_from to the track of name, and a via1 onto it."""
        y1, y2 = self.y[name]
        rect("m1", x - STRIP_W / 2, min(y1, y_from), x + STRIP_W / 2, max(y2, y_from))
        via("via", x, self.centre(name))
        self.reach(name, x)

    def reach(self, name, x):
        self.span[name] += [snap(x - 0.2), snap(x + 0.2)]

    def up(self, name, x, y2):
        """A met3 line at x from this track up (or down) to y2, with a via2 onto the track."""
        via("via2", x, self.centre(name))
        self.reach(name, x)
        return rect("m3", x - TRUNK_W / 2, self.centre(name) - 0.2, x + TRUNK_W / 2, y2)

    def draw(self):
        for name, xs in self.span.items():
            if xs:
                y1, y2 = self.y[name]
                rect("m2", min(xs), y1, max(xs), y2)

    def box(self, name):
        y1, y2 = self.y[name]
        return (min(self.span[name]), y1, max(self.span[name]), y2)


def device(x0, y0, w, l, nf, kind, s_net, d_net, channel, gate=None, implant=True):
    """A multi-finger MOSFET whose strips run down into channel, sources on even strips."""
    centres, diff, bar, bar_li = mos(x0, y0, w, l, nf, kind, implant=implant)
    for i, x in enumerate(centres):
        channel.drop(x, d_net if i % 2 else s_net, y0 + w)
    if gate:
        label("m1", gate, bar_li)
    return centres, diff, bar_li


TAP_W = 0.41
TAP_GAP = 0.40     # diffusion to tap, so that the two implants do not overlap
TOP_TAP = 0.30     # gate bar to the tap above it


def band(x0, y0, devices, body, channel, body_net):
    """Devices side by side on one diffusion baseline, each in a ring of taps (a column
    between neighbours, a strip above its gate bar), the columns strapped to body_net."""
    columns = [x0]
    tops = []
    x = x0 + TAP_W + TAP_GAP
    for w, l, nf, kind, s_net, d_net, gate in devices:
        device(x, y0, w, l, nf, kind, s_net, d_net, channel, gate)
        width = nf * l + (nf + 1) * SD
        tops.append(y0 + w + BAR_GAP + BAR_H + TOP_TAP)
        x += width + TAP_GAP
        columns.append(x)
        x += TAP_W + TAP_GAP
    for i, top_y in enumerate(tops):
        inner = tap((columns[i] + TAP_W, top_y, columns[i + 1], top_y + TAP_W), body)
        for name in ("li", "m1"):
            rect(name, columns[i] + 0.02, inner[1], columns[i + 1] + TAP_W - 0.02, inner[3])
    for i, cx in enumerate(columns):
        high = max(tops[max(i - 1, 0)], tops[min(i, len(tops) - 1)]) + TAP_W
        inner = tap((cx, y0 - 0.1, cx + TAP_W, high), body)
        channel.drop(cx + TAP_W / 2, body_net, inner[1] + 0.1)
    return columns, tops


def implant_misses(enc):
    """Where nsdm or psdm encloses a diffusion or tap by less than enc (n/psdm.5a and 5b of
    the kit's rules), or leaves part of one bare. A diffusion and a tap may butt, so the
    ring of enc around the other one is exempt. Magic redraws the implants on output and
    does not check the drawn ones, so this is the only check of them in the build."""
    def merged(name):
        return db.Region(top.begin_shapes_rec(_index[name])).merged()
    diff, tap, nsdm, psdm = (merged(name) for name in ("diff", "tap", "nsdm", "psdm"))
    d = nm(enc)
    misses = (diff + tap) - (nsdm + psdm)
    for implant in (nsdm, psdm):
        for shapes, butting in ((diff, tap), (tap, diff)):
            misses += ((shapes & implant).sized(d) - implant) - butting.sized(d)
    return [p.bbox().to_dtype(layout.dbu) for p in misses.merged().each()]


def write(path, enc=0.125):
    misses = implant_misses(enc)
    if misses:
        sys.exit(f"n/psdm.5a/5b, implant enclosure of diffusion or tap under {enc} um at: "
                 + ", ".join(str(box) for box in misses))
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)


# FLOOR PLAN
#   band A (bottom): M1, Mcasp and Mload in one n-well, their tracks below them
#   resistors: right of M1, above Mcasp and Mload, their heads strapped up to band B's tracks
#   band B: the fold sink and Mcasn, their tracks below them
#   band C: the reset switches and the Mf/Mc array, rows of units over tracks and p-taps
#   band D (top): the MIM array, one csa met3 plate a unit, strapped together
YA = 3.0           # band A diffusion baseline
BAND_B_GAP = 3.17  # band A's top taps to band B's diffusion, over band B's four tracks
RES_GAP = 2.72     # M1's n-well to the resistors' rpm, across
RES_RISE = 1.87    # the low n-well to the resistors' lowest marker
RES_PITCH = 1.0
BAND_C_GAP = 0.67  # band B's top taps to band C's first tap strip
XA = 18.0          # left edge of the Mf/Mc array
UNIT_GAP = 0.54    # between the diffusions of neighbouring Mf/Mc units
SW_P = 2.75        # reset switch pitch
ROW_X, ROW_DIFF = 2.39, 2.7   # band-C row: x track top and diffusion above the row's tap strip
MIM_GAP = 1.6      # capm to capm: plates (capm + 0.14) 1.32 apart, over the 1.2 of capm.2b
MIM_WIDE = 3.6     # the gaps where x runs in met4, away from the csa plates
PAD_DEPTH = 0.25   # top-plate via3 centre inside the capm edge (0.14 + half a via3)


def array_roles():
    """Role of each unit of the 5 x 9 arrays (row 0 at the bottom): Mf/Cf at the centre, the
    sixteen copies in rows of 5, 7 and 5 around it, and dummies on the ring and the corners."""
    roles = {}
    for r in range(5):
        for c in range(9):
            active = (r in (1, 3) and 2 <= c <= 6) or (r == 2 and 1 <= c <= 7)
            roles[r, c] = "f" if (r, c) == (2, 4) else "c" if active else "dummy"
    assert sum(role == "c" for role in roles.values()) == MC_N
    return roles


def main():
    roles = array_roles()

    # BAND A: pfets
    chan_a = Channel(YA - 0.4, {"vdda": 0, "fold": 1, "load": 2, "csa": 3})
    cols_a, tops_a = band(0.0, YA, [
        (M1_W / M1_NF, M1_L, M1_NF, "p", "vdda", "fold", "vin"),
        (CASP_W / CASP_NF, CASP_L, CASP_NF, "p", "load", "csa", "vcp"),
        (LOAD_W / LOAD_NF, LOAD_L, LOAD_NF, "p", "vdda", "load", "gload"),
    ], "n", chan_a, "vdda")
    wells = [rect("nwell", cols_a[i] - 0.3, YA - 0.5, cols_a[i + 1] + TAP_W + 0.3,
                  top_y + TAP_W + 0.3) for i, top_y in enumerate(tops_a)]

    # BAND B: nfets
    y_b = snap(max(tops_a) + TAP_W + BAND_B_GAP)
    chan_b = Channel(y_b - 0.4, {"nsource": 0, "fold": 1, "csa": 2, "vssa": 3})
    cols_b, tops_b = band(0.0, y_b, [
        (SINK_W / SINK_NF, SINK_L, SINK_NF, "n", "nsource", "fold", "gsink"),
        (CASN_W / CASN_NF, CASN_L, CASN_NF, "n", "fold", "csa", "vcn"),
    ], "p", chan_b, "vssa")

    # SINK RESISTORS, right of M1's well and above the low one: nsource on the left heads,
    # vssa on the right ones
    res_x = snap(wells[0][2] + RES_GAP + HEAD + 0.2)
    res_y = snap(max(well[3] for well in wells[1:]) + RES_RISE)
    lefts, rights = [], []
    for i in range(RSINK_N):
        left, right = poly_res(res_x, res_y + i * RES_PITCH, RSINK_W, RSINK_L)
        lefts.append(left)
        rights.append(right)
    y_last = res_y + (RSINK_N - 1) * RES_PITCH + RSINK_W
    assert y_last + 1.0 < chan_b.y["vssa"][0], "the resistors reach band B's tracks"
    body = (res_x - HEAD, res_y, res_x + RSINK_L + HEAD, y_last)
    rect("rpm", *grow(body, 0.2))
    rect("psdm", *grow(body, 0.11))
    rect("npc", *grow(body, 0.095))
    for heads, net in ((lefts, "nsource"), (rights, "vssa")):
        rect("m1", heads[0][0], heads[0][1], heads[0][2], heads[-1][3])
        chan_b.drop(snap((heads[0][0] + heads[0][2]) / 2), net, heads[-1][3])

    # BAND C: reset switches and the Mf/Mc array
    unit_w = max(MF_L, MC_L) + 2 * SD      # each unit sits in the middle of its column
    unit_p = unit_w + UNIT_GAP
    col_x = [XA + c * unit_p for c in range(9)]
    centre = col_x[4] + unit_w / 2
    mf_x0 = snap(centre - (MF_L + 2 * SD) / 2)
    # Odd columns are mirrored, so that neighbouring strips carry the same net: x-x in the gaps
    # right of even columns, csa-csa right of odd ones. The met3 jumpers between the rows
    # run in such gaps.
    between = [x + unit_w + UNIT_GAP / 2 for x in col_x]
    jumper = {"xl": snap(between[2]), "csa": snap(between[3]), "xr": snap(between[6]),
              "vfb": mf_x0 + MF_L + 1.5 * SD - 0.5, "vgf": snap(col_x[5] + unit_w / 2)}
    row_left, row_right = XA - 0.6, XA + 8 * unit_p + unit_w + 0.6
    spine = max(row_right, cols_b[-1] + TAP_W) + 1.0     # vssa, right of bands B and C
    rows = []
    y = snap(max(tops_b) + TAP_W + BAND_C_GAP)     # the switch row's tap strip
    for r in range(-1, 5):
        w = SW_W if r < 0 else max(MF_W, MC_W)
        rows.append((r, y, w))
        y += ROW_DIFF + w + BAR_GAP + BAR_H + TOP_TAP
    y_top_c = y
    for yb in [yb for _, yb, _ in rows] + [y_top_c]:
        tap((row_left, yb, spine + 0.2, yb + TAP_W), "p")
    rect("m1", spine - 0.2, chan_b.y["vssa"][0], spine + 0.2, y_top_c + TAP_W - 0.02)
    chan_b.drop(spine, "vssa", chan_b.y["vssa"][1])
    chans = {}
    for r, yb, w in rows:
        # a vssa track between the x and the csa tracks shields one from the other
        chan = Channel(yb + ROW_X, {"xl": 0, "vfb": 0, "xr": 0, "shield": 1, "csa": 2})
        chans[r] = chan
        y0 = yb + ROW_DIFF
        if r < 0:
            first = last = None
            diffs = []
            for k in range(-MC_N // 2, MC_N // 2 + 1):
                x0 = snap(centre + k * SW_P - (SW_L + 2 * SD) / 2)
                d_net = "vfb" if k == 0 else "xl" if k < 0 else "xr"
                c_, diff, bar_li = device(x0, y0, SW_W, SW_L, 1, "n", "csa", d_net, chan,
                                          implant=False)
                first = first or bar_li
                last = bar_li
                diffs.append(diff)
            # one nsdm over the row, 0.13 past the end diffusions (n/psdm.5a asks 0.125)
            rect("nsdm", *grow((diffs[0][0], diffs[0][1], diffs[-1][2], diffs[-1][3]), 0.13))
            for x in (first[0] - 1.0, last[2] + 1.0):
                rect("m1", x - STRIP_W / 2, yb + 0.2, x + STRIP_W / 2, chan.y["shield"][1])
                via("via", x, chan.centre("shield"))
                chan.reach("shield", x)
            rsw = rect("m1", first[0], first[1], last[2], first[3])
            label("m1", "rsw", rsw)
            continue
        gate_line = []
        for c in range(9):
            role = roles[r, c]
            uw, ul = (MF_W, MF_L) if role == "f" else (MC_W, MC_L)
            x0 = snap(col_x[c] + (unit_w - ul - 2 * SD) / 2)
            centres, diff, bar, bar_li = mos(x0, y0, uw, ul, 1, "nlvt", implant=False)
            if role == "dummy":
                for x in centres:
                    rect("m1", x - STRIP_W / 2, yb + 0.2, x + STRIP_W / 2, y0 + uw)
                    if c in (0, 8) and r in (1, 2, 3):
                        via("via", x, chan.centre("shield"))
                        chan.reach("shield", x)
                rect("m1", centres[0] - STRIP_W / 2, y0 + uw - 0.5, bar_li[0] + 0.2, bar_li[3])
                continue
            # rows 1 and 3 carry x on one track; row 2 splits it around Mf's vfb
            d_net = "xl" if r != 2 or c < 4 else "vfb" if role == "f" else "xr"
            s_x, d_x = centres[::-1] if c % 2 else centres
            chan.drop(s_x, "csa", y0 + uw)
            chan.drop(d_x, d_net, y0 + uw)
            gate_line.append(bar_li)
        rect("nsdm", col_x[0] - 0.13, y0 - 0.13, col_x[8] + unit_w + 0.13, y0 + w + 0.13)
        rect("lvtn", col_x[0] + SD - 0.18, y0 - 0.18, col_x[8] + unit_w - SD + 0.18, y0 + w + 0.18)
        if gate_line:
            line = rect("m1", gate_line[0][0], gate_line[0][1], gate_line[-1][2], gate_line[0][3])
            if r == 2:
                label("m1", "vgf", line)
            if r in (1, 2, 3):
                gy = (line[1] + line[3]) / 2
                x = jumper["vgf"]
                via("via", x, gy)
                rect("m2", x - 0.2, line[1], x + 0.2, line[3])
                via("via2", x, gy)
    gy = {r: (yb + ROW_DIFF + w + BAR_GAP + 0.02 + (BAR_H - 0.04) / 2) for r, yb, w in rows}
    rect("m3", jumper["vgf"] - TRUNK_W / 2, gy[1] - 0.2, jumper["vgf"] + TRUNK_W / 2, gy[3] + 0.2)

    # MIM ARRAY
    # Each unit has its own met3 plate (capm + 0.14); straps join the plates of a row across
    # the column gaps, and spines at columns 0 and 8 join the rows. The x and vfb lines run in
    # met4 in the gaps, where there is no met3 under them, and reach each top plate by a short
    # stub from one via3 near its capm edge.
    col_gaps = [MIM_WIDE] + [MIM_GAP] * 6 + [MIM_WIDE]     # x runs right of column 0
    row_gaps = [MIM_WIDE] * 4                              # x and vfb run above rows 1, 2, 3
    width = 9 * MIM_SIDE + sum(col_gaps)
    mx0 = snap(centre - width / 2)
    my0 = snap(y_top_c + TAP_W + 3.0)
    cx0 = [mx0 + c * MIM_SIDE + sum(col_gaps[:c]) for c in range(9)]
    ry0 = [my0 + r * MIM_SIDE + sum(row_gaps[:r]) for r in range(5)]
    capm = {(r, c): (cx0[c], ry0[r]) for r, c in roles}
    for x, y in capm.values():
        rect("capm", x, y, x + MIM_SIDE, y + MIM_SIDE)
        rect("m3", x - 0.14, y - 0.14, x + MIM_SIDE + 0.14, y + MIM_SIDE + 0.14)
    half = snap(MIM_SIDE / 2)
    strap_w = 1.0
    for (r, c), (x, y) in capm.items():
        if 1 <= c <= 7 or (c == 0 and r == 4):      # x runs right of column 0 up to row 3
            rect("m3", x + MIM_SIDE, y + half - strap_w / 2, cx0[c + 1], y + half + strap_w / 2)
        if c in (0, 8) and r < 4:
            rect("m3", x + half - strap_w / 2, y + MIM_SIDE, x + half + strap_w / 2, ry0[r + 1])

    def m4_line(x1, y1, x2, y2, h=0.2):
        """A met4 line 2h wide between two points on one axis."""
        return rect("m4", min(x1, x2) - h, min(y1, y2) - h, max(x1, x2) + h, max(y1, y2) + h)

    def top_pad(r, c, side):
        """A via3 on the capm of unit (r, c), near the middle of one side; returns it."""
        x, y = capm[r, c]
        step = {"top": (0, 1), "bottom": (0, -1), "left": (-1, 0), "right": (1, 0)}[side]
        depth = half - PAD_DEPTH
        at = (x + half + step[0] * depth, y + half + step[1] * depth)
        via("via3", *at)
        return at

    def gap_y(r):
        return snap(ry0[r] + MIM_SIDE + row_gaps[r] / 2)    # the gap above row r

    def gap_x(c):
        return snap(cx0[c] + MIM_SIDE + col_gaps[c] / 2)    # the gap right of column c

    # dummies: top plate to its own plates, through a via3 on a strap
    for (r, c), role in roles.items():
        if role != "dummy":
            continue
        x, y = capm[r, c]
        if c == 0 or (c == 8 and r != 2):         # to a spine; (2, 8) keeps clear of vfb
            side = "bottom" if r == 4 else "top"
            target = (x + half, gap_y(r - 1 if r == 4 else r))
        elif c == 8:
            side, target = "left", (gap_x(7), y + half)
        else:
            side, target = "right", (gap_x(c), y + half)
        m4_line(*top_pad(r, c, side), *target, 0.165)
        via("via3", *target)
    # x: line L12 in the gap above row 1 (rows 1 and 2 reach it), line L34 above row 3 (row 3),
    # joined in the gap right of column 0, which also carries x down out of the array
    xg = gap_x(0)
    land_y = my0 - 3.0      # x and vfb come up from band C in met3 to here
    for (r, c), role in roles.items():
        if role != "c":
            continue
        side = "bottom" if r == 2 else "top"
        at = top_pad(r, c, side)
        m4_line(*at, at[0], gap_y(1) if r in (1, 2) else gap_y(3), 0.165)
    m4_line(xg, gap_y(1), capm[2, 7][0] + half, gap_y(1), 0.15)
    m4_line(xg, gap_y(3), capm[3, 6][0] + half, gap_y(3), 0.15)
    m4_line(xg, land_y, xg, gap_y(3), 0.15)
    m4_line(xg, land_y, jumper["xl"], land_y)
    # vfb: Cf's top plate to the gap above row 2, out to the right of the array and down
    at = top_pad(2, 4, "top")
    m4_line(*at, at[0], gap_y(2), 0.165)
    vfb_x = snap(cx0[8] + MIM_SIDE + 0.14 + 0.9)
    m4_line(at[0], gap_y(2), vfb_x, gap_y(2))
    m4_line(vfb_x, gap_y(2), vfb_x, land_y)
    m4_line(vfb_x, land_y, jumper["vfb"], land_y)

    # BAND C JUMPERS: met3 between the tracks of the switch row and the array rows
    xl = chans[-1].up("xl", jumper["xl"], land_y + 0.2)
    for r in (1, 2, 3):
        via("via2", jumper["xl"], chans[r].centre("xl"))
        chans[r].reach("xl", jumper["xl"])
    xr = chans[-1].up("xr", jumper["xr"], chans[3].centre("xl") + 0.2)
    for r in (1, 2, 3):
        name = "xr" if r == 2 else "xl"
        via("via2", jumper["xr"], chans[r].centre(name))
        chans[r].reach(name, jumper["xr"])
    vfb = chans[-1].up("vfb", jumper["vfb"], land_y + 0.2)
    via("via2", jumper["vfb"], chans[2].centre("vfb"))
    chans[2].reach("vfb", jumper["vfb"])
    for name, x in (("xl", jumper["xl"]), ("vfb", jumper["vfb"])):
        via("via3", x, land_y)
    # csa: from band A up through every csa track, then under the array (1.5 below the
    # plates, clear of capm.11) across to the middle of the plate of unit (0, 4) and into it
    jog_y, plate_x = my0 - 0.14 - 1.7, snap(cx0[4] + half)
    csa = chan_a.up("csa", jumper["csa"], jog_y + 0.2)
    rect("m3", jumper["csa"] - TRUNK_W / 2, jog_y - 0.2, plate_x + TRUNK_W / 2, jog_y + 0.2)
    rect("m3", plate_x - TRUNK_W / 2, jog_y - 0.2, plate_x + TRUNK_W / 2, my0)
    for chan in [chan_b, chans[-1]] + [chans[r] for r in (1, 2, 3)]:
        via("via2", jumper["csa"], chan.centre("csa"))
        chan.reach("csa", jumper["csa"])
    fold_x = snap(cols_a[1] + TAP_W / 2)
    chan_a.up("fold", fold_x, chan_b.centre("fold") + 0.2)
    via("via2", fold_x, chan_b.centre("fold"))
    chan_b.reach("fold", fold_x)

    for chan in [chan_a, chan_b] + list(chans.values()):
        chan.draw()
    label("m3", "x", xl)
    label("m3", "vfb", vfb)
    label("m3", "csa", csa)
    label("m2", "vdda", chan_a.box("vdda"))
    label("m2", "vssa", chan_b.box("vssa"))
    write(sys.argv[1] if len(sys.argv) > 1 else os.path.join(
        os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds", "norsa_core.gds"))


if __name__ == "__main__":
    main()
