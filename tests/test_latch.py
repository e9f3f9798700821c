import importlib
import re
from pathlib import Path

import numpy as np
import pytest

from tocml import characterise as ch
from tocml import liberty
from tocml.cell import Cell, Pin

CASES = Path(__file__).parent / "cases"
SETUP = ch.load_setup()
OWN = SETUP.for_cell("tocml_dlat_1")
# the latch's decks hold VBN by a source, with the bias cell left out of the fixture
HELD = ch.held(OWN, ["D", "D_N", "CLK", "CLK_N", "Q", "Q_N", "VBN", "PDN", "VDD", "VSS"], {"tocml_bias_1"})
TT = SETUP.corners["tt"]
PS = 1e-12


def latch():
    return importlib.import_module("cells.dlat").describe()


def planned():
    cell = latch()
    return ch.plan(cell, cell.ports, OWN.legal)


# what a latch does

def test_latch_is_transparent_while_its_enable_is_high():
    found = planned()
    assert (found.inputs, found.outputs, found.latch) == (["D", "CLK"], ["Q"], {"enable": "CLK", "data_in": "D"})
    assert ch.outputs_of(found, (1, 1), held=0) == {"Q": 1, "Q_N": 0}
    assert ch.outputs_of(found, (0, 1), held=1) == {"Q": 0, "Q_N": 1}
    assert ch.outputs_of(found, (1, 0), held=0) == {"Q": 0, "Q_N": 1}
    assert ch.outputs_of(found, (0, 0), held=1) == {"Q": 1, "Q_N": 0}


def test_only_the_data_has_a_combinational_stimulus():
    assert ch.stimuli(planned()) == [ch.Stimulus("D", (("CLK", 1),))]


def test_closed_states_hold_either_value():
    found = planned()
    states = ch.static_states(found)
    assert states == [((0, 0), 0), ((0, 0), 1), ((0, 1), None), ((1, 0), 0), ((1, 0), 1), ((1, 1), None)]
    assert [ch.when(found, vector, held) for vector, held in states] == [
        "!D & !CLK & !Q", "!D & !CLK & Q", "!D & CLK", "D & !CLK & !Q", "D & !CLK & Q", "D & CLK"
    ]


def test_transparent_function_puts_the_data_for_the_state():
    found = planned()
    assert ch.transparent(found, liberty.parse("IQ")) == ("name", "D")
    assert ch.transparent(found, liberty.parse("IQN")) == ("not", ("name", "D"))
    assert liberty.sense(ch.transparent(found, liberty.parse("IQN")), "D") == "negative_unate"


def test_latch_with_a_third_input_fails():
    cell = latch()
    pins = cell.pins + [Pin("R", "input", "R_N")]
    other = Cell(cell.name, cell.sites, [], pins, cell.function, latch=cell.latch)
    with pytest.raises(ch.CharacterisationError, match="only inputs"):
        ch.plan(other, other.ports, "1")


def test_function_naming_the_state_outside_a_latch_fails():
    pins = [Pin("A", "input", "A_N"), Pin("Y", "output", "Y_N")]
    cell = Cell("tocml_odd_1", 1, [], pins, {"Y": "IQ"})
    with pytest.raises(ch.CharacterisationError, match="names IQ"):
        ch.plan(cell, cell.ports, "1")


# input edges

def crossing(points, level, rising):
    times = np.array([at for at, _ in points])
    values = np.array([value for _, value in points])
    return ch.crossings(times, values, level, rising)


def test_ramps_are_centred_on_their_times():
    points = ch.logic_points(1, [(300 * PS, 0), (900 * PS, 1)], 100 * PS, 2e-9)
    assert points == [(0.0, 1.0), (250 * PS, 1.0), (350 * PS, 0.0), (850 * PS, 0.0), (950 * PS, 1.0), (2e-9, 1.0)]
    assert crossing(points, 0.5, False) == pytest.approx([300 * PS])
    assert crossing(points, 0.5, True) == pytest.approx([900 * PS])


@pytest.mark.parametrize("width", [100e-12, 99e-12, 40e-12, 1e-12])
def test_pulse_keeps_its_width_at_half_swing_when_narrower_than_its_ramps(width):
    points = ch.logic_points(0, [(500 * PS, 1), (500 * PS + width, 0)], 100 * PS, 2e-9)
    assert crossing(points, 0.5, True) == pytest.approx([500 * PS])
    assert crossing(points, 0.5, False) == pytest.approx([500 * PS + width])
    assert max(share for _, share in points) == pytest.approx(min(1.0, 0.5 + width / 200e-12))


@pytest.mark.parametrize("moves", [[(500e-12, 1), (500e-12, 0)], [(500e-12, 1), (450e-12, 0)], [(500e-12, 1), (520e-12, 1)]])
def test_ramps_that_form_no_pulse_fail(moves):
    with pytest.raises(ch.CharacterisationError, match="do not form a pulse"):
        ch.logic_points(0, moves, 100e-12, 2e-9)


def test_ramp_past_the_end_fails():
    with pytest.raises(ch.CharacterisationError, match="after the run's end"):
        ch.logic_points(0, [(1.96e-9, 1)], 100e-12, 2e-9)


def test_complement_mirrors_its_pin_within_its_own_levels():
    found = planned()
    waves = ch.pin_waves(OWN, found, {"CLK": [(0.0, 1.0), (1e-9, 0.25)]}, 1.2)
    assert waves["CLK"] == [(0.0, pytest.approx(1.2)), (1e-9, pytest.approx(1.0125))]
    assert waves["CLK_N"] == [(0.0, pytest.approx(0.95)), (1e-9, pytest.approx(1.1375))]


def test_bias_sources_take_the_place_of_the_fixture():
    found = planned()
    assert ch.open_ports(OWN, found) == ["VBN"]
    lines = ch.copy_lines(ch.held(OWN, found.ports, {"tocml_bias_1"}), found, TT, 1, {}, 2e-15, {"VBN": 0.596})
    assert "vvbn_1 vbn_1 0 0.596" in lines and "vpdn_1 pdn_1 0 1.2" in lines
    assert not any(line.startswith(("xbias", "ebias")) for line in lines)
    assert any(line.startswith("xbias_1 ") for line in ch.copy_lines(OWN, found, TT, 1, {}, 2e-15))


def test_clock_deck_brings_each_copy_to_the_other_value_before_the_enable_rises():
    found = planned()
    held = ch.held(OWN, found.ports, {"tocml_bias_1"})
    deck, line, copies = ch.clock_deck(held, found, TT, Path("/dlat.spice"), 60e-12, (2e-15, 10e-15), {"VBN": 0.6}, "clock")
    assert copies == [(1, 2e-15), (1, 10e-15), (0, 2e-15), (0, 10e-15)]
    assert "xbias" not in deck and "vvbn_3 vbn_3 0 0.6" in deck
    sources = dict(re.findall(r"^v(\w+) \S+ 0 pwl\(([^)]*)\)$", deck, re.M))
    clock = [float(word) for word in sources["clk_0"].split()]
    data = [float(word) for word in sources["d_0"].split()]
    closing, opening = crossing(list(zip(clock[::2], clock[1::2])), 1.075, False), crossing(list(zip(clock[::2], clock[1::2])), 1.075, True)
    moving = crossing(list(zip(data[::2], data[1::2])), 1.075, True)
    ramp = liberty.ramp_length(60e-12)
    assert moving[0] - closing[0] == pytest.approx(ramp + ch.QUIET)
    assert opening[0] - moving[0] == pytest.approx(ramp + ch.QUIET)
    assert line.window(0)[0] == pytest.approx(opening[0] - ramp / 2 - ch.GUARD)
    assert [float(word) for word in sources["d_2"].split()][1] == pytest.approx(1.2)


def test_static_deck_of_a_latch_holds_each_value_through_its_inputs():
    found = planned()
    states = ch.static_states(found)
    deck, currents, end = ch.static_deck(HELD, found, TT, Path("/dlat.spice"), [v for v, _ in states], (), [h for _, h in states], {"VBN": 0.6})
    assert end is not None and "\ntran " in deck and "\nop\n" not in deck
    sources = dict(re.findall(r"^v(\w+) \S+ 0 pwl\(([^)]*)\)$", deck, re.M))
    # D at 0 holding 1: the enable falls with D at 1, then D falls
    assert [float(word) for word in sources["clk_1"].split()][1::2][:3] == pytest.approx([1.2, 1.2, 0.95])
    assert [float(word) for word in sources["d_1"].split()][1::2] == pytest.approx([1.2, 1.2, 0.95, 0.95])
    # transparent copies stand still, and every source is counted at its final level
    assert set(float(word) for word in sources["clk_2"].split()[1::2]) == {1.2}
    assert currents[1]["i(vd_1)"] == pytest.approx(0.95) and currents[1]["i(vclk_1)"] == pytest.approx(0.95)


# reading the held value

NAMES = ch.trial_probes(planned(), 3)
# three copies of a capture trial at tt that store 1: D leads the closing edge by 40, 53 and 80 ps,
# each judged JUDGE after its last edge; the second is held just past the level of a 1 on Q_N
JUDGED = (1.19e-9, 1.203e-9, 1.23e-9)


def recorded():
    return ch.read_waves(CASES / "latch_capture.txt", NAMES, max(JUDGED))


# the first two copies end with Q low, but Q rose by 44 % and 50 % of its swing on the way, which the
# arcs check of signoff takes as disturbed from half of the swing
@pytest.mark.parametrize(("copy", "stored", "answer"), [(0, 1, None), (1, 1, None), (2, 1, True), (0, 0, True), (2, 0, None)])
def test_held_value_is_read_at_the_output_levels(copy, stored, answer):
    assert ch.holds(OWN, planned(), TT, recorded(), copy, JUDGED[copy], stored) is answer


def test_output_still_moving_holds_neither_value():
    assert ch.holds(OWN, planned(), TT, recorded(), 1, JUDGED[1] - 0.5e-9, 1) is None


@pytest.mark.parametrize(("rise", "fall", "answer"), [(0.39, 0.0, False), (0.0, 0.39, False), (0.41, 0.0, None), (0.0, 0.41, None)])
def test_kept_value_with_an_excursion_just_past_its_bound(rise, fall, answer):
    """Q starts low and Q_N high, 0.3 V apart; one of them moves by a share of that and back."""
    low, high = 0.9, 1.2
    times = np.array([0.0, 0.5e-9, 1e-9, 1.5e-9])
    data = {"time": times, "v(q_0)": np.array([low, low + 0.3 * rise, low, low]),
            "v(q_n_0)": np.array([high, high - 0.3 * fall, high, high])}
    assert ch.holds(OWN, planned(), TT, data, 0, 1.5e-9, 1) is answer


def test_excursion_after_the_judged_time_is_not_counted():
    times = np.array([0.0, 1e-9, 1.5e-9])
    data = {"time": times, "v(q_0)": np.array([0.9, 0.9, 1.1]), "v(q_n_0)": np.array([1.2, 1.2, 1.2])}
    assert ch.holds(OWN, planned(), TT, data, 0, 1e-9, 1) is False


@pytest.mark.parametrize(("high", "answer"), [(1.1501, True), (1.1499, None)])
def test_held_value_just_past_its_level(high, answer):
    data = {"time": np.array([0.0, 1e-9]), "v(q_0)": np.array([high, high]), "v(q_n_0)": np.array([0.9, 0.9])}
    assert ch.holds(OWN, planned(), TT, data, 0, 1e-9, 1) is answer


@pytest.mark.parametrize("name", ["wave_garbled.txt", "absent.txt", "wave_rise.txt"])
def test_garbled_or_missing_sweep_output_fails(name):
    with pytest.raises(ch.MeasurementError):
        ch.read_waves(CASES / name, NAMES, max(JUDGED))


# the search

def threshold(at, stored_above=True, neither=0.0):
    """Answers of a trial that stores at and above at (or below it), with none in the neither just short of it."""
    def answer(value):
        inside = value >= at if stored_above else value <= at
        short = (at - neither <= value < at) if stored_above else (at < value <= at + neither)
        return None if short else inside

    return answer


def run_search(found, answer):
    """Drives a search to its end, counting the rounds."""
    rounds, values = 0, next(found)
    while True:
        rounds += 1
        try:
            values = found.send([answer(value) for value in values])
        except StopIteration as stop:
            return stop.value, rounds


@pytest.mark.parametrize("copies", [1, 2, 5])
def test_search_finds_a_known_boundary(copies):
    (kept, stored), _ = run_search(ch.search(-300e-12, 500e-12, copies=copies), threshold(61.3e-12))
    assert kept < 61.3e-12 <= stored
    assert stored - kept <= ch.RESOLUTION * (1 + 1e-9)


def test_search_finds_a_boundary_that_stores_below_it():
    (kept, stored), _ = run_search(ch.search(0.0, 400e-12), threshold(104.7e-12, stored_above=False))
    assert stored <= 104.7e-12 < kept
    assert kept - stored <= ch.RESOLUTION * (1 + 1e-9)


@pytest.mark.parametrize("stored_above", [True, False])
def test_search_brackets_both_edges_of_a_region_that_holds_neither(stored_above):
    answer = threshold(50e-12, stored_above, neither=6e-12)
    (kept, stored), _ = run_search(ch.search(-300e-12, 500e-12), answer)
    edge = 44e-12 if stored_above else 56e-12
    assert answer(stored) is True and answer(kept) is False
    assert abs(stored - 50e-12) <= ch.RESOLUTION and abs(kept - edge) <= ch.RESOLUTION


@pytest.mark.parametrize("neither", [6e-12, 40e-12])
def test_both_edges_of_a_region_that_holds_neither_are_narrowed_together(neither):
    _, plain = run_search(ch.search(-300e-12, 500e-12), threshold(50e-12))
    (kept, stored), rounds = run_search(ch.search(-300e-12, 500e-12), threshold(50e-12, neither=neither))
    assert abs(kept - (50e-12 - neither)) <= ch.RESOLUTION and abs(stored - 50e-12) <= ch.RESOLUTION
    assert rounds == plain


@pytest.mark.parametrize(("resolution", "rounds"), [(1e-12, 3), (0.999e-12, 4)])
def test_search_stops_at_its_resolution_and_not_just_past_it(resolution, rounds):
    (kept, stored), count = run_search(ch.search(0.0, 4e-12, resolution=resolution), threshold(2.5e-12))
    assert count == rounds
    assert (kept, stored) == pytest.approx((2e-12, 3e-12) if rounds == 3 else (2e-12, 2.5e-12))


@pytest.mark.parametrize("answer", [lambda value: True, lambda value: False, lambda value: None])
def test_search_whose_ends_agree_finds_no_boundary(answer):
    with pytest.raises(ch.NoBoundary):
        run_search(ch.search(0.0, 100e-12), answer)


def test_search_whose_answer_changes_twice_fails():
    answer = lambda value: value > 30e-12 and not 60e-12 < value < 70e-12  # noqa: E731
    with pytest.raises(ch.MeasurementError, match="changes more than once") as raised:
        run_search(ch.search(0.0, 100e-12, copies=9), answer)
    assert not isinstance(raised.value, ch.NoBoundary)


def test_search_with_neither_beside_an_end_fails():
    answer = lambda value: None if 10e-12 < value < 20e-12 else value > 50e-12  # noqa: E731
    with pytest.raises(ch.MeasurementError, match="changes more than once"):
        run_search(ch.search(0.0, 100e-12, copies=9), answer)


def test_search_given_too_few_answers_fails():
    found = ch.search(0.0, 100e-12)
    next(found)
    with pytest.raises(ch.MeasurementError, match="1 answers for 2 values"):
        found.send([True])


def test_search_that_cannot_close_a_region_of_neither_fails():
    with pytest.raises(ch.MeasurementError, match="after 4 rounds"):
        run_search(ch.search(0.0, 800e-12, rounds=4), threshold(50e-12))


def test_guided_search_starts_near_its_guess_and_falls_back():
    found = ch.guided(60e-12, 20e-12, (-300e-12, 500e-12))
    assert next(found) == pytest.approx([40e-12, 80e-12])
    (kept, stored), _ = run_search(ch.guided(60e-12, 20e-12, (-300e-12, 500e-12)), threshold(61.3e-12))
    assert kept < 61.3e-12 <= stored
    (kept, stored), _ = run_search(ch.guided(60e-12, 20e-12, (-300e-12, 500e-12)), threshold(150e-12))
    assert kept < 150e-12 <= stored
    (kept, stored), _ = run_search(ch.guided(60e-12, 20e-12, (-300e-12, 500e-12)), threshold(-250e-12))
    assert kept < -250e-12 <= stored


def test_lockstep_answers_every_search_in_each_round():
    searches = {"early": ch.search(0.0, 100e-12), "late": ch.search(0.0, 400e-12)}
    rounds = []

    def run(batches):
        rounds.append(sorted(batches))
        answers = {"early": threshold(20e-12), "late": threshold(310e-12)}
        return {key: [answers[key](value) for value in values] for key, values in batches.items()}

    found = ch.lockstep(searches, run)
    assert found["early"][0] < 20e-12 <= found["early"][1]
    assert found["late"][0] < 310e-12 <= found["late"][1]
    assert rounds[0] == ["early", "late"] and rounds[-1] == ["late"]


def test_lockstep_with_a_lost_answer_fails():
    with pytest.raises(ch.MeasurementError, match="answers for 1 searches, 2 asked"):
        ch.lockstep({"a": ch.search(0.0, 1.0), "b": ch.search(0.0, 1.0)}, lambda batches: {"a": [False, True]})


# trials through a stand-in for the simulator

def setup_of(trial):
    """The known setup of the stand-in latch, unequal for every trial."""
    return (30 + 0.1 * trial.clock_slew / PS + 0.05 * trial.data_slew / PS + 3 * (1 - trial.stored)) * PS


def pulse_of(trial):
    return (90 - 0.1 * trial.clock_slew / PS + 2 * trial.stored) * PS


def stand_in(deck, folder, timeout=600):
    """Writes what a latch with the known setup and pulse would show: each copy's D and CLK crossings
    are read from the deck, and its outputs stand at the value that the latch then holds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = {name: [float(word) for word in text.split()] for name, text in re.findall(r"^v(\w+) \S+ 0 pwl\(([^)]*)\)$", deck, re.M)}
    title = deck.splitlines()[0]
    labels = title.split(", ")[-1].split()
    stem, names = re.search(r"^wrdata (\S+) (.*)$", deck, re.M).groups()
    end = float(re.search(r"^tran \S+ (\S+)", deck, re.M).group(1))
    levels = {}
    for copy in range(len([name for name in sources if name.startswith("d_") and not name.startswith("d_n")])):
        data, clock = sources[f"d_{copy}"], sources[f"clk_{copy}"]
        data_points, clock_points = list(zip(data[::2], data[1::2])), list(zip(clock[::2], clock[1::2]))
        old, new = data[1] > 1.075, data[-1] > 1.075
        falls = crossing(clock_points, 1.075, False)
        trial = trials_named(labels)[copy]
        assert (trial.kind, trial.stored) == ("capture" if len(falls) == 1 else "pulse", new)
        if trial.kind == "capture":
            stored = falls[0] - crossing(data_points, 1.075, new)[0] >= setup_of(trial)
        else:
            stored = falls[-1] - crossing(clock_points, 1.075, True)[-1] >= pulse_of(trial)
        value = new if stored else old
        levels[f"v(q_{copy})"], levels[f"v(q_n_{copy})"] = (1.2, 0.85) if value else (0.85, 1.2)
    rows = [" time " + " ".join(names.split())]
    for at in (0.0, end):
        rows.append(f" {at:.10e} " + " ".join(f"{levels[name]:.10e}" for name in names.split()))
    (folder / stem).write_text("\n".join(rows) + "\n")
    return ""


TRIALS = {trial.label: trial for chain in ch.trial_groups(ch.SLEWS) for group in chain for trial in group}


def trials_named(labels):
    return [TRIALS[label] for label in labels]


def test_trials_find_the_known_setup_and_pulse_of_every_slew(monkeypatch, tmp_path):
    monkeypatch.setattr(ch.ngspice, "run", stand_in)
    found = planned()
    results = {}
    for chain in ch.trial_groups(ch.SLEWS):
        results.update(ch.TrialTask(HELD, found, TT, Path("/dlat.spice"), chain, 2e-15, {"VBN": 0.6})(tmp_path))
    assert len(results) == 2 * len(ch.SLEWS) ** 2 + 2 * len(ch.SLEWS)
    for trial, (kept, stored) in results.items():
        known = setup_of(trial) if trial.kind == "capture" else pulse_of(trial)
        assert kept < known <= stored and stored - kept <= ch.RESOLUTION * (1 + 1e-9), trial.label

    checks, pulse = ch.latch_checks(found, results, ch.SLEWS)
    setup, hold = checks[:2]
    assert (setup.pin, setup.related, setup.timing_type, hold.timing_type) == ("D", "CLK", "setup_falling", "hold_falling")
    # rows by the enable's slew, columns by the data's
    assert setup.rise[2][0] == pytest.approx(setup_of(ch.Trial("capture", 1, 200e-12, 20e-12)), abs=ch.RESOLUTION)
    assert setup.fall[0][2] == pytest.approx(setup_of(ch.Trial("capture", 0, 20e-12, 200e-12)), abs=ch.RESOLUTION)
    assert hold.rise[1][2] == pytest.approx(-setup_of(ch.Trial("capture", 1, 60e-12, 200e-12)), abs=ch.RESOLUTION)
    assert all(s + h > 0 for s, h in zip(np.ravel(setup.rise), np.ravel(hold.rise)))
    assert pulse == pytest.approx(pulse_of(ch.Trial("pulse", 1, 20e-12)), abs=ch.RESOLUTION)


@pytest.mark.parametrize("written", [None, "time v(q_0)\n0 1.2\n", "garbage\n"])
def test_trial_whose_simulator_output_is_missing_or_garbled_fails(monkeypatch, tmp_path, written):
    def broken(deck, folder, timeout=600):
        folder.mkdir(parents=True, exist_ok=True)
        if written is not None:
            stem = re.search(r"^wrdata (\S+)", deck, re.M).group(1)
            (folder / stem).write_text(written)
        return ""

    monkeypatch.setattr(ch.ngspice, "run", broken)
    task = ch.TrialTask(HELD, planned(), TT, Path("/dlat.spice"), ch.trial_groups(ch.SLEWS)[0], 2e-15, {"VBN": 0.6})
    with pytest.raises(ch.MeasurementError):
        task(tmp_path)


def test_trial_that_stores_with_less_time_fails(monkeypatch, tmp_path):
    def backwards(deck, folder, timeout=600):
        stand_in(deck, folder)
        path = Path(folder) / re.search(r"^wrdata (\S+)", deck, re.M).group(1)
        text = path.read_text()
        path.write_text(text.replace("1.2000000000e+00", "X").replace("8.5000000000e-01", "1.2000000000e+00").replace("X", "8.5000000000e-01"))
        return ""

    monkeypatch.setattr(ch.ngspice, "run", backwards)
    task = ch.TrialTask(HELD, planned(), TT, Path("/dlat.spice"), ch.trial_groups(ch.SLEWS)[0][:1], 2e-15, {"VBN": 0.6})
    with pytest.raises(ch.MeasurementError, match="less time"):
        task(tmp_path)


# tables

def bounds(offset=0.0):
    found = {}
    for chain in ch.trial_groups(ch.SLEWS):
        for group in chain:
            for trial in group:
                known = setup_of(trial) if trial.kind == "capture" else pulse_of(trial)
                found[trial] = (known - 0.4e-12 + offset, known + 0.4e-12 + offset)
    return found


@pytest.mark.parametrize("stored", [0, 1])
def test_pulse_is_the_greatest_of_both_values_and_every_slew(stored):
    results = bounds()
    widest = ch.Trial("pulse", stored, 60e-12)
    results[widest] = (200e-12, 201e-12)
    _, pulse = ch.latch_checks(planned(), results, ch.SLEWS)
    assert pulse == pytest.approx(201e-12)


def test_missing_trial_fails():
    results = bounds()
    results.pop(ch.Trial("capture", 0, 200e-12, 60e-12))
    with pytest.raises(ch.CharacterisationError, match="no result of capture0_200ps_60ps"):
        ch.latch_checks(planned(), results, ch.SLEWS)


def clock_rows(drop=None):
    """Clock rows in which CLK_N crosses 3 ps after CLK, so that its arcs are 3 ps shorter."""
    rows = {}
    for slew in ch.SLEWS:
        timing = {}
        for source, lag in (("CLK", 0.0), ("CLK_N", 3e-12)):
            for pin in ("Q", "Q_N"):
                for kind in ("rise", "fall"):
                    delay = 100e-12 + slew / 10 + (kind == "fall") * 20e-12 - lag
                    timing[source, pin, kind] = [(delay + load * 1e3, 50e-12, -1e-15) for load in ch.LOADS]
        rows[slew] = timing
    if drop:
        del rows[drop[0]][drop[1:]]
    return rows


def test_clock_arcs_are_edge_tables_by_slew_and_load():
    arcs = ch.clock_arcs(planned(), clock_rows(), ch.SLEWS, ch.LOADS)
    assert [(arc.pin, arc.related, arc.sense, arc.timing_type) for arc in arcs] == [
        ("Q", "CLK", "non_unate", "rising_edge"), ("Q", "CLK_N", "non_unate", "falling_edge"),
        ("Q_N", "CLK", "non_unate", "rising_edge"), ("Q_N", "CLK_N", "non_unate", "falling_edge"),
    ]
    assert arcs[0].cell_rise[2][0] == pytest.approx(100e-12 + 20e-12 + 2e-12)
    heaviest = len(ch.LOADS) - 1
    assert arcs[0].cell_fall[0][heaviest] == pytest.approx(100e-12 + 2e-12 + ch.LOADS[-1] * 1e3 + 20e-12)
    assert arcs[1].cell_fall[0][heaviest] == pytest.approx(100e-12 + 2e-12 + ch.LOADS[-1] * 1e3 + 20e-12 - 3e-12)


@pytest.mark.parametrize(("drop", "message"), [(("Q_N", "fall"), "no fall of Q_N from CLK as"), (("Q", "rise"), "no rise of Q from CLK_N as")])
def test_missing_clock_row_fails(drop, message):
    source = "CLK" if drop == ("Q_N", "fall") else "CLK_N"
    with pytest.raises(ch.CharacterisationError, match=message):
        ch.clock_arcs(planned(), clock_rows(drop=(60e-12, source, *drop)), ch.SLEWS, ch.LOADS)


def test_checks_stand_against_both_clock_pins_for_both_data_pins():
    results = bounds()
    checks, _ = ch.latch_checks(planned(), results, ch.SLEWS)
    found = {(check.pin, check.related, check.timing_type): check for check in checks}
    assert sorted(found) == sorted((pin, clock, f"{kind}_{edge}") for pin in ("D", "D_N") for clock, edge in (("CLK", "falling"), ("CLK_N", "rising"))
                                   for kind in ("setup", "hold"))
    setup = found["D", "CLK", "setup_falling"]
    # the stand-in's setup is 3 ps longer for storing 0, so a rise and a fall table differ
    assert setup.rise[1][1] != pytest.approx(setup.fall[1][1])
    assert (found["D", "CLK_N", "setup_rising"].rise, found["D", "CLK_N", "setup_rising"].fall) == (setup.rise, setup.fall)
    for clock, edge in (("CLK", "falling"), ("CLK_N", "rising")):
        for kind in ("setup", "hold"):
            data, other = found["D", "CLK", f"{kind}_falling"], found["D_N", clock, f"{kind}_{edge}"]
            assert (other.rise, other.fall) == (data.fall, data.rise)


def test_checks_of_the_complements_need_a_threshold_of_half_the_swing(monkeypatch):
    monkeypatch.setitem(liberty.THRESHOLDS, "input_threshold_pct", 40.0)
    with pytest.raises(ch.CharacterisationError, match="input threshold of 50 %"):
        ch.latch_checks(planned(), bounds(), ch.SLEWS)


def test_latch_group_names_both_pins_of_each_pair():
    assert ch.latch_group(planned()) == {"enable": "CLK & !CLK_N", "data_in": "D & !D_N"}
    pins = [Pin("D", "input"), Pin("CLK", "input", "CLK_N"), Pin("Q", "output", "Q_N")]
    single = Cell("tocml_odd_1", 1, [], pins, {"Q": "IQ"}, latch={"enable": "CLK", "data_in": "D"})
    assert ch.latch_group(ch.plan(single, single.ports, "1")) == {"enable": "CLK & !CLK_N", "data_in": "D"}


def test_pulse_that_stores_at_any_width_ends_at_the_resolution(monkeypatch, tmp_path):
    monkeypatch.setattr(ch.ngspice, "run", stand_in)
    slowest = ch.SLEWS[-1]
    known = pulse_of
    monkeypatch.setitem(globals(), "pulse_of", lambda trial: -5 * PS if trial.clock_slew == slowest else known(trial))
    chain = ch.trial_groups(ch.SLEWS)[-1]
    results = ch.TrialTask(HELD, planned(), TT, Path("/dlat.spice"), chain, 2e-15, {"VBN": 0.6})(tmp_path)
    for trial, (kept, stored) in results.items():
        if trial.clock_slew == slowest:
            assert kept == 0.0 and 0.0 < stored <= ch.RESOLUTION, trial.label
        else:
            assert kept < known(trial) <= stored, trial.label


def test_pulse_that_never_stores_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(ch.ngspice, "run", stand_in)
    monkeypatch.setitem(globals(), "pulse_of", lambda trial: 10e-9)
    chain = ch.trial_groups(ch.SLEWS)[-1]
    with pytest.raises(ch.NoBoundary):
        ch.TrialTask(HELD, planned(), TT, Path("/dlat.spice"), chain, 2e-15, {"VBN": 0.6})(tmp_path)
