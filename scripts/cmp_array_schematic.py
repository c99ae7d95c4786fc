# writes cells/cmp_array.sch; run from the project root

from pathlib import Path

# first stage of comparators 1 to 15: width_n, length_n, fingers_n, width_p, length_p, fingers_p (um)
# each sets its threshold at x to 0.560 + 0.014 k V at tt, 27 C and a 1.40 V comparator rail
SIZES = [
    (40.32, 0.45, 14, 10.04, 0.6, 4),
    (30.85, 0.5, 10, 12.68, 0.7, 4),
    (25.04, 0.6, 8, 13.96, 0.7, 4),
    (22.68, 0.7, 8, 15.09, 0.7, 6),
    (19.38, 0.8, 6, 16.17, 0.7, 6),
    (17.82, 0.8, 6, 18.93, 0.7, 6),
    (15.96, 1, 6, 18.66, 0.7, 6),
    (14.14, 1, 4, 21.04, 0.7, 8),
    (12.94, 1, 4, 23.88, 0.7, 8),
    (14.04, 1, 4, 26.04, 0.6, 8),
    (13.16, 1, 4, 29.1, 0.6, 10),
    (12.32, 1.2, 4, 28.9, 0.6, 10),
    (10.98, 1.2, 4, 31.8, 0.6, 10),
    (10.12, 1.2, 4, 34.92, 0.6, 12),
    (8.49, 1.2, 2, 38.1, 0.6, 12),
]
PITCH = 200


def number(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def schematic():
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "T {written by scripts/cmp_array_schematic.py} -240 -200 0 0 0.25 0.25 {}",
             "T {threshold at x, tt, 27 C, vcmp 1.40 V} -240 -160 0 0 0.25 0.25 {}",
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

    def instance(name, x, input_net, output_net, size, note):
        width_n, length_n, fingers_n, width_p, length_p, fingers_p = size
        return [f"C {{cmp.sym}} {x} 0 0 0 {{name={name} width_n={number(width_n)} length_n={number(length_n)} "
                f"fingers_n={fingers_n} width_p={number(width_p)} length_p={number(length_p)} fingers_p={fingers_p}}}",
                label(x, -40, "vcmp", 1), label(x, 40, "vssa", 1), label(x - 40, 0, input_net),
                label(x + 40, 0, output_net, 1), f"T {{{note}}} {x - 30} 60 0 0 0.2 0.2 {{}}"]

    lines += instance("xdummy_low", 0, "vssa", "dummy_low", SIZES[0], "dummy, as c1")
    for k, size in enumerate(SIZES, start=1):
        lines += instance(f"x{k}", k * PITCH, "x", f"c{k}", size, f"{0.560 + 0.014 * k:.3f} V")
    lines += instance("xdummy_high", 16 * PITCH, "vssa", "dummy_high", SIZES[-1], "dummy, as c15")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    Path("cells/cmp_array.sch").write_text(schematic())
