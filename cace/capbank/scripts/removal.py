import pathlib

from insetcells import cells
from insetcells.measure import capbank

FEMTO = 1e-15


def postprocess(results, conditions):
    """Removal figures in farads and LSB, from the code table that the run left in its folder.

    The template names its bank and the prefix of its figures by the conditions bank and bench.
    """
    bank = cells.from_name(conditions["bank"])
    table = pathlib.Path(conditions["simpath"]) / capbank.TABLE
    found = capbank.figures(capbank.read_table(table, bank.bits))
    prefix = conditions["bench"]
    return {
        f"{prefix}_c_zero": [found["c_zero_ff"] * FEMTO],
        f"{prefix}_range": [found["range_ff"] * FEMTO],
        f"{prefix}_lsb": [found["lsb_ff"] * FEMTO],
        f"{prefix}_step_max": [found["step_max_lsb"]],
        f"{prefix}_step_min": [found["step_min_lsb"]],
        f"{prefix}_removal": [value * FEMTO for value in found["removal"]],
    }
