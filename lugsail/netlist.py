import re


class NetlistError(ValueError):
    pass


def subcircuits(text):
    """Map of subcircuit name to its element lines, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    cells = {}
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {words[1]}")
            current = words[1].lower()
            cells[current] = []
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
        elif current is not None:
            cells[current].append(words)
    if current is not None:
        raise NetlistError(f".subckt {current} has no .ends")
    return cells


def _instance_cell(words):
    names = [word for word in words[1:] if "=" not in word]
    if not names:
        raise NetlistError(f"instance {words[0]} names no cell")
    return names[-1].lower()


def device_count(cells, top):
    """Transistors (elements whose name starts with n) under top, instances expanded."""
    top = top.lower()
    if top not in cells:
        raise NetlistError(f"no subcircuit {top}")
    memo = {}

    def count(name, stack):
        if name in stack:
            raise NetlistError(f"{name} instantiates itself")
        if name in memo:
            return memo[name]
        total = 0
        for words in cells[name]:
            kind = words[0][0].lower()
            if kind == "n":
                total += 1
            elif kind == "x":
                child = _instance_cell(words)
                if child not in cells:
                    raise NetlistError(f"{name} instantiates unknown {child}")
                total += count(child, stack | {name})
        memo[name] = total
        return total

    return count(top, frozenset())


_ACCEPTED = re.compile(r"^Accepted timepoints\s*=\s*(\d+)", re.M)
_ANALYSIS = re.compile(r"^Transient analysis time\s*=\s*([0-9.eE+-]+)", re.M)


def run_statistics(log):
    """Accepted time points and transient CPU seconds from an ngspice 'rusage all' print."""
    accepted = _ACCEPTED.findall(log)
    seconds = _ANALYSIS.findall(log)
    if not accepted or not seconds:
        raise NetlistError("the log has no rusage figures")
    return int(accepted[-1]), float(seconds[-1])


_NUMBER = re.compile(r"^[0-9.]+(e[+-]?[0-9]+)?$", re.I)


def merge_parallel(text):
    """The netlist with the transistors of each subcircuit that share terminals, model and every
    parameter but nfin written as one transistor whose nfin is their sum, named after the first.

    BSIM-CMG scales every current, charge and noise source of a device by its fin count, so the merged
    device is the same circuit; a deck without offsets then evaluates about half as many devices. A
    deck with offsets is merged by lugsail.mismatch.offsets, which keeps each device's own draw."""
    statements = []
    for raw in text.splitlines():
        if raw.lstrip().startswith("+") and statements:
            statements[-1] += " " + raw.lstrip()[1:]
        else:
            statements.append(raw)
    lines = []
    groups = {}
    order = []

    def flush():
        for key in order:
            words, fins = groups[key]
            lines.append(" ".join([*words, f"nfin={fins:g}"]))
        groups.clear()
        order.clear()

    for statement in statements:
        body = statement.split("$", 1)[0].strip()
        words = body.split()
        if words and words[0].lower().startswith((".subckt", ".ends")):
            flush()
            lines.append(body)
            continue
        if not words or not re.match(r"^n", words[0], re.I) or len(words) < 6:
            lines.append(statement)
            continue
        fins = [word for word in words[6:] if word.lower().startswith("nfin=")]
        others = [word for word in words[6:] if not word.lower().startswith("nfin=")]
        count = fins[0].split("=", 1)[1] if len(fins) == 1 else "1" if not fins else None
        if count is None or not _NUMBER.match(count) or any("delvtrand" in word.lower() for word in others):
            flush()
            lines.append(statement)
            continue
        key = tuple(word.lower() for word in words[1:6]) + tuple(sorted(word.lower() for word in others))
        if key in groups:
            groups[key][1] += float(count)
        else:
            groups[key] = [words[:6] + others, float(count)]
            order.append(key)
    flush()
    return "\n".join(lines) + "\n"


_DRAW = re.compile(r"^delvtrand=\{(.+)\}$", re.I)


def load_stand_in(text, cell, name, nodes):
    """A subcircuit name, with the ports of cell, that keeps only the resistors and capacitors of cell
    whose two nodes lie in nodes, and, for every transistor of cell with a drawn offset, a 1e15 Ohm
    resistor that makes the same draw. Returns its text and the count of draws.

    It stands in for a cell that a deck needs only as a load. ngspice draws every agauss in netlist
    order, so the draws keep the offsets of every later instance as they are with the whole cell."""
    statements = []
    for raw in text.splitlines():
        if raw.lstrip().startswith("+") and statements:
            statements[-1] += " " + raw.lstrip()[1:]
        else:
            statements.append(raw)
    header, body, closed = None, [], False
    for statement in statements:
        words = statement.split("$", 1)[0].split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        inside = header is not None and not closed
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            if header is not None:
                raise NetlistError(f"two subcircuits {cell}")
            header = words
        elif inside and keyword == ".subckt":
            raise NetlistError(f"nested .subckt in {cell}")
        elif inside and keyword == ".ends":
            closed = True
        elif inside:
            body.append(words)
    if header is None:
        raise NetlistError(f"no subcircuit {cell}")
    if not closed:
        raise NetlistError(f".subckt {cell} has no .ends")
    ground = header[-1]
    lines = [" ".join([".subckt", name, *header[2:]])]
    draws = 0
    for words in body:
        kind = words[0][0].lower()
        if kind in "rc" and len(words) >= 4 and words[1] in nodes and words[2] in nodes:
            lines.append(" ".join(words))
        elif kind == "n":
            found = [match.group(1) for match in map(_DRAW.match, words[1:]) if match]
            if len(found) > 1:
                raise NetlistError(f"{words[0]} in {cell} draws twice")
            if found:
                lines.append(f"rdraw{draws} draw {ground} {{1e15*(1+{found[0]})}}")
                draws += 1
    lines.append(".ends")
    return "\n".join(lines) + "\n", draws
