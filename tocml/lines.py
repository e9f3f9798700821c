"""The connection rule of line drivers and terminations, which every block netlist generator calls."""

DRIVER = "tocml_drv_1"
TERMINATION = "tocml_term_1"


class LineError(ValueError):
    pass


def nets_of(pins, pin):
    return [pins[name] for name in (pin.name, pin.complement) if name]


def check(instances, inputs, cells):
    """Refuse a netlist in which a termination is not on exactly one driver's output pair, or a
    driver's pair does not end in exactly one termination.

    instances are (master, name, {pin: net}), inputs the block's input nets, and cells {name: Cell}.
    A pair's nets may be exchanged, since that is an inversion."""
    sources = {}
    pairs = {}
    for master, name, pins in instances:
        for pin in cells[master].outputs:
            nets = nets_of(pins, pin)
            for net in nets:
                sources.setdefault(net, []).append((name, master))
            if master == DRIVER:
                pairs[name] = frozenset(nets)
    inputs = set(inputs)

    # each termination on one driver's pair and nothing else
    ends = {name: [] for name in pairs}
    for master, name, pins in instances:
        if master != TERMINATION:
            continue
        nets = [net for pin in cells[master].inputs for net in nets_of(pins, pin)]
        for net in nets:
            if net in inputs:
                raise LineError(
                    f"{name}: {TERMINATION} on the block input {net}; only a {DRIVER} may drive a termination, "
                    "never an off-chip source, whose current PDN cannot stop"
                )
            for source, kind in sources.get(net, []):
                if kind != DRIVER:
                    raise LineError(f"{name}: {TERMINATION} on {net}, an output of {source} ({kind}); only a {DRIVER} may drive a termination")
        drivers = [driver for driver, driven in pairs.items() if driven == frozenset(nets)]
        if not drivers:
            raise LineError(f"{name}: {TERMINATION} on {' and '.join(nets)}, which are not the output pair of one {DRIVER}")
        for driver in drivers:
            ends[driver].append(name)

    # each driver's pair ends in exactly one termination
    for driver, found in ends.items():
        shown = " and ".join(sorted(pairs[driver]))
        if not found:
            raise LineError(f"{driver}: the pair {shown} of {DRIVER} ends in no {TERMINATION}; it needs exactly one")
        if len(found) > 1:
            raise LineError(
                f"{driver}: the pair {shown} of {DRIVER} ends in {len(found)} terminations ({', '.join(found)}); it needs exactly one"
            )
