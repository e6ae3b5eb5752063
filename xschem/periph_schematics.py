#!/usr/bin/env python3
"""Types out the peripheral leaf schematics, every device joined to its nets by labels."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent

NFET_PINS = {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}
PFET_PINS = {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)}
RES_PINS = {"P": (0, -30), "M": (0, 30), "B": (-20, 0)}
CAP_PINS = {"c0": (0, -30), "c1": (0, 30)}
ONE_INPUT = {"A": (-40, 0), "Y": (40, 0), "X": (40, 0)}
TWO_INPUT = {"A": (-60, -20), "B": (-60, 20), "Y": (60, 0), "X": (60, 0)}
THREE_INPUT = {"A": (-60, -40), "B": (-60, 0), "C": (-60, 40), "Y": (60, 0), "X": (60, 0)}
CELL_PINS = {
    "inv_1": ONE_INPUT, "buf_1": ONE_INPUT, "buf_2": ONE_INPUT, "dlygate4sd3_1": ONE_INPUT,
    "nand2_1": TWO_INPUT, "nor2_1": TWO_INPUT, "nor2_2": TWO_INPUT, "and2_1": TWO_INPUT,
    "and3_1": THREE_INPUT, "nor3_1": THREE_INPUT,
}

COLUMNS = 6
PITCH_X = 420
PITCH_Y = 280


class Sheet:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.items = []

    def fet(self, name, model, w, l, d, g, s, b, why):
        pins = PFET_PINS if model.startswith("pfet") else NFET_PINS
        props = f"name={name} L={l} W={w} nf=1 mult=1 model={model} spiceprefix=X"
        self.items.append((f"sky130_fd_pr/{model}.sym", props, pins, {"D": d, "G": g, "S": s, "B": b},
                           f"{w}/{l}: {why}"))

    def res(self, name, w, l, p, m, why, body="VSS"):
        props = f"name={name} W={w} L={l} model=res_high_po spiceprefix=X mult=1"
        self.items.append(("sky130_fd_pr/res_high_po.sym", props, RES_PINS, {"P": p, "M": m, "B": body},
                           f"{w}/{l}: {why}"))

    def cap(self, name, w, l, top, bottom, why):
        props = f"name={name} model=cap_mim_m3_1 W={w} L={l} MF=1 spiceprefix=X"
        self.items.append(("sky130_fd_pr/cap_mim_m3_1.sym", props, CAP_PINS, {"c0": top, "c1": bottom},
                           f"{w}x{l}: {why}"))

    def cell(self, name, kind, why=None, **nets):
        props = f"name={name} VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ "
        self.items.append((f"sky130_stdcells/{kind}.sym", props, CELL_PINS[kind], nets, why))

    def text(self):
        lines = ["v {xschem version=3.4.5 file_version=1.2", "}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        for index, (port, direction) in enumerate(self.ports):
            symbol = {"in": "ipin", "out": "opin", "io": "iopin"}[direction]
            lines.append(f"C {{devices/{symbol}.sym}} -300 {index * 40} 0 0 {{name=p{index + 1} lab={port}}}")
        label = 0
        for index, (symbol, props, pins, nets, why) in enumerate(self.items):
            x = (index % COLUMNS) * PITCH_X
            y = (index // COLUMNS) * PITCH_Y
            lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{props}}}")
            for pin, net in nets.items():
                dx, dy = pins[pin]
                label += 1
                lines.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 0 {{name=l{label} lab={net}}}")
            if why:
                lines.append(f"T {{{why}}} {x - 60} {y + 70} 0 0 0.2 0.2 {{}}")
        return "\n".join(lines) + "\n"


def inverter(sheet, name, a, y, why, wn=0.42, wp=0.84, l=0.15):
    sheet.fet(f"{name}n", "nfet_01v8", wn, l, y, a, "VSS", "VSS", why)
    sheet.fet(f"{name}p", "pfet_01v8", wp, l, y, a, "VDD", "VDD", why)


def strongarm():
    sheet = Sheet("strongarm", [("INP", "in"), ("INN", "in"), ("CLK", "in"), ("OUT", "out"), ("OUTB", "out"),
                                ("VDD", "io"), ("VSS", "io")])

    # local clock buffer
    inverter(sheet, "MC1", "CLK", "CLKB", "clock buffer, one gate load on the strobe line")
    inverter(sheet, "MC2", "CLKB", "CK", "drives tail and four reset gates", wn=1, wp=2)

    # input pair, latch and tail
    sheet.fet("M1", "nfet_01v8_lvt", 1, 1, "DP", "INP", "TAIL", "VSS",
              "lvt for 0.65 V inputs at ss cold, 1 um2 trades offset near 8 mV against kickback")
    sheet.fet("M2", "nfet_01v8_lvt", 1, 1, "DN", "INN", "TAIL", "VSS",
              "lvt for 0.65 V inputs at ss cold, 1 um2 trades offset near 8 mV against kickback")
    sheet.fet("M3", "nfet_01v8", 1, 0.3, "QP", "QN", "DP", "VSS", "latch nfet, long for matching")
    sheet.fet("M4", "nfet_01v8", 1, 0.3, "QN", "QP", "DN", "VSS", "latch nfet, long for matching")
    sheet.fet("M5", "pfet_01v8", 1, 0.3, "QP", "QN", "VDD", "VDD", "latch pfet, long for matching")
    sheet.fet("M6", "pfet_01v8", 1, 0.3, "QN", "QP", "VDD", "VDD", "latch pfet, long for matching")
    sheet.fet("M0", "nfet_01v8", 1, 0.15, "TAIL", "CK", "VSS", "VSS", "tail switch, sets speed and kickback")

    # reset to vdd while the clock is low
    sheet.fet("M7", "pfet_01v8", 0.5, 0.15, "QP", "CK", "VDD", "VDD", "output reset")
    sheet.fet("M8", "pfet_01v8", 0.5, 0.15, "QN", "CK", "VDD", "VDD", "output reset")
    sheet.fet("M9", "pfet_01v8", 0.5, 0.15, "DP", "CK", "VDD", "VDD", "drain reset, clears memory")
    sheet.fet("M10", "pfet_01v8", 0.5, 0.15, "DN", "CK", "VDD", "VDD", "drain reset, clears memory")

    # The latch nodes see only these two inverters. A gate of the sr latch itself would load them
    # by its held state and give the comparator a memory of several mV.
    inverter(sheet, "MB1", "QP", "SP", "isolates QP, same load on both sides")
    inverter(sheet, "MB2", "QN", "SN", "isolates QN, same load on both sides")

    # nor sr latch, set by SP
    for side, (node, other, out) in {"A": ("SN", "QB", "Q"), "B": ("SP", "Q", "QB")}.items():
        sheet.fet(f"MS{side}1", "pfet_01v8", 1, 0.15, f"S{side}", node, "VDD", "VDD", "nor, series pfet")
        sheet.fet(f"MS{side}2", "pfet_01v8", 1, 0.15, out, other, f"S{side}", "VDD", "nor, series pfet")
        sheet.fet(f"MS{side}3", "nfet_01v8", 0.42, 0.15, out, node, "VSS", "VSS", "nor, minimum")
        sheet.fet(f"MS{side}4", "nfet_01v8", 0.42, 0.15, out, other, "VSS", "VSS", "nor, minimum")

    # output drivers keep the load off the latch
    inverter(sheet, "MO1", "QB", "OUT", "output driver", wn=0.65, wp=1.3)
    inverter(sheet, "MO2", "Q", "OUTB", "output driver", wn=0.65, wp=1.3)
    return sheet


LADDER_UNIT_L = 100


def refladder():
    sheet = Sheet("refladder", [("VREFP", "io"), ("VREFN", "io"), ("THI", "out"), ("TLO", "out"), ("VSS", "io")])

    # 8 units above THI, 5 between the taps, 7 below TLO
    nodes = ["VREFP"] + [f"U{i}" for i in range(1, 8)] + ["THI"] + [f"U{i}" for i in range(9, 13)] + ["TLO"] \
        + [f"U{i}" for i in range(14, 20)] + ["VREFN"]
    for i in range(20):
        sheet.res(f"R{i + 1}", 0.35, LADDER_UNIT_L, nodes[i], nodes[i + 1],
                  "unit near 100 kOhm, 2 MOhm string draws 0.5 uA")

    # tap decoupling
    sheet.cap("C1", 22.2, 22.2, "THI", "VSS", "1 pF holds the tap against comparator kickback")
    sheet.cap("C2", 22.2, 22.2, "TLO", "VSS", "1 pF holds the tap against comparator kickback")
    return sheet


def bootsw():
    sheet = Sheet("bootsw", [("VIN", "in"), ("OUT", "out"), ("ON", "in"), ("VDD", "io"), ("VSS", "io")])

    # local control buffer
    inverter(sheet, "MI1", "ON", "ONB", "control buffer")
    inverter(sheet, "MI2", "ONB", "ONI", "control buffer")

    # sampling switch and boot capacitor
    sheet.fet("MS", "nfet_01v8", 1, 0.15, "VIN", "GATE", "OUT", "VSS",
              "standard vt keeps off leakage low, settles 1 pF to 0.1 mV in about 21 ns")
    sheet.cap("CB", 10, 10, "TOP", "BOT", "200 fF against about 20 fF on the boosted node")

    # The bottom plate switch follows ON through a delay on both edges. At turn-off it grounds the
    # plate only after the boosted gate has fallen, so VIN is not pulled down through MIN. At turn-on it
    # holds the plate while the gate charges to vdd, then MIN lifts the plate slowly.
    inverter(sheet, "MI3", "ONB", "ONBX", "delay driver")
    sheet.cap("CD", 5, 5, "ONBX", "VSS",
              "50 fF sets about 1 ns, a load rather than long devices keeps ONBX and ONBD within the rails")
    inverter(sheet, "MI4", "ONBX", "ONBD", "delay")

    # recharge while off
    sheet.fet("MB1", "nfet_01v8", 1, 0.3, "BOT", "ONBD", "VSS", "VSS",
              "bottom plate to vss, long for the leakage that VIN must supply")
    sheet.fet("MB2", "pfet_01v8_hvt", 1, 0.5, "TOP", "GATE", "VDD", "TOP",
              "top plate to vdd, hvt and long because a standard device leaks 8 nA off the boost at ff hot")

    # boost while on
    sheet.fet("MT", "pfet_01v8", 1, 0.15, "GATE", "X", "TOP", "TOP", "top plate to gate, well on the top plate")
    sheet.fet("MIN", "nfet_01v8", 0.42, 4, "BOT", "GATE", "VIN", "VSS",
              "weak, the boost then rises over some 10 ns and OUT catches up with VIN before the gate exceeds vdd")
    sheet.fet("MX1", "nfet_01v8", 0.5, 0.15, "X", "ONI", "BOT", "VSS", "starts the boost")
    sheet.fet("MX2", "nfet_01v8", 0.5, 0.15, "X", "GATE", "BOT", "VSS",
              "holds MT gate at vin so no oxide sees more than vdd")
    sheet.fet("MXP", "pfet_01v8", 0.5, 0.15, "X", "ONI", "VDD", "VDD", "turns MT off")

    # Gate discharge through a cascode whose source is driven to vdd while on. A floating source
    # node was pumped above vdd by the boosted gate.
    sheet.fet("MD1", "nfet_01v8", 1, 0.3, "GATE", "VDD", "DIS", "VSS",
              "cascode keeps the driver within vdd, long for leakage")
    inverter(sheet, "MD2", "ONB", "DIS", "discharge driver", wn=1, wp=0.84)
    return sheet


def testgate():
    sheet = Sheet("testgate", [("VTEST", "in"), ("TAP", "in"), ("INB", "in"), ("TEST", "in"), ("SWAP", "in"),
                               ("STROBE", "in"), ("CMPIN", "out"), ("INP", "out"), ("INN", "out"),
                               ("STROBEH", "out"), ("STROBEL", "out"), ("VDD", "io"), ("VSS", "io")])

    # local control buffers
    inverter(sheet, "MI1", "TEST", "TESTB", "control buffer")
    inverter(sheet, "MI2", "TESTB", "TESTI", "control buffer")
    inverter(sheet, "MI3", "SWAP", "SWAPB", "control buffer")
    inverter(sheet, "MI4", "SWAPB", "SWAPI", "control buffer")

    # gates, low threshold for mid-rail levels at ss cold
    sheet.fet("MN1", "nfet_01v8_lvt", 0.42, 1, "VTEST", "TESTI", "CMPIN", "VSS",
              "long, an idle pin at a rail must not leak onto the tap")
    sheet.fet("MP1", "pfet_01v8_lvt", 0.42, 1, "VTEST", "TESTB", "CMPIN", "VDD",
              "long, an idle pin at a rail must not leak onto the tap")
    sheet.fet("MN2", "nfet_01v8_lvt", 0.42, 0.35, "TAP", "TESTB", "CMPIN", "VSS", "drives one gate only")
    sheet.fet("MP2", "pfet_01v8_lvt", 0.42, 0.35, "TAP", "TESTI", "CMPIN", "VDD", "drives one gate only")

    # With 15 fF alone the strobe dipped CMPIN ten times as far as INB, which sits on stage B's
    # capacitors. The size now sets stage B's upper threshold in conversion, and in test mode it is the
    # source behind one hold gate, so it is kept.
    sheet.cap("CH", 11, 11, "CMPIN", "VSS", "about 250 fF, sized from the strongarm_levels bench")

    # conversion gates, on while TEST is low
    why = "lvt for 0.3 to 1.3 V at ss cold, wide so that the comparator's gate follows its node through the strobe kick"
    for node, pin in {"INB": "INP", "CMPIN": "INN"}.items():
        sheet.fet(f"MNC{pin[-1]}", "nfet_01v8_lvt", 2, 0.15, node, "TESTB", pin, "VSS", why)
        sheet.fet(f"MPC{pin[-1]}", "pfet_01v8_lvt", 4, 0.35, node, "TESTI", pin, "VDD", "the kit's shortest lvt pfet, " + why)

    # In test mode the strobe fired while stage B's loop gate still held INB to OUTA, so INB's kick path
    # changed with the forced decision and CMPIN's did not. Both comparator inputs are now held on equal
    # capacitors by equal gates that open as STROBE rises, and the comparator is strobed a delay cell
    # later, so the kick lands on the two hold capacitors alike. Each input order has its own pair.
    sheet.cell("xdirect", "nor3_1", A="TESTB", B="SWAPI", C="STROBE", Y="DIRECT")
    sheet.cell("xcross", "nor3_1", A="TESTB", B="SWAPB", C="STROBE", Y="CROSS")
    inverter(sheet, "MI5", "DIRECT", "DIRECTB", "control buffer")
    inverter(sheet, "MI6", "CROSS", "CROSSB", "control buffer")
    hold = {"DIRECT": {"INB": "INP", "CMPIN": "INN"}, "CROSS": {"INB": "INN", "CMPIN": "INP"}}
    for gate, pairs in hold.items():
        for node, pin in pairs.items():
            name = f"{gate[0]}{node[0]}{pin[-1]}"
            sheet.fet(f"MNH{name}", "nfet_01v8_lvt", 0.42, 0.15, node, gate, pin, "VSS",
                      "small, so that its charge splits evenly as it opens; settles in the sampling half cycle")
            sheet.fet(f"MPH{name}", "pfet_01v8_lvt", 0.84, 0.35, node, f"{gate}B", pin, "VDD",
                      "the kit's shortest lvt pfet, twice the nfet's width to share the mid-rail drive")

    # The hold capacitors reach ground only in test mode. In conversion they float on their open
    # bottom switch, so the comparator's inputs carry what they carried before.
    for pin in ("INP", "INN"):
        sheet.cap(f"CH{pin[-1]}", 11, 11, pin, f"HOLD{pin[-1]}", "about 250 fF like CH, same on both inputs")
        sheet.fet(f"MB{pin[-1]}", "nfet_01v8", 2, 0.15, f"HOLD{pin[-1]}", "TESTI", "VSS", "VSS",
                  "at ground with full gate drive, so it adds little in series with the hold capacitor")

    # In test mode the lower comparator is not strobed. Its kick on INB changes with the residue
    # and has no match on CMPIN. The upper comparator's strobe waits for the hold gates in test mode
    # and passes the same AND gate in conversion, where GO stays high.
    sheet.cell("xstrobed", "dlygate4sd3_1", "the test-mode strobe follows the hold gates' opening by about 0.5 ns",
               A="STROBE", X="STROBE_D")
    sheet.cell("xstrobedb", "inv_1", A="STROBE_D", Y="STROBE_DB")
    sheet.cell("xgo", "nand2_1", A="TESTI", B="STROBE_DB", Y="GO")
    sheet.cell("xstrobeh", "and2_1", A="STROBE", B="GO", X="STROBEH")
    sheet.cell("xstrobel", "and2_1", A="STROBE", B="TESTB", X="STROBEL")
    return sheet


# delay elements: res_high_po length at w = 0.35 um (about 1 kOhm per um) into a 100 fF MIM and a buffer
DELAY_CAP = 7
DELAYS = {
    "D1": (46, "SAMPE to SAMP, 2.9 ns at ff hot against 2 ns"),
    "D2": (80, "SAMP to AMP, AMP 7.7 ns after the edge at ff hot against 7 ns"),
    "D3": (62, "AMP fall to SAMP and SAMPE rise, 4.5 ns at ff hot against 3 ns"),
    "D4": (206, "PRESET 15 ns after AMP at tt"),
    "D5": (24, "PRESET fall to RAMP, 1.5 ns at ff hot against 1 ns"),
}


def nand_latch(sheet, name, d, gate, q):
    sheet.cell(f"x{name}i", "inv_1", A=d, Y=f"{d}_B")
    sheet.cell(f"x{name}s", "nand2_1", A=d, B=gate, Y=f"{d}_S")
    sheet.cell(f"x{name}r", "nand2_1", A=f"{d}_B", B=gate, Y=f"{d}_R")
    sheet.cell(f"x{name}q", "nand2_1", A=f"{d}_S", B=f"{q}B", Y=q)
    sheet.cell(f"x{name}qb", "nand2_1", A=f"{d}_R", B=q, Y=f"{q}B")


def phasegen():
    ports = [("CLK", "in"), ("RUNA", "in"), ("RUNB", "in"), ("TRACK", "in")]
    for stage in "AB":
        ports += [(f"{name}_{stage}", "out") for name in ("SAMPE", "SAMP", "AMP", "PRESET", "RAMP", "STROBE",
                                                          "LOOPEN")]
    ports += [("BOOT", "out"), ("VDD", "io"), ("VSS", "io")]
    sheet = Sheet("phasegen", ports)

    # clock
    sheet.cell("xck", "buf_2", A="CLK", X="CK")
    sheet.cell("xckb", "inv_1", A="CK", Y="CKB")
    sheet.cell("xgatea", "buf_1", A="CKB", X="GATE_A")
    sheet.cell("xgateb", "buf_1", A="CK", X="GATE_B")

    # The run inputs may change before the internal clock edge, so each passes a latch that is open
    # only while its own AND gate is blocked. The latches are static nand gates: the kit's
    # transmission-gate latch lost its state at coarse simulation steps.
    nand_latch(sheet, "la", "RUNA", "GATE_A", "RUNA_L")
    nand_latch(sheet, "lb", "RUNB", "GATE_B", "RUNB_L")
    sheet.cell("xara", "and2_1", A="CK", B="RUNA_L", X="AR_A")
    sheet.cell("xarb", "and2_1", A="CKB", B="RUNB_L", X="AR_B")

    for stage in "AB":
        ar = f"AR_{stage}"
        delayed = {}

        # delay chain
        sources = {"D1": ar, "D2": f"D1_{stage}", "D3": f"D2_{stage}", "D4": f"D2_{stage}", "D5": f"D4_{stage}"}
        for tap, (length, why) in DELAYS.items():
            node = f"{tap}R_{stage}"
            delayed[tap] = f"{tap}_{stage}"
            sheet.res(f"R{tap}{stage}", 0.35, length, sources[tap], node, why)
            sheet.cap(f"C{tap}{stage}", DELAY_CAP, DELAY_CAP, node, "VSS",
                      "MIM, so the delay follows only the passives and the buffer threshold")
            sheet.cell(f"x{tap.lower()}{stage.lower()}", "buf_1", A=node, X=delayed[tap])

        # phases
        s = stage.lower()
        sheet.cell(f"xsampe{s}", "nor2_1", A=ar, B=delayed["D3"], Y=f"SAMPE_R_{stage}")
        sheet.cell(f"xsampeo{s}", "buf_2", "buf_2 outputs drive 20 to 50 fF of switch buffers",
                   A=f"SAMPE_R_{stage}", X=f"SAMPE_{stage}")
        sheet.cell(f"xsampedly{s}", "dlygate4sd3_1", A=f"SAMPE_{stage}", X=f"SAMPE_D_{stage}")
        sheet.cell(f"xstrobe{s}", "nor2_2", "strobe rises a delay cell after SAMPE falls, so the top plates "
                   "are open before the comparators kick their input", A=f"SAMPE_{stage}", B=f"SAMPE_D_{stage}",
                   Y=f"STROBE_{stage}")
        sheet.cell(f"xsamp{s}", "nor2_1", A=delayed["D1"], B=delayed["D3"], Y=f"SAMP_R_{stage}")
        sheet.cell(f"xsampo{s}", "buf_2", A=f"SAMP_R_{stage}", X=f"SAMP_{stage}")
        sheet.cell(f"xamp{s}", "buf_2", A=delayed["D2"], X=f"AMP_{stage}")
        sheet.cell(f"xpreset{s}", "nand2_1", A=delayed["D2"], B=delayed["D4"], Y=f"PRESET_R_{stage}")
        sheet.cell(f"xpreseto{s}", "buf_2", A=f"PRESET_R_{stage}", X=f"PRESET_{stage}")
        sheet.cell(f"xramp{s}", "and2_1", A=ar, B=delayed["D5"], X=f"RAMP_R_{stage}")
        sheet.cell(f"xrampo{s}", "buf_2", A=f"RAMP_R_{stage}", X=f"RAMP_{stage}")

    # loop and boot enables, break before make on TRACK
    sheet.cell("xtd", "dlygate4sd3_1", "delay cell opens a gap between LOOPEN_A and BOOT when TRACK "
               "changes while stage A samples", A="TRACK", X="TRACK_D")
    sheet.cell("xsampb", "inv_1", A="SAMP_R_A", Y="SAMP_RB_A")
    sheet.cell("xloopa", "nor3_1", A="SAMP_RB_A", B="TRACK", C="TRACK_D", Y="LOOPEN_R_A")
    sheet.cell("xloopao", "buf_2", A="LOOPEN_R_A", X="LOOPEN_A")
    sheet.cell("xboot", "and3_1", A="SAMP_R_A", B="TRACK", C="TRACK_D", X="BOOT_R")
    sheet.cell("xbooto", "buf_2", A="BOOT_R", X="BOOT")
    sheet.cell("xloopbo", "buf_2", A="SAMP_R_B", X="LOOPEN_B")
    return sheet


BLOCKS = {"strongarm": strongarm, "refladder": refladder, "bootsw": bootsw, "testgate": testgate,
          "phasegen": phasegen}


def main(names):
    for name in names or BLOCKS:
        (HERE / f"{name}.sch").write_text(BLOCKS[name]().text())


if __name__ == "__main__":
    main(sys.argv[1:])
