
NMOS_PINS = {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}
PMOS_PINS = {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)}
CAP_PINS = {"p": (0, -30), "m": (0, 30)}

LN, WN, WP = "0.13u", 0.3, 0.6


def um(x):
    s = ("%.3f" % x).rstrip("0").rstrip(".")
    return s + "u"


class Cell:
    def __init__(self, name):
        self.name = name
        self.items = []  # (kind, name, nets dict, params, why)
        self.pins = []   # (symbol, lab)
        self.count = {"M": 0, "C": 0}
        self.auto = 0

    def net(self, prefix):
        self.auto += 1
        return "%s%d" % (prefix, self.auto)

    def nmos(self, d, g, s, w=WN, l=LN, why="", b="VSS", m=1, ng=1):
        self.count["M"] += 1
        self.items.append(("n", "M%d" % self.count["M"], {"D": d, "G": g, "S": s, "B": b},
                           dict(w=um(w), l=l, ng=ng, m=m), why))

    def pmos(self, d, g, s, w=WP, l=LN, why="", b="VDD", m=1, ng=1):
        self.count["M"] += 1
        self.items.append(("p", "M%d" % self.count["M"], {"D": d, "G": g, "S": s, "B": b},
                           dict(w=um(w), l=l, ng=ng, m=m), why))

    def wire(self, node, value, why):
        self.count["C"] += 1
        self.items.append(("c", "Cw%d" % self.count["C"], {"p": node, "m": "VSS"},
                           dict(value=value), why))

    def pin(self, kind, lab):
        self.pins.append((kind, lab))

    # GATES
    def inv(self, a, y, k=1.0, why="inverter"):
        self.pmos(y, a, "VDD", w=WP * k, why=why + ", Wp 2x Wn")
        self.nmos(y, a, "VSS", w=WN * k, why=why)

    def nand(self, ins, y, k=1.0, why="NAND"):
        n = len(ins)
        for a in ins:
            self.pmos(y, a, "VDD", w=WP * k, why=why + " pull-up")
        prev = y
        for i, a in enumerate(ins):
            nxt = "VSS" if i == n - 1 else self.net("ns")
            self.nmos(prev, a, nxt, w=WN * k * (1 + 0.5 * (n - 1)),
                      why=why + ", %d in series" % n)
            prev = nxt

    def nor(self, ins, y, k=1.0, why="NOR"):
        n = len(ins)
        prev = "VDD"
        for i, a in enumerate(ins):
            nxt = y if i == n - 1 else self.net("ps")
            self.pmos(nxt, a, prev, w=WP * k * (1 + 0.5 * (n - 1)),
                      why=why + ", %d in series" % n)
            prev = nxt
        for a in ins:
            self.nmos(y, a, "VSS", w=WN * k, why=why + " pull-down")

    def aoi22(self, a1, a2, b1, b2, y, why="AOI22"):
        """y = not(a1 a2 + b1 b2)"""
        mid = self.net("pa")
        for a in (a1, a2):
            self.pmos(mid, a, "VDD", w=2 * WP, why=why + ", 2 in series")
        for b in (b1, b2):
            self.pmos(y, b, mid, w=2 * WP, why=why + ", 2 in series")
        na, nb = self.net("na"), self.net("nb")
        self.nmos(y, a1, na, w=2 * WN, why=why + ", 2 in series")
        self.nmos(na, a2, "VSS", w=2 * WN, why=why + ", 2 in series")
        self.nmos(y, b1, nb, w=2 * WN, why=why + ", 2 in series")
        self.nmos(nb, b2, "VSS", w=2 * WN, why=why + ", 2 in series")

    def tspc(self, d, ck, q, why="TSPC flop", k=1.0):
        """Positive-edge 9T TSPC; q is the inverse of d at the clock edge."""
        x, y, s1, s2, s3 = self.net("tx"), self.net("ty"), self.net("ts"), self.net("ts"), self.net("ts")
        self.pmos(s1, d, "VDD", w=0.6, why=why + " input")
        self.pmos(x, ck, s1, w=0.6, why=why + " input")
        self.nmos(x, d, "VSS", w=0.3, why=why + " input")
        k2 = max(1.0, k * 2 / 3)
        self.pmos(y, ck, "VDD", w=0.6 * k2, why=why + " precharge")
        self.nmos(y, x, s2, w=0.6 * k2, why=why + " evaluate, 2 in series")
        self.nmos(s2, ck, "VSS", w=0.6 * k2, why=why + " evaluate, 2 in series")
        self.pmos(q, y, "VDD", w=0.8 * k, why=why + " output")
        self.nmos(q, ck, s3, w=0.6 * k, why=why + " output, 2 in series")
        self.nmos(s3, y, "VSS", w=0.6 * k, why=why + " output, 2 in series")

    def tgate(self, a, y, on, onb, why="transmission gate"):
        """Passes when on is high."""
        self.nmos(y, on, a, w=0.3, why=why)
        self.pmos(y, onb, a, w=0.6, why=why)

    def latch(self, d, clk, clkb, q, qb, why="latch"):
        """Transparent while clk is low, holds while clk is high. q follows d."""
        m = self.net("lm")
        self.tgate(d, m, clkb, clk, why=why + " input switch")
        self.inv(m, qb, why=why + " forward")
        self.inv(qb, q, why=why + " output")
        # feedback through q -> node m while holding
        fb = self.net("lf")
        self.inv(qb, fb, k=0.5, why=why + " keeper, weak")
        self.tgate(fb, m, clk, clkb, why=why + " keeper switch")

    def dff_r(self, d, ck, ckb, rst, q, why="flop", k=1.0):
        """Static master-slave flop, rising edge of ck, q = 0 while rst is high."""
        m, mb, fm, s, sf = (self.net("fm"), self.net("fb"), self.net("ff"),
                            self.net("fs"), self.net("fk"))
        self.tgate(d, m, ckb, ck, why=why + " master switch")
        self.inv(m, mb, why=why + " master")
        self.nor([mb, rst], fm, k=0.5, why=why + " master keeper, clears")
        self.tgate(fm, m, ck, ckb, why=why + " master keeper switch")
        self.tgate(mb, s, ck, ckb, why=why + " slave switch")
        self.nor([s, rst], q, k=k, why=why + " slave, clears")
        self.inv(q, sf, k=0.5, why=why + " slave keeper, weak")
        self.tgate(sf, s, ckb, ck, why=why + " slave keeper switch")

    def dff_rn(self, d, ck, ckb, rst, rstb, q, why="flop", k=1.0):
        """Static master-slave flop, rising edge of ck, q = not d, q = 0 while rst is high."""
        m, mb, fm, s, sf = (self.net("fm"), self.net("fb"), self.net("ff"),
                            self.net("fs"), self.net("fk"))
        self.tgate(d, m, ckb, ck, why=why + " master switch")
        self.inv(m, mb, why=why + " master")
        # clear the master too, or a REF held high would fire when the clear lifts
        self.nand([mb, rstb], fm, k=0.5, why=why + " master keeper, clears")
        self.tgate(fm, m, ck, ckb, why=why + " master keeper switch")
        self.tgate(m, s, ck, ckb, why=why + " slave switch")
        self.nor([s, rst], q, k=k, why=why + " slave, clears")
        self.inv(q, sf, k=0.5, why=why + " slave keeper, weak")
        self.tgate(sf, s, ckb, ck, why=why + " slave keeper switch")

    def dff(self, d, ck, ckb, q, qb, why="flop"):
        """Static master-slave flop, rising edge of ck."""
        m, mb, fm, s, sf = (self.net("fm"), self.net("fb"), self.net("ff"),
                            self.net("fs"), self.net("fk"))
        self.tgate(d, m, ckb, ck, why=why + " master switch")
        self.inv(m, mb, why=why + " master")
        self.inv(mb, fm, k=0.5, why=why + " master keeper, weak")
        self.tgate(fm, m, ck, ckb, why=why + " master keeper switch")
        self.tgate(mb, s, ck, ckb, why=why + " slave switch")
        self.inv(s, q, why=why + " slave")
        self.inv(q, sf, k=0.5, why=why + " slave keeper, weak")
        self.tgate(sf, s, ckb, ck, why=why + " slave keeper switch")
        if qb:
            self.inv(q, qb, why=why + " output")

    # WRITER
    def write(self, path, first_text=None):
        out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        texts, comps = [], []
        lab = 0
        cols = 6
        for i, (kind, name, nets, par, why) in enumerate(self.items):
            col, row = i % cols, i // cols
            x, y = 180 + col * 420, -240 + row * 140
            if kind in "np":
                sym = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
                pins = NMOS_PINS if kind == "n" else PMOS_PINS
                comps.append("C {sg13g2_pr/%s.sym} %d %d 0 0 {name=%s l=%s w=%s ng=%d m=%d model=%s spiceprefix=X}"
                             % (sym, x, y, name, par["l"], par["w"], par["ng"], par["m"], sym))
            else:
                pins = CAP_PINS
                comps.append("C {capa.sym} %d %d 0 0 {name=%s m=1 value=%s}" % (x, y, name, par["value"]))
            for pn, (dx, dy) in pins.items():
                lab += 1
                comps.append("C {lab_pin.sym} %d %d 0 0 {name=l%d lab=%s}" % (x + dx, y + dy, lab, nets[pn]))
            texts.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (why, x + 90, y - 20))
        out += texts + comps
        for j, (kind, labname) in enumerate(self.pins):
            out.append("C {%s.sym} %d %d 0 0 {name=p%d lab=%s}" % (kind, -300, -240 + 30 * j, j + 1, labname))
        with open(path, "w") as f:
            f.write("\n".join(out) + "\n")
