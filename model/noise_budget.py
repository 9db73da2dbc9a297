import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

BAND = (10e3, 25e6)
GRID_POINTS = 2001
SOURCES = ("ring", "bias", "pump", "divider", "reference", "output")
LOOP_KEYS = ("kvco", "k", "i_main", "i_second", "r_bias", "c1", "c2", "ratio", "f_ref")


class BudgetError(ValueError):
    """Inputs the budget cannot use."""


# INPUT CHECKS
def number(table, key, positive=True):
    if key not in table:
        raise BudgetError(f"missing {key}")
    try:
        value = float(table[key])
    except (TypeError, ValueError):
        raise BudgetError(f"{key} is not a number ({table[key]!r})") from None
    if not math.isfinite(value) or (positive and value <= 0):
        raise BudgetError(f"{key} must be {'positive and ' if positive else ''}finite, not {value}")
    return value


def array(table, key, shape=None):
    if key not in table:
        raise BudgetError(f"missing {key}")
    try:
        values = np.asarray(table[key], dtype=float)
    except (TypeError, ValueError):
        raise BudgetError(f"{key} is not numeric") from None
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise BudgetError(f"{key} is empty or not finite")
    if np.any(values < 0) and key not in ("isf",):
        raise BudgetError(f"{key} holds a negative density")
    if shape is not None and values.shape != shape:
        raise BudgetError(f"{key} has shape {values.shape}, expected {shape}")
    return values


def spectrum(table, name):
    """A density on its own frequency grid, interpolated log-log when used."""
    if name not in table:
        raise BudgetError(f"missing source {name}")
    frequency = array(table[name], "frequency")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise BudgetError(f"{name}: frequencies must be positive and rising")
    density = array(table[name], "density", frequency.shape)
    return frequency, density


def on_grid(frequency, density, offsets):
    """Log-log interpolation of a density onto the offsets; the grid must span them."""
    if offsets[0] < frequency[0] * 0.999 or offsets[-1] > frequency[-1] * 1.001:
        raise BudgetError("a density does not span the integration band")
    floor = np.maximum(density, 1e-300)
    return np.exp(np.interp(np.log(offsets), np.log(frequency), np.log(floor)))


# FREE-RUNNING RING
def ring_phase_noise(offsets, ring):
    """Free-running phase noise S_phi (rad^2/Hz, one-sided) of the ring from each device's
    impulse sensitivity gamma(x) per unit charge and its noise current over the cycle.
    White:   S_phi = sum over devices of mean_x(gamma^2 * S_white(x)) / w^2
    Flicker: S_phi = sum over devices of mean_x(gamma * sqrt(S_flicker(x, f)))^2 / w^2
    The flicker term keeps only the cycle average of the effective sensitivity, because slow
    noise reaches the phase through it alone. Identical stages add in power."""
    stages = number(ring, "stages")
    frequency = array(ring, "frequency")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise BudgetError("ring: frequencies must be positive and rising")
    devices = ring.get("devices")
    if not devices:
        raise BudgetError("ring: no device")
    omega_squared = (2 * math.pi * offsets) ** 2
    white = np.zeros_like(offsets)
    flicker = np.zeros_like(offsets)
    for name, device in devices.items():
        gamma = array(device, "isf")
        phases = gamma.size
        if phases < 4:
            raise BudgetError(f"ring device {name}: fewer than four phases")
        thermal = array(device, "white", (phases,))
        slow = array(device, "flicker", (phases, frequency.size))
        white += np.mean(gamma ** 2 * thermal) / omega_squared
        slow_on_grid = np.array([on_grid(frequency, row, offsets) for row in slow])
        flicker += np.mean(gamma[:, None] * np.sqrt(slow_on_grid), axis=0) ** 2 / omega_squared
    return stages * white, stages * flicker


# LOOP
def loop_gain(offsets, loop):
    """Open-loop gain T of the type II loop, output phase over detector phase divided by N.
    The main pump charges C1 on vctrl; the second pump drives vbp through the bias output
    resistance with C2 on vbp. The ring sees vctrl with the weight 1 - k and vbp with k,
    and vbp follows vctrl through the same R_bias*C2 pole."""
    s = 2j * math.pi * offsets
    kv, k = loop["kvco"], loop["k"]
    vctrl = loop["i_main"] / (s * loop["c1"])
    vbp = (vctrl + loop["i_second"] * loop["r_bias"]) / (1 + s * loop["r_bias"] * loop["c2"])
    return kv * ((1 - k) * vctrl + k * vbp) / (s * loop["ratio"])


def main_pump_impedance(offsets, loop):
    s = 2j * math.pi * offsets
    k = loop["k"]
    vctrl = 1 / (s * loop["c1"])
    return (1 - k) * vctrl + k * vctrl / (1 + s * loop["r_bias"] * loop["c2"])


def second_pump_impedance(offsets, loop):
    s = 2j * math.pi * offsets
    return loop["k"] * loop["r_bias"] / (1 + s * loop["r_bias"] * loop["c2"])


def closed_loop(offsets, loop):
    """High-pass 1/(1+T) seen by noise inside the oscillator, low-pass T/(1+T) seen by the
    reference and the divider."""
    gain = loop_gain(offsets, loop)
    return 1 / (1 + gain), gain / (1 + gain)


def bandwidth_and_peaking(loop):
    grid = np.logspace(4, 9, 20001)
    _, low_pass = closed_loop(grid, loop)
    magnitude = 20 * np.log10(np.abs(low_pass))
    below = np.nonzero(magnitude < -3)[0]
    if below.size == 0:
        raise BudgetError("closed loop has no -3 dB point below 1 GHz")
    return float(grid[below[0]]), float(max(magnitude.max(), 0.0))


# SOURCES AT THE OUTPUT
def frequency_noise_to_phase(offsets, kvco, density):
    """Phase density from a control-voltage density through the oscillator gain:
    phi = 2*pi*Kv*v/s, so S_phi = (Kv/f)^2 * S_v."""
    return (kvco / offsets) ** 2 * density


def timing_to_phase(f_out, density):
    """Phase density at the output from a timing density (s^2/Hz)."""
    return (2 * math.pi * f_out) ** 2 * density


def output_phase_noise(offsets, inputs):
    """Each source's phase density at the output (rad^2/Hz) inside the locked loop."""
    loop = {key: number(inputs["loop"], key) for key in LOOP_KEYS if key != "k"}
    loop["k"] = number(inputs["loop"], "k")
    if loop["k"] > 1.5:
        raise BudgetError(f"vbp gain ratio k = {loop['k']} is not a ratio below 1.5")
    f_out = loop["ratio"] * loop["f_ref"]
    high_pass, low_pass = closed_loop(offsets, loop)
    loop_high = np.abs(high_pass) ** 2
    loop_low = np.abs(low_pass) ** 2

    white, flicker = ring_phase_noise(offsets, inputs["ring"])
    bias = on_grid(*spectrum(inputs, "bias"), offsets)
    main = on_grid(*spectrum(inputs, "pump_main"), offsets)
    second = on_grid(*spectrum(inputs, "pump_second"), offsets)
    main_impedance = np.abs(main_pump_impedance(offsets, loop)) ** 2
    second_impedance = np.abs(second_pump_impedance(offsets, loop)) ** 2

    sources = {
        "ring": (white + flicker) * loop_high,
        "bias": frequency_noise_to_phase(offsets, loop["kvco"], bias) * loop_high,
        "pump": frequency_noise_to_phase(offsets, loop["kvco"],
                                         main * main_impedance + second * second_impedance) * loop_high,
        "divider": timing_to_phase(f_out, on_grid(*spectrum(inputs, "divider"), offsets)) * loop_low,
        "reference": timing_to_phase(f_out, on_grid(*spectrum(inputs, "reference"), offsets)) * loop_low,
        "output": timing_to_phase(f_out, on_grid(*spectrum(inputs, "output"), offsets)),
    }
    free_running = {"ring_white": white, "ring_flicker": flicker,
                    "bias": frequency_noise_to_phase(offsets, loop["kvco"], bias)}
    return sources, free_running, f_out


# INTEGRATION
def integrate(offsets, density):
    """Trapezoid rule over the offsets."""
    return float(np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(offsets)))


def rms_jitter(offsets, density, f_out):
    """Integrated jitter in seconds from a one-sided phase density over the offsets."""
    return math.sqrt(integrate(offsets, density)) / (2 * math.pi * f_out)


def band_grid(band=BAND, points=GRID_POINTS):
    return np.logspace(math.log10(band[0]), math.log10(band[1]), points)


def budget(inputs, band=BAND):
    offsets = band_grid(band)
    sources, free_running, f_out = output_phase_noise(offsets, inputs)
    total = sum(sources.values())
    power = integrate(offsets, total)
    shares = {name: 100 * integrate(offsets, density) / power for name, density in sources.items()}
    return {
        "offsets": offsets,
        "sources": sources,
        "free_running": free_running,
        "total": total,
        "jitter_s": rms_jitter(offsets, total, f_out),
        "shares_pct": shares,
        "f_out": f_out,
    }


def single_sideband_dbc(density):
    """L(f) in dBc/Hz from a one-sided phase density."""
    return 10 * np.log10(np.maximum(density, 1e-300) / 2)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"missing budget input {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BudgetError(f"garbled budget input {path}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase noise budget from the noise bench's inputs")
    parser.add_argument("inputs", help="noise_inputs.json written by the noise bench")
    arguments = parser.parse_args(argv)
    try:
        result = budget(load(arguments.inputs))
    except BudgetError as error:
        print(f"budget error: {error}", file=sys.stderr)
        return 1
    print(f"jitter_ps = {result['jitter_s'] * 1e12:.4g}")
    for name, share in result["shares_pct"].items():
        print(f"share_{name}_pct = {share:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
