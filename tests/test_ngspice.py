from taitune import ngspice

NETLIST = """* extracted
.subckt core a b g gnd
X0 a g b gnd sky130_fd_pr__nfet_g5v0d10v5 ad=1 as=1 w=10 l=0.5 nf=4
X1 a g b gnd sky130_fd_pr__nfet_g5v0d10v5 ad=1 as=1 w=10 l=0.5 nf=4
X2 a g b gnd sky130_fd_pr__nfet_g5v0d10v5 ad=1
+ as=1 w=10 l=0.5 nf=4
X3 a g b gnd sky130_fd_pr__nfet_g5v0d10v5 ad=0 as=1 w=10 l=0.5 nf=4
X4 gnd gnd gnd gnd sky130_fd_pr__nfet_g5v0d10v5 ad=1 as=1 w=10 l=0.5 nf=4
X5 a b sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X6 a b sky130_fd_pr__cap_mim_m3_1 l=20 w=20
XM7 a g b gnd sky130_fd_pr__nfet_01v8 l=0.15 w=1 mult=1 m=1
XM8 a g b gnd sky130_fd_pr__nfet_01v8 l=0.15 w=1 mult=1 m=1
X9 a b gnd sky130_fd_sc_hd__inv_1
X10 a b gnd sky130_fd_sc_hd__inv_1
.ends
"""


def write(folder, mismatch):
    netlist, header = folder / "cells.spice", folder / "header.spice"
    netlist.write_text(NETLIST)
    header.write_text(f".param MC_MM_SWITCH={mismatch}\n.param MC_PR_SWITCH=0\n")
    return netlist, header


def test_merged_parallel_devices(tmp_path):
    netlist, header = write(tmp_path, 0)
    path = ngspice.merged(netlist, header, tmp_path)
    assert path != netlist
    lines = path.read_text().splitlines()
    devices = [line for line in lines if line.startswith("X")]
    assert "X0 a g b gnd sky130_fd_pr__nfet_g5v0d10v5 ad=1 as=1 w=10 l=0.5 nf=4 m=3" in devices
    assert "X3 a g b gnd sky130_fd_pr__nfet_g5v0d10v5 ad=0 as=1 w=10 l=0.5 nf=4" in devices
    assert "X5 a b sky130_fd_pr__cap_mim_m3_1 l=20 w=20 m=2" in devices
    assert not any(line.startswith(("X1 ", "X2 ", "X4 ", "X6 ")) for line in devices)
    # schematic devices with their own m, and cells of the library, stay one for one
    assert sum(line.startswith(("XM7 ", "XM8 ", "X9 ", "X10 ")) for line in devices) == 4
    assert lines[-1] == ".ends"


def test_merged_keeps_netlist_with_mismatch(tmp_path):
    netlist, header = write(tmp_path, 1)
    assert ngspice.merged(netlist, header, tmp_path) == netlist


def test_merged_keeps_netlist_without_switch(tmp_path):
    netlist, header = write(tmp_path, 0)
    header.write_text(".temp 27\n")
    assert ngspice.merged(netlist, header, tmp_path) == netlist
