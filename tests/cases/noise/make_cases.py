"""Write the synthetic noise summaries, spectra and printed figures that tests/test_noise_split.py reads."""

import math
from pathlib import Path

FOLDER = Path(__file__).resolve().parent
CHARGE = 1.602176634e-19
NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
OTHER_SOURCES = ("id", "igb", "rbdb", "rs")
INPUT_GAIN = 5.57

# (scope, instance, model, total V rms, 1overf V rms)
DEVICES = [
    ("xdut", "xmg1_0", NFET, 1.3e-4, 1.0e-5),
    ("xdut", "xmgn1_dummy_1", NFET, 3.0e-8, 0.0),
    ("xdut", "xmn10_0", NFET, 5.0e-5, 2.0e-6),
    ("xdut", "xmn1_0", NFET, 1.6e-4, 1.5e-5),
    ("xdut", "xmn1_1", NFET, 1.6e-4, 1.5e-5),
    ("xdut", "xmn1_2", NFET, 1.6e-4, 1.5e-5),
    ("xdut", "xmp1_0_0", PFET, 6.0e-5, 9.0e-6),
    ("xdut", "xmp1_0_1", PFET, 6.0e-5, 9.0e-6),
    ("xdut", "xmp1_0_2", PFET, 6.0e-5, 9.0e-6),
    ("xdut", "xmp1_0_3", PFET, 6.0e-5, 9.0e-6),
    ("xdut", "xmp1_part0_dummy_0", PFET, 2.0e-8, 0.0),
    ("xdut", "xmvss_dummy", PFET, 1.0e-9, 0.0),
    (None, "xmr_0_0", PFET, 7.0e-6, 7.0e-7),
]
SQUARES = sum(total ** 2 for *_, total, _ in DEVICES)

# printed figures that go with the devices above
LOAD_PF = 1.0038
VL_V = 0.8673


def device_name(scope, instance, model):
    return ".".join(["m", *([scope] if scope else []), instance, f"m{model}"])


def summary(devices=DEVICES, total_square=SQUARES, skip=()):
    """Lines of `print all` on the integrated noise plot, input noise first as ngspice sorts them."""
    lines = []
    for prefix, gain in (("inoise_total", INPUT_GAIN), ("onoise_total", 1.0)):
        lines.append(f"{prefix} = {gain * math.sqrt(total_square):.6e}")
        for scope, instance, model, total, flicker in devices:
            name = f"{prefix}.{device_name(scope, instance, model)}"
            white = math.sqrt(total ** 2 - flicker ** 2)
            parts = [("", total), (".1overf", flicker), (".id", white)]
            parts += [(f".{source}", 0.0) for source in OTHER_SOURCES[1:]]
            lines += [f"{name}{suffix} = {gain * value:.6e}" for suffix, value in parts if name + suffix not in skip]
    return lines


def n_eff(total_square=SQUARES):
    return total_square * LOAD_PF * 1e-12 / (CHARGE * VL_V)


def figures(values, remark=None):
    """The tail of an fi deck log, with the figures the bench echoes."""
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "", "No. of Data Rows : 121",
             "No. of Data Rows : 1"]
    if remark:
        lines.append(remark)
    lines += [f"{name} = {value}" for name, value in values]
    return lines + ["Note: Simulation executed from .control section "]


def spectrum(entries, frequency=1e5):
    return [f"frequency = {frequency:.6e}", *(f"{name} = {value:.6e}" for name, value in entries)]


def write(name, lines):
    (FOLDER / name).write_text("\n".join(lines) + "\n")
    print(f"wrote {name}")


def main():
    # noise summaries
    write("split.txt", summary())
    for name, ratio in (("squares_short_0p4.txt", 0.996), ("squares_short_0p6.txt", 0.994),
                        ("squares_over_0p4.txt", 1.004), ("squares_over_0p6.txt", 1.006)):
        write(name, summary(total_square=SQUARES / ratio))

    # broken on the output total of MN1_1, file line 105
    good = summary()
    broken = good.index(f"onoise_total.{device_name('xdut', 'xmn1_1', NFET)} = 1.600000e-04")
    assert broken == 104
    garbled = good.copy()
    garbled[broken] = garbled[broken].replace("e-", "e-x", 1)
    write("garbled.txt", garbled)
    cut = good.copy()
    cut[broken] = cut[broken].split(" = ")[0]
    write("no_value.txt", cut)
    infinite = good.copy()
    infinite[broken] = infinite[broken].split(" = ")[0] + " = nan"
    write("not_finite.txt", infinite)
    write("twice.txt", good + [good[-1]])
    write("no_onoise_total.txt", [line for line in good if not line.startswith("onoise_total = ")])
    write("totals_only.txt", [line for line in good if line.split(" = ")[0] in ("inoise_total", "onoise_total")])
    flickerless = f"onoise_total.{device_name('xdut', 'xmn1_1', NFET)}.1overf"
    write("no_flicker.txt", summary(skip={flickerless}))
    write("no_device_total.txt", summary(skip={f"onoise_total.{device_name('xdut', 'xmp1_0_2', PFET)}"}))
    for name, instance in (("no_suffix.txt", "xmn1"), ("three_suffixes.txt", "xmn1_0_0_0"),
                           ("dummy_lookalike.txt", "xmn1_dummyx")):
        write(name, summary(DEVICES + [("xdut", instance, NFET, 1e-9, 0.0)], SQUARES + 1e-18))
    write("nested.txt", summary(DEVICES + [("xdut.xsub", "xmn1_0", NFET, 1e-9, 0.0)], SQUARES + 1e-18))
    write("resistor.txt", good + ["onoise_total_rload = 0.000000e+00"])
    (FOLDER / "empty.txt").write_text("\n\n")
    print("wrote empty.txt")

    # printed figures
    total_mv = 1e3 * math.sqrt(SQUARES)
    base = [("c_pf", LOAD_PF), ("vl_v", VL_V), ("vn_rms_mv", f"{total_mv:.6g}")]
    write("figures.txt", figures(base + [("n_eff", f"{n_eff():.6g}")]))
    for name, ratio in (("n_eff_low_0p4.txt", 1.004), ("n_eff_low_0p6.txt", 1.006),
                        ("n_eff_high_0p4.txt", 0.996), ("n_eff_high_0p6.txt", 0.994)):
        write(name, figures(base + [("n_eff", f"{n_eff() / ratio:.6g}")]))
    write("figures_no_vl.txt", figures([base[0], base[2], ("n_eff", f"{n_eff():.6g}")]))
    write("figures_no_corner.txt", figures([], "fi: no 1 kHz corner between 0.3 nA and 100 nA of I_ref, phase at 1 "
                                               "kHz -12.5 degrees"))
    write("figures_garbled.txt", figures([("c_pf", "1.00x38"), *base[1:], ("n_eff", f"{n_eff():.6g}")]))
    write("figures_zero_c.txt", figures([("c_pf", 0), *base[1:], ("n_eff", f"{n_eff():.6g}")]))
    write("figures_twice.txt", figures(base + [("n_eff", f"{n_eff():.6g}")] * 2))

    # single device at 1 nA: white drain noise of exactly 2 x 2qI, plus flicker
    white = math.sqrt(2 * 2 * CHARGE * 1e-9)
    flicker = 0.1 * white
    device = f"onoise.{device_name(None, 'xm1', NFET)}"
    write("spectrum_nfet.txt", spectrum([
        ("inoise_spectrum", 1.7e-7),
        (device, math.hypot(white, flicker)),
        (f"{device}.1overf", flicker),
        (f"{device}.id", white),
        ("onoise_spectrum", math.hypot(white, flicker)),
    ]))
    write("spectrum_no_flicker.txt", spectrum([(device, white), (f"{device}.id", white), ("onoise_spectrum", white)]))
    write("spectrum_10khz.txt", spectrum([(device, white), (f"{device}.1overf", 0.0), ("onoise_spectrum", white)],
                                         1e4))
    write("spectrum_flicker_above.txt", spectrum([(device, white), (f"{device}.1overf", 1.01 * white),
                                                  ("onoise_spectrum", white)]))
    resistor = 4 * 1.380649e-23 * 300.15 / 700e6
    write("spectrum_resistor.txt", spectrum([("inoise_spectrum", 1.0), ("onoise_r1", math.sqrt(resistor)),
                                             ("onoise_r1_1overf", 0.0), ("onoise_r1_thermal", math.sqrt(resistor)),
                                             ("onoise_spectrum", math.sqrt(resistor))]))
    write("device_1na.txt", figures([("drain_current", "1.0001e-09"), ("gate_source_v", "0.194612")]))


if __name__ == "__main__":
    main()
