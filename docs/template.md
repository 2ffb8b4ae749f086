# Row template

Every number below was printed by

    PDK_ROOT=<folder holding sky130A> .venv/bin/python tools/kit_template.py

from the project folder (`--json` gives the same in nm; the venv's python
has the package installed), the template study, which reads the kit's own files: the
`sky130_fd_sc_hd` GDS (cells `sky130_fd_sc_hd__inv_1`,
`sky130_fd_sc_hd__lpflow_inputiso0p_1`, `sky130_fd_sc_hd__tapvpwrvgnd_1`),
its cell LEF and tech LEF (`sky130_fd_sc_hd__nom.tlef`), the kit's KLayout
rule deck (sky130A_mr.drc) and the kit's Magic technology file
(sky130A.tech). `tests/test_kit_template.py` re-reads them on every run and
holds `nodomainleak.tech.row`, `nodomainleak.tech.rules` (the rules the
generators use) and the study's own rule table to them. The contract
itself is the architecture, section 2 (Row template).

All values in um; y from the cell's bottom edge, x from its left edge, W the
cell width. "kit" means the kit's cells draw it so and no rule fixes it. Where
a command is given, `kt` stands for `.venv/bin/python tools/kit_template.py`.

## Template edges

| edge | value (um) | fixed by | kit's number read with |
|---|---|---|---|
| cell height | 2.720 | kit (SITE unithd) | `kt \| grep -E 'site\|cell.height'` |
| site width; cell width | 0.460; W = 0.460 n | kit (SITE unithd) | `kt \| grep -E 'site.width\|cell\.'` |
| manufacturing grid | 0.005 | x.1b | `kt \| grep grid` |
| boundary | 236/0 over (0, 0)-(W, 2.720) | kit | `kt \| grep boundary` |
| prBoundary 235/4 | drawn by none of the three cells; this library draws it over (0, 0)-(W, 2.720), as the architecture's row template asks | no check here needs it (prBoundary 235/4, below) | `kt \| grep prBoundary` |
| tap cell boundary | tapvpwrvgnd_1 draws no 236/0 | kit | `kt \| grep boundary.tap` |
| standard-cell marker | areaid.standardc 81/4 over (0, 0)-(W, 2.720) | kit | `kt \| grep areaid` |
| VGND met1 rail | y -0.240 .. 0.240, x 0 .. W | kit | `kt \| grep met1.VGND` |
| VPWR met1 rail | y 2.480 .. 2.960, x 0 .. W | kit | `kt \| grep met1.VPWR` |
| VGND li1 rail | y -0.085 .. 0.085, x 0 .. W | kit | `kt \| grep li1.VGND` |
| VPWR li1 rail | y 2.635 .. 2.805, x 0 .. W | kit | `kt \| grep li1.VPWR` |
| rail mcons | centres x = 0.230 + 0.460 k on both rails | kit | `kt \| grep mcon.rail` |
| n-well (VPWR) | y 1.305 .. 2.910 | kit | `kt \| grep nwell.y` |
| n-well sides | x -0.190 .. W + 0.190; abutting wells merge | kit; nwell.2a | `kt \| grep nwell.x` |
| hvtp | y 1.250 .. 2.720, x 0 .. W | kit | `kt \| grep hvtp.y` |
| psdm | y 1.355 .. 2.910, x 0 .. W | kit | `kt \| grep psdm.y` |
| nsdm | y -0.190 .. 1.015, x 0 .. W | kit | `kt \| grep nsdm.y` |
| n-diffusion (pull-down band) | y 0.235 .. 0.885, at most 0.650 wide | kit (inv_1); top = nsdm top - 0.130 | `kt \| grep ndiff` |
| p-diffusion (pull-up band), kit's inv_1 | y 1.485 .. 2.485, 1.000 wide | bottom = n-well 1.305 + 0.180, diff/tap.8 | `kt \| grep pdiff` |
| p-diffusion (pull-up band), this library | y 1.510 .. 2.485, at most 0.975 wide | bottom = pad licon top 1.275 + 0.235, licon.9 + psdm.5a | `kt \| grep -E 'pdiff\|pin.A\|licon.9'` |
| lowest poly edge | y 0.105 (0.210 to the flipped row's poly) | kit; poly.2 | `kt \| grep poly.y` |
| gate-contact pad | y 1.190 (pin A of inv_1) | kit | `kt \| grep pin.A` |
| npc, kit's inv_1 | y 0.975 .. 1.345 around its poly licon 1.075 .. 1.245 | kit (enclosure 0.100) | `kt \| grep -E 'npc\|licon.poly'` |
| npc, this library | y 1.005 .. 1.375 = pad 1.190 +- 0.085 +- 0.100 | licon.1; kit npc enclosure | `kt \| grep -E 'npc.encl\|pin.A'` |
| li1 tracks | x 0.230 + 0.460 k, y 0.170 + 0.340 k | kit tech LEF (li1 PITCH, OFFSET) | `kt \| grep li1.tracks` |
| met1 tracks | x, y 0.170 + 0.340 k | kit tech LEF | `kt \| grep met1.tracks` |
| met2 tracks | x, y 0.230 + 0.460 k | kit tech LEF | `kt \| grep met2.tracks` |
| signal pin labels, kit | y 0.510 0.850 1.190 1.530 1.870 2.210 (all on li1 y tracks) | kit | `kt \| grep pin.signal.y` |
| signal pins | label li1 67/5, pin shape li1 67/16 | kit | `kt \| grep pin.signal` |
| VPWR, VGND pins | label met1 68/5, pin shape met1 68/16 | kit | `kt \| grep pin.power` |
| VPB pin | label nwell 64/5, pin shape nwell 64/16 | kit | `kt \| grep pin.VPB` |
| VNB pin | label pwell 64/59, pin shape pwell 122/16 | kit | `kt \| grep pin.VNB` |
| LOWVDD island: row above's well | y >= 2.530 = 2 x 2.720 - 2.910 (flipped about VPWR) | kit | `kt \| grep island.above` |
| LOWVDD island: row below's well | y <= -1.305 (flipped about VGND) | kit | `kt \| grep island.below` |
| LOWVDD island: bottom edge | y >= -0.035 = -1.305 + 1.270 | nwell.2a | `kt \| grep island.y_bottom` |
| LOWVDD island: top edge | y <= 1.260 = 2.530 - 1.270 | nwell.2a | `kt \| grep island.y_top` |
| LOWVDD island: side edges | x >= 1.460 = 0.190 + 1.270 from each cell side | nwell.2a | `kt \| grep island.edge` |
| LOWVDD island: side corners | 1.271 = hypot(1.270, 1.305 - 1.260) >= 1.270 | nwell.2a | `kt \| grep island.side` |
| LOWVDD island: own VPWR well | 0.045 above the island, so no VPWR well within 1.270 of the island's x range | nwell.2a | `kt \| grep island.own` |
| LOWVDD island: width | >= 0.840 | nwell.1 | `kt \| grep nwell_width` |
| LOWVDD island: n+ diffusion | >= 0.340 from the island | diff/tap.9 | `kt \| grep ndiff_space_nwell` |
| LOWVDD island: bottom over a flipped kit cell | y >= 0.105 = -0.235 (its n+) + 0.340; above the -0.035 of nwell.2a | diff/tap.9 | `kt \| grep island.y_bottom_kit_below` |
| LOWVDD island: two flipped islands | 0.210 apart when each sits at 0.105: under nwell.2a's 1.270, so shifters cannot stand in both rows of a VGND pair at one x (second review, case 1; open in the pending list) | nwell.2a | `kt \| grep island.mirror_gap` |

## Design rules

Values as the rule file states them, read by `kt | grep rule.` (the
command's table names the file line of each, and its last column says
`generators` or `study`). For the Magic file the line taken is the one for
the project's device types outside areaid.standardc (nfet, pfethvt, ndiff,
pdiff, ndc, pdc, pc, ...), not the MV, SRAM or SONOS lines; where Magic's
standard-cell types (scnfet, scpfethvt, which it reads inside
areaid.standardc) have their own line, it is listed too.

### Rules the generators use

`nodomainleak.tech.rules` holds these and no other: each key is read by a
`rule("KEY")` call in `nodomainleak.tech.templates`,
`nodomainleak.tech.grids` or `nodomainleak.layout`, and `tests/test_kit_template.py` fails on a key that
no such call names.

| key | rule text | value (um) | rule | source |
|---|---|---|---|---|
| `sdm_encl_diff` | implant enclosure of diffusion, as the kit's cells draw it | 0.130 | nsdm/psdm enclosure | the kit's cell sky130_fd_sc_hd__inv_1 |
| `poly_width` | min. poly width | 0.150 | poly.1a | the kit's KLayout rule deck (sky130A_mr.drc) |
| `poly_endcap` | poly overhang of a transistor | 0.130 | poly.8 | the kit's Magic technology file (sky130A.tech) |
| `licon_size` | licon width (exact) | 0.170 | licon.1 | the kit's Magic technology file (sky130A.tech) |
| `licon_space` | min. licon spacing | 0.170 | licon.2 | the kit's KLayout rule deck (sky130A_mr.drc) |
| `diff_encl_licon` | diffusion overlap of a diffusion contact | 0.040 | licon.5a | the kit's Magic technology file (sky130A.tech) |
| `diff_encl_licon_1dir` | diffusion overlap of a diffusion contact in one direction | 0.060 | licon.5c | the kit's Magic technology file (sky130A.tech) |
| `tap_encl_licon_1dir` | tap overlap of a tap contact in one direction | 0.120 | licon.7 | the kit's Magic technology file (sky130A.tech) |
| `poly_encl_licon` | poly overlap of a poly contact | 0.050 | licon.8 | the kit's Magic technology file (sky130A.tech) |
| `poly_encl_licon_1dir` | poly overlap of a poly contact in one direction | 0.080 | licon.8a | the kit's Magic technology file (sky130A.tech) |
| `licon_space_gate` | diffusion contact to gate | 0.055 | licon.11 | the kit's Magic technology file (sky130A.tech) |
| `licon_space_gate` inside areaid.standardc | diffusion contact to gate, scnfet/scpfethvt | 0.050 | licon.11 | the kit's Magic technology file (sky130A.tech) |
| `li_width` | min. li width | 0.170 | li.1 | the kit's KLayout rule deck (sky130A_mr.drc) |
| `li_space` | min. li spacing | 0.170 | li.3 | the kit's KLayout rule deck (sky130A_mr.drc) |
| `li_encl_licon_2adj` | min. li enclosure of licon on one of 2 adjacent edges | 0.080 | li.5 | the kit's KLayout rule deck (sky130A_mr.drc) |
| `li_area` | min. li area (nm2) | 0.0561 um2 | li.6 | the kit's KLayout rule deck (sky130A_mr.drc) |
| `mcon_size` | mcon width (exact) | 0.170 (the KLayout deck's ct.1_a/ct.1_b also say 0.170) | mcon.1 | the kit's Magic technology file (sky130A.tech) |
| `m1_width` | min. m1 width | 0.140 | m1.1 | the kit's KLayout rule deck (sky130A_mr.drc) |
| `m1_encl_mcon` | m1 enclosure of mcon | 0.030 (the KLayout deck's m1.4 has no number) | met1.4 | the kit's Magic technology file (sky130A.tech) |
| `m1_encl_mcon_2adj` | min. m1 enclosure of mcon on one of 2 adjacent edges | 0.060 | m1.5 | the kit's KLayout rule deck (sky130A_mr.drc) |
| `via_size` | via width (exact) | 0.150 | via.1a | the kit's KLayout rule deck (sky130A_mr.drc) |
| `m1_encl_via` | min. m1 enclosure of 0.15um via | 0.055 | via.4a | the kit's KLayout rule deck (sky130A_mr.drc) |
| `m1_encl_via_2adj` | min. m1 enclosure of via on one of 2 adjacent edges | 0.085 | via.5a | the kit's KLayout rule deck (sky130A_mr.drc) |
| `m2_width` | min. m2 width | 0.140 | m2.1 | the kit's KLayout rule deck (sky130A_mr.drc) |
| `m2_encl_via` | min. m2 enclosure of via | 0.055 | m2.4 | the kit's KLayout rule deck (sky130A_mr.drc) |
| `m2_encl_via_2adj` | min. m2 enclosure of via on one of 2 adjacent edges | 0.085 | m2.5 | the kit's KLayout rule deck (sky130A_mr.drc) |

### Rules only the study reads

The study's own table (`STUDY_RULES` in tools/kit_template.py) holds these:
the study prints them, derives the template's edges and the LOWVDD island
from some of them, and no generator reads them. The island rules (nwell.1,
nwell.2a, diff/tap.9) move to `nodomainleak.tech.rules` with the shifter
generator that draws the island.

| key | rule text | value (um) | rule | source |
|---|---|---|---|---|
| `nwell_width` | min. nwell width | 0.840 | nwell.1 | the kit's KLayout rule deck (sky130A_mr.drc) |
| `nwell_space` | min. nwell spacing (merged if less) | 1.270 | nwell.2a | the kit's KLayout rule deck (sky130A_mr.drc) |
| `nwell_encl_pdiff` | N-well overlap of P-diffusion | 0.180 | diff/tap.8 | the kit's Magic technology file (sky130A.tech) |
| `ndiff_space_nwell` | N-diffusion spacing to N-well | 0.340 | diff/tap.9 | the kit's Magic technology file (sky130A.tech) |
| `hvtp_width` | min. hvtp width | 0.380 | hvtp.1 | the kit's KLayout rule deck (sky130A_mr.drc) |
| `hvtp_space` | min. hvtp spacing | 0.380 | hvtp.2 | the kit's KLayout rule deck (sky130A_mr.drc) |
| `sdm_width` | min. nsdm/psdm width in periphery | 0.380 | nsdm.2/psdm.2 | the kit's KLayout rule deck (sky130A_mr.drc) |
| `sdm_space` | min. nsdm/psdm spacing in periphery | 0.380 | nsdm.1/psdm.1 | the kit's KLayout rule deck (sky130A_mr.drc) |
| `npc_width` | min. npc width | 0.270 | npc.1 | the kit's KLayout rule deck (sky130A_mr.drc) |
| `npc_space` | min. npc spacing | 0.270 | npc.2 | the kit's KLayout rule deck (sky130A_mr.drc) |
| `diff_width` | min. diff width | 0.150 | difftap.1 | the kit's KLayout rule deck (sky130A_mr.drc) |
| `diff_space` | min. difftap spacing | 0.270 | difftap.3 | the kit's KLayout rule deck (sky130A_mr.drc) |
| `poly_space` | min. poly spacing | 0.210 | poly.2 | the kit's KLayout rule deck (sky130A_mr.drc) |
| `poly_space_diff` | poly spacing to diffusion | 0.075 | poly.4 | the kit's Magic technology file (sky130A.tech) |
| `diff_ext_gate` | diffusion overhang of a transistor | 0.250 | poly.7 | the kit's Magic technology file (sky130A.tech) |
| `polylicon_space_diff` | poly contact spacing to diffusion | 0.190 | licon.14 | the kit's Magic technology file (sky130A.tech) |
| `polylicon_space_pdiff` | poly contact spacing to P-diffusion | 0.235 | licon.9 + psdm.5a | the kit's Magic technology file (sky130A.tech) |
| `npc_encl_polylicon` | npc overlap of a poly contact, as the kit's inv_1 draws it | 0.100 | npc enclosure | the kit's cell sky130_fd_sc_hd__inv_1 |
| `licon_diff_space_npc` | licon on diff spacing to npc | 0.090 | licon.4 | the kit's KLayout rule deck (sky130A_mr.drc) |
| `mcon_space` | min. mcon spacing | 0.190 | ct.2 | the kit's KLayout rule deck (sky130A_mr.drc) |
| `m1_space` | min. m1 spacing | 0.140 | m1.2 | the kit's KLayout rule deck (sky130A_mr.drc) |
| `m1_area` | min. m1 area (nm2) | 0.0830 um2 | m1.6 | the kit's KLayout rule deck (sky130A_mr.drc) |
| `via_space` | min. via spacing | 0.170 | via.2 | the kit's KLayout rule deck (sky130A_mr.drc) |
| `m2_space` | min. m2 spacing | 0.140 | m2.2 | the kit's KLayout rule deck (sky130A_mr.drc) |

## prBoundary 235/4

The architecture's row template (section 2) asks for prBoundary 235/4 and
boundary 236/0 over (0, 0)-(W, 2.720) and calls both "kit". The kit's
cells draw 236/0 (inv_1 and lpflow_inputiso0p_1) and areaid.standardc 81/4
(all three), but none draws 235/4 (`kt | grep -E 'prBoundary|boundary'`).
This library's cells draw all three (`nodomainleak.layout.rowcell`). What
reads 235/4 on this machine:

| reader | what it does with 235/4 | read or run |
|---|---|---|
| Magic, sky130A.tech, cifinput style sky130 | `calma BOUND 235 4`, `calma STDCELL 81 4`, `calma PADCELL 81 3`, then `templayer boundary BOUND,STDCELL,PADCELL` with `boundary`: any of the three sets the cell's FIXED_BBOX (its abutment box); 236/0 is `OUTLINE`, which it ignores | read; run, table below |
| Magic, sky130A.tech, cifoutput style gdsii | `templayer CELLBOUND boundary`, `layer BOUND CELLBOUND`, `calma 235 4`: writes the FIXED_BBOX as 235/4; no layer is written to 236/0 | read; run once, below the table |
| KLayout, sky130A_mr.drc | no rule reads layer 235 | read (grep) |
| KLayout, sky130.lvs | `bound = polygons(235, 4)`, used nowhere in the deck | read (grep) |
| KLayout, met_min_ca_density.lydrc | `chip_boundary = input(235,4)`: the area the densities are taken over | read |

FIXED_BBOX that Magic gives each GDS after `gds read` (Magic's internal
unit here is 5 nm, so 460 x 544 is 2.300 x 2.720 um, ndl__clamphi_1's five
sites; 276 x 544 is inv_1's 1.380 x 2.720, as its .mag file also states):

| GDS | 235/4 | 81/4 | FIXED_BBOX |
|---|---|---|---|
| ndl__clamphi_1 as built | drawn | drawn | 0 0 460 544 |
| ndl__clamphi_1 without 235/4 | none | drawn | 0 0 460 544 |
| ndl__clamphi_1 without 81/4 | drawn | none | 0 0 460 544 |
| ndl__clamphi_1 without both | none | none | none (Magic prints: Property name "FIXED_BBOX" is not defined) |
| sky130_fd_sc_hd__inv_1, from the kit's GDS | none | drawn | 0 0 276 544 |

Written back by Magic (`gds write`) from the copy without 235/4, the cell
carries 235/4 and 81/4 over (0, 0)-(2.300, 2.720) and no 236/0.

So the kit's cells need no 235/4: Magic takes their abutment box from
areaid.standardc 81/4, which they draw over the cell, and Magic's own GDS
output writes that box as 235/4. Nothing in this project needs our 235/4
either as far as these readers go: Magic reads the same box from our 81/4.
Our 235/4 is the box Magic would write and the area the kit's density deck
measures over; the cells draw it because the architecture's row template
asks for it.  What the sign-off's checks read of it was not looked into.

Made at commit 398b29c with Magic 8.3.629, from the project folder (the
lines starting RESULT and WRITTEN are the tables' figures):

```sh
d=$(mktemp -d) && git archive HEAD | tar -x -C $d && ln -s $PWD/.venv $d/.venv && cd $d
PYTHONPATH=src .venv/bin/python -m nodomainleak.build ndl__clamphi_1
.venv/bin/python - <<'EOF'
import os
import gdstk
for name, drop in (("built", []), ("no235", [(235, 4)]), ("no81", [(81, 4)]),
                   ("no235_no81", [(235, 4), (81, 4)])):
    lib = gdstk.read_gds("build/gds/ndl__clamphi_1.gds")
    for cell in lib.cells:
        cell.remove(*[p for p in cell.polygons if (p.layer, p.datatype) in drop])
    lib.write_gds(f"{name}.gds")
kit = gdstk.read_gds(os.environ["PDK_ROOT"] + "/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
inv = gdstk.Library()
inv.add(next(c for c in kit.cells if c.name == "sky130_fd_sc_hd__inv_1"))
inv.write_gds("kit_inv_1.gds")
EOF
rc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
for v in built:ndl__clamphi_1 no235:ndl__clamphi_1 no81:ndl__clamphi_1 \
         no235_no81:ndl__clamphi_1 kit_inv_1:sky130_fd_sc_hd__inv_1; do
  printf 'gds read %s.gds\nload %s\ncatch {property FIXED_BBOX} fb\nputs "RESULT %s {$fb}"\nquit -noprompt\n' \
    ${v%:*} ${v#*:} ${v%:*} > read.tcl
  magic -dnull -noconsole -rcfile $rc read.tcl | grep RESULT
done
printf 'gds read no235.gds\nload ndl__clamphi_1\ngds write magic_out.gds\nquit -noprompt\n' > write.tcl
magic -dnull -noconsole -rcfile $rc write.tcl > /dev/null
.venv/bin/python -c '
import gdstk
top = next(c for c in gdstk.read_gds("magic_out.gds").cells if c.name == "ndl__clamphi_1")
for pair in ((235, 4), (81, 4), (236, 0)):
    print("WRITTEN", pair, [p.bounding_box() for p in top.polygons if (p.layer, p.datatype) == pair])'
```

## Cell band choices

Drawn by `nodomainleak.layout.rowcell` from the constants of
`nodomainleak.tech.row`; each is held by a rule that a choice would break.

| item | value (um) | why |
|---|---|---|
| gate columns | x = 0.230 + 0.460 k, on li1 tracks | an input's poly contact lands on a pin track |
| source/drain columns | x = 0.460 k | half-way between gates: licon.11 leaves 0.070 each side at L 0.15, 0.055 at L 0.18 (the largest L drawn) |
| first column | x = 0.460, diffusion from 0.315 | the cell's side keeps 0.135 (half of difftap.3) and more |
| poly contacts | licon y 1.105 .. 1.275 (li1 track y 1.19) | licon.14 (0.19) to the n-diffusion top 0.885 |
| p-diffusion | y 1.510 .. 2.485, W <= 0.975 | licon.9 + psdm.5a (0.235) from the poly contact |
| n-diffusion | y 0.235 .. 0.885, W <= 0.650 | the kit's band, nsdm top 1.015 - 0.130 |
| one width a row | transistors sharing a column have one W | a step needs 0.25 of the wider diffusion past its gate (poly.7) and 0.075 from the next gate (poly.4): 0.325 between gate edges, over the 0.310 of a 0.46 pitch |
| n lane | li1 y 0.765 .. 0.935 (track 0.85) | 0.17 (li.3) below the poly contacts' li1 |
| p lane | li1 y 1.445 .. 1.615 (track 1.53) | 0.17 (li.3) above the poly contacts' li1 |
| contacts under a lane of another net | n: li1 y 0.255 .. 0.585; p: li1 y 1.785 .. 2.465 | li.3 to the lane, to the rail li1, li.5 at the strip's ends |
| input pad li1 | >= 0.33 long, 0.08 past the licon on both x sides | li.6 (0.0561 um2 at 0.17 wide); li.5 with the lanes 0.17 above and below |
| adjacent poly pads | offset 0.02 to 0.04 from their gates | poly.2 (0.21) between 0.27-wide pads at a 0.46 pitch; li.3 between their li1 |
