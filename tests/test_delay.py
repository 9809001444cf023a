import math
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

from insetcells.measure import delay

ROOT = pathlib.Path(__file__).parent.parent
VDD = 1.2
PS = 1e-12
RAMP = 20 * PS


def wave(times, edges, supply=VDD):
    """A node that ramps linearly through each (time, rising) edge, centred on it."""
    values = []
    for time in times:
        value = 0.0 if edges[0][1] else supply
        for crossing, rising in edges:
            if time <= crossing - RAMP / 2:
                break
            fraction = min(1.0, (time - crossing + RAMP / 2) / RAMP)
            value = supply * (fraction if rising else 1 - fraction)
        values.append(value)
    return values


def chain(first, rise, fall, stages=7):
    """Edge lists of an inverting chain whose first node has the edges in first."""
    nodes = [list(first)]
    for _ in range(stages - 1):
        nodes.append([(time + (fall if rising else rise), not rising) for time, rising in nodes[-1]])
    return nodes


def write(folder, point, nodes, supply=VDD, stop=6000, shape=None):
    times = [step * PS for step in range(stop)]
    columns = [wave(times, edges, supply) for edges in nodes]
    if shape:
        columns = shape(times, columns)
    names = [f"s{index + 2}" for index in range(len(nodes))]
    lines = [" ".join(["time", "vdd", *names])]
    for row, time in enumerate(times):
        lines.append(" ".join(f"{value:.12e}" for value in [time, supply, *(column[row] for column in columns)]))
    path = folder / f"delay_{point}.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


def run(capsys, *arguments):
    code = delay.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return code, figures(captured.out), captured.err


EDGES = [(1000.3 * PS, True), (3500.7 * PS, False)]


# KNOWN DELAYS
@pytest.mark.parametrize("rise, fall", [(60.25, 45.5), (45.5, 60.25)])
def test_unequal_rise_and_fall(tmp_path, capsys, rise, fall):
    write(tmp_path, "slow", chain(EDGES, rise * PS, fall * PS))
    code, values, err = run(capsys, "--dir", tmp_path, "slow")
    assert (code, err) == (0, "")
    assert values["t_slow_rise_ps"] == pytest.approx(rise, abs=1e-3)
    assert values["t_slow_fall_ps"] == pytest.approx(fall, abs=1e-3)
    assert values["t_slow_ps"] == pytest.approx((rise + fall) / 2, abs=1e-3)


def test_exact_crossings():
    nodes = chain(EDGES, 60.25 * PS, 45.5 * PS)
    times = [step * PS for step in range(6000)]
    found = delay.crossings(times, wave(times, nodes[3]), [VDD] * len(times))
    assert [edge.rising for edge in found] == [False, True]
    assert [edge.time / PS for edge in found] == pytest.approx([time / PS for time, _ in nodes[3]], abs=1e-6)


def test_several_points_in_order(tmp_path, capsys):
    write(tmp_path, "fast", chain(EDGES, 40 * PS, 50 * PS))
    write(tmp_path, "slow", chain([(1000.3 * PS, True), (5500.7 * PS, False)], 500 * PS, 700 * PS), stop=10000)
    code, values, _ = run(capsys, "--dir", tmp_path, "fast", "slow")
    assert code == 0
    assert list(values) == ["t_fast_ps", "t_fast_rise_ps", "t_fast_fall_ps", "t_slow_ps", "t_slow_rise_ps", "t_slow_fall_ps"]
    assert values["t_fast_ps"] == pytest.approx(45, abs=1e-3)
    assert values["t_slow_ps"] == pytest.approx(600, abs=1e-3)


def test_threshold_follows_supply(tmp_path, capsys):
    write(tmp_path, "low", chain(EDGES, 70 * PS, 30 * PS), supply=1.0)
    code, values, _ = run(capsys, "--dir", tmp_path, "low")
    assert code == 0
    assert values["t_low_rise_ps"] == pytest.approx(70, abs=1e-3)
    assert values["t_low_fall_ps"] == pytest.approx(30, abs=1e-3)


def test_folder_from_signoff(tmp_path, capsys, monkeypatch):
    write(tmp_path, "slow", chain(EDGES, 50 * PS, 50 * PS))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code, values, _ = run(capsys, "slow")
    assert code == 0
    assert values["t_slow_ps"] == pytest.approx(50, abs=1e-3)


def test_command_line(tmp_path):
    write(tmp_path, "slow", chain(EDGES, 61 * PS, 47 * PS))
    result = subprocess.run([sys.executable, "-m", "insetcells.measure.delay", "--dir", str(tmp_path), "slow"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout == "t_slow_ps = 54.000\nt_slow_rise_ps = 61.000\nt_slow_fall_ps = 47.000\n"


# SETTLING
def clip(index, low=0.0, high=VDD):
    def shape(times, columns):
        columns[index] = [min(max(value, low), high) for value in columns[index]]
        return columns
    return shape


@pytest.mark.parametrize("high, passes", [(0.899, False), (0.901, True)])
def test_high_level_just_past_limit(tmp_path, capsys, high, passes):
    write(tmp_path, "slow", chain(EDGES, 50 * PS, 50 * PS), shape=clip(3, high=high * VDD))
    code, values, err = run(capsys, "--dir", tmp_path, "slow")
    if passes:
        assert code == 0
        assert values["t_slow_ps"] == pytest.approx(50, abs=1e-3)
    else:
        assert code == 1
        assert "s5 does not settle above 90% of VDD" in err


@pytest.mark.parametrize("low, passes", [(0.101, False), (0.099, True)])
def test_low_level_just_past_limit(tmp_path, capsys, low, passes):
    write(tmp_path, "slow", chain(EDGES, 50 * PS, 50 * PS), shape=clip(4, low=low * VDD))
    code, _, err = run(capsys, "--dir", tmp_path, "slow")
    if passes:
        assert code == 0
    else:
        assert code == 1
        assert "s6 does not settle below 10% of VDD" in err


@pytest.mark.parametrize("peak, message", [(0.499, "s4 never crosses half of VDD"),
                                           (0.501, "s4 does not settle above 90% of VDD")])
def test_runt_stage(tmp_path, capsys, peak, message):
    nodes = chain(EDGES, 50 * PS, 50 * PS)

    def runt(times, columns):
        columns[2] = [peak * value for value in columns[2]]
        return columns

    write(tmp_path, "slow", nodes, shape=runt)
    code, _, err = run(capsys, "--dir", tmp_path, "slow")
    assert code == 1
    assert message in err


def test_stage_never_toggles(tmp_path, capsys):
    nodes = chain(EDGES, 50 * PS, 50 * PS)

    def stuck(times, columns):
        columns[3] = [0.02] * len(times)
        return columns

    write(tmp_path, "slow", nodes, shape=stuck)
    code, _, err = run(capsys, "--dir", tmp_path, "slow")
    assert code == 1
    assert "s5 never crosses half of VDD, the stage does not toggle" in err


# EDGE ORDER
@pytest.mark.parametrize("shift, passes", [(-1e-3, False), (0.0, False), (1e-3, True)])
def test_output_edge_at_its_input(tmp_path, capsys, shift, passes):
    nodes = chain(EDGES, 50 * PS, 50 * PS)
    nodes[3] = [(time + shift * PS, rising) for time, rising in nodes[2][:1]] + nodes[3][1:]
    nodes[3][0] = (nodes[3][0][0], not nodes[2][0][1])
    nodes[4:] = chain(nodes[3], 50 * PS, 50 * PS, stages=4)[1:]
    write(tmp_path, "slow", nodes)
    code, _, err = run(capsys, "--dir", tmp_path, "slow")
    if passes:
        assert code == 0
    else:
        assert code == 1
        assert "edge 1 of s5" in err and "precedes its input s4" in err


@pytest.mark.parametrize("shift, passes", [(1e-3, False), (0.0, False), (-1e-3, True)])
def test_output_edge_at_next_input_edge(tmp_path, capsys, shift, passes):
    first = [(1000 * PS, True), (1500 * PS, False)]
    nodes = [first, [(first[1][0] + shift * PS, False), (first[1][0] + 600 * PS, True)]]
    write(tmp_path, "slow", nodes, stop=3000)
    code, _, err = run(capsys, "--dir", tmp_path, "slow")
    if passes:
        assert code == 0
    else:
        assert code == 1
        assert "edge 1 of s3 comes after the next edge of s2" in err


def test_stage_that_does_not_invert(tmp_path, capsys):
    nodes = chain(EDGES, 50 * PS, 50 * PS)
    nodes[4] = [(time + 50 * PS, rising) for time, rising in nodes[3]]
    write(tmp_path, "slow", nodes)
    code, _, err = run(capsys, "--dir", tmp_path, "slow")
    assert code == 1
    assert "edge 1 of s6 goes the same way as on s5, the stage does not invert" in err


def test_extra_edge(tmp_path, capsys):
    nodes = chain(EDGES, 50 * PS, 50 * PS)
    nodes[5] = nodes[5] + [(5000 * PS, False), (5500 * PS, True)]
    write(tmp_path, "slow", nodes)
    code, _, err = run(capsys, "--dir", tmp_path, "slow")
    assert code == 1
    assert "s7 has 4 edges and its input s6 has 2" in err


@pytest.mark.parametrize("edges", [[(1000.3 * PS, True)], [(1000.3 * PS, False)]])
def test_one_direction_only(tmp_path, capsys, edges):
    write(tmp_path, "slow", chain(edges, 50 * PS, 50 * PS, stages=2))
    code, _, err = run(capsys, "--dir", tmp_path, "slow")
    assert code == 1
    assert "needs both rising and falling outputs" in err


# MISSING AND GARBLED INPUT
def test_missing_file(tmp_path, capsys):
    write(tmp_path, "fast", chain(EDGES, 50 * PS, 50 * PS))
    code, values, err = run(capsys, "--dir", tmp_path, "fast", "slow")
    assert code == 1
    assert values == {}
    assert "delay_slow.txt does not exist" in err


def test_no_folder(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, _, err = run(capsys, "slow")
    assert code == 2
    assert "give --dir or set SIGNOFF_DIR" in err


def test_bad_point_name(tmp_path, capsys):
    code, _, err = run(capsys, "--dir", tmp_path, "../slow")
    assert code == 2
    assert "must be lower-case letters" in err


@pytest.mark.parametrize("text, message", [
    ("", "is empty"),
    ("\n\n", "is empty"),
    ("t vdd s2 s3\n0 1.2 0 1.2\n", "the header must start with time"),
    ("0 1.2 0 1.2\n1e-9 1.2 1.2 0\n", "the header must start with time"),
    ("time s2 s3\n0 0 1.2\n1e-9 1.2 0\n", "no vdd column"),
    ("time vdd s2 s2\n0 1.2 0 1.2\n", "names a column twice"),
    ("time vdd s2\n0 1.2 0\n1e-9 1.2 1.2\n", "needs an input and an output column"),
    ("time vdd s2 s3\n0 1.2 0 1.2\n1e-9 1.2 1.2\n", "line 3: 3 values under 4 names"),
    ("time vdd s2 s3\n0 1.2 0 1.2\n1e-9 1.2 x 0\n", "line 3: not a number"),
    ("time vdd s2 s3\n0 1.2 0 1.2\n1e-9 1.2 nan 0\n", "line 3: a value is not finite"),
    ("time vdd s2 s3\n0 1.2 0 1.2\n0 1.2 1.2 0\n", "line 3: time 0 s does not advance"),
    ("time vdd s2 s3\n0 1.2 0 1.2\n", "fewer than two samples"),
    ("time vdd s2 s3\n0 0 0 1.2\n1e-9 0 1.2 0\n", "vdd is not positive"),
])
def test_garbled_file(tmp_path, capsys, text, message):
    (tmp_path / "delay_slow.txt").write_text(text)
    code, values, err = run(capsys, "--dir", tmp_path, "slow")
    assert code == 1
    assert values == {}
    assert message in err


# SECOND METHOD
RUP, RDN, CLOAD = 100e3, 50e3, 1e-15

IDEAL_CHAIN = f"""ideal inverter chain with unequal pull-up and pull-down
.param vdd=1.2
VDD vdd 0 {{vdd}}
VIN s0 0 pulse(0 {{vdd}} 0.2n 10p 10p 2n)
{{stages}}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 4.4n
wrdata delay_ideal.txt vdd s2 s3 s4 s5 s6 s7 s8
meas tran rise_s trig v(s3) val=0.6 fall=1 targ v(s4) val=0.6 rise=1
meas tran fall_s trig v(s3) val=0.6 rise=1 targ v(s4) val=0.6 fall=1
meas tran span_up trig v(s2) val=0.6 rise=1 targ v(s8) val=0.6 rise=1
meas tran span_down trig v(s2) val=0.6 fall=1 targ v(s8) val=0.6 fall=1
echo "rise = $&rise_s"
echo "fall = $&fall_s"
echo "span_up = $&span_up"
echo "span_down = $&span_down"
.endc
.end
"""


def ideal_stage(index):
    # Each stage switches at half of VDD and charges its load through RUP or RDN
    node, source = f"s{index}", f"s{index - 1}"
    switch = f"0.5*(1+tanh((v({source})-0.6)/0.002))"
    return (f"B{index} 0 {node} I = (1-{switch})*(v(vdd)-v({node}))/{RUP:g} - {switch}*v({node})/{RDN:g}\n"
            f"C{index} {node} 0 {CLOAD:g}")


def test_against_meas_and_hand_rc(tmp_path, capsys):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH, so the second method cannot run"
    deck = tmp_path / "ideal.sp"
    deck.write_text(IDEAL_CHAIN.replace("{stages}", "\n".join(ideal_stage(index) for index in range(1, 10))))
    result = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    spice = {name: value / PS for name, value in figures(result.stdout).items()}
    assert set(spice) >= {"rise", "fall", "span_up", "span_down"}

    code, values, err = run(capsys, "--dir", tmp_path, "ideal")
    assert (code, err) == (0, "")

    # .meas trig/targ on the same run
    assert values["t_ideal_rise_ps"] == pytest.approx(spice["rise"], rel=0.005)
    assert values["t_ideal_fall_ps"] == pytest.approx(spice["fall"], rel=0.005)
    assert values["t_ideal_ps"] == pytest.approx((spice["span_up"] + spice["span_down"]) / 12, rel=0.005)

    # R C ln 2 from a settled output
    assert values["t_ideal_rise_ps"] == pytest.approx(RUP * CLOAD * math.log(2) / PS, rel=0.01)
    assert values["t_ideal_fall_ps"] == pytest.approx(RDN * CLOAD * math.log(2) / PS, rel=0.01)
