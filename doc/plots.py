import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
VDD = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}
COLOR = {"tt": "C0", "ss_cold": "C1", "ff_hot": "C2"}


def need(path):
    if not os.path.exists(path):
        sys.exit(f"plots: no file {path}")
    return path


def read(path):
    with open(need(path)) as f:
        names = f.readline().split()
        data = np.loadtxt(f, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(names):
        sys.exit(f"plots: {path} holds no table of {len(names)} columns")
    return {n: data[:, i] for i, n in enumerate(names)}


def read_edges(path):
    with open(need(path)) as f:
        e = np.array([float(x) for x in f if x.strip() and not x.startswith("#")])
    if len(e) < 10:
        sys.exit(f"plots: {path} holds {len(e)} edges")
    return e


def rising(t, v, level):
    i = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def coarse_curve(folder, vdd):
    steps = read(os.path.join(folder, "steps_coarse.txt"))
    d = read(os.path.join(folder, "vco_coarse.txt"))
    e = rising(d["time"], d["v(clk)"], vdd / 2)
    v, f = [], []
    for t0, t1, ts, vc in zip(steps["tstart_ns"], steps["tend_ns"], steps["tsettle_ns"], steps["vctrl"]):
        k = e[(e >= (t0 + ts) * 1e-9) & (e <= t1 * 1e-9)]
        if len(k) >= 3:
            v.append(vc)
            f.append((len(k) - 1) / (k[-1] - k[0]) / 1e6)
    if len(v) < 5:
        sys.exit(f"plots: {folder}: {len(v)} coarse steps with a frequency")
    return np.array(v), np.array(f)


def vco_curve(a):
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for c in CORNERS:
        d = read(os.path.join(a.vco, "vco", c, "vco_curve.txt"))
        ax.plot(d["vctrl_v"], d["f_mhz"], ".-", ms=3, color=COLOR[c], label=f"{c} extracted")
        v, f = coarse_curve(os.path.join(a.vco_sch, "vco", c), VDD[c])
        ax.plot(v, f, "--", lw=1, color=COLOR[c], label=f"{c} schematic")
    ax.axhspan(300, 500, color="0.9", zorder=0)
    ax.axvline(0.4, color="0.6", lw=0.8)
    ax.axvline(1.1, color="0.6", lw=0.8)
    ax.set_xlabel("VCTRL (V)")
    ax.set_ylabel("f (MHz)")
    ax.set_title("VCO core: extracted and schematic (vco bench)")
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig("doc/vco_curve.png")


def lock(a):
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 5.5), dpi=100, sharex=True)
    for c in CORNERS:
        d = read(os.path.join(a.pll, "pll", c, "pll.txt"))
        t = d["time"]
        a1.plot(t * 1e6, d["v(xdut.vctrl)"], lw=0.8, color=COLOR[c], label=c)
        e = rising(t, d["v(clk)"], VDD[c] / 2)
        f = 8 / (e[8:] - e[:-8]) / 1e6
        a2.plot(e[8:] * 1e6, f, lw=0.8, color=COLOR[c], label=f"{c} transistors")
        m = read_edges(os.path.join(a.model, "model", c, "clk_lock.txt"))
        fm = 8 / (m[8:] - m[:-8]) / 1e6
        a2.plot(m[8:] * 1e6, fm, "--", lw=0.8, color="k" if c == "tt" else COLOR[c], alpha=0.8,
                label=f"{c} model")
    a1.set_ylabel("VCTRL (V)")
    a1.set_title("Lock from EN (rising at 0.21 us): transistors with the extracted leaves;\nthe model dashed (below)", fontsize=9)
    a1.legend(fontsize=7)
    a1.grid(alpha=0.3)
    a2.axhspan(396, 404, color="0.85", zorder=0)
    a2.set_ylim(250, 550)
    a2.set_xlim(0, 2.8)
    a2.set_xlabel("time (us)")
    a2.set_ylabel("f over 8 CLK periods (MHz)")
    a2.legend(fontsize=6, ncol=2)
    a2.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig("doc/lock.png")


def loop_gain(a):
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    for c in CORNERS:
        d = read(os.path.join(a.model, "model", c, "loop_gain.txt"))
        f, g, p = d["f_hz"], d["mag_db"], d["phase_deg"]
        i = np.nonzero((g[:-1] >= 0) & (g[1:] < 0))[0]
        if len(i) != 1:
            sys.exit(f"plots: loop gain at {c} crosses 0 dB {len(i)} times")
        k = i[0]
        fc = f[k] * (f[k + 1] / f[k]) ** (g[k] / (g[k] - g[k + 1]))
        pc = np.interp(np.log(fc), np.log(f), p)
        a1.semilogx(f, g, color=COLOR[c], label=f"{c}: f_c {fc / 1e6:.2f} MHz")
        a2.semilogx(f, p, color=COLOR[c], label=f"{c}: PM {180 + pc:.1f} deg")
        a2.plot([fc], [pc], "o", color=COLOR[c], ms=4)
    a1.axhline(0, color="0.5", lw=0.8)
    a1.set_ylabel("|L| (dB)")
    a1.set_title("Loop gain, I_CP and K_VCO at the lock point (model bench)")
    a1.legend(fontsize=7)
    a1.grid(alpha=0.3, which="both")
    a2.axhline(-180, color="0.5", lw=0.8)
    a2.set_ylabel("phase (deg)")
    a2.set_xlabel("f (Hz)")
    a2.legend(fontsize=7)
    a2.grid(alpha=0.3, which="both")
    fig.tight_layout()
    fig.savefig("doc/loop_gain.png")


def ref_range(a):
    # the model's lock time from EN across the reference range (model/run.tcl's range_lock.txt)
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    for c in CORNERS:
        d = read(os.path.join(a.model, "model", c, "range_lock.txt"))
        ax.plot(d["fref_mhz"], d["lock_ns"], "o-", ms=3, color=COLOR[c], label=f"{c}: lock (1% of 8 x REF)")
        ax.plot(d["fref_mhz"], d["lock_flag_ns"], "^--", ms=3, lw=0.8, color=COLOR[c], label=f"{c}: LOCK rises")
    ax.axhline(2000, color="0.5", lw=0.8)
    ax.set_xlabel("REF (MHz); CLK = 8 x REF")
    ax.set_ylabel("from EN's rise (ns)")
    ax.set_title("Reference range: lock time and LOCK (model bench)")
    ax.legend(fontsize=6, ncol=2)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig("doc/ref_range.png")


def spectrum(a):
    # CLK's spectrum at 120 kHz resolution bandwidth, without and with spreading, at each corner
    # (the ssc bench's ssc_spectrum.txt: measure/spread.tcl's peak_db grid, 0 dB = the carrier)
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    for c in CORNERS:
        d = read(os.path.join(a.model, "ssc", c, "ssc_spectrum.txt"))
        ax.plot(400 + d["offset_mhz"], d["spread_db"], color=COLOR[c], lw=1, label=f"{c}: spread, three profiles")
        if c == "tt":
            ax.plot(400 + d["offset_mhz"], d["unspread_db"], color="0.4", lw=0.8, ls="--", label="tt: SSC_EN low (24 us)")
    ax.axhline(-9, color="0.5", lw=0.8, ls=":")
    ax.set_ylim(-40, 3)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("power at 120 kHz RBW (dB, carrier = 0)")
    ax.set_title("CLK spectrum, 0.5% down-spread (ssc bench, model)")
    ax.legend(fontsize=6)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig("doc/spectrum.png")


# The datasheet's plots from signoff's run folders (make plots): the vco bench's curves, extracted
# (--vco) and from its schematic's coarse pass (--vco-sch: the schematic core at tt has no 300 MHz
# point above 0.4 V for the bench's fine window), the pll bench's record (--pll), and the model
# bench's CLK rises, loop gain and reference range, and the ssc bench's spectra (--model); a
# missing file fails.
def main():
    p = argparse.ArgumentParser(description="citclk datasheet plots")
    run = "build/signoff/citclk/spec"
    p.add_argument("--vco", default=run)
    p.add_argument("--vco-sch", default="build/signoff/citclk.sim.vco/spec")
    p.add_argument("--pll", default=run)
    p.add_argument("--model", default=run)
    a = p.parse_args()
    vco_curve(a)
    lock(a)
    loop_gain(a)
    ref_range(a)
    spectrum(a)


if __name__ == "__main__":
    main()
