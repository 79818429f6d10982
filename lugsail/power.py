import numpy as np

from . import measure

# the filter shares the pump's supply, which feeds only its hold inverter
BLOCKS = {
    "bias": ("xbias",),
    "pfd": ("xpfd",),
    "pump": ("xcp", "xlpf"),
    "ring": ("xring",),
    "dividers": ("xdiv2", "xdiv678"),
    "outbuf": tuple(f"xout{phase}" for phase in range(8)),
    "dutydet": ("xduty",),
}
SPLIT_CELL = "pll_core_supplies"


def statements(text):
    """SPICE statements of text as word lists, with comments dropped and continuation lines joined."""
    joined = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise measure.MeasureError("continuation line with nothing before it")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [line.split() for line in joined]


def supply_net(group, supply="vdd"):
    return f"{supply}_{group}"


def split_supplies(text, blocks=None, top="pll_core", name=SPLIT_CELL, supply="vdd"):
    """The subcircuit top of text renamed name, with the supply of each group of blocks moved to a port
    of its own (vdd_<group>), appended to top's ports in the order of blocks.

    Every element of top that touches the supply must be in exactly one group, and every instance a
    group names must be in top, so no current can reach the supply around the groups."""
    blocks = BLOCKS if blocks is None else blocks
    owner = {}
    for group, instances in blocks.items():
        for instance in instances:
            if instance.lower() in owner:
                raise measure.MeasureError(f"{instance} is in groups {owner[instance.lower()]} and {group}")
            owner[instance.lower()] = group

    lines = statements(text)
    heads = [index for index, words in enumerate(lines)
             if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == top]
    if len(heads) != 1:
        raise measure.MeasureError(f"{len(heads)} definitions of {top}, not one")
    head = heads[0]
    ends = [index for index in range(head + 1, len(lines)) if lines[index][0].lower() == ".ends"]
    if not ends:
        raise measure.MeasureError(f"{top} has no .ends")
    ports = lines[head][2:]
    if supply not in [port.lower() for port in ports]:
        raise measure.MeasureError(f"{top} has no port {supply}")

    body = []
    placed = set()
    for words in lines[head + 1:ends[0]]:
        element = words[0].lower()
        taps = sum(word.lower() == supply for word in words[1:])
        if element in owner:
            if taps != 1:
                raise measure.MeasureError(f"{words[0]} touches {supply} {taps} times, not once")
            words = [supply_net(owner[element], supply) if word.lower() == supply else word for word in words]
            placed.add(element)
        elif taps:
            raise measure.MeasureError(f"{words[0]} touches {supply} and is in no group")
        body.append(" ".join(words))
    missing = sorted(set(owner) - placed)
    if missing:
        raise measure.MeasureError(f"not in {top}: {' '.join(missing)}")

    header = [name, *ports, *(supply_net(group, supply) for group in blocks)]
    wrapped = [" ".join(header[start:start + 12]) for start in range(0, len(header), 12)]
    return "\n".join([f".subckt {wrapped[0]}", *(f"+ {line}" for line in wrapped[1:]), *body, f".ends {name}"])


def reference_window(edges, settle, periods):
    """The first reference edge at or after settle and the edge periods later, so an average between
    them covers whole reference periods."""
    edges = measure.edge_train(edges, "reference")
    if periods < 1:
        raise measure.MeasureError("the window needs one reference period or more")
    later = edges[edges >= settle]
    if later.size < periods + 1:
        raise measure.MeasureError(f"{later.size} reference edges after {settle:.3e} s, {periods + 1} needed")
    return float(later[0]), float(later[periods])


def block_power(wave, sources, vdd, start, stop):
    """Average power of each group from the current of its own source (ngspice sign, negative while
    the source delivers) between start and stop, in watts."""
    if "time" not in wave:
        raise measure.MeasureError("the wave has no time column")
    powers = {}
    for group, source in sources.items():
        column = f"i({source})"
        if column not in wave:
            raise measure.MeasureError(f"the wave has no current {column}")
        powers[group] = measure.average_power(wave["time"], wave[column], vdd, start, stop)
    return powers


def check_total(powers, total, share=1e-3):
    """Refuse groups whose powers do not add up to the total within share of it."""
    parts = float(np.sum(list(powers.values())))
    if not (np.isfinite(parts) and np.isfinite(total)) or total <= 0:
        raise measure.MeasureError("the total power must be finite and positive")
    if abs(parts - total) > share * total:
        raise measure.MeasureError(f"the groups draw {parts:.6e} W of the supply's {total:.6e} W")
    return parts


def table(powers):
    """CSV text of the groups' powers in microwatts, with header block,power_uw and the total last."""
    rows = ["block,power_uw"]
    rows += [f"{group},{value * 1e6:.2f}" for group, value in powers.items()]
    rows.append(f"total,{sum(powers.values()) * 1e6:.2f}")
    return "\n".join(rows) + "\n"
