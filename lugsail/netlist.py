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
