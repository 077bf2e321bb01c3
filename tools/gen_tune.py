"""Writes cells/tune.spice: the graded res_high_po string, its current mirror, the half-step current and the TG tree.

The string is graded so that each code step raises the triode overdrive by the same ratio. Run from the
project root: python3 tools/gen_tune.py > cells/tune.spice
"""

STRING_CURRENT = 10e-6
DIODE_OVERDRIVE = 0.16          # nfet W 20 L 4 at 10 uA, tt (tb/gmid.sp sweeps)
BOTTOM_OVERDRIVE = 0.36         # code 0, below the 0.45 V that the range decision keeps every corner above
STEP_RATIO = 1.030              # code 31 at 0.90 V, which leaves the half-step copy its headroom at 3.0 V
CODES = 32

# string mirror and the unit of its half-step copy
MIRROR_WIDTH = 40.0
MIRROR_LENGTH = 2.0
UNIT_WIDTH = 5.0
DIODE_SLOPE = 0.5               # diode overdrive rises by this share of a current step (square law)

# res_high_po, w 1.41 um at tt: R = HEAD + SHEET * l (fit to three lengths)
WIDTH = 1.41
HEAD_OHM = 278.0
OHM_PER_UM = 230.3


CENTRE_OVERDRIVE = BOTTOM_OVERDRIVE * STEP_RATIO ** 15.5


def overdrive(code):
    return BOTTOM_OVERDRIVE * STEP_RATIO ** code


def length_for(ohms):
    return max((ohms - HEAD_OHM) / OHM_PER_UM, 0.5)


def half_fraction():
    """String current step that raises the centre overdrive by half a code step.

    The string's share of the overdrive scales with the current and the diode's share only by
    DIODE_SLOPE of it, so the current must rise a little more than the overdrive.
    """
    wanted = CENTRE_OVERDRIVE * (STEP_RATIO ** 0.5 - 1)
    return wanted / (CENTRE_OVERDRIVE - DIODE_OVERDRIVE * (1 - DIODE_SLOPE))


def half_stack():
    """Units in series in the copy: one unit of UNIT_WIDTH carries UNIT_WIDTH / MIRROR_WIDTH of the mirror."""
    return round(UNIT_WIDTH / MIRROR_WIDTH / half_fraction())


def half_lines():
    stack = half_stack()
    fraction = UNIT_WIDTH / MIRROR_WIDTH / stack
    lines = [f"* half step: a 1/{round(1 / fraction)} copy of the top mirror ({100 * fraction:.2f} % of the string "
             f"current, {100 * half_fraction():.2f} % wanted at code 15.5)",
             "* The copy runs at all times and half steers it into the string top or into vss, so it stays in",
             "* saturation and tracks the string current over corners. The copy is a stack of the mirror's own",
             "* unit (W 5 L 2), which matches better than one narrow device."]
    nodes = ["vdda"] + [f"hs{k}" for k in range(1, stack)] + ["hx"]
    for k in range(stack):
        lines.append(f"xmh{k + 1} {nodes[k + 1]} pd {nodes[k]} vdda sky130_fd_pr__pfet_g5v0d10v5 w={UNIT_WIDTH:g} "
                     f"l={MIRROR_LENGTH:g} ad=3 as=3 pd=11.2 ps=11.2")
    lines.append("xmht hx halfb top vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 "
                 "; into the string when half is high")
    lines.append("xmhd hx half vss vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 "
                 "; dumped to vss when half is low")
    lines.append("cwh hx vss 3f ; wire-load estimate")
    return lines


def string_lines():
    lines = ["* string, bottom segment to tap 0 then one segment per code"]
    bottom = (overdrive(0) - DIODE_OVERDRIVE) / STRING_CURRENT
    lines.append(f"xs0 t0 dg vss sky130_fd_pr__res_high_po w={WIDTH} l={length_for(bottom):.2f} "
                 f"; {bottom / 1e3:.1f} kOhm, overdrive {overdrive(0):.3f} V at code 0")
    for code in range(1, CODES):
        ohms = (overdrive(code) - overdrive(code - 1)) / STRING_CURRENT
        lines.append(f"xs{code} t{code} t{code - 1} vss sky130_fd_pr__res_high_po w={WIDTH} "
                     f"l={length_for(ohms):.2f} ; {ohms / 1e3:.2f} kOhm, {100 * (STEP_RATIO - 1):.1f} % step")
    lines.append(f"xstop top t{CODES - 1} vss sky130_fd_pr__res_high_po w={WIDTH} l=2 ; top contact")
    return lines


def tree_lines():
    lines = ["* TG tree, LSB level first"]
    nodes = [f"t{code}" for code in range(CODES)]
    level = 0
    while len(nodes) > 1:
        bit, bitb = f"b{level}", f"b{level}b"
        merged = []
        for pair in range(len(nodes) // 2):
            low, high = nodes[2 * pair], nodes[2 * pair + 1]
            out = "vg" if len(nodes) == 2 else f"n{level}_{pair}"
            for name, tap, on, off in ((f"l{level}_{pair}", low, bitb, bit), (f"h{level}_{pair}", high, bit, bitb)):
                lines.append(f"xp{name} {tap} {off} {out} vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 "
                             f"ad=2.4 as=2.4 pd=9.2 ps=9.2 ; carries the 2.1 to 2.8 V taps")
                lines.append(f"xn{name} {tap} {on} {out} vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 "
                             f"ad=0.6 as=0.6 pd=3.2 ps=3.2 ; helps only at low taps")
            merged.append(out)
        lines.append(f"cw{level} {merged[0]} vss 2f ; wire-load estimate")
        nodes = merged
        level += 1
    return lines


def range_lines():
    return ["* range line: the range part's gates on vg through a TG, or on vss",
            "* The line has no capacitor of its own. One waiting on vss would share its charge with vg's and pull vg",
            "* far below every channel's threshold as range rises; the logic allows a cycle for vg to settle instead.",
            "xprg vg rangeb vgr vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 "
            "; carries vg, about 1 pF of range gates charged in a few ns",
            "xnrg vg range vgr vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; as the tree's NMOS",
            "xnro vgr rangeb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 "
            "; holds the range part off",
            "cwvgr vgr vss 20f ; wire-load estimate, vgr runs to every pair"]


def main():
    print("* Tuning gate voltage: graded 5-bit res_high_po string on a vcm-referenced diode, half-step current, TG tree, vg decoupling")
    print("* Generated by tools/gen_tune.py, do not edit by hand")
    print()
    print(".subckt tune b0 b0b b1 b1b b2 b2b b3 b3b b4 b4b half halfb range rangeb istr vg vgr vcm vdda vss")
    print()
    print("* string current: 5 uA in, 10 uA out of the top mirror")
    print("xmi istr istr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2 ; 5 uA diode, L 4 for matching")
    print("xms1 pd istr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2 ; times two")
    print("xms2 pd istr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2 ; times two")
    print("xmp pd pd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=24 as=24 pd=81.2 ps=81.2 ; gm/ID about 11 at 10 uA")
    print("xmo top pd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=24 as=24 pd=81.2 ps=81.2 ; saturates down to 0.2 V across it")
    print()
    for line in half_lines():
        print(line)
    print()
    print("* diode in the triode pairs' isolated p-well, source and body on vcm")
    print("xdio dg dg vcm vcm sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=12 as=12 pd=41.2 ps=41.2 ; overdrive about 0.16 V at 10 uA, tt")
    print("cwell vcm vdda 45f ; isolated p-well to deep n-well, 150 um2, as capacitance (the kit's well diode stalls the transient)")
    print()
    for line in string_lines():
        print(line)
    print()
    for line in tree_lines():
        print(line)
    print()
    print("* vg decoupling, 1 pF keeps the settling through the tree near 0.1 us")
    print("xdec vg vss sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 ; 1 pF, filters string and tree noise on vg")
    print("cwvg vg vss 20f ; wire-load estimate, vg runs to every pair")
    print("cwtop top vss 5f ; wire-load estimate")
    print()
    for line in range_lines():
        print(line)
    print()
    print(".ends tune")


if __name__ == "__main__":
    main()
