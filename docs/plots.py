#!/usr/bin/env python3
"""Draw the datasheet's plots from signoff's run folders (make plots).

Generator of docs/vco_curve.png and docs/lock.png. It reads, for each corner,
the vco bench's vco_curve.txt and the pll bench's pll.txt from the run folders
that `signoff sim signoff/citclk.toml vco|pll --corner C` leaves under
build/signoff/citclk.sim.vco|pll/spec/..., and fails if one is missing.
Usage: docs/plots.py [BUILD_SIGNOFF_DIR]   (default build/signoff)
"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
VDD = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}


def read(path):
    if not os.path.exists(path):
        sys.exit(f"plots: no file {path}")
    with open(path) as f:
        names = f.readline().split()
        data = np.loadtxt(f, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(names):
        sys.exit(f"plots: {path} holds no table of {len(names)} columns")
    return {n: data[:, i] for i, n in enumerate(names)}


def rising(t, v, level):
    i = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def main(root):
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for c in CORNERS:
        d = read(os.path.join(root, "citclk.sim.vco", "spec", "vco", c, "vco_curve.txt"))
        ax.plot(d["vctrl_v"], d["f_mhz"], ".-", ms=3, label=c)
    ax.axhspan(300, 500, color="0.9", zorder=0)
    ax.axvline(0.4, color="0.6", lw=0.8)
    ax.axvline(1.1, color="0.6", lw=0.8)
    ax.set_xlabel("VCTRL (V)")
    ax.set_ylabel("f (MHz)")
    ax.set_title("VCO core, drawn and extracted (vco bench)")
    ax.legend()
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig("docs/vco_curve.png")

    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 5.5), dpi=100, sharex=True)
    for c in CORNERS:
        d = read(os.path.join(root, "citclk.sim.pll", "spec", "pll", c, "pll.txt"))
        t = d["time"]
        a1.plot(t * 1e6, d["v(xdut.vctrl)"], lw=0.8, label=c)
        e = rising(t, d["v(clk)"], VDD[c] / 2)
        if len(e) > 9:
            f = 8 / (e[8:] - e[:-8]) / 1e6
            a2.plot(e[8:] * 1e6, f, lw=0.8, label=c)
    a1.set_ylabel("VCTRL (V)")
    a1.set_title("Whole PLL, VCO core extracted (pll bench; EN rises at 0.21 us)")
    a1.legend()
    a1.grid(alpha=0.3)
    a2.axhspan(396, 404, color="0.85", zorder=0)
    a2.set_ylim(250, 550)
    a2.set_xlabel("time (us)")
    a2.set_ylabel("f over 8 CLK periods (MHz)")
    a2.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig("docs/lock.png")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
