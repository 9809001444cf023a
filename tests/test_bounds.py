import pytest

from insetcells import cells
from insetcells.cells import CapBank, CsInv, DiffPair, GuardRing, MimCap, RingCell
from insetcells.primitives import capbank


def words(kind):
    """Parameters as the command line gives them, word by word."""
    def build(**values):
        return cells.from_words(kind, [f"{key}={value}" for key, value in values.items()])
    build.__name__ = f"{kind} words"
    return build


def case(primitive, past, inside, *fragments, error=ValueError, patch=None):
    label = " ".join(f"{key}={value}" for key, value in past.items())
    return pytest.param(primitive, past, inside, error, fragments, patch, id=f"{primitive.__name__} {label}")


# The widest bank within the bounds keeps its switches 13.27 um from the ring, so the LU.b
# limit is moved to just below that reach to see the rule refuse it.
WIDEST = {"bits": 7, "unit": 2.0, "switch": 1.0, "coupling": 40.0, "shield": 1}
NARROWER = {**WIDEST, "switch": 0.995}
REACH = (capbank, "MAX_TIE_REACH", 13.265)

WIDTHS = ("wn", "wp", "wsn", "wsp")
LENGTHS = ("ln", "lp", "lsn", "lsp")

CASES = [
    # MATCHED PAIR
    case(DiffPair, {"w": 0.295}, {"w": 0.3}, "w = 0.295", "0.3 to 10 um"),
    case(DiffPair, {"w": 10.005}, {"w": 10.0}, "w = 10.005", "0.3 to 10 um"),
    case(DiffPair, {"l": 0.125}, {"l": 0.13}, "l = 0.125", "0.13 to 10 um"),
    case(DiffPair, {"l": 10.005}, {"l": 10.0}, "l = 10.005", "0.13 to 10 um"),
    case(DiffPair, {"fingers": 0}, {"fingers": 1}, "fingers = 0", "1 to 15"),
    case(DiffPair, {"fingers": 16}, {"fingers": 15}, "fingers = 16", "1 to 15"),
    case(DiffPair, {"dummies": 0}, {"dummies": 1}, "dummies = 0", "1 to 4"),
    case(DiffPair, {"dummies": 5}, {"dummies": 4}, "dummies = 5", "1 to 4"),
    case(DiffPair, {"kind": "cmos"}, {"kind": "pmos"}, "kind", "'nmos' or 'pmos'"),
    case(DiffPair, {"w": 1.002}, {"w": 1.005}, "w = 1.002", "5 nm grid"),
    case(DiffPair, {"w": float("inf")}, {"w": 10.0}, "w", "finite"),
    case(DiffPair, {"w": "4"}, {"w": 4.0}, "w", "a number", error=TypeError),
    case(DiffPair, {"fingers": 3.0}, {"fingers": 3}, "fingers", "a whole number", error=TypeError),

    # GUARD RING
    case(GuardRing, {"kind": "x"}, {"kind": "n"}, "ring kind", "'p' or 'n'"),
    case(GuardRing, {"inner_width": 0.995}, {"inner_width": 1.0}, "inner_width = 0.995", "1 to 1000 um"),
    case(GuardRing, {"inner_width": 1000.005}, {"inner_width": 1000.0}, "inner_width = 1000.005",
         "1 to 1000 um"),
    case(GuardRing, {"inner_height": 0.995}, {"inner_height": 1.0}, "inner_height = 0.995", "1 to 1000 um"),
    case(GuardRing, {"inner_height": 1000.005}, {"inner_height": 1000.0}, "inner_height = 1000.005",
         "1 to 1000 um"),
    case(GuardRing, {"width": 0.295}, {"width": 0.3}, "width = 0.295", "0.3 to 1.5 um"),
    case(GuardRing, {"width": 1.505}, {"width": 1.5}, "width = 1.505", "1.5 um"),

    # RINGED TRANSISTOR
    case(RingCell, {"inner_width": 4.315}, {"inner_width": 4.32}, "inner_width of at least 4.32 um"),
    case(RingCell, {"inner_height": 3.34}, {"inner_height": 3.345}, "inner_height of at least 3.345 um"),
    case(RingCell, {"inner_width": 30.005}, {"inner_width": 30.0}, "inner_width", "30 um", "LU.a"),
    case(RingCell, {"inner_height": 30.005}, {"inner_height": 30.0}, "inner_height", "30 um", "LU.a"),
    case(RingCell, {"width": 0.295}, {"width": 0.3}, "width = 0.295", "0.3 to 1.5 um"),
    case(RingCell, {"width": 1.505}, {"width": 1.5}, "width = 1.505", "0.3 to 1.5 um"),

    # CURRENT-STARVED INVERTER
    *(case(CsInv, {key: 0.295}, {key: 0.3}, f"{key} = 0.295", "0.3 to 10 um") for key in WIDTHS),
    *(case(CsInv, {key: 10.005}, {key: 10.0}, f"{key} = 10.005", "0.3 to 10 um") for key in WIDTHS),
    *(case(CsInv, {key: 0.125}, {key: 0.13}, f"{key} = 0.125", "0.13 to 10 um") for key in LENGTHS),
    *(case(CsInv, {key: 10.005}, {key: 10.0}, f"{key} = 10.005", "0.13 to 10 um") for key in LENGTHS),
    case(CsInv, {"lsn": 0.502}, {"lsn": 0.505}, "lsn = 0.502", "5 nm grid"),

    # CAP_CMIM UNIT
    case(MimCap, {"w": 1.135, "l": 2.0}, {"w": 1.14, "l": 2.0}, "w = 1.135", "1.14 to 75 um"),
    case(MimCap, {"w": 75.005}, {"w": 75.0}, "w = 75.005", "1.14 to 75 um"),
    case(MimCap, {"w": 2.0, "l": 1.135}, {"w": 2.0, "l": 1.14}, "l = 1.135", "1.14 to 75 um"),
    case(MimCap, {"l": 75.005}, {"l": 75.0}, "l = 75.005", "1.14 to 75 um"),
    case(MimCap, {"w": 1.14, "l": 1.14}, {"w": 1.14, "l": 1.145}, "w x l = 1.2996 um2", "MIM.f (1.3 um2)"),
    case(MimCap, {"w": 11.502}, {"w": 11.5}, "w = 11.502", "5 nm grid"),

    # CAPACITOR BANK
    case(CapBank, {"bits": 0}, {"bits": 1}, "bits = 0", "1 to 7"),
    case(CapBank, {"bits": 8}, {"bits": 7}, "bits = 8", "1 to 7"),
    case(CapBank, {"bits": 7.0}, {"bits": 7}, "bits", "a whole number", error=TypeError),
    case(CapBank, {"unit": 1.14}, {"unit": 1.145}, "unit = 1.14", "1.145 to 2 um"),
    case(CapBank, {"unit": 2.005}, {"unit": 2.0}, "unit = 2.005", "1.145 to 2 um"),
    case(CapBank, {"unit": 1.2425}, {"unit": 1.245}, "unit = 1.2425", "5 nm grid"),
    case(CapBank, {"unit": "1.24"}, {"unit": 1.24}, "unit", "a number", error=TypeError),
    case(CapBank, {"fraction": 3}, {"fraction": 4}, "fraction", "(1, 2, 4)"),
    case(CapBank, {"switch": 0.345}, {"switch": 0.35}, "switch = 0.345", "0.35 to 1 um"),
    case(CapBank, {"switch": 1.005}, {"switch": 1.0}, "switch = 1.005", "0.35 to 1 um"),
    case(CapBank, {"coupling": -0.005}, {"coupling": 0.0}, "coupling = -0.005", "0 to 40 um"),
    case(CapBank, {"coupling": 1.14}, {"coupling": 1.145}, "coupling = 1.14", "1.145 um", "0 for none"),
    case(CapBank, {"coupling": 40.005}, {"coupling": 40.0}, "coupling = 40.005", "0 to 40 um"),
    case(CapBank, {"shield": 2}, {"shield": 1}, "shield = 2", "0 to 1"),
    case(CapBank, {"bits": 1, "fraction": 2}, {"bits": 2, "fraction": 2}, "bits = 1", "fraction 2",
         "at least 2 bits"),
    case(CapBank, {"bits": 2, "fraction": 4}, {"bits": 3, "fraction": 4}, "bits = 2", "fraction 4",
         "at least 3 bits"),
    case(CapBank, WIDEST, NARROWER, "switch", "13.265 um", "LU.b", patch=REACH),

    # PARAMETERS AS WORDS
    case(words("diffpair"), {"w": "four"}, {"w": "4"}, "w='four'", "a number"),
    case(words("capbank"), {"bits": "7.5"}, {"bits": "7"}, "bits='7.5'", "a whole number"),
    case(words("diffpair"), {"width": "4"}, {"w": "4"}, "'width=4'", "not a parameter of diffpair"),
]


@pytest.mark.parametrize("primitive, past, inside, error, fragments, patch", CASES)
def test_a_bound_is_named_when_crossed(monkeypatch, primitive, past, inside, error, fragments, patch):
    if patch:
        monkeypatch.setattr(*patch)
    primitive(**inside)
    with pytest.raises(error) as refusal:
        primitive(**past)
    for fragment in fragments:
        assert fragment in str(refusal.value)
