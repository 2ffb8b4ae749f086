# Row template

Every number below was printed by

    PDK_ROOT=<folder holding sky130A> .venv/bin/python tools/kit_template.py

from the project folder (`--json` gives the same in nm; the venv's python
has the package installed), the template study, which reads the kit's own files: the
`sky130_fd_sc_hd` GDS (cells `sky130_fd_sc_hd__inv_1`,
`sky130_fd_sc_hd__lpflow_inputiso0p_1`, `sky130_fd_sc_hd__tapvpwrvgnd_1`),
its cell LEF and tech LEF (`sky130_fd_sc_hd__nom.tlef`), the kit's KLayout
rule deck (sky130A_mr.drc), its other KLayout deck (sky130A.lydrc) for the
two rules the first has not, and the kit's Magic technology file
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
| p-diffusion (pull-up band), this library | y 1.485 .. 2.485, at most 1.000 wide, as the kit's | bottom = psdm bottom 1.355 + 0.130 | `kt \| grep -E 'pdiff\|psdm'` |
| lowest poly edge | y 0.105 (0.210 to the flipped row's poly) | kit; poly.2 | `kt \| grep poly.y` |
| gate-contact pad | y 1.190 (pin A of inv_1) | kit | `kt \| grep pin.A` |
| npc, kit's inv_1 | y 0.975 .. 1.345 around its poly licon 1.075 .. 1.245 | kit (enclosure 0.100) | `kt \| grep -E 'npc\|licon.poly'` |
| npc, this library | 0.100 round each poly licon; two closer than 0.270 joined into their bounding box, one within 0.270 of a side run to it; the square 0.090 round every gate cut out, to the box's edge where less than 0.270 would be left beside it | kit npc enclosure; npc.2; npc.4; npc.1 | `kt \| grep -E 'npc'` |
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
| LOWVDD island: bottom edge, nwell.2a alone | y >= -0.035 = -1.305 + 1.270; the drawn bound is the diff/tap.9 one below | nwell.2a | `kt \| grep island.y_bottom` |
| LOWVDD island: top edge | y <= 1.260 = 2.530 - 1.270 | nwell.2a | `kt \| grep island.y_top` |
| LOWVDD island: side edges | x >= 1.460 = 0.190 + 1.270 from each cell side | nwell.2a | `kt \| grep island.edge` |
| LOWVDD island: side corners | 1.271 = hypot(1.270, 1.305 - 1.260) >= 1.270 | nwell.2a | `kt \| grep island.side` |
| LOWVDD island: own VPWR well | 0.045 above the island, so no VPWR well within 1.270 of the island's x range | nwell.2a | `kt \| grep island.own` |
| LOWVDD island: width | >= 0.840 | nwell.1 | `kt \| grep nwell_width` |
| LOWVDD island: n+ diffusion | >= 0.340 from the island | diff/tap.9 | `kt \| grep ndiff_space_nwell` |
| LOWVDD island: bottom over a flipped kit cell | y >= 0.105 = -0.235 (its n+) + 0.340; above the -0.035 of nwell.2a, so `nodomainleak.tech.row.ISLAND_Y` is (0.105, 1.260) | diff/tap.9 | `kt \| grep island.y_bottom_kit_below` |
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
`nodomainleak.tech.grids` or `nodomainleak.layout` (the island rules and
m1.2 by the shifter generator and its island measures), and `tests/test_kit_template.py` fails on a key that
no such call names.

| key | rule text | value (um) | rule | source |
|---|---|---|---|---|
| `nwell_width` | min. nwell width | 0.840 | nwell.1 | the kit's KLayout rule deck (sky130A_mr.drc) |
| `nwell_space` | min. nwell spacing (merged if less) | 1.270 | nwell.2a | the kit's KLayout rule deck (sky130A_mr.drc) |
| `nwell_encl_pdiff` | N-well overlap of P-diffusion | 0.180 | diff/tap.8 | the kit's Magic technology file (sky130A.tech) |
| `ndiff_space_nwell` | N-diffusion spacing to N-well | 0.340 | diff/tap.9 | the kit's Magic technology file (sky130A.tech) |
| `hvtp_encl_gate` | min. hvtp enclosure of pfet gate | 0.180 | hvtp.3 | the kit's other KLayout deck (sky130A.lydrc), in its FEOL group; sky130A_mr.drc has no hvtp.3 |
| `sdm_encl_diff` | implant enclosure of diffusion, as the kit's cells draw it | 0.130 | nsdm/psdm enclosure | the kit's cell sky130_fd_sc_hd__inv_1 |
| `npc_width` | min. npc width | 0.270 | npc.1 | the kit's KLayout rule deck (sky130A_mr.drc) |
| `npc_space` | min. npc spacing | 0.270 | npc.2 | the kit's KLayout rule deck (sky130A_mr.drc) |
| `npc_encl_polylicon` | npc overlap of a poly contact, as the kit's inv_1 draws it | 0.100 | npc enclosure | the kit's cell sky130_fd_sc_hd__inv_1 |
| `npc_space_gate` | min. npc spacing to gate | 0.090 | npc.4 | the kit's other KLayout deck (sky130A.lydrc), in its FEOL group; sky130A_mr.drc has no npc.4 |
| `licon_diff_space_npc` | licon on diff spacing to npc | 0.090 | licon.4 | the kit's KLayout rule deck (sky130A_mr.drc) |
| `diff_space` | min. difftap spacing | 0.270 | difftap.3 | the kit's KLayout rule deck (sky130A_mr.drc) |
| `poly_width` | min. poly width | 0.150 | poly.1a | the kit's KLayout rule deck (sky130A_mr.drc) |
| `poly_space` | min. poly spacing | 0.210 | poly.2 | the kit's KLayout rule deck (sky130A_mr.drc) |
| `poly_space_diff` | poly spacing to diffusion | 0.075 | poly.4 | the kit's Magic technology file (sky130A.tech) |
| `diff_ext_gate` | diffusion overhang of a transistor | 0.250 | poly.7 | the kit's Magic technology file (sky130A.tech) |
| `poly_endcap` | poly overhang of a transistor | 0.130 | poly.8 | the kit's Magic technology file (sky130A.tech) |
| `licon_size` | licon width (exact) | 0.170 | licon.1 | the kit's Magic technology file (sky130A.tech) |
| `licon_space` | min. licon spacing | 0.170 | licon.2 | the kit's KLayout rule deck (sky130A_mr.drc) |
| `diff_encl_licon` | diffusion overlap of a diffusion contact | 0.040 | licon.5a | the kit's Magic technology file (sky130A.tech) |
| `diff_encl_licon_1dir` | diffusion overlap of a diffusion contact in one direction | 0.060 | licon.5c | the kit's Magic technology file (sky130A.tech) |
| `tap_encl_licon_1dir` | tap overlap of a tap contact in one direction | 0.120 | licon.7 | the kit's Magic technology file (sky130A.tech) |
| `poly_encl_licon` | poly overlap of a poly contact | 0.050 | licon.8 | the kit's Magic technology file (sky130A.tech) |
| `poly_encl_licon_1dir` | poly overlap of a poly contact in one direction | 0.080 | licon.8a | the kit's Magic technology file (sky130A.tech) |
| `licon_space_sc_gate` | diffusion contact to standard cell gate (inside areaid.standardc) | 0.050 | licon.11 | the kit's Magic technology file (sky130A.tech), the standard-cell device types' line |
| `polylicon_space_diff` | poly contact spacing to diffusion | 0.190 | licon.14 | the kit's Magic technology file (sky130A.tech) |
| `polylicon_space_pdiff` | poly contact spacing to P-diffusion | 0.235 | licon.9 + psdm.5a | the kit's Magic technology file (sky130A.tech) |
| `li_width` | min. li width | 0.170 | li.1 | the kit's KLayout rule deck (sky130A_mr.drc) |
| `li_space` | min. li spacing | 0.170 | li.3 | the kit's KLayout rule deck (sky130A_mr.drc) |
| `li_encl_licon_2adj` | min. li enclosure of licon on one of 2 adjacent edges | 0.080 | li.5 | the kit's KLayout rule deck (sky130A_mr.drc) |
| `mcon_size` | mcon width (exact) | 0.170 (the KLayout deck's ct.1_a/ct.1_b also say 0.170) | mcon.1 | the kit's Magic technology file (sky130A.tech) |
| `m1_width` | min. m1 width | 0.140 | m1.1 | the kit's KLayout rule deck (sky130A_mr.drc) |
| `m1_space` | min. m1 spacing | 0.140 | m1.2 | the kit's KLayout rule deck (sky130A_mr.drc) |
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
from some of them (and from the island rules of the table above), and no
generator reads them.

| key | rule text | value (um) | rule | source |
|---|---|---|---|---|
| `hvtp_width` | min. hvtp width | 0.380 | hvtp.1 | the kit's KLayout rule deck (sky130A_mr.drc) |
| `hvtp_space` | min. hvtp spacing | 0.380 | hvtp.2 | the kit's KLayout rule deck (sky130A_mr.drc) |
| `sdm_width` | min. nsdm/psdm width in periphery | 0.380 | nsdm.2/psdm.2 | the kit's KLayout rule deck (sky130A_mr.drc) |
| `sdm_space` | min. nsdm/psdm spacing in periphery | 0.380 | nsdm.1/psdm.1 | the kit's KLayout rule deck (sky130A_mr.drc) |
| `diff_width` | min. diff width | 0.150 | difftap.1 | the kit's KLayout rule deck (sky130A_mr.drc) |
| `mcon_space` | min. mcon spacing | 0.190 | ct.2 | the kit's KLayout rule deck (sky130A_mr.drc) |
| `m1_area` | min. m1 area (nm2) | 0.0830 um2 | m1.6 | the kit's KLayout rule deck (sky130A_mr.drc) |
| `via_space` | min. via spacing | 0.170 | via.2 | the kit's KLayout rule deck (sky130A_mr.drc) |
| `m2_space` | min. m2 spacing | 0.140 | m2.2 | the kit's KLayout rule deck (sky130A_mr.drc) |

## LOWVDD island

The level shifters' LOWVDD island (architecture section 2) as drawn in
ndl__lsbuflh_1 (topology dcvs_ls, floorplan `DCVS_LS_PLAN` in
`nodomainleak.topologies`, drawn by `nodomainleak.layout.shifter`, measured
by `nodomainleak.layout.island`, which refuses a floorplan past any row
below). x from the cell's left edge, y from its bottom; W = 8.280 (18
sites).

| edge | as drawn | value (um) | least or most | rule |
|---|---|---|---|---|
| island n-well bottom | y 0.140 | 0.140 | >= 0.105 | diff/tap.9 against a flipped kit cell's n+ at y -0.235 |
| island n-well top | y 1.250 | 1.250 | <= 1.260 | nwell.2a against the flipped row above's well at y 2.530 |
| island n-well left edge | x 1.460 | 1.460 | >= 1.460 from the left side | nwell.2a against a neighbour's well 0.190 into the cell |
| island n-well right edge | x 3.010 | W - 5.270 | >= 1.460 from the right side | nwell.2a |
| island width, height | 1.550 x 1.110 | 1.550, 1.110 | >= 0.840 | nwell.1 |
| VPWR well part | x 4.280 .. W + 0.190, y 1.305 .. 2.910 | 1.271 = hypot(1.270, 0.055) from the island | >= 1.270, corner to corner | nwell.2a |
| n+ diffusion | nearest at x 3.840 (MN_I) | 0.830 from the island | >= 0.340 | diff/tap.9 |
| MP_I diffusion | x 2.160 .. 2.830, y 0.320 .. 1.070 (W 0.75 along y) | 0.180 inside the island on three sides | >= 0.180 | diff/tap.8 |
| n-tap | x 1.640 .. 1.890, y 0.320 .. 1.070, two licons along y | 0.180 inside the island; 0.270 from MP_I's diffusion | >= 0.270 to the diffusion | difftap.3; licon.7 (0.120 at its ends) |
| psdm round MP_I | x 2.030 .. 2.960, y 0.190 .. 1.200 | 0.130 round the diffusion | kit practice; psdm's bottom leaves nsdm 0.380 below it | nsdm.2 (0.380) |
| hvtp round MP_I | x 2.030 .. 2.960, y 0.140 .. 1.250 (the island n-well's height) | 0.180 above and below MP_I's gate (x 2.420 .. 2.570, y 0.320 .. 1.070), 0.390 beside it | >= 0.180 | hvtp.3 |
| nsdm | the pull-down band y -0.190 .. 1.015 but x 2.030 .. 2.960 above y 0.190; the tap's x 1.510 .. 2.030, y 0.190 .. 1.200 | | nsdm meets psdm | nsdm.1, nsdm.2 |
| hvtp, psdm of the VPWR part | x 4.280 .. W, y as the row template | 1.320 from the island's hvtp and psdm | >= 0.380 | hvtp.2, psdm.1 |
| LOWVDD met2 stripe | x 1.910 .. 2.230 (track x 2.070 = 0.230 + 4 x 0.460), y 0 .. 2.720 | over the island | on a met2 track | via1's met2 pad (m2.4, m2.5) |
| LOWVDD met1 pad | x 1.910 .. 2.230, y 0.395 .. 0.980; mcon at (2.070, 0.510), via1 at (2.070, 0.850) | 0.155 above the VGND rail, 1.500 below the VPWR rail | >= 0.140 | m1.2 |

Read from the built GDS with

    .venv/bin/python -m nodomainleak.build ndl__lsbuflh_1
    .venv/bin/python -c 'import gdstk; (c,) = gdstk.read_gds("build/gds/ndl__lsbuflh_1.gds").cells; [print(L, sorted(tuple(round(v, 3) for v in (*p.bounding_box()[0], *p.bounding_box()[1])) for p in c.polygons if (p.layer, p.datatype) == L)) for L in ((64, 20), (65, 44), (78, 44), (94, 20), (69, 20), (65, 20), (68, 20))]'

at commit 88812dc (nwell 64/20, tap 65/44, hvtp 78/44, psdm 94/20, met2
69/20, diff 65/20, met1 68/20); the psdm, hvtp and VPWR part rows again at
commit 8b071c8, with poly 66/20 for the gate.

### The island's side: at one side against centred

Strip widths from the generator's numbers; only the one-side form was
drawn. Widths in um, left to right, for ndl__lsbuflh_1 with the buffer
MN_B/MP_B (topology dcvs_ls):

| form | parts | least width | sites |
|---|---|---|---|
| at one side (drawn) | 1.460 (edge to island) + 1.550 (island: 0.180 + tap 0.250 + 0.270 + MP_I 0.670 + 0.180) + 1.270 (nwell.2a) + 0.180 (diff/tap.8) + 1.810 (n1, MP_1, s1, MP_1S, VPWR, MP_2S, s2, MP_2, n2) + 0.270 (break, difftap.3) + 1.145 (NB, MP_B, the step 0.325 (poly.4 + poly.7), MP_X, X) + 0.135 (half difftap.3) | 7.820 | 17 on strips alone; 18 drawn (8.280) |
| centred (on paper, strip widths only) | 0.135 + 1.810 + 0.180 + 1.270 + 1.550 + 1.270 + 0.180 + 1.145 + 0.135 | 7.675 | 17 (7.820) on strips alone |

The strips alone fill 17 sites to the nanometre, which leaves no room for
the poly contacts: the core's four pull-ups stand at contacted or poly.2
pitch (0.36 and 0.42 gate to gate), so the contacts of MP_1 (n2), AB,
MP_2 (n1), MN_B/MP_B (n2) and MN_X/MP_X (NB) each need poly.2 (0.21) from
a neighbour's gate, and the drawn form spends the 18th site on them: n2's
top contact 0.24 from MP_2 (room for MP_2's contact and n1's li1), the
break 0.27, n2's contact 0.31 left of the second strip (licon.14 to it),
MP_X 0.33 past MP_B with NB's contact between their gates, and X's li1 on
an li1 track for its label. The one-side form keeps all VPWR pull-ups in
one well part, so only A and AB cross from the island to them; the
centred form would split the core from the buffer and carry n2 and NB
across the island. 18 sites are 22.52 um2, over the 17.5 um2 aimed at
(half the kit's double-height 35.0 um2). The architecture's estimate of
13 sites took the island as about 1.1 and the VPWR pull-ups as about
1.8: the island holds MP_I (0.670 with its two contacts) and its n-tap
0.270 apart (difftap.3), the pull-ups now number six in two strips (four
odd-degree nodes: n1, n2, NB, X), and the five pull-downs, all ending on
VGND, need three strips.

### ndl__lsbuflhen_1

The enable shifter (topology dcvs_ls_en, floorplan `DCVS_LS_EN_PLAN`) draws
the same island, tap, implants and LOWVDD stripe, pad and vias at the same
x and y as the table above; its VPWR well part starts at x 4.300 (1.290
from the island), its nearest n+ diffusion at x 3.355 (0.345 from the
island, diff/tap.9). It takes 23 sites (10.580): MN_E stands under MN_1
with m 0.500 long, so that EN's and A's poly contacts keep poly.2 apart;
the core's pull-ups stand VPWR | MP_1S | s1 | MP_1 | n1 and n2 | MP_2 | s2
| MP_2S | VPWR over n2 | MN_2 | VGND; then the EN block (ENB | MP_EN | VPWR |
MP_EP | n1 over ENB | MN_EN | VGND | MN_F | n2; MP_EP's gate reaches EN's
contact through a poly bar above MN_F's), n2's contact for the buffer, and
at the right end the buffer and the output stage as ndl__lsbuflh_1 draws
them (NB | MP_B | VPWR | MP_X | X over NB | MN_B | VGND | MN_X | X). EN
reaches MN_E, n1 MP_EP and n2 MN_F on met1; NB is li1 alone, and no met1
but the rails stands right of x 8.930, so X's li1 is free for a router's
mcon (section Floorplans, the shifters' right part).

| form | parts | least width | sites |
|---|---|---|---|
| at one side (drawn) | 1.460 + 1.550 + 1.290 + 0.180 + 1.030 (VPWR, MP_1S, s1, MP_1, n1) + 0.420 (break) + 1.150 (n2, MP_2, s2, MP_2S, VPWR) + 0.270 (break) + 1.230 (the EN block's pull-down strip; its pull-up strip 1.220, n1's contact 0.180 past MP_EP to keep li.3 from EN's pin) + 0.450 (the gap for n2's contact: licon.14 to both strips' n diffusion; li.3 on both sides of its li1 would allow 0.420) + 1.360 (the buffer and the output stage, as ndl__lsbuflh_1's) + 0.135 | 10.525 (10.495 with the gap at 0.420) | 23 (10.580) |
| at one side, before the output stage moved (commit cabc13c) | 1.460 + 1.550 + 1.290 + 0.180 + 1.030 + 0.420 + 1.760 (n2 .. X: MP_X and MN_X in the core's second strips) + 0.270 + 1.230 (the EN block) + 0.270 + 0.670 (the buffer) + 0.135; X's li1 under four met1 wires (n2, n1, NB, EN), so no mcon and met1 pad fit on it (the routed block: DRT-0073) | 10.265 | 23 (10.580) |
| centred | not worked out with the buffer and MP_EP | | |

A 22-site form (10.120) needs 0.375 less than the drawn form's parts at
their rules; where it would come from was not found (the earlier form,
0.145 short, had X in the middle of the cell under met1). No 22-site form
was drawn. It stays open (a pending row), as does a centred form.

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

## Floorplans

Each topology of `nodomainleak.topologies` carries a floorplan: the left
poly edge of each gate over the pull-down and the pull-up row, the
diffusion contacts (licon left edge, how many at most), the inner nodes
and diffusion breaks, the poly contacts and the poly and li1 that join
them. `nodomainleak.layout.rowcell` draws it with the size table's W and
L and refuses a floorplan that breaks one of the rules below, naming the
rule; signoff's DRC (the kit's KLayout deck and Magic's full rules) then
checks the drawn cell. `tests/test_rowcell.py` tries each refusal at the
rule's value and 5 nm past it.

| what the generator checks | least (um) | rule |
|---|---|---|
| diffusion licon to gate, either side | 0.050 | licon.11 (Magic's standard-cell line) |
| two gates over one diffusion without contact between | 0.210 apart | poly.2 |
| a width step between two gates | 0.250 of the wider diffusion past its gate, 0.075 from the narrower gate: 0.325 between them | poly.7, poly.4 |
| a diffusion break | 0.270 between the islands, each ending 0.040 past its licon | difftap.3, licon.5a |
| the row's ends | diffusion 0.135 from each side edge | half of difftap.3 |
| diffusion licons | 0.040 inside the diffusion, and 0.060 on both sides along x or along y | licon.5a, licon.5c |
| a jogging gate | its bar 0.075 from every diffusion; 0.130 of straight poly past each transistor | poly.4, poly.8 |
| poly contact to diffusion | 0.190, to p-diffusion 0.235 | licon.14, licon.9 + psdm.5a |
| npc (`nodomainleak.layout.npc`, tried by `tests/test_npc.py`) | 0.100 round each poly licon; 0.270 wide; 0.270 apart, notches too; 0.090 from any gate and from any diffusion licon | kit npc enclosure, npc.1, npc.2, npc.4, licon.4 |
| each input pin | an mcon place on two met1 tracks (a track crossing where a 0.17 square lies on the pin's li1) | ours: a router reaches it from two tracks |
| each output pin | one piece of li1 over 0.7 of the cell height | ours, as the kit's outputs |
| each signal pin, in the built LEF (`nodomainleak.layout.pinaccess`, `make pinaccess`) | an mcon wholly on its li1 under a met1 pad 0.29 x 0.23 either way round (met1.4, m1.5, the kit's L1M1_PR), the pad 0.140 from every other met1 (rails, OBS, other pins), corner to corner | m1.2; ours: a router reaches the pin |
| a shifter's devices (`nodomainleak.layout.shifter.device_problems`) | each topology device drawn once in the floorplan's strips, none other; its drain and source the columns on its two sides, its gate net the floorplan's poly and poly contacts that touch its gate poly | ours: the floorplan draws its topology |

A device of a group with f fingers stands in f gates of the floorplan,
each between the same drain and source nets (`MN_S` and `MN_B` of the
clamp-lows _2 and _4); a series stack whose inner node is its own is drawn
as devices of their own (`MP_S1`, `MP_B1`, ...). The generator refuses a
table whose fingers differ from the gates drawn, either way; the
schematic writes one transistor a finger (`XMN_S_1`, `XMN_S_2`), and the
LEF's gate areas and reports/area.md count each. A floorplan may add met1
wires and mcons (each mcon wholly on its net's li1, every met1 0.140 from
the rails, m1.2) and stack a contact's licons from the middle band
(`Col(..., inner=True)`, licon.5c from the diffusion's inner edge) where
li1 must pass above or below it.

The clamp-lows, in the form of the kit's lpflow_isobufsrc cells (AB = !A,
X = NOR2(AB, SLEEP); every SLEEP-side pull-up at VPWR, so that in use the
stack's inner node sits at VPWR and A's edge charges X alone), at the
kit's sizes (NOR2 nfets W 0.65, its hvt pfets W 1.0, the inverter W 0.42,
at _4 nfet W 0.65 and hvt pfet W 1.0, L 0.15):

| | ndl__clamplo_1 (inv_nor2) | ndl__clamplo_2 (inv_nor2_x2) | ndl__clamplo_4 (inv_nor2_x4) |
|---|---|---|---|
| sites | 5, as lpflow_isobufsrc_1 | 7, as lpflow_isobufsrc_2 | 11, as lpflow_isobufsrc_4 |
| gates, left edge over pull-down / pull-up | A 0.630; SLEEP 1.185; AB 1.605 / 1.545 | A 0.630; SLEEP 1.185, AB 1.605, AB 2.025, SLEEP 2.445 | A 0.630; then SLEEP, AB, AB, SLEEP twice, from 1.185 at 0.420 pitch |
| pull-down row | AB, VGND, X, VGND: one diffusion, step at 0.935 | AB, VGND, X, VGND, X, VGND | AB, VGND, then X and VGND in turn: nine contacts |
| pull-up row | AB, VPWR, n1 (0.210), X; step at 0.855 | AB, VPWR, n1, X, n2, VPWR (n1, n2 0.270 long) | AB, VPWR, n1, X, n2, VPWR, n3, X, n4, VPWR |
| jogs | AB's pull-up gate 0.060 left (bar y 1.075): n1 at 0.210, X's pull-up diffusion 0.260 | none | none |
| poly contacts (licon lower left, y 1.075) | A 0.155; SLEEP 1.105; AB 1.605 | A; SLEEP 1.105, 2.465; AB 1.605 on a bar joining AB's gates | A; SLEEP 1.105, 2.650 (on a bar joining the middle two SLEEP gates), 4.145; AB 1.605, 3.285 on bars |
| input pins on met1 tracks | A at x 0.17, y 0.85 and 1.19; SLEEP at x 1.19, y 0.85 and 1.19 | the same; SLEEP's met1 y 1.045 .. 1.275 over its two pads, part of its pin | the same; SLEEP's met1 over its three pads; AB's met1 y 1.415 .. 1.645 to its second pad (OBS) |
| output X | li1 from its pull-down contact on a bar y 0.715 .. 0.885 to x 2.025 .. 2.195, up to its pull-up contact, y 0.255 .. 2.465 | a bar y 0.715 .. 0.885 over both pull-down contacts, rising right of AB's pad to its pull-up contact | one bar over the four pull-down contacts, rising at two places |

Why met1 in _2 and _4: X's li1 joins its pull-down contacts, on both
sides of the AB gates, to its pull-up contact between them, so it parts
the two SLEEP gates; poly can't pass the AB gates, so SLEEP's second pad
joins the first on met1. The kit's lpflow_isobufsrc_2 keeps SLEEP's gates
side by side instead and shares the stacks' inner node, which its li1
reaches round X's pull-up contact from above; there X's li1 spans only
0.255 .. 2.125 (1.870), under the 0.7 of the cell height the generator
asks of an output. signoff's drc, lvs, lef and original passed _4 on its
first run, _2 after a poly.2 notch between AB's pad and bar was filled,
and _1 after an li.3 notch in X was filled and AB's pull-up gate jogged
(without the jog the larger n1 and X diffusions left the mean leakage at
ss_100C_1v60 1.029x lpflow_isobufsrc_1's; `signoff sim ... kit_comparison`
in a scratch copy with the kit cell swapped in, not kept).

The six-site clamp-low, the library's ndl__clamplo_1 until the five-site
form took its name (topology inv_nand2_inv, still drawn by the tests from
tests/cases/six_site/), and the clamp-high, both at the kit's sizes (output
stage nfet W 0.65 and hvt pfet W 1.0, every other device W 0.42, L 0.15):

| | ndl__clamphi_1 (nor2_inv) | six-site clamp-low (inv_nand2_inv) |
|---|---|---|
| sites | 5, as lpflow_inputiso1p_1 | 6, as lpflow_inputiso0p_1 |
| gates, left edge over pull-down / pull-up | A 0.695; SLEEP 1.140 / 1.055; Z 1.755 | SLEEP 0.395; SB 1.335 / 0.815; A 1.695 / 1.235; Z 2.170 |
| pull-down row | VGND, Z, VGND, X: one diffusion; step at 1.505 | VGND, SB, break, Z, m, VGND, X: the break (0.805 to 1.075) after SLEEP's inverter; step at 1.920 |
| pull-up row | Z, n1 (0.210 wide), VPWR, X; step at 1.445 | SB, VPWR, Z, VPWR, X: one diffusion at contacted pitch; step at 1.885 |
| jogs | SLEEP inside its pad (bar y 1.075) | SB (bar y 0.805), A (bar y 1.235) |
| poly contacts (licon lower left) | A 0.255 1.075 (left of its gate); SLEEP 1.105 1.075; Z 1.585 1.075 | SLEEP 0.275 1.075; SB 0.850 0.845; A 1.475 1.615; Z 2.120 1.075 |
| input pins on met1 tracks | A at x 0.17, y 0.85 and 1.19; SLEEP at x 1.19, y 0.85 and 1.19 | SLEEP at x 0.17, y 0.85, 1.19 and 1.53; A at x 1.53, y 1.87 and 2.21 |
| output X | li1 x 1.955 .. 2.125, y 0.255 .. 2.465 | li1 x 2.460 .. 2.640, y 0.255 .. 2.465 |

The six-site form beside lpflow_inputiso0p_1 on the kit-comparison bench
(reports/kit_comparison.md at commit 18cbc6e, tt_025C_1v80, middle load
9.2028 fF): area 7.507 um2 (1.000x), A -> X delay 188.0 ps rising and
218.2 ps falling (0.99x), SLEEP -> X 283.7 and 212.7 ps, A pin 1.868 fF,
SLEEP pin 1.834 fF, mean leakage 6.199 pW (1.00001x). It loads SLEEP
less than the five-site form (about 2.4 fF; README, Cells): its SLEEP
drives one W 0.42 inverter, where the five-site form's drives the output
stage's W 0.65 nfet and W 1.0 pfet.

Why jogs in the six-site clamp-low: the kit's form (SLEEP's inverter, a NAND2,
an inverter) needs two pull-down islands, because three of its
transistors have a source on VGND and the NAND2's stack ends on Z. With
straight gates each gap takes the larger of its two rows' needs: 0.470
(edge) + 0.940 (break) + 0.420 (contacted pull-up pitch over the NAND2's
inner node) + 0.475 (step) + 0.470 (edge) = 2.775 um, over the six sites'
2.760. The NAND2's two gates jog, so that over the pull-down row they sit
past the break and over the pull-up row at contacted pitch (the kit's cell
does the same).

### The shifters' right part: the output stage at the right end

Both shifters end on the buffer and the output stage, X's li1 the last
column, so that no met1 crosses it: the router's mcon and pad fit
anywhere along it. The enable shifter had its output stage in the core's
second strips, X at x 7.480 .. 7.650 under the met1 of n2, n1, NB and EN,
and the routed block stopped on it (DRT-0073, no access point for X).
Numbers from the floorplans `DCVS_LS_PLAN` and `DCVS_LS_EN_PLAN` (x from
the cell's left edge), the enable shifter's right of x 5.930 (the island,
MN_I, MN_E, MN_1, MP_1S and MP_1 as before):

| | ndl__lsbuflh_1 (dcvs_ls) | ndl__lsbuflhen_1 (dcvs_ls_en) |
|---|---|---|
| sites | 18 (8.280) | 23 (10.580), as before |
| gates, left edge over pull-down / pull-up | MN_B/MP_B (n2) 6.990; MN_X/MP_X (NB) 7.470 | MP_2 (n1) 6.190 (pull-up only); MN_2/MP_2S (AB) 6.670; MN_EN/MP_EN (EN) 7.610; MN_F (ENB) 8.170 / MP_EP (EN) 8.030; MN_B/MP_B (n2) 9.290; MN_X/MP_X (NB) 9.770 |
| pull-down strips | NB, MN_B, VGND, MN_X, X: 6.730 .. 8.090 | n2, MN_2, VGND: 6.280 .. 7.080; ENB, MN_EN, VGND, MN_F, n2: 7.350 .. 8.580; NB, MN_B, VGND, MN_X, X: 9.030 .. 10.390 |
| pull-up strips | NB, MP_B, VPWR, MP_X, X: 6.730 .. 8.090, step at 7.215 | n2, MP_2, s2, MP_2S, VPWR: 5.930 .. 7.080; ENB, MP_EN, VPWR, MP_EP, n1: 7.350 .. 8.570; NB, MP_B, VPWR, MP_X, X: 9.030 .. 10.390, step at 9.515 |
| breaks | 0.270 before the buffer in the pull-up row (6.460 .. 6.730), 0.820 in the pull-down row | 0.270 (7.080 .. 7.350) and 0.450 (8.580 .. 9.030) on both rows |
| poly contacts (licon lower left) | n2 6.250 1.045; NB 7.400 1.075 | AB 6.660 1.075; EN 7.730 1.585; ENB 8.020 0.845; n2 8.700 1.000; NB 9.700 1.075 |
| n2 to MN_B/MP_B | poly bar y 1.045 .. 1.195 from its contact in n2's li1 column, under NB's li1, 0.210 from NB's contact poly | poly bar y 1.000 .. 1.150 from its contact in the gap, under NB's li1, 0.210 from NB's contact poly and 0.115 above MN_B's diffusion (poly.4); the contact's licon 0.197 from MN_B's diffusion and 0.365 from MN_F's (licon.14); its li1 rises from MN_F's drain at x 8.700 .. 8.870, 0.170 from n1's column (li.3) |
| NB to MN_X/MP_X | li1 alone: its column x 6.770 .. 6.940, a bar y 1.075 .. 1.245 to its contact | the same, 2.300 (5 sites) to the right: column x 9.070 .. 9.240 |
| met1 but the rails | none right of x 6.480 | right ends: EN 7.960 (y 1.785 .. 2.015), n1 8.590 (y 1.045 .. 1.275), n2 8.930 (y 0.555 .. 0.785) |
| output X | li1 x 7.880 .. 8.050, y 0.255 .. 2.465 | li1 x 10.180 .. 10.350, y 0.255 .. 2.465 |
| mcon places on X (`make pinaccess`) | 347, lowest at (7.965, 0.495) | 347, lowest at (10.265, 0.495); 0 before (X at 7.480) |
| input pins' mcon places on li1 at met1 track crossings (the generator's check) | A at x 3.23, y 0.85 and 1.19 | A at x 3.23, y 0.85 and 1.19; EN at x 4.25, y 1.19, 1.53 (under AB's met1) and 1.87, and at x 7.99, y 1.53 and 1.87; EN's met1 is part of its pin |

The mcon places are `.venv/bin/python -m nodomainleak.layout.pinaccess
build/lef/*.lef` after `make cells` at commit 305f9ab (every mcon centre on
the 5 nm grid whose 0.29 x 0.23 pad, either way round, keeps m1.2 from
the other met1); the 0 is the same command on the enable shifter's LEF
before the move, kept as tests/fixtures/lsbuflhen_1_x_crossed_by_met1.lef.

### One site narrower (issue 10, item 6): tried on paper, not drawn

| cell | sites tried | least width of the rows by the rules above | what does not fit |
|---|---|---|---|
| six-site clamp-low | 5 (2.300) | 0.470 + 0.940 + 0.360 + 0.475 + 0.470 = 2.715 over the pull-down row alone | the break after SLEEP's inverter; any eight-transistor form whose output stage is one nfet and one pfet needs it (above). The six-transistor form of lpflow_isobufsrc_1 (two pull-ups in series at the output) fits five sites and is now ndl__clamplo_1 (above): it was measured against lpflow_isobufsrc_1, whose drive it meets |
| ndl__clamphi_1 | 4 (1.840) | 0.470 + 0.420 + 0.475 + 0.470 = 1.835 | the middle band: Z's pull-down contact sits between A's and SLEEP's gates (0.270 apart), so Z's li1 must rise there between A's pin li1 and SLEEP's pad li1, which need 0.17 + 0.17 + 0.17 + li1 on each side; the three poly contacts, each 0.27 wide, 0.21 apart (poly.2), fit one row of the middle band only with SLEEP's above or below it, where licon.14 (to the wide output diffusions) and Z's trunk leave no room |

Both drawings stay at the kit's width; the figures were worked from the
rule values above, and neither narrower floorplan was drawn or simulated.
