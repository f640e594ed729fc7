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
# Mirror fingers are 2 um at L=0.5u, 10 uA each off the 40 uA diode.

FINGER      = 1.2
TAIL_L      = 0.3
LIN_FINGERS = (10, 10)  # 100 uA per linear-stage side
LIN_PAIR    = ((8.0, 0.3, 2), (8.0, 0.3, 2))
LIN_RS      = (2000.0, 2000.0)
LIN_RL      = (4700.0, 7500.0)  # stage 2 is loaded by Rb as well
LIN_RG      = (0.0, 0.0) # gate resistors of stages 1 and 2
LIN_CAP     = 0.0       # differential pole capacitor, fF
LIN_CN      = 5.0       # fF, cancels the pair overlap capacitance
PFINGER     = 1.6       # PMOS bleed fingers, 10 uA each
BLEED_L     = 0.2
BLEED       = (5, 7)    # 10 uA fingers per side
BLEED_REF   = 2         # 20 uA into the PMOS diode

COUPLE_C    = 40.0      # fF
COUPLE_R    = 12500.0
POLE_R      = 0.0       # series into the limiter gate
POLE_C      = 5.0       # fF, differential across the limiter gates
REF_R       = 20000.0   # 10 uA, vref 0.2 V below vdd
REF_C       = 0.0       # fF, vref to vdd

# Limiting stages: tail fingers, pair width, load, high-pass source capacitor (fF)
LIMITER     = ((10, 5.0, 5500.0, 0.0),
               (10, 5.0, 5500.0, 50.0),
               (10, 5.0, 5500.0, 50.0),
               (10, 5.0, 5500.0, 50.0),
               (10, 4.0, 4000.0, 0.0))

CONV_C      = 60.0      # fF into each inverter gate
CONV_RB     = 20000.0   # gate bias resistors
CONV_INV    = (2.0, 4.0)
CONV_RATIO  = 5         # inverter to replica width, 10 uA replicas
CONV_KEEP   = None      # (wn, wp, l) of cross-coupled keepers
CHAIN       = ((1.5, 2.0), (6.0, 8.0))

WIRES = {"cw_o2p": ("o2p", 5), "cw_o2n": ("o2n", 5), "cw_cmlp": ("cmlp", 3),
         "cw_cmln": ("cmln", 3), "cw_out": ("out", 5)}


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
    D.append((name, kind, d, g, s, w, l, ng, why))


def res(name, p, m, ohms, width=0.5, why=""):
    D.append((name, "r", p, m, width, rppd_length(ohms, width), why))


def mim(name, c0, c1, femto, why=""):
    side = mim_side(femto)
    D.append((name, "c", c0, c1, side, side, why))


def wire(name, p, m, femto, why=""):
    D.append((name, "cw", p, m, f"{femto}f", why))


def tail(name, drain, fingers, why=""):
    mos(name, "n", drain, "ib", "vss", round(FINGER * fingers, 3), TAIL_L, fingers, why)


def devices():
    D.clear()

    # bias
    tail("Mb", "ib", 4, "diode, 10 uA per 2 um finger")
    tail("Mref", "vref", 1, "10 uA into Rref")
    res("Rref", "vdd", "vref", REF_R, why="limiter gate bias below vdd")
    if REF_C:
        mim("Cref", "vdd", "vref", REF_C, "")
    tail("Mbr", "pb", BLEED_REF, "PMOS bleed reference")
    mos("Mpd", "p", "pb", "pb", "vdd", PFINGER * BLEED_REF, BLEED_L, BLEED_REF, "bleed diode")

    # linear stages
    for stage, (inp, inn) in ((1, ("inp", "inn")), (2, ("o1p", "o1n"))):
        op, on = f"o{stage}p", f"o{stage}n"
        sp, sn = f"s{stage}p", f"s{stage}n"
        w, l, ng = LIN_PAIR[stage - 1]
        if LIN_RG[stage - 1]:
            res(f"Rg{stage}p", inp, f"g{stage}p", LIN_RG[stage - 1], why="pole on the degeneration zero")
            res(f"Rg{stage}n", inn, f"g{stage}n", LIN_RG[stage - 1], why="")
            inp, inn = f"g{stage}p", f"g{stage}n"
        mos(f"M{stage}p", "n", on, inp, sp, w, l, ng, "L=0.3u for threshold headroom")
        mos(f"M{stage}n", "n", op, inn, sn, w, l, ng, "")
        tail(f"Mt{stage}p", sp, LIN_FINGERS[stage - 1], "split tail")
        tail(f"Mt{stage}n", sn, LIN_FINGERS[stage - 1], "")
        res(f"Rs{stage}", sp, sn, LIN_RS[stage - 1], why="degeneration")
        load, bleed = LIN_RL[stage - 1], BLEED[stage - 1]
        res(f"R{stage}p", "vdd", op, load, why="load")
        res(f"R{stage}n", "vdd", on, load, why="")
        mos(f"Mk{stage}p", "p", op, "pb", "vdd", PFINGER * bleed, BLEED_L, bleed, "bleed keeps the load drop small")
        mos(f"Mk{stage}n", "p", on, "pb", "vdd", PFINGER * bleed, BLEED_L, bleed, "")
        if LIN_CN:
            mim(f"Cn{stage}p", inp, op, LIN_CN * w / 8, "neutralises Cgd of the opposite device")
            mim(f"Cn{stage}n", inn, on, LIN_CN * w / 8, "")
        if LIN_CAP:
            mim(f"C{stage}", op, on, LIN_CAP, "pole trim")

    # coupling into the limiter
    cp, cn = ("cp", "cn") if POLE_R else ("gp", "gn")
    mim("Ccp", "o2p", cp, COUPLE_C, "large against the limiter gate")
    mim("Ccn", "o2n", cn, COUPLE_C, "")
    res("Rbp", cp, "vref", COUPLE_R, why="0.5 ns with Ccp")
    res("Rbn", cn, "vref", COUPLE_R, why="")
    if POLE_R:
        res("Rpp", "cp", "gp", POLE_R, why="fourth pole with the gate")
        res("Rpn", "cn", "gn", POLE_R, why="")
        if POLE_C:
            mim("Cp", "gp", "gn", POLE_C, "")

    # limiting stages
    inputs = ("gp", "gn")
    for stage, (fingers, width, load, source_cap) in enumerate(LIMITER, 1):
        last = stage == len(LIMITER)
        op, on = ("cmlp", "cmln") if last else (f"l{stage}p", f"l{stage}n")
        name = stage + 2
        if source_cap:
            sp, sn = f"t{stage}p", f"t{stage}n"
            mos(f"M{name}p", "n", on, inputs[0], sp, width, 0.13, 1, "")
            mos(f"M{name}n", "n", op, inputs[1], sn, width, 0.13, 1, "")
            tail(f"Mt{name}p", sp, (fingers + 1) // 2, "split tail")
            tail(f"Mt{name}n", sn, (fingers + 1) // 2, "")
            mim(f"Cs{name}", sp, sn, source_cap, "high-pass against the load pole")
        else:
            mos(f"M{name}p", "n", on, inputs[0], f"t{stage}", width, 0.13, 1, "")
            mos(f"M{name}n", "n", op, inputs[1], f"t{stage}", width, 0.13, 1, "")
            tail(f"Mt{name}", f"t{stage}", fingers, "")
        res(f"R{name}p", "vdd", op, load, why="")
        res(f"R{name}n", "vdd", on, load, why="")
        inputs = (op, on)

    # differential to CMOS
    wn, wp = CONV_INV
    mos("Mrn", "n", "vbn", "vbn", "vss", wn / CONV_RATIO, 0.13, 1, "NMOS gate bias, 50 uA in the inverter")
    mos("Mrp", "p", "vbp", "vbp", "vdd", wp / CONV_RATIO, 0.13, 1, "PMOS gate bias")
    mos("Mbn", "p", "vbn", "pb", "vdd", PFINGER, BLEED_L, 1, "10 uA")
    tail("Mbp", "vbp", 1, "10 uA")
    for side, source in (("p", inputs[0]), ("n", inputs[1])):
        x, q, y = f"x{side}", f"q{side}", f"y{side}"
        mim(f"Cx{side}", source, x, CONV_C, "")
        mim(f"Cq{side}", source, q, CONV_C, "")
        res(f"Rx{side}", "vbn", x, CONV_RB, why="")
        res(f"Rq{side}", "vbp", q, CONV_RB, why="")
        mos(f"Mxn{side}", "n", y, x, "vss", wn, 0.13, 1, "")
        mos(f"Mxp{side}", "p", y, q, "vdd", wp, 0.13, 1, "")
    if CONV_KEEP:
        kn, kp, kl = CONV_KEEP
        mos("Mkn1", "n", "yn", "yp", "vss", kn, kl, 1, "weak cross-coupling")
        mos("Mkp1", "p", "yn", "yp", "vdd", kp, kl, 1, "")
        mos("Mkn2", "n", "yp", "yn", "vss", kn, kl, 1, "")
        mos("Mkp2", "p", "yp", "yn", "vdd", kp, kl, 1, "")

    # output chain, out rises with inp-inn
    nets = ["yp", "z1", "z2", "out"] if len(CHAIN) == 3 else ["yn", "z1", "out"]
    for index, (wn, wp) in enumerate(CHAIN):
        mos(f"Mon{index + 1}", "n", nets[index + 1], nets[index], "vss", wn, 0.13, 1 if wn < 4 else 2, "")
        mos(f"Mop{index + 1}", "p", nets[index + 1], nets[index], "vdd", wp, 0.13, 1 if wp < 4 else 2, "")
    wn, wp = CHAIN[0]
    other = "yn" if nets[0] == "yp" else "yp"
    mos("Mdn", "n", "zd", other, "vss", wn, 0.13, 1, f"dummy load for {other}")
    mos("Mdp", "p", "zd", other, "vdd", wp, 0.13, 1 if wp < 4 else 2, "")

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
