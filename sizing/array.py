#!/usr/bin/env python3

import math
import os
import re
import sys

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
GLOBALS = os.path.join(PDK_ROOT, "sky130A/libs.tech/combined/continuous/models_global.spice")

LSB = 62.5e-6
IREF = 100e-6
SIGMA_LIMIT = 0.015
R_LOAD_MAX = 122.0
VDD_MIN = 1.71

# square-law fit of nfet_01v8 W=1 L=2 at tt, Vds = 0.6 V (10.03 uA at 1.0 V, 20.09 uA at 1.2 V)
KP_N = 173e-6
VTH_N = 0.518

# res_high_po_0p35 at tt, 1958 ohm at L = 1 um and 3550 ohm at L = 2.6 um
RHP_HEAD = 963.0
RHP_PER_UM = 995.0

# 1.8 V gate oxide
TOX = 4.148e-9
COX = 3.9 * 8.854e-12 / TOX


def kit_constant(name):
    text = open(GLOBALS).read()
    match = re.search(r"sw_mm_vth0_sky130_fd_pr__%s\s*=\s*([0-9.eE+-]+)" % re.escape(name), text)
    if not match:
        sys.exit("no mismatch constant for %s in %s" % (name, GLOBALS))
    return float(match.group(1))


def nfet_geometry_factor(w, l):
    # the kit scales the whole vth shift, its mismatch part included, by this factor
    return (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)


def sigma_vth_nfet(w, l):
    return kit_constant("nfet_01v8") * nfet_geometry_factor(w, l) / math.sqrt(w * l)


def show(label, value, unit=""):
    print(f"{label:44s} {value:>10.4g} {unit}")


def main():
    print("unit source, nfet_01v8")
    unit_l = 2.0
    vov = 0.6
    ratio = 2 * LSB / (KP_N * vov ** 2)
    unit_w = round(ratio * unit_l * 2) / 2
    vov_drawn = math.sqrt(2 * LSB / (KP_N * unit_w / unit_l))
    sigma_vth = sigma_vth_nfet(unit_w, unit_l)
    sigma_i = 2 / vov_drawn * sigma_vth
    show("target overdrive", vov, "V")
    show("W/L for 62.5 uA", ratio)
    show("L", unit_l, "um")
    show("W (rounded to 0.5 um)", unit_w, "um")
    show("overdrive at drawn W", vov_drawn, "V")
    show("vbn_cs estimate", VTH_N + vov_drawn, "V")
    show("kit sigma(Vth) per unit", sigma_vth * 1e3, "mV")
    show("sigma(I)/I per unit", sigma_i * 100, "%")
    show("limit", SIGMA_LIMIT * 100, "%")
    show("least area for the limit at this overdrive",
         (kit_constant("nfet_01v8") * 2 / vov_drawn / SIGMA_LIMIT) ** 2, "um2")

    print("\ntrim sources")
    trim_w = unit_w / 8
    trim_l = unit_l
    show("trim unit W (1/8 of the unit W/L, same L)", trim_w, "um")
    show("trim unit L", trim_l, "um")
    if trim_w < 0.42:
        sys.exit("trim unit narrower than the kit's 0.42 um")
    sigma_t = 2 / vov_drawn * sigma_vth_nfet(trim_w, trim_l)
    for name, count in (("1/2 LSB", 4), ("1/4 LSB", 2), ("1/8 LSB", 1)):
        show(f"{name} of {count} trim units, sigma", sigma_t / math.sqrt(count) * count / 8, "LSB")
    show("trim replica current (8 trim units)", LSB * 1e6, "uA")

    print("\nswitches, nfet_01v8_lvt L = 0.15 um")
    w_lsb = 1.5
    show("width per LSB", w_lsb, "um")
    show("current density", LSB / w_lsb * 1e6, "uA/um")
    for name, lsb in (("unary (8 LSB)", 8), ("B4", 4), ("B2", 2), ("B1, E", 1)):
        show(f"{name} W, fingers of {w_lsb} um", lsb * w_lsb, f"um, nf = {lsb}")
    show("replica switch, 4 LSB", 4 * w_lsb, "um")
    for label, units in (("code 63", 63), ("code 63, trims +7", 7 * (8 + 7 / 8) + 7)):
        drop = units * LSB * R_LOAD_MAX
        show(f"output low, {label}, 1.71 V and 122 ohm", VDD_MIN - drop, "V")

    print("\nbias_gen mirrors")
    finger = 12.5e-6
    branches = (("reference", IREF), ("vbn_cs replica, 4 units", 4 * LSB), ("vbn_trim replica", LSB),
                ("vbn_cml", 50e-6), ("vbn_cmp", 50e-6))
    total = 0.0
    for name, current in branches:
        count = current / finger
        if abs(count - round(count)) > 1e-9:
            sys.exit(f"{name} is not a whole number of fingers")
        show(f"{name}, pmos fingers", round(count))
        total += current
    show("supply current", total * 1e6, "uA")
    show("budget", 800, "uA")
    show("nmos input and sink fingers of 25 uA", round(IREF / 25e-6))

    pm_w, pm_l, pm_vov = 16.0, 3.0, 0.27
    sigma_p = 2 / pm_vov * kit_constant("pfet_01v8_lvt") / math.sqrt(pm_w * pm_l)
    show("pmos finger sigma(I)/I (W=16 L=3)", sigma_p * 100, "%")
    show("vbn_cs against reference ratio sigma", sigma_p * math.sqrt(1 / 8 + 1 / 20) * 100, "%")
    nm_w, nm_l, nm_vov = 8.0, 2.0, 0.25
    sigma_n = 2 / nm_vov * sigma_vth_nfet(nm_w, nm_l)
    show("nmos finger sigma(I)/I (W=8 L=2)", sigma_n * 100, "%")
    show("sink against input ratio sigma", sigma_n * math.sqrt(1 / 4 + 1 / 4) * 100, "%")

    print("\nwide-swing resistors, res_high_po_0p35")
    for name, drop in (("nmos cascode offset", 0.355), ("pmos cascode offset", 0.2)):
        r = drop / IREF
        length = (r - RHP_HEAD) / RHP_PER_UM
        show(f"{name} {drop} V, R", r, "ohm")
        show(f"{name} {drop} V, L", round(length, 1), "um")

    print("\ngate switches and decoupling")
    main_gate = 7 * (2 / 3) * COX * unit_w * unit_l * 1e-12
    show("gate load of seven units", main_gate * 1e15, "fF")
    show("nmos capacitor W=10 L=10", COX * 100e-12 * 1e12, "pF")


if __name__ == "__main__":
    main()
