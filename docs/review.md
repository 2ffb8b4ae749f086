# Review table

One row for each finding of the design review of the architecture (R1 to
R16), for each case of its second review (S1 to S3) and for a fault
found by an issue (I and its number), naming the test or run that covers
it now, or the issue that will.
"Covered" rows name a test in `tests/` or a check of
`signoff run signoff/nodomainleak.toml` that ran on this commit's cells.

| # | finding | covered by | state |
|---|---|---|---|
| R1 | LOWVDD island only in the pull-down band, 1.46 from each side | `tests/test_kit_template.py` derives the island's edges from the kit's numbers (`island.*` rows); the shifter generator draws the island (`nodomainleak.layout.shifter`) and measures it against nwell.1, nwell.2a corner to corner, diff/tap.8 and diff/tap.9 (`nodomainleak.layout.island`); `tests/test_shifter_layout.py` reads each edge back from both shifters' GDS; signoff `drc` on both shifters; the project's abutment array (`tests/test_abutarray.py`) puts flipped kit rows above and below them through the kit's KLayout and Magic decks | covered |
| R2 | laygo2's GDS exporter does not work here | `nodomainleak.layout.export_gds` (gdstk); `tests/test_export.py`: box exactly W x 2.72, port labels on li1 67/5 over 67/16 pin shapes, unit and precision, a mirrored instance exported with its transform | covered |
| R3 | ngspice's default gmin swamps leakage | `tests/test_leakage_reference.py`: an off nfet_01v8 W 0.65 at gmin 1e-15 within 30% of the kit's inv_1 `!A` leakage (2.25e-13 W against 1.96e-13 W), and 17.7x at gmin 1e-12; `[spice] options` in the locked limits | covered |
| R4 | the A/EN swap is invisible to `logic` | faults `en_a_swapped_timing` (signoff `arcs` on `ndl__lsbuflhen_1`) and `en_a_swapped_static` (the `static` row), one patch `tests/faults/en_a_swapped.patch` swapping A and EN in the enable shifter's netlist, layout and committed schematic alike; X = A & EN is the same function either way round, so `logic` and `lvs` pass on the swapped cell | covered |
| R5 | `[[rebuilt]]` would compare a view with itself | writers write under `build/`; only `make views` copies to `cells/*.spice`, `lef/`, `verilog/`; `[[rebuilt]]` pairs each committed view with its `build/` twin (signoff `rebuilt`, 6 items) | covered: schematics, LEF, Verilog and Liberty (`[[rebuilt]]` `lib/*.lib` against `build/lib/*.lib`; signoff `rebuilt`, 8 items at commit aadb1af) |
| R6 | ngspice model loading and the leakage fault's rebuild cost CI time | `nodomainleak.char.simulate` runs one ngspice process per cell and corner, every sweep in one `.control` block; `make char` (simulation) and `make lib` (writing, from `build/char/` alone) are apart; the writer's planted faults run the writer's tests on made-up measurement files (`tests/cases/char/`), no simulation | covered for the clamps; the leakage fault comes with the leakage study |
| R7 | characterisation under-budgeted | 15 x 9 tables (`nodomainleak.char.grid`; 5 x 5 missed ngspice between grid points, row I32), transient windows sized per point (`nodomainleak.char.deck`), two Liberty corners; cost per cell and corner in `reports/ci_time.md` and [Characterisation, Cost](characterisation.md#cost) | covered for the clamps |
| R8 | rise/fall band over whole tables can't be met | `benches/refpoint.sp` (stretch rows in the sign-off configuration) measures every clamp arc at the kit's middle point on the extracted netlists, both corners; `tests/test_refpoint.py` holds it to a second measurement; the Liberty-based `ratio` row and its whole-table share come with the Liberty | reference point measured (reports/refpoint.md); clamplo's SLEEP arc out of band, listed |
| R9 | 25% leakage target may be out of reach | the optimiser's one-device L sweep | later issue (leakage study) |
| R10 | a transient is no independent leakage check | the `.op` second path and its two-device stack case | later issue (leakage study) |
| R11 | unity-gain margins defined for inverting curves only | noise-margin tests on inverting, non-inverting and no-unity-point curves | later issue (leakage study) |
| R12 | widths under 0.42 um; failed candidates | the row-cell generator refuses W under 0.42 um (`nodomainleak.layout.rowcell`, `tests/test_rowcell.py::test_generator_refuses[w-under-bin]`, 0.42 builds); infeasible candidates with the optimiser | generator covered; optimiser later |
| R13 | odd L off the 0.005 grid | the size table refuses a length off the 0.005 grid (`nodomainleak.sizetable`); the floorplan gives each gate's left poly edge, the generator refuses any floorplan number off the grid and draws the right edge at +L (`tests/test_rowcell.py::test_a_floorplan_number_off_the_grid_is_refused`) | covered |
| R14 | `lowvdd_min` also at VPWR 1.95 V | `benches/lowvdd_min.sp` prints each shifter's and the kit shifter's lowest switching LOWVDD at the corner's VPWR and at 1.95 V (stretch rows); `tests/test_shifter_benches.py` holds each figure to a separately written deck (switches 25 mV above, not 25 mV below) | covered |
| R15 | shifter column clear of met4 via stacks | `block/floorplan.tcl` puts the shifter column's LOWVDD line 5.7 um from the nearest met4 stripes of `block/pdn.tcl`; signoff `routed` (LVS of the routed crossing16); fault `lowvdd_column_under_stripe` moves the column under a stripe, and `routed` fails with LOWVDD shorted to VPWR; fault `lowvdd_strap_cut` leaves seven shifters off LOWVDD, and `routed` fails | covered |
| R16 | `dont_touch` our cells in the block | `block/floorplan.tcl` sets `dont_touch` on every library instance and on the `din` nets; `block/config.mk` puts the library's cells on DONT_USE_CELLS; signoff `routed` checks that the block uses every row cell as drawn.  A stand-in run without the flag (commit cabc13c, `ndl__lsbuflh_1` in place of `ndl__lsbuflhen_1`) kept all 16 instances too: this block gives the resizer no reason to touch them, so no planted fault shows the flag at work | covered by the configuration; no fault can show it here |
| S1 | no LOWVDD island fits over both a flipped kit cell and a flipped shifter in the row below | the island at 0.105 <= y <= 1.26 ([Second review of the plan, case 1](second-review.md#1-shifters-in-both-rows-of-a-vgnd-pair-at-one-x)); the shifters' LEF has `SYMMETRY Y` only; signoff's `abutment` places them flipped all the same (a `tool:` row in `signoff/pending`), and the project's own array of the allowed placements stands in: two shifter rows a row apart, flipped kit rows above and below, sideways offsets, through the kit's KLayout and Magic decks (`tests/test_abutarray.py`, `make abutarray`) | covered by the own array; signoff's item open as `tool:` |
| S2 | no gating row for low LOWVDD under high VPWR | rows `lowvdd_min_hi_*` (at each locked corner with `at = {vdd = 1.95, temp = -40}`) and `lowvdd_min_sf_*` (a `command` bench, `tools/lowvdd_min_sf.py`, that simulates the kit's `sf` section at -40 C, 1.95 V), each at most 1.08 V | covered |
| S3 | the static-current limit scales with the fault it should catch | row `static_*`: 200 pA at each corner, an absolute limit with its reason in the configuration; `tests/test_shifter_benches.py` holds the cells under it and a swapped enable shifter over it; fault `en_a_swapped_static` | covered |
| I32 | Liberty tables read between grid points missed ngspice by up to 13% | 15 x 9 grids, a step that resolves the output edge; `tests/test_between_points.py` and `nodomainleak.char.resimulate` re-simulate the committed tables | covered |
| I33 | the shifters' slow end is ss at -40 C with LOWVDD 1.08 V, not ss_100C_1v60 | a sentence in the README's Level shifters and [Characterisation, Level shifters](characterisation.md#level-shifters); no cold Liberty ships | documented, not characterised |
| I36 | the island's hvtp stood 0.13 round MP_I's gate, under hvtp.3's 0.18; signoff's decks have no hvtp.3 | hvtp drawn 0.18 past each island gate, less refused by `nodomainleak.layout.island` (`tests/test_shifter_layout.py`); sky130A.lydrc's hvtp.3 line, run outside the project on both shifters, signoff's abutment array and crossing16 at commit 8b071c8: no marker | covered by own measures |
| I39 | ndl__lsbuflh_1's npc stood 0.060 from a gate, under npc.4's 0.090; signoff's decks lack npc.4 | npc.4 round each gate cut from npc, less refused (`tests/test_npc.py`); sky130A.lydrc, FEOL on, at a410173: no npc.4 in cells, arrays, crossing16 | covered by own measures |

## Breaks of the first landing's review

A review of commit 169b802 applied breaks to a copy and re-ran the tests;
these stayed green then.  Each break, or one like it, is now a patch under
`tests/faults/` that says in its first lines that it is a deliberate test
bug.  `signoff run signoff/nodomainleak.toml` plants every one of them as a
`[[fault]]` in a copy of the project: the named test must pass on the clean
copy, then fail with the patch applied, printing the text named in the
configuration.  The same check runs in CI (`faults`, one item for each `[[fault]]`).

| # | break | patch (tests/faults/) | test that fails |
|---|---|---|---|
| 1 | ANTENNAGATEAREA doubled in `build.gate_areas` | `lef_antenna_gate_doubled.patch` | `tests/test_lef.py::test_antenna_gate_area_is_the_schematic_gates` (W x L summed from the built schematic, and a hand calculation) |
| 1 | OBS written empty | `lef_obs_emptied.patch` | `tests/test_lef.py::test_obs_holds_every_inner_li1` |
| 1 | VPB pin on met1 | `lef_vpb_on_met1.patch` | `tests/test_lef.py::test_supply_pin_layer_and_use` |
| 1 | ANTENNADIFFAREA (new) counting the n side only | `lef_antenna_diff_one_side.patch` | `tests/test_lef.py::test_antenna_diff_area_is_the_drawn_drain_diffusion` (diffusion under the output's li1 in the GDS, and a hand calculation) |
| 2 | W conversion `/ 100` in the area report | `report_area_w_per_100.patch` | `tests/test_report_area.py::test_our_devices_hand_sum_on_case_table` |
| 2 | every second device dropped from the area report | `report_area_every_second_device.patch` | `tests/test_report_area.py::test_device_columns_equal_the_schematic` |
| 3 | the eight `val='vdd/2'` of `benches/refpoint.sp` typed as `val=0.9` | `refpoint_threshold_0v9.patch` | `tests/test_refpoint.py::test_bench_ratio_equals_a_second_measurement[ss_100C_1v60-lo_sleep_ratio]` (the second measurement now runs at both locked corners) |
| 4 | the refpoint report reads rows of any netlist | `report_netlist_ignored.patch` | `tests/test_refpoint.py::test_rows_of_the_schematic_fail` |
| 4 | the report's inputs not compared with report.json's hashes | `report_hash_unchecked.patch` | `tests/test_report_cli.py::test_changed_input_fails` |
| 4 | an edited work tree stamped as a clean commit | `report_dirty_unmarked.patch` | `tests/test_report_cli.py::test_edited_tree_is_dirty` |
| 4 | `unknown` stamped when git fails | `report_git_unknown.patch` | `tests/test_report_cli.py::test_not_a_repository_fails` |
| 4 | spec/values.csv of another run taken (signoff does not hash it) | `report_values_of_another_run.patch` | `tests/test_report_cli.py::test_values_of_another_run_fail` |
| 4 | device columns from a size table resized after the run | `report_area_tables_untied.patch` | `tests/test_report_cli.py::test_size_table_changed_since_the_run_fails` |
| 5 | a loader bug (W and L swapped) | `sizetable_w_l_swapped.patch` | `tests/test_sizetable.py::test_real_tables_load_as_their_toml` (the loader against the TOML read apart; a resize leaves it passing) |
| 6 | the exporter skips pins and texts inside an instance | `export_instance_pins_skipped.patch` | `tests/test_export.py::test_instance_pins_and_labels_exported` |
| 7 | clamphi's function set to `A & !SLEEP` | `function_clamphi_swapped.patch` | `tests/test_topologies.py::test_real_tables_function_is_their_topologys` (truth tables; the build refuses the table too) |
| 7 | the build's function check removed | `function_unchecked.patch` | `tests/test_topologies.py::test_build_refuses_a_function_not_its_topologys` |
| 8 | area report on a report.json of `[1]` | none: a case file, `tests/cases/area_report_list.json` | `tests/test_report_area.py::test_report_that_is_not_an_object_fails` (a ReportError naming the file, not a traceback) |
| 9 | `tech/rules.py` holds a rule no generator reads | `rules_unused_key.patch` | `tests/test_kit_template.py::test_every_rule_of_rules_py_is_used_by_a_generator` (the template study is `tools/kit_template.py`) |
| 10 | two document folders; Python 3.9 declared with `tomllib` imported; prBoundary unexplained; a machine path as run command | none (text) | `docs/` is the one folder (second review in `docs/second-review.md`); `pyproject.toml` says 3.11; `docs/template.md`, section prBoundary 235/4; `tests/test_leakage_reference.py` names its command and commit |

## Faults planted with the characterisation

Each patch's first lines say it is a deliberate test bug; `signoff run`
plants each in a copy of the project (`faults`, 24 of 24 at commit
aadb1af, before the kit comparison bench's fault was added).

| part | patch (tests/faults/) | test that fails, or row |
|---|---|---|
| Liberty writer: cell_rise written from cell_fall | `lib_cell_rise_fall_swapped.patch` | `tests/test_liberty.py::test_arc_tables_are_the_measurements` |
| Liberty writer: a table transposed | `lib_table_transposed.patch` | `tests/test_liberty.py::test_arc_tables_are_the_measurements` |
| Verilog specify: rise and fall swapped | `verilog_specify_rise_fall_swapped.patch` | `tests/test_verilog_specify.py::test_specify_delays_are_the_kit_comparison_points` |
| characteriser: the load's C V^2 kept in the rise energy | `char_energy_load_kept.patch` | `tests/test_char.py::test_energy_less_leakage_and_load` |
| arcs: a negative unate output follows its input's edge | `arcs_negative_unate_edge_kept.patch` | `tests/test_char.py::test_nand3_arc_has_one_side_state_and_output_edges` |
| iso_hold bench: clamphi's distance taken from VGND | `iso_hold_offrail_of_vpwr.patch` | signoff spec row `clamphi_a0_offrail` (`fails = "spec:clamphi_a0_offrail"`) |

## Breaks of the characterisation and redraw review

A review applied these breaks to a copy and every unit test stayed green.
Each break of the code is now a patch under `tests/faults/` whose first
lines say it is a deliberate test bug, and a `[[fault]]` of
`signoff/nodomainleak.toml`: the named test passes on a clean copy and
fails with the patch applied, printing the entry's `says` text.  The rows
without a patch are garbled inputs that the test itself writes.

| # | break | patch (tests/faults/) | test that fails |
|---|---|---|---|
| 1 | the deck ramps in the slew, not slew / 0.6 | `deck_ramp_not_over_0p6.patch` | `tests/test_char_deck.py::test_deck_ramp_is_the_slew_over_0p6` |
| 2 | `alter CLOAD` in fF, not pF | `deck_load_in_ff.patch` | `tests/test_char_deck.py::test_deck_load_is_pf` |
| 3 | leakage summed over VPWR alone | `leakage_vpb_dropped.patch` | `tests/test_char.py::test_leakage_sums_vpwr_and_vpb` |
| 4 | an edge's energy summed over VPWR alone (the made-up figures gave VPB no charge) | `energy_vpb_dropped.patch` | `tests/test_char.py::test_energy_sums_vpwr_and_vpb` (VPB 2 fJ on a rise, 1 fJ on a fall, by hand) |
| 5 | null or a string in corner, thresholds, pin capacitance or leakage | none: an edited file | `tests/test_char.py::test_garbled_field_names_file_and_field` (16 cases) |
| 6 | a delay or transition of -1e-6 ns, a leakage of -1e-9 nW | none: an edited file | `tests/test_char.py::test_negative_delay_or_transition_fails`, `test_negative_leakage_fails` |
| 7 | VPWR or VPB at 0 V | none: an edited file | `tests/test_char.py::test_powered_supply_at_0v_fails` |
| 8 | a measurement of a changed or missing netlist | none: an edited netlist | `tests/test_liberty.py::test_changed_netlist_fails`, `test_missing_netlist_fails_by_default`, `test_cli_checks_the_netlist_by_default` |
| 9 | the n row's VGND contacts' li1 stops short of VGND's rail (`if rail and side == 'p':`): VGND's li1 in three pieces | `rowcell_n_rail_contacts_off_the_rail.patch` | `tests/test_rowcell.py::test_rail_li1_is_one_piece` (each real cell, VGND and VPWR; the helper: rects 5 nm apart are two pieces, abutting ones one) |
| 10 | the kit comparison's summary counts every targeted figure as met | `kit_summary_every_target_met.patch` | `tests/test_kit_comparison.py::test_summary_counts_one_miss` (one figure of each kind just past its target: 31 of 32) |
| 11 | the summary's worst pin column names the worst delay or transition | `kit_summary_pin_column_timing.patch` | `tests/test_kit_comparison.py::test_worst_pin_in_the_summary` (the worse of A and SLEEP, in either order) |
| 12 | (new guard) a module of char/ imports views/ again: the circle char/arcs, views/verilog, views/liberty is back | `char_imports_views.patch` | `tests/test_imports.py::test_char_imports_nothing_from_views` (the import graph from the sources' import statements; `test_no_import_cycle` and a made-up cycle found in either order) |
| 13 | (new guard) `make lib`'s read-back compares the indexes but not the values | `lib_read_back_values_unchecked.patch` | `tests/test_liberty.py::test_read_back_finds_a_changed_table_value` (one value of a written library changed in its seventh digit) |

## The pin access check

The routed block stopped in global routing on the enable shifter's X
(DRT-0073: X's li1 lay under four met1 wires of the cell).
`nodomainleak.layout.pinaccess` (`make pinaccess`) reads each built LEF
and asks of every signal pin an mcon on its li1 whose met1 pad keeps
m1.2 from all other met1 (Row template, section Floorplans).

| # | break | patch (tests/faults/) | test that fails |
|---|---|---|---|
| 1 | OBS met1 left out of the obstacles | `pinaccess_obs_ignored.patch` | `tests/test_pinaccess.py::test_the_crossed_enable_shifter_fails_on_x_alone` (the enable shifter's LEF before the move, kept as a fixture) |
| 2 | a pad 0.135 from a met1 wall, or 0.095 by 0.095 off a corner; li1 0.165 wide | none: hand-written macros | `tests/test_pinaccess.py::test_a_pad_0p135_from_one_met1_fails` (each side), `test_spacing_is_taken_corner_to_corner`, `test_li1_0p17_wide_holds_an_mcon_and_0p165_does_not`; 0.140, 0.100 by 0.100 and 0.170 pass |
| 3 | a missing LEF; an empty or non-LEF file, a RECT of three numbers, a letter in a number, an empty RECT, a RECT before any LAYER, a PIN left open, a truncated file, no signal pin, a signal pin without li1 | none: written by the test | `tests/test_pinaccess.py::test_a_missing_lef_fails_naming_it`, `test_a_garbled_lef_fails_naming_it` (10 cases) |

## The proof block

crossing16 (`block/`, `make block`) is judged by signoff's `routed` check;
its timing report (`make block-timing`, reports/block_timing.md) is the
project's own.  Each patch's first lines say it is a deliberate test bug.

| # | break | patch (tests/faults/) | test that fails, or check |
|---|---|---|---|
| 1 | the shifter column under a met4 stripe (design review R15) | `lowvdd_column_under_stripe.patch` | signoff `routed`: LVS finds the ports LOWVDD and VDD shorted |
| 2 | the LOWVDD line cut after its first piece | `lowvdd_strap_cut.patch` | signoff `routed`: LVS finds seven shifters' LOWVDD pins off the block's LOWVDD |
| 3 | a cell's delay doubled, or its rise and fall tables swapped, in the hand sum | none: the test edits the tables | `tests/test_block_timing.py::test_hand_sum_meets_sta_and_a_swapped_edge_or_doubled_delay_leaves_the_bound` |
| 4 | the worst slack or path picked from unequal values, in both orders | none | `test_the_worst_corner_is_the_least_slack_in_either_order`, `test_the_worst_path_is_the_least_slack_in_either_order` |
| 5 | a garbled or missing STA output, a missing corner, a negative slack, an input changed since STA ran | none: written by the test | `test_a_garbled_sta_output_fails`, `test_a_missing_corner_fails`, `test_a_negative_slack_is_a_failure`, `test_an_input_changed_since_sta_fails` |

`signoff run signoff/nodomainleak.toml` at commit 18cbc6e caught 40 of 40
planted faults, the two block faults among them.
