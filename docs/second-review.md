# Second review of the plan: three cases

The second review of the plan (Design review of the architecture, section
"Second review", rows S1 to S3) found three cases that the plan, as it then
stood, let through; the architecture now states the rule of each (section 2
for the island, section 7 for the `static` and `lowvdd_min_hi` rows). Each
is read here against the kit's numbers. No level shifter is drawn yet, so
none of the three is simulated in this project; each stands in the pending
list (`signoff/pending`) under the rows named below until the shifters and
their benches come.

| case | finding | pending rows |
|---|---|---|
| 1 | no LOWVDD island fits over both a flipped kit cell and a flipped shifter in the row below | `unbuilt:cell:ndl__lsbuflh_1`, `unbuilt:row:shifter_abutment` |
| 2 | no row made a shifter switch at low LOWVDD under high VPWR | `unbuilt:row:lowvdd_min_gating` |
| 3 | a static-current limit written as a multiple of the cell's own leakage moves with the fault it should catch | `unbuilt:row:static` |

## 1. Shifters in both rows of a VGND pair, at one x

Two rows that share a VGND rail are mirror images about it (y = 0). The
plan as reviewed put the shifter's LOWVDD island at y >= -0.035, the bound
that nwell.2a sets against the n-well of the row below. Over a flipped kit
cell in the row below, diff/tap.9 sets a higher bound, and a flipped
shifter in the row below at the same x leaves no island that keeps both
nwell.2a and nwell.1.

| quantity | value (um) | how |
|---|---|---|
| n+ diffusion of a flipped kit cell in the row below | up to y = -0.235 | inv_1 and lpflow_inputiso0p_1 start their n-diffusion at y = 0.235, mirrored about VGND |
| island bottom, nwell.2a alone (the plan as reviewed) | y >= -0.035 | -1.305 (the row below's n-well) + 1.270 |
| island bottom over a flipped kit cell | y >= 0.105 | -0.235 + 0.340 (diff/tap.9) |
| island top | y <= 1.260 | 2.530 (the row above's n-well) - 1.270 |
| gap to a flipped shifter's island below, both at y = 0.105 | 0.210 | 2 x 0.105; under nwell.2a (1.270) unless the two wells merge into one |
| island bottom that keeps nwell.2a to a mirrored island | y >= 0.635 | 1.270 / 2, a hand calculation |
| island height left, 0.635 to 1.260 | 0.625 | under nwell.1 (0.840), a hand calculation |

All but the two hand calculations are printed by

    .venv/bin/python tools/kit_template.py | grep -E 'island|ndiff.bottom'

and `test_island_bottom_over_a_flipped_kit_cell` (tests/test_kit_template.py)
holds the 0.105 and the 0.210 to the kit's numbers.

Rule for the shifters: the island lies at 0.105 <= y <= 1.260. Shifters
stand in one row orientation only: their LEF has no `SYMMETRY X`, so a
placer cannot flip one into the row below another, and a column of shifters
takes every second row. The abutment check gains cases with two shifters in
adjacent rows, flipped, and offset sideways.

## 2. No gating row for low LOWVDD under high VPWR

The two supplies are separate. In the plan as reviewed, the `swing` row ran
only where both move together, and `lowvdd_min` at VPWR = 1.95 V was a
reported figure with no limit, so a shifter that does not switch at
LOWVDD = 1.08 V under VPWR = 1.95 V passed every row.

Rule: a gating row (`lowvdd_min_hi` in the architecture, section 7;
`unbuilt:row:lowvdd_min_gating` in the pending list): the lowest LOWVDD at
which the shifter switches, with VPWR = 1.95 V, is at most 1.08 V, at each
corner's process and at slow NMOS with fast PMOS (sf), at -40 C.

## 3. The static-current limit scales with the fault it should catch

In the plan as reviewed, the `static` row's limit on VPWR's current was a
multiple of the cell's own measured leakage. Such a limit moves with the
fault: a crowbar current in the A-high state is characterised into that
state's own leakage, so the ratio stays near 1, and only a planted fault
whose build skips the characterisation would exceed it.

Rule: the `static` row bounds VPWR's current by an absolute figure per
corner, applied with A low and with A high, with its reason stated in the
sign-off configuration.
