# writes cells/cmp_array.sch; run from the project root

from pathlib import Path

# first stage of comparators 1 to 15 (um): width_n, length_n, fingers_n, width_p, length_p, fingers_p,
# then the span fingers: width_1, fingers_1, width_2, fingers_2, width_3, fingers_3, length_f
# each sets its threshold at x to 0.560 + 0.014 k V at tt, 27 C, a 1.40 V comparator rail and span
# code 1; the fingers move it by (8 - k) / 7 of -25, 20 and 35 mV at codes 0, 2 and 3
SIZES = [
    (40.32, 0.45, 16, 5.62, 0.6, 2, 4.6, 2, 5.84, 2, 5.92, 2, 0.6),
    (30.85, 0.5, 12, 7.55, 0.7, 3, 4.84, 2, 5.59, 2, 5.37, 2, 0.7),
    (25.04, 0.6, 10, 9.02, 0.7, 4, 4.13, 2, 4.34, 2, 4.22, 1, 0.7),
    (22.68, 0.7, 9, 11.29, 0.7, 5, 3.6, 2, 3.82, 1, 3.16, 1, 0.7),
    (19.38, 0.8, 8, 12.86, 0.7, 5, 2.85, 1, 2.6, 1, 2.07, 1, 0.7),
    (17.82, 0.8, 7, 15.99, 0.7, 7, 2.15, 1, 1.84, 1, 1.41, 1, 0.7),
    (15.96, 1, 6, 17.15, 0.7, 7, 2.56, 1, 2.1, 1, 1.52, 1, 1.4),
    (14.14, 1, 6, 19.94, 0.7, 8),
    (12.9, 1, 5, 23.88, 0.7, 10, 1.28, 1, 1.1, 1, 0.86, 1, 2),
    (13.54, 1, 5, 26.04, 0.6, 10, 1.58, 1, 1.43, 1, 1.18, 1, 1),
    (11.94, 1, 5, 29.1, 0.6, 12, 2.06, 1, 1.92, 1, 1.63, 1, 1),
    (10.47, 1.2, 4, 28.9, 0.6, 12, 2.38, 1, 2.31, 1, 2, 1, 1.2),
    (9.04, 1.2, 4, 31.8, 0.6, 13, 2.6, 1, 2.62, 1, 2.35, 1, 1.2),
    (7.67, 1.2, 3, 34.92, 0.6, 14, 2.74, 1, 2.85, 1, 2.64, 1, 1.2),
    (6.57, 1.2, 3, 38.1, 0.6, 15, 2.79, 1, 3.03, 1, 2.89, 1, 1.2),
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

    # comparators below mid-scale take PMOS fingers, those above NMOS fingers
    def instance(name, k, x, input_net, output_net, note):
        size = SIZES[k - 1]
        keys = ["width_n", "length_n", "fingers_n", "width_p", "length_p", "fingers_p"]
        symbol, bits = "cmp.sym", []
        if k != 8:
            keys += ["width_1", "fingers_1", "width_2", "fingers_2", "width_3", "fingers_3", "length_f"]
            symbol, bits = ("cmp_p.sym", ["span0_b", "span1_b"]) if k < 8 else ("cmp_n.sym", ["span0", "span1"])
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
