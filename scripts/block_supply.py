"""Supply current of each block, read through a metered copy of the top cell."""

from dataclasses import dataclass

import numpy as np

from scripts import edges

SUPPLY = "vdd"
SUFFIX = "_metered"
BLOCKS = {                # subcircuit: the block whose current it counts to
    "xo_core": "core",
    "bias": "bias",
    "detector": "bias",
    "limiter_ref": "bias",
    "driver": "driver",
    "limiter": "limiters",
    "combiner": "combiner",
}
SUM_TOLERANCE = 1e-3      # blocks against the whole supply, relative


@dataclass
class MeteredTop:
    name: str             # subcircuit name of the copy
    text: str             # the copy and its metered subcircuits
    meters: dict          # meter source below the top instance: block


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def subcircuits(text):
    """Header tokens and body lines of each subcircuit in text, by lower-case name."""
    cells, name = {}, None
    for line in logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower() if tokens else ""
        if keyword == ".subckt":
            if name is not None or len(tokens) < 2:
                raise ValueError(f"bad or nested subcircuit header {line!r}")
            name = tokens[1].lower()
            cells[name] = (tokens, [])
        elif keyword == ".ends":
            if name is None:
                raise ValueError(".ends outside a subcircuit")
            name = None
        elif name is not None:
            cells[name][1].append(line)
    if name is not None:
        raise ValueError(f"subcircuit {name} has no .ends")
    return cells


def instance(tokens):
    """Nodes and lower-case subcircuit name of an instance line's tokens."""
    plain = [index for index, token in enumerate(tokens) if "=" not in token]
    if len(plain) < 2:
        raise ValueError(f"instance {' '.join(tokens)!r} names no subcircuit")
    return tokens[1:plain[-1]], tokens[plain[-1]].lower()


def metered_copy(text, top="eurythm"):
    """Copy of subcircuit top from text, with each block on a metered supply of its own.

    Every instance of a subcircuit in BLOCKS draws from its block's supply net,
    joined to the cell's vdd by a 0 V source, so the circuit is unchanged.
    Subcircuits that text defines are copied the same way, under the name with
    SUFFIX. Anything else on vdd, a block that is never instantiated, or a cell
    without a vdd port raises ValueError, so that a changed top cell cannot leave
    a block unmetered.
    """
    cells = subcircuits(text)
    copies, metered, found = [], {}, set()

    def meter(name):
        if name in metered:
            return metered[name]
        if name not in cells:
            raise ValueError(f"the netlist defines no subcircuit {name}")
        header, body = cells[name]
        ports = [token.lower() for token in header[2:] if "=" not in token]
        if SUPPLY not in ports:
            raise ValueError(f"subcircuit {name} has no {SUPPLY} port")

        lines = [" ".join([header[0], name + SUFFIX] + header[2:])]
        meters, own = {}, []
        for line in body:
            tokens = line.split()
            if not tokens or tokens[0].startswith("*"):
                lines.append(line)
                continue
            element = tokens[0].lower()
            on_supply = SUPPLY in [token.lower() for token in tokens[1:]]
            if element.startswith("x"):
                nodes, cell = instance(tokens)
                lowered = [node.lower() for node in nodes]

                # own subcircuit: its copy meters its blocks
                if cell in cells:
                    inner = [token.lower() for token in cells[cell][0][2:] if "=" not in token]
                    if on_supply and (lowered.count(SUPPLY) != 1 or SUPPLY not in inner
                                      or inner.index(SUPPLY) != lowered.index(SUPPLY)):
                        raise ValueError(f"{element} in {name} joins {SUPPLY} to"
                                         f" another port of {cell}")
                    for source, block in meter(cell).items():
                        meters[f"{element}.{source}"] = block
                    tokens[len(nodes) + 1] = cell + SUFFIX
                    lines.append(" ".join(tokens))
                    continue

                # block: onto its block's supply net
                if cell in BLOCKS:
                    if lowered.count(SUPPLY) != 1:
                        raise ValueError(f"{element} in {name} has {lowered.count(SUPPLY)}"
                                         f" {SUPPLY} nodes, one expected")
                    block = BLOCKS[cell]
                    tokens[1 + lowered.index(SUPPLY)] = f"{SUPPLY}_{block}"
                    lines.append(" ".join(tokens))
                    if block not in own:
                        own.append(block)
                    found.add(cell)
                    continue

            if on_supply:
                raise ValueError(f"{element} in {name} draws from {SUPPLY} outside the"
                                 f" known blocks {sorted(BLOCKS)}")
            lines.append(line)

        # One net a block rather than one an instance: a meter on each of the 22 instances
        # made the clock run about 7% slower, one on each of the five blocks within 2%.
        for block in own:
            lines.append(f"vmeter_{block} {SUPPLY} {SUPPLY}_{block} 0")
            meters[f"vmeter_{block}"] = block
        lines.append(f".ends {name}{SUFFIX}")
        copies.append("\n".join(lines))
        metered[name] = meters
        return meters

    meters = meter(top.lower())
    missing = sorted(set(BLOCKS) - found)
    if missing:
        raise ValueError(f"{top} holds no instance of {missing}")
    return MeteredTop(top.lower() + SUFFIX, "\n\n".join(copies) + "\n", meters)


def block_names():
    """The blocks in BLOCKS, each once, in its order."""
    return list(dict.fromkeys(BLOCKS.values()))


def checked(time, values, name):
    values = np.asarray(values, dtype=float)
    if values.shape != time.shape:
        raise edges.MeasurementError(f"{name} holds {values.size} points, the time {time.size}")
    if not np.all(np.isfinite(values)):
        raise edges.MeasurementError(f"{name} holds a value that is not finite")
    return values


def block_currents(time, total, currents, meters, low, high):
    """Mean current of each block over [low, high], in amperes.

    currents maps each meter source of meters to its current, positive into its
    block; total is the whole supply's current, drawn from vdd. The blocks must add
    up to the total, so that a block left out or counted twice fails.
    """
    time = np.asarray(time, dtype=float)
    missing = sorted(set(meters) - set(currents))
    if missing:
        raise edges.MeasurementError(f"the run lacks the supply meters {missing}")

    unmetered = [block for block in block_names() if block not in meters.values()]
    if unmetered:
        raise edges.MeasurementError(f"no meter reads the blocks {unmetered}")

    means = dict.fromkeys(block_names(), 0.0)
    for source, block in meters.items():
        means[block] += edges.mean_between(time, checked(time, currents[source], source), low, high)
    whole = edges.mean_between(time, checked(time, total, "the supply current"), low, high)

    added = sum(means.values())
    if not abs(added - whole) <= SUM_TOLERANCE * abs(whole):
        raise edges.MeasurementError(
            f"the blocks add up to {1e6 * added:.3f} uA, the supply draws {1e6 * whole:.3f} uA")
    return means
