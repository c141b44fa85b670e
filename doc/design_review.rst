Design review
=============

Each row is a failing case found in the plan, with the fix that the plan now carries and the test or run that must cover it. A row stays "not yet run" until a committed run covers it. Rows 1 to 11 come from the first review of the plan, before any design work. Rows 12 to 15 come from a second reading of the plan and the specification, in which nothing was simulated, and none of the parts they concern is built yet. Row 16 comes from the gates of the case list, which the generator could not all draw under the plan's model. Rows W1 to W5 come from the review of the second wiring layer (split-gate columns, poly bridges and Metal2 jumpers). Rows R1 and R2 come from drawing slices at device widths other than 0.74/1.12 um, where checked answers failed the kit's DRC. Rows R3 and R4 come from the storage bit at 0.74/1.12 um, which the generator could not draw from its orders with the fewest runs, and row R5 from gate_oai22 at the narrower widths of the storage bit study. Rows L1 and L2 come from the first Liberty of the read mux leaf, which signoff's arcs check compared with ngspice, and row L3 from a re-simulation of the 1 fF column of every slice. Row D1 comes from a fourth draw of planted code changes and a probe of lines of the same kinds.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Written data came back inverted (0x5A read as 0xA5) through the WD latch, the inverting write driver and the word latch, and a cycle with WE low still wrote.
     - high
     - WD passes a two-latch register, so the word latch's QN gives d; EN = NOR(CLKB, WEN).
     - signoff logic on urf_rf8x8 and a unit test of the macro netlist's inversion count; not yet run
   * - 2
     - Back-to-back writes put the next cycle's data into the word just written, because the WD latch opened before the word line closed.
     - high
     - WD goes through an edge-triggered register; the race of the new address against EN is a bench row.
     - word bench hold_ps and the macro race bench at three corners; not yet run
   * - 3
     - The planted macro pin off its track could never fail, because it ran on the slice block and OpenROAD finds access points on an off-track pin.
     - high
     - The pin-access check also tests that every macro pin's centre line is on a block Metal2 track, on the macro block.
     - the [[fault]] for the moved pin and a unit test with a pin 5 nm off its track; not yet run
   * - 4
     - Setup and hold of WA, WE and WD were never simulated, since signoff skips constraints of a cell with vectors.
     - high
     - Our own bench re-simulates them on the extracted macro at every corner.
     - the macro timing bench and its tests; not yet run
   * - 5
     - CI time: full tables on the extracted macro came to about 58,000 long runs, and every fault rebuilt the library.
     - high
     - 3 x 3 macro tables, one transient for all bits, scalar constraints, faults that rebuild only what they touch.
     - doc/budget.md, from clean-clone CI runs on 8 and on 2 cores. The fault replay of dropped_spacing remakes urf_nand4_1 alone. The macro's tables and its characterisation time are not built yet, so that part is not yet run.
   * - 6
     - NWell strips two rows high had no tie with tap slices in rows 3 and 7 only.
     - medium
     - Every slice ties NWell and substrate under its rails.
     - signoff drc and lvs on urf_rf8x8 and the slice block; not yet run. urf_nand4_1 carries both ties, and signoff drc, lvs and abutment pass on it in .ci/run.
   * - 7
     - One driver size for every complementary line left RA[0] (about 200 fF) with 630 ps edges.
     - medium
     - Each driver instance is sized for its own load.
     - the macro read bench; not yet run
   * - 8
     - The leaf's Liberty from a ramp is about 25% optimistic behind a minimum inverter.
     - medium
     - The datasheet states the driver dependence and a max_capacitance; paths are timed on the whole netlist.
     - the tgpath bench; not yet run. doc/datasheets/urf_tgmux2_1.md states both, and bench cmp_tgmux times the leaf from its driver's input
   * - 9
     - A 30 fF tree node at the opposite level flips a latch with a narrow forward inverter.
     - medium
     - The forward inverter holds against twice the largest tree node, measured by the disturb bench.
     - spec rows latch_disturb and latch_disturb_mismatch, run by bench disturb in signoff in .ci/run. urf_latch_1 holds 44.0, 53.9 and 41.7 fF at the three corners and 38.5 fF in the weakest of 30 mismatch samples (signoff sim on 38e5b90), twice the 8-word macro's largest tree node and more. Release 0.3's 50 to 60 fF is not met and stands in signoff/pending
   * - 10
     - Active-low predecoded lines at 16 words would write seven wrong words.
     - low
     - Predecoded lines are made active high before the NAND4.
     - release 0.3 logic vectors; not yet run
   * - 11
     - The rule file spells rules M1_b and Mn_b, so a lookup of M1.b failed.
     - low
     - The rule reader uses the file's keys, and a missing key stops the build with its name.
     - unit test rules::tests::missing_key_is_named, run by make test in .ci/run
   * - 12
     - The macro's Liberty has no CLK pulse width, so a 500 ps high phase passes static timing while the word line closes before the latches settle, and a short low phase lets EN open the previous word.
     - high
     - Measure the shortest CLK high and low phases on the extracted macro at every corner, checking all eight words, and give them as min_pulse_width and $width.
     - pending row plan:case:clk_pulse_width; not yet run
   * - 13
     - The setup and hold bench judges only the addressed word, so a late address that briefly opens another word passes and the Liberty setup comes out too small.
     - high
     - A pass needs the addressed word to hold the new data and every other word its opposite preloaded data; a late WE fall must keep the old data.
     - pending row plan:case:other_words; not yet run
   * - 14
     - Logic vectors that write one pattern to every word miss a decoder that ignores an address bit, swapped data bits and an EN that ignores WE.
     - high
     - Write 1<<i to word i, read all words, repeat with complements, then clock every address with WE low and read all again.
     - pending row plan:case:logic_vectors; not yet run
   * - 15
     - Two unbuffered leaf levels can put two 18 fF nodes on a latch at once, beyond its disturb limit, with every per-net check clean.
     - medium
     - The leaf's max_capacitance is the disturb limit over the two leaf levels allowed, stated in the latch and leaf datasheets.
     - pending row plan:case:leaf_max_capacitance; not yet run
   * - 16
     - gate_oai22 had no layout. The plan gives the model one gate order and puts every internal net on a Metal1 track, and in that order (A B D C) the output's NMOS contact lies between two contacts of the NMOS junction net, whose strap spans them. With every net on a track, no other order was sat either.
     - medium
     - The model gets every gate order with the fewest runs, and the solver keeps the narrowest answer among them. An internal net's strap is a minimum-width wire at any height, so it can pass beside a short contact stack. Pins stay on Metal1 tracks.
     - make gates in .ci/run, where gate_oai22 passes drc, lvs, lef, original, abutment and logic with the last of its four orders; the two majority gates still have no layout and stand in signoff/pending, and gate_carry_n is drawn from an order of two runs (row R3)
   * - W1
     - A latch of 5 sites has four interior Metal2 tracks and four pins, so a jumper lands on the edge track, where a mirrored neighbour's jumper shorts two bits.
     - high
     - Jumpers only on interior tracks, never on a slice edge.
     - unit test model::tests::jumper_stays_off_the_edge_tracks and the LEF track check's edge cases (checks/test_lef_tracks.py, on a hand-written LEF and on the committed urf_tgmux2_1 LEF), and checks/lef_tracks.py on the committed urf_latch_1 LEF, run by make test in .ci/run
   * - W2
     - Latch at 8 sites and leaf at 7 make a 15-site bit column and a macro over its area limit.
     - high
     - Latch and leaf together are held to 14 sites.
     - checks/column.py in make footprint, which holds urf_latch_1 (6 sites) and urf_tgmux2_1 (7 sites) to the template's 14-site column, with its cases at and just past the column in checks/test_column.py, run by make test in .ci/run
   * - W3
     - A Metal3 word line dropped to a slice pin through stacked vias leaves Metal2 under Mn_d.
     - medium
     - Each drop is Via2, at least 0.72 um of Metal2 on the pin's track, and Via1; word and select lines on Metal3.
     - signoff drc on urf_rf8x8 and a unit test of the tiler's drop; not yet run
   * - W4
     - A net split into two straps has one Metal1 area constraint for the sum, and its two straps no space constraint between them.
     - medium
     - Each strap meets the Metal1 area rule alone, and the two straps of one net keep the Metal1 space.
     - unit tests model::tests::second_strap_meets_the_metal1_area_alone and two_straps_of_one_net_keep_the_metal1_space, and signoff drc on urf_tgmux2_1 and urf_latch_1 (one jumper) in .ci/run
   * - W5
     - A jumper on a track that the slice source reserves for a tree node passes every check of the slice and shorts the node once the macro is tiled.
     - medium
     - Our LEF track check tests every Metal2 shape against the pin tracks, the reserved tracks and the edges, and the tiler stops when a line meets an obstruction.
     - checks/lef_tracks.py in make test, with cases that move a jumper onto a reserved track (checks/test_lef_tracks.py), and unit test model::tests::jumper_stays_off_reserved_tracks; the tiler is not built yet
   * - R1
     - At 0.42/0.42 um an internal strap ran 1.18 um (in urf_tgmux2_1, 1.83 um) beside the 0.44 um VSS rail, 0.19 um from it, and failed M1.e. The model held only M1.b between a strap and a rail.
     - medium
     - The model keeps M1_e between every strap and both rails wherever the strap is longer than M1_e_cr. The rails are the only Metal1 as wide as M1_e_w (doc/rules.md).
     - unit tests model::tests::strap_keeps_m1_e_beside_both_rails (the same gate at 0.42/0.42 um) and second_strap_keeps_m1_e_beside_both_rails, and signoff drc on the width sweep of make gates in .ci/run
   * - R2
     - In a latch at 0.50/0.64 um a Via1 landing and a poly contact's Metal1 of one net stood 0.105 um apart on one strap, both out of it above and below, and left two notches that failed M1.b.
     - medium
     - Two pieces or landings of one net on one strap either join or keep M1_b apart wherever both stand out of the strap on the same side.
     - unit tests model::tests::pieces_on_one_strap_leave_no_notch and landing_and_piece_on_an_internal_strap_leave_no_notch, and signoff drc on the latch cases of the width sweep in .ci/run
   * - R3
     - The plan's latch at 0.74/1.12 um had no layout, because the generator kept only the gate orders with the fewest diffusion runs, and each of them holds split columns that can't be drawn at that width. An order with one more run (whole gates, a break in both rows) draws it at 7 sites.
     - high
     - Where every order with the fewest runs is unsat or refused, solve.py goes on to the orders with one run more, within the same work limit and the same 32 models, and the solve line names the run count of its answer.
     - unit tests test_next_run_count_only_where_the_fewest_are_unsat and test_a_limit_in_the_fewest_runs_stops_the_run (solver/test_solve.py), expr::tests::orders_with_one_run_more_hold_exactly_that_many and latch_at_full_width_goes_on_to_two_runs (gen/tests/failures.rs), and signoff drc and lvs on latch_074_112 of the width sweep in .ci/run
   * - R4
     - A split column whose halves can't bridge to a neighbour needs two poly pads stacked between the rows (0.92 um), and at 0.74/1.12 um the rows leave 0.78 um. The solver said only unsat, and its unsat core was the sole explanation.
     - medium
     - urfgen model refuses such an order before the solver, from the model's own vertical rules for stubs, pads and bridges at every choice of bridges, and names the columns and the height that they lack.
     - unit tests model::tests::split_column_without_room_for_two_pads_is_refused, bridge_to_a_neighbour_leaves_one_pad_on_either_side, latch_of_one_run_has_no_room_at_full_width and room_is_judged_up_to_ten_bridges, tristate_at_full_width_ends_naming_its_split_column (gen/tests/failures.rs), and the tristate cases of the width sweep in .ci/run (refused at 0.74/1.12 um, drawn and signed off at 0.74/0.98 um, where the room is exactly enough)
   * - R5
     - gate_oai22 at 0.46/0.58 um took 7 sites and one jumper where it takes 6 at 0.74/1.12 um. An internal net must pass the output inside one device row, which needs a PMOS of 1.08 um (or the same in the NMOS row), so every order of one run needs a jumper, and at 6 sites the five pins hold every interior Metal2 track, which a jumper may not take. No rule of the kit's deck binds: with only the rule that keeps Y's jumper off Y's own access track left out, every order of one run solves at 6 sites.
     - low
     - None yet. The plan keeps jumpers off every pin access track, and a pin's own jumper is part of its LEF pin. Whether a router can use such a pin is a question for the slice block's pin access check, so the case stays at 7 sites.
     - gate_oai22_046_058 of the width sweep, drawn at 7 sites and signed off for drc, lvs, lef, original, abutment and logic in make gates in .ci/run; the cores and the 6-site solve without that rule come from solver/core.py on its models (README, Width sweep)
   * - L1
     - The leaf's data inputs had a pin capacitance of 28 fF against the 2 to 6 fF that signoff measures, because the characteriser took the charge through the input source at 23.4 fF of load, and a data input of a transmission gate charges the load that it passes to.
     - medium
     - Pin capacitance is taken at the smallest load of the tables (1 fF), for every slice.
     - unit test test_pin_capacitance_is_taken_at_the_documented_point (char/test_characterise.py) and signoff arcs on urf_tgmux2_1 at three corners in .ci/run
   * - L2
     - The leaf's rising-output energy came out as -432 fJ at 300 fF, because the load's CV2 was taken off although the selected input's own source charges the load and the supply gives next to nothing. signoff's arcs check passed that item, so it could not have caught this.
     - medium
     - The load's CV2 is taken off only where the supply's energy grows with the load by more than half the load's CV2 over the row of loads.
     - unit tests test_load_cv2_is_taken_off_only_where_the_supply_charges_the_load and test_single_load_compares_the_energy_with_half_the_load_cv2 (char/test_characterise.py), and the committed Liberty's energies of urf_tgmux2_1
   * - L3
     - The 1 fF column was up to 19% fast, since the step followed the input ramp alone.
     - medium
     - The step is also held to 5 ps plus 0.1 ns per pF of load.
     - char/test_resimulate.py, run by make test in .ci/run
   * - D1
     - A fourth draw of 24 one-line changes on the lines added since 2d51fc7 left nine that every test passed, and a probe of 40 more on lines of the same kinds left 27. They sat where only a solved slice shows a number (a contact stack's height, an area share's range, a jumper's least length, a left-out pad's rest), at rule values equal to a strap's thickness or a rail's width or odd in grid units, at guards that stop the build, and in orders.txt, the summaries and the LEF, which no test read. One of them made every contact stack too tall, so urf_tgmux2_1 was unsat and only make noticed.
     - medium
     - A test for each at the value where the change shows and one grid unit past it, and a patch for each in tests/cases/mutants that fails its folder's suite.
     - the 23 unit tests that README names in its two tables of this draw and probe (gen/src/model.rs, gen/src/draw.rs, gen/tests/failures.rs and checks/test_sweep.py), run by make unit in .ci/run, and the replay of the 36 patches on clean clones that README gives
