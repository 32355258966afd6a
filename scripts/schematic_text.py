#!/usr/bin/env python3
# =============================================================================
#  schematic_text.py             MOS device text for typed-out schematics
# =============================================================================
"""Shared by the scripts that type out xschem schematics."""


def fmt(value):
    return f"{value:.4g}"


def mos(kind, name, x, y, drain, gate, source, body, width, length, reason, shared=()):
    """One device with its reason text; shared names the ends ('d', 's') on a shared diffusion."""
    def area(end):
        return width * (0.17 if end in shared else 0.34)

    def perim(end):
        return 2 * (width + (0.17 if end in shared else 0.34))

    symbol = "lr_nfet.sym" if kind == "n" else "lr_pfet.sym"
    model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
    lines = []
    if reason:
        lines.append(f"T {{{reason}}} {x - 40} {y - 75} 0 0 0.2 0.2 {{}}")
    lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={name} w={fmt(width)}u l={fmt(length)}u "
                 f"as={fmt(area('s'))}p ad={fmt(area('d'))}p ps={fmt(perim('s'))}u pd={fmt(perim('d'))}u "
                 f"model={model} spiceprefix=X}}")
    if kind == "n":
        pins = [(x + 20, y - 30, drain), (x - 20, y, gate), (x + 20, y + 30, source), (x + 20, y, body)]
    else:
        pins = [(x + 20, y + 30, drain), (x - 20, y, gate), (x + 20, y - 30, source), (x + 20, y, body)]
    return lines, pins
