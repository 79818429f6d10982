from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_PERIOD = 4e-9
EDGE = 20e-12
NSEL = {12: (0, 0), 14: (1, 0), 16: (0, 1)}
TRIM_MIDDLE = 16
PRESET_BAND = 8


def level(bit):
    return "{vdd}" if bit else "0"


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def static(node, bit):
    return f"v_{node} {node} 0 {level(bit)}"


def reference_pwl(falls, vdd, stop, name="vref", node="ref", impedance=1e3):
    """A reference clock with real edges through a source impedance, falling (mid-swing) at the given times.

    It rises half a period after each fall and stays high before the first."""
    points = [(0.0, vdd)]
    half = EDGE / 2
    for fall in falls:
        points += [(fall - half, vdd), (fall + half, 0.0)]
        rise = fall + REFERENCE_PERIOD / 2
        if rise + half < stop:
            points += [(rise - half, 0.0), (rise + half, vdd)]
    text = " ".join(f"{t:.6e} {v:.4g}" for t, v in points)
    return f"{name} {node}_source 0 pwl({text})\nr{name} {node}_source {node} {impedance:g}"


def core(name="xcore", band=PRESET_BAND, n=16, trims=None, nets=None):
    """Instance of pll_core with static codes; nets maps a port to the bench net that drives it."""
    nets = dict(nets or {})
    trims = trims or [TRIM_MIDDLE] * 8
    ports = ["ref", "bias_en", "pump_en", "ring_en", "div_en", "hold", "preset", "rstb",
             "band0", "band1", "band2", "band3", "nsel0", "nsel1"]
    ports += [f"trim{phase}_{bit}" for phase in range(8) for bit in range(5)]
    ports += ["sel0", "sel1", "sel2", "sel3", "chop", "dclk"]
    ports += [f"out{phase}" for phase in range(8)] + ["wide", "dec", "ctrl", "fb", "tap", "vdd", "vss"]
    codes = {"bias_en": 1, "pump_en": 1, "ring_en": 1, "div_en": 1, "hold": 0, "preset": 0, "rstb": 1,
             "sel0": 0, "sel1": 0, "sel2": 0, "sel3": 0, "chop": 0}
    codes.update({f"band{bit}": value for bit, value in enumerate(bits(band, 4))})
    codes.update({"nsel0": NSEL[n][0], "nsel1": NSEL[n][1]})
    for phase, trim in enumerate(trims):
        codes.update({f"trim{phase}_{bit}": value for bit, value in enumerate(bits(trim, 5))})
    lines = []
    connect = []
    for port in ports:
        if port in nets:
            connect.append(nets[port])
        elif port in codes:
            connect.append("hi" if codes[port] else "lo")
        elif port == "vss":
            connect.append("0")
        else:
            connect.append(port)
    lines.append("vhi hi 0 {vdd}")
    lines.append("vlo lo 0 0")
    lines.append(f"{name} " + " ".join(connect) + " pll_core")
    lines += [f"cload{phase} out{phase} 0 20f" for phase in range(8)]
    return "\n".join(lines)


def include_core():
    return f'.include "{ROOT / "analog" / "pll_core.sp"}"'
