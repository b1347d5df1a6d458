#!/usr/bin/env python3
from pathlib import Path

HERE = Path(__file__).parent
CLAMPS = [
    "xclampvss{k} vss in{k} sky130_fd_pr__diode_pw2nd_05v5 area=36 perim=24",
    "xclampvdd{k} in{k} vdd sky130_fd_pr__diode_pd2nw_05v5 area=36 perim=24",
]

# SIZES
# Plain gates of other sizes, each with its local inverter
GATES = {
    "size_wide": ("plain gates ten times wider", "20", "0.15", "40", "0.35"),
    "size_long": ("plain gates with a 1 um PMOS", "2", "0.15", "4", "1"),
}

# BOUNDS
# Gate levels from ideal sources: the NMOS's off level, the shared high
# level and the PMOS's on level, then the switch sizes
BOUNDS = {
    "bound_positive": ("0", "1.75", "0", "0.75", "0.35", "20", "0.5"),
    "bound_both": ("-0.4", "1.75", "-0.4", "4", "0.35", "4", "0.5"),
}


def gate(title, wn, ln, wp, lp):
    lines = [
        f"* 4:1 mux, sizing study: {title}",
        "* Typed out by design/mux/attempts/typeout.py",
        ".subckt mux in0 in1 in2 in3 sel0 sel1 sel2 sel3 out vdd vss",
        "",
        "* A channel conducts while its select is high. Each input has a diode to",
        "* each rail, 6 by 6 um, sized in doc/mux.md for 5 mA of clamp current.",
        "",
    ]
    for k in range(4):
        lines += [
            f"* CHANNEL {k}",
            f"xinverterp{k} selb{k} sel{k} vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35",
            f"xinvertern{k} selb{k} sel{k} vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15",
            f"xswitchn{k} in{k} sel{k} out vss sky130_fd_pr__nfet_01v8_lvt w={wn} l={ln}",
            f"xswitchp{k} in{k} selb{k} out vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp}",
            *[clamp.format(k=k) for clamp in CLAMPS],
            "",
        ]
    return lines + [".ends mux"]


def bound(noff, high, pon, wn, ln, wp, lp):
    lines = [
        f"* 4:1 mux bound: ideal gate levels, NMOS {noff}/{high}, PMOS {pon}/{high}, not a design",
        "* Typed out by design/mux/attempts/typeout.py",
        ".subckt mux in0 in1 in2 in3 sel0 sel1 sel2 sel3 out vdd vss",
        "",
        "* STUDY ONLY",
        "* The gate levels come from ideal sources switched by the selects, as a",
        "* bound on what a pumped gate drive could give. Not offered as a design.",
        "",
    ]
    for k in range(4):
        lines += [
            f"* CHANNEL {k}",
            f"bgaten{k} gaten{k} vss v=v(sel{k},vss) > v(vdd,vss)/2 ? {high} : {noff}",
            f"bgatep{k} gatep{k} vss v=v(sel{k},vss) > v(vdd,vss)/2 ? {pon} : {high}",
            f"xswitchn{k} in{k} gaten{k} out vss sky130_fd_pr__nfet_01v8_lvt w={wn} l={ln}",
            f"xswitchp{k} in{k} gatep{k} out vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp}",
            *[clamp.format(k=k) for clamp in CLAMPS],
            "",
        ]
    return lines + [".ends mux"]


for name, values in GATES.items():
    (HERE / f"{name}.spice").write_text("\n".join(gate(*values)) + "\n")
for name, values in BOUNDS.items():
    (HERE / f"{name}.spice").write_text("\n".join(bound(*values)) + "\n")
