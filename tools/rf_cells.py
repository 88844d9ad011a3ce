"""Size tables of ta_amp and ta_capbank; running it rewrites their schematics and symbols."""

import sys

from schgen import Sheet

P = dict(
    r0=1100, r1=3400, sw_w=60,
    cu_side=19.81, cfix_side=4, cwire="100f",
    sw_wu=1120, sw_fw=7.5, pd_wu=15, pu_wu=15, rdel=14000, rweak_l=43, sw_split=8,
)
for a in sys.argv[1:]:
    k, v = a.split("=")
    P[k] = float(v) if k != "cwire" else v


def res_l(r, w):
    # high_po: head 345.8/(w+0.156), body 317.4*(l+0.247)/w
    return round((r - 345.8 / (w + 0.156)) * w / 317.4 - 0.247, 2)


def shifter(s, tag, din, q, qb, avdd="avdd", dvdd="dvdd", gnd="gnd"):
    s.std("x" + tag + "inv", "inv_1", {"A": din, "Y": tag + "_b"}, dvdd, gnd, note="dvdd complement")
    s.mos("M" + tag + "n1", "nfet_g5v0d10v5", 8, 0.5, 2, qb, din, gnd, gnd, "8u to win over the pfet at ss_cold")
    s.mos("M" + tag + "n2", "nfet_g5v0d10v5", 8, 0.5, 2, q, tag + "_b", gnd, gnd)
    s.mos("M" + tag + "p1", "pfet_g5v0d10v5", 2, 0.5, 1, qb, q, avdd, avdd, "weak cross-coupled pair")
    s.mos("M" + tag + "p2", "pfet_g5v0d10v5", 2, 0.5, 1, q, qb, avdd, avdd)


def amp():
    s = Sheet()
    ports = [("ipin", "inp"), ("ipin", "inn"), ("iopin", "outp"), ("iopin", "outn"), ("ipin", "vgb"),
             ("ipin", "vcas"), ("ipin", "band0"), ("ipin", "band1"), ("iopin", "avdd"), ("iopin", "dvdd"),
             ("iopin", "gnd")]
    s.ports(ports)
    for sd in ("p", "n"):
        note = (lambda t: t)
        s.mim("Cin" + sd, 42, 42, "g" + sd + "x", "in" + sd, note("3.5 pf ac coupling"))
        s.res("Rb" + sd, 1, res_l(5000, 1), "vgb", "g" + sd + "x", "gnd", note("5k gate bias"))
        s.res("Rs" + sd, 40, 0.5, "g" + sd + "x", "g" + sd, "gnd", note("15 ohm gate stopper"))
        s.mos("Mcs" + sd, "nfet_01v8", 192, 0.15, 96, "d" + sd, "g" + sd, "gnd", "gnd",
              note("96 replica fingers at 0.25 ma, 85 ms at tt"))
        s.mos("Mcg" + sd, "nfet_g5v0d10v5", 384, 0.5, 96, "out" + sd, "vcas", "d" + sd, "gnd",
              note("96 replica fingers of 4 um, low vgs keeps the cs drain at 1 v at ss_hot"))
        s.mim("Cfb" + sd, 45.8, 45.8, "f" + sd, "out" + sd, note("4.2 pf, 21 ohm at 1.8 ghz, a tenth of band 3 rf"))
        s.res("R0" + sd, 2, res_l(P["r0"], 2), "f" + sd, "g" + sd + "x", "gnd",
              note("%d ohm, band 0 feedback" % P["r0"]))
        s.res("R1" + sd, 2, res_l(P["r1"], 2), "k1" + sd, "g" + sd + "x", "gnd",
              note("%d ohm, one conductance step" % P["r1"]))
        s.mos("Msw1" + sd, "nfet_g5v0d10v5", P["sw_w"], 0.5, int(P["sw_w"] / 10), "f" + sd, "b0h", "k1" + sd, "gnd",
              note("60 um for low ron at 1.5 v vgs"))
        for k in range(2):
            s.res("R2%s_%d" % (sd, k), 2, res_l(P["r1"], 2), "k2" + sd, "g" + sd + "x", "gnd",
                  note("two r1 units") if k == 0 else None)
            s.mos("Msw2%s_%d" % (sd, k), "nfet_g5v0d10v5", P["sw_w"], 0.5, int(P["sw_w"] / 10), "f" + sd, "b1h",
                  "k2" + sd, "gnd", note("two sw1 units") if k == 0 else None)
        s.newrow()
    for sd in ("p", "n"):
        s.cap("Cwg" + sd, "20f", "g" + sd, "gnd", "estimate, gate wire")
        s.cap("Cwd" + sd, "30f", "d" + sd, "gnd", "estimate, cascode source wire")
        s.cap("Cwo" + sd, "50f", "out" + sd, "gnd", "estimate, output wire to the pad")
    s.newrow()
    s.mim("Ccas", 31.5, 31.5, "vcas", "gnd", "vcas bypass")
    s.mim("Cvgb", 31.5, 31.5, "vgb", "gnd", "vgb bypass")
    s.newrow()
    shifter(s, "s0", "band0", "b0h", "b0l")
    s.newrow()
    shifter(s, "s1", "band1", "b1h", "b1l")
    s.write("ta_amp", ports, "tools/rf_cells.py")


def capbank():
    s = Sheet()
    ports = [("iopin", "outp"), ("iopin", "outn"), ("ipin", "code0"), ("ipin", "code1"), ("ipin", "code2"),
             ("ipin", "code3"), ("iopin", "avdd"), ("iopin", "dvdd"), ("iopin", "gnd")]
    s.ports(ports)
    cu = P["cu_side"]
    cu_f = 2e-15 * cu * cu + 0.19e-15 * 4 * cu
    for i in range(4):
        n = 2 ** i
        a, b, g, gb = "a%d" % i, "b%d" % i, "g%d" % i, "gb%d" % i
        for k in range(n):
            s.mim("Cp%d_%d" % (i, k), cu, cu, "outp", a, "bit %d, %d unit cells of 0.8 pf" % (i, n) if k == 0 else None)
            s.mim("Cn%d_%d" % (i, k), cu, cu, "outn", b, "bit %d, %d unit cells" % (i, n) if k == 0 else None)
        bp = "%gf" % round(0.05 * n * cu_f * 1e15, 1)
        s.cap("Cbpa%d" % i, bp, a, "gnd", "estimate, bottom plate 5 %")
        s.cap("Cbpb%d" % i, bp, b, "gnd", "estimate, bottom plate 5 %")
        split = int(P["sw_split"])
        w = P["sw_wu"] / split
        nf = int(round(w / P["sw_fw"]))
        for k in range(n * split):
            ends = (a, b) if k % 2 == 0 else (b, a)
            s.mos("Msw%d_%d" % (i, k), "nfet_g5v0d10v5", w, 0.5, nf, ends[0], g, ends[1], "gnd",
                  "bit %d, %d units of %g um, msb ron 0.33 ohm at ss_hot" % (i, n * split, w) if k == 0 else None)
        wpd = n * P["pd_wu"]
        s.mos("Mpda%d" % i, "nfet_g5v0d10v5", wpd, 0.5, max(1, n // 2), a, g, "gnd", "gnd",
              "pull-down scaled with the bit")
        s.mos("Mpdb%d" % i, "nfet_g5v0d10v5", wpd, 0.5, max(1, n // 2), b, g, "gnd", "gnd", "pull-down scaled with the bit")
        wpu = n * P["pu_wu"]
        s.mos("Mpua%d" % i, "pfet_g5v0d10v5", wpu, 0.5, max(1, n), a, "pn%d" % i, "avdd", "avdd",
              "pulsed pull-up scaled with the bit")
        s.mos("Mpub%d" % i, "pfet_g5v0d10v5", wpu, 0.5, max(1, n), b, "pn%d" % i, "avdd", "avdd", "pulsed pull-up scaled with the bit")
        if P["rweak_l"] > 0:
            s.res("Rwa%d" % i, 0.35, P["rweak_l"], gb, a, "gnd", "40k holds the end at avdd")
            s.res("Rwb%d" % i, 0.35, P["rweak_l"], gb, b, "gnd", "40k holds the end at avdd")
        s.newrow()
        shifter(s, "s%d" % i, "code%d" % i, "q%d" % i, "qb%d" % i)
        s.mos("Mbna%d" % i, "nfet_g5v0d10v5", 2 * n, 0.5, n, gb, "q%d" % i, "gnd", "gnd", "first driver stage")
        s.mos("Mbpa%d" % i, "pfet_g5v0d10v5", 4 * n, 0.5, n, gb, "q%d" % i, "avdd", "avdd")
        k = max(1, int(round(n * P["sw_wu"] / 375)))
        s.mos("Mbnb%d" % i, "nfet_g5v0d10v5", 4 * k, 0.5, k, g, gb, "gnd", "gnd",
              "gate driver, 2 ns into the bit gates")
        s.mos("Mbpb%d" % i, "pfet_g5v0d10v5", 8 * k, 0.5, 2 * k, g, gb, "avdd", "avdd")
        s.res("Rdl%d" % i, 1, res_l(P["rdel"], 1), g, "rc%d" % i, "gnd", "14k and 0.2 pf, pulse of 5 to 7 ns")
        s.mim("Cdl%d" % i, 10, 10, "rc%d" % i, "gnd", "pulse delay")
        s.mos("Mdna%d" % i, "nfet_g5v0d10v5", 1, 0.5, 1, "dx%d" % i, "rc%d" % i, "gnd", "gnd", "minimum delay buffer")
        s.mos("Mdpa%d" % i, "pfet_g5v0d10v5", 2, 0.5, 1, "dx%d" % i, "rc%d" % i, "avdd", "avdd")
        s.mos("Mdnb%d" % i, "nfet_g5v0d10v5", 1, 0.5, 1, "gd%d" % i, "dx%d" % i, "gnd", "gnd")
        s.mos("Mdpb%d" % i, "pfet_g5v0d10v5", 2, 0.5, 1, "gd%d" % i, "dx%d" % i, "avdd", "avdd")
        s.mos("Mnda%d" % i, "nfet_g5v0d10v5", 4, 0.5, 1, "pn%d" % i, gb, "nm%d" % i, "gnd",
              "nand, low for one pulse after turn-off")
        s.mos("Mndb%d" % i, "nfet_g5v0d10v5", 4, 0.5, 1, "nm%d" % i, "gd%d" % i, "gnd", "gnd")
        s.mos("Mnpa%d" % i, "pfet_g5v0d10v5", 4, 0.5, 1, "pn%d" % i, gb, "avdd", "avdd")
        s.mos("Mnpb%d" % i, "pfet_g5v0d10v5", 4, 0.5, 1, "pn%d" % i, "gd%d" % i, "avdd", "avdd")
        s.newrow()
    side = P["cfix_side"]
    s.mim("Cfixa", side, side, "outp", "outn", "fixed differential")
    s.cap("Cwp", P["cwire"], "outp", "gnd", "estimate, wire load")
    s.cap("Cwn", P["cwire"], "outn", "gnd")
    s.write("ta_capbank", ports, "tools/rf_cells.py")


if __name__ == "__main__":
    amp()
    capbank()
