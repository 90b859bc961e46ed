#!/usr/bin/env python3
"""StrongARM comparator schematic writer"""

from pathlib import Path

PORTS = ["clk", "itail_cmp", "dp", "dn", "sp", "sn", "out", "vdd", "vss"]

# name, kind, drain, gate, source, body, w, l, ng, reason
DEVICES = [
    # bias reference
    ("MREF", "n", "itail_cmp", "itail_cmp", "ref_sw", "vss", "12u", "4u", 2,
     "diode for 20 uA at twice the tail size, so each tail copies 10 uA and the pairs keep headroom"),
    ("MREF_SW", "n", "ref_sw", "vdd", "vss", "vss", "8u", "0.13u", 2,
     "always on, copies the tail switch drop into the mirror"),

    # clocked tails
    ("MTAIL_A", "n", "tail_a", "itail_cmp", "sw_a", "vss", "6u", "4u", 1,
     "24 um2 keeps the pair A to pair B tail mismatch near 1%"),
    ("MSW_A", "n", "sw_a", "clk", "vss", "vss", "4u", "0.13u", 1,
     "below the source so the tail is current-limited from the first edge"),
    ("MTAIL_B", "n", "tail_b", "itail_cmp", "sw_b", "vss", "6u", "4u", 1,
     "equal to MTAIL_A so the two pair gains track"),
    ("MSW_B", "n", "sw_b", "clk", "vss", "vss", "4u", "0.13u", 1,
     "equal to MSW_A"),

    # pair A on the replica drains
    ("MA_P", "n", "x", "dp", "tail_a", "vss", "32u", "0.5u", 8,
     "16 um2 gives 1.4 mV pair offset sigma, L of 0.5 um for length mismatch"),
    ("MA_N", "n", "y", "dn", "tail_a", "vss", "32u", "0.5u", 8,
     "equal to MA_P"),

    # pair B on the taps, crossed so the latch sees (dp - dn) - (sp - sn)
    ("MB_N", "n", "x", "sn", "tail_b", "vss", "32u", "0.5u", 8,
     "equal to pair A so both pairs have one gain at one tail current"),
    ("MB_P", "n", "y", "sp", "tail_b", "vss", "32u", "0.5u", 8,
     "equal to MB_N"),

    # regenerative latch
    ("MLN_N", "n", "outn", "outp", "x", "vss", "4u", "0.5u", 2,
     "8 um2 keeps its offset under 1 mV referred to the inputs"),
    ("MLN_P", "n", "outp", "outn", "y", "vss", "4u", "0.5u", 2,
     "equal to MLN_N"),
    ("MLP_N", "p", "outn", "outp", "vdd", "vdd", "4u", "0.5u", 2,
     "matched pMOS half of the latch, its offset divided by the full integration gain"),
    ("MLP_P", "p", "outp", "outn", "vdd", "vdd", "4u", "0.5u", 2,
     "equal to MLP_N"),

    # precharge while clk is low
    ("MPRE_X", "p", "x", "clk", "vdd", "vdd", "1u", "0.13u", 1,
     "resets x to vdd within a few ns of clk falling"),
    ("MPRE_Y", "p", "y", "clk", "vdd", "vdd", "1u", "0.13u", 1,
     "equal to MPRE_X"),
    ("MPRE_ON", "p", "outn", "clk", "vdd", "vdd", "1u", "0.13u", 1,
     "resets outn to vdd"),
    ("MPRE_OP", "p", "outp", "clk", "vdd", "vdd", "1u", "0.13u", 1,
     "equal to MPRE_ON"),

    # buffers keep the latch nodes' loads equal whatever the held state
    ("MSET_P", "p", "set", "outn", "vdd", "vdd", "1u", "0.13u", 1,
     "minimum inverter, both start in one state after precharge"),
    ("MSET_N", "n", "set", "outn", "vss", "vss", "0.5u", "0.13u", 1,
     "minimum inverter"),
    ("MRST_P", "p", "reset", "outp", "vdd", "vdd", "1u", "0.13u", 1,
     "equal to MSET_P"),
    ("MRST_N", "n", "reset", "outp", "vss", "vss", "0.5u", "0.13u", 1,
     "equal to MSET_N"),

    # NOR latch holding the decision while clk is low, q = nor(reset, qb)
    ("MQ_PA", "p", "q_mid", "reset", "vdd", "vdd", "2u", "0.13u", 1,
     "stacked pMOS at twice the width"),
    ("MQ_PB", "p", "q", "qb", "q_mid", "vdd", "2u", "0.13u", 1,
     "stacked pMOS at twice the width"),
    ("MQ_NA", "n", "q", "reset", "vss", "vss", "0.5u", "0.13u", 1,
     "minimum logic"),
    ("MQ_NB", "n", "q", "qb", "vss", "vss", "0.5u", "0.13u", 1,
     "minimum logic"),

    # qb = nor(set, q)
    ("MQB_PA", "p", "qb_mid", "set", "vdd", "vdd", "2u", "0.13u", 1,
     "mirror of MQ_PA"),
    ("MQB_PB", "p", "qb", "q", "qb_mid", "vdd", "2u", "0.13u", 1,
     "mirror of MQ_PB"),
    ("MQB_NA", "n", "qb", "set", "vss", "vss", "0.5u", "0.13u", 1,
     "mirror of MQ_NA"),
    ("MQB_NB", "n", "qb", "q", "vss", "vss", "0.5u", "0.13u", 1,
     "mirror of MQ_NB"),

    # output inverter, out = q
    ("MOUT_P", "p", "out", "qb", "vdd", "vdd", "2u", "0.13u", 1,
     "drives the logic input and its wire"),
    ("MOUT_N", "n", "out", "qb", "vss", "vss", "1u", "0.13u", 1,
     "balances MOUT_P"),
]

# node, farads
WIRE_LOADS = [
    ("x", "5f"), ("y", "5f"), ("outp", "4f"), ("outn", "4f"),
    ("tail_a", "5f"), ("tail_b", "5f"), ("set", "2f"), ("reset", "2f"), ("q", "2f"), ("qb", "2f"), ("out", "5f"),
]


def label(x, y, net, rotation, index):
    return f"C {{devices/lab_pin.sym}} {x} {y} {rotation} 0 {{name=l{index} sig_type=std_logic lab={net}}}"


def mos(index, device, x, y):
    name, kind, drain, gate, source, body, w, l, ng, reason = device
    symbol = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
    top, bottom = (drain, source) if kind == "n" else (source, drain)
    lines = [
        f"C {{sg13g2_pr/{symbol}.sym}} {x} {y} 0 0 {{name={name}",
        f"l={l}", f"w={w}", f"ng={ng}", "m=1", f"model={symbol}", "spiceprefix=X", "}",
        label(x + 20, y - 30, top, 2, index * 4),
        label(x - 20, y, gate, 0, index * 4 + 1),
        label(x + 20, y + 30, bottom, 2, index * 4 + 2),
        label(x + 20, y, body, 2, index * 4 + 3),
        f"T {{{name}: {reason}}} {x - 60} {y + 45} 0 0 0.2 0.2 {{}}",
    ]
    return lines


def main():
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "T {Generated by cells/strongarm_sch.py: edit the script, not this file} -400 -80 0 0 0.15 0.15 {}"]

    # ports, in the order of the symbol
    for index, port in enumerate(PORTS):
        lines.append(f"C {{devices/iopin.sym}} -400 {index * 30} 0 0 {{name=p{index} lab={port}}}")

    # devices on a grid, four to a row
    for index, device in enumerate(DEVICES):
        x = 400 * (index % 4)
        y = 220 * (index // 4)
        lines += mos(index, device, x, y)

    # estimated wire loads
    base = 220 * (len(DEVICES) // 4 + 1)
    for index, (node, value) in enumerate(WIRE_LOADS):
        x = 200 * index
        lines += [
            f"C {{devices/capa.sym}} {x} {base} 0 0 {{name=CW{index + 1} m=1 value={value} footprint=1206 device=\"ceramic capacitor\"}}",
            label(x, base - 30, node, 2, 1000 + 2 * index),
            label(x, base + 30, "vss", 2, 1001 + 2 * index),
        ]
    lines.append(f"T {{CW1 to CW{len(WIRE_LOADS)}: estimated wire loads, removed once the cell is drawn}} 0 {base + 60} 0 0 0.25 0.25 {{}}")

    Path(__file__).with_name("strongarm.sch").write_text("\n".join(lines) + "\n")
    print(f"wrote strongarm.sch with {len(DEVICES)} devices and {len(WIRE_LOADS)} wire loads")


def symbol():
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}",
             "L 4 -80 -90 80 -90 {}", "L 4 80 -90 80 90 {}", "L 4 80 90 -80 90 {}", "L 4 -80 90 -80 -90 {}"]

    # inputs on the left, out on the right, supplies top and bottom
    for number, port in enumerate(PORTS, start=1):
        if number <= 6:
            x, y, end, text = -100, -75 + 30 * (number - 1), -80, f"T {{{port}}} -75 {-81 + 30 * (number - 1)} 0 0 0.2 0.2 {{}}"
            wire = f"L 7 {x} {y} {end} {y} {{}}"
        elif port == "out":
            x, y, text, wire = 100, 0, "T {out} 75 -6 0 1 0.2 0.2 {}", "L 7 80 0 100 0 {}"
        elif port == "vdd":
            x, y, text, wire = 0, -110, "T {vdd} 5 -88 0 0 0.2 0.2 {}", "L 7 0 -110 0 -90 {}"
        else:
            x, y, text, wire = 0, 110, "T {vss} 5 75 0 0 0.2 0.2 {}", "L 7 0 90 0 110 {}"
        lines += [f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir=inout sim_pinnumber={number}}}", wire, text]
    lines += ["T {@symname} -40 -115 0 0 0.25 0.25 {}", "T {@name} 85 -100 0 0 0.2 0.2 {}",
              "T {Generated by cells/strongarm_sch.py: edit the script, not this file} -80 120 0 0 0.15 0.15 {}"]

    Path(__file__).with_name("strongarm.sym").write_text("\n".join(lines) + "\n")
    print("wrote strongarm.sym")


if __name__ == "__main__":
    main()
    symbol()
