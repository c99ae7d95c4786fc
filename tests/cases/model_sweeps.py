"""Generator of model_sweeps.txt, the synthetic sweep file beside it, which it wrote.

The corner has a divider of 20.5 + 0.18 t units on x with the rail on 10 units and a small injected
charge, a regulator of 1.204 to 1.597 V, and thresholds that sit exactly at 0.4 of the ideal
transition levels (1.400 + 0.035 k V) at span code 1 and rail code 20. There the ratio is exactly
0.4 at trim code 25. The end-point difference is a whole number of trim steps, so the calibration
lands within a code of rail code 20 on span code 1, and on offset code 25 or 26. Each span code
moves the rail code that restores the span by 18. Run it with
`python3 -m tests.cases.model_sweeps` from the project's root to write the file again.
"""

from pathlib import Path

import numpy as np

OUTPUT = Path(__file__).with_name("model_sweeps.txt")

UNITS_FIXED = 20.5
UNITS_STEP = 0.18
UNITS_RAIL = 10.0
UNITS_HALF = 0.05
INJECTED = -0.01  # units times volts
VREF = 1.2
VCMP_N0 = 1.204
VCMP_N31 = 1.597
VCMP_A = 1.30
VCMP_B = 1.50
RESTORED_AT = 20

MIDDLE = 0.672
STEP = 0.014
COMPARATORS = np.arange(1, 16)


def slope(k):
    return 0.215 + (k - 1) * (0.57 - 0.215) / 14


def vcmp(code):
    return VCMP_N0 + (VCMP_N31 - VCMP_N0) * code / 31


def spread(rail_code):
    """Spread factor at which the end thresholds' ratio to comparator 8 is ideal at rail_code."""
    ratio = (1.925 - 1.435) / 1.68
    per_volt = (slope(15) - slope(1) - ratio * slope(8)) / (14 * STEP)
    return 1.0 - (vcmp(rail_code) - vcmp(RESTORED_AT)) * per_volt


def threshold(k, rail_voltage, factor):
    return MIDDLE + factor * STEP * (k - 8) + slope(k) * (rail_voltage - vcmp(RESTORED_AT))


def x_of(units_charge, t):
    return units_charge / (UNITS_FIXED + UNITS_STEP * t)


def synthetic(restored_at=RESTORED_AT, span_step=18.0, vref=VREF, sigma=True, decision=0.0):
    """Sweep values of the corner, with the span at span code 1 restored at rail code restored_at.

    decision is the overdrive that each of comparators 1, 8 and 15 needs by the capture edge, which
    also moves every threshold up by as much.
    """
    values = {"vdd": 1.8, "temp": 27.0, "vref": vref, "clock_hz": 125e6, "vcmp_n0": VCMP_N0,
              "vcmp_n31": VCMP_N31, "vcmp_a": VCMP_A, "vcmp_b": VCMP_B,
              "noise_ktc_v": 12e-6, "noise_comparator_v": 250e-6,
              "decision_offset_k1": decision, "decision_offset_k8": decision, "decision_offset_k15": decision}
    for t in (0, 32, 63):
        for rail in (1.40, 1.96):
            values[f"x_rail_t{t}_v{round(100 * rail)}"] = x_of(UNITS_RAIL * rail + INJECTED, t)
        values[f"x_low_t{t}"] = x_of(12 * vref + INJECTED, t)
        values[f"x_high_t{t}"] = x_of(16 * vref + INJECTED, t)
        values[f"x_middle_t{t}"] = x_of((14 + UNITS_HALF) * vref + INJECTED, t)
    for span in range(4):
        factor = spread(restored_at + span_step * (span - 1))
        for side, rail_voltage in (("a", VCMP_A), ("b", VCMP_B)):
            for k in COMPARATORS:
                values[f"threshold_s{span}_{side}_k{k}"] = threshold(k, rail_voltage, factor)
    if sigma:
        for k in COMPARATORS:
            values[f"sigma_k{k}"] = 1.1e-3 + 0.03e-3 * abs(k - 8)
        values["sigma_samples"] = 30
    return values


def text(values):
    return "".join(f"{name} = {value:.6e}\n" for name, value in values.items())


def write(path, values):
    Path(path).write_text(text(values))


if __name__ == "__main__":
    write(OUTPUT, synthetic())
