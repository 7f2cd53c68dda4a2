"""Texora model parameters from block bench figures."""

import math

T0 = 300.15                      # K, 27 C
BOLTZMANN_OVER_Q = 1.380649e-23 / 1.602176634e-19
CORE_TEMPS = (-40, -15, 10, 27, 60, 85)
LOOP_TEMPS = (-40, 27, 85)
SUPPLIES = (1.08, 1.32)          # V, for the line terms, at 27 C
BENCH_CURRENT = 1e-6             # A at 27 C, PTAT
CODES = (0, 16, 31)


class ModelError(ValueError):
    """Bench figures that give no model parameter."""


def label(celsius):
    return f"m{-celsius}" if celsius < 0 else f"{celsius}"


def supply_label(volts):
    return f"vdd{round(volts * 100)}"


def bench_current(celsius):
    """The diodes' bench current, PTAT."""
    return BENCH_CURRENT * (celsius + 273.15) / T0


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_Q * (celsius + 273.15)


def figure(figures, name):
    """One bench figure, which must be a finite number."""
    if name not in figures:
        raise ModelError(f"the block benches gave no {name}")
    value = figures[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"figure {name} is not a finite number: {value!r}")
    return float(value)


def quadratic(temps, values):
    """Return (c0, c1, c2) of c0 + c1 dT + c2 dT^2 about 27 C, least squares."""
    if len(temps) != len(values) or len(temps) < 3:
        raise ModelError("a quadratic needs three points or more")
    rows = [(1.0, t - 27.0, (t - 27.0) ** 2) for t in temps]
    normal = [[sum(r[i] * r[j] for r in rows) for j in range(3)] for i in range(3)]
    right = [sum(r[i] * v for r, v in zip(rows, values)) for i in range(3)]
    return tuple(solve(normal, right))


def solve(matrix, right):
    """Gaussian elimination with partial pivoting."""
    size = len(right)
    rows = [list(matrix[i]) + [right[i]] for i in range(size)]
    for col in range(size):
        pivot = max(range(col, size), key=lambda r: abs(rows[r][col]))
        if abs(rows[pivot][col]) < 1e-300:
            raise ModelError("singular fit")
        rows[col], rows[pivot] = rows[pivot], rows[col]
        for r in range(col + 1, size):
            factor = rows[r][col] / rows[col][col]
            rows[r] = [a - factor * b for a, b in zip(rows[r], rows[col])]
    result = [0.0] * size
    for r in reversed(range(size)):
        result[r] = (rows[r][size] - sum(rows[r][c] * result[c] for c in range(r + 1, size))) / rows[r][r]
    return result


def relative_tc(temps, values):
    """Return (value at 27 C, tc1, tc2) of value (1 + tc1 dT + tc2 dT^2)."""
    c0, c1, c2 = quadratic(temps, values)
    if c0 == 0:
        raise ModelError("a temperature coefficient of a zero value")
    return c0, c1 / c0, c2 / c0


def vbe_law(celsius, vbe0, vg, eta):
    """VBE at the PTAT bench current: vg - (vg - vbe0) T/T0 - eta VT ln(T/T0)."""
    ratio = (celsius + 273.15) / T0
    return vg - (vg - vbe0) * ratio - eta * thermal_voltage(celsius) * math.log(ratio)


def fit_vbe(temps, vbe):
    """Fit vg and eta to VBE at the PTAT bench current, holding VBE at 27 C.

    Returns (vbe0, vg, eta, worst residual)."""
    if 27 not in temps:
        raise ModelError("VBE needs a point at 27 C")
    vbe0 = vbe[temps.index(27)]
    rows, right = [], []
    for celsius, value in zip(temps, vbe):
        if celsius == 27:
            continue
        ratio = (celsius + 273.15) / T0
        rows.append((1 - ratio, -thermal_voltage(celsius) * math.log(ratio)))
        right.append(value - vbe0 * ratio)
    if len(rows) < 2:
        raise ModelError("VBE needs two points away from 27 C")
    normal = [[sum(r[i] * r[j] for r in rows) for j in range(2)] for i in range(2)]
    vector = [sum(r[i] * v for r, v in zip(rows, right)) for i in range(2)]
    vg, eta = solve(normal, vector)
    residual = max(abs(vbe_law(t, vbe0, vg, eta) - v) for t, v in zip(temps, vbe))
    return vbe0, vg, eta, residual


def ideality(temps, vbe, vbe_doubled):
    """Return (n at 27 C, its slope per K) from VBE at the bench current and twice it."""
    values = []
    for celsius, single, double in zip(temps, vbe, vbe_doubled):
        if double <= single:
            raise ModelError(f"VBE at twice the current is not above VBE at {celsius} C")
        values.append((double - single) / (thermal_voltage(celsius) * math.log(2)))
    if len(temps) < 2:
        raise ModelError("the ideality needs two temperatures or more")
    mean_t = sum(temps) / len(temps)
    mean_n = sum(values) / len(values)
    slope = sum((t - mean_t) * (v - mean_n) for t, v in zip(temps, values)) / sum((t - mean_t) ** 2 for t in temps)
    return mean_n + slope * (27.0 - mean_t), slope


def trim_law(r_code0, r_code16, r_code31):
    """Return (R0 at code 16, step per code, the law's miss at code 16 in steps)."""
    step = (r_code0 - r_code31) / 31
    if step <= 0:
        raise ModelError("R0 does not fall with the code")
    miss = (r_code0 - 16 * step - r_code16) / step
    return r_code16, step, miss


def parameters(figures, vdd0):
    """Model parameters, named as in the Verilog-A model, from the block benches' figures."""
    get = lambda name: figure(figures, name)
    params = {"vdd0": vdd0, "ib0": BENCH_CURRENT}
    labels = [label(t) for t in CORE_TEMPS]
    temps = list(CORE_TEMPS)

    # diodes
    for device in ("q1", "q8"):
        vbe = [get(f"{device}_vbe_{x}_mv") / 1000 for x in labels]
        doubled = [get(f"{device}_vbe2_{x}_mv") / 1000 for x in labels]
        vbe0, vg, eta, residual = fit_vbe(temps, vbe)
        n0, n_tc = ideality(temps, vbe, doubled)
        params.update({f"{device}_vbe0": vbe0, f"{device}_vg": vg, f"{device}_eta": eta,
                       f"{device}_n": n0, f"{device}_n_tc": n_tc})
        params[f"{device}_fit_mv"] = residual * 1000

    # resistors
    for name in ("r1a", "r1b", "r3"):
        value, tc1, tc2 = relative_tc(temps, [get(f"{name}_{x}_kohm") * 1e3 for x in labels])
        params.update({name: value, f"{name}_tc1": tc1, f"{name}_tc2": tc2})
    at_27 = {code: get(f"r0_c{code}_27_kohm") * 1e3 for code in CODES}
    r0, step, miss = trim_law(at_27[0], at_27[16], at_27[31])
    _, tc1, tc2 = relative_tc(temps, [get(f"r0_c16_{x}_kohm") * 1e3 for x in labels])
    params.update({"r0": r0, "r0_lsb": step, "r0_tc1": tc1, "r0_tc2": tc2, "r0_law_lsb": miss})

    # R1 against R3 sets the CTAT share of VBG; the unit counts fix it
    params["r1a_over_r3"] = params["r1a"] / params["r3"]

    # mirror, amplifier and buffer
    loop_labels = [label(t) for t in LOOP_TEMPS]
    low, high = SUPPLIES
    for name, scale in (("m2", 1.0), ("m3", 1.0), ("vos", 1e-3), ("vbuf", 1e-3)):
        unit = "_mv" if scale != 1.0 else ""
        values = [get(f"{name}_{x}{unit}") * scale for x in loop_labels]
        c0, c1, c2 = quadratic(list(LOOP_TEMPS), values)
        line = (get(f"{name}_{supply_label(high)}{unit}") - get(f"{name}_{supply_label(low)}{unit}")) * scale / (high - low)
        if name in ("m2", "m3"):
            params.update({name: c0, f"{name}_tc1": c1 / c0, f"{name}_tc2": c2 / c0, f"{name}_vdd": line})
        else:
            params.update({name: c0, f"{name}_tc1": c1, f"{name}_tc2": c2, f"{name}_vdd": line})
    return params


MODEL_KEYS = ("vdd0", "ib0", "q1_vbe0", "q1_vg", "q1_eta", "q1_n", "q1_n_tc", "q8_vbe0", "q8_vg", "q8_eta", "q8_n",
              "q8_n_tc", "r1a", "r1a_tc1", "r1a_tc2", "r1b", "r1b_tc1", "r1b_tc2", "r3", "r3_tc1", "r3_tc2", "r0",
              "r0_lsb", "r0_tc1", "r0_tc2", "m2", "m2_tc1", "m2_tc2", "m2_vdd", "m3", "m3_tc1", "m3_tc2", "m3_vdd",
              "vos", "vos_tc1", "vos_tc2", "vos_vdd", "vbuf", "vbuf_tc1", "vbuf_tc2", "vbuf_vdd")


def model_card(params, name="texora_model"):
    """A .model line for the Verilog-A model."""
    missing = [key for key in MODEL_KEYS if key not in params]
    if missing:
        raise ModelError("no model parameter " + ", ".join(missing))
    values = " ".join(f"{key}={params[key]:.10g}" for key in MODEL_KEYS)
    return f".model {name} texora {values}"
