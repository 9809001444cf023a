import os
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "diffpair_offset.sp"
CELLS = {"p": "diffpair_p_w2_l0p3_f3_d2", "n": "diffpair_n_w2_l0p3_f3_d1"}
PINS = ["DA", "DB", "GA", "GB", "S", "RAIL"]
FIGURE = re.compile(r"^(vos_[pn]_mv) = (\S+)$", re.MULTILINE)


def kit():
    return pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pairs")
    environment = os.environ | {"PDK_ROOT": str(kit().parents[2]), "PDK": "ihp-sg13g2"}
    subprocess.run([sys.executable, "-m", "insetcells.build", "--out", str(folder), *CELLS.values()],
                   cwd=ROOT, env=environment, check=True, capture_output=True)
    return {side: folder / "netlist" / f"{cell}.spice" for side, cell in CELLS.items()}


def plant(deck, side, pin, volts):
    """The deck with a DC source in series with one gate pin of one pair."""
    lines = deck.split("\n")
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] == CELLS[side]:
            node = words[1 + PINS.index(pin)]
            words[1 + PINS.index(pin)] = f"{node}_planted"
            lines[index] = " ".join(words) + f"\nvplanted_{side}_{pin.lower()} {node}_planted {node} {volts}"
            return "\n".join(lines)
    raise AssertionError(f"no instance of {CELLS[side]} in the deck")


def simulate(folder, deck, netlists):
    """Runs the bench body at tt, 27 C, the way signoff frames it, and returns ({figure: value}, log, exit code)."""
    body = deck.split("\n", 1)[1].replace("\n.end\n", "\n")
    header = [f"* {DECK.stem} outside signoff", f".lib {kit() / 'models' / 'cornerMOSlv.lib'} mos_tt", ".temp 27",
              ".param vdd=1.2", *(f'.include "{path}"' for path in netlists)]
    (folder / "bench.sp").write_text("\n".join(header) + "\n" + body + "\n.end\n")
    start = (kit() / ".spiceinit").read_text() + "\nset num_threads=1\n"
    (folder / ".spiceinit").write_text(start)
    environment = os.environ | {"PDK_ROOT": str(kit().parents[2]), "PDK": "ihp-sg13g2"}
    done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    return {name: float(value) for name, value in FIGURE.findall(log)}, log, done.returncode


# PLANTED GATE SOURCES
@pytest.mark.parametrize("pin, sign", [("GB", 1.0), ("GA", -1.0)])
def test_planted_millivolt_reads_back(tmp_path, netlists, pin, sign):
    deck = DECK.read_text()
    for side in CELLS:
        deck = plant(deck, side, pin, "1.000m")
    figures, log, _ = simulate(tmp_path, deck, netlists.values())
    assert set(figures) == {"vos_p_mv", "vos_n_mv"}, log
    for value in figures.values():
        assert value == pytest.approx(sign * 1.000, rel=0.01)


@pytest.mark.parametrize("planted", [{"p": 1.0, "n": 3.0}, {"p": 3.0, "n": 1.0}])
def test_unequal_pairs_read_their_own(tmp_path, netlists, planted):
    deck = DECK.read_text()
    for side, millivolts in planted.items():
        deck = plant(deck, side, "GB", f"{millivolts}m")
    figures, log, _ = simulate(tmp_path, deck, netlists.values())
    for side, millivolts in planted.items():
        assert figures[f"vos_{side}_mv"] == pytest.approx(millivolts, rel=0.01), log


def test_symmetric_schematic_reads_zero(tmp_path, netlists):
    figures, log, _ = simulate(tmp_path, DECK.read_text(), netlists.values())
    assert set(figures) == {"vos_p_mv", "vos_n_mv"}, log
    assert all(abs(value) < 1e-4 for value in figures.values())


# TRANSCONDUCTANCE FLOOR
# At 0.6 uA of tail current the first step sees about 9 uS and at 0.7 uA about 10.5 uS,
# on either side of the 10 uS below which the deck prints nothing.
@pytest.mark.parametrize("tail, printed", [("0.6u", False), ("0.7u", True)])
def test_transconductance_floor(tmp_path, netlists, tail, printed):
    deck = DECK.read_text().replace(".param itail=100u", f".param itail={tail}")
    figures, log, _ = simulate(tmp_path, deck, netlists.values())
    assert (set(figures) == {"vos_p_mv", "vos_n_mv"}) == printed, log
    assert printed or "stopped" in log


# INPUTS THAT MUST GIVE NO FIGURE
def test_missing_cell_gives_no_figure(tmp_path, netlists):
    figures, log, code = simulate(tmp_path, DECK.read_text(), [netlists["p"]])
    assert figures == {}
    assert code != 0 or "Error" in log


def test_garbled_netlist_gives_no_figure(tmp_path, netlists):
    cut = tmp_path / "cut.spice"
    text = netlists["n"].read_text()
    cut.write_text(text[:text.index("XMB")])
    figures, log, code = simulate(tmp_path, DECK.read_text(), [netlists["p"], cut])
    assert figures == {}
    assert code != 0 or "Error" in log


def test_stalled_search_gives_no_figure(tmp_path, netlists):
    # Both gates of the NMOS pair sit on the common mode, so no gate step moves its balance.
    deck = re.sub(r"(?m)^(xn \S+ \S+) ga_n gb_n ", r"\1 cm_n cm_n ", DECK.read_text())
    figures, log, _ = simulate(tmp_path, deck, netlists.values())
    assert "vos_n_mv" not in figures
    assert "vos_p_mv" in figures, log
