#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_ingrot_buf.py : write the ingrot_buf leaf schematic
# ---------------------------------------------------------------------------

import pathlib

Z1, Z2 = 0.34, 0.38
PORTS = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "inp"), ("ipin", "inn"),
         ("ipin", "ib"), ("opin", "out")]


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


def number(value):
    return f"{value:.4g}"


# ---------------------------------------------------------------------------
# Device table
# ---------------------------------------------------------------------------

D = []


def mos(name, kind, d, g, s, w, l, ng=1, why=""):
    D.append((name, kind, d, g, s, w, l, ng, why))


def res(name, p, m, w, l, why=""):
    D.append((name, "r", p, m, w, l, why))


def mim(name, c0, c1, w, l, why=""):
    D.append((name, "c", c0, c1, w, l, why))


def wire(name, p, m, value, why=""):
    D.append((name, "cw", p, m, value, why))


# bias
mos("Mb0", "n", "ib", "ib", "vss", 8, 0.5, 2, "diode, 5 uA/um at L=0.5u sets every tail")
mos("Mref", "n", "vref", "ib", "vss", 2, 0.5, 1, "10 uA into Rref")
res("Rref", "vdd", "vref", 0.5, 28, "15 k, vref 0.15 V below vdd")

# linear stage 1
res("Rip", "inp", "ip", 0.5, 7.6, "4 k with the pair gate, cancels the degeneration zero")
res("Rin", "inn", "in", 0.5, 7.6, "4 k")
mos("M1p", "n", "o1n", "ip", "s1p", 12, 0.13, 2, "wide for headroom at vdd-0.3 V input")
mos("M1n", "n", "o1p", "in", "s1n", 12, 0.13, 2, "matched to M1p")
mos("Mt1p", "n", "s1p", "ib", "vss", 15, 0.5, 4, "75 uA")
mos("Mt1n", "n", "s1n", "ib", "vss", 15, 0.5, 4, "75 uA")
res("Rs1", "s1p", "s1n", 0.5, 27, "14 k, linear to 0.6 V input")
res("R1p", "vdd", "o1p", 1, 10.1, "2.7 k, 0.2 V drop")
res("R1n", "vdd", "o1n", 1, 10.1, "2.7 k")
mim("C1p", "o1p", "vss", 4, 4, "pole two")
mim("C1n", "o1n", "vss", 4, 4, "pole two")

# linear stage 2
mos("M2p", "n", "o2n", "o1p", "s2p", 8, 0.13, 2, "")
mos("M2n", "n", "o2p", "o1n", "s2n", 8, 0.13, 2, "")
mos("Mt2p", "n", "s2p", "ib", "vss", 15, 0.5, 4, "75 uA")
mos("Mt2n", "n", "s2n", "ib", "vss", 15, 0.5, 4, "75 uA")
res("Rs2", "s2p", "s2n", 1, 2.8, "0.8 k")
res("R2p", "vdd", "o2p", 1, 17.8, "4.7 k, 0.35 V drop, AC coupled after")
res("R2n", "vdd", "o2n", 1, 17.8, "4.7 k")
mim("C2p", "o2p", "vss", 4, 4, "pole three")
mim("C2n", "o2n", "vss", 4, 4, "pole three")

# AC coupling
mim("Ccp", "o2p", "cp", 6.3, 6.3, "60 fF, 0.5 ns with Rbp")
mim("Ccn", "o2n", "cn", 6.3, 6.3, "60 fF")
res("Rbp", "cp", "vref", 0.5, 15, "8 k to vref")
res("Rbn", "cn", "vref", 0.5, 15, "8 k")
res("Rfp", "cp", "gp", 0.5, 7.6, "4 k with the gate, fourth pole")
res("Rfn", "cn", "gn", 0.5, 7.6, "4 k")

# limiting stage 1
mos("M3p", "n", "l1n", "gp", "s3", 2, 0.13, 1, "")
mos("M3n", "n", "l1p", "gn", "s3", 2, 0.13, 1, "")
mos("Mt3", "n", "s3", "ib", "vss", 12, 0.5, 2, "60 uA")
res("R3p", "vdd", "l1p", 0.5, 19.2, "10 k, gain 2.2")
res("R3n", "vdd", "l1n", 0.5, 19.2, "10 k")

# limiting stage 2
mos("M4p", "n", "l2n", "l1p", "s4", 2, 0.13, 1, "")
mos("M4n", "n", "l2p", "l1n", "s4", 2, 0.13, 1, "")
mos("Mt4", "n", "s4", "ib", "vss", 12, 0.5, 2, "60 uA")
res("R4p", "vdd", "l2p", 0.5, 19.2, "10 k")
res("R4n", "vdd", "l2n", 0.5, 19.2, "10 k")

# limiting stage 3
mos("M9p", "n", "l3n", "l2p", "s9", 2, 0.13, 1, "")
mos("M9n", "n", "l3p", "l2n", "s9", 2, 0.13, 1, "")
mos("Mt9", "n", "s9", "ib", "vss", 12, 0.5, 2, "60 uA")
res("R9p", "vdd", "l3p", 0.5, 19.2, "10 k")
res("R9n", "vdd", "l3n", 0.5, 19.2, "10 k")

# differential to CMOS
mos("M5p", "n", "dout", "l3p", "s5", 3, 0.13, 1, "")
mos("M5n", "n", "dm", "l3n", "s5", 3, 0.13, 1, "")
mos("Mt5", "n", "s5", "ib", "vss", 16, 0.5, 4, "80 uA")
mos("M6m", "p", "dm", "dm", "vdd", 3, 0.13, 1, "")
mos("M6o", "p", "dout", "dm", "vdd", 3, 0.13, 1, "")

# inverters
mos("M7n", "n", "x7", "dout", "vss", 0.5, 0.13, 1, "")
mos("M7p", "p", "x7", "dout", "vdd", 1, 0.13, 1, "")
mos("M8n", "n", "x8", "x7", "vss", 1.2, 0.13, 1, "")
mos("M8p", "p", "x8", "x7", "vdd", 2.4, 0.13, 1, "")
mos("M10n", "n", "out", "x8", "vss", 3, 0.13, 1, "50 fF load")
mos("M10p", "p", "out", "x8", "vdd", 6, 0.13, 2, "50 fF load")
wire("cw_out", "out", "vss", "5f", "route to the out pin")


# ---------------------------------------------------------------------------
# Schematic text
# ---------------------------------------------------------------------------
lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
lines.append("T {----------------------------------------\ningrot_buf.sch : interpolator sum to CMOS carrier\n----------------------------------------} 0 -400 0 0 0.4 0.4 {}")
lines.append("T {Generated by xschem/gen_ingrot_buf.py} 0 -220 0 0 0.3 0.3 {}")
for index, (kind, label) in enumerate(PORTS):
    lines.append(f"C {{{kind}.sym}} {-200} {index * 40} 0 0 {{name=p{index + 1} lab={label}}}")

counter = [0]


def label(x, y, net):
    counter[0] += 1
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{counter[0]} lab={net}}}")


for index, device in enumerate(D):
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

pathlib.Path(__file__).resolve().with_name("ingrot_buf.sch").write_text("\n".join(lines) + "\n")
