import os
import sys
from sch import write

CELLS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "cells") + os.sep
P = dict(W_SP="16u", W_SN="8u", L_ST="0.5u", W_P="6u", W_N="3u", L_SW="0.13u")


def ring_stage():
    ports = [("i", "IN"), ("o", "OUT"), ("i", "VBP"), ("i", "VBN"), ("io", "VDD"), ("io", "VSS")]
    dev = [
        ("pmos", "M1", dict(w=P["W_SP"], l=P["L_ST"], ng=4), dict(S="VDD", G="VBP", D="sp", B="VDD"),
         "current starve, twice the VBP diode; L 0.5u for matching and low flicker"),
        ("pmos", "M2", dict(w=P["W_P"], l=P["L_SW"], ng=2), dict(S="sp", G="IN", D="OUT", B="VDD"),
         "switch, min L: at 2x L the slow corner tops out near 600 MHz"),
        ("nmos", "M3", dict(w=P["W_N"], l=P["L_SW"]), dict(D="OUT", G="IN", S="sn", B="VSS"),
         "switch, Wp/Wn 2 balances edges"),
        ("nmos", "M4", dict(w=P["W_SN"], l=P["L_ST"], ng=2), dict(D="sn", G="VBN", S="VSS", B="VSS"),
         "current starve, twice the VBN diode"),
        ("capa", "Cw1", dict(value="3f"), dict(P="OUT", M="VSS"),
         "wire estimate, 15 um of Metal2 to next stage"),
    ]
    write(CELLS + "ring_stage.sch", ports, dev)


def inj_mux():
    ports = [("i", "RING"), ("i", "REFG"), ("i", "SEL"), ("i", "SELB"), ("o", "OUT"),
             ("i", "VBP"), ("i", "VBN"), ("io", "VDD"), ("io", "VSS")]
    dev = [
        ("pmos", "M1", dict(w=MUXR["W_SP"], l=P["L_ST"], ng=4), dict(S="VDD", G="VBP", D="rp1", B="VDD"),
         "current starve, same L as ring_stage"),
        ("pmos", "M2", dict(w=MUXR["W_P"], l=P["L_SW"], ng=2), dict(S="rp1", G="RING", D="rp2", B="VDD"),
         "input switch, away from OUT"),
        ("pmos", "M3", dict(w=MUXR["W_PE"], l=P["L_SW"], ng=2), dict(S="rp2", G="SEL", D="OUT", B="VDD"),
         "enable next to OUT, so an idle input never shares charge with OUT"),
        ("nmos", "M4", dict(w=MUXR["W_NE"], l=P["L_SW"]), dict(D="OUT", G="SELB", S="rn2", B="VSS"),
         "enable next to OUT"),
        ("nmos", "M5", dict(w=MUXR["W_N"], l=P["L_SW"]), dict(D="rn2", G="RING", S="rn1", B="VSS"),
         "input switch"),
        ("nmos", "M6", dict(w=MUXR["W_SN"], l=P["L_ST"], ng=2), dict(D="rn1", G="VBN", S="VSS", B="VSS"),
         "current starve, mirrors the VBN diode"),
        ("pmos", "M7", dict(w=MUXG["W_SP"], l=P["L_ST"], ng=4), dict(S="VDD", G="VBP", D="gp1", B="VDD"),
         "starved hold-high while the ring waits for REF, own pair so REFG never loads RING"),
        ("pmos", "M8", dict(w=MUXG["W_P"], l=P["L_SW"], ng=2), dict(S="gp1", G="REFG", D="gp2", B="VDD"),
         "input switch, away from OUT"),
        ("pmos", "M9", dict(w=MUXG["W_PE"], l=P["L_SW"], ng=2), dict(S="gp2", G="SELB", D="OUT", B="VDD"),
         "enable next to OUT"),
        ("nmos", "M10", dict(w=MUXG["W_NE"], l=P["L_SW"]), dict(D="OUT", G="SEL", S="gn2", B="VSS"),
         "enable next to OUT, wide for a fast injected edge"),
        ("nmos", "M11", dict(w=MUXG["W_N"], l=P["L_SW"]), dict(D="gn2", G="REFG", S="VSS", B="VSS"),
         "unstarved pull-down: REF to MX latency sets how early REF leads the ring edge in lock"),
        ("capa", "Cw1", dict(value="3f"), dict(P="OUT", M="VSS"), "wire estimate, 15 um of Metal2 to stage 1"),
    ]
    write(CELLS + "inj_mux.sch", ports, dev)


MUXR = dict(W_SP="36u", W_SN="18u", W_P="6u", W_N="3u", W_PE="8u", W_NE="4u")
MUXG = dict(W_SP="16u", W_P="4u", W_N="4u", W_PE="4u", W_NE="4u")



D = dict(NU_W="1u", NU_L="8u", PU_W="4u", PU_L="2u", A=14, X2=4, B3=30, X3=19, X4=24,
         N4=17, P5=36, MAIN=34, LAD=6, VGN=1, VGT_W="10u", LU_W="1u", LU_L="4u", SW_W="0.5u", SW_L="0.13u",
         NS_W="40u", NS_NG=4, NS_M=2, DEC="20u")


def dac_starve():
    ports = ([("i", "BAND[4:0]"), ("i", "FINE[9:0]"), ("i", "IREF"), ("o", "VBP"), ("o", "VBN"),
              ("o", "VBPD"), ("o", "VBND"), ("io", "VDD"), ("io", "VSS")])
    nu = lambda m: dict(w=D["NU_W"], l=D["NU_L"], m=m)
    pu = lambda m: dict(w=D["PU_W"], l=D["PU_L"], m=m)
    sw = dict(w="1u", l="0.13u")
    inv_n = dict(w="0.5u", l="0.13u")
    inv_p = dict(w="1u", l="0.13u")
    A = D["A"]
    dev = [
        # BAND CHAIN
        ("nmos", "M1", nu(A), dict(D="IREF", G="IREF", S="VSS", B="VSS"), f"reference diode, {A} units; every stage copies 1:1 at code 0"),
        ("nmos", "M2", nu(A), dict(D="p1", G="IREF", S="VSS", B="VSS"), f"BAND[1:0] base, ({A} + j)/{A}: frequency steps near 5%"),
        ("nmos", "M3", nu(1), dict(D="a0", G="IREF", S="VSS", B="VSS"), "BAND[0] unit"),
        ("nmos", "M4", sw, dict(D="p1", G="BAND[0]", S="a0", B="VSS"), "switch, drop small against the unit"),
        ("nmos", "M5", nu(2), dict(D="a1", G="IREF", S="VSS", B="VSS"), "BAND[1] two units"),
        ("nmos", "M6", sw, dict(D="p1", G="BAND[1]", S="a1", B="VSS"), "switch"),
        ("pmos", "M7", pu(A), dict(S="VDD", G="p1", D="p1", B="VDD"), "diode"),
        ("pmos", "M8", pu(A), dict(S="VDD", G="p1", D="n2", B="VDD"), "BAND[2] base"),
        ("pmos", "M9", pu(D["X2"]), dict(S="VDD", G="p1", D="a2", B="VDD"), f"BAND[2] step {A + D['X2']}/{A}, one segment of BAND[1:0]"),
        ("pmos", "M10", dict(w="2u", l="0.13u"), dict(S="a2", G="b2n", D="n2", B="VDD"), "switch"),
        ("pmos", "M11", inv_p, dict(S="VDD", G="BAND[2]", D="b2n", B="VDD"), "inverter for the PMOS switch"),
        ("nmos", "M12", inv_n, dict(D="b2n", G="BAND[2]", S="VSS", B="VSS"), "inverter"),
        ("nmos", "M13", nu(D["B3"]), dict(D="n2", G="n2", S="VSS", B="VSS"), "diode, finer units for the BAND[3] step"),
        ("nmos", "M14", nu(D["B3"]), dict(D="p3", G="n2", S="VSS", B="VSS"), "BAND[3] base"),
        ("nmos", "M15", nu(D["X3"]), dict(D="a3", G="n2", S="VSS", B="VSS"), f"BAND[3] step {D['B3'] + D['X3']}/{D['B3']}, a little under the square of the BAND[2] step"),
        ("nmos", "M16", sw, dict(D="p3", G="BAND[3]", S="a3", B="VSS"), "switch"),
        ("pmos", "M17", pu(A), dict(S="VDD", G="p3", D="p3", B="VDD"), "diode"),
        ("pmos", "M18", pu(A), dict(S="VDD", G="p3", D="n4", B="VDD"), "BAND[4] base"),
        ("pmos", "M19", pu(D["X4"]), dict(S="VDD", G="p3", D="a4", B="VDD"), f"BAND[4] step {A + D['X4']}/{A}, fourth power of the BAND[2] step"),
        ("pmos", "M20", dict(w="4u", l="0.13u"), dict(S="a4", G="b4n", D="n4", B="VDD"), "switch"),
        ("pmos", "M21", inv_p, dict(S="VDD", G="BAND[4]", D="b4n", B="VDD"), "inverter"),
        ("nmos", "M22", inv_n, dict(D="b4n", G="BAND[4]", S="VSS", B="VSS"), "inverter"),
        ("nmos", "M23", nu(D["N4"]), dict(D="n4", G="n4", S="VSS", B="VSS"), "band current diode"),
        # SPLIT
        ("nmos", "M24", nu(D["N4"]), dict(D="p5", G="n4", S="VSS", B="VSS"), "copy of the band current"),
        ("pmos", "M25", pu(D["P5"]), dict(S="VDD", G="p5", D="p5", B="VDD"), "diode for the PMOS split, PMOS output barely sees VDS"),
        ("pmos", "M26", pu(D["MAIN"]), dict(S="VDD", G="p5", D="nc", B="VDD"), "band share of the sum"),
        ("nmos", "M51", dict(w=D["NS_W"], l="1u", ng=D["NS_NG"]), dict(D="nc", G="nc", S="ns", B="VSS"), "cascode bias, stacked on the sum diode"),
        ("pmos", "M27", pu(D["LAD"]), dict(S="VDD", G="p5", D="f0", B="VDD"), "fine ladder input"),
        ("nmos", "M28", nu(D["VGN"]), dict(D="vg1", G="n4", S="VSS", B="VSS"), "ladder gate stack current, near the MSB leg"),
        ("pmos", "M29", dict(w=D["VGT_W"], l="1u"), dict(S="VDD", G="vg0", D="vg0", B="VDD"), "wide, weak inversion: ladder nodes sit about 0.35 V below VDD"),
        ("pmos", "M30", dict(w=D["LU_W"], l=D["LU_L"]), dict(S="vg0", G="vg1", D="vg1", B="VDD"), "replica of the MSB leg"),
        ("nmos", "M31", dict(w=D["NS_W"], l="1u", ng=D["NS_NG"]), dict(D="ns", G="ns", S="VSS", B="VSS"), "sum diode, wide so ns stays low under the ladder"),
    ]
    # FINE LADDER
    lu = lambda m: dict(w=D["LU_W"], l=D["LU_L"], m=m)
    sws = dict(w=D["SW_W"], l=D["SW_L"])
    k = 32
    for bit in range(9, -1, -1):
        node = f"f{9 - bit}"
        dev += [
            ("pmos", f"M{k}", lu(1), dict(S=node, G="vg1", D=f"d{bit}", B="VDD"),
             f"FINE[{bit}] leg, one unit, saturated toward ns and VSS" if bit == 9 else "leg, one unit"),
            ("nmos", f"M{k + 1}", sws, dict(D=f"d{bit}", G=f"FINE[{bit}]", S="ns", B="VSS"), "to the sum"),
            ("nmos", f"M{k + 2}", sws, dict(D=f"d{bit}", G=f"fb{bit}", S="VSS", B="VSS"), "to the dump"),
            ("pmos", f"M{k + 3}", dict(w="0.3u", l="0.13u"), dict(S="VDD", G=f"FINE[{bit}]", D=f"fb{bit}", B="VDD"), "inverter for the dump switch"),
            ("nmos", f"M{k + 4}", dict(w="0.3u", l="0.13u"), dict(D=f"fb{bit}", G=f"FINE[{bit}]", S="VSS", B="VSS"), "inverter"),
        ]
        k += 5
        if bit:
            dev.append(("pmos", f"M{k}", lu(2), dict(S=node, G="vg1", D=f"f{10 - bit}", B="VDD"),
                        "series, 2 units; the split holds while the legs stay saturated"))
            k += 1
    dev.append(("pmos", f"M{k}", lu(1), dict(S="f9", G="vg1", D="VSS", B="VDD"), "termination, one unit"))
    k += 1
    # RING AND DCDL LEGS
    sn = dict(w="4u", l=P["L_ST"])
    sp = dict(w="8u", l=P["L_ST"], ng=2)
    nsm = dict(w=D["NS_W"], l="1u", ng=D["NS_NG"], m=D["NS_M"])
    for line_n, line_p, cn, cp, tag in (("VBN", "VBP", "C1", "C2", "ring"), ("VBND", "VBPD", "C3", "C4", "DCDL")):
        dev += [
            ("nmos", f"M{k + 50}", nsm, dict(D=line_p, G="nc", S=f"c{tag[0].lower()}", B="VSS"), "cascode, holds the copy's drain at ns"),
            ("nmos", f"M{k}", nsm, dict(D=f"c{tag[0].lower()}", G="ns", S="VSS", B="VSS"), f"copy of the sum for the {tag}"),
            ("pmos", f"M{k + 1}", sp, dict(S="VDD", G=line_p, D=line_p, B="VDD"), "diode, half the ring's PMOS starve"),
            ("pmos", f"M{k + 2}", sp, dict(S="VDD", G=line_p, D=line_n, B="VDD"), "copy for the NMOS line"),
            ("nmos", f"M{k + 3}", sn, dict(D=line_n, G=line_n, S="VSS", B="VSS"), "diode, half the ring's NMOS starve"),
            ("cmim", cn, dict(w=D["DEC"], l=D["DEC"]), dict(P=line_n, M="VSS"), "decoupling, 0.6 pF"),
            ("cmim", cp, dict(w=D["DEC"], l=D["DEC"]), dict(P="VDD", M=line_p), "decoupling to VDD, so supply steps keep Vsg"),
        ]
        k += 4
    write(CELLS + "dac_starve.sch", ports, dev, rows=8)


def bias():
    ports = [("o", "IREF"), ("io", "VDD"), ("io", "VSS")]
    pm = dict(w="4u", l="2u")
    dev = [
        ("nmos", "M1", dict(w="20u", l="1u"), dict(D="nb", G="nb", S="VSS", B="VSS"), "weak inversion, so I = n Vt ln(8) / R and the rsil TC cancels PTAT"),
        ("nmos", "M2", dict(w="20u", l="1u", m=8), dict(D="nx", G="nb", S="ns", B="VSS"), "8 units of M1"),
        ("rsil", "R1", dict(w="0.5e-6", l="50e-6", b=20), dict(P="ns", M="VSS"), "about 15 kOhm for 5 uA at typ"),
        ("pmos", "M3", pm, dict(S="VDD", G="nx", D="nx", B="VDD"), "long L for a 1:1 mirror"),
        ("pmos", "M4", pm, dict(S="VDD", G="nx", D="nb", B="VDD"), "mirror"),
        ("pmos", "M5", pm, dict(S="VDD", G="nx", D="IREF", B="VDD"), "output copy into the DAC reference diode"),
        ("pmos", "M6", dict(w="0.15u", l="40u"), dict(S="VDD", G="VSS", D="st", B="VDD"), "start-up pull-up, about 20 nA"),
        ("nmos", "M7", dict(w="10u", l="1u"), dict(D="st", G="nb", S="VSS", B="VSS"), "turns the start-up off once nb is up, strong even at ss cold"),
        ("nmos", "M8", dict(w="0.3u", l="0.5u"), dict(D="nx", G="st", S="VSS", B="VSS"), "start-up kick into the PMOS diode"),
        ("cmim", "C1", dict(w="10u", l="10u"), dict(P="VDD", M="nx"), "decoupling, keeps the mirror gate quiet"),
    ]
    write(CELLS + "bias.sch", ports, dev)


def outbuf():
    ports = [("i", "IN"), ("o", "OUT"), ("io", "VDD"), ("io", "VSS")]
    sizes = [("1u", "0.5u", "small input, light load on CLK_OUT"), ("3u", "1.5u", "taper 3"),
             ("9u", "4.5u", "taper 3"), ("27u", "13.5u", "taper 3 into 200 fF of tile load")]
    nodes = ["IN", "o1", "o2", "o3", "OUT"]
    dev = []
    for k, (wp, wn, note) in enumerate(sizes):
        ng = max(1, int(float(wp[:-1]) // 9))
        dev += [
            ("pmos", f"M{2 * k + 1}", dict(w=wp, l="0.13u", ng=ng), dict(S="VDD", G=nodes[k], D=nodes[k + 1], B="VDD"), note),
            ("nmos", f"M{2 * k + 2}", dict(w=wn, l="0.13u", ng=ng), dict(D=nodes[k + 1], G=nodes[k], S="VSS", B="VSS"), "Wp/Wn 2"),
        ]
    write(CELLS + "outbuf.sch", ports, dev, rows=4)


def dcdl():
    ports = [("i", "IN"), ("i", "TRIM[6:0]"), ("i", "VBPD"), ("i", "VBND"), ("o", "OUT"), ("io", "VDD"), ("io", "VSS")]
    nodes = ["IN"] + [f"s{k}" for k in range(1, DL["STAGES"])] + ["OUT"]
    dev = []
    m = 0
    for k in range(DL["STAGES"]):
        a, y = nodes[k], nodes[k + 1]
        first = k == 0
        dev += [
            ("pmos", f"M{m + 1}", dict(w=DL["W_SP"], l=P["L_ST"], ng=4), dict(S="VDD", G="VBPD", D=f"p{k}", B="VDD"),
             "ring_stage starve plus 9%, so TRIM 0 sits below T less the decision offset" if first else "as stage 1"),
            ("pmos", f"M{m + 2}", dict(w=P["W_P"], l=P["L_SW"], ng=2), dict(S=f"p{k}", G=a, D=y, B="VDD"),
             "ring_stage switch" if first else "as stage 1"),
            ("nmos", f"M{m + 3}", dict(w=P["W_N"], l=P["L_SW"]), dict(D=y, G=a, S=f"n{k}", B="VSS"),
             "ring_stage switch" if first else "as stage 1"),
            ("nmos", f"M{m + 4}", dict(w=DL["W_SN"], l=P["L_ST"], ng=2), dict(D=f"n{k}", G="VBND", S="VSS", B="VSS"),
             "ring_stage starve plus 9%" if first else "as stage 1"),
            ("capa", f"Cw{k + 1}", dict(value="3f"), dict(P=y, M="VSS"), "wire estimate, as in ring_stage" if first else "as stage 1"),
        ]
        m += 4
    ln = nodes[DL["LOAD_AT"]]
    dev += [
        ("pmos", f"M{m + 1}", dict(w="2.2u", l="0.13u"), dict(S="VDD", G=ln, D="VDD", B="VDD"),
         "half the gate load on CLK_OUT, like a ring node"),
        ("nmos", f"M{m + 2}", dict(w="1.35u", l="0.13u"), dict(D="VSS", G=ln, S="VSS", B="VSS"), "replica load, NMOS half"),
    ]
    m += 2
    tn = nodes[DL["TRIM_AT"]]
    for bit in range(7):
        dev += [
            ("nmos", f"M{m + 1}", dict(w=DL["CW"], l=DL["CL"], m=2 ** bit), dict(D=f"t{bit}", G=tn, S=f"t{bit}", B="VSS"),
             "gate cap unit, about 1 ps at 600 MHz" if bit == 0 else f"{2 ** bit} units"),
            ("nmos", f"M{m + 2}", dict(w="0.15u", l="0.13u", m=2 ** bit), dict(D=f"t{bit}", G=f"TRIM[{bit}]", S="VSS", B="VSS"),
             "switch, scaled with its cap"),
        ]
        m += 2
    write(CELLS + "dcdl.sch", ports, dev, rows=5)


DL = dict(W_SP="17.5u", W_SN="8.75u", STAGES=12, TRIM_AT=6, CW="0.3u", CL="0.13u", LOAD_AT=3)


if __name__ == "__main__":
    for name in sys.argv[1:]:
        globals()[name]()
