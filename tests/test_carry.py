import csv
from pathlib import Path

import pytest

from tocml import carry

CASES = Path(__file__).parent / "cases"


def table():
    with open(CASES / "carry2_truth.csv", newline="") as handle:
        rows = [{name: int(value) for name, value in row.items()} for row in csv.DictReader(handle)]
    return {(row["a1"], row["b1"], row["a0"], row["b0"]): row for row in rows}


ROWS = table()


def test_table_holds_every_code_once():
    assert len(ROWS) == 16
    assert sorted(ROWS) == sorted(carry.CODES)


@pytest.mark.parametrize("code", carry.CODES)
def test_references_match_the_written_table(code):
    row = ROWS[code]

    assert carry.eq2(*code) == (row["eq2_w"], row["eq2_v"])
    assert carry.multiplexers(*code) == (row["mux_w"], row["mux_v"])
    assert carry.legal(*code) == bool(row["legal"])


# hand comparison of the two forms, from the table alone

def test_forms_differ_on_three_codes_of_the_table():
    differ = [code for code, row in ROWS.items() if (row["eq2_w"], row["eq2_v"]) != (row["mux_w"], row["mux_v"])]

    assert len(differ) == 3
    assert all(ROWS[code]["legal"] == 0 for code in differ)
    assert sum(row["legal"] for row in ROWS.values()) == 9


@pytest.mark.parametrize("code", [(0, 1, 2, 0), (0, 1, 0), (1, 1, 1, 1, 1), (True, 0, 0, 0), (0.0, 0, 0, 0)])
def test_references_refuse_a_code_that_is_not_four_bits(code):
    for function in (carry.eq2, carry.multiplexers, carry.legal):
        with pytest.raises((ValueError, TypeError)):
            function(*code)
