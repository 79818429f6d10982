from pathlib import Path

from . import spice

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_PERIOD = 4e-9
EDGE = 20e-12
NSEL = {12: (0, 0), 14: (1, 0), 16: (0, 1)}
TRIM_MIDDLE = 16
PRESET_BAND = 9

# control window that the bias divider sets (vlo, vhi at tt)
WINDOW = (0.22, 0.48)

# stacked gates give ngspice no operating point at ff without a shunt
SHUNT = spice.SHUNT


def level(bit):
    return "{vdd}" if bit else "0"


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def static(node, bit):
    return f"v_{node} {node} 0 {level(bit)}"


def reference(first_fall, name="vref", node="ref", impedance=1e3):
    """The reference clock through a source impedance, falling (mid-swing) at first_fall and every period after.

    A tanh of a sine gives edges of about 20 ps and sets no breakpoints, whose corners stopped long runs
    with a time step too small. The 10 fF is the wire and pad the source drives, without which the source
    resistance and one gate make a node of under a femtosecond; 10 fF keeps the node slower than the step."""
    sharp = REFERENCE_PERIOD / (3.14159265 * EDGE)
    start = first_fall - REFERENCE_PERIOD / 2
    return "\n".join([
        f"b{name} {node}_source 0 v={{vdd*0.5*(1+tanh({sharp:.4g}*sin(6.283185307*(time-{start:.6e})/{REFERENCE_PERIOD:.6e})))}}",
        f"r{name} {node}_source {node} {impedance:g}",
        f"c{name} {node} 0 10f",
    ])


def step(name, node, time, edge=EDGE):
    """A logic line that rises from 0 to vdd at time with a tanh edge, which sets no breakpoint."""
    return f"b{name} {node} 0 v={{vdd*0.5*(1+tanh((time-{time:.6e})/{edge / 2:.4e}))}}"


def staircase(name, node, times, values, edge=EDGE):
    """A source that steps to values[i] at times[i] with tanh edges (times[0] is the start)."""
    terms = [f"{values[0]:g}"]
    for time, before, after in zip(times[1:], values, values[1:]):
        if after != before:
            terms.append(f"{after - before:g}*0.5*(1+tanh((time-{time:.6e})/{edge / 2:.4e}))")
    return f"b{name} {node} 0 v={{" + " + ".join(terms) + "}"


def core(name="xcore", band=PRESET_BAND, n=16, trims=None, nets=None, cell="pll_core", supplies=()):
    """Instance of pll_core with static codes; nets maps a port to the bench net that drives it.

    cell names a top with pll_core's ports followed by supplies, such as the top with a supply port
    for each block that lugsail.power writes."""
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
    # a run with uic takes an unlisted node as 0 V, so a capacitor to the supply would jump with it
    lines.append(f".ic v({nets.get('vdd', 'vdd')})={{vdd}} v(hi)={{vdd}} v(lo)=0")
    lines.append(f"{name} " + " ".join([*connect, *supplies, cell]))
    lines += [f"cload{phase} out{phase} 0 20f" for phase in range(8)]
    supply = nets.get("vdd", "vdd")
    lines += logic_input(nets.get("wide", "wide"), supply) + logic_input(nets.get("dec", "dec"), supply)
    return "\n".join(lines)


def logic_input(node, supply="vdd"):
    """One logic gate on node, as on the chip, with wire on its input and output.

    Left open, the detector's wide output had only its driver's drains, and at ff ngspice stopped
    where the wide latch cleared, reporting the first node of the deck (ref)."""
    return [
        f"N{node}_load_n {node}_load {node} 0 0 nmos_lvt l=20n nfin=2",
        f"N{node}_load_p {node}_load {node} {supply} {supply} pmos_lvt l=20n nfin=2",
        f"c{node}_wire {node} 0 {{cwire}}",
        f"c{node}_load {node}_load 0 {{cwire}}",
    ]


def include_core():
    return f'.include "{ROOT / "analog" / "pll_core.sp"}"'
