#!/usr/bin/env python3

import math

# kit figures, fitted to the tt models at 27 C with the source at 1.0 V
UNIT_CURRENT = 50e-6          # vbn_cml reference, nfet_01v8 W=2 L=0.5
KP_LVT = 233e-6               # nfet_01v8_lvt L=0.15, square-law fit of Id near 0.2 mA
KP_STD = 195e-6               # nfet_01v8 L=0.15, same fit
SLOPE_FACTOR = 1.49           # from 89 mV/decade below threshold
RES_END = 963.0               # res_high_po_0p35, ohm for both contacts
RES_PER_UM = 995.0            # res_high_po_0p35, ohm per um

# factors against tt, celsius
CORNERS = {
    "tt": (1.0, 1.0, 27),
    "ss_cold": (1.080, 0.983, -40),
    "ss at 85 C": (1.125, 0.989, 85),
    "ff_hot": (0.906, 1.014, 85),
}

TAIL_TARGET = 0.2e-3
TAIL_MEASURED = 0.1957e-3     # four units at the tail's own drain voltage, tt
SWING_TARGET = 0.397          # centres the mux output in 0.35 V to 0.45 V over the corners
SWING_LIMITS = (0.35, 0.45)
OFF_SHARE_LIMIT = 0.002       # a fifth of the 1% rule, as the estimate reads about half of cml_op
SELECT_VDS = 0.10             # select pair drain to source under the lvt data pairs, cml_op prints it
LENGTH = 0.15


def thermal_voltage(celsius):
    return 1.380649e-23 * (celsius + 273.15) / 1.602177e-19


def overdrive(beta, tail, vds=None):
    if vds is None:
        return math.sqrt(2 * tail / beta)
    return tail / (beta * vds) + vds / 2


def off_share(kp, width, tail, swing, celsius, vds=None):
    """Share of the tail left in the off device once the pair has switched."""
    beta = kp * width / LENGTH
    on = overdrive(beta, tail, vds)
    slope = SLOPE_FACTOR * thermal_voltage(celsius)
    threshold_current = SLOPE_FACTOR * beta * thermal_voltage(celsius) ** 2
    return threshold_current / tail * math.exp(-(swing - on) / slope)


def smallest_width(kp, tail, swing, celsius, vds=None):
    width = 1.0
    while off_share(kp, width, tail, swing, celsius, vds) > OFF_SHARE_LIMIT:
        width += 1.0
    return width


def main():
    units = round(TAIL_TARGET / UNIT_CURRENT)
    print(f"tail: {units} units of nfet_01v8 W=2 L=0.5, {units * UNIT_CURRENT * 1e3:.2f} mA nominal, "
          f"{TAIL_MEASURED * 1e3:.3f} mA at the tail's drain voltage")

    resistance = SWING_TARGET / TAIL_MEASURED
    length = round((resistance - RES_END) / RES_PER_UM, 2)
    drawn = RES_END + RES_PER_UM * length
    print(f"load: {resistance:.0f} ohm for {SWING_TARGET} V, res_high_po_0p35 L={length} ({drawn:.0f} ohm)")
    swings = {}
    for corner, (res, tail, _) in CORNERS.items():
        swings[corner] = drawn * res * TAIL_MEASURED * tail
        inside = SWING_LIMITS[0] <= swings[corner] <= SWING_LIMITS[1]
        print(f"  swing at {corner}: {swings[corner]:.3f} V{'' if inside else ', outside 0.35 V to 0.45 V'}")

    # worst case at ff_hot
    _, tail_factor, celsius = CORNERS["ff_hot"]
    tail = TAIL_MEASURED * tail_factor
    swing = swings["ff_hot"]
    width = smallest_width(KP_LVT, tail, swing, celsius)
    print(f"data pair: nfet_01v8_lvt W={width:g} L={LENGTH}, off share "
          f"{100 * off_share(KP_LVT, width, tail, swing, celsius):.2f}% at {swing:.3f} V and {celsius} C")
    select = smallest_width(KP_STD, tail, swing, celsius, SELECT_VDS)
    print(f"select pair: nfet_01v8 W={select:g} L={LENGTH} in triode at {SELECT_VDS} V, off share "
          f"{100 * off_share(KP_STD, select, tail, swing, celsius, SELECT_VDS):.2f}%")


if __name__ == "__main__":
    main()
