# usable-regfile

usable-regfile is a latch-array register file for IHP SG13G2, built from our own leaf slices. Each slice is a legal standard cell on the kit's CoreSite rows, so a block designer can place the slices directly, and the 8 x 8 macro with one write and one read port is tiled from them. The word decoder urf_nand4_1, the read mux leaf urf_tgmux2_1 and the storage bit urf_latch_1 are drawn and characterised. All three pass signoff's drc, lvs, pex, lef, original, abutment, logic, liberty, arcs and rebuilt checks. The decoder meets its delay and energy rows against sg13g2_nand4_1, and the latch meets its area row and its read-disturb rows at every corner and under mismatch. None is signed off yet, because the routed block and the other slices' specification rows are still open. The other slices and the macro are listed in signoff/pending until they are built.

## Commands

| Command | What it does |
|---|---|
| `make` | makes the venv .venv where needed, then builds the library from source: build/gds/NAME.gds, build/lef/NAME.lef, the extracted netlists in build/extracted, Liberty at the three corners in build/lib and the Verilog models in build/verilog |
| `make test` | runs the unit tests, the characteriser's and the benches' tests, the footprint and bit-column checks, the LEF read by OpenROAD, the whole sign-off of the library, then the gates of the case list (`make gates`) and last our LEF track check on every slice LEF (`make lef-tracks`) |
| `make gates` | builds every gate of tests/cases/expressions.txt and every case of the width sweep (tests/cases/sweep.txt), signs them off for drc, lvs, lef, original, abutment and logic (signoff/urf_gates.toml), prints their solve table and compares doc/gate_widths.md with the built gates of the case list |
| `make datasheet` | writes build/datasheets/NAME.md and a picture of the layout for every slice that has a datasheet |
| `make copy` | copies the built LEF, Liberty and Verilog into lef/, lib/ and verilog/, the gates' width table into doc/gate_widths.md and the datasheets into doc/datasheets, which are committed |

`make test` fails unless `signoff run signoff/urf_cells.toml` exits 0 and ends in SIGNOFF PASS or SIGNOFF OPEN, and the gates' partial run ends in SIGNOFF PARTIAL, which it prints only when every failing item is pending. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that still fails is listed with its reason in signoff/pending, which CI prints.

## What the project needs

- `signoff`, the sign-off command on this machine's PATH. It runs the kit's DRC and LVS, extraction, the LEF, abutment and originality checks, logic and Liberty checks, and the specification rows. We never edit or wrap it.
- The IHP SG13G2 PDK under `$PDK_ROOT`, with KLayout, Magic, Netgen and ngspice, which signoff calls.
- OpenROAD on PATH, which reads every slice LEF in `make test` (checks/lef_read.py), and Yosys, which maps the gates onto the kit's cells for doc/gate_widths.md and reads the generated Verilog in the tests of char/specify.py, with Icarus Verilog.
- ngspice with the kit's compiled PSP models (libs.tech/ngspice/osdi), which the characteriser loads itself.
- Rust (cargo) for the generator, and Python 3 with venv. `make` and `make test` make the venv .venv from requirements.txt (z3-solver, ortools, klayout and pytest, pinned) when it is missing or older than requirements.txt, and cargo fetches the crates in Cargo.lock (gds21, lef21, serde, toml). With an empty HOME, the Makefile takes RUSTUP_HOME from beside the cargo home that holds the cargo proxy, where rustup installs it. .ci/run also installs make, git and Python's venv from Debian where they are missing, and sets `RUSTUP_HOME=/root/.rustup`.

## How a slice is made

A static slice is given as a one-line expression in cells/NAME.toml, for example `Y=~(A&B&C&D);`, with its device widths. An input may be used more than once, as in the carry `Co=(A&B)|(B&C)|(C&A);`. Each use is its own NMOS and PMOS on its own gate column, and every column of an input lies on the input's one net. `urfgen model` builds the NMOS and PMOS networks and finds the gate orders along common Euler paths with the fewest diffusion runs. An order may pair any NMOS of an input with any PMOS of it.

A pass-gate or storage slice names its hand-written schematic instead, as `schematic = "cdl/urf_tgmux2_1.cdl"` with no device widths. gen/src/schematic.rs reads the subcircuit with the kit's device names (sg13_lv_nmos, sg13_lv_pmos), its w, l, ng and m, and the port directions of its `*.PININFO` line. The template draws one NMOS row and one PMOS row, so every NMOS must have one width and every PMOS another, with l = 0.13 um, ng = 1 and m = 1. Every NMOS is paired with a PMOS into a gate column, on a shared gate net or as a split-gate column whose halves take different nets (the S and SB of a transmission gate). Every pairing is ordered along Euler paths as an expression is, and the orders with the fewest runs over all pairings go on to the solver. A schematic that can't be read, an unknown device model, a device name given twice, a missing `.ENDS`, a device that the template can't draw, a net that touches one terminal only, or device counts that can't be paired stops the build with the line, device or net named.

`urfgen model` also lists the orders with one run more (for a schematic, those of every pairing). A break may then fall where the run could go on, and a pairing that needs one more run, such as the latch's with whole gates only, joins in. For each order (a mirror image counts as the same order, and at most 32 models are kept, the fewest runs first) `urfgen model` writes a placement model in SMT-LIB2 to build/model/NAME/order_K.smt2 and lists it with its run count in build/model/NAME/orders.txt, for example `order_2.smt2  runs 2  Y/VDD [A] n1/Y | VSS/VDD [B] n1/Y`, with ` | ` between runs. The model's variables are the gate and contact columns, the poly contacts, the strap height of every net and the Metal2 track of every pin. A pin's strap lies on a Metal1 track and is as tall as a Via1 landing. An internal net's strap is a minimum-width Metal1 wire at any height, so it can pass between a short contact stack and the next contact of the same device row. Its constraints are the kit's rules, read by key from sg13g2_tech_default.json, and the fixed numbers of tech/slice_template.toml. gen/src/model.rs writes them one rule group at a time (diffusion, gate poly, poly spacing, contacts, straps, jumpers, pieces, pins, jumper tracks, Metal1), and doc/rules.md lists every Metal1, Via1 and Metal2 rule of the kit's deck with the group that holds it, or the reason why a slice can't meet it. Two rules bind only at device widths other than 0.74/1.12 um. A strap longer than M1_e_cr (1.0 um) keeps M1_e (0.22 um) from both rails, which are the only Metal1 lines as wide as M1_e_w (M1.e), and two pieces or landings of one net on one strap either join or keep M1_b apart wherever both stand out of the strap on the same side, so that no notch is left between them (M1.b). The objectives are the width in sites, then the number of Metal2 jumpers, then the wire length, then the diffusion contacts left out.

A split-gate column needs its poly contacts between the rows, and an order whose split columns can't fit there is refused before the solver and listed as `refused` with the reason. The check takes the vertical rules for stubs, pads and bridges that the model writer records as it writes them, at every choice of bridges, and finds the tallest stack from the NMOS row's top to the PMOS row's bottom. A split column whose halves can't bridge to a neighbour needs two pads stacked, 0.92 um, and at 0.74/1.12 um the rows leave 0.78 um, so urfgen names the column and the 0.14 um that it lacks. With one half bridged to a neighbour's gate the column needs 0.75 um. The check uses only constraints that the model itself holds, so an order that it refuses has no answer. It tries every choice of up to 10 bridges beside split columns (3 to the power of 10), and an order with more is left to the solver alone. At 0.74/0.98 um, where the rows leave exactly 0.92 um, our tristate inverter is drawn from the order that it passes.

Nets that must cross get a second wiring layer. A net with two or more pieces may take a second Metal1 strap, joined to its first by a vertical Metal2 jumper with a Via1 at each end, and each piece hangs on one of the two straps. Each strap meets the Metal1 area rule alone, and the two straps of a net keep the Metal1 space from each other. A jumper sits on an interior Metal2 track, never on a track on which another pin's strap holds a Via1 landing, never on a pin's own access track, never on a track that the slice source lists in `reserved_tracks` (tracks that lines of the macro need over the slice), and never on another jumper's track. The LEF gives a jumper as Metal2 OBS on an internal net and as part of the PIN on a pin net. A split-gate column has its poly cut between the rows, with a contact on each half, and a poly bridge may join a half to a half of the next gate on the same net through the gap between the rows, so that one poly contact serves both. Two whole gates of one run keep their own contacts, because bridging them made three gates of the case list too hard to prove within the limit. checks/lef_tracks.py then reads every slice LEF and fails when a Metal2 shape comes within the Metal2 space of an edge track, a reserved track or another pin's access track, which the kit's DRC of a single slice can't see.

solver/solve.py reads the listed models into OR-Tools CP-SAT, one search thread and a fixed seed (with `--later-lp`, which the Makefile passes, CP-SAT's LP gets every enforced linear constraint in the runs after the width, because the jumper choices made the wire length of urf_tgmux2_1 far too slow to prove without them), under one work limit for all of them (CP-SAT's deterministic time, a count of work rather than seconds). It takes the models of one run count at a time, the fewest first, and goes on to the next run count only where every model of the first is unsat (a model that reaches the limit stops the run instead). Within a run count it first finds the least width of every order, and each order after the first is solved only for a width no greater than the least found so far, so an order that can't reach it ends in a short proof. Only the orders at the least width of all then go on to the later objectives, one after another. Each of them is solved only for values (jumpers, then wire, then contacts) strictly below the best found so far, so the last order that beats its bound is the best, and of equal ones the earlier is kept. The answer names its model. The `solve` line that `make` prints names the run count of the answer, the unsat models of fewer runs and the orders refused before the solver, and gives the work of both phases apart, which count against the one limit. A model that reaches the limit stops the run, since it might have been the best. solve.py reads only the part of SMT-LIB2 that the model writer uses and refuses anything else with its line. When every order is unsat, `solver/core.py MODEL` prints the names of the constraints in an unsat core of one of them, with z3. doc/budget.md tells why the runner moved from z3 to CP-SAT and how long the limit can take. `urfgen draw` then checks the answer against every constraint of the model that it names, as written, independently of the solver, and only a checked answer is drawn into GDS (gds21) and LEF (lef21). Every pin is a Metal1 shape that holds a Via1 landing on an interior Metal2 track and a free Metal1 track.

Every bad input stops urfgen with exit 1 and a message that names the slice and the fault: an expression outside the syntax (with its column), an input spelt two ways (`a` and `A`), a missing or garbled slice source, template or rule file, a rule key that the file lacks, a stale or missing model, and an answer that is unsat, unknown, over the work limit, missing a value, out of a variable's range, unreadable, or that names no model of the folder. gen/tests/failures.rs runs the binary on each of these, on a good gate, and on `Y=~(A&B|A&C);` from its expression to the drawn layout.

The LEF comes from lef21 0.2.0, which writes `MACRO NAME ;`. The LEF reference has no semicolon after the macro name, and OpenROAD's reader stops there and discards the file, so `urfgen draw` drops that semicolon after lef21 has written the text. checks/lef_read.py then has OpenROAD read every built and committed slice LEF after the kit's sg13g2_tech.lef and sg13g2_stdcell.lef, and fails on any error line, on a line that it does not expect, or when OpenROAD does not run.

## Slices

| Slice | Function | Size | Nearest kit cell |
|---|---|---|---|
| urf_nand4_1 | word decoder, `Y=~(A&B&C&D);`, A next to the output | 6 sites, 2.88 x 3.78 um | sg13g2_nand4_1 (6 sites) |
| urf_tgmux2_1 | read mux leaf, Y = S ? A1 : A0, two transmission gates and the select inverter from cdl/urf_tgmux2_1.cdl | 7 sites, 3.36 x 3.78 um, two Metal2 jumpers | sg13g2_mux2_1 (10 sites) |
| urf_latch_1 | storage bit, QN = ~D while WL is high and held while WL is low, from cdl/urf_latch_1.cdl | 6 sites, 2.88 x 3.78 um, one Metal2 jumper | sg13g2_dlhq_1 (17 sites) |

The size is the one that `make` gives (solve.py with seed 1). The leaf's 7 sites leave 7 of the bit column's 14 for the latch, which takes 6, so a bit column is 13 sites. checks/column.py holds the two drawn slices to the column of tech/slice_template.toml (`[column] sites = 14`) in `make footprint`. A slice drawn from its schematic gives its logic to the characteriser as `function`, in the expression form (`function = "Y=A0&~S|A1&S;"`), which urfgen does not read. A latch gives the function that it has while open (`function = "QN=~D;"`) and a `latch` key with its enable, the enable's complement and the schematic's stored node (`latch = { enable = "WL", complement = "WLB", stored = "S" }`).

The latch has a transmission gate from D to the stored node S on WL and WLB, a clocked feedback inverter whose clock devices sit next to S, and the forward inverter from S to QN. It has no clock inverter of its own, because WL and WLB come from the word-line driver as a complementary pair, and signoff's logic check drives them so (`legal = "WL ^ WLB"`). Every NMOS is 0.46 um and every PMOS 0.58 um, so the forward inverter is as narrow as the template's single widths allow while the latch still holds twice the 8-word macro's largest tree node. At these widths the solver draws it in 6 sites from an order of one run, while at 0.74/1.12 um it takes 7 sites and two runs (Width sweep below). The forward inverter's size was set from the disturb bench below, run on schematics of three widths before layout (the kit's default pre_layout, the leaf from its own schematic):

| Latch NMOS / PMOS | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|
| 0.42 / 0.42 um | 28.0 fF | 32.9 fF | 26.5 fF |
| 0.46 / 0.58 um | 46.1 fF | 56.5 fF | 44.0 fF |
| 0.74 / 1.12 um | 240 fF | 366 fF | 222 fF |

These are max_load_ff, the weaker stored state (QN high) in every case. At 0.42/0.42 um the weakest corner is within 33% of the 20 fF row, which mismatch would eat into. Drawn and extracted, the 0.46/0.58 um latch holds 44.0, 53.9 and 41.7 fF at the three corners and 38.5 fF in the weakest of 30 mismatch samples at typ_1p20V_25C (mean 45.6 fF), with `signoff sim signoff/urf_cells.toml disturb` on 38e5b90. That is enough for the 8-word macro, but at 32 words a tree node of 25 to 30 fF needs 50 to 60 fF, so release 0.3 needs a wider forward inverter (signoff/pending). A word's write enable should drive A, the input next to the output. doc/datasheets has a page for each slice.

## Characterisation

char/characterise.py writes lib/urf_CORNER.lib for typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C, taking the corners' process, supply and temperature from signoff/urf_cells.limits.toml. It reads the pins and the function of each slice from cells/NAME.toml and simulates build/extracted/NAME.spice, the netlist that `signoff extract` writes with wire resistance and capacitance (`parasitics = "rc"`). These are the netlists and the device models that signoff's arcs check simulates again.

The tables are 7 by 7 on the grid of the kit's single-drive cells, input slews from 18.6 ps to 2.51 ns and loads from 1 fF to 300 fF. The thresholds are the kit's (delays at 50%, slews from 20% to 80%), and the input edge is a straight ramp whose 20% to 80% time is the table's slew. Each run holds one arc at one slew over the seven loads. The input rises and then falls, each edge followed by a wait that grows with the load, and the run fails unless the output has settled within 1% of its rail at the end of each wait. The largest time step is a tenth of the ramp and at most 5 ps plus 0.1 ns per pF of load, because at 1 fF the output moves in tens of picoseconds however slow the ramp. The constraint searches below keep a step of a tenth of the faster ramp, from 2 ps to 50 ps.

| Table or figure | How it is measured |
|---|---|
| cell_rise, cell_fall, rise_transition, fall_transition | per arc and output edge, at the side state with the largest delay at each grid point |
| `when` arcs | see below |
| rise_power, fall_power | energy from VDD over the edge, less leakage and, for a rising output that the supply charges, the load's CV2 |
| pin capacitance | charge through the input source over the swing, at input slew 96.6 ps and load 1 fF, rise and fall apart, the largest over the pin's arcs |
| leakage | power from VDD and from every input held high, for every input state, and their mean |

The side states of an arc are grouped into conditions. The states of one sense that fill a cube of the other inputs share that cube's condition (for the leaf's A0, every state with S low, so `!S`), and any other state stands alone. An input with one condition gets one arc, with that condition as its `when` where it leaves another input free, as on the leaf's A0 and A1. Where the condition fixes every other input, as on every input of the NAND4, the function already says it and the arc has no `when`. An input with several conditions gets the slowest of them as an arc without `when` and one arc for each, as the leaf's S has for A0 = 0, A1 = 1 (positive) and the reverse (negative), and as sg13g2_mux2_1 has for its S.

The supply charges the load of a gate's rising output, but through a transmission gate the load is charged by the selected input's own driver or source. So the load's CV2 is taken off a rising output's energy only where the supply's energy grows with the load by more than half the load's CV2 over the row of loads (with one load, where it is more than half the load's CV2). For the same reason the pin capacitance is taken at the smallest load, since a data input of the leaf charges whatever its output drives. The side inputs sit on sources of their own, so their charge is not counted in the energy. Every run is one ngspice thread with seed 1 in its worker's folder under build/char, and the workers are as many as the cores (JOBS). A failed run, a failed or missing measure, a delay that is not positive or an output that does not settle stops the characterisation with the cell, the corner and the arc, and nothing is written. doc/budget.md gives the time that the three slices take at three corners.

### Latches

A slice with a `latch` key is a latch with enable WL and data D in its Liberty (`latch (IQ,IQN)`, QN's function `IQN`). char/latch.py measures it on the same extracted netlist, with WLB driven as the mirror image of every WL edge.

| Table or figure | How it is measured |
|---|---|
| D to QN | the 7 by 7 tables of a combinational arc, measured with WL high, as above |
| WL to QN (`rising_edge`) | WL opens the latch on a D that differs from the stored value, first with D low, then with D high, each over the seven loads |
| setup_falling, hold_falling of D | 4 by 4 tables on the kit's constraint grid (18.6 ps to 2.51 ns for both D and WL), for D rising and D falling, each point a bisection |
| min_pulse_width of WL | the shortest WL pulse that writes, the wider of writing 0 and writing 1, at the four WL slews, with D switched 0.2 ns before the pulse starts to rise |
| pin capacitance | D from its open arc, WL and WLB from the charge of their sources as WL rises and falls |
| leakage | one operating point for each state of D and WL and, while WL is low, each stored value, with a nodeset on S that picks the state; the run fails if S does not hold the value |

Delays and offsets run from 50% to 50%. The setup is the least time that D may switch before WL falls so that the latch stores the new value and its D to QN delay is pushed out by less than 1% of the delay with D early. The hold is the least time after WL falls at which D may switch with the stored value kept and QN moving by less than 10% of the supply. The pulse width is the shortest pulse, from WL rising to WL falling, that writes the new value with its WL to QN delay pushed out by less than 1%. A pulse shorter than its ramp is drawn as a triangle with the same 50% points. Each search starts from a bracket that must fail at one end (D wholly on the wrong side of WL's edge, or no pulse) and work at the other (D wholly on the right side, with 1.5 ns to settle, or a long pulse), halves it round by round with one ngspice run per point on the pool of workers, and stops within 0.2 ps. A bracket that does not fail low and work high, or a search still open after 24 rounds, stops the characterisation with the arc named. The output carries 1 fF while a constraint is searched.

Since WL drives the transmission gate directly, D must arrive before WL starts to fall for its delay not to be pushed out, so the setup grows with WL's slew to about half of its ramp (2.08 ns at a WL slew of 2.51 ns at typ_1p20V_25C, against 52 ps at 18.6 ps). Inside the macro WL comes from urf_wldrv_4 with sharp edges. The holds are negative except with a slow D against a fast WL (up to 97 ps for D rising at a D slew of 2.51 ns and a WL slew of 18.6 ps at fast_1p32V_m40C). signoff's arcs check takes one point of each table at every corner and finds the latch working at the table's value and disturbed 30% short of it at every point that it took. Note that it passed the hold tables of 1f2b380 too, which had D's two edges the wrong way round, because the edges differ by less than its margins at the points that it took. The fix came with test_data_moves_on_the_edge_that_names_the_table (char/test_latch.py), which fails on the swapped decks.

The Verilog model verilog/NAME.v is written by hand up to its specify block. char/specify.py writes that block from the typical Liberty, each path as cell_rise and cell_fall at entry (2,2), input slew 96.6 ps and load 23.4 fF, and the block says so. `make` builds the model into build/verilog, `make copy` puts it back into verilog/, and a [[rebuilt]] pair fails a stale copy, as it does for lib/ and lef/.

Bench cmp_nand4 (benches/cmp_nand4.sp) drives urf_nand4_1 and sg13g2_nand4_1, both extracted, each from its own sg13g2_inv_1 into four sg13g2_inv_1 inputs, over every input and both edges. benches/cmp_nand4.py prints delay_ratio, the worst delay of ours over the kit's worst, and energy_ratio, the mean energy of ours over the kit's, for rows nand4_delay and nand4_energy. char/datasheet.py writes doc/datasheets/NAME.md from the Liberty, the same decks run on the kit cell at the same point and the bench's figures. A page also gives the output's max_capacitance with its reason, and, for a cell with `when` arcs, each of them at every corner with the spread between its states.

Bench cmp_tgmux (benches/cmp_tgmux.sp) drives urf_tgmux2_1 and sg13g2_mux2_1, both extracted, each switching input from its own sg13g2_inv_1 into 10 fF, over every data and select edge: A0 with S low and A1 at either level, A1 with S high and A0 at either level, and S with A0 = 0, A1 = 1 and the reverse, each rising and falling. Its delays run from the drivers' common input to the output, both at 50%. Our leaf has no output buffer, so the driver charges the load through the transmission gate, and much of that time passes before the pin itself reaches 50%. Timed from the pin, ours would leave it out. benches/cmp_tgmux.py prints delay_ratio, the worst of our 12 delays over the worst of the kit's 12, for row tgmux_delay. `make datasheet` runs the bench again with `--at cload=300f`, the largest load of our tables, for the leaf's page. Both post scripts read the deck's figures with benches/runlog.py, which fails the run on a figure that is missing, printed twice, not a finite number or not positive, so that no ratio is printed from it.

Bench disturb (benches/disturb.sp) writes a level into the extracted urf_latch_1, closes it and then turns on an extracted urf_tgmux2_1 whose output rests at the opposite level on a capacitor cnode, the select rising in 60 ps. A trial holds when QN ends within 10% of its own rail and flips when it ends within 10% of the other one, and a trial that ends in between fails the run. The deck tries the floor (1 fF) and the ceiling (3,000 fF) and then bisects ten times on a log scale, to within 0.8%, for QN high and for QN low. All trials stay inside one ngspice run, so that a mismatch sample keeps its devices through the search. A latch that flips at the floor prints no figure for that state, which fails the run, and one that holds at the ceiling prints the ceiling. benches/disturb.py prints the lesser of the two states as max_load_ff for rows latch_disturb and latch_disturb_mismatch. QN high is the weaker state, because the forward PMOS then fights the leaf's NMOS.

The latch's page gives its two arcs, D to QN while open and WL to QN as it opens, beside sg13g2_dlhq_1 run through the same decks of char/latch.py with GATE as the enable, no complement and Q as the output. Setup, hold and pulse width are our Liberty entries at the constraint grid point nearest the page's slew, beside the same searches on the kit's netlist, whose storage node (qint) the Makefile names for the leakage decks. The same searches then run with the page's 23.4 fF on both outputs, because QN also drives our feedback inverter and a setup_falling table has no load index. The page reads the rows of bench disturb from signoff's values.csv, latch_disturb at each corner and latch_disturb_mismatch as the least and greatest of its samples, and fails when a row, a corner or a sample is missing, given twice or not a finite number.

`make test` runs the tests of char/ and benches/ in its models stage. One of them takes the characteriser through one table point of urf_nand4_1 and compares its delays and slews (within 1%), energies (3% and 5%) and pin capacitance (2%) with a plain transient that the test writes itself, and another compares the leakage with every input high with a plain operating point (1%). A third runs cmp_nand4 through `signoff sim` at the typical corner and compares its 32 arc figures (1%) and both ratios (0.2%) with eight plain transients of its own. Both ratios lie within 1% of 1, so an inverted ratio fails there. A fourth does the same for cmp_tgmux, with 24 delays (1%) and the ratio (0.5%) against twelve plain transients. The leaf's ratio is far from 1, so an inverted one fails, and the tests of the committed datasheets compare every figure of the three pages that comes from our Liberty, the leaf's state arcs and the stated max_capacitance with the committed Liberty. A fifth runs disturb at the typical corner and holds each state against two plain transients of its own, which must hold at 0.95 times the figure and flip at 1.05 times it. A sixth searches the setup and hold of urf_latch_1 at slews of 18.6 ps and runs a plain transient of its own at each found value, where the latch must store the new value (setup) or keep the old one with QN moving by less than 10% of the supply (hold), and 30% short of it, where the setup loses the new value and the hold's QN dips by more than 10%. Copies of the deck check that a ceiling below the figure is printed exactly, and that a floor above it, a measure that finds nothing and a trial that ends between the rails each fail the run.

A seventh test (char/test_resimulate.py) holds the 1 fF column of every arc of the three slices, at all seven slews and the three corners, against plain transients of char/resimulate.py. Each of the 84 decks a corner drives the pin with the table's ramp, its side inputs from sources of their own and 1 fF on the output, and runs at a largest step of 2 ps and again at 1 ps. A delay or slew that moves by more than 0.5 ps between the two fails the test, and so does an output that has not settled within 1% of its rail. Every delay and slew of the column, 924 entries, must then lie within 5% or 2 ps of the 1 ps run, taken from the side state with the largest delay as the characteriser takes it. `.venv/bin/python char/resimulate.py --cells urf_nand4_1 urf_tgmux2_1 urf_latch_1 --corners typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C --limits signoff/urf_cells.limits.toml` prints every entry that misses and the one farthest from its re-simulation. Run on 4976376, it found no entry that misses, and the farthest was the S to Y rise slew of urf_tgmux2_1 at a slew of 0.174 ns at typ_1p20V_25C, 29.8 ps in the Liberty against 28.9 ps (0.89 ps, 3.1%).

## Gates of the case list

The generator is also tried on the gates of tests/cases/expressions.txt, which are not slices of the library. `urfgen sources` turns each line into a slice source under build/gates/cells, and each gate has its schematic and Verilog model in tests/cases/gates. All gates use 0.74 um NMOS and 1.12 um PMOS. signoff checks them for drc, lvs, lef, original, abutment, and for logic at typ_1p20V_25C and slow_1p08V_125C.

| Gate | Expression | Size | Result |
|---|---|---|---|
| gate_nand2 | `Y=~(A&B);` | 4 sites | passes |
| gate_nand3 | `Y=~(A&B&C);` | 5 sites | passes |
| gate_nor2 | `Y=~(A\|B);` | 4 sites | passes |
| gate_nor3 | `Y=~(A\|B\|C);` | 5 sites | passes |
| gate_andor | `Andor=A&(B\|C);` (two runs, output inverter) | 7 sites | passes |
| gate_oai21 | `Y=~(A&(B\|C));` | 5 sites | passes |
| gate_aoi21 | `Y=~((A&B)\|C);` | 5 sites | passes |
| gate_oai22 | `Y=~((A\|B)&(C\|D));` | 6 sites | passes, with the last of its four orders, the narrowest |
| gate_ab_ad_cd | `Y=~(A&(B\|D)\|C&D);` (D used twice) | 7 sites | passes, with one Metal2 jumper |
| gate_a_bc_bd | `Y=A\|B&C\|B&D;` (B used twice, output inverter) | 9 sites | passes |
| gate_ab_cb_d | `Y=A&B\|C&B\|D;` (the same function, inputs renamed) | 9 sites | passes |
| gate_o221ai | `Y=~((A\|B)&(C\|D)&E);` | 8 sites | passes |
| gate_a221oi | `Y=~((A&B)\|(C&D)\|E);` (the function of sg13g2_a221oi_1) | 8 sites | passes |
| gate_a222oi | `Y=~((A&B)\|(C&D)\|(E&F));` | 9 sites | passes |
| gate_o222ai | `Y=~((A\|B)&(C\|D)&(E\|F));` | 9 sites | passes |
| gate_carry_n | `F=~(A&B\|C&(A\|B));` (Exercise 6.3) | 8 sites | passes, with one Metal2 jumper, from an order of two runs, after its 3 orders of one run were unsat |
| gate_maj3_pos | `Y=~((A\|B)&(B\|C)&(C\|A));` | none | unsat in all 4 orders of one run and the first 28 of two, listed in signoff/pending |
| gate_maj3 | `Co=(A&B)\|(B&C)\|(C&A);` (carry) | none | unsat in the first 32 orders of its fewest runs (two), listed |

The sizes and results are those of `make gates` in the clean-clone CI run that doc/budget.md names. AB+AD+CD, the function of gate_ab_ad_cd, can't be written with each input once. The two gates without a layout are unsat with the second wiring layer too. Their nets must cross, and a net that crosses needs a jumper on a track where no other pin's strap holds a Via1 landing, which these gates do not leave. The rule is what keeps every pin reachable, so it stays (signoff/pending). gate_carry_n met the same rule in its three orders of one run, and a diffusion break gives it the room. gate_maj3 has 32 or more orders of its fewest runs, so the cap of 32 models leaves no room for orders of one run more.

doc/gate_widths.md gives each gate's width beside the kit cells that Yosys maps its Verilog to. checks/gate_table.py writes it, and `make gates` fails when the committed table differs from the one that the gates just built give, so it is the table of every CI run, such as the one that doc/budget.md names. Where the kit has a cell of the same function (NAND2, NOR2, NAND3, NOR3, A21OI, O21AI, A221OI) the widths are equal. gate_andor (7 sites against 8), gate_oai22 (6 against 10), gate_ab_ad_cd (7 against 11), gate_a_bc_bd and gate_ab_cb_d (9 against 10) are narrower than the two kit cells that they take, and gate_o221ai (8 against 14), gate_a222oi (9 against 13) and gate_o222ai (9 against 19) than the two to four that they take. signoff's logic check ran gate_o222ai on a sample of its input vectors, as it notes in its output.

## Width sweep

The latch, the driver and the tap need device widths other than 0.74/1.12 um, and two rules of the kit's deck (M1.e beside the rails and a Metal1 notch of one net) bind only there, so `make gates` also builds a width sweep. Each line of tests/cases/sweep.txt names a case, its base, its NMOS and PMOS widths in um and its max_sites:

    gate_oai21_050_064    gate_oai21                        0.50     0.64     8
    latch_060_084         tests/cases/schematics/latch.cdl  0.60     0.84     10

The base is either a gate of the case list or a CDL schematic with one subcircuit. checks/sweep.py writes three files for every case into build/gates. The slice source cells/NAME.toml holds a gate's expression at the case's widths, or names the schematic copy cdl/NAME.cdl. That copy is the base's CDL (tests/cases/gates/GATE.cdl for a gate) with the subcircuit renamed and every NMOS and PMOS w set to the case's widths, and it serves both urfgen and LVS. The Verilog model verilog/NAME.v is the base's model with its module renamed. A schematic's model is the .v of the same name beside it, or in verilog/ for a schematic in cdl/ (verilog/urf_tgmux2_1.v for cdl/urf_tgmux2_1.cdl). sweep.py rewrites only the files whose text changes, so an edited base remakes only its own cases, and a case drawn from a schematic is modelled again when its copy changes. It stops with the line or file named on a garbled line, a wrong field count, a width that is not a positive number, an unknown gate, a missing CDL or Verilog, a CDL with no subcircuit or with two, a device of a model other than sg13_lv_nmos and sg13_lv_pmos, and a name that is given twice or that is a gate's name.

The sweep takes gate_oai21, gate_nand3, gate_a221oi, the read mux leaf and our latch, each at 0.42/0.42, 0.50/0.64 and 0.60/0.84 um, gate_oai22 at 0.46/0.58 um, the widths at which a storage bit was drawn in 6 sites before our latch (Measurements that the plan rests on, section A storage bit after layout), and our latch and a tristate inverter (tests/cases/schematics/tristate.cdl) at 0.74/1.12 um, where split columns have no room for two poly pads. The latch (tests/cases/schematics/latch.cdl, written at 0.74/1.12 um like the leaf) stores its bit on node S. A transmission gate writes D to S while WL is high, and a clocked inverter feeds QN back to S while WL is low. The feedback's clock devices sit next to S (NMOS S to n1 on WLB, then n1 to VSS on QN, and PMOS S to p1 on WL, then p1 to VDD on QN), and an inverter drives QN from S.

| Port | Direction | Use |
|---|---|---|
| D | input | data to write |
| WL | input | write enable, high to write |
| WLB | input | complement of WL |
| QN | output | the stored bit, inverted |
| VDD, VSS | supply | |

signoff/urf_gates.toml gives every case its own schematic and Verilog in a [[cell]] entry. signoff's logic check runs on the latch from its behavioural model. Without a Liberty function it walks random input vectors, here with `legal = "WL ^ WLB"` so that WL and WLB switch together, and judges QN after the first quarter of the walk wherever the Verilog model gives a level, which it does from the first write on. In a trial run, a model that wrote on WL low failed 16 of its 48 steps at both corners.

These are the results of `make gates JOBS=6` on ba6c1bc, for the last four cases those of the 8-core clean-clone CI run of d5a17be, and for gate_oai22_046_058 those of `make gates JOBS=3` on the files of e1323d3, which added it. Work is in CP-SAT's units as in the solve table, and every case but tristate_074_112 passes drc, lvs, lef, original, abutment and logic.

| Case | NMOS / PMOS | Size | Jumpers | Work |
|---|---|---|---|---|
| gate_oai21_042_042 | 0.42 / 0.42 um | 5 sites | 0 | 0.255 |
| gate_oai21_050_064 | 0.50 / 0.64 um | 5 sites | 0 | 0.298 |
| gate_oai21_060_084 | 0.60 / 0.84 um | 5 sites | 0 | 0.165 |
| gate_nand3_042_042 | 0.42 / 0.42 um | 5 sites | 0 | 0.069 |
| gate_nand3_050_064 | 0.50 / 0.64 um | 5 sites | 0 | 0.049 |
| gate_nand3_060_084 | 0.60 / 0.84 um | 5 sites | 0 | 0.073 |
| gate_a221oi_042_042 | 0.42 / 0.42 um | 9 sites | 2 | 6.412 |
| gate_a221oi_050_064 | 0.50 / 0.64 um | 8 sites | 0 | 3.253 |
| gate_a221oi_060_084 | 0.60 / 0.84 um | 8 sites | 0 | 4.378 |
| gate_oai22_046_058 | 0.46 / 0.58 um | 7 sites | 1 | 0.764 |
| tgmux2_042_042 | 0.42 / 0.42 um | 8 sites | 2 | 5.786 |
| tgmux2_050_064 | 0.50 / 0.64 um | 7 sites | 0 | 2.283 |
| tgmux2_060_084 | 0.60 / 0.84 um | 7 sites | 2 | 1.369 |
| latch_042_042 | 0.42 / 0.42 um | 6 sites | 1 | 0.898 |
| latch_050_064 | 0.50 / 0.64 um | 6 sites | 1 | 0.726 |
| latch_060_084 | 0.60 / 0.84 um | 7 sites | 1 | 1.007 |
| latch_074_112 | 0.74 / 1.12 um | 7 sites, two runs | 1 | 0.552 |
| tristate_074_112 | 0.74 / 1.12 um | none, every order refused | | 0 |
| tristate_074_098 | 0.74 / 0.98 um | 5 sites | 0 | 0.060 |
| tristate_042_042 | 0.42 / 0.42 um | 5 sites | 0 | 0.365 |

With the model of 2d51fc7, before it held M1.e and the notch, the same sweep drew tgmux2_042_042 at 7 sites with its SB strap 1.83 um along the VSS rail at 0.19 um, and latch_050_064 with a notch of 0.105 um between a poly contact's Metal1 and a jumper's Via1 landing on S's strap, and both failed drc and abutment. tgmux2_042_042 now takes 8 sites. The model keeps M1_e between a rail and the whole length of a strap, although DRC measures the run of each straight edge, so a strap whose lower edge a piece breaks into runs under 1.0 um would be legal closer to the rail. At 0.74/1.12 um both orders of one run of the latch hold split columns whose WL and WLB halves could only bridge crosswise, so one column keeps two pads, and urfgen refuses them before the solver (0.92 um needed, 0.78 um left). Of its orders with two runs, the four with whole gates only are modelled, and the latch is drawn at 7 sites with one jumper, as doc/budget.md notes. The tristate inverter keeps A at the rails and its enable devices next to Y:

| Port | Direction | Use |
|---|---|---|
| A | input | data |
| E | input | enable, high to drive Y |
| EB | input | complement of E |
| Y | output | ~A while E is high, floating while E is low |
| VDD, VSS | supply | |

Its E/EB column has no neighbour on either net, so every order needs two pads in that column, and at 0.74/1.12 um all 34 orders are refused, which signoff/pending lists for tristate_074_112. At 0.74/0.98 um the rows leave exactly the 0.92 um that the pads need, and the case is drawn and passes, which ties the refusal to the kit's DRC at its limit. signoff's logic check runs the tristate with `legal = "E ^ EB"` and judges Y only where the model gives a level.

gate_oai22 takes 6 sites and no jumper at 0.74/1.12 um (order_3, five diffusion contacts left out), but at 0.46/0.58 um it takes 7 sites and one jumper, on Y (order_0). In each of its four orders of one run an internal net has to pass the output inside a device row. In order_3, `VSS/p2 [C] nj1/VDD [A] Y/p1 [B] nj1/Y [D] VSS/p2`, the strap of p2 joins PMOS contacts in the first and last columns and must run between Y's PMOS contact and the VDD contact. Two contacts with their Activ and Metal1 enclosures and a minimum strap with its space on both sides need a PMOS of 2 x (0.07 + 0.16 + 0.05) + 0.18 + 0.16 + 0.18 = 1.08 um, and the model of order_3 with its jumpers off and its width bounded at 6 sites is unsat at 0.46/1.07 um and sat at 0.46/1.08 um (urfgen model and solver/core.py of 48d34fa). Orders 0 and 2 meet the same wall with nj1 in the NMOS row and order 1 with p1 in the PMOS row, so at these widths every order of one run needs a jumper. At 6 sites the five pins hold all five interior Metal2 tracks, and the model keeps every jumper off every pin's access track, its own pin's included, so Y's jumper has no track. The 28 orders of two runs can't fit 6 sites at all, because two Activ runs with the Act.b break need more than 2.88 um, and solver/core.py gives each of them a core of 11 diffusion constraints with the width bounded at 6 sites.

It is our own pin access rule that sets this width, not a rule of the kit's deck. With the width bounded at 6 sites and only `jumper_Y_off_track_Y` left out, all four orders of one run are sat, while leaving out every M1.e and notch constraint instead changes nothing (solver/core.py on the models that make gates wrote from e1323d3). Such a layout would put Y's jumper on Y's only access track. The LEF gives a pin's jumper as part of the pin, so a router might land on it, but the plan keeps jumpers off every access track, and only the pin access check of the slice block can show whether OpenROAD uses such a pin. No layout at 6 sites has been drawn or checked, so the case stays at 7 sites, and row R5 of doc/design_review.rst keeps the question open.

The solve table of `make gates` lists every case with its work, and doc/gate_widths.md keeps to the gates of the case list.

## Planted faults

signoff's faults check applies each patch of tests/faults to a copy of the project, remakes the one slice that it touches and runs the sign-off there.

tests/faults/mux_select_swap.patch exchanges S and A0 on every device of cdl/urf_tgmux2_1.cdl, which is both the leaf's schematic and its layout source. The leaf is drawn again from it (8 orders are refused, and it solves in about 25 s), LVS still matches, and its transistors give Y = A0 ? A1 : S against the Verilog model's S ? A1 : A0. The logic check must fail the leaf, and it does at the first corner, at step 1 of 30.

tests/faults/dropped_spacing.patch leaves out of the model the GatPoly space from each poly contact pad to the next gate. The checker still accepts the answer, because it evaluates the model as written, and the solver shortens the wire length from 915 to 901 grid units by moving pads closer to their neighbours. The kit's DRC must then report Gat.b, which it does at three places.

## Mutants of the unit tests

tests/cases/mutants holds 105 small changes of the product code. Each patch begins by saying that it is a deliberate test bug and what it changes. The tests of the folder that a patch changes must fail on it: `make unit` for gen/, solver/ and checks/, and the pytest suites of char/ and benches/, which simulate the extracted netlists of a `make` (`make models` runs them). Two patches are equivalent and pass every test. A mutant is replayed on a clean checkout like this:

    git apply tests/cases/mutants/model_438.patch && make unit; git apply -R tests/cases/mutants/model_438.patch

The first 61 were replayed on clean clones, the first 16 in alphabetical order on 79881df and the other 45 on aa58593, which adds one test of char/ and three patches. When build_with was split into one function a rule group, ten patches of the model writer were redrawn as the same one-line changes of the new code (model_306, model_438, model_511, model_564, model_585, model_act_edge_right_no_margin, model_cont_gate_left_minus1, model_landing_right_minus1, model_piece_top_from_1 and model_wire_length_counts_span) and replayed with cargo test on a clean clone of f0c8c64. The nine that are not equivalent failed there, each in the unit test that README names for it or in the rule group's own test, and model_piece_top_from_1 passed cargo test and the suites of solver/ and checks/. For a patch of gen/, solver/ or checks/ the replay ran cargo test and the pytest suites of solver/ and checks/ each whole, which is what `make unit` runs, and for one of char/ or benches/ the suite of that folder. Each of the 59 made its suite fail, and the two equivalent ones passed every test. Every mutant of gen/ but the equivalent two failed in cargo test, every mutant of solve.py in the suite of solver/, and solve_459 in both, where cargo test holds the end-to-end test of a solve that reaches the work limit (gen/tests/failures.rs).

The equivalent two are expr_1036 and model_piece_top_from_1. In expr_1036 every entry that the order search keeps for one state has used the same number of runs, so the dedup keeps the same set whichever run count it prefers. model_piece_top_from_1 declares the top of a Metal1 piece from 1 instead of 0, but piece_strap_high already holds that top at or above its strap's top, which lies well above 0.

### Where they came from

| Patches | Source | What they change |
|---|---|---|
| the 28 of model, check, expr, solve, footprint and lef_read that carry a line number | the first draw and its repair | the model writer, the answer checker, the gate-order search, solve.py, footprint.py and lef_read.py |
| the 7 of characterise, measure and ngspice that carry a line number | the characteriser's draw | the output edge of each input edge, the slowest side state, the load's CV2 in the energy, the pin capacitance over the swing, the ramp's length, the inputs in the leakage and the failed-measure check |
| the 22 in the table below | the second draw, on 80c7c21 | the model writer, the readers, solve.py, the characteriser, the Liberty writer and reader, the datasheet and the bench |
| libread_twice_wrong_line, model_piece_top_from_1, characterise_exit_1_after_success | the survivors of a third draw of 20, on 2a32ad2 | the line of a repeated index, a variable's lower end, the characteriser's exit status |
| model_split_halves_exchanged, model_far_piece_in_first_strap, draw_pin_metal_in_obs, main_runs_listed_as_columns, lef_tracks_zero_width, gate_table_integer_limit | the survivors of a draw of 24 on lines added since 80c7c21 | the nets of a split column's halves, a far piece in the first strap's area, pin metal in the OBS, the run boundaries of orders.txt, a LEF of width 0, a fractional solve limit |
| char_when_on_every_fixed_state, char_supply_slope_half_taken, datasheet_state_arcs_in_worst | written with the leaf's characterisation | a `when` on an arc whose one state fixes every other input, a quarter of the load's CV2 taken as the supply charging it, the state arcs of an input that has an arc without `when` counted in the datasheet's figures |
| the nine in the first table below | the survivors of a fourth draw of 24 on lines added since 2d51fc7 | orders.txt and the summary, a contact stack's height, an area share's range, a strap as thick as M1_e_w, the rows' overlap guard, a jumper's least length, a folder in place of a sweep file |
| the 27 in the second table below | a probe of 40 changes on lines of the same kinds in model.rs, main.rs and draw.rs | edge margins of odd spaces, guards that stop the build, idle values, area shares, the jumper's endcaps, orders.txt's header, the summaries, and the drawing's shapes and LEF |

When the leaf was characterised, characterise_150, characterise_161, char_cap_point_next_load, datasheet_energy_rise_twice and solve_objective_limit_not_shared were drawn again as the same one-line changes of their moved lines, and each fails its folder's suite on 80f78b0, as do the three written with the leaf's characterisation. bench_inf_accepted moved with the bench reader into benches/runlog.py and fails six tests of benches/ there. characterise_123, which raised the 5% bound of the old `when` arcs, went with that bound.

The second draw's 22 passed every unit test when they were drawn. Each now fails a test written for the reason that it matters:

| Mutant | What it changes | Test that fails on it |
|---|---|---|
| model_cont_gate_left_minus1 | a contact may sit one grid unit under Cnt_f from the gate on its left | contact_to_gate_holds_at_cnt_f_on_both_sides |
| model_act_edge_right_no_margin | Activ may reach the right slice edge | activ_keeps_its_margins_on_both_sides |
| model_wire_length_counts_span | the wire length counts the Metal1 over the contacts too, so the solver leaves contacts out | wire_length_leaves_out_the_metal1_over_contacts (964 grid units against 600 by hand) |
| model_landing_right_minus1 | a pin strap may end one grid unit short of its Via1 landing on the right | landing_fits_inside_the_strap_at_both_ends |
| check_ite_branch_sorts_unchecked | an ite of mixed sorts is read | ite_takes_a_bool_and_two_branches_of_one_sort |
| check_arity_upper_bound_dropped | an operator with too many arguments is read | argument_counts_at_each_limit |
| check_objective_twice_accepted | a repeated objective line is read, the last one winning | every_answer_field_is_given_once |
| expr_pj_not_reserved | an input named pj1 shorts to a generated net | reserved_names_are_refused_in_every_spelling |
| expr_input_is_output_case | `Y=~(A&y);` is taken | input_named_like_the_output_is_refused_in_every_spelling |
| solve_bounds_any_coefficient | `(<= (* 2 x) 7)` is read as a bound on x | test_scaled_comparisons_at_and_past_their_edge, test_a_scaled_comparison_is_no_bound |
| solve_constant_lt_as_le | `(< 0 0)` is read as true | test_constant_comparisons_at_and_past_their_edge |
| solve_feasible_taken_as_optimal | a feasible answer at the limit is taken as the optimum | test_a_feasible_answer_at_the_limit_is_no_optimum |
| solve_objective_limit_not_shared | each objective of a model gets the whole limit | test_objectives_of_one_model_share_the_limit (0.79 units against a limit of 0.5) |
| solve_nary_minus_two_terms | a minus of three terms drops the third | test_minus_of_one_to_four_terms |
| char_pin_cap_least_state | the least pin capacitance over side states is written | test_pin_capacitance_is_the_largest_over_side_states |
| char_cap_point_next_load | the pin capacitance is taken at another grid point | test_pin_capacitance_is_taken_at_the_documented_point |
| measure_wait_min_not_max | the wait after an edge is the shorter of its floor and two ramps | test_wait_after_an_edge, test_deck_waits_between_edges, test_fastest_edge_at_the_smallest_load_settles |
| liberty_capacitance_sum | the Liberty pin capacitance is rise plus fall | test_pin_capacitance_is_the_mean_of_rise_and_fall |
| libread_index_twice_off_by_one | a repeated table index is read | test_index_given_twice_fails |
| specify_fall_grid_unchecked | a fall table on another grid goes unnoticed | test_rise_and_fall_on_another_grid_fail, test_fall_table_of_slew_only_fails |
| datasheet_energy_rise_twice | the datasheet's energy counts the rise twice | test_our_figures_are_the_liberty_entries |
| bench_inf_accepted | a kit arc at inf gives delay_ratio 0 | test_non_finite_figure_fails_for_every_arc |

The third draw took 20 one-line changes at random (seed 29, each folder weighted by its lines of code) over gen/, solver/, char/ and benches/, on lines that no patch here changes, and ran the suite of each change's folder on 2a32ad2. 17 were caught. Of the three that passed, model_piece_top_from_1 is equivalent. libread_twice_wrong_line is caught by test_index_given_twice_fails, written for the second draw, and characterise_exit_1_after_success by test_main_exits_0_after_writing_every_corner, written for it. A replay of all 20 on aa58593 caught 19, and only the equivalent one passed. The other 17 are not kept as patches.

Around these lines the tests now cover each area whole. The model writer's tests take every rule group on each side that it constrains (left and right, NMOS and PMOS rows, above and below) to the rule value and one grid unit under it, and the answer checker must accept the first and refuse the second. The expression reader is given every reserved name and every name like the output in each case spelling, and the names just past them, which it must take. solve.py is given scaled and constant comparisons of each kind at and past their edge, a minus of one to four terms, a limit just at and just under a folder's work, and a model whose last objective CP-SAT can't prove at the limit, in each phase. The characteriser's and the datasheet's picks over side states and pins are tried with unequal values in both orders, each datasheet figure is compared with the Liberty entry that it comes from, rise and fall apart, and the bench must refuse inf, -inf and NaN in each of its 32 figures. The gate-order tests compare every realisation with a depth-first walk over all device choices and run starts, written apart from the search.

The draw of 24 one-line changes (seed 31, weighted by changed lines) on lines added since 80c7c21 left six that passed every test, and none of them is equivalent. Each is now a patch, replayed on a clean clone of d5a17be with cargo test (`--no-fail-fast`) and the suite of checks/, and each fails in its own test:

| Mutant | Test that fails on it |
|---|---|
| model_split_halves_exchanged | split_column_halves_take_the_nets_of_their_rows, and the refusal tests of the tristate, whose column reads EB/E |
| model_far_piece_in_first_strap | piece_on_the_second_strap_adds_nothing_to_the_first |
| draw_pin_metal_in_obs | pin_metal_stays_out_of_the_obstructions |
| main_runs_listed_as_columns | orders_list_their_runs_apart (gen/tests/failures.rs) |
| lef_tracks_zero_width | test_zero_width_fails |
| gate_table_integer_limit | test_solve_table_takes_a_fractional_limit |

A fourth draw put 24 one-line changes on the lines added since 2d51fc7 (the Metal1 rules at other widths, the orders past the fewest runs and the leaf's views) and ran the suite of each change's folder on a clean clone of d8e1580. 14 were caught, one is equivalent, and the nine below passed. They sat where only a solved slice shows a number (a contact stack's height, an area share's range, a jumper's least length), at a rule value equal to a strap's thickness, at the rows' overlap guard, and in orders.txt and the summary line, which no test read. Each is now a patch, and each fails its folder's suite in its own test:

| Mutant | What it changes | Test that fails on it |
|---|---|---|
| main_left_out_dropped | orders.txt and the summary leave out that the search for orders of one run more stopped at its bound | latch_at_full_width_goes_on_to_two_runs (gen/tests/failures.rs) |
| main_run_count_at_most | the summary counts orders of fewer runs with those of one run more | orders_list_their_runs_apart (gen/tests/failures.rs) |
| model_stack_top_sign | a contact stack ends two Cnt_b past its last contact | contact_stack_spans_its_contacts_and_the_spaces_between |
| model_share_bound_sum | an area share is capped at the slice height plus a contact width | area_shares_take_a_piece_as_tall_as_the_slice |
| model_far_no_pad_bound_1 | a piece left out with its pad may credit one unit to the second strap's area | piece_left_out_with_its_pad_adds_nothing_to_either_strap |
| model_wide_strap_strictly | a strap exactly M1_e_w thick is not a wide line | strap_as_thick_as_a_wide_line_stops_the_build |
| model_rows_meet_allowed | NMOS and PMOS Activ that meet are not refused | bad_slice_sources_fail (gen/tests/failures.rs, 1.00/1.64 um refused, 1.00/1.635 um modelled) |
| model_jumper_length_floor_plus_one | a jumper must be one grid unit longer than Mn_d needs where Mn_d over Mn_a divides exactly | jumper_metal2_meets_the_area_at_its_least_length |
| sweep_folder_as_gate_file | a folder in place of a gate's CDL or Verilog counts as found | test_folder_in_place_of_a_file_is_not_found (checks/test_sweep.py) |

Lines of the same kinds were then probed with 40 more one-line changes on d8e1580, each run alone through cargo test: variable ranges and their rounding, comparisons with a rule value, the 0 or 1 of a guard, the header of orders.txt and the summary lines, and the numbers of the GDS and LEF writer. Seven were caught by the tests that were there. One of them, `round + 1 == count` made `round == count` in the pad-room search, is caught only because two tests never end, so cargo test has to be stopped from outside. Six are listed under Known misses as equivalent or nearly so. The other 27 passed, and each now fails a new test:

| Mutant | What it changes | Test that fails on it |
|---|---|---|
| model_act_margin_half_rounded_down, model_poly_margin_rounded_down, model_metal1_margin_rounded_down, model_metal2_margin_rounded_down | half of an odd Act_b, Gat_b, M1_b or Mn_b from the slice edge is rounded down | edge_margins_round_half_of_an_odd_space_up (each rule 0.005 um over the kit's value) |
| model_jumper_bottom_one_under_margin | a jumper's Metal2 may start one grid unit under half of Mn_b from the bottom edge | edge_margins_round_half_of_an_odd_space_up |
| model_run_end_half_contacted | a run may end on a column contacted in one row only | run_ending_on_a_half_contacted_column_stops_the_build |
| model_bridge_top_without_gat_a | a bridge from a PMOS half may reach Gat_a higher, so pad room passes 0.13 um too easily | bridge_from_a_pmos_half_keeps_gat_d_under_the_pmos_row |
| model_idle_pad_at_the_lower_limit | a left-out pad rests at the lower of its two row limits, where the other rule breaks | left_out_pad_rests_where_both_row_rules_hold |
| model_jumper_end_short_of_via | a jumper's Metal2 may stop inside its Via1 | jumper_metal2_passes_its_vias_by_the_endcap_rule |
| model_two_pins_one_track | a slice with two pins may put both on one track | two_pins_never_share_a_track |
| model_far_share_past_strap_thickness | a piece on the second strap counts from the first strap's thickness | piece_on_the_second_strap_counts_past_a_landing_height |
| model_area_no_pad_while_drawn, model_area_far_while_near, model_area1_near_while_far | a piece left out, or on the other strap, credits area | pad_piece_adds_area_only_to_the_strap_it_hangs_on |
| model_m1_e_left_out_at_rail_width | rails exactly M1_e_w wide are not wide lines | rails_exactly_m1_e_w_wide_are_wide_lines |
| main_more_note_inverted, main_header_one_run_more, main_two_refusals_printed, main_summary_two_runs_more, main_summary_refused_as_models, main_summary_more_inverted | orders.txt's header and note and urfgen model's summary | latch_at_full_width_goes_on_to_two_runs (gen/tests/failures.rs) |
| main_draw_summary_wire_as_jumpers | urfgen draw prints the wire length as the jumper count | draw_summary_gives_the_objectives_of_the_answer (gen/tests/failures.rs) |
| draw_empty_shape_drawn | a shape of no width is drawn | shape_of_no_width_stops_the_drawing |
| draw_stack_lowest_contact_dropped | a stack of n contacts draws n - 1 | contact_stack_draws_its_count_at_its_pitch |
| draw_tie_on_the_edge_dropped | a tie contact that ends exactly on the slice edge is left out | tie_contact_may_end_on_the_slice_edge |
| draw_lef_size_swapped, draw_obs_vdd_rail_for_strips | the LEF SIZE gives height by width, and the VDD rail goes into the OBS with its strips | lef_size_is_the_slice_and_supply_strips_are_obstructions |

All 36 patches of this draw and the probe were replayed on three clean clones of 48d34fa, one patch at a time, with cargo test (`--no-fail-fast`) and the pytest suites of solver/ and checks/ whole, as `make unit` runs them. Every one made its suite fail, each in the test that the tables name (the summary's changes also in other tests of orders.txt), and the clean tree passed in each clone. In df77a36 the latch's counts joined latch_at_full_width_goes_on_to_two_runs and the tests of model.rs share one helper that finds a net's pieces, so the thirteen patches whose tests moved (the eight on orders.txt and the summary of urfgen model, the four on area shares and model_far_piece_in_first_strap) were replayed again the same way on clean clones of df77a36, and each failed its suite.

### Known misses

- Six changes of the probe above are not kept as patches. Four of them are equivalent:
  - the top of a contact stack's range (`cont_y`) loses `- cont`, which cont_in_activ already holds
  - M1.e's run test `<=` becomes `<`, which only touches a line whose longest run is exactly M1_e_cr, and the new constraint of such a line holds by its ranges
  - the cap check `models == MAX_ORDERS` becomes `>=`, and models never passes the cap
  - a signal pin's geometry is drawn with `Some(false)` in place of `None`, and only the rails have the rail role.

  The plural `have` of the pad-room message, made `has`, is never printed, because the best choice of bridges never puts two split columns on one stack. We argued this and did not test it. The range of `jumper_length` halved to `height + x_max` changes no answer of the solver, since the wire length takes the least length, but a hand-made answer with a longer jumper is accepted only without the change. No test pins a bound that is slack on purpose.
- The model reader takes a name that begins with `@` or `.`, which SMT-LIB 2.6 keeps for the solver (check.rs, solver_symbols_are_no_names, ignored). The model writer never writes such a name.
- Some sides of the rule groups can't be brought to the rule value by any values inside the variables' declared ranges, so no test takes them there: the y sides of the gate-to-pad poly space, a pad below the NMOS Activ or above the PMOS Activ, a pad below an NMOS or above a PMOS contact stack, the NMOS and PMOS stacks of one column (at least 116 grid units apart), and a rail against a pin strap (tracks 2 to 7 leave at least 103 units). The x sides of the contact-to-pad space and of the pad-to-Activ and gate-to-other-run poly spaces reach their value only in layouts that other rules refuse.
- With this kit, pad_cont_nmos and pad_activ_nmos come to the same inequality, and so do their PMOS pair, so the solver alone would not notice the loss of one of them. The tests check each named constraint apart.
- The `if *is_pad` to `if !*is_pad` change in the cont_poly group, from the second draw, is not a patch here. It removes the stack-to-pad constraints, which contact_to_pad_holds_at_cnt_f notices, but no layout changes, because pad_activ and the contact's place in its Activ already keep every pad Gat_d + Cnt_c (28 grid units) from every stack, more than Cnt_f (22). It would matter in a kit where Gat_d + Cnt_c is less than Cnt_f.
- The swapped terminal counts of `degree` in expr.rs, also from the second draw, are only tested at two terminals, where both forms agree.
- char_cap_point_next_load is caught only against the documented point, with charges set by the test. On urf_nand4_1 the input charge of the A arc varies by about 0.5% over the grid, so the change would hardly move the Liberty.
- CP-SAT goes a little past its work limit before it stops, 2.059 units at a limit of 2.0 on the vertex-cover model of the tests of solver/. test_objectives_of_one_model_share_the_limit therefore allows 2% over the limit of 0.5, where the change that it catches goes 58% over.

## Repository

| Folder | Holds |
|---|---|
| gen/ | the generator `urfgen` (Rust) with its unit tests |
| solver/ | the CP-SAT runner, the unsat-core printer (z3) and their tests |
| tech/ | the slice template |
| cells/ | slice sources |
| cdl/, verilog/, lef/ | schematics, behavioural models with generated specify blocks, and committed abstracts |
| char/ | the characteriser, the Liberty reader, the specify generator and the datasheet generator, with their tests |
| benches/ | ngspice decks for specification rows, their post scripts and tests |
| lib/ | committed Liberty, one file a corner |
| checks/ | our own checks where signoff can't serve (footprint, bit column, LEF read by OpenROAD), the gate table and the sweep generator, with their tests |
| tests/cases | the gate case list, its schematics and Verilog models, the width sweep with the latch's schematic and model, the mutants of the unit tests, and the Liberty, Verilog and values.csv inputs of the tests in char/ |
| tests/faults | planted-fault patches for signoff's faults check |
| signoff/ | the cells configuration, the gates configuration, the locked limits copy and the pending list |
| doc/ | the datasheets, the design review table, the time budget and the gates' width table |
