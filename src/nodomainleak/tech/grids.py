"""laygo2 grids on the SKY130 tracks of the sky130hd platform.

The placement grid steps one unithd site in x and one row in y.  The routing
grids are the tracks of $FLOW_HOME/platforms/sky130hd/make_tracks.tcl, so a
pin drawn on them lies where the router looks for it:

    li1  x 0.23 + 0.46k, y 0.17 + 0.34k
    met1 x 0.17 + 0.34k, y 0.17 + 0.34k
    met2 x 0.23 + 0.46k, y 0.23 + 0.46k
"""

import laygo2.object.grid as lgr

from . import row
from .rules import rule

TRACKS = {  # layer: (x offset, x pitch, y offset, y pitch), nm
    "li1": (230, 460, 170, 340),
    "met1": (170, 340, 170, 340),
    "met2": (230, 460, 230, 460),
}
WIDTH = {"li1": rule("li_width"), "met1": rule("m1_width"), "met2": rule("m2_width")}  # li.1, m1.1, m2.1


def placement_grid():
    """One site in x, one row in y."""
    gx = lgr.OneDimGrid(name="site_x", scope=[0, row.SITE_W], elements=[0])
    gy = lgr.OneDimGrid(name="row_y", scope=[0, row.CELL_H], elements=[0])
    return lgr.PlacementGrid(name="placement_unithd", vgrid=gx, hgrid=gy)


def track_grid(layer):
    """A routing grid on the platform's tracks of one layer (no vias)."""
    x0, px, y0, py = TRACKS[layer]
    gx = lgr.OneDimGrid(name=f"{layer}_x", scope=[0, px], elements=[x0])
    gy = lgr.OneDimGrid(name=f"{layer}_y", scope=[0, py], elements=[y0])
    w = WIDTH[layer]
    return lgr.RoutingGrid(
        name=f"routing_{layer}", vgrid=gx, hgrid=gy,
        vwidth=lgr.CircularMapping([w]), hwidth=lgr.CircularMapping([w]),
        vextension=lgr.CircularMapping([0]), hextension=lgr.CircularMapping([0]),
        vlayer=lgr.CircularMapping([[layer, "drawing"]], dtype=object),
        hlayer=lgr.CircularMapping([[layer, "drawing"]], dtype=object),
        pin_vlayer=lgr.CircularMapping([[layer, "pin"]], dtype=object),
        pin_hlayer=lgr.CircularMapping([[layer, "pin"]], dtype=object),
        viamap=lgr.CircularMappingArray([[None]], dtype=object),
        primary_grid="vertical")


def track_x(layer, k):
    """x in nm of vertical track k of a layer."""
    return int(track_grid(layer).vgrid[k][0])


def track_y(layer, k):
    """y in nm of horizontal track k of a layer."""
    return int(track_grid(layer).hgrid[k][0])


def track_index_y(layer, y):
    """Index of the horizontal track at y; y off the tracks is an error."""
    x0, px, y0, py = TRACKS[layer]
    if (y - y0) % py:
        raise ValueError(f"y {y} nm is not on a {layer} track")
    return (y - y0) // py
