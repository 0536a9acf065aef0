#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# lpf_rsw_sch.py  types out xschem/lpf_rsw.sch
# ---------------------------------------------------------------------------

from pathlib import Path

out = []
lab_count = [0]

def label(x, y, net, right):
    lab_count[0] += 1
    out.append(f"C {{lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{lab_count[0]} lab={net}}}")

def device(kind, rail, name, x, y, top, g, bottom, w, l, nf=1):
    out.append(f"C {{sky130_fd_pr/{kind}.sym}} {x} {y} 0 0 {{name={name} L={l} W={w} nf={nf} model={kind} spiceprefix=X}}")
    label(x + 20, y - 30, top, True)
    label(x - 20, y, g, False)
    label(x + 20, y + 30, bottom, True)
    label(x + 20, y, rail, True)

def mos(name, x, y, d, g, s, w, l, nf=1):
    device("nfet_01v8", "VSS", name, x, y, d, g, s, w, l, nf)

def text(x, y, s, size=0.3):
    out.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}")

def pmos(name, x, y, d, g, s, w, l):
    device("pfet_01v8", "VDD", name, x, y, s, g, d, w, l)

def inverter(tag, x, y, a, z, wp, wn, l):
    pmos("MP" + tag, x, y, z, a, "VDD", wp, l)
    mos("MN" + tag, x, y + 130, z, a, "VSS", wn, l)

def nand(tag, x, y, a, b, z, stack):
    pmos(f"MP{tag}A", x, y, z, a, "VDD", 1, 0.5)
    pmos(f"MP{tag}B", x + 220, y, z, b, "VDD", 1, 0.5)
    mos(f"MN{tag}A", x, y + 130, z, a, stack, 0.42, 0.5)
    mos(f"MN{tag}B", x, y + 260, stack, b, "VSS", 0.42, 0.5)

def nor(tag, x, y, a, b, z, stack):
    pmos(f"MP{tag}A", x, y, stack, a, "VDD", 1, 0.5)
    pmos(f"MP{tag}B", x, y + 130, z, b, stack, 1, 0.5)
    mos(f"MN{tag}A", x, y + 260, z, a, "VSS", 0.42, 0.5)
    mos(f"MN{tag}B", x + 220, y + 260, z, b, "VSS", 0.42, 0.5)

out += ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]

# ports, in subckt order
for k, (sym, net) in enumerate([("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "RANGE"), ("ipin", "SLOW"),
                                ("iopin", "DL"), ("iopin", "DR"), ("iopin", "SL"), ("iopin", "SR"),
                                ("iopin", "GXL"), ("iopin", "GXR"), ("opin", "SLOW_BUF"),
                                ("iopin", "RS"), ("iopin", "RF")]):
    out.append(f"C {{{sym}.sym}} -400 {-560 + 30 * k} 0 0 {{name=p{k + 1} lab={net}}}")

rule = "-" * 64
text(-420, -820, f"{rule}\nlpf_rsw.sch  range select, non-overlapping gate-line switches\n{rule}", 0.4)
text(-420, -700, "typed out by xschem/gen/lpf_rsw_sch.py", 0.25)

# input gates
text(0, -660, "input gates, SLOW overrides RANGE", 0.4)
inverter("SL1", -900, -560, "SLOW", "SLOW_N", 1, 0.42, 0.5)
inverter("SL2", -600, -560, "SLOW_N", "SLOW_BUF", 1, 0.42, 0.5)
nand("IN1", 60, -560, "RANGE", "SLOW_N", "RANGE_N", "RANGE_STACK")
inverter("IN2", 360, -560, "RANGE_N", "RANGE_BUF", 1, 0.42, 0.5)
text(0, -230, "L=0.5 cuts pfet leakage\nWp=1 centers the threshold")

# non-overlapping phases
for row, (ph, drive, other, y) in enumerate([("JOIN", "RANGE_N", "GROUND", -100), ("GROUND", "RANGE_BUF", "JOIN", 420)]):
    text(0, y - 100, f"{ph.lower()} phase", 0.4)
    nor(f"{ph}", 60, y, drive, other, f"{ph}_NOR", f"{ph}_STACK")
    text(0, y + 330, "NOR, feedback from the other phase\nL=0.5 cuts leakage")
    prev = f"{ph}_NOR"
    for k in range(3):
        inverter(f"{ph}D{k + 1}", 500 + 300 * k, y + 60, prev, f"{ph}_DELAY{k + 1}", 0.42, 0.42, 4)
        prev = f"{ph}_DELAY{k + 1}"
    text(460, y + 260, "three L=4 stages set the dead time")
    inverter(f"{ph}DRV", 1420, y + 60, prev, ph, 1, 0.42, 0.5)
    text(1380, y + 260, "switch gate driver\nL=0.5 cuts leakage")

# gate-line switches, left and right identical
text(0, 880, "gate-line switches", 0.4)
for k, (side, d, g) in enumerate([("L", "DL", "GXL"), ("R", "DR", "GXR")]):
    mos(f"MJ{side}", 60 + 240 * k, 980, d, "JOIN", g, 0.42, 4)
    mos(f"MG{side}", 620 + 240 * k, 980, g, "GROUND", "VSS", 0.84, 4)
text(0, 1060, "join, W=0.42 L=4\nIoff about 1 pA at 85 C\nRon far below the gate-line limit")
text(560, 1060, "ground, W=0.84 L=4\nGX at VSS in under 3 us\nIoff about 1 pA at 85 C")

# column source rails
text(0, 1660, "column source rails", 0.4)
inverter("RS", 60, 1760, "GROUND_DELAY3", "RS", 1, 0.84, 0.5)
mos("MRF", 620, 1890, "RF", "VDD", "VSS", 0.84, 0.5)
text(0, 2000, "RS follows the ground phase: VSS while the columns conduct,\nVDD while they idle, so their bottom units sit at V_GS = -VDD\nand the lift needs no bias node to charge the rail")
text(560, 2000, "always on, the same device as MNRS,\nso both rails see the same switch\nRS 2.9 uV and RF 0.3 uV above VSS in the\nhigh range at ff_hot, 85 C (offset bench)")

# splitter switches and dumps
text(0, 1300, "splitter switches and dumps", 0.4)
for k, (side, d, s_, dump) in enumerate([("L", "DL", "SL", "DML"), ("R", "DR", "SR", "DMR")]):
    mos(f"MSJ{side}", 60 + 240 * k, 1400, s_, "SLOW_N", d, 0.42, 4)
    mos(f"MSD{side}", 620 + 240 * k, 1400, s_, "SLOW_BUF", dump, 0.42, 4)
    mos(f"MDM{side}[13:0]", 1180 + 240 * k, 1400, dump, dump, "VSS", 36, 4, 8)
text(0, 1480, "join, on but in the 1 Hz range\nnearly zero V_DS when off")
text(560, 1480, "dump, on in the 1 Hz range")
text(1120, 1480, "dump diode, 504/4 against the 56/4 on DL\ncurrent density 2.2 % below DL's in the 1 Hz range\nholds the dump within 15 mV of DL")

Path(__file__).resolve().parents[1].joinpath("lpf_rsw.sch").write_text("\n".join(out) + "\n")
