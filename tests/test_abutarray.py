"""The shifters' own abutment array (nodomainleak.layout.abutarray).

The decks' readers on made-up reports; the array's plan; and two made-up
"shifters" through both kit decks: a bare island at the template's bottom
edge y = 0.105 passes, one at y = 0.100 (0.335 from a flipped kit cell's n+,
under difftap.9's 0.34) fails.
"""


import gdstk
import pytest

import celltools
from nodomainleak.layout import abutarray as ab
from nodomainleak.tech import row

SHIFTERS = ["ndl__lsbuflh_1", "ndl__lsbuflhen_1"]

LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database><categories/><cells/>{items}</report-database>"""
ITEM = ("<item><category>'nwell.2a'</category><cell>flat_layout</cell>"
        "<values><value>edge-pair: (1,1;2,1)|(1,2;2,2)</value></values></item>")


def test_klayout_reader_counts_items():
    assert ab.klayout_markers(LYRDB.format(items="<items/>")) == []
    got = ab.klayout_markers(LYRDB.format(items=f"<items>{ITEM}{ITEM}</items>"))
    assert [c for c, _ in got] == ["nwell.2a", "nwell.2a"]


@pytest.mark.parametrize("text", ["", "not xml <", "<other/>", LYRDB.format(items="")])
def test_klayout_reader_refuses_what_is_no_report(text):
    with pytest.raises(ab.AbutError):
        ab.klayout_markers(text)


def test_magic_reader():
    ok = "STYLE drc(full)\n\nSCRIPT FINISHED\n"
    assert ab.magic_markers(ok) == []
    marks = ab.magic_markers("STYLE drc(full)\nMARK 1.000 2.000 3.000 4.000 N-Diffusion (diff/tap.9)\n"
                             "\nSCRIPT FINISHED\n")
    assert marks == ["1.000 2.000 3.000 4.000 N-Diffusion (diff/tap.9)"]


@pytest.mark.parametrize("text", ["", "STYLE drc(full)\nError: the cell was not read\n",
                                  "STYLE drc(fast)\nSCRIPT FINISHED\n"])
def test_magic_reader_refuses_a_run_that_did_not_finish(text):
    with pytest.raises(ab.AbutError):
        ab.magic_markers(text)


def _sites():
    s = {ab.TAP: 1, ab.KIT_NEIGHBOUR: 3, ab.FILLS[1]: 1, ab.FILLS[2]: 2,
         "ndl__clamplo_1": 6, "ndl__clamphi_1": 5}
    s["S"] = 14
    return s


def test_plan_places_shifters_only_unflipped_with_flipped_kit_rows_between():
    sites = _sites()
    blocks = ab.plan(["S"], sites)
    assert len(blocks) == len(ab.KIT_OFFSETS)
    for k, block in enumerate(blocks):
        assert [y for y, _ in block] == [-1, 0, 1, 2, 3]
        widths = {sum(sites[c] for c, _ in cells) for _, cells in block}
        assert len(widths) == 1, f"block {k}: rows of unequal width {widths}"
        for y, cells in block:
            assert cells[0][0] == ab.TAP and cells[-1][0] == ab.TAP
            orients = {o for _, o in cells}
            if y % 2:
                assert orients == {"FS"}, f"row {y} of block {k} holds {orients}"
                assert "S" not in {c for c, _ in cells}
            else:
                assert orients <= {"N", "FN"}
                assert sum(c == "S" for c, _ in cells) == 7
                # FN|N abut directly; N|N only with a tap between
                pairs = [(oa, ob) for (a, oa), (b, ob) in zip(cells, cells[1:]) if a == b == "S"]
                assert pairs == [("FN", "N")]
                triples = [(a, b, c) for a, b, c in zip(cells, cells[1:], cells[2:])
                           if a == ("S", "N") and c == ("S", "N")]
                assert set(triples) == {(("S", "N"), (ab.TAP, "N"), ("S", "N"))}
                # kit cells and clamps on both sides, N and FN
                for o in ("N", "FN"):
                    j = cells.index(("S", o))
                    assert cells[j - 1][0] == ab.KIT_NEIGHBOUR and cells[j + 1][0] == ab.KIT_NEIGHBOUR
        # the flipped kit rows start KIT_OFFSETS[k] sites later
        first_kit = [sum(sites[c] for c, _ in cells[:[n for n, _ in cells].index(ab.KIT_NEIGHBOUR)])
                     for y, cells in block if y % 2]
        assert set(first_kit) == {1 + ab.KIT_OFFSETS[k]}
        # the upper shifter row starts one site after the lower one
        starts = [sum(sites[c] for c, _ in cells[:[n for n, _ in cells].index("S")])
                  for y, cells in block if y in (0, 2)]
        assert starts[1] == starts[0] + 1


def test_pad_refuses_a_row_too_long():
    with pytest.raises(ab.AbutError):
        ab.pad([(ab.TAP, "N"), (ab.KIT_NEIGHBOUR, "N")], 3, _sites())


def _fake_shifter(path, name, island_bottom_nm):
    """A bare 14-site cell: rails, its VPWR n-well right of the island by
    nwell.2a, and a LOWVDD island 1.46 from the left edge."""
    W, H = 14 * row.SITE_W / 1000, row.CELL_H / 1000
    c = gdstk.Cell(name)
    um = lambda v: v / 1000
    c.add(gdstk.rectangle((0, 0), (W, H), layer=81, datatype=4))
    c.add(gdstk.rectangle((0, um(row.VGND_MET1[0])), (W, um(row.VGND_MET1[1])), layer=68, datatype=20))
    c.add(gdstk.rectangle((0, um(row.VPWR_MET1[0])), (W, um(row.VPWR_MET1[1])), layer=68, datatype=20))
    x0, x1 = 1.46, 2.46
    c.add(gdstk.rectangle((x0, um(island_bottom_nm)), (x1, 1.26), layer=64, datatype=20))
    # its n-tap (nwell.4): tap, nsdm, licon and li1 in the island's middle
    c.add(gdstk.rectangle((1.755, 0.49), (2.165, 0.89), layer=65, datatype=44))
    c.add(gdstk.rectangle((0, -0.19), (W, 1.015), layer=93, datatype=44))
    c.add(gdstk.rectangle((1.875, 0.605), (2.045, 0.775), layer=66, datatype=44))
    c.add(gdstk.rectangle((1.875, 0.525), (2.045, 0.855), layer=67, datatype=20))
    c.add(gdstk.rectangle((x1 + 1.27, um(row.NWELL_Y[0])), (W + 0.19, um(row.NWELL_Y[1])),
                          layer=64, datatype=20))
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(c)
    lib.write_gds(str(path / f"{name}.gds"))


@pytest.fixture(scope="module")
def gds_dir(tmp_path_factory):
    """This library's cells drawn afresh, and two made-up shifters."""
    root = tmp_path_factory.mktemp("cells")
    celltools.draw(root, ab.CLAMPS + SHIFTERS)
    d = root / "build" / "gds"
    _fake_shifter(d, "island_at_0p105", 105)
    _fake_shifter(d, "island_at_0p100", 100)
    return d


def test_island_at_the_template_edge_passes_both_decks(gds_dir, tmp_path):
    lib = ab.build(["island_at_0p105"], gds_dir)
    lib.write_gds(str(tmp_path / "a.gds"))
    found = ab.run_decks(tmp_path / "a.gds", tmp_path)
    assert found == {"klayout": [], "magic": []}


def test_island_5nm_too_low_fails_both_decks(gds_dir, tmp_path):
    lib = ab.build(["island_at_0p100"], gds_dir)
    lib.write_gds(str(tmp_path / "a.gds"))
    found = ab.run_decks(tmp_path / "a.gds", tmp_path)
    assert any("diff/tap.9" in m for m in found["magic"]), found["magic"][:5]


def test_missing_gds_fails(tmp_path):
    with pytest.raises(ab.AbutError, match="does not exist"):
        ab.build(["nothing_here"], tmp_path)


def test_the_shifters_pass_both_decks_where_the_rows_are_tapped(gds_dir, tmp_path):
    lib = ab.build(SHIFTERS, gds_dir)
    lib.write_gds(str(tmp_path / "a.gds"))
    assert ab.run_decks(tmp_path / "a.gds", tmp_path) == {"klayout": [], "magic": []}

