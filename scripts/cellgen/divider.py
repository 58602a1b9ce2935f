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


if __name__ == "__main__":
    for f in sys.argv[1:]:
        globals()[f]().write(os.path.join(CELLS, f + ".sch"))
