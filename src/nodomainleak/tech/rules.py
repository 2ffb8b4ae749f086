"""The SKY130 design rules the generators use, in nm, with the kit's rule name.

Only rules that a generator reads through rule("KEY") stand here
(nodomainleak.tech.templates, nodomainleak.tech.grids and
nodomainleak.layout); tests/test_kit_template.py
fails on a key that no rule("KEY") call under src/nodomainleak names.  The
rules that only the template study (tools/kit_template.py) reads are in its
own table, STUDY_RULES.

Values and names are those of the kit's KLayout deck sky130A_mr.drc where it
has the rule ("mr"), else of its other KLayout deck sky130A.lydrc ("lydrc"),
else of the kit's Magic technology file sky130A.tech
("magic"; "magic-sc" for the line of the standard-cell device types that
Magic takes inside areaid.standardc); the implant and npc enclosures, which
neither file checks, are the kit cells' own practice ("kit"), read from
sky130_fd_sc_hd__inv_1.
tests/test_kit_template.py reads these files and the kit's cells, and fails
on a number that differs from theirs.
"""

from collections import namedtuple

Rule = namedtuple("Rule", "value name source text")

GRID = 5  # manufacturing grid, nm (x.1b: every edge on 0.005 um)


def _r(value, name, source, text):
    return Rule(value, name, source, text)


RULES = {
    # wells: the shifters' LOWVDD island (nodomainleak.layout.island)
    "nwell_width": _r(840, "nwell.1", "mr", "min. nwell width"),
    "nwell_space": _r(1270, "nwell.2a", "mr", "min. nwell spacing (merged if less)"),
    "nwell_encl_pdiff": _r(180, "diff/tap.8", "magic", "N-well overlap of P-diffusion"),
    "ndiff_space_nwell": _r(340, "diff/tap.9", "magic", "N-diffusion spacing to N-well"),
    # implants
    "hvtp_encl_gate": _r(180, "hvtp.3", "lydrc", "min. hvtp enclosure of pfet gate"),
    "sdm_encl_diff": _r(130, "nsdm/psdm enclosure", "kit", "implant enclosure of diffusion, as the kit's cells draw it"),
    "npc_width": _r(270, "npc.1", "mr", "min. npc width"),
    "npc_space": _r(270, "npc.2", "mr", "min. npc spacing"),
    "npc_encl_polylicon": _r(100, "npc enclosure", "kit", "npc overlap of a poly contact, as the kit's inv_1 draws it"),
    "npc_space_gate": _r(90, "npc.4", "lydrc", "min. npc spacing to gate"),
    "licon_diff_space_npc": _r(90, "licon.4", "mr", "licon on diff spacing to npc"),
    # diffusion and poly
    "diff_space": _r(270, "difftap.3", "mr", "min. difftap spacing"),
    "poly_width": _r(150, "poly.1a", "mr", "min. poly width"),
    "poly_space": _r(210, "poly.2", "mr", "min. poly spacing"),
    "poly_space_diff": _r(75, "poly.4", "magic", "poly spacing to diffusion"),
    "diff_ext_gate": _r(250, "poly.7", "magic", "diffusion overhang of a transistor"),
    "poly_endcap": _r(130, "poly.8", "magic", "poly overhang of a transistor"),
    # contacts
    "licon_size": _r(170, "licon.1", "magic", "licon width (exact)"),
    "licon_space": _r(170, "licon.2", "mr", "min. licon spacing"),
    "diff_encl_licon": _r(40, "licon.5a", "magic", "diffusion overlap of a diffusion contact"),
    "diff_encl_licon_1dir": _r(60, "licon.5c", "magic", "diffusion overlap of a diffusion contact in one direction"),
    "tap_encl_licon_1dir": _r(120, "licon.7", "magic", "tap overlap of a tap contact in one direction"),
    "poly_encl_licon": _r(50, "licon.8", "magic", "poly overlap of a poly contact"),
    "poly_encl_licon_1dir": _r(80, "licon.8a", "magic", "poly overlap of a poly contact in one direction"),
    "licon_space_sc_gate": _r(50, "licon.11", "magic-sc", "diffusion contact to standard cell gate (inside areaid.standardc)"),
    "polylicon_space_diff": _r(190, "licon.14", "magic", "poly contact spacing to diffusion"),
    "polylicon_space_pdiff": _r(235, "licon.9 + psdm.5a", "magic", "poly contact spacing to P-diffusion"),
    # local interconnect, metal 1, via and metal 2
    "li_width": _r(170, "li.1", "mr", "min. li width"),
    "li_space": _r(170, "li.3", "mr", "min. li spacing"),
    "li_encl_licon_2adj": _r(80, "li.5", "mr", "min. li enclosure of licon on one of 2 adjacent edges"),
    "mcon_size": _r(170, "mcon.1", "magic", "mcon width (exact)"),
    "m1_width": _r(140, "m1.1", "mr", "min. m1 width"),
    "m1_space": _r(140, "m1.2", "mr", "min. m1 spacing"),
    "m1_encl_mcon": _r(30, "met1.4", "magic", "m1 enclosure of mcon"),
    "m1_encl_mcon_2adj": _r(60, "m1.5", "mr", "min. m1 enclosure of mcon on one of 2 adjacent edges"),
    "via_size": _r(150, "via.1a", "mr", "via width (exact)"),
    "m1_encl_via": _r(55, "via.4a", "mr", "min. m1 enclosure of 0.15um via"),
    "m1_encl_via_2adj": _r(85, "via.5a", "mr", "min. m1 enclosure of via on one of 2 adjacent edges"),
    "m2_width": _r(140, "m2.1", "mr", "min. m2 width"),
    "m2_encl_via": _r(55, "m2.4", "mr", "min. m2 enclosure of via"),
    "m2_encl_via_2adj": _r(85, "m2.5", "mr", "min. m2 enclosure of via on one of 2 adjacent edges"),
}


def rule(key):
    """The value in nm of a rule by its key."""
    return RULES[key].value


def on_grid(value):
    """True when a length in nm lies on the 5 nm manufacturing grid."""
    return value % GRID == 0
