import math

from . import measure

def last_values(wave, names):
    """The last point of each of names in wave (columns by name, as read by measure.read_table). A missing
    column or a last value that is not a finite number is an error."""
    if "time" not in wave or len(wave["time"]) < 2:
        raise measure.MeasureError("the wave has no time points")
    values = {}
    for name in names:
        if name not in wave:
            raise measure.MeasureError(f"the wave has no column {name}")
        value = float(wave[name][-1])
        if not math.isfinite(value):
            raise measure.MeasureError(f"{name} ends at {value}")
        values[name] = value
    return values


def check_steady(wave, name, span, tolerance):
    """Refuse a column whose values over the last span of the run move by more than tolerance."""
    time = wave["time"]
    if time[-1] - time[0] < span:
        raise measure.MeasureError(f"the run is shorter than {span:.3g} s")
    recent = wave[name][time >= time[-1] - span]
    if not math.isfinite(float(recent.sum())):
        raise measure.MeasureError(f"{name} is not finite over the last {span:.3g} s")
    moved = float(recent.max() - recent.min())
    if moved > tolerance:
        raise measure.MeasureError(f"{name} moves by {moved:.4g} over the last {span:.3g} s")
    return moved


def drawn_ua(values, sources):
    """Current each group draws from the supply in microamperes, from the ngspice current of its source
    (negative while the source delivers), with sources mapping group to source name."""
    return {group: -values[f"i({source})"] * 1e6 for group, source in sources.items()}


def check_total(parts, total, share=1e-3, floor=1e-3):
    """Refuse group currents that do not add up to the supply's total within share of it (or floor uA,
    whichever is larger), or a total that is not positive."""
    if not total > 0:
        raise measure.MeasureError(f"the supply delivers {total:.6g} uA")
    summed = sum(parts.values())
    if abs(summed - total) > max(share * total, floor):
        raise measure.MeasureError(f"the groups draw {summed:.6g} uA of the supply's {total:.6g} uA")
    return summed


def check_held(phases, vdd):
    """Refuse a ring that is not in its held state, p0 to p3 below half the supply and p4 to p7 above.
    Whether they reach the rails is the current's business, so a ring that fights its holds passes."""
    for phase in range(8):
        value = phases[phase]
        high = phase >= 4
        if (value > vdd / 2) != high:
            raise measure.MeasureError(f"p{phase} at {value:.4f} V is not held {'high' if high else 'low'}")


def check_rails(nodes, vdd, share=0.1):
    """Refuse any node of nodes (name to volts) that sits more than share of the supply from both rails."""
    for node, value in nodes.items():
        if share * vdd < value < (1 - share) * vdd:
            raise measure.MeasureError(f"{node} at {value:.4f} V is between the rails")


def hold_node(text, top, net, volts, name="vstandby_held", ground="vss"):
    """text with a source that holds net of subcircuit top at volts, placed just before top's .ends.
    The net must already be used inside top."""
    lines = text.splitlines()
    heads = [index for index, line in enumerate(lines)
             if line.lower().split()[:2] == [".subckt", top.lower()]]
    if len(heads) != 1:
        raise measure.MeasureError(f"{len(heads)} definitions of {top}, not one")
    ends = [index for index in range(heads[0] + 1, len(lines)) if lines[index].lower().startswith(".ends")]
    if not ends:
        raise measure.MeasureError(f"{top} has no .ends")
    body = lines[heads[0] + 1:ends[0]]
    if not any(net.lower() in (word.lower() for word in line.split("$")[0].split()[1:]) for line in body):
        raise measure.MeasureError(f"{top} has no net {net}")
    return "\n".join([*lines[:ends[0]], f"{name} {net} {ground} {volts:g}", *lines[ends[0]:]])
