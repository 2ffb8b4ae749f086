"""Row-cell generator: what it refuses and what it just allows.

The refused and allowed tables are edits of a copy of cells/ndl__clamphi_1.toml
in tmp_path.
"""

import re
from pathlib import Path

import pytest

from nodomainleak import sizetable
from nodomainleak.layout import export_gds, rowcell

ROOT = Path(__file__).parents[1]
HI = (ROOT / "cells" / "ndl__clamphi_1.toml").read_text()
CELLS = ("ndl__clamphi_1", "ndl__clamplo_1")


def device_block(text, group):
    start = text.index(f"[devices.{group}]")
    end = text.find("[devices.", start + 1)
    return text[start:end if end > 0 else len(text)]


def with_size(text, group, field, value):
    """The table text with one field of one device group changed."""
    block = device_block(text, group)
    new, n = re.subn(rf"(?m)^{field} = .*$", f"{field} = {value}", block)
    assert n == 1, (group, field)
    return text.replace(block, new)


def with_all(text, groups, field, value):
    for g in groups:
        text = with_size(text, g, field, value)
    return text


def table(tmp_path, text, name="ndl__clamphi_1"):
    path = tmp_path / f"{name}.toml"
    path.write_text(text)
    return sizetable.load(path)


N_GROUPS, P_GROUPS = ("nor_n", "inv_n"), ("nor_p", "inv_p")
ALL_GROUPS = N_GROUPS + P_GROUPS


# -- refused ------------------------------------------------------------------

@pytest.mark.parametrize("text, error, match", [
    (with_size(HI, "nor_n", "w", 0.42), rowcell.LayoutError, r"poly\.7"),
    (with_all(HI, N_GROUPS, "w", 0.415), ValueError, r"415 nm is under 420"),
    (with_all(HI, N_GROUPS, "w", 0.655), ValueError, r"nmos W 655 nm is over the row band's 650"),
    (with_all(HI, P_GROUPS, "w", 0.98), ValueError, r"pmos W 980 nm is over the row band's 975"),
    (with_all(HI, ALL_GROUPS, "l", 0.185), ValueError, r"licon\.11"),
    (with_size(HI, "nor_n", "fingers", 2), rowcell.LayoutError, r"nor_n asks 2 fingers"),
    (HI.replace('inputs = ["A", "SLEEP"]', 'inputs = ["SLEEP", "A"]'), rowcell.LayoutError, r"differ from topology"),
    (HI.replace('outputs = ["X"]', 'outputs = ["Y"]'), rowcell.LayoutError, r"differ from topology"),
    (HI.replace('topology = "nor2_inv"', 'topology = "nor3_inv"'), KeyError, r"no topology 'nor3_inv'"),
], ids=["step-in-shared-column", "w-under-bin", "nmos-w-over-band", "pmos-w-over-band",
        "l-over-licon11", "two-fingers", "pins-reordered", "pins-renamed", "unknown-topology"])
def test_generator_refuses(tmp_path, text, error, match):
    t = table(tmp_path, text)
    with pytest.raises(error, match=match):
        rowcell.generate(t)


def test_step_message_names_both_devices(tmp_path):
    t = table(tmp_path, with_size(HI, "nor_n", "w", 0.42))
    with pytest.raises(rowcell.LayoutError, match=r"MN_X \(W 650 nm\) and MN_S \(W 420 nm\)"):
        rowcell.generate(t)


# -- just inside each limit ---------------------------------------------------

@pytest.mark.parametrize("text", [
    with_all(HI, N_GROUPS, "w", 0.42),
    with_all(HI, P_GROUPS, "w", 0.975),
    with_all(HI, ALL_GROUPS, "l", 0.18),
], ids=["w-0.42", "pmos-w-0.975", "l-0.18"])
def test_generator_builds_at_the_limit(tmp_path, text):
    t = table(tmp_path, text)
    cell = rowcell.generate(t)
    export_gds.write_gds(cell.dsn, tmp_path / "limit.gds")
    assert (tmp_path / "limit.gds").stat().st_size > 0
    assert set(cell.li) >= {"A", "SLEEP", "X"}


# -- the real cells -----------------------------------------------------------

@pytest.fixture(scope="module", params=CELLS)
def real(request):
    t = sizetable.load(ROOT / "cells" / f"{request.param}.toml")
    return t, rowcell.generate(t)


def test_li1_on_every_port_net(real):
    t, cell = real
    for net in t["pins"]["inputs"] + t["pins"]["outputs"] + ["VGND", "VPWR"]:
        assert cell.li.get(net), net

