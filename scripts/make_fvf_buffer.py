import sys

from schematic import Sheet

S = dict(m1w=96, m1l=1.5, m1rw=24, m2w=30, m2l=6, cw=8, cl=1, mpw=100, mpl=2,
         fw=10, fl=1, rg=200, pw=3, pl=2, rl=300, ycap=30, rp=350, srw=3.4, ew=4, el=4, sw=0.5, sl=20, lw=16, ll=4, rf=150, rfx=50, xw=20, cx=38)
for key in S:
    if S[key] == int(S[key]):
        S[key] = int(S[key])

sheet = Sheet(["vdd", "vss", "ina", "inb", "vhold", "vbn", "out"], "scripts/make_fvf_buffer.py")
f = sheet.fet

# followers and replica
f("M1A", "pfet", S["m1w"], S["m1l"], "ya", "vg", "ina", "ina", "follower at 5 uA. Wide, short and in its own well so that VG stays near 0.15 V at ss_cold")
f("M1B", "pfet", S["m1w"], S["m1l"], "yb", "vg", "inb", "inb", "as M1A")
f("M1R", "pfet", S["m1rw"], S["m1l"], "r", "vg", "vhold", "vhold", "quarter of M1 at a quarter of its current, so ina and inb sit at vhold")
f("MSA", "nfet", 12, 8, "ya", "vbn", "vss", "vss", "I_B, 5 uA from vbn at tt. One long device in place of five units, for a hold offset under 1 mV")
f("MSB", "nfet", 12, 8, "yb", "vbn", "vss", "vss", "as MSA")
f("MSR", "nfet", S["srw"], 8, "r", "vbn", "vss", "vss", "a quarter of MSA's current, so the replica tracks I_B over corners")
f("MFR", "nfet", S["fw"], S["fl"], "vdd", "r", "vg", "vss", "drives VG from the replica's drain. A diode-connected replica would leave its sink no headroom at ss_cold")
sheet.res("RG", 0.35, S["rg"], "vg", "vss", "vss", "pull-down for MFR. VG is near 0.15 V at ss_cold, too low for a sink")
sheet.res("RZR", 0.35, 40, "r", "rz", "vss", "zero for the replica loop. r is its high-impedance node and VG carries the follower gates")
sheet.mim("CZR", 22, 22, "rz", "vss", "1 pF, with RZR about 100 deg of margin")

# shunt and copy mirrors
f("M2A", "nfet", S["m2w"], S["m2l"], "da", "ya", "vss", "vss", "shunt, about 10 uA. 180 um2 keeps the copy within 0.5%")
f("M3A", "nfet", S["m2w"], S["m2l"], "ea", "ya", "vss", "vss", "copy of M2A, sinks from out")
f("M2B", "nfet", S["m2w"], S["m2l"], "db", "yb", "vss", "vss", "as M2A")
f("M3B", "nfet", S["m2w"], S["m2l"], "eb", "yb", "vss", "vss", "as M3A, feeds the subtractor")
f("MC2A", "nfet", S["cw"], S["cl"], "ina", "vcn", "da", "vss", "cascode, puts M2A drain at the level of M3A drain")
f("MC3A", "nfet", S["cw"], S["cl"], "out", "vcn", "ea", "vss", "as MC2A")
f("MC2B", "nfet", S["cw"], S["cl"], "inb", "vcn", "db", "vss", "as MC2A")
f("MC3B", "nfet", S["cw"], S["cl"], "pa", "vcn", "eb", "vss", "as MC2A")

# subtractor
f("MP1", "pfet", S["mpw"], S["mpl"], "pa", "pg", "vdd", "vdd", "subtractor input, 10 uA, in weak inversion so pg stays above 0.2 V at ss_cold")
f("MP2", "pfet", S["mpw"], S["mpl"], "out", "pg", "vdd", "vdd", "subtractor output, sources into out")
f("MFP", "nfet", S["pw"], S["pl"], "vdd", "pa", "sp", "vss", "level shift from pa, the fast loop that sets pg")
f("MFX", "nfet", S["xw"], S["pl"], "vdd", "x", "sx", "vss", "level shift from the servo output")
sheet.res("RFP", 0.35, S["rf"], "sp", "pg", "vss", "source resistor, so that the two shifts share pg in a fixed ratio")
sheet.res("RFX", 0.35, S["rfx"], "sx", "pg", "vss", "as RFP")
sheet.res("RP", 0.35, S["rp"], "pg", "vss", "vss", "pull-down for MFP and MFX. pg is near 0.25 V at ss_cold, too low for a sink")
sheet.res("RZP", 0.35, 30, "pa", "pz", "vss", "zero for the level-shift loop, whose second pole is the large MP gate load on pg")
sheet.mim("CZP", 30, 30, "pz", "vss", "2 pF, with RZP about 75 deg of margin")

# servo holding pa at out
f("MEA", "nfet", S["ew"], S["el"], "vdd", "pa", "tail", "vss", "servo pair, pa side")
f("MEB", "nfet", S["ew"], S["el"], "x", "out", "tail", "vss", "servo pair, out side, drives x")
f("MET1", "nfet", S["sw"], S["sl"], "tail", "vbn", "vss", "vss", "servo tail, two units of MSD")
f("MET2", "nfet", S["sw"], S["sl"], "tail", "vbn", "vss", "vss", "as MET1")
f("MLX", "pfet", S["lw"], S["ll"], "x", "pl", "vdd", "vdd", "servo load, copy of MLD")
f("MLD", "pfet", S["lw"], S["ll"], "pl", "pl", "vdd", "vdd", "load diode")
f("MSD", "nfet", S["sw"], S["sl"], "pl", "vbn", "vss", "vss", "load diode current")
sheet.mim("CX", S["cx"], S["cx"], "x", "vss", "servo's dominant pole")

# cascode gate
sheet.res("R1", 0.35, S["rl"], "vdd", "vcn", "vss", "0.3 V at 1 uA, so M2 and M3 keep 0.15 V of margin at ss_cold")
f("MSC", "nfet", 1, 2, "vcn", "vbn", "vss", "vss", "1 uA for the cascode gate")

if S["ycap"]:
    sheet.mim("CYA", S["ycap"], S["ycap"], "ya", "vss", "sets the follower loop's crossing below the pole at ina")
    sheet.mim("CYB", S["ycap"], S["ycap"], "yb", "vss", "as CYA")
sheet.wire_load("C1", "5f", "ya")
sheet.wire_load("C2", "5f", "yb")
sheet.wire_load("C3", "10f", "out")
sheet.wire_load("C4", "5f", "vg")
sheet.write(sys.argv[1])
