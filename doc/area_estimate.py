#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# area_estimate.py  device, resistor and MIM area of undrawn blocks
# ---------------------------------------------------------------------------

import re
import sys
from pathlib import Path

BLOCKS   = ("lpf_bias", "lpf_pmir", "lpf_rsw", "lpf_cap", "lpf_buf", "lpf_fbf")
DEVICE   = re.compile(r"^X\S+\s.*?\bsky130_fd_pr__(\w+)\s(.*)$")
VALUE    = re.compile(r"\b(W|L|nf|m|mult|MF)\s*=\s*'?([-+0-9.eE]+)'?")
RES_WIDTH = re.compile(r"^res_\w+_(\d+)p(\d+)$")


def read_devices(path):
    """(model, W, L, count) of each device line of a netlist; '+' lines are joined."""
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    devices = []
    for line in lines:
        match = DEVICE.match(line)
        if not match:
            continue
        values = dict(VALUE.findall(match[2]))

        # a poly resistor's width is in its model name
        width = RES_WIDTH.match(match[1])
        if width and "W" not in values:
            values["W"] = f"{width[1]}.{width[2]}"
        if "W" not in values or "L" not in values:
            raise ValueError(f"{path}: no W or L in {line[:60]!r}")
        count = 1.0
        for key in ("m", "mult", "MF"):
            count *= float(values.get(key, 1))
        devices.append((match[1], float(values["W"]), float(values["L"]), count))
    return devices


def main(folder):
    total_mos, total_res, total_mim = 0.0, 0.0, 0.0
    print(f"{'block':<10s} {'devices':>8s} {'MOS gate um2':>13s} {'poly R um2':>11s} {'MIM um2':>9s}")
    for block in BLOCKS:
        devices = read_devices(folder / f"{block}.spice")
        if not devices:
            raise ValueError(f"{block}: no devices found")
        mos = sum(w * l * n for model, w, l, n in devices if "fet" in model)
        res = sum(w * l * n for model, w, l, n in devices if model.startswith("res_"))
        mim = sum(w * l * n for model, w, l, n in devices if model.startswith("cap_mim"))
        total_mos += mos
        total_res += res
        total_mim += mim
        print(f"{block:<10s} {len(devices):8d} {mos:13.1f} {res:11.1f} {mim:9.1f}")
    print(f"{'total':<10s} {'':8s} {total_mos:13.1f} {total_res:11.1f} {total_mim:9.1f}")


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/xschem"))
