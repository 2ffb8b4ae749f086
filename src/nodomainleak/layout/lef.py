"""LEF writer: the abstract of a drawn cell, from its drawn shapes.

Pins carry every li1 shape of their net, the rails their met1, VPB the
n-well and VNB the pwell pin square; every other li1 shape is OBS.
"""

from ..tech import row

HEADER = """VERSION 5.7 ;
NOWIREEXTENSIONATPIN ON ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
"""


def _um(v):
    return f"{v / 1000:.3f}"


def _rect(xy):
    (x0, y0), (x1, y1) = xy
    return f"        RECT {_um(x0)} {_um(y0)} {_um(x1)} {_um(y1)} ;"


def write(cell, table, gate_area):
    """LEF text of a generated cell; gate_area: net -> um2 of gate it drives."""
    name, W = table["name"], cell.width
    ins, outs = table["pins"]["inputs"], table["pins"]["outputs"]
    o = row.NWELL_X_OVERHANG
    out = [HEADER, f"MACRO {name}", "  CLASS CORE ;", f"  FOREIGN {name} ;",
           "  ORIGIN 0.000 0.000 ;", f"  SIZE {_um(W)} BY {_um(row.CELL_H)} ;",
           "  SYMMETRY X Y R90 ;", "  SITE unithd ;"]
    for net in sorted(ins + outs + ["VGND", "VNB", "VPB", "VPWR"]):
        out.append(f"  PIN {net}")
        if net in ins:
            out += ["    DIRECTION INPUT ;", "    USE SIGNAL ;",
                    f"    ANTENNAGATEAREA {gate_area.get(net, 0.0):.6f} ;"]
        elif net in outs:
            out += ["    DIRECTION OUTPUT ;", "    USE SIGNAL ;"]
        else:
            use = "GROUND" if net in ("VGND", "VNB") else "POWER"
            out += ["    DIRECTION INOUT ;", f"    USE {use} ;"]
            if net in ("VGND", "VPWR"):
                out.append("    SHAPE ABUTMENT ;")
        out.append("    PORT")
        if net in ins + outs:
            out.append("      LAYER li1 ;")
            out += [_rect(xy) for xy in cell.li[net]]
        elif net == "VGND":
            out += ["      LAYER met1 ;", _rect([[0, row.VGND_MET1[0]], [W, row.VGND_MET1[1]]])]
        elif net == "VPWR":
            out += ["      LAYER met1 ;", _rect([[0, row.VPWR_MET1[0]], [W, row.VPWR_MET1[1]]])]
        elif net == "VPB":
            out += ["      LAYER nwell ;", _rect([[-o, row.NWELL_Y[0]], [W + o, row.NWELL_Y[1]]])]
        else:
            out += ["      LAYER pwell ;", _rect([[145, row.VGND_LI1[0]], [315, row.VGND_LI1[1]]])]
        out += ["    END", f"  END {net}"]
    obs = [xy for net, rects in sorted(cell.li.items(), key=lambda kv: str(kv[0]))
           if net not in ins + outs for xy in rects]
    out += ["  OBS", "      LAYER li1 ;"] + [_rect(xy) for xy in obs] + ["  END", f"END {name}", "END LIBRARY", ""]
    return "\n".join(out)
