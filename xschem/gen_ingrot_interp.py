#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_ingrot_interp.py : writes the ingrot_interp schematic
# ---------------------------------------------------------------------------
"""Write xschem/ingrot_interp.sch, the interpolator with its 64 unit tails."""

import pathlib

UNITS = 64
GROUP = 8                      # units per pair
COLUMNS = 8
OUTPUT = pathlib.Path(__file__).resolve().parent / "ingrot_interp.sch"

# ---------------------------------------------------------------------------
# Device sizes
# ---------------------------------------------------------------------------
PAIR   = dict(w=2.5,  l=0.13, ng=1)
CANCEL = dict(w=10.0, l=0.13, ng=2)
TAIL   = dict(w=4.0,  l=1.25, ng=1)
SWITCH = dict(w=1.0,  l=0.13, ng=1)

# Unit-tail line. The tails' drains step when the carrier starts and their
# gate-drain capacitance kicks the gate line, which four units on ib took about
# 4.5 ns to restore. The tails therefore sit on tail_bias, held by 24 units fed
# with six times ib. The copy pair is cascoded because at 1.25 um its ratio
# moves by about 35 % per volt of drain.
LINE_UNITS   = 24
LINE_INPUT   = dict(w=4.0 * 4,          l=1.25, ng=4)
LINE_CASCODE = dict(w=32.0 * 4,         l=1.0,  ng=4)
LINE_PDIODE  = dict(w=3.0 * 4,          l=1.0,  ng=4)
LINE_PMIRROR = dict(w=3.0 * LINE_UNITS, l=1.0,  ng=LINE_UNITS)
LINE_DIODE   = dict(w=4.0 * LINE_UNITS, l=1.25, ng=LINE_UNITS)

# Pair drivers, tail fingers of 8u/1u at 25 uA
DRIVE_REF  = dict(w=8.0,   l=1.0,  ng=1)
DRIVE_PAIR = dict(w=8.0,   l=0.13, ng=4)
DRIVE_TAIL = dict(w=224.0, l=1.0,  ng=28)
DRIVE_LOAD = (2.0, 7.5)                   # rppd w, l (um), about 1 kohm

LOAD_W, LOAD_L = 2.0, 2.8      # rppd, about 400 ohm
MIM_W, MIM_L   = 8.0, 8.0      # about 97 fF to vdd

# Estimated wire loads (fF)
SOURCE_WIRE = 4                # each pair's source node
WIRE = {"cw_outp": ("outp", 15), "cw_outn": ("outn", 15), "cw_tail": ("tail_bias", 50),
        "cw_gap":  ("gap",  5),  "cw_gan":  ("gan",  5),  "cw_gbp":  ("gbp", 5),
        "cw_gbn":  ("gbn",  5),  "cw_mirror": ("mirror_gate", 5)}


def junctions(w, ng):
    """Source and drain areas and perimeters (um, um2) as the kit computes them."""
    z1, z2 = 0.34, 0.38
    if ng == 1:
        return dict(a_s=w * z1, a_d=w * z1, p_s=2 * (w + z1), p_d=2 * (w + z1))
    finger = w / ng
    if ng % 2:
        area = finger * (z1 + (ng - 1) / 2 * z2)
        perimeter = 2 * (finger * ((ng - 1) / 2 + 1) + z1 + (ng - 1) / 2 * z2)
        return dict(a_s=area, a_d=area, p_s=perimeter, p_d=perimeter)
    return dict(a_s=finger * (2 * z1 + max(0, (ng - 2) / 2) * z2),
                a_d=finger * z2 / 2 * ng,
                p_s=2 * (finger * (2 + max(ng - 2, 0) / 2) + 2 * z1 + max(ng - 2, 0) / 2 * z2),
                p_d=(finger + z2) * ng)


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.count = 0

    def text(self, x, y, body, size=0.3):
        self.lines.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, x, y, net, rot=0):
        self.count += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} {rot} 0 {{name=l{self.count} sig_type=std_logic lab={net}}}")

    def pin(self, x, y, kind, net):
        self.count += 1
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{self.count} lab={net}}}")

    def mos(self, x, y, name, kind, size, d, g, s, b, reason=None):
        j = junctions(size["w"], size["ng"])
        model = f"sg13_lv_{kind}"
        self.lines.append(
            f"C {{xschem/sym/{kind}4.sym}} {x} {y} 0 0 {{name={name} l={size['l']}u w={size['w']}u ng={size['ng']} m=1 "
            f"as={j['a_s']:.4g}p ad={j['a_d']:.4g}p ps={j['p_s']:.4g}u pd={j['p_d']:.4g}u "
            f"model={model} spiceprefix=X}}")
        self.label(x + 20, y - 30, d, 2)
        self.label(x - 20, y, g)
        self.label(x + 20, y + 30, s, 2)
        self.label(x + 20, y, b, 2)
        if reason:
            self.text(x + 60, y - 20, reason, 0.2)

    def two_pin(self, x, y, symbol, attributes, top, bottom, reason=None):
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")
        self.label(x, y - 30, top, 2)
        self.label(x, y + 30, bottom, 2)
        if reason:
            self.text(x + 40, y - 20, reason, 0.2)

    def write(self, path):
        path.write_text("\n".join(self.lines) + "\n")


def driver(sheet, x, y, name, inputs, outputs, source, reasons):
    """CML pair driver whose outputs follow its inputs."""
    for side, (net, pin) in enumerate(zip(outputs, ("P", "N"))):
        sheet.two_pin(x + 300 * side, y - 200, "sg13g2_pr/rppd.sym",
                      f"name=R{name}{pin} w={DRIVE_LOAD[0]}e-6 l={DRIVE_LOAD[1]}e-6 model=rppd body=vss "
                      f"spiceprefix=X b=0 m=1", "vdd", net, reasons[2] if side == 0 else None)
    sheet.mos(x, y, f"M{name}1", "nmos", DRIVE_PAIR, outputs[1], inputs[0], source, "vss", reasons[0])
    sheet.mos(x + 300, y, f"M{name}2", "nmos", DRIVE_PAIR, outputs[0], inputs[1], source, "vss")
    sheet.mos(x + 150, y + 200, f"M{name}T", "nmos", DRIVE_TAIL, source, "ib_drv", "vss", "vss", reasons[1])


def main():
    sheet = Sheet()
    sheet.text(-400, -1300, "ingrot_interp.sch : current-steering I/Q interpolator\\n"
               "Generated by xschem/gen_ingrot_interp.py, edit that script, not this file.", 0.4)

    # Ports, in subcircuit order
    ports = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "ap"), ("ipin", "an"), ("ipin", "bp"),
             ("ipin", "bn"), ("ipin", "ib"), ("ipin", "ib_drv"), ("opin", "outp"), ("opin", "outn")]
    ports += [("ipin", f"t{j}") for j in range(UNITS)]
    ports += [("ipin", f"tb{j}") for j in range(UNITS)]
    for index, (kind, net) in enumerate(ports):
        sheet.pin(-400 - 120 * (index // 20), -1150 + 40 * (index % 20), kind, net)

    # Pair drivers
    driver_y = -1700
    sheet.mos(400, driver_y + 200, "MDR", "nmos", DRIVE_REF, "ib_drv", "ib_drv", "vss", "vss",
              "One tail finger as reference, 25 uA.")
    reasons = ("8 um, because the divider latch sees these gates. Gain is only about 1.3.",
               "0.7 mA. L = 1u, because the tail sits near 0.15 V at ss_cold.",
               "1 kohm gives 0.36 V at ss_hot from 0.23 V at the selector.")
    for index, (path, inp, inn) in enumerate((("a", "ap", "an"), ("b", "bp", "bn"))):
        driver(sheet, 800 + 1200 * index, driver_y, f"D{path.upper()}", (inp, inn), (f"g{path}p", f"g{path}n"),
               f"d{path}s", reasons if index == 0 else (None, None, None))

    # Loads and summing-node filter
    sheet.two_pin(400, -1100, "sg13g2_pr/rppd.sym",
                  f"name=RLP w={LOAD_W}e-6 l={LOAD_L}e-6 model=rppd body=vss spiceprefix=X b=0 m=1", "vdd", "outp")
    sheet.two_pin(700, -1100, "sg13g2_pr/rppd.sym",
                  f"name=RLN w={LOAD_W}e-6 l={LOAD_L}e-6 model=rppd body=vss spiceprefix=X b=0 m=1", "vdd", "outn")
    sheet.text(400, -1220, "Loads near 400 ohm put the summing node 0.2 V below vdd at 1 mA.", 0.2)
    sheet.two_pin(1000, -1100, "sg13g2_pr/cap_cmim.sym",
                  f"name=CFP model=cap_cmim w={MIM_W}e-6 l={MIM_L}e-6 m=1 spiceprefix=X", "outp", "vdd")
    sheet.two_pin(1300, -1100, "sg13g2_pr/cap_cmim.sym",
                  f"name=CFN model=cap_cmim w={MIM_W}e-6 l={MIM_L}e-6 m=1 spiceprefix=X", "outn", "vdd")
    sheet.text(1000, -1220, "MIM to vdd sets the first pole near 80 ps with the buffer's 20 fF.", 0.2)

    # Wire loads
    for index, (name, (net, femto)) in enumerate(WIRE.items()):
        sheet.two_pin(1600 + 200 * index, -1100, "capa.sym", f"name={name} m=1 value={femto}f", net, "vss")

    # Pairs, one A and one B pair per group of units
    pair_reason = "One pair per eight units, so every conducting pair runs at one current density."
    for group in range(UNITS // GROUP):
        x = 400 + 1600 * group
        sheet.mos(x, -1000, f"MAP{group}", "nmos", PAIR, "outn", "gap", f"sa{group}", "vss",
                  pair_reason if group == 0 else None)
        sheet.mos(x + 300, -1000, f"MAN{group}", "nmos", PAIR, "outp", "gan", f"sa{group}", "vss")
        sheet.mos(x + 600, -1000, f"MBP{group}", "nmos", PAIR, "outn", "gbp", f"sb{group}", "vss")
        sheet.mos(x + 900, -1000, f"MBN{group}", "nmos", PAIR, "outp", "gbn", f"sb{group}", "vss")
        sheet.two_pin(x + 1150, -1000, "capa.sym", f"name=cw_sa{group} m=1 value={SOURCE_WIRE}f", f"sa{group}", "vss")
        sheet.two_pin(x + 1300, -1000, "capa.sym", f"name=cw_sb{group} m=1 value={SOURCE_WIRE}f", f"sb{group}", "vss")

    # Gate feedthrough cancellation
    cancel_reason = "Drain and source tied, overlap equals the pair's Cgd to the other output."
    sheet.mos(400, -750, "MCA1", "nmos", CANCEL, "outp", "gap", "outp", "vss", cancel_reason)
    sheet.mos(700, -750, "MCA2", "nmos", CANCEL, "outn", "gan", "outn", "vss")
    sheet.mos(1000, -750, "MCB1", "nmos", CANCEL, "outp", "gbp", "outp", "vss")
    sheet.mos(1300, -750, "MCB2", "nmos", CANCEL, "outn", "gbn", "outn", "vss")

    # Unit-tail line
    sheet.mos(1600, -750, "MLI", "nmos", LINE_INPUT, "input_mid", "ib", "vss", "vss",
              "Four units take the 62 uA from ib.")
    sheet.mos(1900, -750, "MLIC", "nmos", LINE_CASCODE, "ib", "ib", "input_mid", "vss",
              "Wide cascode, so MLI keeps about 0.18 V of drain.")
    sheet.mos(2200, -750, "MLC", "nmos", LINE_INPUT, "copy_mid", "ib", "vss", "vss",
              "Copy of MLI into the PMOS diode.")
    sheet.mos(2500, -750, "MLCC", "nmos", LINE_CASCODE, "mirror_gate", "ib", "copy_mid", "vss",
              "As MLIC, so copy_mid follows input_mid.")
    sheet.mos(2800, -750, "MLP", "pmos", LINE_PDIODE, "mirror_gate", "mirror_gate", "vdd", "vdd",
              "3u fingers put mirror_gate about 0.1 V above the line at tt.")
    sheet.mos(3100, -750, "MLM", "pmos", LINE_PMIRROR, "tail_bias", "mirror_gate", "vdd", "vdd",
              f"{LINE_UNITS // 4} times MLP, about {LINE_UNITS * 15.6:.0f} uA into MLD.")
    sheet.mos(3400, -750, "MLD", "nmos", LINE_DIODE, "tail_bias", "tail_bias", "vss", "vss",
              f"{LINE_UNITS} units at the tails' density, line time constant about 0.9 ns.")

    # Unit cells
    for j in range(UNITS):
        x = 400 + 1000 * (j % COLUMNS)
        y = -500 + 500 * (j // COLUMNS)
        first = j == 0
        drain = f"tail{j}"
        sheet.mos(x, y, f"MT{j}", "nmos", TAIL, drain, "tail_bias", "vss", "vss",
                  "5 um2 for 2% current sigma." if first else None)
        group = j // GROUP
        sheet.mos(x + 200, y - 100, f"MSA{j}", "nmos", SWITCH, f"sa{group}", f"tb{j}", drain, "vss",
                  "Switch drops about 20 mV at ss_cold." if first else None)
        sheet.mos(x + 200, y + 100, f"MSB{j}", "nmos", SWITCH, f"sb{group}", f"t{j}", drain, "vss")

    sheet.write(OUTPUT)


if __name__ == "__main__":
    main()
