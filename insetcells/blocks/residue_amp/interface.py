import argparse
import math
import pathlib
import sys

from insetcells import calibrate
from insetcells.blocks.residue_amp import bench
from insetcells.blocks.residue_amp.bench import BenchError

COMMAND = "python -m insetcells.blocks.residue_amp.interface"
PRELAYOUT_NETLIST = bench.ROOT / "build" / "netlist" / "residue_amp_prelayout.spice"

# INSTANTS in ns from the CLKA fall at the block's pin
CROSSING = bench.CROSSING
OPEN = bench.SMP_FALL               # last instant with the sampling switch closed
AFTER = bench.SMP_FALL + 0.5        # switch open and its charge injection settled
HELD = bench.SAMPLE                 # where the gain and cm benches read the outputs

# LIMITS in mV
BAND_MV = 1.0                       # common-mode settling band around the value at OPEN
STEADY_MV = 1.0                     # largest common-mode change between the last two zero-input periods
HOLD_MV = 0.1                       # largest common-mode change from AFTER to HELD

ZERO_PERIODS = 4
GAIN_INPUTS_MV = (bench.INPUT_MV, bench.INPUT_MV, -bench.INPUT_MV, -bench.INPUT_MV)
OUTPUTS = "outputs.txt"


# STIMULUS
def smp_low_in_reset(entries, vdd="{vdd}", stop=None):
    """The benches' stimulus with SMP held low for every RST pulse, rising only as RST falls.

    The initial reset that ends before the warm-up keeps SMP low as well.
    """
    text = bench.periods(entries, vdd, stop)
    count = len(entries) + 1
    stop = bench.stop_time(count - 1) if stop is None else stop
    changes = [(bench.start(0) + bench.RESET_FALL - bench.PERIOD, vdd)]
    for index in range(count + 1):
        changes += [(bench.start(index) + bench.SMP_FALL, "0"), (bench.start(index) + bench.RESET_FALL, vdd)]
    smp = bench._source("SMP", "SMP", bench._waveform("0", changes, stop))

    lines = text.splitlines()
    first = [index for index, line in enumerate(lines) if line.startswith("VSMP SMP 0 PWL(")]
    if len(first) != 1:
        raise BenchError(f"the stimulus holds {len(first)} VSMP sources, not one")
    last = next((index for index in range(first[0], len(lines)) if lines[index].endswith(")")), None)
    if last is None:
        raise BenchError("the VSMP source of the stimulus is not closed")
    return "\n".join(lines[:first[0]] + [smp] + lines[last + 1:]) + "\n"


# WAVEFORM
def common_mode(rows):
    return [(time, (positive + negative) / 2) for time, positive, negative in rows]


def differential(rows):
    return [(time, positive - negative) for time, positive, negative in rows]


# FIGURES
def settling(samples, crossing, reference_time, band_mv=BAND_MV):
    """Time in ns from the crossing until the samples stay within band_mv of their value at
    reference_time, found by scanning back from reference_time."""
    if reference_time <= crossing:
        raise ValueError(f"the reference at {reference_time:.3f} ns is not after the crossing at {crossing:.3f} ns")
    if samples[0][0] > crossing or samples[-1][0] < reference_time:
        raise BenchError(f"the waveform covers {samples[0][0]:.3f} to {samples[-1][0]:.3f} ns, "
                         f"not {crossing:.3f} to {reference_time:.3f} ns")
    reference = bench.value_at(samples, reference_time)
    inside = [sample for sample in samples if crossing <= sample[0] < reference_time]
    inside.append((reference_time, reference))

    outside = None
    for index in range(len(inside) - 1, -1, -1):
        if abs(inside[index][1] - reference) > band_mv:
            outside = index
            break
    if outside is None:
        raise BenchError(f"the common mode stays within {band_mv} mV of {reference:.3f} mV from the CLKA fall, "
                         f"so there is no settling to time")

    # band crossing between the last sample outside and the first inside
    (t1, v1), (t2, v2) = inside[outside], inside[outside + 1]
    level = reference + math.copysign(band_mv, v1 - reference)
    return t1 + (level - v1) * (t2 - t1) / (v2 - v1) - crossing


def period_figures(rows, index):
    """Common-mode figures of measured period `index` (the warm-up comes before index 0)."""
    start = bench.start(index + 1)
    common = common_mode(rows)
    before = bench.value_at(common, start + OPEN)
    after = bench.value_at(common, start + AFTER)
    held = bench.value_at(common, start + HELD)
    if abs(held - after) > HOLD_MV:
        raise BenchError(f"period {index}: the common mode moves {held - after:+.3f} mV from {AFTER:g} to "
                         f"{HELD:g} ns after the CLKA fall, more than {HOLD_MV} mV, so the sampling step "
                         f"has not settled")
    return {"vocm_mv": before, "vocm_held_mv": held, "smp_step_mv": after - before,
            "cm_settle_ns": settling(common, start + CROSSING, start + OPEN)}


def steady(rows, zeros):
    """Figures of the last zero-input period, refused unless the one before it agrees within STEADY_MV."""
    if zeros < 2:
        raise ValueError(f"{zeros} zero-input periods; steady state needs at least two")
    last = period_figures(rows, zeros - 1)
    drift = last["vocm_mv"] - period_figures(rows, zeros - 2)["vocm_mv"]
    if abs(drift) > STEADY_MV:
        raise BenchError(f"the common mode still moves {drift:+.3f} mV from period {zeros - 2} to {zeros - 1}, "
                         f"more than {STEADY_MV} mV")
    return {**last, "vocm_drift_mv": drift}


def gain(rows, positive_index, negative_index):
    """Gain from the differential outputs of two periods at +INPUT_MV and -INPUT_MV, read where the
    calibration reads them."""
    difference = differential(rows)
    positive = bench.value_at(difference, bench.sample_time(positive_index))
    negative = bench.value_at(difference, bench.sample_time(negative_index))
    return calibrate.gain(positive, negative)


# RUN
def entries(code, vcm_in):
    return [(code, 0.0, vcm_in)] * ZERO_PERIODS + [(code, vin, vcm_in) for vin in GAIN_INPUTS_MV]


def simulate(setup, code, smp_low=False):
    """Output waveform rows of the zero-input periods and the gain periods behind them."""
    checked = bench._check(entries(code, setup.vcm_in))
    bench.check_netlist(setup.netlist)
    body = bench.testbench_body(setup.testbench)
    tag = "smp_low" if smp_low else "normal"
    folder, header_path = bench._run_folder(setup, tag)
    write = smp_low_in_reset if smp_low else bench.periods
    (folder / "stimulus.spice").write_text(write(checked))
    stop = bench.stop_time(len(checked))
    title = f"residue_amp interface study, {tag} stimulus at {setup.corner}"
    (folder / "bench.sp").write_text(bench.control_deck(title, [header_path, setup.netlist.resolve()], body, stop,
                                                        bench.waveform_commands(OUTPUTS)))
    (folder / OUTPUTS).unlink(missing_ok=True)
    bench.read_log(bench.ngspice(folder), [])
    return bench.read_outputs(folder / OUTPUTS)


def study(setup, code):
    # The second period at each sign is read, so both follow a period at the same input.
    positive, negative = ZERO_PERIODS + 1, ZERO_PERIODS + 3

    rows = simulate(setup, code)
    figures = {"code": code, **steady(rows, ZERO_PERIODS), "gain": gain(rows, positive, negative)}

    rows = simulate(setup, code, smp_low=True)
    low = steady(rows, ZERO_PERIODS)
    figures.update({"vocm_smp_low_mv": low["vocm_mv"], "vocm_smp_low_held_mv": low["vocm_held_mv"],
                    "vocm_smp_low_drift_mv": low["vocm_drift_mv"], "smp_step_smp_low_mv": low["smp_step_mv"],
                    "vocm_change_smp_low_mv": low["vocm_mv"] - figures["vocm_mv"],
                    "gain_smp_low": gain(rows, positive, negative)})
    return figures


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Output common mode of the residue amplifier "
                                                               "around the sampling switch, with the benches' "
                                                               "stimulus and with SMP low during RST.")
    parser.add_argument("--netlist", default=str(PRELAYOUT_NETLIST),
                        help="block netlist (default: build/netlist/residue_amp_prelayout.spice)")
    parser.add_argument("--corner", default="tt_27", help="corner such as tt_27 (default: tt_27)")
    parser.add_argument("--code", type=int, help="gain code (default: the calibrated one)")
    parser.add_argument("--dir", help="run folder (default: a new temporary folder)")
    args = parser.parse_args(argv)

    try:
        setup = bench.Setup.from_environment(args.netlist, args.corner, args.dir)
        figures = study(setup, bench.code_for(setup, args.code, "study"))
    except (BenchError, calibrate.CalibrationError, ValueError, OSError) as error:
        print(f"residue_amp interface: {error}", file=sys.stderr)
        return 1
    print(f"netlist = {setup.netlist}")
    bench._print(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
