#!/usr/bin/env python3
"""Write the xschem schematics of the Danmir leaf cells from the device table below."""

import math
from collections import namedtuple
from pathlib import Path

NMOS = "sg13g2_pr/sg13_hv_nmos.sym"
PMOS = "sg13g2_pr/sg13_hv_pmos.sym"
CAP = "sg13g2_pr/cap_cmim.sym"
RES = "sg13g2_pr/rppd.sym"

Group = namedtuple("Group", "label symbol w l units reason fingers", defaults=(1,))


def array(prefix, count, drain, gate, source, bulk):
    return [(f"{prefix}_{index}", drain, gate, source, bulk) for index in range(count)]


def names(prefix, count):
    return [f"{prefix}_{index}" for index in range(count)]


# device table, units are (name, drain, gate, source, bulk) for MOS,
# (name, plus, minus) for cap_cmim and (name, plus, minus, body) for rppd
DEVICES = {
    "drccm": [
        Group("N1", NMOS, "6u", "3u", [
            ("N1a", "in", "in", "n1a", "vss"),
            ("N1b", "n1a", "in", "vss", "vss"),
            ("N1c", "in", "in", "n1c", "vss"),
            ("N1d", "n1c", "in", "vss", "vss"),
        ], "four units in series-parallel, W/L of one unit\nat four times its area for a closer 1:10 match"),
        Group("N2", NMOS, "6u", "3u", array("N2", 10, "y", "in", "vss", "vss"),
              "ten units, ratio 1:10 to N1"),
        Group("N4", NMOS, "3u", "1.5u", array("N4", 10, "x", "g4", "y", "vss"),
              "cascode at the current density of N2"),
        Group("N3", NMOS, "3u", "1.5u", array("N3", 2, "reg", "y", "vss", "vss"),
              "regulator at the density of N1\nwhen IB = 2 Iin"),
        Group("N5", NMOS, "3u", "1.5u", array("N5", 2, "sense", "in", "vss", "vss"),
              "1 + wN = 2 times the W/L of N1"),
        Group("Ndummy", NMOS, "6u", "3u", array("Ndummy", 2, "vss", "vss", "vss", "vss"),
              "complete the 4 x 4 array\nwith N1 and N2"),
    ],
    "pmirror": [
        Group("P1", PMOS, "20u", "2u", [("P1", "p1d", "x", "vdd", "vdd")],
              "W/L 10 keeps VSG low at 20 uA\nand in the slow cold corner"),
        Group("P3", PMOS, "20u", "2u", [("P3", "x", "vcp", "p1d", "vdd")],
              "cascode of P1, same unit"),
        Group("P2", PMOS, "20u", "2u", array("P2", 10, "p2d", "x", "vdd", "vdd"),
              "ten units of 40 um2 for the matching of stage 2"),
        Group("P4", PMOS, "20u", "2u", array("P4", 10, "out", "vcp", "p2d", "vdd"),
              "cascode of P2, same unit"),
        Group("Pdummy", PMOS, "20u", "2u", [("Pdummy", "vdd", "vdd", "vdd", "vdd")],
              "one of the end dummies\nof the P2 row around P1"),
    ],
    "ibias": [
        Group("PA, PB, PC, PD", PMOS, "4u", "2u", [
            ("PA", "pad", "sense", "vdd", "vdd"),
            ("PB", "sense", "vcp", "pad", "vdd"),
            ("PC", "pcd", "sense", "vdd", "vdd"),
            ("PD", "reg", "vcp", "pcd", "vdd"),
        ], "one fifth of the W/L of a P unit, so IB = 2 Iin\nruns at the density of P1 and shares vcp"),
    ],
    "bias": [
        Group("NB1, NB2", NMOS, "12u", "2u", [
            ("NB2", "iref", "iref", "nb", "vss"),
            ("NB1", "nb", "nb", "vss", "vss"),
        ], "cascoded diode on iref, W/L 6\nso that NB5 can be 1/200 of it"),
        Group("NB3, NB4", NMOS, "12u", "2u", [
            ("NB3", "vcp", "iref", "nc", "vss"),
            ("NB4", "nc", "nb", "vss", "vss"),
        ], "sink 1 uA from\nthe vcp diode"),
        Group("PB1", PMOS, "1u", "5u", [("PB1", "vcp", "vcp", "vdd", "vdd")],
              "sets vcp about\n1.25 V under vdd"),
        Group("NB5", NMOS, "0.3u", "10u", [("NB5", "imin", "nb", "vss", "vss")],
              "W/L 1/200 of NB1: Imin about 3.5 nA\nkeeps the loop alive at zero input"),
    ],
    "pdrccm": [
        Group("M1", PMOS, "6u", "2u", [
            ("M1a", "m1a", "inp", "vdd", "vdd"),
            ("M1b", "inp", "inp", "m1a", "vdd"),
            ("M1c", "m1c", "inp", "vdd", "vdd"),
            ("M1d", "inp", "inp", "m1c", "vdd"),
        ], "four units in series-parallel, W/L of one unit\nat four times its area for a closer 1:10 match"),
        Group("M2", PMOS, "6u", "2u", array("M2", 10, "yp", "inp", "vdd", "vdd"),
              "ten units of 12 um2, ratio 1:10 to M1"),
        Group("M4", PMOS, "3u", "1u", array("M4", 10, "xp", "g4p", "yp", "vdd"),
              "cascode at the current density of M2"),
        Group("M3", PMOS, "3u", "1u", array("M3", 2, "regp", "yp", "vdd", "vdd"),
              "regulator at the density of M1\nwhen IB = 2 Ip"),
        Group("M5", PMOS, "3u", "1u", array("M5", 2, "sensep", "inp", "vdd", "vdd"),
              "1 + wN = 2 times the W/L of M1"),
        Group("Mdummy", PMOS, "6u", "2u", array("Mdummy", 2, "vdd", "vdd", "vdd", "vdd"),
              "complete the 4 x 4 array\nwith M1 and M2"),
    ],
    "nmirror": [
        Group("Q1", NMOS, "39u", "2.6u", [("Q1", "q1d", "xp", "vss", "vss")],
              "W/L 15 keeps Q2 and Q4 saturated\nwith outn at 0.55 V", 3),
        Group("Q3", NMOS, "39u", "2.6u", [("Q3", "xp", "vcn", "q1d", "vss")],
              "cascode of Q1, same unit", 3),
        Group("Q2", NMOS, "39u", "2.6u", array("Q2", 10, "q2d", "xp", "vss", "vss"),
              "ten units of 100 um2,\nfor NMOS matching near that of pmirror", 3),
        Group("Q4", NMOS, "39u", "2.6u", array("Q4", 10, "outn", "vcn", "q2d", "vss"),
              "cascode of Q2, same unit", 3),
        Group("Qdummy", NMOS, "39u", "2.6u", [("Qdummy", "vss", "vss", "vss", "vss")],
              "one of the end dummies\nof the Q2 row around Q1", 3),
    ],
    "nibias": [
        Group("PV, PI", PMOS, "1u", "5u", [
            ("PV", "vcn", "vcp", "vdd", "vdd"),
            ("PI", "nim", "vcp", "vdd", "vdd"),
        ], "copies of PB1 in bias,\nabout 1 uA each"),
        Group("NV", NMOS, "1u", "8u", [("NV", "vcn", "vcn", "vss", "vss")],
              "W/L 1/8 at 1 uA: vcn leaves Q2 and Q4 both\nsaturated with outn at 0.55 V"),
        Group("NI", NMOS, "12u", "2u", [("NI", "nim", "nim", "vss", "vss")],
              "W/L 6, so that NIm\ncan be 1/200 of it"),
        Group("NIm", NMOS, "0.3u", "10u", [("NIm", "regp", "nim", "vss", "vss")],
              "1/200 of NI: Iminp of a few nA\nkeeps the loop alive at zero input"),
        Group("NA, NB, NC, ND", NMOS, "7.8u", "2.6u", [
            ("NB", "sensep", "vcn", "nad", "vss"),
            ("NA", "nad", "sensep", "vss", "vss"),
            ("ND", "regp", "vcn", "ncd", "vss"),
            ("NC", "ncd", "sensep", "vss", "vss"),
        ], "one fifth of the W/L of a Q unit, so IB = 2 Ip\nruns at the density of Q1 and shares vcn"),
    ],
    "pdbias": [
        Group("NR", NMOS, "2u", "4u", array("NR", 2, "iref", "iref", "vss", "vss"),
              "diode on the 1 uA reference"),
        Group("NB", NMOS, "2u", "4u", [
            ("NB_0", "vbc", "iref", "nbs", "vss"),
            ("NB_1", "nbs", "iref", "vss", "vss"),
        ], "two units in series, 0.25 uA\ninto the PMOS bias branch"),
        Group("PB", PMOS, "2u", "4u", [
            ("PB_0", "pbs", "vbp", "vdd", "vdd"),
            ("PB_1", "vbp", "vbp", "pbs", "vdd"),
        ], "two units in series at 0.25 uA,\nso a PT or PO unit takes 0.5 uA"),
        Group("PBC", PMOS, "2u", "2u", [("PBC", "vbc", "vbc", "vbp", "vdd")],
              "stacked diode, cascode gate\none VSG under vbp"),
        Group("PT", PMOS, "2u", "4u", array("PT", 4, "tail", "vbp", "vdd", "vdd"),
              "2 uA tail, 1 uA a side sets gm of\nthe pair and with CC the loop's crossover"),
        Group("PS, PF", PMOS, "15u", "1u", [
            ("PS_0", "o1", "sense", "tail", "tail"),
            ("PF_0", "d3", "fb", "tail", "tail"),
            ("PF_1", "d3", "fb", "tail", "tail"),
            ("PS_1", "o1", "sense", "tail", "tail"),
        ], "input pair, 30 um2 a side in two units for a\ncommon centroid, 1.2 mV sigma, own well on tail"),
        Group("NS, NF", NMOS, "6u", "3u", [
            ("NS_0", "o1", "d3", "vss", "vss"),
            ("NF_0", "d3", "d3", "vss", "vss"),
            ("NF_1", "d3", "d3", "vss", "vss"),
            ("NS_1", "o1", "d3", "vss", "vss"),
        ], "mirror load, 36 um2 a side for about 1.4 mV sigma,\nsmall enough to keep its pole near 17 MHz"),
        Group("PD", PMOS, "15u", "1u", array("PD", 2, "tail", "tail", "tail", "tail"),
              "end dummies of the pair"),
        Group("ND", NMOS, "6u", "3u", array("ND", 2, "vss", "vss", "vss", "vss"),
              "end dummies of the mirror"),
        Group("PO", PMOS, "2u", "4u", array("PO", 11, "ns", "vbp", "vdd", "vdd"),
              "5.5 uA source, so NO keeps 3.5 uA at Ipd = 2 uA\nand its pole stays clear with 5 pF on pdb"),
        Group("PC", PMOS, "8u", "2u", array("PC", 2, "pdb", "vbc", "ns", "vdd"),
              "cascode of PO, so neither sees 3.3 V\nwith pdb at 0.3 V and vdd at 3.6 V"),
        Group("NO", NMOS, "10u", "1u", array("NO", 2, "pdb", "o1", "vss", "vss"),
              "second stage, VGS near that of NF\nat 2 uA, short for a low gate load"),
        Group("RZ", RES, "1u", "60u", [
            ("RZ_0", "o1", "rz1", "vss"),
            ("RZ_1", "rz1", "rz2", "vss"),
            ("RZ_2", "rz2", "rz3", "vss"),
            ("RZ_3", "rz3", "rz4", "vss"),
            ("RZ_4", "rz4", "rz5", "vss"),
            ("RZ_5", "rz5", "nz", "vss"),
        ], "nulling resistor, about 93 kOhm,\nzero in the left half plane"),
        Group("CC", CAP, "60u", "60u", [("CC", "nz", "pdb")],
              "Miller capacitor, 5.4 pF: a follower of about\n1.7 MHz, slower than the input pole of\ndanmir, so in stays damped with 5 pF on pdb"),
    ],
    "npdbias": [
        Group("NR", NMOS, "2u", "4u", array("NR", 2, "nr", "nr", "vss", "vss"),
              "diode on the 1 uA reference,\n0.5 uA a unit"),
        Group("NRC", NMOS, "4u", "2u", [("NRC", "iref", "iref", "nr", "vss")],
              "stacked diode, cascode gate\none VGS over nr"),
        Group("NT", NMOS, "2u", "4u", array("NT", 2, "tail", "nr", "vss", "vss"),
              "1 uA tail, 0.5 uA a side: gm of the pair\nand CC set the crossing of the loop"),
        Group("NS, NF", NMOS, "24u", "3u", [
            ("NS_0", "o1", "sense", "tail", "vss"),
            ("NF_0", "d3", "fb", "tail", "vss"),
            ("NF_1", "d3", "fb", "tail", "vss"),
            ("NS_1", "o1", "sense", "tail", "vss"),
        ], "input pair, 144 um2 a side in two units for a\ncommon centroid, 0.8 mV sigma, bulk on vss"),
        Group("PS, PF", PMOS, "6u", "3u", [
            ("PS_0", "o1", "d3", "vdd", "vdd"),
            ("PF_0", "d3", "d3", "vdd", "vdd"),
            ("PF_1", "d3", "d3", "vdd", "vdd"),
            ("PS_1", "o1", "d3", "vdd", "vdd"),
        ], "mirror load, 36 um2 a side, about 0.9 mV\nof the 1.2 mV offset sigma"),
        Group("ND", NMOS, "24u", "3u", array("ND", 2, "vss", "vss", "vss", "vss"),
              "end dummies of the pair, on vss\nto keep their gates off the tail"),
        Group("PD", PMOS, "6u", "3u", array("PD", 2, "vdd", "vdd", "vdd", "vdd"),
              "end dummies of the mirror"),
        Group("NO", NMOS, "2u", "4u", array("NO", 15, "ns", "nr", "vss", "vss"),
              "7.5 uA sink, so PO keeps 5.5 uA at Ipd = 2 uA\nand its pole stays clear with 5 pF on pdb"),
        Group("NC", NMOS, "8u", "2u", array("NC", 2, "pdb", "iref", "ns", "vss"),
              "cascode of NO, which then sits at\nthe VDS of NR and sees no 3.3 V"),
        Group("PO", PMOS, "10u", "1u", array("PO", 2, "pdb", "o1", "vdd", "vdd"),
              "second stage, weak inversion for its gm,\nshort for a low gate load on o1"),
        Group("RZ", RES, "1u", "60u", [
            ("RZ_0", "o1", "rz1", "vss"),
            ("RZ_1", "rz1", "rz2", "vss"),
            ("RZ_2", "rz2", "rz3", "vss"),
            ("RZ_3", "rz3", "rz4", "vss"),
            ("RZ_4", "rz4", "rz5", "vss"),
            ("RZ_5", "rz5", "nz", "vss"),
        ], "nulling resistor, about 93 kOhm: the zero lets pdb\nfollow inp in part at once; more lifts the light-load\nloop gain onto the poles near 20 MHz"),
        Group("CC", CAP, "60u", "60u", [("CC", "nz", "pdb")],
              "Miller capacitor, 5.4 pF: a follower slower than\nthe input pole of danmir2, so the step at inp\novershoots little with 5 pF on pdb"),
    ],
}

# ports in the order of the .subckt line
PORTS = {
    "drccm": [("in", "ipin"), ("x", "opin"), ("reg", "opin"), ("g4", "ipin"),
              ("sense", "opin"), ("vss", "iopin")],
    "pmirror": [("x", "ipin"), ("out", "opin"), ("vcp", "ipin"), ("vdd", "iopin")],
    "ibias": [("sense", "ipin"), ("reg", "opin"), ("vcp", "ipin"), ("vdd", "iopin")],
    "bias": [("iref", "ipin"), ("vcp", "opin"), ("imin", "opin"), ("vdd", "iopin"),
             ("vss", "iopin")],
    "pdrccm": [("inp", "ipin"), ("xp", "opin"), ("regp", "opin"), ("g4p", "ipin"),
               ("sensep", "opin"), ("vdd", "iopin")],
    "nmirror": [("xp", "ipin"), ("outn", "opin"), ("vcn", "ipin"), ("vss", "iopin")],
    "nibias": [("sensep", "ipin"), ("regp", "opin"), ("vcp", "ipin"), ("vcn", "opin"),
               ("vdd", "iopin"), ("vss", "iopin")],
    "pdbias": [("sense", "ipin"), ("fb", "ipin"), ("pdb", "opin"), ("iref", "ipin"),
               ("vdd", "iopin"), ("vss", "iopin")],
    "npdbias": [("sense", "ipin"), ("fb", "ipin"), ("pdb", "opin"), ("iref", "ipin"),
                ("vdd", "iopin"), ("vss", "iopin")],
}

# drawing: bands top to bottom, blocks left to right, each block a stack of unit rows
LAYOUT = {
    "drccm": [
        [[names("N4", 10), names("N2", 10)]],
        [[["N1a", "N1c"], ["N1b", "N1d"]], [names("N3", 2)], [names("N5", 2)],
         [names("Ndummy", 2)]],
    ],
    "pmirror": [
        [[["P1"], ["P3"]], [["Pdummy"]]],
        [[names("P2", 10), names("P4", 10)]],
    ],
    "ibias": [
        [[["PA", "PC"], ["PB", "PD"]]],
    ],
    "bias": [
        [[["NB2"], ["NB1"]], [["NB3"], ["NB4"]], [["PB1"]], [["NB5"]]],
    ],
    "pdrccm": [
        [[names("M2", 10), names("M4", 10)]],
        [[["M1a", "M1c"], ["M1b", "M1d"]], [names("M3", 2)], [names("M5", 2)],
         [names("Mdummy", 2)]],
    ],
    "nmirror": [
        [[["Q3"], ["Q1"]], [["Qdummy"]]],
        [[names("Q4", 10), names("Q2", 10)]],
    ],
    "nibias": [
        [[["PV", "PI"], ["NV", "NI"]], [["NIm"]], [["NB", "ND"], ["NA", "NC"]]],
    ],
    "pdbias": [
        [[names("NR", 2)], [["PB_0"], ["PB_1"], ["PBC"], ["NB_0"], ["NB_1"]],
         [names("PT", 4), ["PS_0", "PF_0", "PF_1", "PS_1"], ["NS_0", "NF_0", "NF_1", "NS_1"]],
         [names("PD", 2)], [names("ND", 2)]],
        [[names("PO", 11), names("PC", 2), names("NO", 2)],
         [[name] for name in names("RZ", 6)] + [["CC"]]],
    ],
    "npdbias": [
        [[["NRC"]], [names("NR", 2)],
         [["PS_0", "PF_0", "PF_1", "PS_1"], ["NS_0", "NF_0", "NF_1", "NS_1"], names("NT", 2)],
         [names("ND", 2)], [names("PD", 2)]],
        [[names("PO", 2), names("NC", 2)], [names("NO", 15)],
         [[name] for name in names("RZ", 6)] + [["CC"]]],
    ],
}

# Spacing in xschem units. The kit symbol prints its parameters right of the
# bulk pin, so the bulk wire of an untied unit runs past them to its label.
PITCH = 220
ROW = 120
STUB = 20
BULK_WIRE = 60
UNIT_OFFSET = 100
UNIT_RIGHT = 120
BLOCK_GAP = 60
BAND_GAP = 60
CAPTION_SIZE = 0.3
CAPTION_LINE = 20
CHAR_WIDTH = 32
PORT_X = -200
PORT_PITCH = 40
NOTE = "Generated by cells/schematics.py, do not edit by hand."


def snap(value):
    return math.ceil(value / 10) * 10


def text_width(text, size):
    return max(len(line) for line in text.split("\n")) * size * CHAR_WIDTH


class Sheet:
    def __init__(self):
        self.texts = []
        self.segments = []
        self.instances = []
        self.label_count = 0

    def text(self, body, x, y, size):
        self.texts.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}")

    def wire(self, x1, y1, x2, y2, net):
        # Join collinear pieces of one net as xschem does on load, so that
        # saving the file from xschem leaves it unchanged.
        start, end = min((x1, y1), (x2, y2)), max((x1, y1), (x2, y2))
        for index, (old_start, old_end, old_net) in enumerate(self.segments):
            same_line = (x1 == x2 == old_start[0] == old_end[0]
                         or y1 == y2 == old_start[1] == old_end[1])
            if old_net == net and same_line and start <= old_end and old_start <= end:
                self.segments[index] = (min(start, old_start), max(end, old_end), net)
                return
        self.segments.append((start, end, net))

    def label(self, x, y, net, text_right):
        self.label_count += 1
        flip = 1 if text_right else 0
        self.instances.append(
            f"C {{lab_pin.sym}} {x} {y} 0 {flip} "
            f"{{name=l{self.label_count} sig_type=std_logic lab={net}}}")

    def port(self, kind, x, y, net, number):
        self.instances.append(
            f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{number} lab={net} sim_pinnumber={number}}}")

    def mos(self, group, name, x, y):
        model = Path(group.symbol).stem
        self.instances.append(
            f"C {{{group.symbol}}} {x} {y} 0 0 {{name={name}\nl={group.l}\nw={group.w}\n"
            f"ng={group.fingers}\nm=1\nmodel={model}\nspiceprefix=X\n}}")

    def passive(self, group, unit, x, y):
        model = Path(group.symbol).stem
        body = f"body={unit[3]}\nb=0\n" if group.symbol == RES else ""
        self.instances.append(
            f"C {{{group.symbol}}} {x} {y} 0 0 {{name={unit[0]}\nw={group.w}\nl={group.l}\n"
            f"{body}m=1\nmodel={model}\nspiceprefix=X\n}}")

    def render(self):
        header = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        wires = [f"N {x1} {y1} {x2} {y2} {{lab={net}}}" for (x1, y1), (x2, y2), net in self.segments]
        return "\n".join(header + self.texts + wires + self.instances) + "\n"


def pin_nets(group, unit):
    if group.symbol in (CAP, RES):
        return unit[1], None, unit[2], None
    _, drain, gate, source, bulk = unit
    if group.symbol == NMOS:
        return drain, gate, source, bulk
    return source, gate, drain, bulk


def draw_mos(sheet, group, unit, x, y):
    name, _, gate, source, bulk = unit
    sheet.mos(group, name, x, y)
    sheet.label(x - 20, y, gate, False)

    # bulk tied to the source pin or taken to its own label
    source_y = y + 30 if group.symbol == NMOS else y - 30
    if bulk == source:
        sheet.wire(x + 20, y, x + 20, source_y, bulk)
    else:
        sheet.wire(x + 20, y, x + 20 + BULK_WIRE, y, bulk)
        sheet.label(x + 20 + BULK_WIRE, y, bulk, True)


def draw_unit(sheet, group, unit, x, y, above, below):
    top, _, bottom, _ = pin_nets(group, unit)

    # two-terminal devices sit on the drain and source column of a MOS unit
    if group.symbol in (CAP, RES):
        sheet.passive(group, unit, x + 20, y)
    else:
        draw_mos(sheet, group, unit, x, y)

    if above is None:
        sheet.wire(x + 20, y - 30, x + 20, y - 30 - STUB, top)
        sheet.label(x + 20, y - 30 - STUB, top, True)
    if below is None:
        sheet.wire(x + 20, y + 30, x + 20, y + 30 + STUB, bottom)
        sheet.label(x + 20, y + 30 + STUB, bottom, True)
    else:
        sheet.wire(x + 20, y + 30, x + 20, y + ROW - 30, bottom)
        sheet.label(x + 20, y + ROW // 2, bottom, True)


def block_caption(block, units):
    groups = []
    for row in block:
        for name in row:
            if units[name][0] not in groups:
                groups.append(units[name][0])
    return "\n".join(f"{group.label}: {group.reason}" for group in groups)


def draw_cell(cell):
    sheet = Sheet()
    units = {unit[0]: (group, unit) for group in DEVICES[cell] for unit in group.units}
    placed = [name for band in LAYOUT[cell] for block in band for row in block for name in row]
    if sorted(placed) != sorted(units):
        raise SystemExit(f"{cell}: the layout does not place every unit exactly once")

    for number, (net, kind) in enumerate(PORTS[cell], start=1):
        sheet.port(kind, PORT_X, (number - 1) * PORT_PITCH, net, number)

    place = {}
    band_y = 0
    top = 0
    for band_index, band in enumerate(LAYOUT[cell]):
        captions = [block_caption(block, units) for block in band]
        lines = max(caption.count("\n") + 1 for caption in captions)
        caption_height = 30 + STUB + 30 + lines * CAPTION_LINE
        if band_index > 0:
            band_y += caption_height
        top = min(top, band_y - caption_height)

        block_x = 0
        for block, caption in zip(band, captions):
            sheet.text(caption, block_x, band_y - caption_height, CAPTION_SIZE)
            for row_index, row in enumerate(block):
                for column, name in enumerate(row):
                    above = block[row_index - 1][column] if row_index > 0 else None
                    below = None
                    if row_index + 1 < len(block) and column < len(block[row_index + 1]):
                        below = block[row_index + 1][column]
                    place[name] = (block_x + UNIT_OFFSET + column * PITCH,
                                   band_y + row_index * ROW, above, below)

            columns = max(len(row) for row in block)
            width = max((columns - 1) * PITCH + UNIT_OFFSET + UNIT_RIGHT,
                        text_width(caption, CAPTION_SIZE))
            block_x += snap(width) + BLOCK_GAP

        rows = max(len(block) for block in band)
        band_y += (rows - 1) * ROW + 30 + STUB + BAND_GAP

    # units go into the file in table order, which is the netlist order
    for group in DEVICES[cell]:
        for unit in group.units:
            x, y, above, below = place[unit[0]]
            if below is not None and pin_nets(group, unit)[2] != pin_nets(*units[below])[0]:
                raise SystemExit(f"{cell}: {unit[0]} and {below} are stacked but share no net")
            draw_unit(sheet, group, unit, x, y, above, below)


    sheet.texts.insert(0, f"T {{{NOTE}}} {PORT_X - 60} {top - 60} 0 0 0.4 0.4 {{}}")
    return sheet.render()


def main():
    folder = Path(__file__).resolve().parent
    for cell in DEVICES:
        (folder / f"{cell}.sch").write_text(draw_cell(cell), encoding="utf-8", newline="\n")


if __name__ == "__main__":
    main()
