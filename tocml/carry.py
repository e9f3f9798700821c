"""Reference logic of tocml_carry2_1.

A is the not-kill term and B the generate term of a group, and index 1 is the more
significant group. Eq. 2 is that of S. B. Furber and J. Liu, "A Novel Area-Efficient
Binary Adder", section 2.
"""

import itertools

# A1 B1 A0 B0, A1 the most significant bit of the code's number
CODES = tuple(itertools.product((0, 1), repeat=4))


def _bits(code):
    if len(code) != 4 or any(type(bit) is not int or bit not in (0, 1) for bit in code):
        raise ValueError(f"a code is four bits A1 B1 A0 B0 of 0 or 1, got {code!r}")
    return code


def eq2(a1, b1, a0, b0):
    """W and V of Eq. 2."""
    a1, b1, a0, b0 = _bits((a1, b1, a0, b0))
    return a1 & (b1 | b0), a1 & (b1 | a0)


def multiplexers(a1, b1, a0, b0):
    """W and V of the cell as drawn: W = B0 ? A1 : B1 and V = A0 ? A1 : B1."""
    a1, b1, a0, b0 = _bits((a1, b1, a0, b0))
    return (a1 if b0 else b1), (a1 if a0 else b1)


def legal(a1, b1, a0, b0):
    """A code that a prefix tree forms: in each group the generate term implies the not-kill term."""
    a1, b1, a0, b0 = _bits((a1, b1, a0, b0))
    return bool((a1 or not b1) and (a0 or not b0))
