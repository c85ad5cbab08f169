#!/usr/bin/env python3
"""Write xschem/psel.sch, the phase selector, from the device table below.

Generator: psel is regular (five equal tiles, three equal synchroniser flops), so its
schematic is typed out by this script; the table, the sizes and their reasons are here and
are copied into the schematic as text beside each group. Usage: tools/psel_sch.py [OUT]
(writes xschem/psel.sch, or OUT; then tools/mksym.py xschem/psel.sch). make builds
build/gen/psel.sch, which signoff's rebuilt check compares with the committed one.
"""

PORTS = [("P0", "ipin"), ("P1", "ipin"), ("P2", "ipin"), ("P3", "ipin"), ("P4", "ipin"),
         ("ADV", "ipin"), ("RSTN", "ipin"), ("CK", "opin"), ("VDD", "iopin"), ("VSS", "iopin")]

PROPS = ("L={l} W={w} nf={nf} mult=1 ad=\"'int((nf+1)/2) * W/nf * 0.29'\" "
         "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" as=\"'int((nf+2)/2) * W/nf * 0.29'\" "
         "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" "
         "sa=0 sb=0 sd=0 model={model} spiceprefix=X")


def flop(p, d, s, ck="mb", fast=True):
    """TSPC positive-edge flop (div2's three stages without its keepers): s = not D after
    each CK rise. Devices: (name, kind, W, drain, gate, source). fast: the pointer's sizes;
    else the synchroniser's, minimum where the pointer's are wider."""
    if not fast:
        return [
            (p + "1", "p", 0.64, p + "x1", d, "VDD"),
            (p + "2", "p", 0.64, p + "a", ck, p + "x1"),
            (p + "3", "n", 0.42, p + "a", d, "VSS"),
            (p + "4", "p", 0.42, p + "b", ck, "VDD"),
            (p + "5", "n", 0.42, p + "b", p + "a", p + "x2"),
            (p + "6", "n", 0.42, p + "x2", ck, "VSS"),
            (p + "7", "p", 0.84, s, p + "b", "VDD"),
            (p + "8", "n", 0.42, s, p + "b", p + "x3"),
            (p + "9", "n", 0.42, p + "x3", ck, "VSS"),
        ]
    return [
        (p + "1", "p", 0.64, p + "x1", d, "VDD"),
        (p + "2", "p", 0.64, p + "a", ck, p + "x1"),
        (p + "3", "n", 0.42, p + "a", d, "VSS"),
        (p + "4", "p", 0.42, p + "b", ck, "VDD"),
        (p + "5", "n", 0.64, p + "b", p + "a", p + "x2"),
        (p + "6", "n", 0.64, p + "x2", ck, "VSS"),
        (p + "7", "p", 1.26, s, p + "b", "VDD"),
        (p + "8", "n", 0.84, s, p + "b", p + "x3"),
        (p + "9", "n", 0.84, p + "x3", ck, "VSS"),
    ]


def inv(p, a, y, wp=0.42, wn=0.42):
    return [(p + "p", "p", wp, y, a, "VDD"), (p + "n", "n", wn, y, a, "VSS")]


def nand2(p, a, b, y, wp=0.42, wn=0.42):
    return [(p + "pa", "p", wp, y, a, "VDD"), (p + "pb", "p", wp, y, b, "VDD"),
            (p + "na", "n", wn, y, a, p + "i"), (p + "nb", "n", wn, p + "i", b, "VSS")]


def nandn(p, ins, y, wp=0.42, wn=0.84):
    """y = not (all of ins): parallel PMOS, series NMOS (the first input nearest y)"""
    devs = [(p + f"p{k}", "p", wp, y, a, "VDD") for k, a in enumerate(ins)]
    nodes = [y] + [p + f"i{k}" for k in range(len(ins) - 1)] + ["VSS"]
    devs += [(p + f"n{k}", "n", wn, nodes[k], a, nodes[k + 1]) for k, a in enumerate(ins)]
    return devs


def nor2(p, a, b, y, wp=0.84, wn=0.42):
    return [(p + "pa", "p", wp, p + "i", a, "VDD"), (p + "pb", "p", wp, y, b, p + "i"),
            (p + "na", "n", wn, y, a, "VSS"), (p + "nb", "n", wn, y, b, "VSS")]


def aoi211(p, a, b, c1, c2, y):
    """y = not (a + b + c1 c2)"""
    return [(p + "pa", "p", 1.26, p + "m", a, "VDD"), (p + "pb", "p", 1.26, p + "k", b, p + "m"),
            (p + "pc1", "p", 1.26, y, c1, p + "k"), (p + "pc2", "p", 1.26, y, c2, p + "k"),
            (p + "na", "n", 0.42, y, a, "VSS"), (p + "nb", "n", 0.42, y, b, "VSS"),
            (p + "nc1", "n", 0.42, y, c1, p + "i"), (p + "nc2", "n", 0.42, p + "i", c2, "VSS")]


def aoi22(p, a1, a2, b1, b2, y):
    """y = not (a1 a2 + b1 b2)"""
    return [(p + "pa1", "p", 0.84, p + "m", a1, "VDD"), (p + "pa2", "p", 0.84, p + "m", a2, "VDD"),
            (p + "pb1", "p", 0.84, y, b1, p + "m"), (p + "pb2", "p", 0.84, y, b2, p + "m"),
            (p + "na1", "n", 0.42, y, a1, p + "i"), (p + "na2", "n", 0.42, p + "i", a2, "VSS"),
            (p + "nb1", "n", 0.42, y, b1, p + "j"), (p + "nb2", "n", 0.42, p + "j", b2, "VSS")]


def tile(j):
    """Tile j: its pointer flop, the priority's look-ahead gate, the select and the switch."""
    t = f"T{j}"
    nxt = (j + 1) % 5
    s, en, enb = f"s{j}", f"en{j}", f"enb{j}"
    kin, kout = f"kin{j}", f"kin{j + 1}"
    devs = []
    # the next state: the selection moved one tile up the ring on a step, else held
    devs += aoi22(t + "A", "step", f"en{nxt}", "stepb", en, f"nb{j}")
    if j == 0:
        # P0's flop loads 1 in reset
        devs += nand2(t + "R", f"nb{j}", "RSTN", f"d{j}")
    elif j == 4:
        # P4's select does not wait for P0 to clear (below), so P4's flop drops its bit when
        # P0 is hot and holds (no step): the one state that selects two phases, P0 and P4, lasts
        # one period
        devs += aoi211(t + "R", f"nb{j}", "RSTNb", "stepb", "kin1", f"d{j}")
    else:
        devs += nor2(t + "R", f"nb{j}", "RSTNb", f"d{j}")
    # the flop holds the tile's hot bit D; s is its complement (low when the tile is hot)
    devs += flop(t + "F", f"d{j}", s)
    if j == 0:
        devs += [(t + "Z", "n", 0.84, s, "RSTNb", "VSS")]
    else:
        devs += [(t + "Z", "p", 0.84, s, "RSTN", "VDD")]
    # the priority's look-ahead: kin{j+1} = some tile up to this one is hot, one gate from the
    # flops (a NAND of s0..s{j}; an inverter in tile 0)
    if j == 0:
        devs += inv(t + "K", s, kout)
    elif j == 3:
        # kin4 leaves P0 out: at P0 -> P4 the new select comes one gate after P4's flop
        devs += nandn(t + "K", [f"s{i}" for i in range(1, j + 1)], kout, 0.42, 1.26)
    else:
        devs += nandn(t + "K", [f"s{i}" for i in range(j + 1)], kout, 0.42, 1.26)
    # the select: hot and no tile below hot; P0's also when no tile at all is hot
    if j == 0:
        devs += nand2(t + "E", s, "kin5", en, 0.84, 0.84)
    else:
        devs += nor2(t + "E", s, kin, en, 1.68, 0.64)
    devs += inv(t + "Eb", en, enb, 1.26, 0.64)
    # the switch
    devs += [(t + "Sn", "n", 0.64, "m", en, f"P{j}"), (t + "Sp", "p", 0.84, "m", enb, f"P{j}")]
    return devs


TILE_TEXT = """Tile {j} (P{j}). Flop T{j}F (TSPC, as div2's three stages), clocked by mb (rising as the selected phase falls): D = d{j}, the tile's next hot bit;
s{j} = not d{j} (low when the tile is hot). Cold tiles hold D = 0, so their b node (about 5 fF, estimated from its gates) precharges and discharges each period, about 3.5 uA a tile at 400 MHz:
the price of the polarity in which a newly hot tile's s falls one stage after mb's rise and the old one's rises two stages after it, so the two
selects overlap and never leave a gap in which P0 could be selected by default.
T{j}F1/2 0.64: series pull-up of a within an mb-low half at ss_cold; T{j}F3, F4 0.42, minimum (a clock gate loads mb);
T{j}F5/6 0.64, F7 1.26, F8/9 0.84: the switch must finish inside the 0.3-period window after CK's fall (600 ps at 500 MHz): a new hot tile's s falls
through F8/9, an old one's rises through F5/6 then F7; with 0.42/0.84/0.64 the steps at 500 MHz ss_cold came 30 to 50 ps late (0.815 T).
T{j}Z 0.84: {zdesc} (static, so the state holds with the ring stopped in power-down).
T{j}A (AOI22): nb{j} = not (step en{nxt} + stepb en{j}): on a step the hot bit moves to the tile below (P{j} takes P{nxt}'s), else it is held.
T{j}R: {rdesc}. Minimum NMOS; PMOS stacks 0.84.
T{j}K: {kdesc}. T{j}E, T{j}Eb: {edesc}.
T{j}E, T{j}Eb and T{j}K switch only on a step, so their width costs no current at a steady CK: NOR2 PMOS 1.68 in series, NMOS 0.64; Eb 1.26/0.64.
T{j}Sn/Sp 0.64/0.84: the switch, P{j} on to m (about 15 fF estimated: five switches, O1's gates, the wire),
small against the 0.3-period window; P{j} sees the same diffusion whether on or off, so the five phases are equally loaded."""


def tile_text(j):
    return TILE_TEXT.format(
        j=j, nxt=(j + 1) % 5, j1=j + 1,
        kdesc=("kin1 = not s0: P0 is hot (an inverter, minimum)" if j == 0
               else "kin4 = NAND of s1..s3: P1, P2 or P3 is hot. P0 is left out, so that at P0 -> P4 the new select waits for nothing (a chain that waited"
                    " for s0 to rise left CK late at 500 MHz ss_cold, 0.83 then 0.97 T); the state P0 and P4 both hot selects both, and T4R clears P4 from it"
                    " within one period" if j == 3
               else f"kin{j + 1} = NAND of s0..s{j}: some tile up to this one is hot, one gate from the flops (PMOS 0.42 in parallel, NMOS 1.26 in series, s0 nearest "
                    f"the output: at P0 to P4, kin4 falls as s0 rises, the last input)"),
        zdesc=("RSTNb high pulls s0 low: P0 hot in reset" if j == 0
               else f"RSTN low pulls s{j} high: P{j} cold in reset"),
        rdesc=("d0 = nb0 nand RSTN: the next hot bit, 1 in reset" if j == 0
               else "d4 = not (nb4 + RSTNb + stepb kin1): the next hot bit, 0 in reset, and 0 when P0 is hot and no step comes (AOI211, PMOS 1.26 in series)" if j == 4
               else f"d{j} = nb{j} nor RSTNb: the next hot bit, 0 in reset"),
        edesc=("en0 = s0 nand kin5: P0 selected when hot, and when no tile is hot (kin5 low), so CK runs from any state" if j == 0
               else f"en{j} = s{j} nor kin{j}: P{j} selected when hot and no tile below is hot"))


def sync():
    devs = []
    devs += flop("Y1", "ADV", "y1", fast=False)
    devs += flop("Y2", "y1", "y2", fast=False)
    devs += flop("Y3", "y2", "y3", fast=False)
    devs += nand2("YS", "y2", "y3", "stepb")
    devs += inv("YSi", "stepb", "step")
    devs += inv("RS", "RSTN", "RSTNb")
    devs += inv("O1", "m", "mb", 4.0, 2.0)
    devs += inv("O2", "mb", "CK", 4.0, 2.0)
    return devs


SYNC_TEXT = """Synchroniser Y1-Y3: three TSPC flops as the tiles', minimum but for the a stage's 0.64 PMOS and the s stage's 0.84 PMOS (less clock load
on mb, and a lighter b in Y1 and Y3, which toggle each period). They are clocked by mb, so step has a whole period to reach the pointer's D inputs;
clocked by CK, it had less than half a period, and at 500 MHz ss_cold the pointer caught step late (CK's edge moved 0.05 period and back, no step).
y1 = not ADV, y2 = ADV two mb rises (CK falls) late, y3 = not y2 one rise later.
ADV is asynchronous (REF domain); Y1 may be caught mid-swing and has a whole CK period to settle before Y2 samples it.
YS, YSi: step = y2 and y3, high for exactly one CK period after each ADV rise (ADV is high for at least 6 CK periods at 300 MHz
and low for at least 3), so each ADV pulse moves the selection once.
RS: RSTNb for the tiles' reset. O1 4/2 (about 10 fF on m): mb, the eight flops' clock (about 4.5 fF each, estimated from the gates) and O2's input (about 10 fF);
mb is most of psel's current (about 50 fF switched each period: about 36 uA at 400 MHz, tt);
with 2/1 the steps at 500 MHz ss_cold came up to 15 ps late;
O2 4/2 (as the core's old CKDIV driver): CK for div8's first div2 alone (about 15 fF and the wire). CK is in phase with the selected phase."""

HEAD = """psel: the phase selector of citclk (generated by tools/psel_sch.py). CK is one of the ring's five phases P0..P4 (each 72 deg after the one before),
chosen by a one-hot pointer of five flops (one a tile), clocked by CK's complement mb. Each ADV pulse (REF domain, asynchronous) is synchronised (Y1-Y3) into
one CK-period step; at the next CK fall the hot bit moves from tile k to tile k-1 (P0 to P4), so CK moves one phase earlier. The flops change a few
hundred ps after CK's fall (the flops' clock is mb, CK's complement), while the old phase and the new one are both low (the new one fell 0.2 period
before the old and rises 0.3 period after it), so CK keeps its level through the switch: that period is 0.8 of the others and its low time 0.3 of a
period. The low half is the one shortened because the core's phases are high a little less than half a period (CK high 0.48 of a period at tt,
0.46 at ss_cold, psel bench): the shortened half is the low time less 0.2 period, 0.30 to 0.33 (psel bench, schematic).
The selects en0..en4 are the flops' bits through a priority (kin, one look-ahead NAND a tile): a tile is selected only when no tile below it is hot (P4: none of P1..P3), and P0 also when none
is hot, so one switch is on in every state of the flops but one (P0 and P4 hot: both) and CK runs; the flops load the selects (moved on a step), so any illegal state
(none hot, two or more hot) is legal one CK period later (P0 and P4 both hot, the one state with two selects, as well). On a legal step the new tile's s falls one stage after mb's rise and the old one's rises
two stages after it (TSPC), so the selects overlap rather than leave a gap (P4's select leaves P0 out, see T3K: a ripple chain of NAND2s waiting for P0 to clear left a gap of eight gates, and at 500 MHz tt CK missed
P4's rise).
RSTN low selects P0 (static: T0Z..T4Z hold the flops' outputs with CK stopped; the next states are forced too)."""


def main(out="xschem/psel.sch"):
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append("T {%s} -600 -900 0 0 0.25 0.25 {}" % HEAD)
    for i, (name, kind) in enumerate(PORTS):
        lines.append("C {devices/%s.sym} -600 %d 0 0 {name=p%d lab=%s}" % (kind, -600 + 40 * i, i + 1, name))
    groups = [(tile(j), tile_text(j)) for j in range(5)] + [(sync(), SYNC_TEXT)]
    lab = 0
    for g, (devs, text) in enumerate(groups):
        x0 = 2400 * g
        lines.append("T {%s} %d -300 0 0 0.18 0.18 {}" % (text, x0))
        for k, (name, kind, w, d, gate, src) in enumerate(devs):
            x = x0 + 300 * (k % 8)
            y = 200 * (k // 8)
            sym = "pfet_01v8" if kind == "p" else "nfet_01v8"
            body = "VDD" if kind == "p" else "VSS"
            props = PROPS.format(l=0.15, w=w, nf=1, model=sym)
            lines.append("C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=M%s %s}" % (sym, x, y, name, props))
            # pin offsets: nfet drain top, source bottom; pfet source top, drain bottom
            top, bot = (d, src) if kind == "n" else (src, d)
            for dx, dy, net in ((20, -30, top), (-20, 0, gate), (20, 30, bot), (20, 0, body)):
                lab += 1
                lines.append("C {devices/lab_pin.sym} %d %d 0 0 {name=l%d lab=%s}" % (x + dx, y + dy, lab, net))
    with open(out, "w") as f:
        f.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    import sys
    main(*sys.argv[1:2])
