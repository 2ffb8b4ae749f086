"""SKY130 GDS layer numbers by the kit's layer names.

Numbers from the kit's KLayout layer map (sky130A.map) and the kit's cell
GDS (sky130_fd_sc_hd); laygo2 objects carry [name, purpose] pairs, and the
exporter looks them up here.
"""

# (name, purpose) -> (GDS layer, datatype)
LAYERS = {
    ("diff", "drawing"): (65, 20),
    ("tap", "drawing"): (65, 44),
    ("nwell", "drawing"): (64, 20),
    ("nwell", "label"): (64, 5),
    ("nwell", "pin"): (64, 16),
    ("pwell", "label"): (64, 59),
    ("pwell", "pin"): (122, 16),
    ("poly", "drawing"): (66, 20),
    ("licon1", "drawing"): (66, 44),
    ("npc", "drawing"): (95, 20),
    ("nsdm", "drawing"): (93, 44),
    ("psdm", "drawing"): (94, 20),
    ("hvtp", "drawing"): (78, 44),
    ("li1", "drawing"): (67, 20),
    ("li1", "pin"): (67, 16),
    ("li1", "label"): (67, 5),
    ("mcon", "drawing"): (67, 44),
    ("met1", "drawing"): (68, 20),
    ("met1", "pin"): (68, 16),
    ("met1", "label"): (68, 5),
    ("via", "drawing"): (68, 44),
    ("met2", "drawing"): (69, 20),
    ("met2", "pin"): (69, 16),
    ("met2", "label"): (69, 5),
    ("areaid.standardc", "drawing"): (81, 4),
    ("prBoundary", "boundary"): (235, 4),
    ("boundary", "drawing"): (236, 0),
}


def gds_layer(name, purpose="drawing"):
    """(layer, datatype) of a kit layer; an unknown name is an error."""
    try:
        return LAYERS[(name, purpose)]
    except KeyError:
        raise KeyError(f"no GDS number for layer {name}/{purpose}") from None
