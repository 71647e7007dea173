import os
import re
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev PCells

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
out = sys.argv[1] if len(sys.argv) > 1 else os.path.join(root, "build", "layout")

layers = {
    "activ": (1, 0), "psd": (14, 0), "nwell": (31, 0), "poly": (5, 0), "cont": (6, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0),
}
cut_above = {"m1": "v1", "m2": "v2", "m3": "v3", "m4": "v4"}
metal_number = {"m1": 8, "m2": 10, "m3": 30, "m4": 50, "m5": 67}

# device frame: active from y = 0 up to the finger width, rail side below,
# gate bar and drain bar above (towards the channel)
gate_left = -0.35
a_bar = (-0.74, -0.45)
b_bar = (0.45, 0.74)
rail_band = (-1.5, -1.0)
track_pitch = 0.5
column_gap = 0.75
well_gap = 1.8
shared_gap = 2.5
tier_gap = 3.4


def snap(value):
    return round(value / 0.005) * 0.005


def strip_pitch(finger, l):
    # under 0.3 um the PCell widens the active under each contact (dog bone)
    return l + (0.38 if finger >= 0.3 else 0.44)


def width(device):
    return 0.3 + device["ng"] * strip_pitch(device["w"] / device["ng"], device["l"])


def finger_height(*devices):
    return max([0.3] + [d["w"] / d["ng"] for d in devices if d])


def other(kind):
    return "p" if kind == "n" else "n"


class Cell:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.name = name
        self.tiers = []
        self.rails = []
        self.risers = []

    def box(self, layer, x1, y1, x2, y2, trans=None):
        b = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        if trans is not None:
            b = trans * b
        self.cell.shapes(self.layout.layer(*layers[layer])).insert(b)

    def via(self, lower, x, y, trans=None):
        self.box(cut_above[lower], x - 0.095, y - 0.095, x + 0.095, y + 0.095, trans)

    def label(self, metal, net, x, y):
        number = metal_number[metal]
        self.cell.shapes(self.layout.layer(number, 25)).insert(db.DText(net, db.DTrans(db.DVector(x, y))))
        self.cell.shapes(self.layout.layer(number, 2)).insert(db.DBox(x - 0.08, y - 0.08, x + 0.08, y + 0.08))

    def tier(self, bottom, rows, gap, tracks, first=-1.0, pitch=track_pitch):
        # a tier whose bottom row is of the same kind as the row below shares its rail
        if self.tiers:
            below = self.tiers[-1]
            y = below.top + (shared_gap if below.kinds[1] == bottom else tier_gap)
        else:
            y = 0
        tier = Tier(self, y, bottom, rows, gap, tracks, first, pitch)
        self.tiers.append(tier)
        return tier

    def riser(self, net, x):
        self.risers.append((net, x))

    def strap(self, net, x):
        # via stacks from every rail of the net under x, joined on Metal4
        ys = [y for n, y, x1, x2 in self.rails if n == net and x1 <= x <= x2]
        for y in ys:
            for metal in ("m1", "m2", "m3"):
                self.via(metal, x, y)
                if metal != "m1":
                    self.box(metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.box("m4", x - 0.25, min(ys) - 0.25, x + 0.25, max(ys) + 0.25)


# a row of one kind at the bottom and a flipped row of the other kind on top,
# their gate and drain bars facing each other across the gap; Metal3 tracks
# run at a fixed pitch from first over the whole tier ("a|b" puts nets on one
# track side by side, "n<" and "n>" take the left and right part of a net,
# "-" leaves a track empty)
class Tier:

    def __init__(self, cell, y, bottom, rows, gap, tracks, first, pitch):
        self.cell = cell
        self.y = y
        self.kinds = (bottom, other(bottom))
        self.rows = rows
        self.stubs = []
        self.anchors = []
        self.tracks = {}
        for i, entry in enumerate(tracks):
            for net in entry.split("|"):
                if net != "-":
                    if net in self.tracks:
                        raise ValueError(f"{cell.name}: two tracks for {net}")
                    self.tracks[net] = snap(y + first + i * pitch)
        self.top = y + rows[bottom] + gap + rows[self.kinds[1]]

    def row(self, kind, mirror=False):
        if kind == self.kinds[0]:
            return Row(self, kind, self.y, False, mirror)
        return Row(self, kind, self.top, True, mirror)

    def track(self, net, x):
        side = net + ("<" if x < 0 else ">")
        if side in self.tracks:
            return side, self.tracks[side]
        if net in self.tracks:
            return net, self.tracks[net]
        raise KeyError(f"{self.cell.name}: no track for {net} at x = {x:.3f}")


class Row:
    def __init__(self, tier, kind, y, flip, mirror):
        self.tier = tier
        self.cell = tier.cell
        self.kind = kind
        if mirror:
            orient = db.DCplxTrans(1, 180, not flip, 0, 0)
        else:
            orient = db.DCplxTrans(1, 0, flip, 0, 0)
        self.trans = db.DCplxTrans(db.DVector(0, y)) * orient

    def point(self, x, y):
        return self.trans * db.DPoint(x, y)

    def pcell(self, x, w, l, ng, t):
        model = "sg13_lv_nmos" if self.kind == "n" else "sg13_lv_pmos"
        pcell = self.cell.layout.create_cell(self.kind + "mos", "SG13_dev",
                                             {"model": model, "w": w * 1e-6, "l": l * 1e-6, "ng": ng})
        self.cell.cell.insert(db.DCellInstArray(pcell.cell_index(), t * db.DCplxTrans(db.DVector(x, 0))))
        finger = w / ng
        strips = [x + 0.15 + i * strip_pitch(finger, l) for i in range(ng + 1)]
        gate_start = 0.19 if finger >= 0.3 else 0.22
        return strips, [s + gate_start for s in strips[:-1]], max(finger, 0.3)

    def mos(self, x, w, l, g, a, b, ng=1, rail=None, every=False, swap=False, up=False):
        # a takes the even strips and b the odd ones (swapped with swap). A net
        # on the rail runs down to it, a net starting with "." stays on Metal1
        # below the active for a jog to the next device, b is barred above the
        # active and a below it, or with up = True contacted above the active strip
        # by strip. every = True contacts the gate at both ends and lands every
        # strip, so that a device on the axis loads both halves alike. A device
        # shorter than its row sits against the channel, with its rail strips
        # lengthened.
        cell = self.cell
        top = max(w / ng, 0.3)
        lift = self.tier.rows[self.kind] - top
        t = self.trans * db.DCplxTrans(db.DVector(0, lift))
        strips, gates, top = self.pcell(x, w, l, ng, t)
        a_strips, b_strips = (strips[1::2], strips[0::2]) if swap else (strips[0::2], strips[1::2])

        # gate bar, contact left of the active or over a long first finger
        contacts = [gates[0] + l / 2 if l >= 0.6 else x + gate_left]
        if every:
            contacts.append(strips[-1] + 0.15 - gate_left)
        cell.box("poly", min(contacts[0] - 0.15, gates[0]), top + 0.10, max(contacts[-1] + 0.15, gates[-1] + l),
                 top + 0.28, t)
        for contact in contacts:
            cell.box("poly", contact - 0.15, top + 0.10, contact + 0.15, top + 0.40, t)
            cell.box("cont", contact - 0.08, top + 0.17, contact + 0.08, top + 0.33, t)
            cell.box("m1", contact - 0.165, top + 0.105, contact + 0.165, top + 0.395, t)
            self.stub(g, contact, top + 0.25, t)

        for net, group, below in ((a, a_strips, True), (b, b_strips, False)):
            if net == rail:
                for s in group:
                    cell.box("m1", s - 0.08, rail_band[1] - lift, s + 0.08, top, t)
            elif net.startswith("."):
                for s in group:
                    cell.box("m1", s - 0.08, a_bar[0], s + 0.08, top, t)
                cell.box("m1", group[0] - 0.145, a_bar[0], group[-1] + 0.145, a_bar[1], t)
            elif below and up:
                for s in group:
                    cell.box("m1", s - 0.08, 0, s + 0.08, top + b_bar[0], t)
                    cell.box("m1", s - 0.145, top + b_bar[0], s + 0.145, top + b_bar[1], t)
                    self.stub(net, s, top + sum(b_bar) / 2, t)
            elif below:
                for s in group:
                    cell.box("m1", s - 0.08, a_bar[1], s + 0.08, top, t)
                cell.box("m1", group[0] - 0.145, a_bar[0], group[-1] + 0.145, a_bar[1], t)
                for s in group if every else group[:1]:
                    self.stub(net, s, sum(a_bar) / 2, t)
            else:
                for s in group:
                    cell.box("m1", s - 0.08, 0, s + 0.08, top + b_bar[0], t)
                cell.box("m1", group[0] - 0.145, top + b_bar[0], group[-1] + 0.145, top + b_bar[1], t)
                for s in group if every else group[:1]:
                    self.stub(net, s, top + sum(b_bar) / 2, t)
        return {"strips": strips, "end": strips[-1] + 0.15}

    def jog(self, x1, x2, height):
        # Metal1 link below the active between two strips of a series stack
        lift = self.tier.rows[self.kind] - max(height, 0.3)
        self.cell.box("m1", x1 - 0.145, lift + a_bar[0], x2 + 0.145, lift + a_bar[1], self.trans)

    def dummy(self, x, w, l):
        # gate and both sides on the rail, so LVS drops it as a shorted device
        cell = self.cell
        lift = self.tier.rows[self.kind] - max(w, 0.3)
        t = self.trans * db.DCplxTrans(db.DVector(0, lift))
        strips, gates, top = self.pcell(x, w, l, 1, t)
        for s in strips:
            cell.box("m1", s - 0.08, rail_band[1] - lift, s + 0.08, top, t)
        middle = gates[0] + l / 2
        cell.box("poly", gates[0], -0.95, gates[0] + l, 0, t)
        cell.box("cont", middle - 0.08, -0.88, middle + 0.08, -0.72, t)
        cell.box("m1", middle - 0.13, rail_band[1] - lift, middle + 0.13, -0.67, t)

    def stub(self, net, x, y, t):
        p = t * db.DPoint(x, y)
        self.cell.via("m1", p.x, p.y)
        self.tier.stubs.append((net, p.x, p.y))

    def supply(self, net, x1, x2, rail=True):
        # rail over a substrate or well tie; rail = False draws only the well
        cell, t = self.cell, self.trans
        middle = sum(rail_band) / 2
        if rail:
            cell.box("m1", x1, rail_band[0], x2, rail_band[1], t)
            cell.box("activ", x1 + 0.07, rail_band[0] + 0.07, x2 - 0.07, rail_band[1] - 0.07, t)
            n = int((x2 - x1 - 0.44) / 0.42)
            start = (x1 + x2) / 2 - n * 0.21
            for i in range(n + 1):
                cell.box("cont", start + i * 0.42 - 0.08, middle - 0.08, start + i * 0.42 + 0.08, middle + 0.08, t)
            if self.kind == "n":
                cell.box("psd", x1 + 0.04, rail_band[0] + 0.04, x2 - 0.04, rail_band[1] - 0.04, t)
            p1, p2 = self.point(x1, middle), self.point(x2, middle)
            cell.rails.append((net, p1.y, min(p1.x, p2.x), max(p1.x, p2.x)))
        if self.kind == "p":
            cell.box("nwell", x1 - 0.17, rail_band[0] - 0.17, x2 + 0.17, self.tier.rows["p"] + 0.31, t)


def route(cell):
    # stubs on Metal2 to their tracks, tracks on Metal3, risers between tiers
    # on Metal4
    spans = {}
    for index, tier in enumerate(cell.tiers):
        landed = []
        segments = []
        for net, x, y in tier.stubs:
            key, ty = tier.track(net, x)
            lo, hi = min(y, ty) - 0.145, max(y, ty) + 0.145
            if hi - lo < 0.76:
                # short stubs grow over their own pin to the minimum Metal2 area
                if y > ty:
                    hi = lo + 0.76
                else:
                    lo = hi - 0.76
            cell.box("m2", x - 0.1, lo, x + 0.1, hi)
            segments.append((net, x, lo, hi))
            near = [(ox, olo, ohi) for n, ox, olo, ohi in landed if n == key and abs(x - ox) < 0.41]
            if near:
                # a close pin of the same net shares the via, and the stubs are joined
                ox, olo, ohi = near[0]
                cell.box("m2", min(x, ox) - 0.1, max(lo, olo), max(x, ox) + 0.1, min(hi, ohi))
            else:
                cell.via("m2", x, ty)
                landed.append((key, x, lo, hi))
            spans.setdefault((index, key), []).append(x)
        for net, x in tier.anchors:
            key, ty = tier.track(net, x)
            spans.setdefault((index, key), []).append(x)
        for i, (n1, x1, lo1, hi1) in enumerate(segments):
            for n2, x2, lo2, hi2 in segments[i + 1:]:
                if n1 != n2 and abs(x1 - x2) < 0.41 and lo1 < hi2 + 0.21 and lo2 < hi1 + 0.21:
                    raise ValueError(f"{cell.name}: stubs of {n1} and {n2} meet at x = {x1:.3f}")

    columns = []
    for net, x in cell.risers:
        ys = []
        for index, tier in enumerate(cell.tiers):
            try:
                key, ty = tier.track(net, x)
            except KeyError:
                continue
            if (index, key) in spans:
                ys.append(ty)
                spans[(index, key)].append(x)
                cell.via("m3", x, ty)
        if len(ys) < 2:
            raise ValueError(f"{cell.name}: riser of {net} reaches {len(ys)} tier")
        lo, hi = min(ys) - 0.145, max(ys) + 0.145
        for other_net, ox, olo, ohi in columns:
            if other_net != net and abs(ox - x) < 0.41 and lo < ohi + 0.21 and olo < hi + 0.21:
                raise ValueError(f"{cell.name}: risers of {net} and {other_net} meet at x = {x:.3f}")
        columns.append((net, x, lo, hi))
        cell.box("m4", x - 0.1, lo, x + 0.1, hi)

    trunks = {}
    for (index, key), xs in spans.items():
        lo, hi = min(xs), max(xs)
        if hi - lo < 0.6:
            lo, hi = (lo + hi) / 2 - 0.3, (lo + hi) / 2 + 0.3
        y = cell.tiers[index].tracks[key]
        cell.box("m3", lo - 0.145, y - 0.1, hi + 0.145, y + 0.1)
        for (other_key, oy), (olo, ohi) in trunks.items():
            if abs(oy - y) < 0.3 and lo < ohi + 0.5 and olo < hi + 0.5:
                raise ValueError(f"{cell.name}: tracks of {key} and {other_key} meet at y = {y:.3f}")
        trunks[(key, y)] = (lo, hi)
    return {(key.rstrip("<>"), y): span for (key, y), span in trunks.items()}


def ports(name):
    text = open(os.path.join(root, "spice", name + ".sp")).read()
    return re.search(r"^\.subckt\s+" + name + r"\s+(.*)$", text, re.M | re.I).group(1).split()


def label_ports(cell, trunks):
    for net in ports(cell.name):
        on_track = [(lo, y) for (n, y), (lo, hi) in trunks.items() if n == net]
        on_rail = [((x1 + x2) / 2, y) for n, y, x1, x2 in cell.rails if n == net]
        if on_track:
            cell.label("m3", net, *min(on_track))
        else:
            cell.label("m1", net, *on_rail[0])


def place(tier, x, columns, mirror=False):
    # columns of an n and a p device side by side from x outwards; returns
    # each column's start and the end of the last
    starts = []
    for column in columns:
        starts.append(x)
        step = 0
        for kind in ("n", "p"):
            device = column.get(kind)
            if device:
                tier.row(kind, mirror).mos(x, **device)
                step = max(step, width(device))
        x += max(step, column.get("width", 0)) + column_gap
    return starts, x - column_gap


def draw_front(layout):
    cell = Cell(layout, "front")
    launch = launch_tier(cell)
    gate = clk_tier(cell)
    arbiter = mutex_tier(cell)
    half = max(launch["half"], gate["half"], arbiter["half"]) + 0.5

    # vss between the launch and the clk gate and on top, vdd between the clk
    # gate and the mutex; the two vss rails are joined at both edges
    low, middle, high = cell.tiers
    middle.row("n").supply("vss", -half, half)
    middle.row("p").supply("vdd", -half, half)
    high.row("p").supply("vdd", -half, half, rail=False)
    high.row("n").supply("vss", -half, half)
    for x in (-half + 0.3, half - 0.3):
        cell.strap("vss", x)

    for net, x in launch["risers"] + gate["risers"] + arbiter["risers"]:
        cell.riser(net, x)
    label_ports(cell, route(cell))
    return cell


def launch_tier(cell):
    drive_n = dict(w=0.6, l=0.13, ng=1)
    drive_p = dict(w=1.6, l=0.13, ng=1)
    ln_n = dict(w=3.0, l=0.13, ng=2)
    ln_p = dict(w=12.0, l=0.13, ng=8)
    chain_p = dict(w=1.6, l=0.8, ng=2)
    chain_n = dict(w=0.5, l=0.13, ng=1)

    rows = {"n": finger_height(drive_n, ln_n, chain_n), "p": finger_height(drive_p, ln_p, chain_p)}
    tier = cell.tier("p", rows, 2.0, ["-"] * 7 + ["ln", "so|ro", "drive", "-", "clk_b"])

    # ln driver on the axis
    tier.row("n").mos(-width(ln_n) / 2, g="drive", a="vss", b="ln", rail="vss", every=True, **ln_n)
    tier.row("p").mos(-width(ln_p) / 2, g="drive", a="vrail", b="ln", rail="vrail", every=True, **ln_p)

    # predriver to the left, its pull-down beside the narrow ln nmos. On the
    # sense side the tie offset came out 0.18 mV lower than on the reference side.
    _, n_end = place(tier, width(ln_n) / 2 + column_gap + 0.5, [
        dict(n=dict(g="clk_b", a="vss", b="drive", rail="vss", **drive_n))], mirror=True)
    _, p_end = place(tier, width(ln_p) / 2 + column_gap + 0.5, [
        dict(p=dict(g="clk_b", a="vrail", b="drive", rail="vrail", **drive_p))], mirror=True)
    # The stage-1 columns stay 6.1 um out, where the shifter left them. Pulled in
    # to 4.6 um they sat under the clk tier's unmirrored wiring, the tie offset
    # doubled and the crossing's sigma rose from about 4.9 to 5.9 mV.
    reach = max(n_end, p_end, 5.81) + 0.3
    tier.row("p").supply("vrail", -reach, reach)

    # stage-1 pmos in its own well with a dummy at each end, reset nmos across
    # the channel with its drain over the pmos drain
    finger = chain_p["w"] / chain_p["ng"]
    step = strip_pitch(finger, chain_p["l"])
    well = reach + 0.17 + well_gap + 0.17
    x = well + 0.2 + step
    end = x + width(chain_p) - 0.3 + step + 0.5
    for supply, out, mirror in (("vsense", "so", True), ("vlow_int", "ro", False)):
        nrow, prow = tier.row("n", mirror), tier.row("p", mirror)
        prow.dummy(x - step, finger, chain_p["l"])
        prow.mos(x, g="ln", a=supply, b=out, rail=supply, **chain_p)
        prow.dummy(x + width(chain_p) - 0.3, finger, chain_p["l"])
        nrow.mos(x + 0.67, g="ln", a="vss", b=out, rail="vss", **chain_n)
        prow.supply(supply, well, end)

    chain = x + 0.15 + step
    return {"half": end, "risers": [("so", -chain), ("ro", chain)]}


def clk_tier(cell):
    stack_p = dict(w=1.5, l=0.13, ng=1)
    stack_n = dict(w=0.8, l=0.13, ng=1)
    start_p = dict(w=0.3, l=0.13, ng=1)
    keeper_p = dict(w=0.2, l=1.0, ng=1)
    keeper_n = dict(w=0.2, l=1.0, ng=1)
    out_p = dict(w=1.6, l=0.13, ng=2)
    out_n = dict(w=0.8, l=0.13, ng=2)
    clk_inv_p = dict(w=0.6, l=0.13, ng=1)
    clk_inv_n = dict(w=0.3, l=0.13, ng=1)
    lnb_p = dict(w=1.0, l=0.13, ng=2)
    lnb_n = dict(w=1.0, l=0.13, ng=2)
    precharge_p = dict(w=0.6, l=0.13, ng=1)
    set_n = dict(w=1.0, l=0.3, ng=1)

    rows = {"n": finger_height(stack_n, keeper_n, out_n, clk_inv_n, lnb_n, set_n),
            "p": finger_height(stack_p, start_p, keeper_p, out_p, clk_inv_p, lnb_p, precharge_p)}
    tier = cell.tier("n", rows, 2.0, ["-", "-", "-", "go", "so|n2<|n1<|n2>|n1>|ro", "clk_pre", "xa|ln|clk_b|xb",
                                      "gb_b|clk|ga_b", "lnb", "start"], first=-0.55)

    # output inverter on the axis, keeper and lnb inverter to its left, clk
    # inverter and start pmos to its right
    tier.row("n").mos(-width(out_n) / 2, g="clk_pre", a="vss", b="clk", rail="vss", every=True, **out_n)
    tier.row("p").mos(-width(out_p) / 2, g="clk_pre", a="vdd", b="clk", rail="vdd", every=True, **out_p)
    inner = width(out_p) / 2 + column_gap + 0.5
    left, left_end = place(tier, inner, [
        dict(n=dict(g="clk", a="vss", b="clk_pre", rail="vss", **keeper_n),
             p=dict(g="clk", a="vdd", b="clk_pre", rail="vdd", **keeper_p)),
        dict(n=dict(g="ln", a="vss", b="lnb", rail="vss", **lnb_n),
             p=dict(g="ln", a="vdd", b="lnb", rail="vdd", **lnb_p))], mirror=True)
    right, right_end = place(tier, inner, [
        dict(n=dict(g="clk", a="vss", b="clk_b", rail="vss", **clk_inv_n),
             p=dict(g="clk", a="vdd", b="clk_b", rail="vdd", **clk_inv_p)),
        dict(p=dict(g="start", a="vdd", b="clk_pre", rail="vdd", **start_p))])

    # the two stacks mirror each other with n1 and n2 swapped, so both latch
    # nodes, and xa and xb, see equal loads; their inner nodes jog on Metal1,
    # and each latch node gate rises on its own to the mutex
    x = max(left_end, right_end) + column_gap
    risers = [("clk_b", right[0] + 0.66), ("ln", -left[1] - gate_left)]
    for side, mirror in (("1", True), ("2", False)):
        near, far = ("n1", "n2") if side == "1" else ("n2", "n1")
        request, grant_b, shifted = ("xa", "gb_b", "so") if side == "1" else ("xb", "ga_b", "ro")
        starts, end = place(tier, x, [
            dict(n=dict(g=near, a=".s" + side, b="clk_pre", swap=True, **stack_n),
                 p=dict(g=request, a=".p" + side, b="clk_pre", swap=True, **stack_p)),
            dict(n=dict(g=far, a=".s" + side, b=".t" + side, **stack_n),
                 p=dict(g=grant_b, a=".p" + side, b="vdd", rail="vdd", **stack_p)),
            dict(n=dict(g="go", a=".t" + side, b="vss", rail="vss", **stack_n)),
            dict(n=dict(g=shifted, a="vss", b=request, rail="vss", **set_n),
                 p=dict(g="lnb", a="vdd", b=request, rail="vdd", **precharge_p))], mirror)
        nrow, prow = tier.row("n", mirror), tier.row("p", mirror)
        pitch = strip_pitch(stack_n["w"], stack_n["l"])
        nrow.jog(starts[0] + 0.15 + pitch, starts[1] + 0.15, stack_n["w"])
        nrow.jog(starts[1] + 0.15 + pitch, starts[2] + 0.15, stack_n["w"])
        prow.jog(starts[0] + 0.15 + strip_pitch(stack_p["w"], stack_p["l"]), starts[1] + 0.15, stack_p["w"])
        sign = -1 if mirror else 1
        shifter = starts[3] + 0.15 + strip_pitch(set_n["w"], set_n["l"])
        risers += [(near, sign * (starts[0] + gate_left)), (far, sign * (starts[1] + gate_left)),
                   (request, sign * (shifter - 0.6))]
    return {"half": end, "risers": risers}


def mutex_tier(cell):
    request_p = dict(w=1.5, l=0.13, ng=2)
    request_n = dict(w=4.4, l=0.13, ng=2)
    latch_p = dict(w=4.8, l=0.13, ng=2)
    latch_n = dict(w=4.0, l=0.2, ng=2)
    filter_p = dict(w=0.8, l=0.13, ng=2)
    filter_n = dict(w=0.4, l=0.13, ng=1)
    inv_p = dict(w=0.6, l=0.13, ng=1)
    inv_n = dict(w=0.3, l=0.13, ng=1)
    mask_p = dict(w=1.6, l=0.13, ng=1)
    mask_n = dict(w=0.6, l=0.13, ng=1)

    rows = {"n": finger_height(request_n, latch_n, filter_n, inv_n, mask_n),
            "p": finger_height(request_p, latch_p, filter_p, inv_p, mask_p)}
    tier = cell.tier("p", rows, 2.0, ["-"] * 7 + ["gb_b|n1<|n2>|ga_b", "r1|r2", "-", "xa|n2<|n1>|xb", "gb|ga",
                                                  "s1|s2"])

    # latch innermost, then request, filter, request mask and grant inverter;
    # each half carries the filter of the other half's grant, beside the mask it drives
    risers = []
    for side, mirror in (("1", True), ("2", False)):
        n, n_other, s, r = "n" + side, "n" + ("2" if side == "1" else "1"), "s" + side, "r" + side
        grant, request = ("gb", "xa") if side == "1" else ("ga", "xb")
        starts, end = place(tier, 0.7, [
            dict(n=dict(g=n_other, a=s, b=n, up=True, **latch_n),
                 p=dict(g=n_other, a="vdd", b=n, rail="vdd", **latch_p)),
            dict(n=dict(g=r, a="vss", b=s, rail="vss", **request_n),
                 p=dict(g=r, a="vdd", b=n, rail="vdd", **request_p)),
            dict(n=dict(g=n_other, a="vss", b=grant, rail="vss", **filter_n),
                 p=dict(g=n_other, a=grant, b=n, up=True, **filter_p)),
            dict(n=dict(g=grant, a="vss", b=r, rail="vss", **mask_n),
                 p=dict(g=grant, a="vdd", b=".m" + side, rail="vdd", **mask_p)),
            dict(n=dict(g=request, a="vss", b=r, rail="vss", **mask_n),
                 p=dict(g=request, a=".m" + side, b=r, **mask_p)),
            dict(n=dict(g=grant, a="vss", b=grant + "_b", rail="vss", **inv_n),
                 p=dict(g=grant, a="vdd", b=grant + "_b", rail="vdd", **inv_p))], mirror)
        tier.row("p", mirror).jog(starts[3] + 0.15 + strip_pitch(mask_p["w"], mask_p["l"]), starts[4] + 0.15,
                                  mask_p["w"])
        sign = -1 if mirror else 1
        risers.append((grant + "_b", sign * (starts[5] - 0.65)))

    # each latch node has its drains on one track and the other node's gates on
    # the next, so both nodes change tracks at the axis on Metal4 with a Metal5
    # bridge, each the mirror image of the other except that the two bridges,
    # which must cross, stand one track apart
    low, high = tier.tracks["n1<"], tier.tracks["n1>"]
    middle = (low + high) / 2
    for net, x1, x2, bridge in (("n1", -1.05, 0.6, middle - track_pitch / 2),
                                ("n2", 1.05, -0.6, middle + track_pitch / 2)):
        crossover(cell, low, high, x1, x2, bridge)
        tier.anchors += [(net, x1), (net, x2)]
    return {"half": end, "risers": risers}


def crossover(cell, low, high, x1, x2, bridge):
    # up from (x1, low) and down from (x2, high) on Metal4, joined on Metal5
    for x, y in ((x1, low), (x2, high)):
        cell.via("m3", x, y)
        cell.via("m4", x, bridge)
        cell.box("m4", x - 0.1, min(y, bridge) - 0.15, x + 0.1, max(y, bridge) + 0.15)
    cell.box("m5", min(x1, x2) - 0.15, bridge - 0.1, max(x1, x2) + 0.15, bridge + 0.1)


def main():
    os.makedirs(out, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw_front(layout)
    layout.write(os.path.join(out, cell.name + ".gds"))


if __name__ == "__main__":
    main()
