"""Size tables of ta_bias, ta_det and ta_cmp; running it rewrites their schematics and symbols."""

import sys

from schgen import Sheet


def mos(model, name, w, l, nf, d, g, s, b, note):
    return lambda sheet: sheet.mos(name, model, w, l, nf, d, g, s, b, note)


def res(name, w, l, p, m, b, note):
    return lambda sheet: sheet.res(name, w, l, p, m, b, note)


def cap(name, w, l, top, bottom, note):
    return lambda sheet: sheet.mim(name, w, l, top, bottom, note)


def wire(name, value, p, m, note):
    return lambda sheet: sheet.cap(name, value, p, m, note)


def cell(kind, name, pins, note, supply="dvdd", ground="gnd"):
    return lambda sheet: sheet.std(name, kind, pins, supply, ground, note)


N18, P18, N5, P5 = "nfet_01v8", "pfet_01v8", "nfet_g5v0d10v5", "pfet_g5v0d10v5"

BIAS_PORTS = [("in", "ibias"), ("out", "vgb"), ("out", "vcas"), ("out", "vbdet"), ("out", "vndet"),
              ("io", "avdd"), ("io", "gnd")]
BIAS = [
    mos(N5, "MN0", 8, 2, 2, "ibias", "ibias", "gnd", "gnd", "input diode, long for lambda"),
    mos(N5, "MN1", 8, 2, 2, "pref", "ibias", "gnd", "gnd", "1:1 into pmos reference"),
    mos(N5, "MN2", 2, 2, 1, "vgb", "ibias", "gnd", "gnd", "25 ua level-shift sink"),
    mos(P5, "MP0", 80, 2, 8, "pref", "pref", "avdd", "avdd", "pmos reference, long for lambda"),
    mos(P5, "MP1", 220, 2, 22, "rtop", "pref", "avdd", "avdd", "2.75x, replica plus shift current"),
    mos(N5, "MCR", 4, 0.5, 1, "rtop", "vcas", "rdrain", "gnd", "one amplifier cascode finger"),
    mos(N18, "MR", 2, 0.15, 1, "rdrain", "vgb", "gnd", "gnd", "one cs finger at 0.25 ma, 1:96"),
    mos(N18, "MLS", 20, 0.5, 4, "rtop", "rtop", "vgb", "gnd", "weak inversion keeps the shift small"),
    cap("CR", 10, 10, "rtop", "gnd", "dominant pole of replica loop"),
    mos(P5, "MP2", 100, 2, 10, "vcas", "pref", "avdd", "avdd", "1.25x, cascode stack current"),
    mos(N5, "MCV", 1, 0.5, 1, "vcas", "vcas", "vcasbot", "gnd", "twice the cascode density lifts the cs drain"),
    mos(N18, "MTV", 1, 0.15, 1, "vcasbot", "vcasbot", "gnd", "gnd", "sets the cs drain voltage"),
    cap("CV", 20, 20, "vcas", "gnd", "vcas decoupling"),
    mos(P5, "MP3", 40, 2, 4, "vbdet", "pref", "avdd", "avdd", "0.5x, 50 ua"),
    mos(N5, "MBT", 4, 0.5, 1, "vbdet", "vbdet", "vbdetbot", "gnd", "copy of the detector follower"),
    mos(N18, "MBB", 10, 0.5, 2, "vbdetbot", "vbdetbot", "gnd", "gnd", "sets the detector level"),
    cap("CB", 10, 10, "vbdet", "gnd", "vbdet decoupling"),
    mos(P5, "MP4", 20, 2, 2, "vndet", "pref", "avdd", "avdd", "0.25x"),
    mos(N5, "MND", 2, 2, 1, "vndet", "vndet", "gnd", "gnd", "copy of the detector sink"),
    cap("CN", 10, 10, "vndet", "gnd", "vndet decoupling"),
]

DET_PORTS = [("in", "inp"), ("in", "inn"), ("in", "rst"), ("in", "sela"), ("in", "selb"),
             ("out", "outa"), ("out", "outb"), ("in", "vbdet"), ("in", "vndet"),
             ("io", "avdd"), ("io", "dvdd"), ("io", "gnd")]
DET = [
    cap("CCP", 9, 9, "inp", "gatep", "0.17 pf coupling"),
    cap("CCN", 9, 9, "inn", "gaten", "0.17 pf coupling"),
    res("RBP", 0.69, 22, "vbdet", "gatep", "gnd", "10 kohm, 5 kohm or more at res low"),
    res("RBN", 0.69, 22, "vbdet", "gaten", "gnd", "10 kohm, 5 kohm or more at res low"),
    mos(N5, "MFP", 4, 0.5, 1, "avdd", "gatep", "peak", "gnd", "follower, matches bias copy"),
    mos(N5, "MFN", 4, 0.5, 1, "avdd", "gaten", "peak", "gnd", "follower, matches bias copy"),
    mos(N5, "MSK", 4, 2, 2, "peak", "vndet", "gnd", "gnd", "50 ua, settles in 20 ns at ss_hot"),
    cell("inv_1", "XIR", dict(A="rst", Y="rstn"), "rst inverse"),
    cell("inv_1", "XD1", dict(A="rstn", Y="rst1"), "delay so that clear rises after the hold switch opens"),
    cell("inv_1", "XD2", dict(A="rst1", Y="rst2"), "delay"),
    cell("inv_1", "XD3", dict(A="rst2", Y="rstd"), "delay"),
    mos(N5, "MLR1", 4, 0.5, 1, "shiftr1", "rstd", "gnd", "gnd", "same shifter as the holds"),
    mos(N5, "MLR2", 4, 0.5, 1, "clear", "rstn", "gnd", "gnd", "same as the hold shifters"),
    mos(P5, "MPR1", 1, 0.5, 1, "shiftr1", "clear", "avdd", "avdd", "weak, 1.62 v inputs must win"),
    mos(P5, "MPR2", 1, 0.5, 1, "clear", "shiftr1", "avdd", "avdd", "slow rising edge: clear follows hold switch opening"),
    mos(N5, "MRS", 4, 0.5, 1, "peak", "clear", "gnd", "gnd", "clears 0.75 pf within a cycle"),
    wire("CWP", "20f", "peak", "gnd", "wire load estimate"),
    cap("CPK", 11, 11, "peak", "gnd", "holds the peak between rf cycles"),
    cell("inv_1", "XIA", dict(A="sela", Y="selan"), "shifter input pair"),
    cell("inv_1", "XIB", dict(A="selb", Y="selbn"), "shifter input pair"),
    mos(N5, "MLA1", 4, 0.5, 1, "shifta1", "sela", "gnd", "gnd", "level shifter to avdd"),
    mos(N5, "MLA2", 4, 0.5, 1, "switcha", "selan", "gnd", "gnd", "fast turn-off edge drives the switch"),
    mos(P5, "MPA1", 1, 0.5, 1, "shifta1", "switcha", "avdd", "avdd", "weak, 1.62 v inputs must win"),
    mos(P5, "MPA2", 1, 0.5, 1, "switcha", "shifta1", "avdd", "avdd", "weak, 1.62 v inputs must win"),
    mos(N5, "MSA", 4, 0.5, 1, "peak", "switcha", "outa", "gnd", "thick, gate at avdd: a thin gate is too weak at ss_cold"),
    mos(N5, "MLB1", 4, 0.5, 1, "shiftb1", "selb", "gnd", "gnd", "level shifter to avdd"),
    mos(N5, "MLB2", 4, 0.5, 1, "switchb", "selbn", "gnd", "gnd", "fast turn-off edge drives the switch"),
    mos(P5, "MPB1", 1, 0.5, 1, "shiftb1", "switchb", "avdd", "avdd", "weak, 1.62 v inputs must win"),
    mos(P5, "MPB2", 1, 0.5, 1, "switchb", "shiftb1", "avdd", "avdd", "weak, 1.62 v inputs must win"),
    mos(N5, "MSB", 4, 0.5, 1, "peak", "switchb", "outb", "gnd", "thick, gate at avdd: a thin gate is too weak at ss_cold"),
    cap("CHA", 15.5, 15.5, "outa", "gnd", "0.5 pf hold"),
    cap("CHB", 15.5, 15.5, "outb", "gnd", "0.5 pf hold"),
]

CMP_PORTS = [("in", "inp"), ("in", "inn"), ("in", "clk"), ("out", "outp"), ("out", "outn"),
             ("io", "dvdd"), ("io", "gnd")]
CMP = [
    mos(N18, "M1", 24, 0.5, 4, "dp", "inp", "tail", "gnd", "12 um2 for 1.5 mv sigma"),
    mos(N18, "M2", 24, 0.5, 4, "dn", "inn", "tail", "gnd", "12 um2 for 1.5 mv sigma"),
    mos(N18, "M0", 8, 0.15, 2, "tail", "clk", "gnd", "gnd", "tail, decides within 1 ns"),
    mos(N18, "M3", 4, 0.5, 1, "latn", "latp", "dp", "gnd", "latch n, long for matching"),
    mos(N18, "M4", 4, 0.5, 1, "latp", "latn", "dn", "gnd", "latch n, long for matching"),
    mos(P18, "M5", 4, 0.5, 1, "latn", "latp", "dvdd", "dvdd", "latch p, long for matching"),
    mos(P18, "M6", 4, 0.5, 1, "latp", "latn", "dvdd", "dvdd", "latch p, long for matching"),
    mos(P18, "M7", 2, 0.5, 1, "latn", "clk", "dvdd", "dvdd", "precharge, long: its vt mismatch times the clk edge"),
    mos(P18, "M8", 2, 0.5, 1, "latp", "clk", "dvdd", "dvdd", "precharge, long: its vt mismatch times the clk edge"),
    mos(P18, "M9", 2, 0.5, 1, "dp", "clk", "dvdd", "dvdd", "precharge, long: its vt mismatch times the clk edge"),
    mos(P18, "M10", 2, 0.5, 1, "dn", "clk", "dvdd", "dvdd", "precharge, long: its vt mismatch times the clk edge"),
    mos(P18, "M11", 1, 0.15, 1, "tail", "clk", "dvdd", "dvdd", "tail precharge isolates inp from inn in reset"),
    wire("CWN", "5f", "latn", "gnd", "wire load estimate"),
    wire("CWP", "5f", "latp", "gnd", "wire load estimate"),
    cell("inv_1", "XBN", dict(A="latn", Y="latnb"), "fixed load, so the latch state leaves no offset"),
    cell("inv_1", "XBP", dict(A="latp", Y="latpb"), "fixed load, so the latch state leaves no offset"),
    cell("nor2_1", "XSN", dict(A="latnb", B="outp", Y="outn"), "sr latch"),
    cell("nor2_1", "XSP", dict(A="latpb", B="outn", Y="outp"), "sr latch"),
]

CELLS = {"ta_bias": (BIAS_PORTS, BIAS), "ta_det": (DET_PORTS, DET), "ta_cmp": (CMP_PORTS, CMP)}
KINDS = {"in": "ipin", "out": "opin", "io": "iopin"}


def write(name):
    ports, elements = CELLS[name]
    ports = [(KINDS[direction], net) for direction, net in ports]
    sheet = Sheet()
    sheet.ports(ports)
    for element in elements:
        element(sheet)
    sheet.write(name, ports, "tools/aux_cells.py")


if __name__ == "__main__":
    for name in sys.argv[1:] or CELLS:
        write(name)
