import sys

from schematic import Sheet

sheet = Sheet(["vdd", "vss", "ibias", "vbn", "vbp", "vbn_ota", "vbn_cmp", "vsum", "vth", "vdump"], "scripts/make_bias.py")
f = sheet.fet

# input diode and PMOS reference
f("MN0A", "nfet", 1, 2, "ibias", "ibias", "vss", "vss", "takes the bench's 2 uA in two units")
f("MN0B", "nfet", 1, 2, "ibias", "ibias", "vss", "vss")
f("MN1", "nfet", 1, 2, "pd", "ibias", "vss", "vss", "1 uA for the PMOS diode")
f("MPD", "pfet", 8, 1, "pd", "pd", "vdd", "vdd", "PMOS diode at 1 uA, wide so that MN1 keeps its margin at ss_cold")

# diode levels
for index, net in enumerate(["vbn", "vbn_ota", "vbn_cmp"], 1):
    f(f"MPO{index}", "pfet", 8, 1, net, "pd", "vdd", "vdd", f"1 uA into the {net} diode")
    f(f"MB{index}", "nfet", 1, 2, net, net, "vss", "vss", "diode, the unit its users mirror")

# comparator threshold
f("MPO4", "pfet", 8, 1, "vth", "pd", "vdd", "vdd", "1 uA into the threshold chain")
sheet.res("RTH", 0.35, 250, "vth", "nth", "vss", "0.25 V at 1 uA above the replica's V_GS")
f("MTH", "nfet", 2, 0.5, "nth", "nth", "vss", "vss", "replica of the comparator's input pair")
sheet.mim("CTH", 22, 22, "vth", "vss", "1 pF, holds vth against latch kickback")

# DAC reference sink
f("MN2", "nfet", 1, 2, "vbp", "ibias", "vss", "vss", "sinks 1 uA from the DAC's PMOS diode")

# summing node level
sheet.res("RS", 0.35, 350, "vdd", "vsum", "vss", "0.35 V at 1 uA")
f("MN3", "nfet", 1, 2, "vsum", "ibias", "vss", "vss", "1 uA through RS")

# dump level
for index in range(1, 4):
    sheet.res(f"RD{index}", 0.35, 350, "vdd", "vdump", "vss",
              "three copies of RS at three times the current, so vdump sits at vsum with 117 kOhm behind it" if index == 1 else "")
    f(f"MN4{'ABC'[index - 1]}", "nfet", 1, 2, "vdump", "ibias", "vss", "vss", "3 uA for the dump level" if index == 1 else "")

sheet.wire_load("C1", "5f", "vsum")
sheet.wire_load("C2", "5f", "vdump")
sheet.wire_load("C3", "5f", "pd")
sheet.write(sys.argv[1])
