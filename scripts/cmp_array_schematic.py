# writes cells/cmp_array.sch; run from the project root

from pathlib import Path

SIZES_FILE = Path("scripts/cmp_array_sizes.txt")


def read_sizes():
    sizes = []
    for line in SIZES_FILE.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if int(fields[0]) != len(sizes) + 1:
            raise SystemExit(f"{SIZES_FILE}: comparator {fields[0]} is out of order")
        sizes.append(tuple(float(field) for field in fields[1:] if field != "-"))
    if len(sizes) != 15:
        raise SystemExit(f"{SIZES_FILE}: {len(sizes)} comparators, not 15")
    return sizes


SIZES = read_sizes()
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
