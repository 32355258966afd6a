#!/usr/bin/env python3
# =============================================================================
#  periphery_schematics.py       types out the column periphery schematics
# =============================================================================
"""Writes cells/lr_precharge, lr_colmux, lr_write_driver, lr_sense_amp(_canary) and lr_dout_latch .sch."""

from pathlib import Path

from schematic_text import mos

HEADER = "v {xschem version=3.4.8RC file_version=1.3}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


def write(path, title, ports, devices):
    out = [HEADER.rstrip("\n"), f"T {{{title}}} -300 -400 0 0 0.4 0.4 {{}}",
           "T {typed out by scripts/periphery_schematics.py} -300 -360 0 0 0.2 0.2 {}"]
    for i, (kind, net) in enumerate(ports):
        sym = {"i": "ipin.sym", "o": "opin.sym", "io": "iopin.sym"}[kind]
        out.append(f"C {{{sym}}} -300 {-300 + 30 * i} 0 0 {{name=p{i + 1} lab={net}}}")
    label = 0
    for col_row, dev in devices:
        col, row = col_row
        x, y = 200 * col, 200 * row
        lines, pins = mos(dev[0], dev[1], x, y, *dev[2:])
        out += lines
        for px, py, net in pins:
            label += 1
            out.append(f"C {{lab_pin.sym}} {px} {py} 0 0 {{name=l{label} lab={net}}}")
    with open(path, "w") as handle:
        handle.write("\n".join(out) + "\n")


def grid(devices, per_row=4):
    return [((i % per_row, i // per_row), d) for i, d in enumerate(devices)]


ROOT = str(Path(__file__).resolve().parent.parent / "cells") + "/"
P = dict(SA_ISO_W=0.6, SA_N_W=1.2, SA_N_L=0.26, SA_P_W=0.6, SA_P_L=0.26, SA_TAIL_W=2.0,
         CAN_N_W=2.4, CAN_N_L=0.78, CAN_P_W=0.6, CAN_P_L=0.26, CAN_TAIL_W=2.0,
         CAN_SWITCH_W=1.0, CAN_SKEW_W=0.2,
         LAT_STACK_W=1.0, LAT_KP_W=0.4)


# The skew leg pulls SNB into the latch tail, so nothing but the latch itself
# hangs on SN and the canary data line is loaded as the array's. Its width
# sets s, the mean of canary_offset: 106 mV at tt against the rule's
# o + 120 mV x (r k)max / 0.9 = 84 mV, with o at its 20 mV limit and
# r k = 0.48 (ff_hot, canary_column at code 7).
SKEW_NOTE = "skew leg; width sets s = 106 mV at tt, rule 84 mV"


def amplifier(name, title, n_w, n_l, p_w, p_l, tail_w, n_note, extra=()):
    write(ROOT + name + ".sch", title,
          [("i", "DL"), ("i", "DLB"), ("i", "SAE"), ("o", "SO"), ("o", "SOB"), ("io", "VDD"), ("io", "VSS")],
          grid([
              ("p", "MPIL", "SN", "SAE", "DL", "VDD", P["SA_ISO_W"], 0.13,
               "isolation, open in reset so SN follows DL; off at SAE"),
              ("p", "MPILB", "SNB", "SAE", "DLB", "VDD", P["SA_ISO_W"], 0.13, "same as MPIL"),
              ("n", "MNL", "SN", "SNB", "TAIL", "VSS", n_w, n_l, n_note),
              ("n", "MNLB", "SNB", "SN", "TAIL", "VSS", n_w, n_l, "same as MNL"),
              ("p", "MPL", "SN", "SNB", "VDD", "VDD", p_w, p_l,
               "latch load; long L for matching"),
              ("p", "MPLB", "SNB", "SN", "VDD", "VDD", p_w, p_l, "same as MPL"),
              ("n", "MNT", "TAIL", "SAE", "VSS", "VSS", tail_w, 0.13,
               "tail; sets resolution time near 100 ps at tt"),
              ("p", "MPSI", "SAE_N", "SAE", "VDD", "VDD", 0.3, 0.13, "local SAE inverter"),
              ("n", "MNSI", "SAE_N", "SAE", "VSS", "VSS", 0.2, 0.13, "local SAE inverter"),
              # SO = NOR(SNB, SAE_N)
              ("p", "MPO1", "SO1", "SAE_N", "VDD", "VDD", 0.8, 0.13,
               "output NOR gated by SAE_N, so SO stays low in reset", ("d",)),
              ("p", "MPO2", "SO", "SNB", "SO1", "VDD", 0.8, 0.13,
               "pull-up weak against the NMOS, so the common-mode dip of the latch does not glitch SO", ("s",)),
              ("n", "MNO1", "SO", "SNB", "VSS", "VSS", 0.6, 0.13, "output NOR"),
              ("n", "MNO2", "SO", "SAE_N", "VSS", "VSS", 0.3, 0.13, "holds SO low in reset"),
              ("p", "MPOB1", "SOB1", "SAE_N", "VDD", "VDD", 0.8, 0.13, "same as MPO1", ("d",)),
              ("p", "MPOB2", "SOB", "SN", "SOB1", "VDD", 0.8, 0.13, "same as MPO2", ("s",)),
              ("n", "MNOB1", "SOB", "SN", "VSS", "VSS", 0.6, 0.13, "same as MNO1"),
              ("n", "MNOB2", "SOB", "SAE_N", "VSS", "VSS", 0.3, 0.13, "same as MNO2"),
              *extra,
          ]))


def main():
    # precharge
    write(ROOT + "lr_precharge.sch", "lr_precharge.sch  bitline precharge and equaliser",
          [("io", "BL"), ("io", "BLB"), ("i", "PCH_N"), ("io", "VDD")],
          grid([
              ("p", "MPBL", "BL", "PCH_N", "VDD", "VDD", 0.5, 0.13,
               "restores 20 fF from 0 V in under 1 ns at ss_cold"),
              ("p", "MPBLB", "BLB", "PCH_N", "VDD", "VDD", 0.5, 0.13,
               "same as MPBL"),
              ("p", "MPEQ", "BL", "PCH_N", "BLB", "VDD", 0.3, 0.13,
               "equaliser, shares charge between the lines; small to keep PCH_N load down"),
          ]))

    # column mux
    mux = []
    for i in range(4):
        for side, line in (("", "BL"), ("B", "BLB")):
            data = "DL" if side == "" else "DLB"
            mux.append(("n", f"MN{line}{i}", f"{line}{i}", f"SEL{i}", data, "VSS", 0.6, 0.13,
                        "passes the write low; with the driver stack pulls 20 fF low in 0.3 ns at ss_cold"))
            mux.append(("p", f"MP{line}{i}", f"{line}{i}", f"SEL{i}_N", data, "VDD", 0.6, 0.13,
                        "passes the small split near VDD where the NMOS is cut off"))
    write(ROOT + "lr_colmux.sch", "lr_colmux.sch  4:1 column transmission gates",
          [("io", f"{l}{i}") for i in range(4) for l in ("BL", "BLB")]
          + [("i", f"SEL{i}") for i in range(4)] + [("i", f"SEL{i}_N") for i in range(4)]
          + [("io", "DL"), ("io", "DLB"), ("io", "VDD"), ("io", "VSS")],
          grid(mux))

    # write driver
    write(ROOT + "lr_write_driver.sch", "lr_write_driver.sch  data-line write driver and precharge",
          [("io", "DL"), ("io", "DLB"), ("i", "D"), ("i", "WDEN"), ("i", "PCH_N"), ("io", "VDD"), ("io", "VSS")],
          grid([
              ("p", "MPDN", "D_N", "D", "VDD", "VDD", 0.3, 0.13, "data inverter"),
              ("n", "MNDN", "D_N", "D", "VSS", "VSS", 0.2, 0.13, "data inverter"),
              ("p", "MPXL", "DL", "DLB", "VDD", "VDD", 0.3, 0.13,
               "keeper of the high data line; weak against the 1.2 um stack"),
              ("p", "MPXLB", "DLB", "DL", "VDD", "VDD", 0.3, 0.13, "same as MPXL"),
              ("n", "MNEL", "DL", "WDEN", "STACK", "VSS", 1.2, 0.13,
               "enable, series with data; sized with the mux leg for 20 fF", ("s",)),
              ("n", "MNDL", "STACK", "D_N", "VSS", "VSS", 1.2, 0.13, "D = 0 pulls DL", ("d",)),
              ("n", "MNELB", "DLB", "WDEN", "STACKB", "VSS", 1.2, 0.13, "same as MNEL", ("s",)),
              ("n", "MNDLB", "STACKB", "D", "VSS", "VSS", 1.2, 0.13, "D = 1 pulls DLB", ("d",)),
              ("p", "MPPL", "DL", "PCH_N", "VDD", "VDD", 0.4, 0.13,
               "restores the data line after a write so no low level reaches the next read"),
              ("p", "MPPLB", "DLB", "PCH_N", "VDD", "VDD", 0.4, 0.13, "same as MPPL"),
              ("p", "MPEQ", "DL", "PCH_N", "DLB", "VDD", 0.3, 0.13, "data-line equaliser"),
          ]))

    amplifier("lr_sense_amp", "lr_sense_amp.sch  latch sense amplifier",
              P["SA_N_W"], P["SA_N_L"], P["SA_P_W"], P["SA_P_L"], P["SA_TAIL_W"],
              "latch pair; area for 3 sigma offset under 40 mV")
    amplifier("lr_sense_amp_canary", "lr_sense_amp_canary.sch  skewed latch sense amplifier",
              P["CAN_N_W"], P["CAN_N_L"], P["CAN_P_W"], P["CAN_P_L"], P["CAN_TAIL_W"],
              "latch pair; area for 3 sigma offset under 20 mV",
              [("n", "MNKE", "SNB", "SAE", "SKEW", "VSS", P["CAN_SKEW_W"], P["CAN_N_L"],
                SKEW_NOTE, ("s",)),
               ("n", "MNKS", "SKEW", "SOB_N", "TAIL", "VSS", P["CAN_SWITCH_W"], 0.13,
                "skew leg switch, off once SOB rises, so a read of 0 draws no static current", ("d",)),
               ("p", "MPSO", "SOB_N", "SOB", "VDD", "VDD", 0.3, 0.13, "SOB inverter for the leg switch"),
               ("n", "MNSO", "SOB_N", "SOB", "VSS", "VSS", 0.2, 0.13, "SOB inverter for the leg switch")])

    # output latch
    write(ROOT + "lr_dout_latch.sch", "lr_dout_latch.sch  read data output latch",
          [("i", "SO"), ("i", "SOB"), ("i", "RD"), ("o", "Q"), ("io", "VDD"), ("io", "VSS")],
          grid([
              ("n", "MNS1", "XB", "SO", "S1", "VSS", P["LAT_STACK_W"], 0.13, "set stack; overpowers MPKB at sf_cold", ("s",)),
              ("n", "MNS2", "S1", "RD", "VSS", "VSS", P["LAT_STACK_W"], 0.13, "takes the amplifier on reads only", ("d",)),
              ("n", "MNR1", "X", "SOB", "R1", "VSS", P["LAT_STACK_W"], 0.13, "reset stack", ("s",)),
              ("n", "MNR2", "R1", "RD", "VSS", "VSS", P["LAT_STACK_W"], 0.13, "reset stack", ("d",)),
              ("p", "MPK", "X", "XB", "VDD", "VDD", P["LAT_KP_W"], 0.13,
               "keeper pull-up; also lifts X after a set, so it sets the speed of Q falling"),
              ("n", "MNK", "X", "XB", "VSS", "VSS", 0.2, 0.13, "keeper"),
              ("p", "MPKB", "XB", "X", "VDD", "VDD", P["LAT_KP_W"], 0.13, "same as MPK"),
              ("n", "MNKB", "XB", "X", "VSS", "VSS", 0.2, 0.13, "keeper"),
              ("p", "MPQ", "Q", "XB", "VDD", "VDD", 1.2, 0.13, "drives 10 fF and a kit buffer"),
              ("n", "MNQ", "Q", "XB", "VSS", "VSS", 0.6, 0.13, "drives 10 fF and a kit buffer"),
          ]))


if __name__ == "__main__":
    main()
