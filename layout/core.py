# Draws the biquad core of alsbiq: sabnet, cmfb and amp, from the kit's PCells (library SG13_dev).
# Run by `make layout`: klayout -zz -r layout/core.py -rd out=build/gds
# Every device is a kit PCell; the wiring is hand-placed: metal1 bars join each device's fingers,
# and each net has one horizontal metal2 track in a channel, reached from the terminals by a
# vertical metal3 stub at a chosen x. Nothing here searches for a route.
import os
import pya

OUT = globals().get("out", "build/gds")
LIB = "SG13_dev"

# layer numbers of SG13G2 (drawing, pin, text)
LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Via1": 19, "Metal2": 10, "Via2": 29,
    "Metal3": 30, "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67, "TopVia1": 125,
    "TopMetal1": 126, "NWell": 31, "pSD": 14,
}
TRACK_W = 0.3      # metal2 track and metal3 stub width, above the 0.2 um minimum
TRACK_PITCH = 0.9  # keeps 0.6 um between tracks, so a via pad on one never nears the next


class Drawing:
    """One cell being drawn: shapes, kit PCells, vias and named tracks."""

    def __init__(self, layout, name):
        self.ly = layout
        self.cell = layout.create_cell(name)
        self.name = name
        self.tracks = {}
        self.stubs = []

    def layer(self, name, dt=0):
        return self.ly.layer(LAYERS[name], dt)

    def box(self, name, x1, y1, x2, y2, dt=0):
        self.cell.shapes(self.layer(name, dt)).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pcell(self, kind, params, x, y, rot=0):
        sub = self.ly.create_cell(kind, LIB, params)
        trans = pya.DCplxTrans(1, rot, False, pya.DVector(x, y))
        self.cell.insert(pya.DCellInstArray(sub.cell_index(), trans))
        return sub, trans

    def via(self, x, y, lo, hi, n=1):
        """Vias from layer lo up to layer hi, centred at (x, y). Up to metal5 they are drawn here,
        one cut a level with a 0.3 by 0.5 um pad on each metal, which meets the minimum areas
        that the kit's via stack misses; topmetal1 is reached by the kit's via stack."""
        order = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
        if hi == "TopMetal1":
            params = {"b_layer": lo, "t_layer": hi, "vn_columns": n, "vn_rows": n,
                      "vt1_columns": n, "vt1_rows": n}
            self.pcell("via_stack", params, x, y)
            return
        i, j = order.index(lo), order.index(hi)
        for k in range(i, j + 1):
            self.box(order[k], x - 0.15, y - 0.25, x + 0.15, y + 0.25)
            if k < j:
                self.box(f"Via{k + 1}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def vline(self, name, x, y1, y2, w=TRACK_W):
        self.box(name, x - w / 2, y1, x + w / 2, y2)

    def hline(self, name, y, x1, x2, w=TRACK_W):
        self.box(name, x1, y - w / 2, x2, y + w / 2)

    def track(self, net, y):
        """A net's horizontal metal2 track at height y. It is drawn by finish(), from its first
        stub to its last, so that no net carries more wire than it uses."""
        self.tracks.setdefault(net, []).append((y, None, None))

    def finish(self, pins, layer="Metal2"):
        """Draws the tracks and labels the ports at the left end of their tracks."""
        for net, tracks in self.tracks.items():
            xs = [x for x, _, _, n in self.stubs if n == net]
            if not xs:
                raise RuntimeError(f"{self.name}: net {net} has a track but no stub")
            self.hline(layer, tracks[0][0], min(xs) - 0.25, max(xs) + 0.25)
            if net in pins:
                self.pin(net, layer, min(xs), tracks[0][0], size=0.3)

    def drop(self, net, x, y, lo="Metal1", track=0):
        """A vertical metal3 stub from a terminal at (x, y) on layer lo to the net's track."""
        ty = self.tracks[net][track][0]
        self.stubs.append((x, min(y, ty) - 0.25, max(y, ty) + 0.25, net))
        self.via(x, y, lo, "Metal3") if lo != "Metal3" else None
        self.vline("Metal3", x, min(y, ty) - 0.1, max(y, ty) + 0.1)
        self.via(x, ty, "Metal2", "Metal3")

    def pin(self, net, name, x, y, size=0.4):
        """A port label: a pin shape and a text on the metal's pin and text layers."""
        h = size / 2
        self.box(name, x - h, y - h, x + h, y + h)
        self.box(name, x - h, y - h, x + h, y + h, dt=2)
        self.cell.shapes(self.layer(name, 25)).insert(pya.DText(net, pya.DTrans(pya.DVector(x, y))))


def fingers(sub, layout, name="Metal1"):
    """The x centres of a MOS PCell's source and drain strips, left to right."""
    region = pya.Region(sub.begin_shapes_rec(layout.layer(LAYERS[name], 0))).merged()
    return sorted((b.center().x * layout.dbu, b.bottom * layout.dbu, b.top * layout.dbu)
                  for b in (p.bbox() for p in region.each()))


def mos(d, kind, w, l, ng, x, y, src_drop=0.6, gext=0.8, sext=0.8):
    """A kit MOS at (x, y) with its gates joined by a poly bar above the active, its source
    strips (the even ones) joined by a metal1 bar below it, and its drain strips (the odd ones)
    each given a via to a metal2 bar across the middle of the active. Returns the terminals:
    gate bar, source bar and drain bar as (x1, x2, y) with the layer they are on."""
    sub, _ = d.pcell(kind, {"w": f"{w}u", "l": f"{l}u", "ng": ng}, x, y)
    wf = w / ng
    strips = fingers(sub, d.ly)
    xs = [x + s[0] for s in strips]
    left, right = xs[0] - 0.08, xs[-1] + 0.08
    # gates: each finger's poly reaches a bar 0.18 um above the active, contacted at every finger
    polys = sorted(b.left * d.ly.dbu for b in (p.bbox() for p in pya.Region(
        sub.begin_shapes_rec(d.ly.layer(LAYERS["GatPoly"], 0))).merged().each()))
    gy = y + wf + 0.18
    g1, g2 = x + polys[0] - 0.1, x + polys[-1] + l + 0.1
    d.box("GatPoly", g1, gy, g2, gy + 0.30)
    d.box("Metal1", g1 - gext, gy + 0.02, g2, gy + 0.28)
    for p in polys:
        cx = x + p + l / 2
        d.box("Cont", cx - 0.08, gy + 0.07, cx + 0.08, gy + 0.23)
    gate = (g1 - gext + 0.15, g2, gy + 0.15, "Metal1")
    # sources: even strips run down to a metal1 bar
    sy = y - src_drop
    for sx in xs[0::2]:
        d.box("Metal1", sx - 0.08, sy, sx + 0.08, y + 0.05)
    d.box("Metal1", left, sy - 0.3, right + sext, sy)
    source = (left, right + sext - 0.15, sy - 0.15, "Metal1")
    # drains: one via on each odd strip, a metal2 bar across
    dy = y + wf / 2
    for dx in xs[1::2]:
        d.box("Metal1", dx - 0.145, dy - 0.105, dx + 0.145, dy + 0.105)
        d.box("Via1", dx - 0.095, dy - 0.095, dx + 0.095, dy + 0.095)
    drains = xs[1::2]
    d.box("Metal2", drains[0] - 0.145, dy - 0.15, drains[-1] + 0.145, dy + 0.15)
    drain = (drains[0], drains[-1], dy, "Metal2")
    return {"g": gate, "s": source, "d": drain, "right": max(right + sext, g2),
            "left": min(left, g1 - gext), "top": gy + 0.3, "bottom": sy - 0.3}


def check_stubs(d):
    """Stops the drawing where two metal3 stubs of different nets come within 0.24 um."""
    for i, (x1, a1, b1, n1) in enumerate(d.stubs):
        for x2, a2, b2, n2 in d.stubs[i + 1:]:
            if n1 != n2 and abs(x1 - x2) < 0.54 and a1 < b2 and a2 < b1:
                raise RuntimeError(f"{d.name}: stubs of {n1} and {n2} meet near x = {x1:.2f}, {x2:.2f}, y {a1:.2f}..{b1:.2f} and {a2:.2f}..{b2:.2f}")


def serpentine(d, x, y, w, lengths, pitch):
    """rppd strips side by side with their bottoms at y, joined end to end by metal1 bridges,
    bottom, top, bottom and so on. Returns the (x, y) of the two free contact ends, on metal1."""
    tops = []
    for i, length in enumerate(lengths):
        sx = x + i * pitch
        d.pcell("rppd", {"w": f"{w}u", "l": f"{length}u"}, sx, y)
        tops.append(y + length)
        if i:
            at_bottom = i % 2 == 1
            cy = y - 0.28 if at_bottom else y + length + 0.28
            d.box("Metal1", sx - pitch + 0.02, cy - 0.15, sx + w - 0.02, cy + 0.15)
    first = (x + w / 2, tops[0] + 0.28)
    n = len(lengths) - 1
    last = (x + n * pitch + w / 2, (tops[-1] + 0.28) if n % 2 == 1 else (y - 0.28))
    return first, last


def dummy(d, x, y, w, length, net):
    """A dummy rppd strip with both ends on net."""
    d.pcell("rppd", {"w": f"{w}u", "l": f"{length}u"}, x, y)
    d.drop(net, x + w / 2, y + length + 0.28)
    d.drop(net, x + w / 2, y - 0.28)


def resistor(d, x, y, w, lengths, pitch, a, b, dummy_net="avss"):
    """A serpentine from net a to net b with a dummy strip at each end. Returns the x after it."""
    dummy(d, x, y, w, lengths[0], dummy_net)
    first, last = serpentine(d, x + pitch, y, w, lengths, pitch)
    d.drop(a, *first)
    d.drop(b, *last)
    x_end = x + (len(lengths) + 1) * pitch
    dummy(d, x_end, y, w, lengths[-1], dummy_net)
    return x_end + w


def mim(d, x, y, side, top, bottom):
    """A cap_cmim with its top plate reached by a topmetal1 tab to the left and its bottom plate
    by a metal5 tab to the right, both dropped to their tracks. Returns the x after it."""
    d.pcell("cmim", {"w": f"{side}u", "l": f"{side}u"}, x, y)
    ty = y + side / 2
    d.box("TopMetal1", x - 3.0, ty - 1.05, x + 1.0, ty + 1.05)
    d.via(x - 2.6, ty, "Metal3", "TopMetal1", n=2)
    d.drop(top, x - 2.6, ty, lo="Metal3")
    d.box("Metal5", x + side, ty - 0.5, x + side + 3.0, ty + 0.5)
    d.via(x + side + 2.6, ty, "Metal3", "Metal5")
    d.drop(bottom, x + side + 2.6, ty, lo="Metal3")
    return x + side + 3.5


def write(d):
    check_stubs(d)
    os.makedirs(OUT, exist_ok=True)
    d.ly.write(os.path.join(OUT, d.name + ".gds"))


def sabnet():
    """Eight 3.8 pF units in one row, C1p C2n C1n C2p C2p C1n C2n C1p, so that C1 and C2 of both
    sides share one centroid; the rppd strips of R1, Rcm and R2 interleaved below, with a dummy
    strip at each end; the reset switches beside them."""
    ly = pya.Layout()
    ly.dbu = 0.001
    d = Drawing(ly, "sabnet")
    side = 50.28                     # 3.8 pf unit, as in the schematic
    pitch = side + 1.2 + 6.0         # 6 um between metal5 plates leaves room for the top-plate tabs
    y0 = 20.0                        # bottom of the mim row
    units = [("xp", "on"), ("zn", "on"), ("xn", "op"), ("zp", "op"),
             ("zp", "op"), ("xn", "op"), ("zn", "on"), ("xp", "on")]
    nets = ["xp", "xn", "zp", "zn", "op", "on", "vinp", "vinn", "cmp", "cmn", "rst", "rstb",
            "avdd", "avss"]
    for k, net in enumerate(nets):
        d.track(net, y0 - 6.0 - k * TRACK_PITCH)
    for i, (top, bottom) in enumerate(units):
        x = i * pitch
        d.pcell("cmim", {"w": f"{side}u", "l": f"{side}u"}, x, y0)
        # top plate: a topmetal1 tab down out of the plate, a stack down to metal3
        cx = x + side / 2
        d.box("TopMetal1", cx - 1.05, y0 - 5.0, cx + 1.05, y0 + 1.0)
        d.via(cx, y0 - 4.0, "Metal3", "TopMetal1", n=2)
        d.drop(top, cx, y0 - 4.0, lo="Metal3")
        # bottom plate: a metal5 tab down out of the plate, a stack down to metal3
        bx = cx + 8.0
        d.box("Metal5", bx - 0.5, y0 - 3.0, bx + 0.5, y0 - 0.5)
        d.via(bx, y0 - 2.5, "Metal3", "Metal5")
        d.drop(bottom, bx, y0 - 2.5, lo="Metal3")
    # resistor strips hang below the channel, top contacts at y = 0
    strips = [("avss", "avss", 77.0), ("xp", "vinp", 77.0), ("xn", "vinn", 77.0),
              ("xp", "cmp", 77.0), ("xn", "cmn", 77.0), ("xp", "zp", 35.3), ("xn", "zn", 35.3),
              ("cmp", "avss", 30.6), ("cmn", "avss", 30.6), ("avss", "avss", 77.0)]
    rx0, rpitch = 36.0, 3.5        # between the stubs of the first and second mim units
    for i, (top, bottom, length) in enumerate(strips):
        sx = rx0 + i * rpitch
        d.pcell("rppd", {"w": "2u", "l": f"{length}u"}, sx, -length)
        d.drop(top, sx + 0.5, 0.28)
        d.drop(bottom, sx + 1.5, -length - 0.28)
    # reset switches and their inverter, to the right of the strips
    mx = 3 * pitch - 22.0            # between the stubs of the third and fourth mim units
    ny = -12.0
    nmos = [("xmsox", 40, 0.13, 10, "op", "rst", "on"), ("xmsxx", 8, 0.13, 2, "xp", "rst", "xn"),
            ("xmrstn", 1, 0.13, 1, "rstb", "rst", "avss")]
    x = mx
    for name, w, l, ng, dn, gn, sn in nmos:
        t = mos(d, "nmos", w, l, ng, x, ny)
        d.drop(gn, t["g"][0], t["g"][2])
        d.drop(dn, (t["d"][0] + t["d"][1]) / 2, t["d"][2], lo="Metal2")
        d.drop(sn, t["s"][1], t["s"][2])
        x = t["right"] + 3.0
    # substrate ties under the nmos row
    for k in range(int((x - mx) // 4)):
        tx = mx + 4 * k
        d.pcell("ptap1", {}, tx, ny - 3.0)
    d.box("Metal1", mx - 2.3, ny - 2.91, mx + 4 * (int((x - mx) // 4) - 1) + 0.78, ny - 2.31)
    d.drop("avss", mx - 2.0, ny - 2.61)
    # the pmos row continues to the right, in one well tied to avdd
    px0 = x + 3.0
    x = px0
    pmos = [("xmsoy", 80, 0.13, 20, "op", "rstb", "on"), ("xmsxy", 16, 0.13, 4, "xp", "rstb", "xn"),
            ("xmrstp", 2, 0.13, 1, "rstb", "rst", "avdd")]
    for name, w, l, ng, dn, gn, sn in pmos:
        t = mos(d, "pmos", w, l, ng, x, ny)
        d.drop(gn, t["g"][0], t["g"][2])
        d.drop(dn, (t["d"][0] + t["d"][1]) / 2, t["d"][2], lo="Metal2")
        d.drop(sn, t["s"][1], t["s"][2])
        x = t["right"] + 3.0
    d.box("NWell", px0 - 2.0, ny - 4.6, x - 1.5, ny + 5.5)
    n = int((x - px0) // 8)
    for k in range(n):
        d.pcell("ntap1", {"w": "1u", "l": "1u"}, px0 + 8 * k, ny - 3.6)
    d.box("Metal1", px0 - 1.4, ny - 3.5, px0 + 8 * (n - 1) + 0.9, ny - 2.9)
    d.drop("avdd", px0 - 1.1, ny - 3.2)
    d.finish(["vinp", "vinn", "xp", "xn", "op", "on", "rst", "avdd", "avss"])
    write(d)


def place_row(d, kind, devices, x, y, gap=2.0):
    """Devices left to right at height y, each (d, g, s nets, w, l, ng), every terminal dropped
    to its net's track. Returns the x after the last device."""
    for dn, gn, sn, w, l, ng in devices:
        t = mos(d, kind, w, l, ng, x, y)
        d.drop(gn, t["g"][0], t["g"][2])
        d.drop(dn, (t["d"][0] + t["d"][1]) / 2, t["d"][2], lo="Metal2")
        d.drop(sn, t["s"][1], t["s"][2])
        x = t["right"] + gap
    return x


def taps(d, kind, x1, x2, y, net, stub_x):
    """A row of substrate (ptap1) or well (ntap1) ties every 8 um from x1 to x2 under a metal1 bar
    at height y, dropped to the net's track at stub_x."""
    n = max(1, int((x2 - x1) // 8) + 1)
    for k in range(n):
        d.pcell(kind, {"w": "1u", "l": "1u"}, x1 + 8 * k, y - 0.5)
    d.box("Metal1", min(stub_x - 0.3, x1), y - 0.35, x1 + 8 * (n - 1) + 0.9, y + 0.35)
    d.drop(net, stub_x, y)


def cmfb():
    """One metal2 channel on top and every device below it, each group in its own x range so
    that no two stubs cross: the nmos row with the error amplifier's pair split in halves,
    sense ref ref sense; the pmos row in one well; the reference string and the two sense
    resistors as serpentines of one strip width with a dummy strip at each end; the two
    sense capacitors."""
    ly = pya.Layout()
    ly.dbu = 0.001
    d = Drawing(ly, "cmfb")
    nets = ["ib", "avdd", "vref", "nbias", "nsense", "cmc", "enb", "en", "tail", "src0", "sense",
            "avss", "sw0", "src3", "sw3", "op", "on"]
    for k, net in enumerate(nets):
        d.track(net, -k * TRACK_PITCH)
    y = -(len(nets) - 1) * TRACK_PITCH - 8.0
    nmos = [("tail", "nbias", "src0", 20, 1, 5), ("nsense", "sense", "tail", 10, 0.5, 4),
            ("cmc", "vref", "tail", 10, 0.5, 4), ("cmc", "vref", "tail", 10, 0.5, 4),
            ("nsense", "sense", "tail", 10, 0.5, 4), ("tail", "nbias", "src0", 20, 1, 5),
            ("nbias", "nbias", "src0", 8, 1, 2), ("enb", "en", "avss", 0.5, 0.13, 1),
            ("nbias", "enb", "src0", 1, 0.13, 1), ("src0", "en", "sw0", 10, 0.13, 2),
            ("sw0", "en", "avss", 10, 0.13, 2), ("src3", "en", "sw3", 2, 0.13, 1),
            ("sw3", "en", "avss", 2, 0.13, 1)]
    x = place_row(d, "nmos", nmos, 2.0, y)
    taps(d, "ptap1", 2.0, x, y - 3.5, "avss", 0.5)
    px0 = x + 2.0
    pmos = [("ib", "ib", "avdd", 10, 0.5, 4), ("vref", "ib", "avdd", 10, 0.5, 4),
            ("nbias", "ib", "avdd", 10, 0.5, 4), ("nsense", "nsense", "avdd", 10, 0.5, 4),
            ("cmc", "nsense", "avdd", 10, 0.5, 4), ("enb", "en", "avdd", 1, 0.13, 1),
            ("ib", "en", "avdd", 1, 0.13, 1), ("cmc", "en", "avdd", 1, 0.13, 1)]
    x = place_row(d, "pmos", pmos, px0 + 1.0, y)
    d.box("NWell", px0 - 1.0, y - 4.9, x - 0.5, y + 4.0)
    taps(d, "ntap1", px0 + 1.0, x - 2.0, y - 3.6, "avdd", px0 - 0.6)
    # resistors: the 200 kohm sense pair from one 0.5 um strip, the reference string
    # (five r1 units and a 3 kohm part, 408 um in all) from the 2 um r1 strip
    ry = y - 34.0
    x = resistor(d, x + 2.0, ry, 0.5, [32.75] * 12, 2.0, "op", "sense")
    x = resistor(d, x + 2.0, ry, 0.5, [32.75] * 12, 2.0, "on", "sense")
    x = resistor(d, x + 3.0, ry, 2.0, [34.0] * 12, 3.5, "vref", "src3")
    # the two 0.1 pf sense capacitors, top plates on sense
    x = mim(d, x + 6.0, y - 12.0, 8.0, "sense", "op")
    x = mim(d, x + 6.0, y - 12.0, 8.0, "sense", "on")
    d.finish(["op", "on", "cmc", "ib", "en", "avdd", "avss"])
    write(d)


def group(d, kind, devices, x, y, bulk):
    """A row of devices of one kind with their ties: ptap1 under an nmos row, ntap1 under a pmos
    row in one well. The ties' stub sits at x + 0.4, the devices start at x + 1.6. Returns the
    x after the group."""
    end = place_row(d, kind, devices, x + 1.6, y)
    if kind == "pmos":
        d.box("NWell", x + 0.6, y - 4.9, end - 0.5, y + 5.0)
        taps(d, "ntap1", x + 1.6, end - 2.0, y - 3.6, bulk, x + 0.4)
    else:
        taps(d, "ptap1", x + 1.6, end - 2.0, y - 3.5, bulk, x + 0.4)
    return end + 1.0


def amp():
    """The amplifier along one metal2 channel, left to right: the feed-forward capacitor pair,
    the tail and the bias mirrors, the input pair in its own well (dummy, p n n p p n n p,
    dummy), the replica and bias diodes, the first-stage loads and bleeds in the pair's order,
    the two 40 kohm resistors, the output nmos and cascodes of both sides side by side, the
    miller pair, the output pmos and their trims, the 200 kohm feed-forward bias resistors,
    the cascode resistor and the power-down switches. The first stage's nets d1, d2, mid and
    tail run over the shortest stretch, since their capacitance costs bandwidth."""
    ly = pya.Layout()
    ly.dbu = 0.001
    d = Drawing(ly, "amp")
    # d1 lies beside casp and op, d2 beside on and casn, so each couples only the way cc does
    nets = ["xp", "xn", "tail", "ib", "avdd", "en", "enb", "nbleed", "vcas", "vcasd", "mid", "src",
            "avss", "sw", "vrepc", "vbp", "cmc", "gfp", "casp", "d1", "op", "on", "d2", "casn",
            "gfn"]
    for k, net in enumerate(nets):
        d.track(net, -k * TRACK_PITCH)
    y = -(len(nets) - 1) * TRACK_PITCH - 8.0
    # feed-forward capacitor pair, top plates on the source gates
    x = mim(d, 4.0, y - 64.0, 60.0, "gfp", "xn")
    x = mim(d, x + 4.0, y - 64.0, 60.0, "gfn", "xp") + 1.0
    # tail in two halves, the ib diode, its copies and the enable inverter's pmos
    x = group(d, "pmos", [("tail", "ib", "avdd", 100, 0.5, 40), ("tail", "ib", "avdd", 100, 0.5, 40),
                          ("ib", "ib", "avdd", 10, 0.5, 4), ("vcas", "ib", "avdd", 10, 0.5, 4),
                          ("nbleed", "ib", "avdd", 10, 0.5, 4), ("ib", "en", "avdd", 1, 0.13, 1),
                          ("enb", "en", "avdd", 1, 0.13, 1)], x, y, "avdd") + 2.0
    # input pair, common centroid, with a shorted dummy at each end, in a well on tail
    p, n = ("d1", "xp", "tail", 40, 0.5, 16), ("d2", "xn", "tail", 40, 0.5, 16)
    dm = ("tail", "tail", "tail", 2.5, 0.5, 1)
    x = group(d, "pmos", [dm, p, n, n, p, p, n, n, p, dm], x, y, "tail") + 2.0
    # the replica, bias diodes and pull-downs, the first-stage loads and bleeds in the pair's
    # order, their resistors, then the output sinks and cascodes of both sides side by side
    lp, ln = ("d1", "mid", "src", 10, 1, 2), ("d2", "mid", "src", 10, 1, 2)
    bp, bn = ("d1", "nbleed", "src", 12, 6, 2), ("d2", "nbleed", "src", 12, 6, 2)
    x = group(d, "nmos", [("vrepc", "mid", "src", 23, 1, 5), ("vbp", "vcas", "vrepc", 17, 0.3, 4),
                          ("nbleed", "nbleed", "src", 4, 6, 1), ("vcasd", "vcasd", "src", 4, 0.3, 1),
                          ("enb", "en", "avss", 0.5, 0.13, 1), ("mid", "enb", "src", 1, 0.13, 1),
                          ("vcas", "enb", "src", 1, 0.13, 1), ("nbleed", "enb", "src", 1, 0.13, 1),
                          lp, ln, ln, lp, bp, bn, bn, bp], x, y, "avss")
    # 40 kohm first-stage resistors, four 38.75 um strips of the 1 um strip each
    x = resistor(d, x + 1.0, y - 40.0, 1.0, [38.75] * 4, 2.5, "d1", "mid")
    x = resistor(d, x + 1.0, y - 40.0, 1.0, [38.75] * 4, 2.5, "d2", "mid")
    # the 50 ff caps across them that damp the first stage's common-mode loop
    x = mim(d, x + 4.0, y - 12.0, 5.8, "d1", "mid")
    x = mim(d, x + 4.0, y - 12.0, 5.8, "d2", "mid") + 1.0
    x = group(d, "nmos", [("casp", "d1", "src", 115, 1, 23), ("casn", "d2", "src", 115, 1, 23),
                          ("casp", "d1", "src", 115, 1, 23), ("casn", "d2", "src", 115, 1, 23),
                          ("op", "vcas", "casp", 85, 0.3, 17), ("on", "vcas", "casn", 85, 0.3, 17),
                          ("op", "vcas", "casp", 85, 0.3, 17), ("on", "vcas", "casn", 85, 0.3, 17)],
              x, y, "avss")
    # miller pair
    x = mim(d, x + 4.0, y - 12.0, 6.0, "d1", "op")
    x = mim(d, x + 4.0, y - 12.0, 6.0, "d2", "on") + 1.0
    # output sources of both sides side by side, their trims, the replica diode, pull-ups
    x = group(d, "pmos", [("op", "gfp", "avdd", 90, 0.5, 36), ("on", "gfn", "avdd", 90, 0.5, 36),
                          ("op", "gfp", "avdd", 90, 0.5, 36), ("on", "gfn", "avdd", 90, 0.5, 36),
                          ("op", "gfp", "avdd", 90, 0.5, 36), ("on", "gfn", "avdd", 90, 0.5, 36),
                          ("op", "gfp", "avdd", 90, 0.5, 36), ("on", "gfn", "avdd", 90, 0.5, 36),
                          ("op", "cmc", "avdd", 30, 0.5, 12), ("on", "cmc", "avdd", 30, 0.5, 12),
                          ("vbp", "vbp", "avdd", 42.5, 0.5, 17), ("vbp", "en", "avdd", 1, 0.13, 1),
                          ("gfp", "en", "avdd", 1, 0.13, 1), ("gfn", "en", "avdd", 1, 0.13, 1),
                          ("op", "en", "avdd", 1, 0.13, 1), ("on", "en", "avdd", 1, 0.13, 1)],
              x, y, "avdd")
    # 200 kohm feed-forward bias resistors, twelve 32.75 um strips of the 0.5 um strip each
    x = resistor(d, x + 1.0, y - 34.0, 0.5, [32.75] * 12, 2.0, "vbp", "gfp")
    x = resistor(d, x + 1.0, y - 34.0, 0.5, [32.75] * 12, 2.0, "vbp", "gfn")
    # the cascode resistor, four 29 um strips of the 2 um strip, and the power-down switches
    x = resistor(d, x + 1.0, y - 34.0, 2.0, [29.0] * 4, 3.5, "vcas", "vcasd") + 2.0
    x = group(d, "nmos", [("src", "en", "sw", 50, 0.13, 10), ("sw", "en", "avss", 50, 0.13, 10)],
              x, y, "avss")
    d.finish(["xp", "xn", "op", "on", "cmc", "ib", "en", "avdd", "avss"])
    write(d)


for build in (sabnet, cmfb, amp):
    build()
