# Tests for the template reader and checker

import importlib.util
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
READER = ROOT / "tech" / "template.py"
CHECKER = ROOT / "tech" / "check_template.py"
CASES = ROOT / "tests" / "cases" / "template"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT_LEF = KIT / "libs.ref" / "sg13g2_stdcell" / "lef"
KIT_GDS = KIT / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"
REFERENCE_CELLS = ("sg13g2_inv_1", "sg13g2_buf_16", "sg13g2_fill_1")
RULES = ("boundary", "rails", "nwell_edges", "psd_edges", "taps", "side_clearance")


def load_module(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


cells = load_module("template_cells", CASES / "template_cells.py")
reader = load_module("tech_template", READER)


# Print each test name ahead of its result, because -q shows only dots
@pytest.fixture(autouse=True)
def progress(request):
    reporter = request.config.pluginmanager.get_plugin("terminalreporter")
    capture = request.config.pluginmanager.get_plugin("capturemanager")
    quiet = request.config.option.verbose < 1 and reporter is not None
    if quiet:
        with capture.global_and_fixture_disabled():
            reporter.write(f"\n{request.node.name} ")
    yield


def run(script, *args):
    return subprocess.run([sys.executable, str(script), *map(str, args)],
                          capture_output=True, text=True, timeout=300)


def results(output):
    lines = {}
    for line in output.splitlines():
        verdict, _, rest = line.partition(" ")
        if verdict in ("PASS", "FAIL"):
            cell, rule, detail = rest.split(" ", 2)
            lines[rule] = (verdict, cell, detail)
    return lines


@pytest.fixture(scope="session")
def kit_template(tmp_path_factory):
    out_dir = tmp_path_factory.mktemp("template")
    result = run(READER, "--out-dir", out_dir)
    assert result.returncode == 0, result.stderr
    return json.loads((out_dir / "template.json").read_text()), out_dir


@pytest.fixture(scope="session")
def kit_widths():
    _, _, macros = reader.read_lef([KIT_LEF / "sg13g2_tech.lef", KIT_LEF / "sg13g2_stdcell.lef"])
    return {cell: reader.lef_rails(macros, cell)[0][0] for cell in REFERENCE_CELLS}


@pytest.fixture
def template_file(kit_template):
    return kit_template[1] / "template.json"


def garble(path, kind):
    if kind == "random":
        path.write_bytes(os.urandom(512))
    else:
        path.write_bytes(KIT_GDS.read_bytes()[:100])
    return path


# Reader on the real kit

def test_kit_template(kit_template):
    data, out_dir = kit_template
    figures = data["template"]
    assert (figures["site_width"], figures["site_height"]) == (0.48, 3.78)
    assert (figures["rail_vss_y0"], figures["rail_vss_y1"]) == (-0.22, 0.22)
    assert (figures["rail_vdd_y0"], figures["rail_vdd_y1"]) == (3.56, 4.0)

    tcl = (out_dir / "template.tcl").read_text()
    for key in reader.FEATURES:
        assert f"set template({key}) {figures[key]:.3f}\n" in tcl
    assert set(data["layers"]) == set(reader.LAYERS)
    assert data["sources"]["gds"] == str(KIT_GDS.resolve())


def test_kit_cells_pass_check(kit_template, template_file, tmp_path):
    layout = db.Layout()
    layout.read(str(KIT_GDS))
    paths = []
    for name in REFERENCE_CELLS:
        options = db.SaveLayoutOptions()
        options.select_cell(layout.cell(name).cell_index())
        paths.append(tmp_path / f"{name}.gds")
        layout.write(str(paths[-1]), options)
    result = run(CHECKER, "--template", template_file, *paths)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.count("PASS ") == len(RULES) * len(REFERENCE_CELLS)


# Reader on test libraries

def reference_library(path, kit_template, kit_widths, odd_cell=None, changes=None):
    specs = []
    for name in REFERENCE_CELLS:
        spec = {"name": name, "width": kit_widths[name]}
        if name == odd_cell:
            spec["changes"] = changes
        specs.append(spec)
    return cells.write_cells(path, kit_template[0], specs)


def test_agreeing_library_reproduces_template(kit_template, kit_widths, tmp_path):
    gds = reference_library(tmp_path / "agree.gds", kit_template, kit_widths)
    result = run(READER, "--kit-gds", gds, "--out-dir", tmp_path / "build")
    assert result.returncode == 0, result.stderr
    data = json.loads((tmp_path / "build" / "template.json").read_text())
    assert data["template"] == kit_template[0]["template"]


@pytest.mark.parametrize("odd_cell", [REFERENCE_CELLS[0], REFERENCE_CELLS[-1]], ids=["first", "last"])
def test_reference_cells_disagree(kit_template, kit_widths, tmp_path, odd_cell):
    bottom = kit_template[0]["template"]["nwell_y0"]
    gds = reference_library(tmp_path / "odd.gds", kit_template, kit_widths,
                            odd_cell, {"nwell_y0": bottom + 0.005})
    result = run(READER, "--kit-gds", gds, "--out-dir", tmp_path / "build")
    assert result.returncode != 0
    if odd_cell == REFERENCE_CELLS[0]:
        pair = f"{REFERENCE_CELLS[0]} {bottom + 0.005:.3f} um, {REFERENCE_CELLS[1]} {bottom:.3f} um"
    else:
        pair = f"{REFERENCE_CELLS[0]} {bottom:.3f} um, {REFERENCE_CELLS[-1]} {bottom + 0.005:.3f} um"
    assert f"template: NWell bottom differs: {pair}" in result.stderr
    assert not (tmp_path / "build" / "template.json").exists()


@pytest.mark.parametrize("option", ["--kit-lef", "--kit-gds", "--layermap"])
def test_reader_missing_file(tmp_path, option):
    missing = tmp_path / "nokit" / "missing"
    result = run(READER, option, missing, "--out-dir", tmp_path / "build")
    assert result.returncode != 0
    assert "cannot read" in result.stderr and str(missing) in result.stderr


@pytest.mark.parametrize("kind", ["random", "truncated"])
def test_reader_garbled_gds(tmp_path, kind):
    gds = garble(tmp_path / "garbled.gds", kind)
    result = run(READER, "--kit-gds", gds, "--out-dir", tmp_path / "build")
    assert result.returncode != 0
    assert f"cannot read GDS {gds}" in result.stderr


def test_reader_lef_without_site(tmp_path):
    text = (KIT_LEF / "sg13g2_stdcell.lef").read_text()
    lef = tmp_path / "nosite.lef"
    lef.write_text(re.sub(r"\bSITE\s+CoreSite\s.*?END\s+CoreSite\s", "", text, flags=re.S))
    assert "SITE  CoreSite" in text and "CoreSite\n" not in lef.read_text()
    result = run(READER, "--kit-lef", KIT_LEF / "sg13g2_tech.lef", lef, "--out-dir", tmp_path / "build")
    assert result.returncode != 0
    assert "no SITE CoreSite" in result.stderr


def test_reader_lef_without_rail(tmp_path):
    text = (KIT_LEF / "sg13g2_stdcell.lef").read_text()
    lef = tmp_path / "norail.lef"
    lef.write_text(text.replace("PIN VDD", "PIN VPWR").replace("END VDD", "END VPWR"))
    result = run(READER, "--kit-lef", KIT_LEF / "sg13g2_tech.lef", lef, "--out-dir", tmp_path / "build")
    assert result.returncode != 0
    assert f"MACRO {REFERENCE_CELLS[0]} has no PIN VDD" in result.stderr


# Checker on test cells

def five_sites(kit_template):
    return 5 * kit_template[0]["template"]["site_width"]


def check_cell(kit_template, template_file, tmp_path, name="iv_test_1", **spec):
    spec.setdefault("width", five_sites(kit_template))
    gds = cells.write_cells(tmp_path / f"{name}.gds", kit_template[0], [dict(name=name, **spec)])
    result = run(CHECKER, "--template", template_file, gds)
    return result, results(result.stdout)


def test_good_cell_passes(kit_template, template_file, tmp_path):
    result, lines = check_cell(kit_template, template_file, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert [lines[rule][0] for rule in RULES] == ["PASS"] * len(RULES)


def test_inner_thick_oxide_passes(kit_template, template_file, tmp_path):
    figures = kit_template[0]["template"]
    site = figures["site_width"]
    box = (site, figures["psd_high_y0"], 4 * site, figures["psd_high_y1"])
    result, lines = check_cell(kit_template, template_file, tmp_path, extra=[("ThickGateOx", box)])
    assert result.returncode == 0, result.stdout + result.stderr
    assert lines["side_clearance"][0] == "PASS"


def fault_cases():
    return {
        "rail_narrower": (lambda f: {"changes": {"rail_vdd_y1": f["rail_vdd_y1"] - 0.01}},
                          {"rails": "VDD rail"}),
        "rail_wider": (lambda f: {"changes": {"rail_vss_y0": f["rail_vss_y0"] - 0.01}},
                       {"rails": "VSS Metal1 at the left edge"}),
        "nwell_edge_off": (lambda f: {"changes": {"nwell_y0": f["nwell_y0"] + 0.005}},
                           {"nwell_edges": "NWell at the left edge"}),
        "psd_edge_off": (lambda f: {"changes": {"psd_high_y0": f["psd_high_y0"] - 0.005}},
                         {"psd_edges": "pSD at the left edge"}),
        "width_off_grid": (lambda f: {"width": 5 * f["site_width"] + 0.01},
                           {"boundary": "is no multiple"}),
        "missing_vdd_tap": (lambda f: {"omit": ("tap_vdd",)},
                            {"taps": "VDD tap Activ"}),
        "thick_oxide_at_edge": (lambda f: {"extra": [("ThickGateOx", (0, f["psd_high_y0"], f["site_width"],
                                                                      f["psd_high_y1"]))]},
                                {"side_clearance": "ThickGateOx at x 0.000"}),
        "nwell_island_at_edge": (lambda f: {"extra": [("NWell", (-f["nwell_overhang"], f["rail_vss_y1"], f["site_width"],
                                                                 (f["rail_vss_y1"] + f["nwell_y0"]) / 2))]},
                                 {"nwell_edges": "NWell at the left edge", "side_clearance": "NWell island"}),
    }


@pytest.mark.parametrize("case", list(fault_cases()))
def test_fault_fails(kit_template, template_file, tmp_path, case):
    make_spec, expected = fault_cases()[case]
    result, lines = check_cell(kit_template, template_file, tmp_path, **make_spec(kit_template[0]["template"]))
    assert result.returncode != 0
    assert set(lines) == set(RULES), result.stdout
    for rule in RULES:
        verdict, _, detail = lines[rule]
        if rule in expected:
            assert verdict == "FAIL" and expected[rule] in detail, result.stdout
        else:
            assert verdict == "PASS", result.stdout


# Checker inputs that cannot be read

def assert_not_checked(result, reason):
    assert result.returncode != 0
    lines = results(result.stdout)
    assert [lines[rule][0] for rule in RULES] == ["FAIL"] * len(RULES), result.stdout
    assert all(reason in lines[rule][2] for rule in RULES), result.stdout


def test_checker_missing_gds(template_file, tmp_path):
    result = run(CHECKER, "--template", template_file, tmp_path / "iv_test_1.gds")
    assert_not_checked(result, "no such file")


@pytest.mark.parametrize("kind", ["random", "truncated"])
def test_checker_garbled_gds(template_file, tmp_path, kind):
    gds = garble(tmp_path / "iv_test_1.gds", kind)
    result = run(CHECKER, "--template", template_file, gds)
    assert_not_checked(result, f"cannot read GDS {gds}")


def test_checker_missing_top_cell(kit_template, template_file, tmp_path):
    gds = cells.write_cells(tmp_path / "iv_test_1.gds", kit_template[0],
                            [{"name": "iv_other_1", "width": five_sites(kit_template)}])
    result = run(CHECKER, "--template", template_file, gds)
    assert_not_checked(result, "no top cell iv_test_1")


def test_checker_missing_boundary(kit_template, template_file, tmp_path):
    layers = dict(kit_template[0]["layers"], prBoundary=[kit_template[0]["layers"]["prBoundary"][0], 99])
    data = dict(kit_template[0], layers=layers)
    gds = cells.write_cells(tmp_path / "iv_test_1.gds", data, [{"name": "iv_test_1", "width": five_sites(kit_template)}])
    result = run(CHECKER, "--template", template_file, gds)
    assert result.returncode != 0
    assert results(result.stdout)["boundary"][0] == "FAIL"
    assert "no prBoundary" in results(result.stdout)["boundary"][2]


@pytest.mark.parametrize("kind", ["missing", "garbled", "incomplete"])
def test_checker_bad_template(kit_template, tmp_path, kind):
    template = tmp_path / "template.json"
    if kind == "garbled":
        template.write_text("{\"template\": ")
    elif kind == "incomplete":
        data = json.loads(json.dumps(kit_template[0]))
        del data["template"]["tap_vdd_y1"]
        template.write_text(json.dumps(data))
    gds = cells.write_cells(tmp_path / "iv_test_1.gds", kit_template[0],
                            [{"name": "iv_test_1", "width": five_sites(kit_template)}])
    result = run(CHECKER, "--template", template, gds)
    assert result.returncode != 0
    assert "check_template:" in result.stderr and str(template) in result.stderr
    assert "PASS" not in result.stdout
