import os
import re
import subprocess

import pytest

from tocml import ROOT

pytestmark = pytest.mark.routed

ROUTED = ROOT / "build" / "rowtest"
CORNERS = ("tt", "ss")
LARGEST = re.compile(r"^timing: (tt|ss): \d+ outputs against max_capacitance, the largest load ([0-9.]+) fF at (\S+) \(limit")


def liberty(folder, change):
    """The committed Liberty files, each changed by change(corner, text)."""
    folder.mkdir()
    for corner in CORNERS:
        text = (ROOT / "views" / "lib" / f"tocml_{corner}.lib").read_text()
        (folder / f"tocml_{corner}.lib").write_text(change(corner, text))
    return folder


def limits(values):
    def change(corner, text):
        text, count = re.subn(r"max_capacitance : [^;]+;", f"max_capacitance : {values[corner]};", text)
        assert count
        return text
    return change


def heavier(cell, factor):
    """Every input capacitance of cell multiplied by factor."""
    def change(corner, text):
        start = text.index(f"  cell ({cell}) {{")
        end = text.find("\n  cell (", start + 1)
        end = len(text) if end < 0 else end
        section = re.sub(r"capacitance : ([0-9.]+);", lambda match: f"capacitance : {float(match[1]) * factor:g};", text[start:end])
        return text[:start] + section + text[end:]
    return change


def run(folder, lib, **env):
    for name in ("rowtest.odb", "template.tcl"):
        if not (ROUTED / name).exists():
            pytest.fail(f"no {ROUTED / name}; make block writes it")
    folder.mkdir(exist_ok=True)
    result = subprocess.run(["openroad", "-exit", "-no_init", "blocks/timing.tcl"], cwd=ROOT, capture_output=True, text=True, timeout=300,
                            env=os.environ | {"BLOCK": "rowtest", "LIB": str(lib), "OUT": str(folder)} | env)
    printed = result.stdout + result.stderr
    return result.returncode, [line for line in printed.splitlines() if line.startswith("timing:")], printed


def largest(lines):
    found = {}
    for line in lines:
        match = LARGEST.match(line)
        if match:
            found[match[1]] = (float(match[2]), match[3])
    assert set(found) == set(CORNERS), lines
    return found


@pytest.fixture(scope="module")
def within(tmp_path_factory):
    folder = tmp_path_factory.mktemp("within")
    return run(folder / "out", liberty(folder / "lib", limits({"tt": 1000, "ss": 1000})))


def test_loads_within_their_limits_pass(within):
    code, lines, printed = within

    assert code == 0, printed
    assert not [line for line in lines if "max capacitance:" in line]
    assert not re.search("warning", printed, re.IGNORECASE)
    assert largest(lines)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("step, fails", [(-0.002, True), (0.002, False)], ids=["over", "under"])
def test_a_load_just_past_its_limit_fails_naming_the_pin(tmp_path, within, corner, step, fails):
    load, pin = largest(within[1])[corner]
    values = {other: 1000 for other in CORNERS} | {corner: f"{load + step:.3f}"}
    code, lines, printed = run(tmp_path / "out", liberty(tmp_path / "lib", limits(values)))

    named = [line for line in lines if line.startswith("timing: max capacitance:")]
    if fails:
        assert code == 1, printed
        assert any(line.startswith(f"timing: max capacitance: {pin} at {corner}, {load:.3f} fF") for line in named), lines
        assert not [line for line in named if f" at {corner}," not in line]
    else:
        assert code == 0, printed
        assert not named


@pytest.mark.parametrize("cell, driver", [("tocml_mux2_1", "xor2"), ("tocml_carry2_1", "and2")])
def test_the_largest_load_follows_the_heavier_sinks(tmp_path, cell, driver):
    code, lines, printed = run(tmp_path / "out", liberty(tmp_path / "lib", lambda corner, text: limits({"tt": 1000, "ss": 1000})(corner, heavier(cell, 5)(corner, text))))

    assert code == 0, printed
    for load, pin in largest(lines).values():
        assert pin.startswith(driver), lines


def test_a_missing_liberty_fails(tmp_path):
    code, lines, printed = run(tmp_path / "out", tmp_path / "none")

    assert code == 1, printed
    assert lines and "tocml_tt.lib" in lines[-1]


def test_a_garbled_liberty_fails(tmp_path):
    code, lines, printed = run(tmp_path / "out", liberty(tmp_path / "lib", lambda corner, text: text[: len(text) // 2]))

    assert code == 1, printed
    assert lines


def test_a_liberty_without_limits_fails(tmp_path):
    folder = liberty(tmp_path / "lib", lambda corner, text: re.sub(r"\n\s*max_capacitance : [^;]+;", "", text))
    code, lines, printed = run(tmp_path / "out", folder)

    assert code == 1, printed
    assert lines[-1] == "timing: max capacitance at tt: no output has a limit"


def test_missing_extraction_rules_fail(tmp_path, within):
    code, lines, printed = run(tmp_path / "out", liberty(tmp_path / "lib", limits({"tt": 1000, "ss": 1000})), FLOW_HOME=str(tmp_path))

    assert code == 1, printed
    assert lines[-1].startswith("timing: no extraction rules at ")
