#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# lpf_buf_sch.py  types out xschem/lpf_buf.sch from its size table
# ---------------------------------------------------------------------------

from pathlib import Path

PORTS = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "INP"), ("ipin", "INN"), ("opin", "OUT"), ("iopin", "IB")]

# PG follows IB through MR at low frequency and N2 through CQ in a kick. MR's
# time constant is kept at tens to hundreds of microseconds, because a PG that
# lags IB at 50 Hz lets VDD ripple reach OUT through M6.

# symbol, name, x, y, D, G, S, B, W, L, model, reason
MOS = [
    ('pfet_01v8', 'MB', 0, -500, 'IB', 'IB', 'VDD', 'VDD', 4, 8, 'pfet_01v8', 'bias diode, 50 nA unit, L=8 for matching'),
    ('pfet_01v8', 'MT', 400, -500, 'TAIL', 'IB', 'VDD', 'VDD', 4, 8, 'pfet_01v8', 'tail, one unit, 50 nA'),
    ('pfet_01v8', 'M6[1:0]', 1200, -500, 'OUT', 'PG', 'VDD', 'VDD', 4, 2, 'pfet_01v8', 'class-AB pull-up, 490 nA at rest with PG on IB, L=2 gives 11 to 17 uA with PG 0.3 V down'),
    ('pfet_01v8_lvt', 'M1', 400, -300, 'N1', 'INN', 'TAIL', 'TAIL', 4, 16, 'pfet_01v8_lvt', 'input pair, lvt for 0.70 V at ss, 64 um2 against 1/f noise'),
    ('pfet_01v8_lvt', 'M2', 800, -300, 'N2', 'INP', 'TAIL', 'TAIL', 4, 16, 'pfet_01v8_lvt', 'W/L 1/4 lifts TAIL for 0.40 V at ff'),
    ('nfet_01v8', 'M3', 400, -100, 'N1', 'N1', 'VSS', 'VSS', 4, 4, 'nfet_01v8', 'mirror, weak inversion keeps N1 low, 16 um2 against 1/f noise'),
    ('nfet_01v8', 'M4', 800, -100, 'N2', 'N1', 'VSS', 'VSS', 4, 4, 'nfet_01v8', 'mirror, same unit as M3'),
    ('nfet_01v8', 'M5[9:0]', 1200, -100, 'OUT', 'N2', 'VSS', 'VSS', 2, 2, 'nfet_01v8', 'gain stage, 10 units, small load on N2'),
    ('pfet_01v8_lvt', 'MR', 2000, -500, 'PG', 'VG', 'IB', 'IB', 0.42, 4, 'pfet_01v8_lvt', 'pseudo-resistor, well on IB so its PG junction sits at 0 V'),
    ('pfet_01v8_lvt', 'MRR[3:0]', 2400, -500, 'VG', 'VG', 'IB', 'IB', 0.42, 4, 'pfet_01v8_lvt', 'replica, VG sets MR to a quarter of MRB with PG low'),
    ('nfet_01v8', 'MRB', 2400, -100, 'VG', 'N1', 'VSS', 'VSS', 0.42, 8, 'nfet_01v8', 'replica bias, about 1.6 nA off the mirror diode'),
]

# name, x, y, top plate, bottom plate, W, L, reason
CAP = [
    ('CC', 1200, -300, 'N2', 'OUT', 27, 27, 'Miller, 1.5 pF for 40 kHz UGB'),
    ('CQ', 1600, -300, 'PG', 'N2', 14, 14, 'gate coupling, 0.39 pF, bottom plate on N2, larger lets VDD ripple into N2'),
]

RULE = "-" * 50
lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
labels = 0


def pin(x, y, net, right):
    global labels
    labels += 1
    lines.append("C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}" % (x, y, 1 if right else 0, labels, net))


# ports
for index, (symbol, net) in enumerate(PORTS):
    lines.append("C {%s.sym} -300 %d 0 0 {name=p%d lab=%s}" % (symbol, -560 + 20 * index, index + 1, net))

# banner
lines.append("T {%s\nlpf_buf.sch   output buffer, two-stage Miller, class-AB pull-up\n%s} -300 -760 0 0 0.4 0.4 {}" % (RULE, RULE))
lines.append("T {typed out by xschem/gen/lpf_buf_sch.py} -300 -640 0 0 0.25 0.25 {}")

# transistors
for symbol, name, x, y, drain, gate, source, bulk, width, length, model, reason in MOS:
    lines.append("T {%s} %d %d 0 0 0.25 0.25 {}" % (reason, x - 40, y - 80))
    lines.append("C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=%s L=%s W=%s nf=1 model=%s spiceprefix=X}"
                 % (symbol, x, y, name, length, width, model))
    top, bottom = (source, drain) if symbol.startswith("p") else (drain, source)
    pin(x + 20, y - 30, top, True)
    pin(x - 20, y, gate, False)
    pin(x + 20, y + 30, bottom, True)
    pin(x + 20, y, bulk, True)

# Miller capacitor
for name, x, y, top, bottom, width, length, reason in CAP:
    lines.append("T {%s} %d %d 0 0 0.25 0.25 {}" % (reason, x - 40, y - 80))
    lines.append("C {sky130_fd_pr/cap_mim_m3_1.sym} %d %d 0 0 {name=%s W=%s L=%s MF=1 spiceprefix=X}"
                 % (x, y, name, width, length))
    pin(x, y - 30, top, True)
    pin(x, y + 30, bottom, True)

Path(__file__).resolve().parents[1].joinpath("lpf_buf.sch").write_text("\n".join(lines) + "\n")
