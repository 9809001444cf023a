import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

from insetcells.checks import balance

TESTS = pathlib.Path(__file__).parent
ROOT = TESTS.parent
CASE = TESTS / "cases" / "balance_residue_amp.spice"
MIRRORS = {"DP": "DN", "XP": "XN", "YP": "YN", "OUTP": "OUTN", "INP": "INN", "BP0": "BN0", "BP1": "BN1"}
FIGURE = re.compile(r"^(\w+) = (-?\d+\.\d+)$")

# HAND CALCULATION OF THE CASE
# d: wiring 5.07 against 5.01 fF, junctions and gates the same on both sides (X1 is written
#    with its source on DN), MIMs 3 x 2.5048 against 2 x 2.5048 + 2.6212 fF; DN is larger by
#    0.1164 - 0.06 fF.
# x: wiring 1.1 fF each. P2's source junction is shorted to its bulk on X, and its drain
#    junction to Y charges X: 0.3 pF/m2 x 0.86306 + 2.6 um x 0.031915 fF against 0.4 and 3:
#    XN is larger by 0.086306 + 0.012766 fF.
# out: 2 + 0.02 (from DP) against 2.25 fF.
# in: wiring 1.9 fF each, P1 and P3 on both sides, and the stray 0.3 um x 0.3 um pmos gate X12
#    on INN: channel 17.525 x 0.285 x 0.20941 = 1.04592 fF, overlaps 2 x 0.081932 fF,
#    fringes 2 x 0.0315 fF and gate-bulk 0.005682 fF.
EXPECTED = {
    "d_ff": 0.1164 - 0.06,
    "x_ff": 0.086306 + 0.012766,
    "out_ff": 0.23,
    "in_ff": 1.04592 + 2 * 0.081932 + 2 * 0.0315 + 0.005682,
    "c_dp_dn_ff": 0.8, "c_dp_yp_ff": 0.35, "c_dn_yn_ff": 0.36, "c_dp_outp_ff": 0.02, "c_dn_outn_ff": 0.0,
    "c_dp_t1_ff": 0.9, "c_dn_t1_ff": 0.85,
}


def mirrored(text):
    swap = {**MIRRORS, **{value: key for key, value in MIRRORS.items()}}
    return re.sub(r"\b(" + "|".join(swap) + r")\b", lambda match: swap[match.group(1)], text)


def figures(capsys, path):
    code = balance.main(["figures", "residue_amp", "--netlist", str(path)])
    captured = capsys.readouterr()
    found = {}
    for line in captured.out.splitlines():
        match = FIGURE.match(line)
        assert match, line
        found[match.group(1)] = float(match.group(2))
    return code, found, captured.err


def test_figures_of_the_hand_case(capsys):
    code, found, err = figures(capsys, CASE)
    assert code == 0 and err == ""
    assert list(found) == list(EXPECTED)
    for figure, value in EXPECTED.items():
        assert found[figure] == pytest.approx(value, abs=2e-5), figure


def test_mirrored_halves_give_the_same_figures(tmp_path, capsys):
    path = tmp_path / "residue_amp.spice"
    path.write_text(mirrored(CASE.read_text()))
    assert "X4 YN DN XN XN" in path.read_text()
    code, found, _ = figures(capsys, path)
    assert code == 0
    swapped = {"c_dp_yp_ff": "c_dn_yn_ff", "c_dn_yn_ff": "c_dp_yp_ff", "c_dp_outp_ff": "c_dn_outn_ff",
               "c_dn_outn_ff": "c_dp_outp_ff", "c_dp_t1_ff": "c_dn_t1_ff", "c_dn_t1_ff": "c_dp_t1_ff"}
    for figure, value in EXPECTED.items():
        assert found[swapped.get(figure, figure)] == pytest.approx(value, abs=2e-5), figure


@pytest.mark.parametrize("outn, expected, verdict", [("2.221f", 0.201, "FAIL: OUTN exceeds OUTP by 0.201 fF"),
                                                     ("2.219f", 0.199, "PASS: OUTP and OUTN agree")])
def test_outputs_around_the_limit(tmp_path, capsys, outn, expected, verdict):
    path = tmp_path / "residue_amp.spice"
    path.write_text(CASE.read_text().replace("Cw12 OUTN VSS 2.25f", f"Cw12 OUTN VSS {outn}"))
    _, found, _ = figures(capsys, path)
    assert found["out_ff"] == pytest.approx(expected, abs=2e-5)
    assert balance.main([str(path), "--nets", "OUTP", "OUTN"]) == (1 if expected > 0.2 else 0)
    assert f"residue_amp: {verdict}" in capsys.readouterr().out


def test_bench_command(tmp_path):
    environment = os.environ | {"SIGNOFF_NETLIST": str(CASE), "SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run([sys.executable, "-m", "insetcells.checks.balance", "figures", "residue_amp"],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[:4] == ["d_ff = 0.05640", "x_ff = 0.09907", "out_ff = 0.23000", "in_ff = 1.27847"]
    assert result.stderr == ""


def test_pair_figures_are_unchanged_by_default(capsys):
    code = balance.main(["figures", "--netlist", str(CASE)])
    assert code == 2
    assert capsys.readouterr().err.startswith("residue_amp: balance: net DA is not in")


def simulated(folder, path, first, second):
    """C(first) and C(second) in fF from AC runs of the flat netlist, every net held at 0 V by a source."""
    models = balance.model_folder()
    shutil.copy(models.parent / ".spiceinit", folder / ".spiceinit")
    body = [line for line in path.read_text().splitlines() if not line.lower().startswith((".subckt", ".ends"))]
    nets = sorted(net for net in balance.read_netlist(path).nets if net != "0")
    deck = ["* every net held", *body, f".lib {models / balance.CORNER_FILE} {balance.CORNER}",
            f".lib {models / balance.CAP_CORNER_FILE} {balance.CAP_CORNER}", ".temp 21",
            *[f"V_{net} {net} 0 dc 0 ac 0" for net in nets], ".control", "set num_threads=1"]
    for net in (first, second):
        deck += [f"alter V_{net} acmag=1", "ac lin 1 1meg 1meg",
                 f"let c_{net} = -imag(i(V_{net})) / (2 * pi * 1e6) * 1e15", f'echo "{net} = $&c_{net}"',
                 f"alter V_{net} acmag=0"]
    (folder / "held.cir").write_text("\n".join(deck + [".endc", ".end"]) + "\n")
    environment = os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    result = subprocess.run(["ngspice", "-b", "held.cir"], cwd=folder, env=environment, capture_output=True, text=True)
    found = {net: re.findall(rf"^{net} = (\S+)$", result.stdout, re.MULTILINE) for net in (first, second)}
    assert result.returncode == 0 and "rror" not in result.stdout + result.stderr, result.stdout
    assert all(len(values) == 1 for values in found.values()), result.stdout
    return float(found[first][0]), float(found[second][0])


@pytest.mark.parametrize("first, second", [("dp", "dn"), ("xn", "xp"), ("outn", "outp")])
def test_case_agrees_with_simulation(tmp_path, first, second):
    # The device gates on these nets match between the halves, so their oxide cancels in the
    # difference whatever the bias. Junctions read about 2 % under the simulated ones.
    readings, _ = balance.measure(balance.read_netlist(CASE), [first, second])
    checked = readings[0].total - readings[1].total
    one, other = simulated(tmp_path, CASE, first, second)
    assert abs(checked) > 0.05
    assert checked == pytest.approx(one - other, rel=0.05)


# FAILURES
@pytest.mark.parametrize("edit, message", [
    (lambda text: re.sub(r"\bXN\b", "XQ", text), "net XN is not in"),
    (lambda text: re.sub(r"\bT1\b", "TA", text), "net T1 is not in"),
    (lambda text: text.replace("Cw12 OUTN VSS 2.25f", "Cw12 OUTN VSS 2.25x"), "line 37: '2.25x' has an unknown suffix"),
    (lambda text: text.replace("Cw9 XP VSS 1f", "Rw9 XP XP__1 5"), "is a resistor on net XP"),
    (lambda text: text.replace("X18 DN VSS cap_cmim l=1.3u", "X18 DN VSS cap_cmim"), "X18 .* is a cap_cmim without l"),
    (lambda text: text.replace("X12 T1 INN T1 T1 sg13_lv_pmos", "X12 T1 INN T1 T1 sg13_hv_pmos"),
     "X12 .* on net INN is a sg13_hv_pmos"),
])
def test_broken_netlist_fails(tmp_path, capsys, edit, message):
    text = CASE.read_text()
    path = tmp_path / "residue_amp.spice"
    path.write_text(edit(text))
    assert path.read_text() != text
    code, found, err = figures(capsys, path)
    assert code == 2
    assert found == {}
    assert err.startswith("residue_amp: balance: ") and re.search(message, err), err


def test_schematic_netlist_fails(tmp_path, capsys):
    # The schematic has no extracted capacitors, so there is nothing to balance
    path = tmp_path / "residue_amp.spice"
    path.write_text("\n".join(line for line in CASE.read_text().splitlines() if not line.startswith(("Cw", "R"))))
    code, found, err = figures(capsys, path)
    assert code == 2 and found == {}
    assert "no extracted capacitor on net DP" in err


def test_missing_netlist_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert balance.main(["figures", "residue_amp"]) == 2
    assert capsys.readouterr().err == "balance: no netlist given and SIGNOFF_NETLIST is not set\n"
    code, found, err = figures(capsys, tmp_path / "residue_amp.spice")
    assert code == 2 and found == {}
    assert err.startswith("residue_amp: balance: netlist ") and "does not exist" in err
