#!/usr/bin/env python3

import math
import os
import re
from pathlib import Path

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
EPSILON_OX = 3.9 * 8.854e-12

NUMBER = r"[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/continuous")

# comparator targets
OFFSET_SIGMA = 0.8e-3
NOISE_SIGMA = 0.2e-3
SUPPLY_CURRENT = 0.5e-3
GAIN_MIN = 10
UNIT_CURRENT = 50e-6
TEMPERATURE = 300.15
SLOPE = 1.3
NOISE_BAND = 150e6


def kit_value(file, name):
    text = (KIT / file).read_text()
    match = re.search(rf"{re.escape(name)}\s*=\s*\{{?\s*({NUMBER})", text)
    if not match:
        raise SystemExit(f"{name} not found in {KIT / file}")
    return float(match[1])


def first_bin(device, name):
    text = (KIT / "models_fet.spice").read_text()
    start = text.index(f".subckt  sky130_fd_pr__{device}  ")
    return float(re.search(rf"\b{name}\s*=\s*({NUMBER})", text[start:])[1])


def nfet_first_bin(name):
    return first_bin("nfet_01v8", name)


def nfet_vth_sigma(avt, width, length):
    """Threshold sigma of one nfet_01v8, with the kit's geometry factors on its mismatch term."""
    factor = (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)
    return avt * factor / math.sqrt(width * length)


def gm_over_id(current, width, length, mobility_cox):
    """EKV interpolation from weak to strong inversion."""
    thermal = BOLTZMANN * TEMPERATURE / CHARGE
    specific = 2 * SLOPE * mobility_cox * thermal ** 2 * width / length
    inversion = current / specific
    return 2 / (SLOPE * thermal * (1 + math.sqrt(1 + 4 * inversion))), inversion


def high_po(width, length):
    """Body plus head of a res_high_po of the given width, in ohm."""
    sheet = kit_value("parameters_res_nom.spice", "sw_sky130_fd_pr__res_high_po_rs")
    return sheet * (length + 0.247) / width + 345.8312 / (width + 0.1558)


def high_po_length(width, resistance):
    sheet = kit_value("parameters_res_nom.spice", "sw_sky130_fd_pr__res_high_po_rs")
    return (resistance - 345.8312 / (width + 0.1558)) * width / sheet - 0.247


def main():
    avt_n = kit_value("models_global.spice", "sw_mm_vth0_sky130_fd_pr__nfet_01v8")
    avt_p = kit_value("models_global.spice", "sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt")
    ar_high = kit_value("models_global.spice", "sw_mm_sky130_fd_pr__res_high_po")
    mobility_cox = nfet_first_bin("u0") * EPSILON_OX / nfet_first_bin("toxe") * 1e6 * 1e-6
    four_kt = 4 * BOLTZMANN * TEMPERATURE

    print("kit: nfet_01v8 Avt %.3g mV um, pfet_01v8_lvt Avt %.3g mV um, res_high_po %.3g %% um, u0 Cox %.0f uA/V2"
          % (avt_n * 1e3, avt_p * 1e3, ar_high * 100, mobility_cox * 1e6))

    # preamp input offset budget
    share = {"stage 1 pair": 0.45e-3, "stage 1 loads": 0.12e-3, "stage 2": 0.17e-3, "latch": 0.15e-3}
    total = math.sqrt(sum(value ** 2 for value in share.values()))
    print("offset shares (mV): " + ", ".join(f"{name} {value * 1e3:.2f}" for name, value in share.items())
          + f", total {total * 1e3:.2f} of {OFFSET_SIGMA * 1e3:.1f}")

    # stage 1 pair in an even count of 10 um fingers
    length_1 = 0.5
    area_1 = (math.sqrt(2) * avt_n / share["stage 1 pair"]) ** 2
    width_1 = 20 * math.ceil(area_1 / length_1 / 20)
    sigma_pair_1 = math.sqrt(2) * nfet_vth_sigma(avt_n, width_1, length_1)
    current_1 = 4 * UNIT_CURRENT / 2
    ratio_1, inversion_1 = gm_over_id(current_1, width_1, length_1, mobility_cox)
    gm_1 = ratio_1 * current_1

    # 0.3 V load drop keeps the pair saturated at ff_hot
    drop_1 = 0.3
    load_1 = drop_1 / current_1
    rlength_1 = round(high_po_length(5.73, load_1))
    load_1 = high_po(5.73, rlength_1)
    gain_1 = gm_1 * load_1
    sigma_load_1 = math.sqrt(2) * ar_high / math.sqrt(5.73 * rlength_1) / ratio_1
    print(f"stage 1: pair W={width_1} L={length_1} (area for {share['stage 1 pair'] * 1e3:.2f} mV: {area_1:.0f} um2),"
          f" sigma {sigma_pair_1 * 1e3:.2f} mV, IC {inversion_1:.2f}, gm/Id {ratio_1:.1f}, gm {gm_1 * 1e3:.2f} mS")
    print(f"stage 1: loads res_high_po_5p73 L={rlength_1} ({load_1 / 1e3:.2f} kohm), sigma {sigma_load_1 * 1e3:.3f} mV,"
          f" gain {gain_1:.1f}")

    # stage 2 sits at vdd - 0.3 V, so a larger drop fits
    length_2 = 0.5
    share_2 = share["stage 2"] * gain_1
    area_2 = (math.sqrt(2) * avt_n / share_2) ** 2
    width_2 = 10 * math.ceil(area_2 / length_2 / 10)
    sigma_pair_2 = math.sqrt(2) * nfet_vth_sigma(avt_n, width_2, length_2)
    current_2 = 2 * UNIT_CURRENT / 2
    ratio_2, inversion_2 = gm_over_id(current_2, width_2, length_2, mobility_cox)
    gm_2 = ratio_2 * current_2
    drop_2 = 0.4
    rlength_2 = round(high_po_length(1.41, drop_2 / current_2))
    load_2 = high_po(1.41, rlength_2)
    gain_2 = gm_2 * load_2
    sigma_load_2 = math.sqrt(2) * ar_high / math.sqrt(1.41 * rlength_2) / ratio_2
    sigma_2 = math.hypot(sigma_pair_2, sigma_load_2) / gain_1
    print(f"stage 2: pair W={width_2} L={length_2} (area for {share_2 * 1e3:.2f} mV: {area_2:.1f} um2),"
          f" sigma {sigma_pair_2 * 1e3:.2f} mV, IC {inversion_2:.2f}, gm/Id {ratio_2:.1f}, gm {gm_2 * 1e3:.2f} mS")
    print(f"stage 2: loads res_high_po_1p41 L={rlength_2} ({load_2 / 1e3:.2f} kohm), gain {gain_2:.1f},"
          f" referred to the input {sigma_2 * 1e3:.3f} mV")

    gain = gain_1 * gain_2
    print(f"preamp gain {gain:.0f} (at least {GAIN_MIN})")

    # latch pairs, at latch input
    latch_input = math.sqrt(2) * nfet_vth_sigma(avt_n, 8, 0.5)
    latch_cross_n = math.sqrt(2) * nfet_vth_sigma(avt_n, 4, 0.5)
    latch_cross_p = math.sqrt(2) * avt_p / math.sqrt(12 * 0.5)
    latch = math.sqrt(latch_input ** 2 + latch_cross_n ** 2 + latch_cross_p ** 2)
    print(f"latch: input 8/0.5 {latch_input * 1e3:.1f} mV, cross nfet 4/0.5 {latch_cross_n * 1e3:.1f} mV,"
          f" cross lvt pfet 12/0.5 {latch_cross_p * 1e3:.1f} mV, referred to the input {latch / gain * 1e3:.3f} mV")

    offset = math.sqrt(sigma_pair_1 ** 2 + sigma_load_1 ** 2 + sigma_2 ** 2 + (latch / gain) ** 2)
    print(f"offset sigma {offset * 1e3:.2f} mV (at most {OFFSET_SIGMA * 1e3:.1f})")

    # input thermal noise, one-pole band
    gamma = 2 / 3
    density_1 = 2 * (four_kt * gamma / gm_1 + four_kt / (load_1 * gm_1 ** 2))
    density_2 = 2 * (four_kt * gamma / gm_2 + four_kt / (load_2 * gm_2 ** 2)) / gain_1 ** 2
    density = density_1 + density_2
    noise = math.sqrt(density * math.pi / 2 * NOISE_BAND)
    print(f"noise: {math.sqrt(density) * 1e9:.2f} nV/rtHz at the input, sigma {noise * 1e6:.0f} uV over a"
          f" {NOISE_BAND / 1e6:.0f} MHz pole (at most {NOISE_SIGMA * 1e6:.0f})")

    # isolation switch pole
    gate = 2 / 3 * EPSILON_OX / nfet_first_bin("toxe") * width_1 * length_1 * 1e-12
    mobility_cox_p = first_bin("pfet_01v8", "u0") * EPSILON_OX / first_bin("pfet_01v8", "toxe")
    overdrive = 1.75 - abs(first_bin("pfet_01v8", "vth0"))
    switch = 1 / (mobility_cox_p * 12 / 0.15 * overdrive)
    print(f"isolation: pfet 12/0.15 at {overdrive:.2f} V overdrive, {switch:.0f} ohm against {gate * 1e15:.0f} fF"
          f" of pair gate, pole at {1 / (2 * math.pi * switch * gate) / 1e9:.1f} GHz")

    current = 6 * UNIT_CURRENT
    print(f"static current {current * 1e3:.2f} mA (at most {SUPPLY_CURRENT * 1e3:.1f})")


if __name__ == "__main__":
    main()
