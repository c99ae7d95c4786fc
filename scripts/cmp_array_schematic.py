# writes cells/cmp_array.sch; run from the project root

from pathlib import Path

# first stage of comparators 1 to 15 (um): width_n, length_n, fingers_n, width_p, length_p, fingers_p,
# then the NMOS span fingers: width_1, fingers_1, width_2, fingers_2, width_3, fingers_3, length_f
# each sets its threshold at x to 0.560 + 0.014 k V at tt, 27 C, a 1.40 V comparator rail and span
# code 1; the fingers move it by (8 - k) / 7 of -25, 20 and 35 mV at codes 0, 2 and 3
SIZES = [
    (19.33, 0.45, 8, 10.04, 0.6, 4, 7.18, 3, 14.59, 6, 32.08, 13, 0.45),
    (17.29, 0.5, 7, 12.68, 0.7, 5, 5.2, 2, 9.86, 4, 19.76, 8, 0.5),
    (16.5, 0.6, 6, 13.96, 0.7, 6, 3.84, 2, 6.66, 3, 11.95, 5, 0.6),
    (15.88, 0.7, 6, 15.09, 0.7, 6, 2.65, 1, 4.41, 2, 7.21, 3, 0.7),
    (15.41, 0.8, 6, 16.17, 0.7, 6, 1.87, 1, 2.76, 1, 4.3, 2, 0.8),
    (15.7, 0.8, 6, 18.93, 0.7, 8, 1.28, 1, 1.77, 1, 2.44, 1, 0.8),
    (15.08, 1, 6, 18.66, 0.7, 7, 1.29, 1, 1.69, 1, 2.18, 1, 3),
    (14.14, 1, 6, 19.94, 0.7, 8),
    (12.9, 1, 5, 23.88, 0.7, 10, 1.29, 1, 1.1, 1, 0.86, 1, 2),
    (13.54, 1, 5, 26.04, 0.6, 10, 1.58, 1, 1.43, 1, 1.18, 1, 1),
    (11.94, 1, 5, 29.1, 0.6, 12, 2.05, 1, 1.92, 1, 1.63, 1, 1),
    (10.47, 1.2, 4, 28.9, 0.6, 12, 2.38, 1, 2.3, 1, 2.01, 1, 1.2),
    (9.04, 1.2, 4, 31.8, 0.6, 13, 2.6, 1, 2.62, 1, 2.34, 1, 1.2),
    (7.67, 1.2, 3, 34.92, 0.6, 14, 2.74, 1, 2.85, 1, 2.65, 1, 1.2),
    (6.57, 1.2, 3, 38.1, 0.6, 15, 2.8, 1, 3.02, 1, 2.89, 1, 1.2),
]
PITCH = 200


def number(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def schematic():
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "T {written by scripts/cmp_array_schematic.py} -240 -200 0 0 0.25 0.25 {}",
             "T {threshold at x, tt, 27 C, vcmp 1.40 V, span code 1} -240 -160 0 0 0.25 0.25 {}",
             "C {iopin.sym} -300 -80 0 0 {name=p1 lab=vcmp}",
             "C {iopin.sym} -300 -40 0 0 {name=p2 lab=vssa}",
             "C {ipin.sym} -280 0 0 0 {name=p3 lab=x}"]
    spans = ["span0", "span1", "span0_b", "span1_b"]
    lines += [f"C {{ipin.sym}} -280 {40 * (index + 1)} 0 0 {{name=p{index + 4} lab={net}}}"
              for index, net in enumerate(spans)]
    lines += [f"C {{opin.sym}} -300 {160 + 40 * k} 0 0 {{name=p{k + 7} lab=c{k}}}" for k in range(1, 16)]
    labels = 0

    def label(x, y, net, flip=0):
        nonlocal labels
        labels += 1
        return f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{labels} lab={net}}}"

    # Comparators below mid-scale take the complements, so their fingers turn off as the code
    # rises and their thresholds go up, while those above mid-scale gain fingers and go down.
    def instance(name, k, x, input_net, output_net, note):
        size = SIZES[k - 1]
        keys = ["width_n", "length_n", "fingers_n", "width_p", "length_p", "fingers_p"]
        symbol, bits = "cmp.sym", []
        if k != 8:
            keys += ["width_1", "fingers_1", "width_2", "fingers_2", "width_3", "fingers_3", "length_f"]
            symbol, bits = "cmp_span.sym", ["span0_b", "span1_b"] if k < 8 else ["span0", "span1"]
        values = " ".join(f"{key}={number(value)}" for key, value in zip(keys, size))
        block = [f"C {{{symbol}}} {x} 0 0 0 {{name={name} {values}}}",
                 label(x, -40, "vcmp", 1), label(x, 40, "vssa", 1), label(x - 40, 0, input_net),
                 label(x + 40, 0, output_net, 1), f"T {{{note}}} {x - 30} 60 0 0 0.2 0.2 {{}}"]
        if bits:
            block += [label(x - 40, 20, bits[0]), label(x - 40, -20, bits[1])]
        return block

    lines += instance("xdummy_low", 1, 0, "vssa", "dummy_low", "dummy, as c1")
    for k in range(1, 16):
        lines += instance(f"x{k}", k, k * PITCH, "x", f"c{k}", f"{0.560 + 0.014 * k:.3f} V")
    lines += instance("xdummy_high", 15, 16 * PITCH, "vssa", "dummy_high", "dummy, as c15")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    Path("cells/cmp_array.sch").write_text(schematic())
