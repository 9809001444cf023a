import statistics


def postprocess(results, conditions):
    """Sample standard deviation of each side's offset over the collated mismatch seeds."""
    return {f"{name}_sigma": [statistics.stdev(results[name])] for name in ("vos_p", "vos_n")}
