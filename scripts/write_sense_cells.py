import sys
from functools import partial
from pathlib import Path

import schematic
from schematic import n, p

CELLS = Path(__file__).resolve().parent.parent / "cells"
write = partial(schematic.write, generator="scripts/write_sense_cells.py")
S = dict(
    wp="4u", lp="0.5u", np=4,
    wl="8u", ll="0.25u", nl=4,
    wt="4.05u", lt="0.5u", nt=27,
    wu="0.15u", lu="5u", ws="0.3u",
    wln="0.5u", lln="0.2u", wlp="0.3u", llp="0.2u", ld="0.5u",
)


def preamp():
    ports = [("ipin", "BL"), ("ipin", "BLB"), ("opin", "OUT"), ("opin", "MIR"), ("ipin", "PAE"),
             ("ipin", "PRE_N"), ("ipin", "VBN"), ("iopin", "VDD"), ("iopin", "VSS")]
    d = [
        n("M1", "MIR", "BL", "TAIL", "VSS", S["wp"], S["lp"], S["np"], "2 um2 for 3.9 mV sigma"),
        n("M2", "OUT", "BLB", "TAIL", "VSS", S["wp"], S["lp"], S["np"], "same as M1, W/L 8 for gm"),
        p("M3", "MIR", "MIR", "VDD", "VDD", S["wl"], S["ll"], S["nl"], "W/L 32 keeps M1 saturated at fs, 1.08 V, -20 C"),
        p("M4", "OUT", "MIR", "VDD", "VDD", S["wl"], S["ll"], S["nl"], "same as M3"),
        n("M5", "TAIL", "PAE", "FOOT", "VSS", "2u", "0.13u", 2, "15 mV drop at 20 uA"),
        n("M6", "FOOT", "VBN", "VSS", "VSS", S["wt"], S["lt"], S["nt"], "one reference unit, 10 uA, 0.15 um fingers as in the trim units"),
        n("M7", "FOOT", "VBN", "VSS", "VSS", S["wt"], S["lt"], S["nt"], "second unit for a 20 uA tail"),
        n("M8", "OUT", "PRE", "MIR", "VSS", S["ws"], "0.13u", 1, "output short while PRE_N is low"),
        p("M9", "OUT", "PRE_N", "MIR", "VDD", S["ws"], "0.13u", 1),
        p("M10", "PRE", "PRE_N", "VDD", "VDD", "0.3u", "0.13u", 1),
        n("M11", "PRE", "PRE_N", "VSS", "VSS", "0.15u", "0.13u", 1),
    ]
    write(f"{CELLS}/preamp.sch", ports, d)


def trim_dac():
    ports = [("opin", "OUT"), ("opin", "MIR"), ("ipin", "T0"), ("ipin", "T1"), ("ipin", "T2"),
             ("ipin", "T3"), ("ipin", "T4"), ("ipin", "PAE"), ("ipin", "VBN"), ("iopin", "VDD"),
             ("iopin", "VSS")]
    d = []
    for bit in range(6):
        group = f"G{bit}"
        count = 2 ** bit if bit < 5 else 1
        note = f"{count} units of 0.15 um in one device, one finger a unit"
        if bit == 0:
            note = ("0.13 uA, 1/80 of the reference. The units never stop, because switching them pumps the "
                    "group nodes above VDD and kicks MIR against the code")
        if bit == 5:
            note = "fixed unit on MIR"
        width = f"{0.15 * count:g}u"
        d.append(n(f"MU{bit}", group, "VBN", "VSS", "VSS", width, S["lu"], count, note))
        if bit == 5:
            d.append(n("MR5", "MIR", "VDD", group, "VSS", "0.15u", "0.13u", 1, "always on, matches the steering switches"))
            d.append(p("MQ5", "MIR", "VSS", group, "VDD", "0.15u", "0.13u", 1))
            continue
        steer, steer_n = f"C{bit}", f"C{bit}_N"
        d.append(n(f"MS{bit}", "OUT", steer, group, "VSS", "0.15u", "0.13u", 1,
                   "minimum switches, their drains load OUT and MIR" if bit == 0 else ""))
        d.append(p(f"MP{bit}", "OUT", steer_n, group, "VDD", "0.15u", "0.13u", 1))
        d.append(n(f"MR{bit}", "MIR", steer_n, group, "VSS", "0.15u", "0.13u", 1))
        d.append(p(f"MQ{bit}", "MIR", steer, group, "VDD", "0.15u", "0.13u", 1))
        select = f"T{bit}" if bit < 4 else "T4_N"
        if bit == 4:
            d.append(p("MX4", "T4_N", "T4", "VDD", "VDD", "0.3u", "0.13u", 1))
            d.append(n("MY4", "T4_N", "T4", "VSS", "VSS", "0.15u", "0.13u", 1))
        first, second = (steer_n, steer) if bit < 4 else (steer, steer_n)
        d.append(p(f"MK{bit}", first, select, "VDD", "VDD", "0.3u", "0.13u", 1,
                   "code gated by PAE, code 16 between reads: the legs then carry equal trim current and MIR "
                   "stays near its read level" if bit == 0 else ""))
        d.append(p(f"ML{bit}", first, "PAE", "VDD", "VDD", "0.15u", "0.13u", 1))
        d.append(n(f"MM{bit}", first, select, f"A{bit}", "VSS", "0.3u", "0.13u", 1))
        d.append(n(f"MN{bit}", f"A{bit}", "PAE", "VSS", "VSS", "0.15u", "0.13u", 1))
        d.append(p(f"MI{bit}", second, first, "VDD", "VDD", "0.3u", "0.13u", 1))
        d.append(n(f"MJ{bit}", second, first, "VSS", "VSS", "0.15u", "0.13u", 1))
    write(f"{CELLS}/trim_dac.sch", ports, d, columns=10)


def sense_latch():
    ports = [("ipin", "OUT"), ("ipin", "MIR"), ("ipin", "SAE"), ("opin", "DOUT"), ("iopin", "VDD"),
             ("iopin", "VSS")]
    d = [
        p("M1", "SAE_N", "SAE", "VDD", "VDD", "0.3u", "0.13u", 1, "small, as 16 copies toggle every read"),
        n("M2", "SAE_N", "SAE", "VSS", "VSS", "0.15u", "0.13u", 1),
        p("M3", "LATE_A", "SAE_N", "VDD", "VDD", "0.45u", S["ld"], 1, "slow pair, sets how long the latch is equalized"),
        n("M4", "LATE_A", "SAE_N", "VSS", "VSS", "0.15u", S["ld"], 1),
        p("M25", "LATE_N", "LATE_A", "VDD", "VDD", "0.15u", S["ld"], 1),
        n("M26", "LATE_N", "LATE_A", "VSS", "VSS", "0.15u", S["ld"], 1),
        p("M27", "LATE", "LATE_N", "VDD", "VDD", "0.3u", "0.13u", 1),
        n("M28", "LATE", "LATE_N", "VSS", "VSS", "0.15u", "0.13u", 1),

        p("M29", "PASS_A", "SAE", "VDD", "VDD", "0.4u", "0.13u", 1, "pass gates join only when SAE and LATE are low"),
        p("M30", "PASS", "LATE", "PASS_A", "VDD", "0.4u", "0.13u", 1),
        n("M31", "PASS", "SAE", "VSS", "VSS", "0.15u", "0.13u", 1),
        n("M32", "PASS", "LATE", "VSS", "VSS", "0.15u", "0.13u", 1),
        p("M33", "PASS_N", "PASS", "VDD", "VDD", "0.6u", "0.13u", 1),
        n("M34", "PASS_N", "PASS", "VSS", "VSS", "0.3u", "0.13u", 1),

        p("M35", "FIRE_N", "SAE", "VDD", "VDD", "0.8u", "0.13u", 1, "fires only once both halves of the pass gates are off"),
        p("M36", "FIRE_N", "PASS_N", "VDD", "VDD", "0.8u", "0.13u", 1),
        n("M37", "FIRE_N", "SAE", "FIRE_A", "VSS", "0.6u", "0.13u", 1),
        n("M38", "FIRE_A", "PASS_N", "VSS", "VSS", "0.6u", "0.13u", 1),
        p("M39", "FIRE", "FIRE_N", "VDD", "VDD", "1.2u", "0.13u", 1),
        n("M40", "FIRE", "FIRE_N", "VSS", "VSS", "0.6u", "0.13u", 1),

        p("M41", "EQ_A", "SAE", "VDD", "VDD", "0.8u", "0.13u", 1,
          "equalizes after the latch and its hold stage are off and before the pass gates rejoin"),
        p("M42", "EQ_B", "FIRE", "EQ_A", "VDD", "0.8u", "0.13u", 1),
        p("M43", "EQ", "LATE_N", "EQ_B", "VDD", "0.8u", "0.13u", 1),
        n("M44", "EQ", "SAE", "VSS", "VSS", "0.15u", "0.13u", 1),
        n("M45", "EQ", "FIRE", "VSS", "VSS", "0.15u", "0.13u", 1),
        n("M46", "EQ", "LATE_N", "VSS", "VSS", "0.15u", "0.13u", 1),
        p("M47", "EQ_N", "EQ", "VDD", "VDD", "0.3u", "0.13u", 1),
        n("M48", "EQ_N", "EQ", "VSS", "VSS", "0.15u", "0.13u", 1),
        p("M49", "Q", "EQ_N", "Q_N", "VDD", "0.3u", "0.13u", 1,
          "equalizer and preset to VDD. At ss no switch conducts near VDD/2, so a bare equalizer leaves up to "
          "100 mV of the last decision"),
        p("M50", "Q", "EQ_N", "VDD", "VDD", "0.3u", "0.13u", 1),
        p("M51", "Q_N", "EQ_N", "VDD", "VDD", "0.3u", "0.13u", 1),

        n("M5", "Q", "PASS", "OUT", "VSS", "0.3u", "0.13u", 1, "pass gates, both halves since MIR spans 0.5 to 0.8 V"),
        n("M6", "Q_N", "PASS", "MIR", "VSS", "0.3u", "0.13u", 1),
        p("M23", "Q", "PASS_N", "OUT", "VDD", "1u", "0.13u", 1),
        p("M24", "Q_N", "PASS_N", "MIR", "VDD", "1u", "0.13u", 1),
        n("M7", "Q", "Q_N", "FOOT", "VSS", S["wln"], S["lln"], 1, "latch offset within 10 mV sigma"),
        n("M8", "Q_N", "Q", "FOOT", "VSS", S["wln"], S["lln"], 1),
        p("M9", "Q", "Q_N", "HEAD", "VDD", S["wlp"], S["llp"], 1),
        p("M10", "Q_N", "Q", "HEAD", "VDD", S["wlp"], S["llp"], 1),
        n("M11", "FOOT", "FIRE", "VSS", "VSS", "1u", "0.13u", 1),
        p("M12", "HEAD", "FIRE_N", "VDD", "VDD", "1u", "0.13u", 1),
        n("M13", "SET", "Q", "VSS", "VSS", "0.4u", "0.13u", 1,
          "Q drives the grounded device and the enable sits on top, so the enable edge does not kick Q by the last decision"),
        n("M14", "HOLD_N", "FIRE", "SET", "VSS", "0.4u", "0.13u", 1, "hold latch enabled with the foot"),
        n("M15", "RESET", "Q_N", "VSS", "VSS", "0.4u", "0.13u", 1),
        n("M16", "HOLD", "FIRE", "RESET", "VSS", "0.4u", "0.13u", 1),
        p("M17", "HOLD", "HOLD_N", "VDD", "VDD", "0.15u", "0.13u", 1, "weak keeper, overpowered by M13 to M16"),
        n("M18", "HOLD", "HOLD_N", "VSS", "VSS", "0.15u", "0.13u", 1),
        p("M19", "HOLD_N", "HOLD", "VDD", "VDD", "0.15u", "0.13u", 1),
        n("M20", "HOLD_N", "HOLD", "VSS", "VSS", "0.15u", "0.13u", 1),
        p("M21", "DOUT", "HOLD_N", "VDD", "VDD", "0.6u", "0.13u", 1, "drives 10 fF"),
        n("M22", "DOUT", "HOLD_N", "VSS", "VSS", "0.3u", "0.13u", 1),
    ]
    write(f"{CELLS}/sense_latch.sch", ports, d)


def bias():
    ports = [("iopin", "IBIAS"), ("opin", "VBN"), ("iopin", "VSS")]
    d = [
        n("M1", "IBIAS", "IBIAS", "VSS", "VSS", S["wt"], S["lt"], S["nt"], "reference unit, the tails repeat it"),
        dict(kind="res", name="R1", nets=dict(P="IBIAS", M="VBN", body="VSS"), w="0.5u", l="2u",
             note="about 1 kOhm, isolates VBN from the pin"),
        dict(kind="cap", name="C1", nets=dict(c0="VBN", c1="VSS"), w="20u", l="20u",
             note="about 0.6 pF, holds VBN while the tails switch"),
    ]
    write(f"{CELLS}/bias.sch", ports, d)


def sense_column():
    ports = [("iopin", "BL"), ("iopin", "BLB"), ("ipin", "PRE_N"), ("ipin", "PAE"), ("ipin", "SAE"),
             ("ipin", "T0"), ("ipin", "T1"), ("ipin", "T2"), ("ipin", "T3"), ("ipin", "T4"),
             ("opin", "DOUT"), ("ipin", "VPRE"), ("ipin", "VBN"), ("iopin", "VDD"), ("iopin", "VSS")]
    subs = [
        ("precharge.sym", "x1", [(80, 0, "BL"), (80, 20, "BLB"), (80, 40, "VDD"), (-80, 0, "PRE_N"),
                                 (-80, 20, "VPRE")], ""),
        ("preamp.sym", "x2", [(-80, 0, "BL"), (-80, 20, "BLB"), (-80, 40, "PAE"), (-80, 60, "PRE_N"),
                              (-80, 80, "VBN"), (80, 0, "OUT"), (80, 20, "MIR"), (80, 40, "VDD"),
                              (80, 60, "VSS")], ""),
        ("trim_dac.sym", "x3", [(-80, 0, "T0"), (-80, 20, "T1"), (-80, 40, "T2"), (-80, 60, "T3"),
                                (-80, 80, "T4"), (-80, 100, "PAE"), (-80, 120, "VBN"), (80, 0, "OUT"),
                                (80, 20, "MIR"), (80, 40, "VDD"), (80, 60, "VSS")], ""),
        ("sense_latch.sym", "x4", [(-80, 0, "OUT"), (-80, 20, "MIR"), (-80, 40, "SAE"), (80, 0, "DOUT"),
                                   (80, 20, "VDD"), (80, 40, "VSS")], ""),
    ]
    write(f"{CELLS}/sense_column.sch", ports, [], subs)


if __name__ == "__main__":
    preamp()
    trim_dac()
    sense_latch()
    bias()
    sense_column()
