#!/usr/bin/env python3
# =============================================================================
#  control_cells.py              types out the low-leakage control cells
# =============================================================================
"""Types out the low-leakage control cells and the FSM power switch as xschem schematics."""

import sys
from pathlib import Path

from schematic_text import mos

HEADER = "v {xschem version=3.4.8RC file_version=1.3}\nG {}\nK {}\nV {}\nS {}\nE {}"
OUT = Path(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).resolve().parent.parent / "cells")


def write(name, title, ports, devices, notes=(), per_row=4):
    out = [HEADER, f"T {{{name}.sch  {title}}} -300 -420 0 0 0.4 0.4 {{}}",
           "T {typed out by scripts/control_cells.py} -300 -440 0 0 0.2 0.2 {}"]
    for index, note in enumerate(notes):
        out.append(f"T {{{note}}} -300 {-380 + 20 * index} 0 0 0.2 0.2 {{}}")
    for index, (direction, net) in enumerate(ports):
        symbol = {"i": "ipin.sym", "o": "opin.sym", "io": "iopin.sym"}[direction]
        out.append(f"C {{{symbol}}} -300 {-300 + 30 * index} 0 0 {{name=p{index + 1} lab={net}}}")
    label = 0
    for index, device in enumerate(devices):
        x, y = 360 * (index % per_row), 200 * (index // per_row)
        lines, pins = mos(*device[:2], x, y, *device[2:])
        out += lines
        for px, py, net in pins:
            label += 1
            out.append(f"C {{lab_pin.sym}} {px} {py} 0 0 {{name=l{label} lab={net}}}")
    (OUT / f"{name}.sch").write_text("\n".join(out) + "\n")


N, P = "n", "p"
LONG = 0.26
MIN = 0.15


def delay(name, title, output_length, output_note):
    """Two starved stages; the cells differ only in the output PMOS length."""
    write(name, title,
          [("i", "A"), ("o", "Y"), ("io", "VDD"), ("io", "VSS")],
          [(P, "MP1", "N1", "A", "VDD", "VDD", MIN, LONG, "long L, off in the idle state"),
           (N, "MN1A", "N1", "A", "M1", "VSS", MIN, 0.13, "stacked minimum pull-downs set the delay of the rising edge and cut the idle leakage", ("s",)),
           (N, "MN1B", "M1", "A", "VSS", "VSS", MIN, 0.13, "", ("d",)),
           (P, "MP2", "Y", "N1", "VDD", "VDD", 0.45, output_length, output_note),
           (N, "MN2", "Y", "N1", "VSS", "VSS", MIN, 0.13, "only the falling edge of A takes this path")])


def main():
    # -----------------------------------------------------------------------------
    #  Logic gates
    # -----------------------------------------------------------------------------
    write("lr_inv", "low-leakage inverter",
          [("i", "A"), ("o", "Y"), ("io", "VDD"), ("io", "VSS")],
          [(P, "MP", "Y", "A", "VDD", "VDD", 0.3, LONG, "L = 0.26: 40 % of the off current at 0.13"),
           (N, "MN", "Y", "A", "VSS", "VSS", MIN, 0.13, "minimum width")])

    # RD rises at the start of a read that follows a write, and the trip
    # closes the row only once RD is high
    write("lr_inv_rd", "read flag driver",
          [("i", "A"), ("o", "Y"), ("io", "VDD"), ("io", "VSS")],
          [(P, "MP", "Y", "A", "VDD", "VDD", 1.0, 0.13, "the row close gate, 5 latches and wire: high well before the trip"),
           (N, "MN", "Y", "A", "VSS", "VSS", 0.5, 0.13, "low before the trip on a write; off in idle")])

    write("lr_and2", "low-leakage AND gate",
          [("i", "A"), ("i", "B"), ("o", "X"), ("io", "VDD"), ("io", "VSS")],
          [(P, "MPA", "Y_N", "A", "VDD", "VDD", 0.3, LONG, "long L, off whenever X is low"),
           (P, "MPB", "Y_N", "B", "VDD", "VDD", 0.3, LONG, "same as MPA"),
           (N, "MNA", "Y_N", "A", "MID", "VSS", MIN, 0.13, "stack: off with either input low", ("s",)),
           (N, "MNB", "MID", "B", "VSS", "VSS", MIN, 0.13, "", ("d",)),
           (P, "MPX", "X", "Y_N", "VDD", "VDD", 0.3, LONG, "off in the idle state"),
           (N, "MNX", "X", "Y_N", "VSS", "VSS", MIN, 0.13, "minimum width")])

    write("lr_nor2b", "low-leakage NOR gate, one inverted input",
          [("i", "A"), ("i", "B_N"), ("o", "Y"), ("io", "VDD"), ("io", "VSS")],
          [(P, "MPI", "B", "B_N", "VDD", "VDD", MIN, LONG, "input inverter, minimum"),
           (N, "MNI", "B", "B_N", "VSS", "VSS", MIN, 0.13, ""),
           (P, "MPA", "MID", "A", "VDD", "VDD", 0.3, LONG, "stack: off with either input high", ("d",)),
           (P, "MPB", "Y", "B", "MID", "VDD", 0.3, LONG, "", ("s",)),
           (N, "MNA", "Y", "A", "VSS", "VSS", 0.3, 0.13, "pulls the ACT reset low within 40 ps"),
           (N, "MNB", "Y", "B", "VSS", "VSS", MIN, 0.13, "minimum width")])

    write("lr_mux2", "low-leakage two-input multiplexer",
          [("i", "A0"), ("i", "A1"), ("i", "S"), ("o", "X"), ("io", "VDD"), ("io", "VSS")],
          [(P, "MPS", "S_N", "S", "VDD", "VDD", MIN, LONG, "select inverter, minimum"),
           (N, "MNSA", "S_N", "S", "SM", "VSS", MIN, 0.13, "stacked, off in the idle state", ("s",)),
           (N, "MNSB", "SM", "S", "VSS", "VSS", MIN, 0.13, "", ("d",)),
           (P, "MP0A", "N0", "A0", "VDD", "VDD", MIN, LONG, "NAND of A0 and S_N, minimum"),
           (P, "MP0S", "N0", "S_N", "VDD", "VDD", MIN, LONG, ""),
           (N, "MN0A", "N0", "A0", "M0", "VSS", MIN, 0.13, "stack", ("s",)),
           (N, "MN0S", "M0", "S_N", "VSS", "VSS", MIN, 0.13, "", ("d",)),
           (P, "MP1A", "N1", "A1", "VDD", "VDD", MIN, LONG, "NAND of A1 and S, minimum"),
           (P, "MP1S", "N1", "S", "VDD", "VDD", MIN, LONG, ""),
           (N, "MN1A", "N1", "A1", "M1", "VSS", MIN, 0.13, "stack", ("s",)),
           (N, "MN1S", "M1", "S", "VSS", "VSS", MIN, 0.13, "", ("d",)),
           (P, "MPX0", "X", "N0", "VDD", "VDD", MIN, LONG, "output NAND, minimum: it drives one gate"),
           (P, "MPX1", "X", "N1", "VDD", "VDD", MIN, LONG, ""),
           (N, "MNX0", "X", "N0", "MX", "VSS", 0.3, 0.13, "stack of two at twice minimum width", ("s",)),
           (N, "MNX1", "MX", "N1", "VSS", "VSS", 0.3, 0.13, "", ("d",))])

    # -----------------------------------------------------------------------------
    #  Drivers
    # -----------------------------------------------------------------------------
    # RWL holds precharge off until the replica row is below the NMOS
    # threshold, and the stack and output stage take it the rest of the way
    # to 0.1 V before PCH_N falls, so precharge never meets an open row
    write("lr_buf_pch", "precharge driver, OR of three inputs",
          [("i", "A"), ("i", "B"), ("i", "C"), ("o", "Y"), ("io", "VDD"), ("io", "VSS")],
          [(P, "MPA", "MA", "A", "VDD", "VDD", 0.6, LONG, "stack, off in the idle state; slow rise only ends the cycle", ("d",)),
           (P, "MPB", "MB", "B", "MA", "VDD", 0.6, LONG, "", ("s", "d")),
           (P, "MPC", "Y_N", "C", "MB", "VDD", 0.6, LONG, "", ("s",)),
           (N, "MNA", "Y_N", "A", "VSS", "VSS", 0.8, 0.13, "ACT starts PCH_N, so this edge is timed: wide"),
           (N, "MNB", "Y_N", "B", "VSS", "VSS", MIN, 0.13, "WLEN only holds PCH_N up"),
           (N, "MNC", "Y_N", "C", "VSS", "VSS", MIN, 0.13, "RWL only holds PCH_N up"),
           (P, "MPY", "Y", "Y_N", "VDD", "VDD", 3.6, LONG, "75 fF, up before the wordline rises at ss_cold; off in idle, so long L"),
           (N, "MNY", "Y", "Y_N", "VSS", "VSS", 0.8, 0.13, "restores precharge; the fall is not timed")])

    write("lr_buf_wlen", "wordline enable driver, AND of two inputs",
          [("i", "A"), ("i", "B"), ("o", "Y"), ("io", "VDD"), ("io", "VSS")],
          [(P, "MPA", "Y_N", "A", "VDD", "VDD", 0.3, LONG, "off while WLEN is high"),
           (P, "MPB", "Y_N", "B", "VDD", "VDD", 0.3, LONG, "same as MPA"),
           (N, "MNA", "Y_N", "A", "MID", "VSS", 0.5, 0.13, "stack, off in idle; wide for the rise of WLEN", ("s",)),
           (N, "MNB", "MID", "B", "VSS", "VSS", 0.5, 0.13, "", ("d",)),
           (P, "MPY", "Y", "Y_N", "VDD", "VDD", 1.0, 0.13, "one decoder gate, the precharge driver and wire; sets CLK to WLEN"),
           (N, "MNY", "Y", "Y_N", "VSS", "VSS", 0.3, 0.13, "")])

    # A select turns on only once the other three are off, so no write
    # driver reaches the previous column's bitline. The break (A or B
    # falling, Y_N rising, Y falling) must finish before WDEN rises, so its
    # devices are wide; each is off in idle only in the one selected column.
    write("lr_buf_sel", "column select driver, break-before-make",
          [("i", "A"), ("i", "B"), ("i", "OTHER0"), ("i", "OTHER1"), ("i", "OTHER2"), ("o", "Y"), ("o", "Y_N"),
           ("io", "VDD"), ("io", "VSS")],
          [(P, "MPO0", "FM0", "OTHER0", "VDD", "VDD", MIN, LONG,
            "FREE = NOR of the other selects: minimum, since every select drives three of them", ("d",)),
           (P, "MPO1", "FM1", "OTHER1", "FM0", "VDD", MIN, LONG, "", ("s", "d")),
           (P, "MPO2", "FREE", "OTHER2", "FM1", "VDD", MIN, LONG, "", ("s",)),
           (N, "MNO0", "FREE", "OTHER0", "VSS", "VSS", MIN, 0.13, "minimum: the fall of FREE is not timed"),
           (N, "MNO1", "FREE", "OTHER1", "VSS", "VSS", MIN, 0.13, ""),
           (N, "MNO2", "FREE", "OTHER2", "VSS", "VSS", MIN, 0.13, ""),
           (P, "MPA", "Y_N", "A", "VDD", "VDD", 0.6, 0.18,
            "break: four mux PMOS pairs and the output stage; L = 0.18 leaks less than 0.13 and still breaks ahead of WDEN"),
           (P, "MPB", "Y_N", "B", "VDD", "VDD", 0.6, 0.18, "same as MPA"),
           (P, "MPF", "Y_N", "FREE", "VDD", "VDD", MIN, LONG, "FREE falls only while another select is on: minimum"),
           (N, "MNA", "Y_N", "A", "NA", "VSS", 0.4, 0.13, "make: stack of three, off in three columns in idle", ("s",)),
           (N, "MNB", "NA", "B", "NB", "VSS", 0.4, 0.13, "", ("s", "d")),
           (N, "MNF", "NB", "FREE", "VSS", "VSS", 0.3, 0.13, "narrower than MNA and MNB, since FREE settles before the address", ("d",)),
           (P, "MPT", "Y", "Y_N", "VDD", "VDD", 0.45, LONG,
            "make: four mux NMOS pairs, three NOR inputs and wire; off in three columns in idle"),
           (N, "MNT", "Y", "Y_N", "VSS", "VSS", 0.6, 0.13, "break: pulls Y below 10 % ahead of WDEN")])

    delay("lr_delay", "delay cell, two starved stages", 0.13, "a sharp edge into the WLEN gate, about 2 fF")
    delay("lr_delay_write", "write-end delay cell, two starved stages", LONG,
          "off in idle; long L, since only the next delay cell waits on it")

    # -----------------------------------------------------------------------------
    #  Storage
    # -----------------------------------------------------------------------------
    write("lr_dff_r", "flip-flop with asynchronous reset, low leakage",
          [("i", "CLK"), ("i", "D"), ("i", "RESET_B"), ("o", "Q"), ("io", "VDD"), ("io", "VSS")],
          [(P, "MPC", "CLK_N", "CLK", "VDD", "VDD", MIN, 0.13, "one local clock inverter, minimum PMOS, so the clock pin stays near 2 fF"),
           (N, "MNCA", "CLK_N", "CLK", "CM", "VSS", 0.3, 0.13, "stacked, off while the clock is stopped low; CLK_N must fall fast to free S", ("s",)),
           (N, "MNCB", "CM", "CLK", "VSS", "VSS", 0.3, 0.13, "", ("d",)),
           (N, "MNT1", "M", "CLK_N", "D", "VSS", MIN, 0.13, "master input, open while CLK is low"),
           (P, "MPT1", "M", "CLK", "D", "VDD", MIN, 0.13, ""),
           (P, "MPM", "M_N", "M", "VDD", "VDD", MIN, LONG, "master NAND: RESET_B low forces M_N high"),
           (P, "MPMR", "M_N", "RESET_B", "VDD", "VDD", MIN, LONG, ""),
           (N, "MNM", "M_N", "M", "MM", "VSS", MIN, 0.13, "", ("s",)),
           (N, "MNMR", "MM", "RESET_B", "VSS", "VSS", MIN, 0.13, "", ("d",)),
           (P, "MPF", "MF", "M_N", "VDD", "VDD", MIN, LONG, "master keeper, minimum"),
           (N, "MNF", "MF", "M_N", "VSS", "VSS", MIN, 0.13, ""),
           (N, "MNT2", "M", "CLK", "MF", "VSS", MIN, 0.13, "keeper closes while CLK is high"),
           (P, "MPT2", "M", "CLK_N", "MF", "VDD", MIN, LONG, ""),
           (P, "MPSA", "SP", "M", "VDD", "VDD", 0.45, 0.13,
            "clocked slave input: two off devices in series while CLK is low, where a pass gate leaks", ("d",)),
           (P, "MPSB", "S", "CLK_N", "SP", "VDD", 0.45, LONG, "long L: it holds VDD off S in idle whenever Q is 1", ("s",)),
           (N, "MNSB", "S", "CLK", "SN", "VSS", 0.3, 0.13, "twice minimum: the falling S sets clock to Q", ("s",)),
           (N, "MNSA", "SN", "M", "VSS", "VSS", 0.3, 0.13, "", ("d",)),
           (P, "MPQ", "Q", "S", "VDD", "VDD", 0.45, LONG, "output, about 5 fF of gates and wire; small, so S moves fast"),
           (N, "MNQ", "Q", "S", "VSS", "VSS", 0.3, 0.13, ""),
           (P, "MPS", "S_F", "Q", "VDD", "VDD", MIN, LONG, "slave NAND: RESET_B low holds S high"),
           (P, "MPSR", "S_F", "RESET_B", "VDD", "VDD", MIN, LONG, ""),
           (N, "MNS", "S_F", "Q", "SM", "VSS", MIN, 0.13, "", ("s",)),
           (N, "MNSR", "SM", "RESET_B", "VSS", "VSS", MIN, 0.13, "", ("d",)),
           (N, "MNT4", "S", "CLK_N", "S_F", "VSS", MIN, 0.13, "slave keeper closes while CLK is high"),
           (P, "MPT4", "S", "CLK", "S_F", "VDD", MIN, LONG, "")])

    write("lr_icg", "clock gate, latch open while CLK is low",
          [("i", "CLK"), ("i", "GATE"), ("o", "GCLK"), ("io", "VDD"), ("io", "VSS")],
          [(P, "MPC", "CLK_N", "CLK", "VDD", "VDD", MIN, 0.13, "local clock inverter, minimum"),
           (N, "MNCA", "CLK_N", "CLK", "CM", "VSS", MIN, 0.13, "stacked, off while the clock is stopped low", ("s",)),
           (N, "MNCB", "CM", "CLK", "VSS", "VSS", MIN, 0.13, "", ("d",)),
           (N, "MNT1", "L", "CLK_N", "GATE", "VSS", MIN, 0.13, "latch input, open while CLK is low"),
           (P, "MPT1", "L", "CLK", "GATE", "VDD", MIN, 0.13, ""),
           (P, "MPL", "L_N", "L", "VDD", "VDD", MIN, LONG, "latch inverters, minimum"),
           (N, "MNL", "L_N", "L", "VSS", "VSS", MIN, 0.13, ""),
           (P, "MPF", "LF", "L_N", "VDD", "VDD", MIN, LONG, ""),
           (N, "MNF", "LF", "L_N", "VSS", "VSS", MIN, 0.13, ""),
           (N, "MNT2", "L", "CLK", "LF", "VSS", MIN, 0.13, "keeper closes while CLK is high"),
           (P, "MPT2", "L", "CLK_N", "LF", "VDD", MIN, LONG, ""),
           (P, "MPG", "G_N", "CLK", "VDD", "VDD", 0.3, 0.13, "NAND of CLK and the latch, CLK nearest the output"),
           (P, "MPGL", "G_N", "L", "VDD", "VDD", 0.3, LONG, ""),
           (N, "MNG", "G_N", "CLK", "MG", "VSS", 0.5, 0.13, "", ("s",)),
           (N, "MNGL", "MG", "L", "VSS", "VSS", 0.5, 0.13, "", ("d",)),
           (P, "MPY", "GCLK", "G_N", "VDD", "VDD", 1.2, 0.13, "11 flop clock pins and wire, about 25 fF; short L, since it sets when the row address arrives"),
           (N, "MNY", "GCLK", "G_N", "VSS", "VSS", 0.5, 0.13, "")])

    write("lr_trim_latch", "trim register bit, clocked-inverter latch with clear",
          [("i", "D"), ("i", "EN"), ("i", "EN_N"), ("i", "CLR_N"), ("o", "Q"), ("io", "VDD"), ("io", "VSS")],
          [(P, "MPD", "XP", "D", "VDD", "VDD", MIN, LONG,
            "clocked input: D sees only gates, so no current flows into the switched-off rail", ("d",)),
           (P, "MPE", "Q_N", "EN_N", "XP", "VDD", MIN, LONG, "", ("s",)),
           (N, "MNE", "Q_N", "EN", "XN", "VSS", MIN, 0.13, "two off devices in series while holding", ("s",)),
           (N, "MND", "XN", "D", "VSS", "VSS", MIN, 0.13, "", ("d",)),
           (P, "MPFQ", "FP", "Q", "VDD", "VDD", MIN, LONG, "clocked NAND keeper: CLR_N low forces Q_N high"),
           (P, "MPFC", "FP", "CLR_N", "VDD", "VDD", MIN, LONG, ""),
           (P, "MPFE", "Q_N", "EN", "FP", "VDD", MIN, LONG, "keeper on while EN is low"),
           (N, "MNFE", "Q_N", "EN_N", "FN", "VSS", MIN, 0.13, "", ("d",)),
           (N, "MNFQ", "FN", "Q", "FC", "VSS", MIN, 0.13, "", ("s", "d")),
           (N, "MNFC", "FC", "CLR_N", "VSS", "VSS", MIN, 0.13, "", ("d",)),
           (P, "MPQ", "Q", "Q_N", "VDD", "VDD", 0.3, LONG, "output: one kit gate, an RM enable and wire"),
           (N, "MNQ", "Q", "Q_N", "VSS", "VSS", MIN, 0.13, "")])

    # -----------------------------------------------------------------------------
    #  FSM power switch
    # -----------------------------------------------------------------------------
    write("lr_cal_header", "FSM rail header, clamp and rail-good sense",
          [("i", "SLEEP"), ("o", "RAIL_OK"), ("io", "VDD_CAL"), ("io", "VDD"), ("io", "VSS")],
          [(P, "MPH1", "HX", "HG", "VDD", "VDD", 4.0, LONG,
            "two 4 um devices in series, a third of the off current of one; the FSM runs about 0.1 V below VDD on average, with peaks of 0.37 V at clock edges at tt", ("d",)),
           (P, "MPH2", "VDD_CAL", "HG", "HX", "VDD", 4.0, LONG, "", ("s",)),
           (N, "MNCL", "VDD_CAL", "CG", "VSS", "VSS", 0.5, 0.13, "clamp: the rail is below 0.1 V within 4 ns of READY"),
           (P, "MPNA", "NM", "SLEEP", "VDD", "VDD", MIN, LONG, "HG_N = NOR(SLEEP, CG): the header opens only after the clamp is off", ("d",)),
           (P, "MPNB", "HG_N", "CG", "NM", "VDD", MIN, LONG, "", ("s",)),
           (N, "MNNA", "HG_N", "SLEEP", "VSS", "VSS", MIN, 0.13, ""),
           (N, "MNNB", "HG_N", "CG", "VSS", "VSS", MIN, 0.13, ""),
           (P, "MPHG", "HG", "HG_N", "VDD", "VDD", 0.3, LONG, "header gate, 8 um of gate"),
           (N, "MNHG", "HG", "HG_N", "VSS", "VSS", MIN, 0.13, ""),
           (P, "MPDA", "CG_N", "SLEEP", "VDD", "VDD", MIN, LONG, "CG_N = NAND(SLEEP, HG): the clamp closes only after the header is off"),
           (P, "MPDB", "CG_N", "HG", "VDD", "VDD", MIN, LONG, ""),
           (N, "MNDA", "CG_N", "SLEEP", "DM", "VSS", MIN, 0.13, "", ("s",)),
           (N, "MNDB", "DM", "HG", "VSS", "VSS", MIN, 0.13, "", ("d",)),
           (P, "MPCG", "CG", "CG_N", "VDD", "VDD", MIN, LONG, "clamp gate"),
           (N, "MNCG", "CG", "CG_N", "VSS", "VSS", MIN, 0.13, ""),
           (P, "MPS", "LOW", "VDD_CAL", "VDD", "VDD", 0.6, 0.13,
            "rail sense: strong PMOS against a weak stack puts the trip near 0.75 VDD"),
           (N, "MNSA", "LOW", "VDD_CAL", "SM", "VSS", MIN, 0.13, "", ("s",)),
           (N, "MNSB", "SM", "VDD_CAL", "VSS", "VSS", MIN, 0.13, "", ("d",)),
           (P, "MPOA", "OM", "LOW", "VDD", "VDD", MIN, LONG, "RAIL_OK = NOR(LOW, HG)", ("d",)),
           (P, "MPOB", "RAIL_OK", "HG", "OM", "VDD", MIN, LONG, "", ("s",)),
           (N, "MNOA", "RAIL_OK", "LOW", "VSS", "VSS", MIN, 0.13, ""),
           (N, "MNOB", "RAIL_OK", "HG", "VSS", "VSS", MIN, 0.13, "")])


if __name__ == "__main__":
    main()
