"""laygo2 templates: the n-tap's licons keep licon.7 and licon.5a; grids on the platform's tracks."""

import pytest

from nodomainleak.tech import templates, grids


def _boxes(els, layer):
    return [e.xy.tolist() for e in els.values() if e.layer[0] == layer]


@pytest.mark.parametrize("x1", [410, 750, 1100, 1500])
def test_ntap_licons_inside_the_tap(x1):
    els = templates.ntap_elements(0, x1, 0, 270, "LOWVDD")
    (tap,) = _boxes(els, "tap")
    licons = _boxes(els, "licon1")
    assert licons
    for (lx0, ly0), (lx1, ly1) in licons:
        assert lx1 - lx0 == 170 and ly1 - ly0 == 170
        assert lx0 - tap[0][0] >= 120 and tap[1][0] - lx1 >= 120  # licon.7
        assert ly0 - tap[0][1] >= 40 and tap[1][1] - ly1 >= 40  # licon.5a
        assert all(v % 5 == 0 for v in (lx0, ly0, lx1, ly1))
    xs = sorted(b[0][0] for b in licons)
    assert all(b - a >= 340 for a, b in zip(xs, xs[1:]))  # licon.2


def test_ntap_one_licon_at_the_limit_and_none_below():
    assert len(_boxes(templates.ntap_elements(0, 410, 0, 250, None), "licon1")) == 1
    with pytest.raises(ValueError, match="licon.7"):
        templates.ntap_elements(0, 405, 0, 250, None)
    with pytest.raises(ValueError, match="licon.5a"):
        templates.ntap_elements(0, 410, 0, 245, None)


@pytest.mark.parametrize("layer, k, x, y", [
    ("li1", 0, 230, 170), ("li1", 3, 1610, 1190), ("met1", 2, 850, 850), ("met2", 1, 690, 690)])
def test_tracks_are_make_tracks(layer, k, x, y):
    """make_tracks.tcl of sky130hd: li1 0.23/0.46 x, 0.17/0.34 y; met1 0.17/0.34; met2 0.23/0.46."""
    assert grids.track_x(layer, k) == x
    assert grids.track_y(layer, k) == y


def test_off_track_y_is_refused():
    with pytest.raises(ValueError, match="not on a li1 track"):
        grids.track_index_y("li1", 1000)


def test_via1_enclosures():
    """via.4a/m2.4 (0.055 all round) and via.5a/m2.5 (0.085 on one pair)."""
    els = templates.via1_elements(690, 690)
    (via,) = _boxes(els, "via")
    assert via == [[615, 615], [765, 765]]
    for layer in ("met1", "met2"):
        ((x0, y0), (x1, y1)), = _boxes(els, layer)
        assert (615 - x0, x1 - 765, 615 - y0, y1 - 765) == (85, 85, 55, 55)


def test_template_library_names():
    assert sorted(templates.load_templates().keys()) == ["mcon", "ntap", "polycon", "via1"]
