import os
import sys
from schgen import Cell

CELLS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "cells")


def tspc_div():
    c = Cell("tspc_div")
    c.inv("TAP", "tapb", why="TAP buffer, one small gate on the ring node")
    c.inv("tapb", "ck", k=2, why="clock driver for four count flops")

    c.inv("INJ", "injb", why="INJ input")
    c.nand(["ALIGN", "injb"], "ai_b", why="align hold term")

    for i in range(4):
        c.tspc("nd%d" % i, "ck", "q%d" % i, why="count flop")
        c.inv("q%d" % i, "qb%d" % i, why="count complement")

    c.nor(["q0", "q1"], "a01", why="low bits zero")
    c.nor(["q2", "q3"], "a23", why="high bits zero")
    c.inv("a01", "a01b", why="low bits zero, inverted")
    c.nand(["a01", "a23"], "zb", why="count zero")
    c.inv("zb", "z", why="count zero")
    c.nand(["z", "ai_b"], "ldb", why="load enable")
    c.inv("ldb", "ld", why="load enable")
    c.nor(["q0", "q1", "q2"], "l3", why="borrow into bit 3")
    c.inv("l3", "l3b", why="borrow into bit 3, inverted")

    c.aoi22("q1", "qb0", "qb1", "q0", "dec1", why="XNOR, decrement bit 1")
    c.aoi22("q2", "a01", "qb2", "a01b", "dec2", why="XOR, decrement bit 2")
    c.aoi22("q3", "l3", "qb3", "l3b", "dec3", why="XOR, decrement bit 3")
    dec = ["qb0", "dec1", "dec2", "dec3"]
    for i in range(4):
        c.aoi22("zb", dec[i], "ld", "NSEL[%d]" % i, "nd%d" % i, why="count or load, bit %d" % i)

    c.nand(["q0", "qb1", "a23"], "one_b", why="count is one")
    c.nand(["z", "ALIGN", "injb"], "hold_b", why="align hold")
    c.nand(["one_b", "hold_b"], "win_next", why="window next")
    c.inv("win_next", "win_nb", why="window next, inverted")
    # clocked by TAP itself, so SEL opens early enough before CLK_OUT rises
    c.tspc("win_nb", "TAP", "WIN", k=3, why="window flop, drives WIN")

    for kind, lab in (("ipin", "TAP"), ("ipin", "ALIGN"), ("ipin", "INJ"), ("ipin", "NSEL[3:0]"),
                      ("opin", "WIN"), ("iopin", "VDD"), ("iopin", "VSS")):
        c.pin(kind, lab)
    return c


def starved(c, a, y, why):
    c.pmos("sp_" + y, "VBP", "VDD", w=16, l="0.5u", ng=4, why=why + ", ring_stage starve copy")
    c.pmos(y, a, "sp_" + y, w=6, l="0.13u", ng=2, why=why + ", ring_stage switch copy")
    c.nmos(y, a, "sn_" + y, w=3, l="0.13u", why=why + ", ring_stage switch copy")
    c.nmos("sn_" + y, "VBN", "VSS", w=8, l="0.5u", ng=2, why=why + ", ring_stage starve copy")


def eil(stages=2):
    c = Cell("eil")
    c.inv("REF", "refb", why="REF input")
    c.inv("CLK", "clkb", why="CLK input, small load on CLK_OUT")
    c.inv("clkb", "clkk", k=4, why="CLK buffered, drives the replica chain")

    # replica chain times the close from CLK rising
    prev = "clkk"
    for i in range(stages):
        y = "clkd" if i == stages - 1 else "rep%d" % (i + 1)
        starved(c, prev, y, "close timer")
        c.wire(y, "3f", "wire estimate, as ring_stage")
        prev = y
    c.inv("clkd", "clkdb", why="close timer output")

    c.inv("WIN", "winb", why="WIN input")
    c.inv("winb", "wd1", why="WIN delay")
    c.inv("wd1", "wd2", why="WIN delay")
    c.inv("wd2", "wd3", why="WIN delay")
    c.inv("wd3", "rstd", why="WIN delay, clears after MISS samples")
    c.inv("rstd", "wind", why="WIN delayed")

    c.nor(["GATE", "LOR"], "ungated", why="gate request")
    c.latch("ungated", "wind", "rstd", "en", "enb", why="gate sample")
    c.latch("ALIGN", "wind", "rstd", "aq", "aqb", why="align sample")

    c.nor(["clkb", "clkdb", "aq"], "timeout", why="close on timer")
    # close latch: set by the timer or by REFG with CLK high, cleared while WIN is low
    c.nmos("closed_b", "timeout", "ck1", w=0.3, why="close latch set")
    c.nmos("closed_b", "REFG", "ck2", w=0.6, why="close latch set, 2 in series")
    c.nmos("ck2", "clkk", "ck1", w=0.6, why="close latch set, 2 in series")
    c.nmos("closed_b", "closed", "ck1", w=0.3, why="close latch hold")
    c.nmos("ck1", "WIN", "VSS", w=0.9, why="close latch, in series with the set")
    c.pmos("cp1", "timeout", "VDD", w=1.8, why="close latch, 3 in series")
    c.pmos("cp2", "REFG", "cp1", w=1.8, why="close latch, 3 in series")
    c.pmos("cp2", "clkk", "cp1", w=1.8, why="close latch, 3 in series")
    c.pmos("closed_b", "closed", "cp2", w=1.8, why="close latch, 3 in series")
    c.pmos("closed_b", "WIN", "VDD", w=0.6, why="close latch clear")
    c.inv("closed_b", "closed", why="close latch")

    c.nand(["WIN", "en", "closed_b"], "sel_raw", k=3, why="select, drives the SEL stage")
    c.inv("sel_raw", "SEL", k=8, why="SEL driver, 20 fF of mux gates")
    c.inv("SEL", "SELB", k=6, why="SELB driver, 20 fF of mux gates")

    # arm: window open and not closed; in ALIGN also CLK high
    c.nand(["aq", "clkb"], "align_ok", why="not ALIGN with CLK low")
    c.nand(["WIN", "closed_b", "align_ok"], "arm_b", k=2, why="arm, one gate from WIN")
    c.inv("arm_b", "arm", k=2, why="arm")

    # REF seen low since the arm, so a REF held high fires nothing
    c.nand(["arm", "refb"], "low_set_b", why="REF low while armed")
    c.nand(["low_set_b", "low_hold_b"], "ref_low", why="REF-low latch")
    c.nand(["ref_low", "arm"], "low_hold_b", why="REF-low latch, clears with the arm")

    # REF edge fires REFG through three gates, which keeps REF ahead of the ring edge short
    c.nor(["rstd", "enb"], "keep", why="REFG clear, also holds a gated window off")
    c.nand(["REF", "arm", "ref_low", "keep"], "fire_b", k=2, why="REF edge while armed")
    c.nand(["fire_b", "refg_hold_b"], "refg_q", k=3, why="REFG latch")
    c.nand(["refg_q", "keep"], "refg_hold_b", why="REFG latch hold, clears with WIN")
    c.inv("refg_q", "refg_b", k=3, why="REFG buffer")
    c.inv("refg_b", "REFG", k=8, why="REFG driver, mux, pulse and divider load")

    # REF edge record for MISS, gated windows included
    c.nand(["REF", "arm", "ref_low"], "seen_set_b", why="REF edge, any window")
    c.nand(["seen_set_b", "seen_hold_b"], "seen", why="REF edge latch")
    c.nand(["seen", "wind"], "seen_hold_b", why="REF edge latch hold, clears with WIN")
    c.inv("seen", "seenb", why="no REF edge")
    c.dff("seenb", "winb", "wd1", "MISS", None, why="MISS flop")

    for kind, lab in (("ipin", "REF"), ("ipin", "WIN"), ("ipin", "ALIGN"), ("ipin", "GATE"),
                      ("ipin", "LOR"), ("ipin", "CLK"), ("ipin", "VBP"), ("ipin", "VBN"),
                      ("opin", "REFG"), ("opin", "SEL"), ("opin", "SELB"), ("opin", "MISS"),
                      ("iopin", "VDD"), ("iopin", "VSS")):
        c.pin(kind, lab)
    return c


def pulse_gen():
    c = Cell("pulse_gen")
    c.inv("CLK", "clkb", why="CLK input, small load on CLK_OUT")

    # held: set by INJ, cleared by the CLK rising edge that ends PULSE
    c.nmos("held_b", "INJ", "VSS", w=0.3, why="held latch set")
    c.nmos("held_b", "done_b", "hk", w=0.6, why="held latch hold, 2 in series")
    c.nmos("hk", "held", "VSS", w=0.6, why="held latch hold, 2 in series")
    c.pmos("hp", "INJ", "VDD", w=1.2, why="held latch, 2 in series")
    c.pmos("held_b", "done_b", "hp", w=1.2, why="held latch, 2 in series")
    c.pmos("held_b", "held", "hp", w=1.2, why="held latch, 2 in series")
    c.inv("held_b", "held", why="held latch")

    # hi: CLK has been high since INJ, so an INJ that comes before CLK rises is handled
    c.nmos("hi_b", "CLK", "hn", w=0.6, why="hi latch set")
    c.nmos("hi_b", "hi", "hn", w=0.6, why="hi latch hold")
    c.nmos("hn", "held", "VSS", w=0.6, why="hi latch, 2 in series")
    c.pmos("hp2", "CLK", "VDD", w=1.2, why="hi latch, 2 in series")
    c.pmos("hi_b", "hi", "hp2", w=1.2, why="hi latch, 2 in series")
    c.pmos("hi_b", "held", "VDD", w=0.6, why="hi latch clear")
    c.inv("hi_b", "hi", why="hi latch")

    # fell: CLK has gone low after hi
    c.nmos("fell_b", "held", "fk", w=0.9, why="fell latch, 3 in series")
    c.nmos("fk", "hi", "fk2", w=0.9, why="fell latch set, 3 in series")
    c.nmos("fk2", "clkb", "VSS", w=0.9, why="fell latch set, 3 in series")
    c.nmos("fk", "fell", "VSS", w=0.6, why="fell latch hold")
    c.pmos("fell_b", "held", "VDD", w=0.6, why="fell latch clear")
    c.pmos("fp", "hi", "VDD", w=1.2, why="fell latch, 2 in series")
    c.pmos("fp", "clkb", "VDD", w=1.2, why="fell latch, 2 in series")
    c.pmos("fell_b", "fell", "fp", w=1.2, why="fell latch, 2 in series")
    c.inv("fell_b", "fell", why="fell latch")
    c.nand(["fell", "CLK"], "done_b", why="CLK rising after the fall")

    # PULSE ends one gate after CLK rises
    c.nmos("PULSE", "held_b", "VSS", w=0.6, why="PULSE driver, dac_dist load")
    c.nmos("PULSE", "fell", "pk", w=1.2, why="PULSE driver, 2 in series")
    c.nmos("pk", "CLK", "VSS", w=1.2, why="PULSE driver, 2 in series")
    c.pmos("pp", "held_b", "VDD", w=2.4, why="PULSE driver, 2 in series")
    c.pmos("PULSE", "fell", "pp", w=2.4, why="PULSE driver, 2 in series")
    c.pmos("PULSE", "CLK", "pp", w=2.4, why="PULSE driver, 2 in series")
    for kind, lab in (("ipin", "INJ"), ("ipin", "CLK"), ("opin", "PULSE"),
                      ("iopin", "VDD"), ("iopin", "VSS")):
        c.pin(kind, lab)
    return c


def dac_dist(wunit=0.15, lunit="0.13u", fixed=12):
    c = Cell("dac_dist")
    c.inv("PULSE", "pb", k=2, why="PULSE input, drives the fixed units")
    for k in range(5):
        nb = "ctl%d_b" % k
        c.nand(["PULSE", "DIST[%d]" % k], nb, why="bit %d switch" % k)
        c.inv(nb, "ctl%d" % k, k=1 + k * 0.5, why="bit %d switch driver" % k)
        c.pmos("ctl%d" % k, "NODE", "ctl%d" % k, w=wunit, l=lunit, m=2 ** k,
               why="bit %d, %d unit MOS caps, minimum size sets the step" % (k, 2 ** k))
    c.pmos("pb", "NODE", "pb", w=wunit, l=lunit, m=fixed,
           why="%d units held outside PULSE, so DIST %d is neutral" % (fixed, fixed))
    for kind, lab in (("ipin", "DIST[4:0]"), ("ipin", "PULSE"), ("iopin", "NODE"),
                      ("iopin", "VDD"), ("iopin", "VSS")):
        c.pin(kind, lab)
    return c


if __name__ == "__main__":
    for f in sys.argv[1:]:
        globals()[f]().write(os.path.join(CELLS, f + ".sch"))
