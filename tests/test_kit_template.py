"""The row template and the design rules against the kit's own files.

The template study tools/kit_template.py reads sky130_fd_sc_hd (GDS, cell
LEF, tech LEF), sky130A_mr.drc and sky130A.tech; every constant of
nodomainleak.tech.row, every rule of nodomainleak.tech.rules (the rules the
generators use) and every rule of the study's own STUDY_RULES must equal
what it reads.  Every key of nodomainleak.tech.rules must be named in a
rule("KEY") call under src/nodomainleak.  The reader must fail, never guess,
where the kit is missing or a rule line is broken.
"""

import ast
import json
from pathlib import Path

import pytest

import kit_template as kt
from nodomainleak.tech import layers, row, rules

CASES = Path(__file__).parent / "cases"
SRC = Path(__file__).parent.parent / "src" / "nodomainleak"


@pytest.fixture(scope="module")
def files():
    return kt.kit_files()  # fails, not skips, without $PDK_ROOT: the kit is required


@pytest.fixture(scope="module")
def readings(files):
    return kt.read_template(files)


@pytest.fixture(scope="module")
def kit(readings):
    return {k: r.value for k, r in readings.items()}


@pytest.fixture(scope="module")
def decks(files):
    return kt.read_decks(files)


@pytest.fixture(scope="module")
def island(readings, decks):
    space = decks["mr"].value("nwell.2a")[0]
    ndiff_space = kt.read_rule(decks, rules.RULES["ndiff_space_nwell"])[0]  # diff/tap.9
    return {k: r.value for k, r in kt.derive_island(readings, space, ndiff_space).items()}


# ------------------------------------------------------------ row template


def _span(kit, key):
    lo, hi = kit[key]
    return hi - lo


# row.py constant -> what the kit gives for it
ROW_FROM_KIT = {
    "SITE_W": lambda k: k["site.width"],
    "CELL_H": lambda k: k["cell.height"],
    "VGND_MET1": lambda k: k["met1.VGND.y"],
    "VPWR_MET1": lambda k: k["met1.VPWR.y"],
    "VGND_LI1": lambda k: k["li1.VGND.y"],
    "VPWR_LI1": lambda k: k["li1.VPWR.y"],
    "RAIL_MCON_X0": lambda k: k["mcon.rail.x0"],
    "NWELL_Y": lambda k: k["nwell.y"],
    "NWELL_X_OVERHANG": lambda k: k["nwell.x_overhang"],
    "HVTP_Y": lambda k: k["hvtp.y"],
    "PSDM_Y": lambda k: k["psdm.y"],
    "NSDM_Y": lambda k: k["nsdm.y"],
    "NDIFF_BOTTOM": lambda k: k["ndiff.bottom"],
    "NDIFF_MAX_W": lambda k: _span(k, "ndiff.y"),
    "PDIFF_TOP": lambda k: k["pdiff.top"],
    "POLY_ENDCAP_N": lambda k: k["poly.y"][0],
    "PIN_TRACK_X0": lambda k: k["li1.tracks"][0],
    "PIN_TRACK_Y0": lambda k: k["li1.tracks"][1],
    "TRACK_PITCH_Y": lambda k: k["li1.tracks"][3],
}

ROW_FROM_ISLAND = {
    # the bottom over a flipped kit cell's n+ (diff/tap.9), above nwell.2a's bound
    "ISLAND_Y": lambda i: (i["island.y_bottom_kit_below"], i["island.y_top"]),
    "ISLAND_EDGE_MIN_X": lambda i: i["island.edge_min_x"],
    "ISLAND_VPWR_WELL_SPACE": lambda i: i["island.vpwr_well_space"],
}


# row.py constants that are ours, each held to its derivation below
ROW_DERIVED = {"PDIFF_MAX_W"}


def test_every_row_constant_is_held_to_the_kit():
    names = {n for n in dir(row) if n.isupper()}
    assert names - set(ROW_FROM_KIT) - set(ROW_FROM_ISLAND) - ROW_DERIVED == set()


@pytest.mark.parametrize("name", sorted(ROW_FROM_KIT))
def test_row_constant_is_the_kits(name, kit):
    assert getattr(row, name) == ROW_FROM_KIT[name](kit)


@pytest.mark.parametrize("name", sorted(ROW_FROM_ISLAND))
def test_island_edge_follows_from_the_kit(name, island):
    assert getattr(row, name) == ROW_FROM_ISLAND[name](island)


def test_island_keeps_nwell_space_at_the_side_corners(island):
    assert island["island.side_corner_space"] >= island["island.vpwr_well_space"]


def test_site_and_cell_agree(kit):
    assert kit["site.height"] == kit["cell.height"] == row.CELL_H
    assert kit["mcon.rail.pitch"] == kit["li1.tracks"][2] == row.SITE_W
    assert row.cell_width(3) == kit["cell.inv_1.width"]


def test_grid_is_the_kits(kit):
    assert rules.GRID == kit["grid"]


def test_pdiff_width_is_the_psdm_band_less_the_kits_enclosure(kit):
    """PDIFF_MAX_W is ours: from the kit's psdm bottom edge, its implant
    enclosure of diffusion, up to the kit's p-diffusion top."""
    assert row.PDIFF_MAX_W == row.PDIFF_TOP - (row.PSDM_Y[0] + rules.rule("sdm_encl_diff"))
    assert row.PDIFF_MAX_W == _span(kit, "pdiff.y")


# ------------------------------------------------------------ layers


LAYER_FROM_KIT = {
    ("li1", "pin"): "pin.signal.shape",
    ("li1", "label"): "pin.signal.label",
    ("met1", "pin"): "pin.power.shape",
    ("met1", "label"): "pin.power.label",
    ("nwell", "pin"): "pin.VPB.shape",
    ("nwell", "label"): "pin.VPB.label",
    ("pwell", "pin"): "pin.VNB.shape",
    ("pwell", "label"): "pin.VNB.label",
    ("boundary", "drawing"): "boundary.layer",
    ("areaid.standardc", "drawing"): "areaid.standardc.layer",
}


@pytest.mark.parametrize("layer", sorted(LAYER_FROM_KIT))
def test_pin_and_marker_layers_are_the_kits(layer, kit):
    number = "/".join(str(n) for n in layers.gds_layer(*layer))
    assert number == kit[LAYER_FROM_KIT[layer]]


# ------------------------------------------------------------ rules


ALL_RULES = kt.all_rules()
FILE_RULES = sorted(k for k, (r, _) in ALL_RULES.items() if r.source in kt.FILE_SOURCES)


@pytest.mark.parametrize("key", FILE_RULES)
def test_rule_is_the_rule_files(key, decks):
    rule = ALL_RULES[key][0]
    value, _ = kt.read_rule(decks, rule)
    assert rule.value == value


def test_sdm_enclosure_is_inv_1s(kit):
    drawn = min(kit["nsdm.encl_ndiff"], kit["psdm.encl_pdiff"])
    assert rules.rule("sdm_encl_diff") == drawn


def test_npc_enclosure_is_inv_1s(kit):
    assert rules.rule("npc_encl_polylicon") == kit["npc.encl_polylicon"]


def test_every_kit_rule_is_held_to_inv_1():
    """The two "kit" rules are the two held to inv_1 just above."""
    kit_rules = {k for k, (r, _) in ALL_RULES.items() if r.source == "kit"}
    assert kit_rules == {"sdm_encl_diff", "npc_encl_polylicon"}


def test_script_drops_no_rule(capsys):
    """Every file rule is either printed or named as an error; the exit status says which."""
    status = kt.main(["--json"])
    out = json.loads(capsys.readouterr().out)
    named = {line.split(" ", 1)[0] for line in out["errors"]}
    assert set(FILE_RULES) == set(out["rules"]) - {k for k in out["rules"] if k.endswith(".stdcell")} | named
    assert status == (1 if out["errors"] else 0)
    for key, entry in out["rules"].items():
        base = key.removesuffix(".stdcell")
        assert entry["used_by"] == ("generators" if base in rules.RULES else "study"), key


def test_a_key_in_both_tables_fails():
    rule = rules.RULES["nwell_space"]
    with pytest.raises(kt.KitError, match="both .*: nwell_space"):
        kt.all_rules({"nwell_space": rule, "li_width": rule}, {"nwell_space": rule})


# ------------------------------------------------------------ rules.py: used by a generator


def rule_call_keys(src):
    """Keys named by a rule("KEY") call in the Python files under src.

    Read with ast, so a key in a comment or docstring is no call; rules.py,
    which defines rule(), is left out.  A folder with no Python file or a file
    that does not parse fails with its path.
    """
    files = sorted(p for p in Path(src).rglob("*.py") if p.name != "rules.py")
    if not files:
        raise ValueError(f"no Python file under {src}")
    keys = set()
    for path in files:
        try:
            tree = ast.parse(path.read_text(), filename=str(path))
        except SyntaxError as exc:
            raise ValueError(f"{path}: does not parse ({exc.msg}, line {exc.lineno})") from None
        for node in ast.walk(tree):
            func = getattr(node, "func", None)
            name = getattr(func, "id", None) or getattr(func, "attr", None)
            if (isinstance(node, ast.Call) and name == "rule" and len(node.args) == 1
                    and isinstance(node.args[0], ast.Constant) and isinstance(node.args[0].value, str)):
                keys.add(node.args[0].value)
    return keys


def unused_rules(table, src):
    """Keys of a rule table that no generator names, sorted."""
    return sorted(set(table) - rule_call_keys(src))


def test_every_rule_of_rules_py_is_used_by_a_generator():
    unused = unused_rules(rules.RULES, SRC)
    assert unused == [], f"rules.py keys that no generator reads: {unused}"


def test_an_unused_key_fails_the_used_check():
    """Just past the limit: one key more than the generators name."""
    table = dict(rules.RULES, nokey_unused=rules.RULES["li_width"])
    assert unused_rules(table, SRC) == ["nokey_unused"]


def test_a_key_named_only_in_a_comment_or_docstring_is_unused(tmp_path):
    (tmp_path / "gen.py").write_text('"""rule("b")"""\n'
                                     'A = rule("a")  # rule("c")\n'
                                     'B = rules.rule("d")\n')
    assert unused_rules({"a": 1, "b": 2, "c": 3, "d": 4}, tmp_path) == ["b", "c"]


def test_used_check_without_source_fails(tmp_path):
    with pytest.raises(ValueError, match="no Python file"):
        rule_call_keys(tmp_path)


def test_used_check_on_garbled_source_fails(tmp_path):
    (tmp_path / "gen.py").write_text('A = rule("a"\n')
    with pytest.raises(ValueError, match=r"gen\.py: does not parse"):
        rule_call_keys(tmp_path)


# ------------------------------------------------------------ failures


def test_missing_gds_fails(files, tmp_path):
    with pytest.raises(kt.KitError, match="missing"):
        kt.read_template(files._replace(gds=tmp_path / "nokit.gds"))


def test_missing_lydrc_fails(files, tmp_path):
    with pytest.raises(kt.KitError, match="missing"):
        kt.read_decks(files._replace(lydrc=tmp_path / "nokit.lydrc"))


def test_missing_cell_fails(files):
    with pytest.raises(kt.KitError, match="sky130_fd_sc_hd__nocell_1"):
        kt.read_cells(files.gds, [kt.INV, "sky130_fd_sc_hd__nocell_1"])


def test_missing_layer_fails(files):
    tap = kt.read_cells(files.gds, [kt.TAP])[kt.TAP]
    with pytest.raises(kt.KitError, match="npc"):
        kt.polygons(tap, "npc")  # the tap cell draws no npc


def test_script_without_kit_exits_nonzero_and_prints_nothing(tmp_path, capsys):
    assert kt.main(["--pdk-root", str(tmp_path / "nokit")]) != 0
    out = capsys.readouterr()
    assert out.out == ""
    assert "missing" in out.err


def test_garbled_mr_rule_fails():
    deck = kt.MrDeck(CASES / "garbled_mr.drc")
    assert deck.value("hvtp.1")[0] == 380
    with pytest.raises(kt.KitError, match="0.48"):
        deck.value("nwell.1")
    with pytest.raises(kt.KitError, match="no number"):
        deck.value("nwell.2a")


def test_garbled_magic_rule_fails():
    tech = kt.MagicTech(CASES / "garbled_magic.tech")
    assert tech.value("poly.8")[0] == 130
    with pytest.raises(kt.KitError, match="no number"):
        tech.value("licon.11")
    with pytest.raises(kt.KitError, match="several values"):
        tech.value("licon.1")


@pytest.mark.parametrize("source, name", [("mr", "nwell.99"), ("lydrc", "hvtp.99"), ("magic", "licon.99"),
                                          ("mr", "hvtp.3"), ("mr", "npc.4")])
def test_absent_rule_fails(source, name, decks):
    with pytest.raises(kt.KitError, match="not in"):
        kt.read_rule(decks, rules.Rule(0, name, source, "absent"))


def test_island_bottom_over_a_flipped_kit_cell(readings, decks):
    """Second review, case 1, as a hand calculation: a flipped inv_1 below puts n+ at
    y = -0.235, so diff/tap.9 (0.34) lifts the island's bottom to 0.105, above
    the plan's -0.035; two flipped islands then stand 0.21 apart, under
    nwell.2a (1.27).  The shifter generator must keep this bound."""
    space = decks["mr"].value("nwell.2a")[0]
    derived = kt.derive_island(readings, space, 340)
    assert derived["island.y_bottom_kit_below"].value == -235 + 340
    assert derived["island.mirror_gap_kit_below"].value == 210
    assert derived["island.y_bottom_kit_below"].value > derived["island.y_bottom"].value
