import os
import pathlib
import statistics
import sys

import pytest
import yaml

from insetcells import datasheet
from insetcells.datasheet import DatasheetError, Figure

TESTS = pathlib.Path(__file__).parent
ROOT = TESTS.parent
SUMMARY = TESTS / "cases" / "datasheet_summary.md"
CURRENTS = {"template": "ringmos_current.sch", "format": "ascii", "suffix": ".data", "variables": ["ion", "ioff"]}


def summary(tmp_path, old=None, new=None):
    text = SUMMARY.read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new, 1)
    path = tmp_path / "summary.md"
    path.write_text(text)
    return path


def runs(folder, rows, stem="ringmos_current", collate=None):
    """Run folders as CACE lays them out: one per corner, or one per seed under each corner."""
    for index, (corner, lines) in enumerate(rows.items()):
        outer = folder / f"run_{index}"
        inner = [(outer / f"run_{seed}", {"corner": corner, collate: str(seed)}, line)
                 for seed, line in enumerate(lines)] if collate else [(outer, {"corner": corner}, lines)]
        for path, conditions, text in inner:
            path.mkdir(parents=True)
            (path / "conditions.yaml").write_text(yaml.safe_dump(conditions))
            (path / f"{stem}_{index}.data").write_text(text)
    return folder


def figure(values, minimum=None, maximum=None, corners=("tt_27",), unit="uA"):
    limits = {key: value for key, value in (("minimum", minimum), ("maximum", maximum)) if value is not None}
    return Figure("currents", "ion", "On-current", unit, limits, corners=list(corners),
                  values={corner: list(found) for corner, found in values.items()})


# UNITS
@pytest.mark.parametrize("unit, factor", [("uA", 1e-6), ("\u00b5A", 1e-6), ("nA", 1e-9), ("mV", 1e-3),
                                          ("um\u00b2", 1e-12), ("fF", 1e-15), ("ps", 1e-12), ("%", 0.01),
                                          ("", 1.0), ("V", 1.0)])
def test_scale(unit, factor):
    assert datasheet.scale(unit) == pytest.approx(factor)


@pytest.mark.parametrize("unit", ["\u03bcA", "furlong", "uAmps"])
def test_scale_refuses_units_cace_would_not_scale(unit):
    with pytest.raises(DatasheetError, match="unit"):
        datasheet.scale(unit)


# CACE SUMMARY
def test_summary_rows(tmp_path):
    rows = datasheet.read_summary(summary(tmp_path))
    assert list(rows) == ["ion", "ioff", "area"]
    assert rows["ion"].status == "pass"
    assert rows["ion"].tool == "ngspice"
    assert rows["ion"].values == {"minimum": (602.261, "uA"), "maximum": (1006.95, "uA")}
    assert rows["area"].values == {"maximum": (33.34, "um\u00b2")}


def test_summary_statuses(tmp_path):
    path = summary(tmp_path, "| Pass \u2705   |\n| Off", "| Fail \u274c   |\n| Off")
    path.write_text(path.read_text().replace("3.508 nA     | Pass \u2705", "3.508 nA     | Error \u2757"))
    rows = datasheet.read_summary(path)
    assert (rows["ion"].status, rows["ioff"].status, rows["area"].status) == ("fail", "error", "pass")


def test_missing_summary_fails(tmp_path):
    with pytest.raises(DatasheetError, match="CACE wrote no summary.md"):
        datasheet.read_summary(tmp_path / "summary.md")


@pytest.mark.parametrize("old, new, message", [
    ("**netlist source**: pex", "**netlist source**: schematic", "schematic netlist, not pex"),
    ("**netlist source**: pex", "", "names no netlist source"),
    ("Max Value", "Max Result", "unexpected table header"),
    ("602.261 uA", "602.2x1 uA", "not a number"),
    ("3.508 nA", "nan nA", "not a finite number"),
    ("Pass \u2705   |\n| Area", "Passed   |\n| Area", "unknown status"),
    ("| ioff            |", "| ioff | extra |", "cannot read row"),
    ("| area            |", "| ion             |", "appears twice"),
])
def test_garbled_summary_fails(tmp_path, old, new, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_summary(summary(tmp_path, old, new))


def test_summary_without_table_fails(tmp_path):
    path = tmp_path / "summary.md"
    path.write_text("\n# CACE Summary for x\n\n**netlist source**: pex\n\n")
    with pytest.raises(DatasheetError, match="no result table"):
        datasheet.read_summary(path)


# RESULT FILES
def test_result_file_rows(tmp_path):
    path = tmp_path / "bench_0.data"
    path.write_text("8.01052e-04 5.2078E-11 \n\n1e-3 2e-11\n")
    assert datasheet.read_data(path, ["ion", "ioff"]) == [{"ion": 8.01052e-04, "ioff": 5.2078e-11},
                                                          {"ion": 1e-3, "ioff": 2e-11}]
    assert datasheet.read_data(path, ["ion", None]) == [{"ion": 8.01052e-04}, {"ion": 1e-3}]


@pytest.mark.parametrize("text, message", [
    ("failed 5.2e-11\n", "is not a number"),
    ("5.2e-11\n", "1 values for 2 columns"),
    ("1e-3 2e-11 3\n", "3 values for 2 columns"),
    ("nan 2e-11\n", "not a finite number"),
    ("", "is empty"),
])
def test_garbled_result_file_fails(tmp_path, text, message):
    path = tmp_path / "bench_0.data"
    path.write_text(text)
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_data(path, ["ion", "ioff"])


def test_missing_result_file_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no result file"):
        datasheet.read_data(tmp_path / "bench_0.data", ["ion"])


def test_runs_by_corner(tmp_path):
    folder = runs(tmp_path / "currents", {"tt_27": "8e-4 5e-11\n", "ss_85": "6e-4 6e-11\n"})
    values = datasheet.collect_runs(folder, "ringmos_current", CURRENTS)
    assert values == {"ion": {"tt_27": [8e-4], "ss_85": [6e-4]}, "ioff": {"tt_27": [5e-11], "ss_85": [6e-11]}}


def test_run_without_result_fails(tmp_path):
    folder = runs(tmp_path / "currents", {"tt_27": "8e-4 5e-11\n", "ss_85": "6e-4 6e-11\n"})
    (folder / "run_1" / "ringmos_current_1.data").unlink()
    with pytest.raises(DatasheetError, match="no result file ringmos_current_1.data"):
        datasheet.collect_runs(folder, "ringmos_current", CURRENTS)


def test_run_without_corner_fails(tmp_path):
    folder = runs(tmp_path / "currents", {"tt_27": "8e-4 5e-11\n"})
    (folder / "run_0" / "conditions.yaml").write_text("seed: 1\n")
    with pytest.raises(DatasheetError, match="names no corner"):
        datasheet.collect_runs(folder, "ringmos_current", CURRENTS)


def test_no_runs_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no runs"):
        datasheet.collect_runs(tmp_path, "ringmos_current", CURRENTS)


def test_collated_runs_through_the_sigma_script(tmp_path):
    samples = {"tt_27": ["1e-3 -2e-3\n", "2e-3 1e-3\n", "-1e-3 4e-3\n"]}
    folder = runs(tmp_path / "mismatch", samples, stem="diffpair_offset_mc", collate="seed")
    config = {"variables": ["vos_p", "vos_n"], "collate": "seed", "script": "sigma.py",
              "script_variables": ["vos_p_sigma", "vos_n_sigma"]}
    script = ROOT / "cace" / "diffpair" / "scripts" / "sigma.py"
    values = datasheet.collect_runs(folder, "diffpair_offset_mc", config, script)
    assert values["vos_p"]["tt_27"] == [1e-3, 2e-3, -1e-3]
    assert values["vos_p_sigma"]["tt_27"] == [pytest.approx(statistics.stdev([1e-3, 2e-3, -1e-3]))]
    assert values["vos_n_sigma"]["tt_27"] == [pytest.approx(statistics.stdev([-2e-3, 1e-3, 4e-3]))]


def test_script_without_its_figure_fails(tmp_path):
    script = tmp_path / "short.py"
    script.write_text("def postprocess(results, conditions):\n    return {}\n")
    with pytest.raises(DatasheetError, match="gave no vos_p_sigma"):
        datasheet.run_script(script, {"vos_p": [1.0]}, {"corner": "tt_27"}, ["vos_p_sigma"])


# LIMITS
@pytest.mark.parametrize("value, status", [(1240.001, "fail"), (1239.999, "pass")])
def test_just_past_maximum(value, status):
    assert figure({"tt_27": [value * 1e-6]}, 580, 1240).judge() == status


@pytest.mark.parametrize("value, status", [(579.999, "fail"), (580.001, "pass")])
def test_just_past_minimum(value, status):
    assert figure({"tt_27": [value * 1e-6]}, 580, 1240).judge() == status


def test_failing_value_names_its_corner():
    found = figure({"tt_27": [800e-6], "ss_85": [570e-6]}, 580, 1240, corners=("tt_27", "ss_85"))
    assert found.judge() == "fail"
    assert found.problems == ["570 uA at ss_85 is below 580"]


@pytest.mark.parametrize("order", [("tt_27", "ss_85"), ("ss_85", "tt_27")])
def test_extremes_in_both_orders(order):
    values = {"tt_27": [801e-6], "ss_85": [602e-6]}
    found = figure({corner: values[corner] for corner in order}, corners=order)
    assert found.extremes() == ((602e-6, "ss_85"), (801e-6, "tt_27"))


def test_missing_corner_fails():
    found = figure({"tt_27": [800e-6]}, 580, 1240, corners=("tt_27", "ss_85"))
    assert found.judge() == "fail"
    assert "no value at ss_85" in found.problems


def test_figure_without_values_fails():
    found = figure({}, 580, 1240, corners=())
    assert found.judge() == "fail"
    assert found.problems == ["no value"]


def test_figure_not_run_by_choice():
    found = figure({}, 580, 1240)
    found.skipped = "runs at tt_0 only"
    assert found.judge() == "not run"


def test_out_of_reach_failure_is_a_listed_miss():
    found = figure({"tt_27": [1300e-6]}, 580, 1240)
    found.out_of_reach = "three attempts did not reach it"
    assert found.judge() == "fail"
    assert found.missed()


def test_out_of_reach_with_a_lost_corner_is_a_failure():
    found = figure({"tt_27": [1300e-6]}, 580, 1240, corners=("tt_27", "ss_85"))
    found.out_of_reach = "three attempts did not reach it"
    assert found.judge() == "fail"
    assert not found.missed()


def test_out_of_reach_that_is_met_fails():
    found = figure({"tt_27": [800e-6]}, 580, 1240)
    found.out_of_reach = "three attempts did not reach it"
    assert found.judge() == "fail"
    assert found.problems == ["it meets its limits, so its out_of_reach note must go"]
    assert not found.missed()


# CACE AGAINST THE RUN FOLDERS
def test_cace_verdict_must_match():
    rows = datasheet.read_summary(SUMMARY)
    found = figure({"tt_27": [602.261e-6], "ss_85": [1006.95e-6]}, 580, 1240, corners=("tt_27", "ss_85"))
    assert datasheet.cross_check(found, rows["ion"]) == []
    found.limits["maximum"] = 1000
    assert datasheet.cross_check(found, rows["ion"]) == ["CACE reported pass, the run folders give fail"]


def test_cace_values_must_match():
    rows = datasheet.read_summary(SUMMARY)
    found = figure({"tt_27": [602.261e-6], "ss_85": [1007.95e-6]}, 580, 1240, corners=("tt_27", "ss_85"))
    assert datasheet.cross_check(found, rows["ion"]) == [
        "CACE printed maximum 1006.95 uA, the run folders give 1007.95"]


def test_cace_unit_must_match():
    rows = datasheet.read_summary(SUMMARY)
    found = figure({"tt_27": [602.261e-9], "ss_85": [1006.95e-9]}, unit="nA", corners=("tt_27", "ss_85"))
    assert "CACE printed minimum in 'uA', the datasheet uses 'nA'" in datasheet.cross_check(found, rows["ion"])


def write_run(tmp_path, status="Pass \u2705"):
    run = tmp_path / "RUN_1"
    runs(run / "parameters" / "currents", {"tt_27": "6.02261e-4 3.508e-9\n"})
    text = SUMMARY.read_text().replace("1006.950 uA", "602.261 uA").replace("Pass \u2705   |\n| Off",
                                                                           f"{status}   |\n| Off")
    (run / "summary.md").write_text(text)
    sheet = {"name": "cell", "parameters": {"currents": {"tool": {"ngspice": CURRENTS}},
                                            "area": {"tool": "magic_area"}}}
    return run, sheet, datasheet.read_summary(run / "summary.md")


def test_values_from_cace(tmp_path):
    run, sheet, rows = write_run(tmp_path)
    group = [figure({}, unit="uA"), Figure("currents", "ioff", "Off-current", "nA", {})]
    found = datasheet.from_cace(run, sheet, "currents", group, rows, tmp_path)
    assert found == {"ion": {"tt_27": [6.02261e-4]}, "ioff": {"tt_27": [3.508e-9]}}
    area = datasheet.from_cace(run, sheet, "area", [Figure("area", "area", "Area", "um\u00b2", {})], rows, tmp_path)
    assert area == {"area": {"layout": [pytest.approx(33.34e-12)]}}


@pytest.mark.parametrize("status", ["Error \u2757", "Skip \U0001f7e7", "Unknown \u2753"])
def test_cace_error_gives_no_values(tmp_path, status):
    run, sheet, rows = write_run(tmp_path, status)
    with pytest.raises(DatasheetError, match="CACE gave ion the status"):
        datasheet.from_cace(run, sheet, "currents", [figure({})], rows, tmp_path)


def test_result_missing_from_summary_gives_no_values(tmp_path):
    run, sheet, rows = write_run(tmp_path)
    del rows["ion"]
    with pytest.raises(DatasheetError, match="the summary has no row for ion"):
        datasheet.from_cace(run, sheet, "currents", [figure({})], rows, tmp_path)


# NGSPICE FALLBACK
DIVIDER = """* divider at CACE{corner}
.include CACE{DUT_path}
.param top=CACE{top}
vin in 0 {top}
xdut in out cell
.control
set cace_v = failed
op
set cace_v = "$&v(out)"
echo $cace_v > CACE{simpath}/CACE{filename}_CACE{N}.data
.endc
.end
"""


def divider_root(tmp_path):
    root = tmp_path / "stage"
    (root / "netlist" / "pex").mkdir(parents=True)
    (root / "templates").mkdir()
    (root / "netlist" / "pex" / "cell.spice").write_text(".subckt cell a b\nr1 a b 1k\nr2 b 0 3k\n.ends cell\n")
    sheet = {"name": "cell", "PDK": "ihp-sg13g2",
             "default_conditions": {"corner": {"enumerate": ["tt_27", "ss_85"]}},
             "parameters": {"divider": {"conditions": {"top": {"enumerate": [1.2]}},
                                        "tool": {"ngspice": {"template": "divider.sch", "suffix": ".data",
                                                             "variables": ["v"]}}}}}
    return root, sheet


def test_fallback_runs_plain_ngspice(tmp_path):
    root, sheet = divider_root(tmp_path)
    values = datasheet.fallback(root, sheet, "divider", DIVIDER, pdk_root(), dict(os.environ, PDK="ihp-sg13g2"))
    assert values == {"v": {"tt_27": [pytest.approx(0.9)], "ss_85": [pytest.approx(0.9)]}}


def test_fallback_with_a_broken_deck_fails(tmp_path):
    broken = DIVIDER.replace("xdut in out cell", "xdut in out nocell")
    root, sheet = divider_root(tmp_path)
    with pytest.raises(DatasheetError, match="ngspice exited|is not a number"):
        datasheet.fallback(root, sheet, "divider", broken, pdk_root(), dict(os.environ, PDK="ihp-sg13g2"))


def test_fallback_without_the_kit_fails(tmp_path):
    root, sheet = divider_root(tmp_path)
    with pytest.raises(DatasheetError, match="spiceinit"):
        datasheet.fallback(root, sheet, "divider", DIVIDER, str(tmp_path / "nokit"), dict(os.environ))


def pdk_root():
    return os.environ.get("PDK_ROOT", "/opt/pdk")


# DATASHEET
def test_tool_column_and_failures():
    primitive = datasheet.Primitive("ringmos", ROOT / "cace" / "ringmos",
                                    {"name": "ringmos_p_6x4_w0p3", "description": "A ringed NMOS."},
                                    {}, ["ringmos_p_6x4_w0p3"])
    by_cace = figure({"tt_27": [801e-6]}, 580, 1240)
    by_ngspice = Figure("currents", "ioff", "Off-current", "nA", {"maximum": 42}, corners=["tt_27"],
                        values={"tt_27": [52e-12]}, tool="ngspice",
                        remarks=["CACE failed on the bench (CACE gave ioff the status error), so plain batch "
                                 "ngspice ran it"])
    by_cace.tool = "CACE"
    missing = Figure("area", "area", "Area", "um\u00b2", {"maximum": 35},
                     problems=["CACE produced no value: CACE is not installed"])
    run = {"date": "2026-01-01 12:00 UTC", "command": "python -m insetcells.datasheet --corners all",
           "config": "signoff/primitives.toml", "cace": "cace 2.13.0", "cace_problem": None}
    text = datasheet.datasheet_markdown(primitive, [by_cace, by_ngspice, missing], [{"name": "tt_27"}], run)
    assert "| On-current (`ion`) | uA | 580 | 1240 | 801 at tt_27 | 801 at tt_27 | pass | CACE |" in text
    assert "| Off-current (`ioff`) | nA |  | 42 | 0.052 at tt_27 | 0.052 at tt_27 | pass | ngspice |" in text
    assert "| Area (`area`) | um\u00b2 |  | 35 |  |  | **FAIL** | none |" in text
    assert "- Area failed: CACE produced no value: CACE is not installed; no value." in text
    assert "so plain batch ngspice ran it." in text
    assert "Written on 2026-01-01 12:00 UTC by `python -m insetcells.datasheet --corners all`." in text
    assert "cace 2.13.0 ran the benches" in text


def test_run_line_says_why_cace_could_not_run():
    primitive = datasheet.Primitive("ringmos", ROOT / "cace" / "ringmos", {"name": "ringmos_p_6x4_w0p3"}, {},
                                    ["ringmos_p_6x4_w0p3"])
    problem = "`cace --version` exited 1: ModuleNotFoundError: No module named 'tkinter'"
    run = {"date": "2026-01-01 12:00 UTC", "command": "python -m insetcells.datasheet", "cace": None,
           "config": "signoff/primitives.toml", "cace_problem": problem}
    text = datasheet.datasheet_markdown(primitive, [], [{"name": "tt_27"}], run)
    assert f"CACE could not run ({problem}), so plain batch ngspice ran the benches" in text
    assert "ran the benches on the netlists" in text


# CACE VERSION
def fake_cace(folder, body):
    path = folder / "cace"
    path.write_text(f"#!{sys.executable}\n{body}\n")
    path.chmod(0o755)
    return str(path)


def test_cace_that_cannot_import_says_why(tmp_path):
    cace = fake_cace(tmp_path, "raise ImportError(\"No module named '_tkinter'\")")
    version, problem = datasheet.cace_version(cace)
    assert version is None
    assert problem == f"`{cace} --version` exited 1: ImportError: No module named '_tkinter'"


@pytest.mark.parametrize("body, problem", [
    ("import sys; print('cace: error: the disk is full', file=sys.stderr); sys.exit(2)",
     "exited 2: cace: error: the disk is full"),
    ("import sys; sys.exit(3)", "exited 3: it printed nothing"),
    ("print('cace 2.12.0')", "printed 'cace 2.12.0', and the datasheets are written for CACE 2.13.0"),
    ("print('')", "printed nothing, and the datasheets are written for CACE 2.13.0"),
])
def test_cace_that_fails_or_differs_says_why(tmp_path, body, problem):
    cace = fake_cace(tmp_path, body)
    assert datasheet.cace_version(cace)[1] == f"`{cace} --version` {problem}"


def test_cace_of_the_right_version_runs(tmp_path):
    assert datasheet.cace_version(fake_cace(tmp_path, "print('cace 2.13.0')")) == ("cace 2.13.0", None)
    assert datasheet.cace_version(None) == (None, "CACE is not installed")


def test_error_line_of_a_chained_traceback():
    text = ("Traceback (most recent call last):\n  File \"a.py\", line 1\nKeyError: 'x'\n\n"
            "During handling of the above exception, another exception occurred:\n\n"
            "Traceback (most recent call last):\n  File \"a.py\", line 3\n    import tkinter\n"
            "ModuleNotFoundError: No module named 'tkinter'\n")
    assert datasheet.error_line(text) == "ModuleNotFoundError: No module named 'tkinter'"


# TEMPLATES
def test_schematic_escapes_the_template():
    text = datasheet.wrap_schematic('.lib CACE{templates}/corners.lib CACE{corner}\nv1 a 0 {vdd}\necho "a\\b"\n')
    assert "CACE\\{templates\\}/corners.lib CACE\\{corner\\}" in text
    assert "v1 a 0 \\{vdd\\}" in text
    assert 'echo \\\\"a\\\\\\\\b\\\\"' in text
    assert text.startswith("v {xschem version=")


def netlist_of(body):
    return ("** sch_path: /x/bench.sch\n**.subckt bench\n**** begin user architecture code\n\n\n"
            f"{body}\n\n**** end user architecture code\n**.ends\n.end\n")


TEMPLATE = "* bench\n.lib CACE{templates}/corners.lib CACE{corner}\nxdut a b\n+ cell\n.control\nop\n.endc\n"


def test_netlisted_deck_matches_its_template(tmp_path):
    run = tmp_path / "run_0"
    run.mkdir()
    (run / "conditions.yaml").write_text("corner: tt_27\ntemplates: /t\n")
    (run / "bench.spice").write_text(netlist_of("* bench\n.lib /t/corners.lib tt_27\nxdut a b cell\n.control\nop\n.endc"))
    datasheet.check_netlisted(tmp_path, "bench", TEMPLATE)


@pytest.mark.parametrize("body, message", [
    ("* bench\n.lib /t/corners.lib tt_27\nxdut a b bench\n.control\nop\n.endc", "is not the template"),
    ("* bench\n.lib /t/corners.lib ss_85\nxdut a b cell\n.control\nop\n.endc", "is not the template"),
    (None, "holds no code block"),
])
def test_netlisted_deck_that_differs_fails(tmp_path, body, message):
    run = tmp_path / "run_0"
    run.mkdir()
    (run / "conditions.yaml").write_text("corner: tt_27\ntemplates: /t\n")
    (run / "bench.spice").write_text(netlist_of(body) if body else "* nothing\n.end\n")
    with pytest.raises(DatasheetError, match=message):
        datasheet.check_netlisted(tmp_path, "bench", TEMPLATE)


def test_no_netlisted_deck_fails(tmp_path):
    with pytest.raises(DatasheetError, match="CACE left no bench.spice"):
        datasheet.check_netlisted(tmp_path, "bench", TEMPLATE)


def test_substitute():
    text = datasheet.substitute(".lib CACE{templates}/c.lib CACE{corner}\n.param x=CACE[2*3]\n.param y={vdd}\n",
                                {"templates": "/t", "corner": "tt_27"})
    assert text == ".lib /t/c.lib tt_27\n.param x=6\n.param y={vdd}\n"
    with pytest.raises(DatasheetError, match="CACE\\{seed\\} has no value"):
        datasheet.substitute(".option seed=CACE{seed}\n", {})
    with pytest.raises(DatasheetError, match="not plain arithmetic"):
        datasheet.substitute("CACE[__import__('os')]\n", {})


def test_condition_values():
    assert datasheet.condition_values({"enumerate": ["tt_27", "ss_85"]}) == ["tt_27", "ss_85"]
    assert datasheet.condition_values({"minimum": 1, "maximum": 3, "step": "linear"}) == ["1", "2", "3"]
    assert datasheet.condition_values({"minimum": 0, "typical": 1, "maximum": 2}) == ["0", "1", "2"]
    with pytest.raises(DatasheetError, match="not supported"):
        datasheet.condition_values({"minimum": 1, "maximum": 8, "step": "logarithmic"})


DECK = """* bench
.param x=1   $ a comment
* SUPPLY
vsupply vdd 0 {vdd}
xdut a b cell
.control
op
.endc
.end
"""


def test_template_keeps_the_circuit():
    template = "* cace bench\n.lib CACE{templates}/corners.lib CACE{corner}\n.include CACE{DUT_path}\n" \
               ".param  x=1\nvsupply vdd 0 {vdd}\nxdut a b\n+ cell\n.control\nset num_threads=1\n.endc\n"
    assert datasheet.check_circuit(template, DECK.replace("* SUPPLY", ".include cell.spice")) is None
    assert datasheet.check_circuit(template, DECK) is None
    changed = template.replace(".param  x=1", ".param x=2")
    assert datasheet.check_circuit(changed, DECK) == \
        "circuit line 1 is '.param x=2' in the template and '.param x=1' in the deck"
    shorter = template.replace("xdut a b\n+ cell\n", "")
    assert "'(nothing)' in the template and 'xdut a b cell' in the deck" in datasheet.check_circuit(shorter, DECK)


# CORNERS
def test_corner_library_sections():
    corners = [{"name": "ss_85", "process": "ss", "vdd": 1.2, "temp": 85, "cap": "wcs"}]
    text = datasheet.corner_library(corners, "/kit")
    assert ".lib ss_85\n.lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss\n" in text
    assert "cornerCAP.lib cap_wcs\n" in text
    assert "cornerMOSlv.lib mos_ss_mismatch\n" in text
    assert ".temp 85\n.param vdd=1.2\n.endl ss_85\n" in text


def test_typical_corner():
    corners = [{"name": "tt_27", "process": "tt", "vdd": 1.2, "temp": 27},
               {"name": "ss_85", "process": "ss", "vdd": 1.2, "temp": 85}]
    assert [corner["name"] for corner in datasheet.choose_corners(corners, "typical")] == ["tt_27"]
    assert len(datasheet.choose_corners(corners, "all")) == 2
    with pytest.raises(DatasheetError, match="one corner at tt and 27 C"):
        datasheet.choose_corners(corners[1:], "typical")


def test_corners_through_include(tmp_path):
    (tmp_path / "limits.toml").write_text('[[corner]]\nname = "tt_27"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n')
    (tmp_path / "top.toml").write_text(f'include = "{tmp_path / "limits.toml"}"\n')
    assert datasheet.read_corners(tmp_path / "top.toml")[0]["name"] == "tt_27"
    (tmp_path / "bare.toml").write_text('kind = "analog"\n')
    with pytest.raises(DatasheetError, match="defines no"):
        datasheet.read_corners(tmp_path / "bare.toml")


# THE PROJECT'S DATASHEETS
@pytest.mark.parametrize("name", sorted(path.name for path in (ROOT / "cace").iterdir()
                                        if (path / f"{path.name}.yaml").exists()))
def test_datasheets_load_and_keep_their_decks(name, monkeypatch):
    monkeypatch.chdir(ROOT)
    primitive = datasheet.load_primitive(pathlib.Path("cace") / name)
    for key, (deck, text) in primitive.decks.items():
        stem = pathlib.Path(primitive.datasheet["parameters"][key]["tool"]["ngspice"]["template"]).stem
        assert datasheet.check_circuit(primitive.templates[stem], text) is None, (name, key, deck)
    for parameter in primitive.datasheet["parameters"].values():
        for spec in parameter["spec"].values():
            datasheet.scale(spec.get("unit", ""))


def test_capbank_templates_keep_the_measurement_deck(monkeypatch):
    from insetcells import cells
    from insetcells.measure import capbank

    monkeypatch.chdir(ROOT)
    primitive = datasheet.load_primitive(pathlib.Path("cace") / "capbank")
    for key, parameter in primitive.datasheet["parameters"].items():
        bank = cells.from_name(parameter["conditions"]["bank"]["enumerate"][0])
        deck = capbank.deck(bank, "cell.spice", "header.spice", 1.2, capbank.TABLE)
        stem = pathlib.Path(parameter["tool"]["ngspice"]["template"]).stem
        assert datasheet.check_circuit(primitive.templates[stem], deck) is None, key


def test_main_refuses_without_pdk_root(monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert datasheet.main(["--corners", "typical"]) == 1
    assert "PDK_ROOT" in capsys.readouterr().err
