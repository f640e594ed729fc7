#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_ingrot_buf.py : write the ingrot_buf leaf schematic
# ---------------------------------------------------------------------------

import pathlib
import sys

Z1, Z2 = 0.34, 0.38
RSH, RHEAD = 260.0, 35.0
CMIM = 1.5
PORTS = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "inp"), ("ipin", "inn"),
         ("ipin", "ib"), ("opin", "out")]

# ---------------------------------------------------------------------------
# Sizes
# ---------------------------------------------------------------------------
# Every NMOS tail finger (1.2u/0.3u) carries 10 uA at the voltage of nb, and
# every PMOS bleed finger (1.6u/0.3u) 10 uA of the 20 uA in the PMOS diode.

FINGER      = 1.2
TAIL_L      = 0.3
PFINGER     = 1.6
PFINGER_L   = 0.3
BLEED_REF   = 2

# Tail line. The tails sit on nb, held by a 120 uA diode, because their drains
# step when the carrier starts and kick the gate line, and from the 40 uA diode
# on ib that kick took about 1 ns to decay. The copies are long, so that their
# Vds offset moves the ratio by about 5 % at most over the corners.
REF_FINGER  = 2.4
REF_L       = 2.0
REF_PFINGER = 1.6
REF_PL      = 1.0
REF_COPY    = 2
LINE        = 12

# Linear stages: tail fingers per side, pair (w, l, ng), degeneration, load,
# bleed fingers
LINEAR      = ((5, (4.0, 0.13, 2), 3800.0, 7500.0, 3),
               (5, (4.0, 0.13, 2), 2400.0, 7500.0, 3))
LIN_CN      = 2.5

# Limiting stages: tail fingers, pair (w, ng), load. At ss_cold each stage
# gives only 1.7 to 1.9 at 2.5 GHz, so four are needed to switch the
# converter fully at code 16.
LIMITER     = ((16, (4.0, 2), 4400.0),
               (16, (4.0, 2), 4400.0),
               (20, (4.0, 2), 3500.0),
               (20, (4.0, 2), 3500.0))

# Differential to CMOS: pair width, tail fingers, mirror PMOS (w, l), then
# the inverters for 50 fF
CONV        = (4.0, 20, (4.0, 0.13))
CONV_RF     = 20000.0
CHAIN       = ((1.5, 3.0), (3.0, 5.0), (8.0, 16.0))

WIRES       = {"cw_o1p": ("o1p", 3), "cw_o1n": ("o1n", 3),
               "cw_gp": ("gp", 3), "cw_gn": ("gn", 3),
               "cw_out": ("out", 5)}


# ---------------------------------------------------------------------------
# Geometry helpers
# ---------------------------------------------------------------------------

def junctions(width, fingers):
    finger = width / fingers
    if fingers == 1:
        area = width * Z1
        return area, area, 2 * (width + Z1), 2 * (width + Z1)
    if fingers % 2:
        area = finger * (Z1 + (fingers - 1) / 2 * Z2)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + Z1 + (fingers - 1) / 2 * Z2)
        return area, area, perimeter, perimeter
    source = finger * (2 * Z1 + max(0, (fingers - 2) / 2) * Z2)
    drain = finger * Z2 / 2 * fingers
    source_perimeter = 2 * (finger * (2 + max(fingers - 2, 0) / 2) + 2 * Z1 + max(fingers - 2, 0) / 2 * Z2)
    drain_perimeter = (finger + Z2) * fingers
    return source, drain, source_perimeter, drain_perimeter


def rppd_length(ohms, width):
    return max(0.5, round((ohms - 2 * RHEAD / width) / RSH * width, 2))


def mim_side(femto):
    return round((femto / CMIM) ** 0.5, 2)


def number(value):
    return f"{value:.4g}"


# ---------------------------------------------------------------------------
# Device table
# ---------------------------------------------------------------------------

D = []


def mos(name, kind, d, g, s, w, l, ng=1, why=""):
    D.append((name, kind, d, g, s, round(w, 3), l, ng, why))


def res(name, p, m, ohms, why="", width=0.5):
    D.append((name, "r", p, m, width, rppd_length(ohms, width), why))


def mim(name, c0, c1, femto, why=""):
    side = mim_side(femto)
    D.append((name, "c", c0, c1, side, side, why))


def wire(name, p, m, femto):
    D.append((name, "cw", p, m, f"{femto}f", ""))


def tail(name, drain, fingers, why=""):
    mos(name, "n", drain, "nb", "vss", FINGER * fingers, TAIL_L, fingers, why)


def bleed(name, drain, fingers, why=""):
    mos(name, "p", drain, "pb", "vdd", PFINGER * fingers, PFINGER_L, fingers, why)


def devices():
    D.clear()

    # bias
    mos("Mb", "n", "ib", "ib", "vss", REF_FINGER * 4, REF_L, 4, "input diode, long to hold the copy ratio")
    mos("Mbl", "n", "pt", "ib", "vss", REF_FINGER * REF_COPY, REF_L, REF_COPY, "20 uA into the line's PMOS diode")
    mos("Mpt", "p", "pt", "pt", "vdd", REF_PFINGER * REF_COPY, REF_PL, REF_COPY, "PMOS diode for the tail line")
    mos("Mpl", "p", "nb", "pt", "vdd", REF_PFINGER * LINE, REF_PL, LINE, f"{LINE * 10} uA into Mnl")
    tail("Mnl", "nb", LINE, f"tail-line diode, {LINE * 10} uA for a 0.4 ns line")
    tail("Mbr", "pb", BLEED_REF, "20 uA into the PMOS diode")
    mos("Mpd", "p", "pb", "pb", "vdd", PFINGER * BLEED_REF, PFINGER_L, BLEED_REF, "PMOS diode for the bleeds")

    # linear stages
    for stage, (inp, inn) in ((1, ("inp", "inn")), (2, ("o1p", "o1n"))):
        fingers, (w, l, ng), degeneration, load, bleeds = LINEAR[stage - 1]
        op, on = (f"o{stage}p", f"o{stage}n") if stage == 1 else ("gp", "gn")
        sp, sn = f"s{stage}p", f"s{stage}n"
        mos(f"M{stage}p", "n", on, inp, sp, w, l, ng, "gm well above 1/Rs")
        mos(f"M{stage}n", "n", op, inn, sn, w, l, ng, f"as M{stage}p")
        tail(f"Mt{stage}p", sp, fingers, f"split tail, {fingers * 10} uA")
        tail(f"Mt{stage}n", sn, fingers, f"as Mt{stage}p")
        res(f"Rs{stage}", sp, sn, degeneration, "signal current under half the tail")
        res(f"R{stage}p", "vdd", op, load, "80 ps with the node")
        res(f"R{stage}n", "vdd", on, load, f"as R{stage}p")
        bleed(f"Mk{stage}p", op, bleeds, "bleed keeps the load drop near 0.15 V")
        bleed(f"Mk{stage}n", on, bleeds, f"as Mk{stage}p")
        mim(f"Cn{stage}p", inp, op, LIN_CN, "cancels Cgd of the opposite device")
        mim(f"Cn{stage}n", inn, on, LIN_CN, f"as Cn{stage}p")

    # limiting stages
    inputs = ("gp", "gn")
    for stage, (fingers, (width, ng), load) in enumerate(LIMITER, 1):
        op, on = f"l{stage}p", f"l{stage}n"
        name = stage + 2
        mos(f"M{name}p", "n", on, inputs[0], f"t{stage}", width, 0.13, ng, "minimum length, gm per fF")
        mos(f"M{name}n", "n", op, inputs[1], f"t{stage}", width, 0.13, ng, f"as M{name}p")
        tail(f"Mt{name}", f"t{stage}", fingers, f"{fingers * 10} uA")
        res(f"R{name}p", "vdd", op, load, f"{fingers * 10 * load / 2e6:.2g} V a side")
        res(f"R{name}n", "vdd", on, load, f"as R{name}p")
        wire(f"cw_{op}", op, "vss", 3)
        wire(f"cw_{on}", on, "vss", 3)
        inputs = (op, on)

    # differential to CMOS, ya falls as inp-inn rises
    pair, fingers, (wp, lp) = CONV
    mos("Mc1", "n", "dm", inputs[1], "tc", pair, 0.13, 1, "switches at the differential crossing")
    mos("Mc2", "n", "ya", inputs[0], "tc", pair, 0.13, 1, "as Mc1")
    tail("Mct", "tc", fingers, f"{fingers * 10} uA slews ya both ways")
    mos("Mcd", "p", "dm", "dm", "vdd", wp, lp, 1, "mirror diode")
    mos("Mcm", "p", "ya", "dm", "vdd", wp, lp, 1, "as Mcd")
    res("Rc", "z1", "ya", CONV_RF, "centres ya, small for the mirror offset")

    # output chain
    nets = ["ya"] + [f"z{index}" for index in range(1, len(CHAIN))] + ["out"]
    for index, (wn, wp) in enumerate(CHAIN):
        fingers = 2 if wn >= 2 else 1
        final = index == len(CHAIN) - 1
        mos(f"Mon{index + 1}", "n", nets[index + 1], nets[index], "vss", wn, 0.13, fingers,
            "50 fF load" if final else "edges at ss_cold")
        mos(f"Mop{index + 1}", "p", nets[index + 1], nets[index], "vdd", wp, 0.13, fingers, f"as Mon{index + 1}")

    for name, (net, femto) in WIRES.items():
        wire(name, net, "vss", femto)
    return D


# ---------------------------------------------------------------------------
# Schematic text
# ---------------------------------------------------------------------------

def schematic():
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append("T {----------------------------------------\ningrot_buf.sch : interpolator sum to "
                 "CMOS carrier\n----------------------------------------} 0 -400 0 0 0.4 0.4 {}")
    lines.append("T {Generated by xschem/gen_ingrot_buf.py} 0 -220 0 0 0.3 0.3 {}")
    for index, (kind, label) in enumerate(PORTS):
        lines.append(f"C {{{kind}.sym}} {-200} {index * 40} 0 0 {{name=p{index + 1} lab={label}}}")

    counter = [0]

    def label(x, y, net):
        counter[0] += 1
        lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{counter[0]} lab={net}}}")

    for index, device in enumerate(devices()):
        x = (index % 8) * 400
        y = (index // 8) * 300
        name, kind = device[0], device[1]
        if kind in ("n", "p"):
            _, _, d, g, s, w, l, ng, why = device
            source, drain, source_perimeter, drain_perimeter = junctions(w, ng)
            model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
            symbol = "nmos4" if kind == "n" else "pmos4"
            body = "vss" if kind == "n" else "vdd"
            lines.append(
                f"C {{xschem/sym/{symbol}.sym}} {x} {y} 0 0 {{name={name} l={l}u w={number(w)}u ng={ng} m=1 "
                f"as={number(source)}p ad={number(drain)}p ps={number(source_perimeter)}u "
                f"pd={number(drain_perimeter)}u model={model} spiceprefix=X}}")
            label(x + 20, y - 30, d)
            label(x - 20, y, g)
            label(x + 20, y + 30, s)
            label(x + 20, y, body)
        elif kind == "r":
            _, _, p, m, w, l, why = device
            lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name} w={w}e-6 l={l}e-6 model=rppd "
                         f"body=vss spiceprefix=X b=0 m=1}}")
            label(x, y - 30, p)
            label(x, y + 30, m)
        elif kind == "c":
            _, _, c0, c1, w, l, why = device
            lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim w={w}e-6 "
                         f"l={l}e-6 m=1 spiceprefix=X}}")
            label(x, y - 30, c0)
            label(x, y + 30, c1)
        else:
            _, _, p, m, value, why = device
            lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} value={value}}}")
            label(x, y - 30, p)
            label(x, y + 30, m)
        if why:
            lines.append(f"T {{{why}}} {x + 40} {y + 50} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def write(path=None):
    path = pathlib.Path(path) if path else pathlib.Path(__file__).resolve().with_name("ingrot_buf.sch")
    path.write_text(schematic())


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else None)
