#!/usr/bin/env python3
"""Types out spice/rdac.sp, the resistor DAC of Nutrad: python3 spice/gen_rdac.py [OUTPUT]."""

import sys

# ---------------------------------------------------------------------------------------
# STRING UNIT: rhigh, 1360 ohm/sq typical; in the kit's model
# R = 1360 * l / (w - 0.08 um) + 160 ohm*um / w (two heads).
RU_W = "2u"
RU_L = "5.4u"
RU_WHY = (
    "rhigh w=2u l=5.4u: 3.9 kOhm typical, 256 units = 1.0 MOhm, so the string takes about "
    "1 uA from 1.0 V. Width 2 um, not the plan's 1 um: in the kit's mismatch model "
    "(smm_rsh = 5 %) the unit's spread falls as 1/sqrt(area). 30 fixed-seed samples at typ "
    "(benches/rhigh_mm.sp) gave sigma 3.0 % and 3.4 % (two sample sets) at w=1u l=2.54u, "
    "1.5 % at w=2u l=5.4u and 0.74 % at w=4u l=11.2u. 1.5 % puts the string's random INL "
    "near mid-scale at about 0.12 LSB (1 sigma) and a step's DNL at 0.015 LSB, for a string "
    "of about 2800 um2 of resistor body")

# CUT SWITCH: PMOS from VREF to the string top, well at VDD.
CUT_W = "40u"
CUT_NG = 8
CUT_L = "0.3u"
CUT_WHY = (
    "cut PMOS w=40u (8 fingers) l=0.3u: on with VSG = VREF = 1.0 V, about 150 ohm at slow "
    "(one-device run of 20u/0.3u: 300 ohm); with the 10 ohm source, against the string's "
    "0.66-1.4 MOhm, that is a gain error of 0.03-0.07 LSB at code 255 (rdac bench). Off in "
    "power-down with VSG = VREF - VDD, only -0.08 V at 1.08 V. Length 0.3 um, not 0.13: at "
    "fast, 85 C and 1.08 V a 20u/0.13u switch let 6.8 nA through the string in power-down, "
    "20u/0.3u 0.9 nA (one-device runs; the rdac bench then reads 1.4 nA from VREF at that "
    "crossing); at 1.32 V what is left is its drain junction, about 0.7 nA")

# EN INVERTER: drives the cut switch gate and the code drivers' enable input.
ENI_NW, ENI_NL = "0.15u", "0.13u"
ENI_PW, ENI_PL = "0.3u", "0.13u"
ENI_WHY = (
    "EN inverter n 0.15u/0.13u, p 0.3u/0.13u: minimum devices; its load is the cut switch "
    "gate and 16 NOR inputs (about 0.2 pF), tens of ns at most. The NMOS is off in "
    "power-down, and the kit's lv NMOS leaks least at minimum length (its threshold falls "
    "as its length grows)")

# CODE DRIVERS: two NOR2 per bit.
DRV_NW, DRV_NL = "0.15u", "0.13u"
DRV_PW, DRV_PL = "0.6u", "0.13u"
DRV_PEW, DRV_PEL = "0.6u", "1u"
DRV_WHY = (
    "code NOR2: n 0.15u/0.13u (two in parallel); p in series, 0.6u/1u on enb (VDD side) and "
    "0.6u/0.13u on the data input. Each output drives at most 128 NMOS and 128 PMOS tree "
    "gates (about 0.2 pF) in tens of ns, well inside the microseconds of tree settling. In "
    "power-down every output is low, and both lines of a bit low put every tree NMOS off; "
    "plain inverters would hold half the tree NMOS gates high, 255 gates at about 85 pA of "
    "gate tunnelling each at fast (about 22 nA, from one-device runs). The enb PMOS is then "
    "off with up to VDD across it: at 0.13 um the block drew 32 nA in power-down at fast, "
    "code 255, at 1 um 3.2 nA (DC runs of the block)")

# STACK PULL-DOWN: one per selb NOR, on the node between its two series PMOS.
DRV_KW, DRV_KL = "0.15u", "0.13u"
DRV_K_WHY = (
    "stack pull-down n 0.15u/0.13u on enb, one per selb NOR: in power-down with D<k> high "
    "both series PMOS of that NOR are off and the node between them was held by nothing but "
    "their leakage; the macro's operating point at slow then failed at codes 255 and 176 "
    "(gmin and source stepping and the transient op) and converged with these in place "
    "(doc/failures.md). Off in operation (enb low); minimum NMOS, least leakage in this kit")

# TRANSMISSION GATES: all 510 alike; NMOS bulk at VSS, PMOS well on the string top.
TG_NW, TG_NL = "0.15u", "0.18u"
TG_PW, TG_PL = "0.6u", "0.2u"
TG_WHY = (
    "TG n 0.15u/0.18u, p 0.6u/0.2u: gate tunnelling against on-resistance at mid-scale. The "
    "255 conducting TGs inject gate current into the string where their channels sit (1.97 "
    "nm oxide): an on NMOS with its channel near 0 V draws, at fast (one-device runs), 24 pA "
    "at 0.15u/0.15u, 58 pA at this size, 85 pA at 0.15u/0.2u and 456 pA at 0.3u/0.3u; the "
    "PMOS does the same near VREF at about 25 pA. Full code sweeps of the block at fast with "
    "wcs resistors (the worst crossing for this) gave 0.065, 0.094 and 0.12 LSB INL of the "
    "taps for NMOS lengths 0.15, 0.18 and 0.2 um; 0.3u/0.3u gave 0.30 LSB at fast. Against "
    "that, the rdac bench at slow reads 1.67, 1.22 and 1.07 MOhm back into VTAP at "
    "mid-scale, string included (budget 2 MOhm; 0.3 pF times 1.67 MOhm times 7.2 is already "
    "3.6 us to 0.1 LSB), so 0.18 um. Not longer: the kit's lv NMOS leaks more as its length "
    "grows from 0.13 to 2 um (its threshold falls with length) and its gate current grows "
    "too. Junction areas (as/ad/ps/pd) are left at 0: the model then estimates a "
    "single-finger device's own diffusions")
TG_WELL_WHY = (
    "TG PMOS wells on the string top (top: VREF through the cut switch when on, VSS in "
    "power-down), not on VDD: in power-down their P+ junctions then sit at zero bias instead "
    "of leaking about 9 pA each from VDD (510 devices, 4.5 nA at fast, from one-device "
    "runs); when on, the well is at or above every tree node, with less body effect and less "
    "junction leakage into the string than at VDD")

NBITS = 8
NTAPS = 1 << NBITS


def header():
    return [
        "* Nutrad -- resistor DAC: cut switch, 256-unit rhigh string, 8-level tap tree, code drivers",
        "* GENERATED by spice/gen_rdac.py: do not edit by hand (`make rdac` writes it, `make",
        "* rdac-check` compares).",
    ]


def comment(text, width=92):
    """Wraps a reason into SPICE comment lines."""
    words, lines, line = text.split(), [], "*"
    for w in words:
        if len(line) + 1 + len(w) > width:
            lines.append(line)
            line = "*"
        line += " " + w
    lines.append(line)
    return lines


def tap(k):
    """Node name of tap k (0 = VSS, 256 = the string top below the cut switch)."""
    if k == 0:
        return "VSS"
    if k == NTAPS:
        return "top"
    return f"t{k}"


def tree_node(level, j):
    """Output node j of tree level `level`; level 7's single output is VTAP."""
    if level == NBITS - 1:
        return "VTAP"
    return f"n{level}_{j}"


def tree_input(level, j):
    """Input j of tree level `level`: a tap for level 0, else a node of the level below."""
    return tap(j) if level == 0 else tree_node(level - 1, j)


def nmos(name, d, g, s, w, l, b="VSS"):
    return f"x{name} {d} {g} {s} {b} sg13_lv_nmos w={w} l={l} ng=1"


def pmos(name, d, g, s, w, l, b="VDD", ng=1):
    return f"x{name} {d} {g} {s} {b} sg13_lv_pmos w={w} l={l} ng={ng}"


def netlist():
    out = header()
    out.append("")
    pins = " ".join(["VREF", "VSS", "VDD", "EN"] + [f"D{k}" for k in range(NBITS)] + ["VTAP"])
    out.append(f".subckt rdac {pins}")

    out.append("")
    out.append("* ---- cut switch and its EN inverter")
    out += comment(CUT_WHY)
    out.append(pmos("mcut", "top", "enb", "VREF", CUT_W, CUT_L, ng=CUT_NG))
    out += comment(ENI_WHY)
    out.append(nmos("menn", "enb", "EN", "VSS", ENI_NW, ENI_NL))
    out.append(pmos("menp", "enb", "EN", "VDD", ENI_PW, ENI_PL))

    out.append("")
    out.append("* ---- code drivers: selb<k> = NOR(D<k>, enb), sel<k> = NOR(selb<k>, enb)")
    out += comment(DRV_WHY)
    for k in range(NBITS):
        for name, a, y in ((f"nb{k}", f"D{k}", f"selb{k}"), (f"nt{k}", f"selb{k}", f"sel{k}")):
            out.append(nmos(f"m{name}_na", y, a, "VSS", DRV_NW, DRV_NL))
            out.append(nmos(f"m{name}_ne", y, "enb", "VSS", DRV_NW, DRV_NL))
            out.append(pmos(f"m{name}_pe", f"{name}_s", "enb", "VDD", DRV_PEW, DRV_PEL))
            out.append(pmos(f"m{name}_pa", y, a, f"{name}_s", DRV_PW, DRV_PL))
    out += comment(DRV_K_WHY)
    for k in range(NBITS):
        out.append(nmos(f"mnb{k}_pk", f"nb{k}_s", "enb", "VSS", DRV_KW, DRV_KL))

    out.append("")
    out.append("* ---- string: unit k from tap k+1 (pin 1) down to tap k (pin 2), bulk at VSS")
    out += comment(RU_WHY)
    for k in range(NTAPS):
        out.append(f"xr{k} {tap(k + 1)} {tap(k)} VSS rhigh w={RU_W} l={RU_L}")

    out.append("")
    out.append("* ---- tap tree: at level L, output j takes input 2j+1 when D<L> is high, else 2j")
    out += comment(TG_WHY)
    out += comment(TG_WELL_WHY)
    for level in range(NBITS):
        nodes = NTAPS >> (level + 1)
        plural = "s" if nodes > 1 else ""
        out.append(f"* level {level}: {nodes} output{plural}, decoded by D{level}")
        for j in range(nodes):
            y = tree_node(level, j)
            for bit, ng_line, pg_line in ((1, f"sel{level}", f"selb{level}"),
                                          (0, f"selb{level}", f"sel{level}")):
                a = tree_input(level, 2 * j + bit)
                out.append(nmos(f"mtn{level}_{j}_{bit}", y, ng_line, a, TG_NW, TG_NL))
                out.append(pmos(f"mtp{level}_{j}_{bit}", y, pg_line, a, TG_PW, TG_PL, b="top"))

    out.append("")
    out.append(".ends rdac")
    check_names(out, pins.split())
    return "\n".join(out) + "\n"


def check_names(lines, pins):
    """SPICE names are case-insensitive: an internal net spelt like a port (d0 and D0) would
    short the two, so refuse that, and refuse a repeated instance name."""
    ports = {p.lower(): p for p in pins}
    seen = set()
    for line in lines:
        if not line.startswith("x"):
            continue
        words = line.split()
        name = words[0].lower()
        if name in seen:
            raise SystemExit(f"gen_rdac: instance {words[0]} appears twice")
        seen.add(name)
        for node in words[1:]:
            if "=" in node or node in ("sg13_lv_nmos", "sg13_lv_pmos", "rhigh"):
                continue
            if node.lower() in ports and node != ports[node.lower()]:
                raise SystemExit(f"gen_rdac: net {node} would short port {ports[node.lower()]}")


def main(argv):
    if len(argv) > 2:
        sys.stderr.write("usage: gen_rdac.py [OUTPUT]\n")
        return 2
    text = netlist()
    if len(argv) == 2:
        with open(argv[1], "w", encoding="ascii") as f:
            f.write(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
