"""Hand checks on the extracted cells and the figures of the last signoff run, which make signoff runs after it."""

import json

import pytest

from benches import compare, runner
from tocml import characterise, liberty, library, ngspice

# the XOR2's delay against 0.69 R C

XOR2 = next(pair for pair in compare.PAIRS if pair.name == "xor2")


def xor2_bench(corner):
    """The slowest arc through A and through B, and the cell's current, from the figures that the compare bench
    wrote in this run."""
    path = compare.FIGURES / f"{corner}.json"
    found = json.loads(path.read_text())["pairs"]["xor2"]
    arcs = found["arcs_ps"]
    slowest = {pin: max(value for arc, value in arcs.items() if arc.split(": ")[1].startswith(f"{pin} ")) * 1e-12
               for pin in ("A", "B")}
    return slowest | {"current": found["static_ua"] * 1e-6}


def xor2_nodes(folder, corner):
    """Conductance and capacitance at 100 MHz of Y and Y_N of the extracted XOR2 with the bench's load, and
    of the common node of its branch that is off, held at A = B = 0, each in a copy of its own. The AC
    current goes into Y and out of Y_N, because the two move against each other."""
    settings = runner.corners()[corner]
    vdd = settings["vdd"]
    netlist = (compare.EXTRACTED / "tocml_xor2_1.spice").read_text() + "\n" + runner.schematic("tocml_bias_1")
    drive = characterise.rails(characterise.load_setup(compare.CONFIG), "A", vdd)
    order = compare.ports(netlist, XOR2.cell)
    bias = {"VBN": "vbn", "PDN": "pdn", "VDD": "vdd_bias", "VSS": "0"}
    lines = ["tocml_xor2_1 nodes at 100 MHz", f"vpdn pdn 0 {vdd}", f"vsupply_bias vdd_bias 0 {vdd}",
             f"xbias {' '.join(bias[port] for port in compare.ports(netlist, compare.BIAS))} {compare.BIAS}"]
    for name in ("out", "node"):
        held = compare.Copy(name, XOR2.cell, {"A": compare.LOW, "B": compare.LOW}, "A", (), ("Y", "Y_N"))
        lines += compare.copy_lines(held, order, vdd, drive, liberty.ramp_length(compare.SLEW))
    # B = 0 leaves the tail on the branch of node "other", and node "high" off
    lines += ["iac_y 0 out_y dc 0 ac 1", "iac_y_n 0 out_y_n dc 0 ac -1", "iac_high 0 x_node.high dc 0 ac 1"]
    lines += [".control", "op", "print v(x_node.high) v(x_node.other)", "ac lin 1 100meg 100meg"]
    for net, node, sign in (("y", "out_y", 1), ("y_n", "out_y_n", -1), ("high", "x_node.high", 1)):
        lines += [f"let {net}_g = real({sign} / v({node}))",
                  f"let {net}_c = imag({sign} / v({node})) / (2 * pi * 100e6)", f"print {net}_g {net}_c"]
    lines += [".endc", ".end"]
    header = runner.header(settings["process"], vdd, settings["temp"], settings["res"])
    log = ngspice.run(runner.compose("\n".join(lines) + "\n", netlist, header, {}), folder)
    return ngspice.values(log, ["y_g", "y_c", "y_n_g", "y_n_c", "high_c", "v(x_node.high)", "v(x_node.other)"])


@pytest.mark.extracted
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_xor2_delay_against_0p69_rc(tmp_path, corner):
    bench = xor2_bench(corner)
    nodes = xor2_nodes(tmp_path, corner)
    resistance = 1 / min(nodes["y_g"], nodes["y_n_g"])
    capacitance = max(nodes["y_c"], nodes["y_n_c"])
    hand = 0.69 * resistance * capacitance
    assert 2.5e3 < resistance < 3.5e3
    assert 10e-15 < capacitance < 60e-15

    # A switches the upper pairs alone. this gives 0.82 times 0.69 R C at both corners
    assert 0.6 < bench["A"] / hand < 1.2

    # B moves the tail to the other branch, whose common node must first fall by the step between the
    # two branches' nodes before Y moves, which 0.69 R C leaves out (B alone gives 1.70 and 1.75 times it).
    # with C step / I added this gives 1.02 at both corners
    step = nodes["v(x_node.high)"] - nodes["v(x_node.other)"]
    lower = hand + nodes["high_c"] * step / bench["current"]
    assert 0.75 < bench["B"] / lower < 1.35


# the buffer's tables from the run's Liberty against the decks that made the tables before

OLD_STEP = 4e-12
OLD_LOADS = (2e-15, 10e-15, 40e-15)
OLD_SLEWS = (20e-12, 60e-12, 200e-12)


def old_rows(folder, monkeypatch):
    """The buffer at tt as it was characterised before: a bias cell in every copy, the netlist as
    extracted, with every finger a device, one deck a slew with loads of 2, 10 and 40 fF, and steps of
    at most 4 ps. Returns {(slew, load, related, pin, edge): (delay, slew)}."""
    monkeypatch.setattr(characterise, "STEP", OLD_STEP)
    setup = characterise.load_setup()
    own = setup.for_cell("tocml_buf_1")
    corner = setup.corners["tt"]
    netlist = runner.ROOT / "build" / "extracted" / "tocml_buf_1.spice"
    found = characterise.plan(library.get("tocml_buf_1"), characterise.ports_of(netlist, "tocml_buf_1"), own.legal)
    others = (runner.ROOT / "build" / "extracted" / "tocml_bias_1.spice",)
    rows = {}
    for slew in OLD_SLEWS:
        stimulus, = characterise.stimuli(found)
        task = characterise.RowTask(own, found, corner, netlist, stimulus, slew, OLD_LOADS, others)
        timing, _ = task(folder)
        for (related, pin, edge), values in timing.items():
            for load, (delay, out, _) in zip(OLD_LOADS, values):
                rows[slew, load, related, pin, edge] = (delay, out)
    return rows


def new_rows(path):
    """The same points from a Liberty file, by its own indices."""
    group = liberty.read(path)
    cell = group.first("cell", "tocml_buf_1")
    rows = {}
    for pin in cell.all("pin"):
        for timing in pin.all("timing"):
            related = timing.attributes["related_pin"]
            for edge, delay_kind, slew_kind in (("rise", "cell_rise", "rise_transition"), ("fall", "cell_fall", "fall_transition")):
                slews, loads, delays = liberty.table(group, timing.first(delay_kind), f"{pin.name} {delay_kind}")
                _, _, outs = liberty.table(group, timing.first(slew_kind), f"{pin.name} {slew_kind}")
                for slew in OLD_SLEWS:
                    for load in OLD_LOADS:
                        row = slews.index(round(slew * 1e9, 6))
                        column = loads.index(round(load * 1e15, 6))
                        rows[slew, load, related, pin.name, edge] = (delays[row][column] * 1e-9, outs[row][column] * 1e-9)
    return rows


@pytest.mark.extracted
def test_buffer_table_against_the_old_decks(tmp_path, monkeypatch):
    new = new_rows(runner.ROOT / "build" / "views" / "lib" / "tocml_tt.lib")
    old = old_rows(tmp_path, monkeypatch)
    assert set(new) == set(old) and len(old) == 3 * 3 * 2 * 2 * 2
    worst = max(abs(new[key][part] - old[key][part]) / max(0.01 * old[key][part], 0.5e-12) for key in old for part in (0, 1))
    # the bias cell held by a source, the joined fingers and steps of 20 ps stay within 1 % or 0.5 ps
    assert worst <= 1.0, worst
