#!/usr/bin/env python3
"""Types out xschem/zcstage.sch and xschem/biasgen.sch.

Both schematics are regular enough (repeated boosters, logic gates, capacitor
units) that they are generated. Every device gets a short sizing note beside it.
Run from the project root: python3 xschem/stage_cells.py
"""

import pathlib
import sys

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

# mim unit of 124.8 fF at tt: 2 fF/um2 on (w + 0.15 um)^2
UNIT_SIDE = 7.75

PIN_OFFSETS = {
    "nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pmos": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
}


class Schematic:
    def __init__(self):
        self.lines = []
        self.label_count = 0
        self.x = self.y = 0
        self.bottom = -400

    # placement: each group starts on fresh rows below the previous one
    def group(self, title):
        self.x, self.y = 0, self.bottom + 400
        self.bottom = self.y
        self.text(title, -40, self.y - 110, size=0.3)

    def advance(self):
        self.bottom = max(self.bottom, self.y)
        self.x += 260
        if self.x > 2300:
            self.x = 0
            self.y += 220

    def text(self, words, x, y, size=0.15):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, net, x, y, right):
        self.label_count += 1
        flip = 1 if right else 0
        self.lines.append(
            f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.label_count} lab={net}}}"
        )

    def mos(self, name, model, d, g, s, b, w, l, note, nf=1):
        kind = "pmos" if model.startswith("pfet") else "nmos"
        x, y = self.x, self.y
        self.lines.append(
            f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 "
            f"{{name={name} L={l} W={w} nf={nf} mult=1 model={model} spiceprefix=X}}"
        )
        for pin, net in (("D", d), ("G", g), ("S", s), ("B", b)):
            dx, dy = PIN_OFFSETS[kind][pin]
            self.label(net, x + dx, y + dy, right=dx > 0)
        self.text(f"{w}/{l}: {note}", x - 40, y + 50)
        self.advance()

    def nfet(self, name, d, g, s, w, l, note, b="VSS", nf=1, lvt=False):
        model = "nfet_01v8_lvt" if lvt else "nfet_01v8"
        self.mos(name, model, d, g, s, b, w, l, note, nf)

    def pfet(self, name, s, g, d, w, l, note, b="VDD", nf=1, lvt=False):
        model = "pfet_01v8_lvt" if lvt else "pfet_01v8"
        self.mos(name, model, d, g, s, b, w, l, note, nf)

    def resistor(self, name, plus, minus, w, l, note, body="VSS"):
        x, y = self.x, self.y
        self.lines.append(
            f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 "
            f"{{name={name} W={w} L={l} model=res_high_po spiceprefix=X mult=1}}"
        )
        self.label(plus, x, y - 30, right=False)
        self.label(minus, x, y + 30, right=False)
        self.label(body, x - 20, y, right=False)
        self.text(f"{w}/{l}: {note}", x - 40, y + 50)
        self.advance()

    def mim(self, name, top, bottom, side, note):
        x, y = self.x, self.y
        self.lines.append(
            f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 "
            f"{{name={name} model=cap_mim_m3_1 W={side} L={side} MF=1 spiceprefix=X}}"
        )
        self.label(top, x, y - 30, right=False)
        self.label(bottom, x, y + 30, right=False)
        self.text(f"{side}x{side}: {note}", x - 40, y + 50)
        self.advance()

    # logic from kit transistors
    def inverter(self, name, a, y, note="minimum inverter", wn=0.42, wp=0.84, l=0.15):
        self.nfet(f"MNINV{name}", y, a, "VSS", wn, l, note)
        self.pfet(f"MPINV{name}", "VDD", a, y, wp, l, note)

    def nand(self, name, inputs, y):
        chain = [y] + [f"{name}_S{i}" for i in range(1, len(inputs))] + ["VSS"]
        for i, a in enumerate(inputs):
            self.nfet(f"MNNAND{name}{i}", chain[i], a, chain[i + 1], 0.42 * len(inputs), 0.15,
                      f"nand, stack of {len(inputs)}")
            self.pfet(f"MPNAND{name}{i}", "VDD", a, y, 0.84, 0.15, "nand, minimum")

    def latch(self, name, d, q, enable, enable_n, note="minimum latch"):
        """Transparent while ENABLE is high, holds while it is low."""
        node = f"{name}_HOLD"
        self.nfet(f"MNLATI{name}", node, enable, d, 0.42, 0.15, note)
        self.pfet(f"MPLATI{name}", d, enable_n, node, 0.84, 0.15, note)
        self.inverter(f"LATA{name}", node, f"{name}_N")
        self.inverter(f"LATB{name}", f"{name}_N", q)
        self.nfet(f"MNLATF{name}", node, enable_n, q, 0.42, 0.15, note)
        self.pfet(f"MPLATF{name}", q, enable, node, 0.84, 0.15, note)

    def nor(self, name, inputs, y):
        chain = ["VDD"] + [f"{name}_S{i}" for i in range(1, len(inputs))] + [y]
        for i, a in enumerate(inputs):
            self.nfet(f"MNNOR{name}{i}", y, a, "VSS", 0.42, 0.15, "nor, minimum")
            self.pfet(f"MPNOR{name}{i}", chain[i], a, chain[i + 1], 0.84 * len(inputs), 0.15,
                      f"nor, stack of {len(inputs)}")

    def write(self, path, ports):
        names = [line.split("{name=")[1].split()[0] for line in self.lines if "{name=" in line]
        repeated = {name for name in names if names.count(name) > 1}
        if repeated:
            raise ValueError(f"repeated instance names: {sorted(repeated)}")
        body = [HEADER.rstrip("\n")]
        for index, (kind, net) in enumerate(ports):
            body.append(
                f"C {{devices/{kind}.sym}} -400 {index * 30} 0 0 {{name=p{index} lab={net}}}"
            )
        body.extend(self.lines)
        path.write_text("\n".join(body) + "\n")


def booster(sch, role, enable, enable_n, source, note):
    """Bootstrapped gate drive: the gate sits one boot-capacitor voltage above SOURCE."""
    top, bottom, gate = f"{role}_TOP", f"{role}_BOT", f"{role}_GATE"
    pgate, mid = f"{role}_PG", f"{role}_MID"
    sch.group(f"{role.lower()} gate booster ({note})")
    sch.mim(f"CB{role}", top, bottom, UNIT_SIDE, "boot cap, 5x the gate load")
    sch.pfet(f"MCHG{role}", "VDD", gate, top, 0.42, 0.5, "long, its leakage drains the boot cap at ff", b=top)
    sch.pfet(f"MPASS{role}", top, pgate, gate, 1.5, 0.25, "boot top to gate, 0.25 to cut idle leakage", b=top)
    sch.pfet(f"MPOFF{role}", top, gate, pgate, 0.42, 0.3, "weak, loses to MPG at turn-on", b=top)
    sch.nfet(f"MPG{role}", pgate, enable, bottom, 0.84, 0.15, "starts the pass pfet")
    sch.nfet(f"MIN{role}", bottom, gate, source, 0.84, 0.15, "boot bottom follows source")
    sch.nfet(f"MPROT{role}", gate, "VDD", mid, 0.84, 0.15, "keeps gate swing off MOFF")
    sch.nfet(f"MOFF{role}", mid, enable_n, "VSS", 0.84, 0.15, "gate off")
    # the boot bottom is grounded only once the gate is down, else MIN and MBOT short the source
    sch.inverter(f"{role}D1", enable, f"{role}_DLY_N", note="slow, covers the gate fall", l=0.5)
    sch.inverter(f"{role}D2", f"{role}_DLY_N", f"{role}_DLY", note="slow, covers the gate fall", l=0.5)
    sch.nor(f"{role}B", [enable, f"{role}_DLY"], f"{role}_DISCHARGE")
    sch.nfet(f"MBOT{role}", bottom, f"{role}_DISCHARGE", "VSS", 0.84, 0.15, "discharge boot bottom")
    return gate


def zcstage(path):
    sch = Schematic()
    ports = [
        ("ipin", "IN"), ("iopin", "LOOP"), ("opin", "OUT"), ("ipin", "VCM"),
        ("ipin", "VREFP"), ("ipin", "VREFN"), ("ipin", "SAMPE"), ("ipin", "SAMP"),
        ("ipin", "AMP"), ("ipin", "PRESET"), ("ipin", "RAMP"), ("ipin", "LOOPEN"),
        ("ipin", "HI"), ("ipin", "LO"), ("ipin", "FRC"), ("ipin", "FHI"), ("ipin", "FLO"),
        ("ipin", "VBP"), ("ipin", "VBPC"), ("ipin", "VBN"), ("iopin", "VDD"), ("iopin", "VSS"),
    ]

    # capacitors
    sch.group("sampling and feedback capacitors, four units each, top plates on X")
    for i in "ABCD":
        sch.mim(f"C1{i}", "X", "C1B", UNIT_SIDE, "C1 unit, 125 fF at tt")
    for i in "ABCD":
        sch.mim(f"C2{i}", "X", "C2B", UNIT_SIDE, "C2 unit, 125 fF at tt")

    # phase buffers
    sch.group("phase buffers and complements")
    # the top plate must open before the bottom plates, or their charge lands on X with the
    # input's level; minimum inverters on the drawn wiring read as 0.7% of gain
    sch.inverter("SAMPE1", "SAMPE", "SAMPE_N", note="top-plate timing, drives MTOPP", wn=1.26, wp=2.52)
    sch.inverter("SAMPE2", "SAMPE_N", "SAMPE_BUF", note="top-plate timing, drives MTOPN", wn=1.26, wp=2.52)
    for signal in ("SAMP", "LOOPEN", "AMP", "PRESET"):
        sch.inverter(f"{signal}1", signal, f"{signal}_N")
        sch.inverter(f"{signal}2", f"{signal}_N", f"{signal}_BUF")
    # C2 joins OUT after C1 has its dac level, so that X never dips below ground
    sch.inverter("AMP3", "AMP_BUF", "AMP_D1", note="slow, C2 switch after the dac", l=0.5)
    sch.inverter("AMP4", "AMP_D1", "AMP_D2", note="slow, C2 switch after the dac", l=0.5)
    sch.inverter("AMP5", "AMP_D2", "AMP_LATE_N", note="slow, C2 switch after the dac", l=0.5)
    # C2 leaves OUT with the dac, before the preset pulls OUT down
    sch.nor("FBEN", ["AMP_N", "AMP_LATE_N"], "FB_EN")
    sch.inverter("FBEN1", "FB_EN", "FB_EN_N")
    sch.inverter("RAMP1", "RAMP", "RAMP_N")
    sch.inverter("FRC1", "FRC", "FRC_N")

    # decision decode
    sch.group("decision mux and dac decode")
    sch.nand("HISEL", ["FRC_N", "HI"], "HI_SEL")
    sch.nand("FHISEL", ["FRC", "FHI"], "FHI_SEL")
    sch.nand("DHIN", ["HI_SEL", "FHI_SEL"], "DH_IN")
    sch.nand("LOSEL", ["FRC_N", "LO"], "LO_SEL")
    sch.nand("FLOSEL", ["FRC", "FLO"], "FLO_SEL")
    sch.nand("DLIN", ["LO_SEL", "FLO_SEL"], "DL_IN")
    # the decision is held while the output is live, so a decision input that changes at
    # the edge ending this amplify phase cannot move the residue before the next stage samples it
    sch.latch("DH", "DH_IN", "DH", "PRESET_BUF", "PRESET_N")
    sch.latch("DL", "DL_IN", "DL", "PRESET_BUF", "PRESET_N")
    sch.nand("SELP", ["AMP_BUF", "DH"], "SELP_N")
    sch.nand("SELN", ["AMP_BUF", "DL", "DH_N"], "SELN_N")
    sch.inverter("SELN1", "SELN_N", "SELN")
    sch.nor("NONE", ["DH", "DL"], "NEITHER")
    sch.nand("SELZ", ["AMP_BUF", "NEITHER"], "SELZ_N")
    sch.inverter("SELZ1", "SELZ_N", "SELZ")

    # switches
    sch.group("switches")
    # the top-plate switch holds X while the other stage ramps this stage's bottom plates,
    # and the lift it allows leaves that stage's residue as its output relaxes
    sch.nfet("MTOPN", "X", "SAMPE_BUF", "VCM", 6, 0.15, "top plate, 3 kohm at ss, lifts X by 12 mV", lvt=True, nf=2)
    sch.pfet("MTOPP", "VCM", "SAMPE_N", "X", 8, 0.35, "top plate, pfet half", lvt=True, nf=2)
    sch.nfet("MS1", "C1B", "SAMPLE_GATE", "IN", 4, 0.15, "boosted lvt, 250 ohm within 10%", lvt=True)
    sch.nfet("MS2", "C2B", "SAMPLE_GATE", "IN", 4, 0.15, "boosted lvt, 250 ohm within 10%", lvt=True)
    sch.nfet("MLOOP", "IN", "LOOP_GATE", "LOOP", 8, 0.15, "boosted lvt, carries 1 pF of charge", lvt=True)
    # standard threshold where the off switch has its source at a preset node: an lvt
    # device there drains the held residue at ff and 85 C
    sch.nfet("MFB", "C2B", "FEEDBACK_GATE", "OUT", 4, 0.15, "boosted, off against the preset OUT")
    sch.nfet("MDACZ", "C1B", "DACMID_GATE", "VCM", 4, 0.15, "boosted, 300 ohm like the other legs")
    sch.pfet("MDACP", "VREFP", "SELP_N", "C1B", 16, 0.15, "about 450 ohm at 1.3 V", nf=4)
    sch.nfet("MDACN", "C1B", "SELN", "VREFN", 4, 0.15, "about 250 ohm at 0.3 V")
    sch.nfet("MPRESET", "OUT", "PRESET_BUF", "VSS", 4, 0.5, "long for leakage, tau 1.5 ns at ss", nf=2)
    # the nfet junctions on the output net shrink as the residue rises, which steepens the
    # ramp and the overshoot; this pfet junction grows instead
    sch.pfet("MCOMP", "OUT", "VDD", "OUT", 16, 0.15, "junction only, flattens the ramp slope", nf=4)

    booster(sch, "SAMPLE", "SAMP_BUF", "SAMP_N", "IN", "both bottom-plate switches")
    booster(sch, "LOOP", "LOOPEN_BUF", "LOOPEN_N", "IN", "loop gate")
    booster(sch, "FEEDBACK", "FB_EN", "FB_EN_N", "OUT", "C2 to OUT")
    booster(sch, "DACMID", "SELZ", "SELZ_N", "VCM", "C1 to VCM")

    # ramp
    sch.group("ramp source with switched cascodes")
    sch.pfet("MRAMP", "VDD", "VBP", "RAMP_S", 36, 1, "9:1 mirror of the bias diode, about 6.8 uA, for the drawn ramp load", nf=4)
    sch.pfet("MCASOUT", "RAMP_S", "CAS_OUT", "OUT", 4, 0.3, "small gate, small kick on VBPC", nf=2)
    sch.pfet("MCASDUMP", "RAMP_S", "CAS_DUMP", "VSS", 4, 0.3, "same as MCASOUT", nf=2)
    sch.nor("ON", ["RAMP_N", "FIRE"], "ON")
    sch.inverter("ON1", "ON", "ON_N")
    sch.inverter("ON2", "ON_N", "ON_DLY", note="slow, dump opens after out", l=0.5)
    sch.inverter("ON3", "ON_DLY", "ON_N_DLY", note="slow, dump opens after out", l=0.5)
    sch.nfet("MCOTN", "CAS_OUT", "ON", "VBPC", 0.84, 0.15, "passes VBPC", lvt=True)
    sch.pfet("MCOTP", "VBPC", "ON_N", "CAS_OUT", 0.84, 0.35, "passes VBPC", lvt=True)
    sch.pfet("MCOUP", "VDD", "ON", "CAS_OUT", 0.84, 0.15, "fast cut at fire")
    sch.nfet("MCDTN", "CAS_DUMP", "ON_N_DLY", "VBPC", 0.84, 0.15, "passes VBPC", lvt=True)
    sch.pfet("MCDTP", "VBPC", "ON_DLY", "CAS_DUMP", 0.84, 0.35, "passes VBPC", lvt=True)
    sch.pfet("MCDUP", "VDD", "ON_N_DLY", "CAS_DUMP", 0.84, 0.15, "dump off")

    # detector
    sch.group("zero-crossing detector: three gain stages and a regenerative latch reset by PRESET")
    sch.nfet("MPA1", "PRE_N1", "X", "PRE_TAIL", 10, 1, "input pair, 2.4 mV offset sigma, lvt for headroom", lvt=True, nf=2)
    sch.nfet("MPA2", "PRE_N2", "VCM", "PRE_TAIL", 10, 1, "input pair, 2.4 mV offset sigma, lvt for headroom", lvt=True, nf=2)
    sch.nfet("MPATAIL", "PRE_TAIL", "VBN", "VSS", 3, 2, "3 uA, 3:1 of the VBN diode", nf=3)
    sch.resistor("RPA1", "VDD", "PRE_N1", 0.35, 100, "93 kohm, gain 4, matches far better than a pfet")
    sch.resistor("RPA2", "VDD", "PRE_N2", 0.35, 100, "93 kohm, gain 4, matches far better than a pfet")
    sch.nfet("MPB1", "PRE_M1", "PRE_N1", "PRE_TAIL2", 2, 0.4, "second gain stage", lvt=True)
    sch.nfet("MPB2", "PRE_M2", "PRE_N2", "PRE_TAIL2", 2, 0.4, "second gain stage", lvt=True)
    sch.nfet("MPBTAIL", "PRE_TAIL2", "VBN", "VSS", 2, 2, "2 uA, 2:1 of the VBN diode", nf=2)
    sch.resistor("RPB1", "VDD", "PRE_M1", 0.35, 150, "140 kohm, gain 4")
    sch.resistor("RPB2", "VDD", "PRE_M2", 0.35, 150, "140 kohm, gain 4")
    sch.nfet("MPC1", "MIR_D", "PRE_M2", "PRE_TAIL3", 2, 0.3, "mirror stage, diode side", lvt=True)
    sch.nfet("MPC2", "MIR_O", "PRE_M1", "PRE_TAIL3", 2, 0.3, "mirror stage, output side", lvt=True)
    sch.nfet("MPCTAIL", "PRE_TAIL3", "VBN", "VSS", 4, 2, "4 uA, 2 uA per side slews mir_o in the extracted wiring", nf=4)
    sch.pfet("MPCLOAD1", "VDD", "MIR_D", "MIR_D", 1.2, 0.6, "mirror, its offset divided by a gain of 16", lvt=True)
    sch.pfet("MPCLOAD2", "VDD", "MIR_D", "MIR_O", 1.2, 0.6, "mirror, its offset divided by a gain of 16", lvt=True)
    sch.nfet("MPCLAMP", "MIR_O", "MIR_O", "MIR_D", 0.42, 0.5, "limits the idle swing of MIR_O", lvt=True)
    # output stage: a copy of the mirror load against a 2 uA sink, so it trips close to
    # balance at every corner. DET_Q has no feedback and one dc solution, and a static
    # nand latch holds the fire, because a regenerative pull-up on DET_Q gave the node two
    # states that a long time step could jump between with nothing driving it
    sch.pfet("MOS1", "VDD", "MIR_O", "DET_Q", 1.2, 0.6, "copy of the mirror load", lvt=True)
    sch.nfet("MOS2", "DET_Q", "VBN", "VSS", 2, 2, "2 uA sink", nf=2)
    sch.nfet("MOSRST", "DET_Q", "PRESET_BUF", "VSS", 0.84, 0.15, "reset, beats the copy")
    sch.inverter("FIRE1", "DET_Q", "DET_N")
    sch.nand("FIRESET", ["DET_N", "FIRE_N"], "FIRE")
    sch.nand("FIRERST", ["PRESET_N", "FIRE"], "FIRE_N")

    sch.write(path, ports)


def biasgen(path):
    sch = Schematic()
    ports = [
        ("iopin", "IBIAS"), ("ipin", "EN"), ("opin", "VBP"), ("opin", "VBPC"),
        ("opin", "VBN"), ("iopin", "VDD"), ("iopin", "VSS"),
    ]
    sch.group("bias diode and enable")
    sch.pfet("MDIODE", "VDD", "IBIAS", "IBIAS", 4, 1, "unit of the 9:1 ramp mirror")
    sch.inverter("EN1", "EN", "EN_N")
    sch.inverter("EN2", "EN_N", "EN_BUF")
    sch.nfet("MVBPN", "VBP", "EN_BUF", "IBIAS", 0.84, 0.15, "passes VBP, no dc current", lvt=True)
    sch.pfet("MVBPP", "IBIAS", "EN_N", "VBP", 0.84, 0.35, "passes VBP, no dc current", lvt=True)
    sch.pfet("MVBPOFF", "VDD", "EN_BUF", "VBP", 0.42, 0.15, "ramps off")

    sch.group("detector tail bias")
    sch.pfet("MNMIR", "VDD", "VBP", "VBN", 4, 1, "1:1 copy of the diode, 1 uA")
    sch.nfet("MNDIODE", "VBN", "VBN", "VSS", 1, 2, "unit of the tail mirrors")
    sch.nfet("MVBNOFF", "VBN", "EN_N", "VSS", 0.42, 0.15, "tails off")

    sch.group("cascode bias")
    sch.nfet("MCMIR", "VBPC", "VBN", "VSS", 2, 2, "2 uA, wakes VBPC within 1 us", nf=2)
    sch.pfet("MCDIODE", "VDD", "VBPC", "VBPC", 0.42, 1.5, "narrow and long, 0.25 V above the cascode")
    sch.pfet("MVBPCOFF", "VDD", "EN_BUF", "VBPC", 0.42, 0.15, "cascodes off")
    sch.mim("CDVBPC", "VBPC", "VDD", UNIT_SIDE, "VBPC decoupling against the cascode gate kick")
    sch.mim("CWVBP", "VBP", "VSS", 2.1, "wire load, VBP runs to both stages")

    sch.write(path, ports)


def main():
    root = pathlib.Path(__file__).resolve().parent
    zcstage(root / "zcstage.sch")
    biasgen(root / "biasgen.sch")
    return 0


if __name__ == "__main__":
    sys.exit(main())
