# The CML latch `latch` (analog/latch.sp) drawn with klayout.db: the kit's PCells and the npn13G2 cell of
# sg13g2_pr.gds placed in rows, each row's terminals taken straight up on Metal2 to a Metal3 track of
# their net in the channel above the row (tracks that do not overlap share a level), and the tracks of
# one net in several channels joined by a Metal4 spine where they come out shortest. Run by `make layout`:
#   klayout -zz -r layout/latch.py   (KLAYOUT_PATH = the kit's klayout folder)
# Writes build/gds/latch.gds and doc/latch_layout.png.
import os
import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("latch")
L = {n: ly.layer(*ln) for n, ln in dict(
    act=(1, 0), poly=(5, 0), cont=(6, 0), m1=(8, 0), v1=(19, 0), m2=(10, 0), v2=(29, 0), m3=(30, 0), v3=(49, 0),
    m4=(50, 0), nwell=(31, 0), psd=(14, 0), m3t=(30, 25), m4t=(50, 25), m3p=(30, 2), m4p=(50, 2)).items()}
lib = pya.Layout()
lib.read(PDK + "/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
npn = ly.create_cell("npn13G2")
npn.copy_tree(lib.cell("npn13G2"))


def um(v):
    return int(round(v * 1000))


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(L[layer]).insert(pya.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))


def sq(cell, layer, x, y, w, h=None):
    h = w if h is None else h
    box(cell, layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)


def pcell(name, **p):
    return ly.create_cell(name, "SG13_dev", {k: str(v) for k, v in p.items()})


# A device: a wrapper cell with the PCell and its local contacts; terminals (x, y, net) in the wrapper,
# each a Via1 whose Metal2 goes up to the net's track.
class Dev:
    def __init__(self, name, cell, terms):
        self.name, self.cell, self.terms = name, cell, terms
        b = cell.bbox()
        self.x0, self.y0, self.x1, self.y1 = b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000


def shapes_of(cell, layer):
    return [s.bbox() for s in cell.begin_shapes_rec(ly.layer(*layer)) if not s.shape().is_text()] if False else \
        [it.shape().bbox().transformed(it.trans()) for it in cell.begin_shapes_rec(ly.layer(*layer)) if not it.shape().is_text()]


def mos(name, kind, w, l, ng, m, d, g, s, body=None):
    """A MOS of m x ng fingers (one PCell, w the total); strips alternate s d s ..., the gate on a poly bar below."""
    ww, nf = w * m, ng * m
    p = pcell(kind, w=f"{ww:.4g}u", l=f"{l:.4g}u", ng=nf)
    c = ly.create_cell("D_" + name)
    c.insert(pya.CellInstArray(p.cell_index(), pya.Trans()))
    wf = ww / nf
    strips = sorted({(b.left, b.right) for b in shapes_of(p, (8, 0)) if abs(b.height() / 1000 - wf) < 1e-3 and b.bottom == 0})
    gates = sorted({(b.left, b.right) for b in shapes_of(p, (5, 0))})
    terms = []
    for i, (a, b) in enumerate(strips):
        x = (a + b) / 2000
        yv = wf - 0.145
        box(c, "m1", x - 0.105, wf - 0.29, x + 0.105, wf + (0.19 if wf < 1 else 0))
        terms.append((x, yv, s if i % 2 == 0 else d))
    xg = strips[0][0] / 1000 + 0.08 - 0.65
    gx1 = gates[-1][1] / 1000
    box(c, "poly", xg - 0.15, -0.52, gx1, -0.18)
    for a, b in gates:
        box(c, "poly", a / 1000, -0.3, b / 1000, -0.1)
    sq(c, "cont", xg, -0.35, 0.16)
    box(c, "m1", xg - 0.145, -0.52 + 0.005, xg + 0.145, -0.18)
    terms.append((xg, -0.35, g))
    if kind == "pmos":
        box(c, "psd", xg - 0.4, -0.7, gx1 + 0.3, 0)
    return Dev(name, c, terms)


def res(name, kind, w, l, a, b):
    """A resistor laid on its side: end a at the left, end b at the right."""
    p = pcell(kind, w=f"{w:.4g}u", l=f"{l:.4g}u")
    c = ly.create_cell("D_" + name)
    c.insert(pya.CellInstArray(p.cell_index(), pya.Trans(pya.Trans.R90)))
    pins = sorted([b_.transformed(pya.Trans(pya.Trans.R90)) for b_ in shapes_of(p, (8, 2))], key=lambda q: q.left)
    terms = []
    for pin, net in zip(pins, (a, b)):
        x, y = pin.center().x / 1000, pin.center().y / 1000
        sq(c, "m1", x, y, 0.29, 0.29)
        terms.append((x, y, net))
    return Dev(name, c, terms)


def hbt(name, c_, b_, e_, flip=False):
    """An npn13G2 from sg13g2_pr.gds; its base and collector bars are carried out sideways, so that their Metal2
    runs 1.2 um from the emitter's, not beside it."""
    c = ly.create_cell("D_" + name)
    f = -1 if flip else 1
    c.insert(pya.CellInstArray(npn.cell_index(), pya.Trans(pya.Trans.M90 if flip else pya.Trans.R0)))
    box(c, "m1", f * 0.9, -1.26, f * 1.645, -1.02)
    sq(c, "m1", f * 1.5, -1.14, 0.29, 0.29)
    box(c, "m1", f * -0.9, 1.01, f * -1.645, 1.25)
    sq(c, "m1", f * -1.5, 1.13, 0.29, 0.29)
    return Dev(name, c, [(f * -1.5, 1.13, c_), (f * 1.5, -1.14, b_), (0.0, 0.0, e_, "m2")])


def held(d, i, w):
    """A trim switch in the place of the 2**i unit fingers it replaces, so that the row and the spines
    over it lie as with the units (their PCell's width read in a scratch layout)."""
    scratch = pya.Layout()
    scratch.technology_name = "sg13g2"
    units = scratch.create_cell("nmos", "SG13_dev", {"w": f"{0.5 * 2 ** i:.4g}u", "l": "0.13u", "ng": str(2 ** i)})
    merged = scratch.create_cell("nmos", "SG13_dev", {"w": f"{w:.4g}u", "l": "0.13u", "ng": str(1 + (i == 4))})
    d.x1 += max(0, units.bbox().width() - merged.bbox().width()) / 1000
    return d


def tap(name, kind, net):
    p = pcell(kind, w="1u", l="1u")
    c = ly.create_cell("D_" + name)
    c.insert(pya.CellInstArray(p.cell_index(), pya.Trans()))
    return Dev(name, c, [(0.5, 0.5, net)])


CLOCK = ["kp", "kn", "ck_p", "ck_n", "cbp", "cbn", "fp", "fn"]
DATA = ["mp", "mn", "q_p", "q_n", "em1", "em2", "d_p", "d_n"]
# The trim's cascode nodes carry a few uA after a code change: their tracks lie next to the row.
QUIET_NEAR = ["ut", "ud"]
FAST = DATA + ["tm", "ts", "xm", "ym", "xs", "ys"]
PAIR = {"mp": "mn", "mn": "mp", "q_p": "q_n", "q_n": "q_p"}
RAILS = ["vcc", "gnd", "vbn"]
GAP = 1.0
PITCH = 0.8


def place(rows, first):
    """x of each device: a row entry "@NAME" or "@NAME+dx" moves on to the left edge of a device placed in an
    earlier row (rows are placed in the order first, then the rest), so the rows line up with each other."""
    pos, placed = {}, {}
    for k in first + [k for k in range(len(rows)) if k not in first]:
        x, last, out = 0.0, 0.0, []
        for d in rows[k]:
            if isinstance(d, str):
                name, _, dx = d[1:].partition("+")
                x = max(x, pos[name] + float(dx or 0))
                continue
            if d.name.startswith("T"):
                last = x + d.x1 - d.x0
            elif x + d.x1 - d.x0 - last > 16 and not getattr(d, "well", False):
                t = tap(f"Ta{k}_{len(out)}", "ptap1", "gnd")
                out.append((t, x - t.x0))
                x += t.x1 - t.x0 + GAP
                last = x - GAP
            out.append((d, x - d.x0))
            pos[d.name] = x
            x += d.x1 - d.x0 + GAP
        placed[k] = out
    return [placed[k] for k in range(len(rows))]


def spines(placed):
    """x of the Metal4 spine of each net with terminals in several rows: where its tracks come out
    shortest, 3 pitches from the other fast lines' spines, one from the rest."""
    term = [(k, ox + t[0], t[2]) for k, row in enumerate(placed) for d, ox in row for t in d.terms]
    nets = {n for _, _, n in term}
    xs, used = {}, []
    for n in [n for n in CLOCK + FAST if n in nets] + sorted(nets - set(CLOCK + FAST + ["gnd"])) + ["gnd"]:
        ks = sorted({k for k, _, m in term if m == n})
        if len(ks) < 2:
            continue
        span = [(min(x for k, x, m in term if m == n and k == j), max(x for k, x, m in term if m == n and k == j)) for j in ks]
        cands = sorted({round(x + j * PITCH, 3) for _, x, m in term if m == n for j in range(-8, 9)},
                       key=lambda c: (sum(max(c, hi) - min(c, lo) for lo, hi in span), c))
        for sx in cands:
            if sx > 0 and all(abs(ux - sx) >= PITCH * (3 if (n in CLOCK and m in FAST) or (n in FAST and m in CLOCK) or
                                                       (n in DATA and m in DATA) else 1)
                              for ux, ulo, uhi, m in used if ulo <= ks[-1] and ks[0] <= uhi):
                break
        used.append((sx, ks[0], ks[-1], n))
        xs[n] = sx
    return xs


def build(rows, first):
    """rows: lists of Dev from the bottom up. Returns the tracks {net: [[channel, y, x0, x1]]}, the stubs and
    the spines. Tracks of one channel share a level where they do not overlap."""
    placed = place(rows, list(first))
    xs = spines(placed)
    y = 0.0
    tracks, stubs = {}, []
    for k, row in enumerate(placed):
        wells = []
        base = y - min(d.y0 for d, _ in row)
        top_y = base + max(d.y1 for d, _ in row)
        for d, ox in row:
            top.insert(pya.CellInstArray(d.cell.cell_index(), pya.Trans(pya.Vector(um(ox), um(base)))))
            for tx, ty, net, *on in d.terms:
                stubs.append((k, ox + tx, base + ty, net, bool(on)))
            if getattr(d, "well", False):
                wells.append((ox + d.x0, ox + d.x1))
        if wells:
            box(top, "nwell", min(a for a, _ in wells), base - 0.31, max(b for _, b in wells), base + 1.24)
        nets = sorted({s[3] for s in stubs if s[0] == k})

        def span(n):
            xt = [s[1] for s in stubs if s[0] == k and s[3] == n] + ([xs[n]] if n in xs else [])
            return max(xt) - min(xt)
        quiet = sorted((n for n in nets if n not in CLOCK + DATA + QUIET_NEAR + ["gnd"]), key=lambda n: n in RAILS)
        # the fast lines nearest their row; ground between clock and data lines, else on top
        clock = [n for n in CLOCK if n in nets]
        order = [n for n in QUIET_NEAR if n in nets] + clock + (["gnd"] if clock else [])
        data = [n for n in DATA if n in nets]
        for n in ("mp", "q_p"):  # of a pair, the side with the shorter track here takes the lower one
            if n in data and PAIR[n] in data and span(PAIR[n]) < span(n):
                i, j = data.index(n), data.index(PAIR[n])
                data[i], data[j] = data[j], data[i]
        order += data + quiet + ([] if clock else ["gnd"])
        levels, floor = [], 0
        for n in order:
            xt = [s[1] for s in stubs if s[0] == k and s[3] == n] + ([xs[n]] if n in xs else [])
            a, b = min(xt), max(max(xt), min(xt) + 0.5)
            def free(i):  # no overlap on the level; a pair's partner, or a rail, not on the next level over a data line
                near = [(c, d) for j in (i - 1, i + 1) if 0 <= j < len(levels) for c, d, m in levels[j]
                        if m == PAIR.get(n) or (n in RAILS and m in DATA)]
                return all(b + 0.8 < c or d + 0.8 < a for c, d, _ in (levels[i] if i < len(levels) else [])) and \
                    all(b < c or d < a for c, d in near)
            i = next(i for i in range(floor, len(levels) + 2) if free(i))
            while len(levels) <= i:
                levels.append([])
            levels[i].append((a, b, n))
            if n == "gnd":  # nothing shares a level below the shield with the clock lines
                floor = i + 1
            tracks.setdefault(n, []).append([k, top_y + 0.8 + i * PITCH, a, b])
        y = top_y + 0.8 + len(levels) * PITCH + 0.5
    return tracks, stubs, xs


def wire(tracks, stubs, xs):
    """Signal stubs, tracks and spines 0.2 um wide, the metals' least width (less area over the
    substrate); the rails' spines and the tracks that carry the supply current (vcc's, and gnd's under
    the tails) 0.6 um, their stubs 0.29 um."""
    for k, x, y, net, on_m2 in stubs:
        t = next(t for t in tracks[net] if t[0] == k)
        h = 0.145 if net in RAILS else 0.1
        if not on_m2:
            sq(top, "v1", x, y, 0.19)
            sq(top, "m2", x, y, 0.29)
        box(top, "m2", x - h, y, x + h, t[1] + 0.145)
        sq(top, "v2", x, t[1], 0.19)
    for n, ts in tracks.items():
        h = 0.3 if n in RAILS else 0.1
        if n in xs:
            lo, hi = min(t[1] for t in ts), max(t[1] for t in ts)
            box(top, "m4", xs[n] - h, lo - max(h, 0.15), xs[n] + h, hi + max(h, 0.15))
        for t in ts:
            h = 0.3 if n == "vcc" or (n == "gnd" and t[0] == 0) else 0.1
            box(top, "m3", t[2] - max(h, 0.15), t[1] - h, t[3] + max(h, 0.15), t[1] + h)
            if n in xs:
                sq(top, "v3", xs[n], t[1], 0.19)


def label(tracks, xs, ports):
    for n in ports:
        ts = tracks[n]
        if n in xs:
            x, y = xs[n], (min(t[1] for t in ts) + max(t[1] for t in ts)) / 2
            top.shapes(L["m4t"]).insert(pya.Text(n, pya.Trans(pya.Vector(um(x), um(y)))))
        else:
            t = ts[0]
            x, y = (t[2] + t[3]) / 2 if t[2] is not None else t[2], t[1]
            top.shapes(L["m3t"]).insert(pya.Text(n, pya.Trans(pya.Vector(um(x), um(y)))))


def latch_cell():
    """Rows from the bottom: tails; the clock buffer and followers at the clock end of the clock pairs'
    row, so kp and kn stay in one channel; then the CML cluster in short rows over its tails: degeneration,
    data pairs, hold pairs, loads with the trim's steering pair and the kickback dummies, the master in
    two columns (mn's side left, mp's right) and the slave in two beside it; above it the trim's npn13G2
    and rhigh (its cascode over the master's loads), its switches and inverters, and its units (the
    always-on XMux in the middle), joined to the cluster by slow nets only."""
    N, P, H = "nmos", "pmos", "nmosHV"
    # tails: 5 um fingers, as the bias reference's (the kit's nmos carries more current a micron in wider ones)
    tails = [tap("Tp3", "ptap1", "gnd"), mos("Mb", N, 10, 0.5, 2, 7, "tbd", "vbn", "gnd"), mos("Mf1", N, 10, 0.5, 2, 4, "kpd", "vbn", "gnd"),
             mos("Mf2", N, 10, 0.5, 2, 4, "knd", "vbn", "gnd"), "@Qm5", mos("Mm", N, 10, 0.5, 2, 8, "tm", "vbn", "gnd"),
             mos("Ms", N, 10, 0.5, 2, 10, "ts", "vbn", "gnd"), tap("Tp4", "ptap1", "gnd")]
    clk = [tap("Tp5", "ptap1", "gnd"), hbt("Qb1", "cbn", "ck_p", "tb"), hbt("Qb2", "cbp", "ck_n", "tb", True),
            res("Rbt", "rppd", 1, 2.5, "tb", "tbd"), res("Rb1", "rppd", 1, 0.5, "vcc", "cbn"), res("Rb2", "rppd", 1, 0.5, "cbp", "vcc"),
            hbt("Qf1", "vcc", "cbp", "fp"), hbt("Qf2", "vcc", "cbn", "fn", True),
            res("Rs1", "rppd", 1, 0.5, "fp", "kp"), res("Rd1", "rppd", 1, 2.8, "kpd", "kp"),
            res("Rs2", "rppd", 1, 0.5, "fn", "kn"), res("Rd2", "rppd", 1, 2.8, "knd", "kn"),
            tap("Tc0", "ptap1", "gnd"), hbt("Qm5", "xm", "kn", "tm"), hbt("Qm6", "ym", "kp", "tm", True),
            hbt("Qs5", "xs", "kp", "ts"), hbt("Qs6", "ys", "kn", "ts", True), tap("Tc1", "ptap1", "gnd")]
    deg = ["@Qm5", res("Re1", "rsil", 1, 7, "em1", "xm"), res("Re2", "rsil", 1, 7, "em2", "xm")]
    data = ["@Tc0", tap("Td0", "ptap1", "gnd"), hbt("Qm1", "mn", "d_p", "em1"), hbt("Qm2", "mp", "d_n", "em2", True),
            hbt("Qs2", "q_p", "mn", "xs", True), hbt("Qs1", "q_n", "mp", "xs"), tap("Td1", "ptap1", "gnd")]
    hold = ["@Tc0", tap("Th0", "ptap1", "gnd"), hbt("Qm3", "mn", "mp", "ym"), hbt("Qm4", "mp", "mn", "ym", True),
            hbt("Qs4", "q_p", "q_n", "ys", True), hbt("Qs3", "q_n", "q_p", "ys"), tap("Th1", "ptap1", "gnd")]
    loads = ["@Qm3+-8", hbt("Qtn", "mn", "vtn", "st", True), res("Rm2", "rppd", 2, 1.05, "vcc", "mn"),
             res("Rm1", "rppd", 2, 1.05, "vcc", "mp"), hbt("Qtp", "mp", "vtp", "st"), hbt("Qs8", "q_n", "mn", "mn", True),
             hbt("Qs7", "q_p", "mp", "mp"), res("Rs4", "rppd", 2, 0.95, "vcc", "q_n"), res("Rs3", "rppd", 2, 0.95, "vcc", "q_p")]
    trim = [tap("Tp7", "ptap1", "gnd"), hbt("Qtd", "vtc", "vtc", "vtd"), hbt("Qtc3", "vcc", "vtt", "xd"),
            hbt("Qtc2", "xd", "vtc", "ud"), res("Rt0", "rhigh", 0.5, 1.5, "vcc", "vtt"), res("Rtc2", "rhigh", 0.5, 7, "vtd", "gnd"),
            res("Rtc1", "rhigh", 0.5, 24, "vcc", "vtc"), "@Rm2+-3", res("Rtn", "rhigh", 0.5, 2, "vtt", "vtn"), hbt("Qtc", "st", "vtc", "ut"),
            res("Rtp", "rhigh", 0.5, 2, "vtp", "vtt"), tap("Tp8", "ptap1", "gnd")]
    switches = [tap("Tp2", "ptap1", "gnd")]
    # trim switches: one device of the units' summed width, in fingers no wider than the row's 4 um
    sw = {i: (0.5 * 2 ** i, 1 + (i == 4)) for i in range(5)}
    switches += [held(mos(f"Mw{i}", N, sw[i][0], 0.13, sw[i][1], 1, "ut", f"trim{i}", f"u{i}"), i, sw[i][0]) for i in (4, 3, 2, 1, 0)]
    switches += [held(mos(f"Md{i}", N, sw[i][0], 0.13, sw[i][1], 1, "ud", f"tb{i}", f"u{i}"), i, sw[i][0]) for i in (0, 1, 2, 3, 4)]
    switches += [mos(f"Mi{i}n", N, 0.3, 0.13, 1, 1, f"tb{i}", f"trim{i}", "gnd") for i in range(5)]
    switches += [mos("Min", N, 0.3, 0.13, 1, 1, "trim5b", "trim5", "gnd"), mos("Mls", N, 4, 0.5, 1, 1, "tls", "vbn", "gnd"),
                 mos("Mhp", H, 4, 0.45, 1, 1, "vtp", "trim5", "tls"), mos("Mhn", H, 4, 0.45, 1, 1, "vtn", "trim5b", "tls")]
    well = [mos(f"Mi{i}p", P, 0.6, 0.13, 1, 1, f"tb{i}", f"trim{i}", "vddl") for i in range(5)]
    well += [mos("Mip", P, 0.6, 0.13, 1, 1, "trim5b", "trim5", "vddl"), tap("Tn0", "ntap1", "vddl")]
    for d in well:
        d.well = True
    switches += well
    # trim units: m unit devices each, as the trim's linearity rests on their ratio
    units = [("Mu4", "u4", 16), ("Mu2", "u2", 4), ("Mu0", "u0", 1), ("Mux", "ud", 1), ("Mu1", "u1", 2), ("Mu3", "u3", 8)]
    units = [tap("Tp0", "ptap1", "gnd")] + [mos(n, N, 1.2, 1.7, 1, m, d, "vbn", "gnd") for n, d, m in units] + [tap("Tp1", "ptap1", "gnd")]
    tracks, stubs, xs = build([tails, clk, deg, data, hold, loads, trim, switches, units], first=(1,))
    wire(tracks, stubs, xs)
    label(tracks, xs, "d_p d_n ck_p ck_n trim0 trim1 trim2 trim3 trim4 trim5 q_p q_n vbn vcc vddl gnd".split())


def picture(path, png):
    view = pya.LayoutView()
    view.load_layout(path, "sg13g2")
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    view.save_image(png, 900, 700)


latch_cell()
out = os.path.join(ROOT, "build/gds/latch.gds")
os.makedirs(os.path.dirname(out), exist_ok=True)
ly.write(out)
print("wrote", out, top.bbox())
picture(out, os.path.join(ROOT, "doc/latch_layout.png"))
print("wrote doc/latch_layout.png")
