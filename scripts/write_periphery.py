import sys
from pathlib import Path

import schematic
from schematic import n, p


class Cell:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports  # list of (kind, name) kind in ipin/opin/iopin
        self.devices = []  # (type, name, d, g, s, b, w, l, ng, comment)

    def mos(self, t, d, g, s, w, l="0.13u", ng=1, comment=""):
        name = "M%d" % (len(self.devices) + 1)
        b = "VSS" if t == "n" else "VDD"
        self.devices.append((t, name, d, g, s, b, w, l, ng, comment))

    def inv(self, a, y, wn, wp, l="0.13u", comment="", ng=1, lp=None):
        self.mos("p", y, a, "VDD", wp, lp or l, ng, comment)
        self.mos("n", y, a, "VSS", wn, l, ng, comment)

    def nand(self, ins, y, wn, wp, comment="", tag=None):
        # ins[0] sits next to the output: give it the late input
        self.gate(ins, y, ("p", "VDD", wp), ("n", "VSS", wn), comment, tag)

    def nor(self, ins, y, wn, wp, comment="", tag=None):
        self.gate(ins, y, ("n", "VSS", wn), ("p", "VDD", wp), comment, tag)

    def gate(self, ins, y, parallel, series, comment, tag):
        tag = tag or y
        kind, rail, width = parallel
        for a in ins:
            self.mos(kind, y, a, rail, width, comment=comment)
        kind, rail, width = series
        node = y
        for k, a in enumerate(ins):
            nxt = rail if k == len(ins) - 1 else "%s_stack%d" % (tag, k + 1)
            self.mos(kind, node, a, nxt, width, comment=comment)
            node = nxt

    def write(self, path, note=""):
        devices, last = [], None
        for kind, name, d, g, s, b, w, l, ng, comment in self.devices:
            make = n if kind == "n" else p
            devices.append(make(name, d, g, s, b, w, l, ng, comment if comment != last else ""))
            last = comment
        schematic.write(path, self.ports, devices, generator="scripts/write_periphery.py", note=note)
        print("%s: %d transistors" % (self.name, len(self.devices)), file=sys.stderr)


SENSE, CLOSE_L, END_L = 6, "0.6u", "0.8u"
root = sys.argv[1] if len(sys.argv) > 1 else str(Path(__file__).resolve().parent.parent / "cells")

# input latch
c = Cell("input_latch", [("ipin", "D"), ("ipin", "CK"), ("opin", "Q"), ("iopin", "VDD"), ("iopin", "VSS")])
c.inv("CK", "CKB", "0.3u", "0.6u", comment="clock inverter, light load on CKI")
c.inv("D", "DB", "0.3u", "0.6u", comment="input buffer, isolates D from the storage node")
c.mos("n", "DB", "CKB", "store", "0.3u", comment="pass gate, open while CK is low")
c.mos("p", "DB", "CK", "store", "0.6u", comment="pass gate, open while CK is low")
c.inv("store", "Q", "0.6u", "1.2u", comment="output, drives a predecoder or control input")
c.mos("p", "store", "CKB", "keeper_up", "0.15u", comment="minimum keeper, on only while CK is high")
c.mos("p", "keeper_up", "Q", "VDD", "0.15u", comment="minimum keeper, on only while CK is high")
c.mos("n", "store", "CK", "keeper_down", "0.15u", comment="minimum keeper, on only while CK is high")
c.mos("n", "keeper_down", "Q", "VSS", "0.15u", comment="minimum keeper, on only while CK is high")
c.write(root + "/input_latch.sch")

# predecoder
c = Cell("predecoder", [("ipin", "A0"), ("ipin", "A1"), ("opin", "Y0"), ("opin", "Y1"), ("opin", "Y2"),
                        ("opin", "Y3"), ("iopin", "VDD"), ("iopin", "VSS")])
c.inv("A0", "A0B", "0.3u", "0.6u", comment="complement, two NAND inputs")
c.inv("A1", "A1B", "0.3u", "0.6u", comment="complement, two NAND inputs")
for k, (a1, a0) in enumerate([("A1B", "A0B"), ("A1B", "A0"), ("A1", "A0B"), ("A1", "A0")]):
    c.nand([a0, a1], "Y%dB" % k, "0.6u", "0.6u", comment="stack of two, drives the output inverter")
    c.inv("Y%dB" % k, "Y%d" % k, "0.6u", "1.2u", comment="four row driver inputs and the row wire, 20 fF")
c.write(root + "/predecoder.sch")

# row driver
c = Cell("row_driver", [("ipin", "PA"), ("ipin", "PB"), ("ipin", "WLEN"), ("opin", "WL"),
                        ("iopin", "VDD"), ("iopin", "VSS")])
c.nand(["WLEN", "PB", "PA"], "WLB", "1.2u", "1u",
       comment="stack of three, WLEN next to the output since it arrives last")
c.inv("WLB", "WL", "2u", "3u", comment="15 fF of access gates and wire in about 60 ps")
c.write(root + "/row_driver.sch")

# control
c = Cell("control", [("ipin", "CLK"), ("ipin", "WE"), ("ipin", "CAL"), ("opin", "CKI"), ("opin", "PRE_N"),
                     ("opin", "PAE"), ("opin", "WLEN"), ("opin", "SAE"), ("opin", "WDE"),
                     ("iopin", "VDD"), ("iopin", "VSS")])
L = "0.5u"

def fine(a, y, l="0.13u"):
    c.inv(a, y + "_mid", "0.3u", "0.7u", l=l, comment="short delay step")
    c.inv(y + "_mid", y, "0.6u", "1.4u", comment="short delay step, drives a tap")

def slow(a, y, l=L, why="long channel delay stage, tracks the MOS corner"):
    c.inv(a, y + "_mid", "0.15u", "0.45u", l=l, comment=why)
    c.inv(y + "_mid", y, "0.3u", "0.6u", comment="restores the edge of the slow stage")

# clock input and internal clock
c.inv("CLK", "clock_b", "2u", "1.5u", comment="clock input, skewed for a fast rising CLK")
c.inv("clock_b", "CKI", "2u", "12u", ng=4, comment="22 input latches and wire, 100 fF, skewed for a fast rise")
c.inv("clock_b", "clock", "0.6u", "1.4u", comment="chain head, drives PRE_N and the chain")
c.inv("WE", "write_b", "0.3u", "0.6u", comment="mode decode, not timing critical")

# delay chain
fine("clock", "start_word", l="0.5u")
chain = "start_word"
for k in range(SENSE):
    nxt = "start_sense" if k == SENSE - 1 else "sense_delay%d" % (k + 1)
    slow(chain, nxt, why="six long channel stages give WL to SAE 1.09 ns at ss")
    chain = nxt
slow(chain, "end_word", l=CLOSE_L, why="latch regeneration, SAE to WLEN falling 0.4 ns at ss")
slow("end_word", "end_write", l=END_L, why="WL closed before WDE falls")
fine("end_write", "end_pre")
slow("end_pre", "sense_hold", l="1u", why="SAE falls 0.2 ns after PRE_N even at ff")
fine("sense_hold", "end_sense")

# pre-amplifier enable, straight from the pin
c.nor(["WE", "end_word"], "pae_enable", "0.3u", "0.6u", comment="closes PAE, off in a write")
c.nand(["CLK", "pae_enable"], "pae_b", "4u", "2u", comment="first gate from the pin, skewed for a fast rising CLK")
c.inv("pae_b", "PAE", "3u", "12u", ng=4, comment="16 columns and wire, 100 fF, skewed for a fast rise")

# precharge release
c.inv("end_pre", "end_pre_b", "0.3u", "0.6u", comment="window end")
c.nand(["clock", "end_pre_b"], "pre_b", "1.5u", "2u", comment="drives the PRE_N inverter")
c.inv("pre_b", "PRE_N", "4u", "8u", ng=2, comment="16 columns and wire, 100 fF")

# write driver enable
c.nor(["write_b", "end_write"], "write_enable", "0.3u", "0.6u", comment="window end, only in a write")
c.nand(["clock", "write_enable"], "wde_b", "0.6u", "1u", comment="weaker than the PRE_N gate, so WDE follows PRE_N")
c.inv("wde_b", "WDE", "2u", "4.4u", ng=2, comment="16 write drivers and wire, 80 fF")

# wordline enable
c.nor(["CAL", "end_word"], "word_enable", "0.3u", "0.6u", comment="window end, off in a calibration")
c.nand(["start_word", "word_enable"], "wlen_b", "2u", "2u", comment="drives the WLEN inverter")
c.inv("wlen_b", "WLEN", "3u", "8u", ng=2, comment="16 row drivers and wire, 60 fF")

# sense enable
c.nor(["WE", "end_sense"], "sense_enable", "0.3u", "0.6u", comment="window end, off in a write")
c.nand(["start_sense", "sense_enable"], "sae_b", "1u", "1u", comment="drives the SAE inverter")
c.inv("sae_b", "SAE", "2.5u", "5.6u", ng=2, comment="16 latches and wire, 90 fF")
c.write(root + "/control.sch", note="Every output is a window between two taps of the delay chain, so CLK must stay high until the last tap has risen, about 3 ns at ss.")
