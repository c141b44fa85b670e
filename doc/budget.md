# Time budget

CI on a clean clone must end within 60 minutes on this machine. Today a whole run takes about 15 minutes on 8 cores and 44 minutes on 2, so the budget still has room for the other slices, the benches and the blocks. The characteriser's finer time step and the re-simulation test of the 1 fF column added about 2 minutes on 8 cores and, judged by their core time, about 7 on 2.

The stage times below come from a clean-clone run on 2026-12-21 of commit 4e63169 with all 8 cores, which characterises with the finer step and adds char/test_resimulate.py. The repository was cloned into an empty folder with a read-only copy of the shared files beside it, and `HOME=$(mktemp -d) CI=true bash .ci/run` ended with exit 0 and SIGNOFF OPEN after 923 s. The stage times are the lines that .ci/run and `make test` print. The column "2 cores" gives a second clean-clone run, of 9e43cda (one test more in char/), under `taskset -c 0,1` started later on 2026-12-21, which ended with exit 0 after 2631 s, and the column "before" the 8-core run of e6b904a, which had the old step. The gates stage, whose work did not change, took 279 s against 506 s in that run, so the machine ran faster on this day and the two columns can't be compared stage by stage. The costs of the step and of the test are given below from runs side by side instead.

## Stages

| Stage | 8 cores | 2 cores | before | What runs |
|---|---|---|---|---|
| install | 0 s | 0 s | 1 s | checks for make, git, Python's venv and the EDA tools; nothing was missing |
| venv | 23 s | 23 s | 40 s | `make venv`: the sixteen pinned packages of requirements.txt from the registry |
| fetch | 1 s | 1 s | 2 s | `cargo fetch --locked` |
| make | 317 s | 939 s | 491 s | builds urfgen and makes urf_nand4_1, urf_tgmux2_1 and urf_latch_1, their extracted netlists, their Liberty at three corners (263 s of it on 8 cores, 841 s on 2) and the Verilog models |
| unit | 54 s | 110 s | 82 s | cargo test (141 unit tests with one ignored, the 2 of tests/cases.rs, and the 21 end-to-end tests of tests/failures.rs), and the pytest suites of solver/ (153 tests, 14 s) and checks/ (163 tests) |
| models | 159 s | 356 s | 194 s | the extraction of three kit cells, the tests of char/ (324 tests, 71 s, and on 2 cores 325 tests, 215 s) and of benches/ (57 tests, 88 s) |
| footprint | 1 s | 0 s | 1 s | checks/footprint.py on urf_nand4_1 and checks/column.py on the latch and the leaf |
| lef-read | 1 s | 2 s | 2 s | OpenROAD reads every slice LEF |
| signoff | 83 s | 293 s | 135 s | the whole sign-off of urf_cells with both fault replays, liberty, arcs and rebuilt of the three slices, and benches cmp_nand4, cmp_tgmux and disturb |
| gates | 279 s | 900 s | 506 s | builds the eighteen gates and the twenty cases of the width sweep side by side, one job per core, then drc, lvs, lef, original, abutment and logic on urf_gates, the solve table and the width table |
| lef-tracks | 0 s | 0 s | 0 s | checks/lef_tracks.py on every built and committed slice LEF |
| make test | 582 s | 1668 s | 927 s | the seven stages above |
| whole run | 923 s | 2631 s | 1461 s | |

The re-simulation test of the Liberty's 1 fF column runs 252 ngspice decks, each at a largest step of 2 ps and of 1 ps. Alone, it took 54 s on 8 cores on 9e43cda. Its decks took 7 minutes of core time in a run of char/resimulate.py on 8 workers, so on 2 cores the test takes about 3.5 minutes.

The sign-off of urf_cells runs before the gates, as the library comes first in a CI run. Each fault replay applies its patch to a copy, rebuilds urfgen there and remakes one slice alone. tests/faults/dropped_spacing.patch remakes urf_nand4_1, on which drc still finds Gat.b, and tests/faults/mux_select_swap.patch remakes urf_tgmux2_1, which logic fails. Both took 28 s together in the 8-core run of 4e63169.

## Characterisation

char/characterise.py runs 72 ngspice runs a corner for the two combinational slices: 28 of arcs and one of leakage for urf_nand4_1 (four arcs at seven slews, each over the seven loads, both edges, and sixteen operating points), and 42 of arcs and one of leakage for urf_tgmux2_1 (six side states at seven slews, and eight operating points). Their largest time step is a tenth of the ramp and at most 5 ps plus 0.1 ns per pF of load (char/measure.py). On the netlists of 9e43cda the three corners of both took 80 s on 8 workers and 588 s of the cores, against 35 s and 260 s with the step before it, which followed the ramp alone (the char/ folder of b770374, run just before on the same netlists).

urf_latch_1 needs 20 table runs a corner (D to QN and WL to QN at seven slews, and six operating points of leakage) and 1,218 runs of its constraint searches: 72 searches (setup and hold for both D edges on the 4 by 4 grid, and the pulse width writing either value at four WL slews), each two bracket ends and 13 to 16 halvings to 0.2 ps. The latch's table runs take the same step, and its constraint searches keep their own, a tenth of the faster ramp from 2 ps to 50 ps. In the clean-clone run of 4e63169 the three corners of all three slices took 263 s on 8 workers, so the latch took about 180 s of it, judged by the 80 s of the other two. A run of the latch alone on the working tree of 1f2b380, while two other jobs kept the machine at a load of about 11, took 471 s. Two things make the searches slow. Each round waits for its slowest trial, since the next halving of every search starts only when all of the round's runs are back, and each run spends about 0.2 s of a core reading the kit's model library before it simulates 2 to 8 ns. Running each search through on a worker of its own, or several trials in one deck, would win most of that back, and neither is built. Every run is still one ngspice thread in a folder of its own.

signoff's own arcs check of the three slices at the three corners took 32 s in the 8-core run, and its spec check 54 s. That check runs cmp_nand4 and cmp_tgmux at the three corners and bench disturb at the three corners and on 30 mismatch samples at typ_1p20V_25C, 33 runs of about 15 s of one core each. The 30-sample run of disturb alone took 77 s with three jobs (`signoff sim signoff/urf_cells.toml disturb --corner typ_1p20V_25C --samples 30 -j 3`, on 38e5b90).

## Solver

Every slice and gate gets one model for each gate order with the fewest diffusion runs, at most 32. solver/solve.py reads them into OR-Tools CP-SAT with one search thread and seed 1, in two phases. The width phase finds the least width of every order, each order after the first being solved only for a width no greater than the least found so far. The later phase takes only the orders at the least width of all through the later objectives (since the second wiring layer the Metal2 jumpers, then the wire length, then the contacts), each solved only for values strictly below the best found so far, compared in that order. So an order that can't beat the best ends in a short unsat proof instead of being taken to its own optimum, and of equal orders the earlier is kept. One work limit covers both phases of all the models of a slice: 20 units of CP-SAT's deterministic time (the Makefile's LIMIT). The deterministic time is CP-SAT's own count of the work done, so it does not depend on the load of the machine, and a run that reaches it stops with status limit and fails the gate. CP-SAT stops a little past the limit that it is given, by 3% on the vertex-cover model of the tests of solver/ (2.059 units at a limit of 2.0), so a slice can use slightly more than 20 units.

`make` prints the solve line of each slice, and `make gates` prints those of the gates and the table below (checks/gate_table.py), taken from the 2-core clean-clone run of acb48af and sorted by device count. The work of every solve in the 8-core run of 18893ff was the same, and the seconds are those of the 2-core run, with up to two gates solving at once. Constraints are those of the model taken, or of the first one where all are unsat. "Orders at its width" counts the orders that went on to the later phase, and the objectives are width in sites, wire length in grid units and contacts left out.

| Cell | Devices | Constraints | Order taken | Orders at its width | Objectives | Width work | Later work | Work | Time | Width |
|---|---|---|---|---|---|---|---|---|---|---|
| gate_nand2 | 4 | 223 | order_0 of 2 | 2 | 4, 498, 0 | 0.002 | 0.011 | 0.012 | 0.29 s | 4 sites |
| gate_nor2 | 4 | 223 | order_0 of 2 | 2 | 4, 498, 0 | 0.001 | 0.017 | 0.018 | 0.39 s | 4 sites |
| gate_aoi21 | 6 | 405 | order_1 of 2 | 2 | 5, 818, 3 | 0.005 | 0.037 | 0.042 | 0.81 s | 5 sites |
| gate_nand3 | 6 | 342 | order_1 of 2 | 2 | 5, 716, 1 | 0.004 | 0.023 | 0.028 | 1.08 s | 5 sites |
| gate_nor3 | 6 | 342 | order_0 of 2 | 2 | 5, 692, 1 | 0.003 | 0.005 | 0.008 | 0.31 s | 5 sites |
| gate_oai21 | 6 | 405 | order_1 of 2 | 2 | 5, 832, 2 | 0.004 | 0.007 | 0.011 | 0.42 s | 5 sites |
| gate_andor | 8 | 697 | order_18 of 28 | 20 | 7, 1191, 2 | 0.034 | 0.078 | 0.112 | 10.28 s | 7 sites |
| gate_oai22 | 8 | 629 | order_3 of 4 | 1 | 6, 1337, 5 | 0.008 | 0.082 | 0.090 | 1.55 s | 6 sites |
| urf_nand4_1 | 8 | 470 | order_0 of 2 | 2 | 6, 915, 2 | 0.003 | 0.023 | 0.026 | 0.59 s | 6 sites |
| gate_a221oi | 10 | 924 | order_20 of 32 | 26 | 8, 1526, 8 | 0.168 | 1.034 | 1.202 | 22.91 s | 8 sites |
| gate_ab_ad_cd | 10 | 759 | order_0 of 3 | 1 | 9, 2064, 8 | 0.006 | 0.521 | 0.527 | 3.34 s | 9 sites |
| gate_carry_n | 10 | 820 | none of 3 |  |  | 0.002 | 0.000 | 0.002 | 0.69 s | unsat |
| gate_o221ai | 10 | 933 | order_8 of 32 | 12 | 8, 1748, 4 | 0.060 | 0.148 | 0.208 | 12.27 s | 8 sites |
| gate_a222oi | 12 | 1134 | order_28 of 32 | 14 | 9, 1911, 5 | 0.105 | 0.463 | 0.567 | 19.75 s | 9 sites |
| gate_a_bc_bd | 12 | 1162 | order_29 of 32 | 6 | 9, 2133, 5 | 0.033 | 1.369 | 1.402 | 20.80 s | 9 sites |
| gate_ab_cb_d | 12 | 1153 | order_13 of 16 | 2 | 9, 2366, 10 | 0.016 | 0.015 | 0.031 | 6.30 s | 9 sites |
| gate_maj3_pos | 12 | 884 | none of 4 |  |  | 0.001 | 0.000 | 0.001 | 1.05 s | unsat |
| gate_o222ai | 12 | 1134 | order_16 of 32 | 7 | 9, 1935, 5 | 0.059 | 14.440 | 14.498 | 79.76 s | 9 sites |
| gate_maj3 | 14 | 1420 | none of 32 |  |  | 0.046 | 0.000 | 0.046 | 14.99 s | unsat |

The largest work is 14.498 units, by gate_o222ai, against the limit of 20 units.

Work is in units of CP-SAT's deterministic time.

### What the bound changed

No gate and no slice changed its answer. We ran the bounded solve.py on the models that a `make` and `make gates` of 80c7c21 had written, and every gate of that case list and urf_nand4_1 got the same model, the same objective values and the same value of every variable as the answer of 80c7c21. Three of the four new gates were solved by both runners on the same models, the old one with its limit raised to 60 units, and again got the same answers. The old runner could not finish gate_o221ai, which the repair issue reports as stopped at order_15 of 32 even with its limit raised to 300 units. The work fell most where many orders tie at the least width:

| Cell | Orders at its width | Work before (80c7c21) | Work now |
|---|---|---|---|
| urf_nand4_1 | 2 | 0.105 | 0.026 |
| gate_andor | 20 | 1.582 | 0.112 |
| gate_a_bc_bd | 6 | 1.443 | 1.402 |
| gate_o221ai | 12 | stopped at the limit at order_15, 20.28 units of 20 | 0.208 |
| gate_a221oi | 26 | 26.389 | 1.202 |
| gate_a222oi | 14 | 7.713 | 0.567 |
| gate_o222ai | 7 | 54.138 | 14.498 |

The figures before are those of our `make` and `make gates` on a clean clone of 80c7c21 for the old case list, and of solve.py of 80c7c21 on the models of the new gates, with gate_o221ai's as the repair issue reports it.

gate_a_bc_bd gains little because four of its six tied orders (8, 10, 25 and 29) each beat the best before them, so each is still taken to its own optimum, and orders 25 and 29 take 0.81 and 0.54 units of it. gate_o222ai still uses 72% of the limit. Its first order at the least width, order_13, is solved with no bound, because nothing has been found yet, and proving its own least wire (2036) took 13.80 of the 14.50 units. order_16 then beat it (1935) in 0.60 units, and the other five tied orders were refused in under 0.01 units each. We measured these, and the figures of gate_a_bc_bd, by running the two phases order by order on the models of acb48af, as solve.py runs them. A first pass that found a good answer cheaply before any exact solve would bound order_13 too, but it is not built. The models of the next generator issue (split gates and Metal2 jumpers) are larger, so gate_o222ai is the first gate to watch against the limit.

### How long the limit can take

We timed every CP-SAT run of the case list's gates and of urf_nand4_1 one after another, on 27c117b, on the 8-core machine while three other single-thread jobs ran (224 runs on 136 models). Of the runs that did at least 0.05 units of work, the slowest did 0.124 units a second (gate_oai22, order_3, 0.065 units in 0.53 s), and the runs with the most work did 0.27 to 0.45. A run with less work than that still takes up to 0.2 s, which is CP-SAT's start-up. Reading a model into CP-SAT is not counted as work and takes up to 0.4 s (one of gate_maj3's models), 26 s for all 136 models together. In the 2-core run of acb48af, gate_o222ai did its 14.5 units in 80 s, 0.18 units a second with its reading and start-up counted.

At the slowest rate, the limit of 20 units is about 160 s of search. So a slice or gate of up to 32 orders stops within about 3 minutes: 160 s of search, 13 s of reading and some 0.2 s for each of its runs. The rate was measured on these models only, and the slices to come (latch, leaf, word-line driver) must be timed again when they are added to the table.

## Why the order search moved from z3 to CP-SAT

Until commit f06d536, solve.py ran z3 on each order in turn and minimized the objectives one after another, asking a plain solver for a smaller value until it answered unsat. `Y=A|B&C|B&D;` (gate_a_bc_bd) then ran for more than half an hour, while the same function with its inputs renamed, `Y=A&B|C&B|D;` (gate_ab_cb_d), took 26 s. We ran z3 5.5.0.0 alone on the committed models of gate_a_bc_bd, with the objectives in the same order as solve.py and seed 1:

| Order | Gates | Width | Wire length | Contacts |
|---|---|---|---|---|
| order_8 | `B C \| D B A Y_n` | 9 sites in 5 checks, 1.8 s | 2882 after 799 checks, 16 s | 12, the last proof 189 s at 0.11 million units a second |
| order_12 | `B C D B \| A Y_n` | 10 sites in 4 checks, 0.6 s | 3225 after 484 checks, 17 s | undecided after 20 minutes |
| order_13 | `B D C B \| A Y_n` | 10 sites in 4 checks, 0.7 s | 3021 after 1171 checks, 33 s | 11, the last proof 92 s at 0.53 million units a second |
| order_14 | `B D C \| B A Y_n` | 10 sites in 4 checks, 1.5 s | 2890 after 993 checks, 24 s | undecided after 20 minutes, one step alone 342 s at 0.016 million units a second |
| order_25 | `C B B D \| A Y_n` | 9 sites in 5 checks, 0.2 s | 2227 after 934 checks, 16 s | 8 in 4.5 s |
| order_29 | `D B B C \| A Y_n` | 9 sites in 5 checks, 1.2 s | 2133 after 1196 checks, 21 s | 5 in 3.0 s |

So the width was never the hard part. It took at most 3 million units and 2 s in every order. The cost lay in the later objectives. The wire length came down one step per check, in 500 to 1,200 checks, and the contacts ended with a proof that no better count exists at that wire length. That proof is a large unsat search over the disjunctive spacing rules, and there z3's arithmetic slowed to between 0.016 and 0.5 million units a second, against 2 to 5 million elsewhere. The Makefile's limit of 500 million units would have been hours at those rates, so it bounded nothing in practice. Which orders reached the later objectives hung on their place in the list, and so on the names of the inputs, because the old search took the first sat order at full depth. For gate_ab_cb_d that order was easy, and for gate_a_bc_bd it was order_8. solve.py of f06d536 on the whole folder of gate_a_bc_bd was stopped after 25 minutes without an answer, and on gate_ab_cb_d it answered in 26 s with 65 million units.

The encoding is not what is weak. CP-SAT, which adds a linear relaxation to clause learning, proves the same three optima on the same models in under 1 work unit each. Where both solvers finished, they gave the same values (orders 8, 13, 25 and 29 in the table), and every gate of the case list has the width that z3 gave it. The runner still gets every model, answers only what the model writer's SMT-LIB2 holds, and `urfgen draw` checks every answer against the model as written.

## Solves with the second wiring layer

The models gained split-gate columns, poly bridges and Metal2 jumpers, and the objectives became width, jumpers, wire length and contacts. The table below is the solve table of a `make` and `make gates` on the working tree of this change, with up to five gates solving at once on the 8-core machine, so its seconds are those of a loaded machine. Every gate that was drawn before keeps its width and its wire length, and gate_ab_ad_cd went from 9 sites to 7 with one jumper. The three carry gates are still unsat (signoff/pending gives their cores).

| Cell | Devices | Constraints | Order taken | Orders at its width | Objectives | Jumpers | Width work | Later work | Work | Time | Width |
|---|---|---|---|---|---|---|---|---|---|---|---|
| gate_nand2 | 4 | 327 | order_0 of 2 | 2 | 4, 0, 498, 0 | 0 | 0.005 | 0.034 | 0.039 | 1.14 s | 4 sites |
| gate_nor2 | 4 | 327 | order_0 of 2 | 2 | 4, 0, 498, 0 | 0 | 0.005 | 0.032 | 0.037 | 1.20 s | 4 sites |
| gate_aoi21 | 6 | 659 | order_1 of 2 | 2 | 5, 0, 818, 3 | 0 | 0.025 | 0.074 | 0.099 | 3.29 s | 5 sites |
| gate_nand3 | 6 | 472 | order_1 of 2 | 2 | 5, 0, 716, 1 | 0 | 0.009 | 0.065 | 0.073 | 1.70 s | 5 sites |
| gate_nor3 | 6 | 472 | order_0 of 2 | 2 | 5, 0, 692, 1 | 0 | 0.011 | 0.018 | 0.029 | 1.21 s | 5 sites |
| gate_oai21 | 6 | 659 | order_1 of 2 | 2 | 5, 0, 832, 2 | 0 | 0.020 | 0.035 | 0.055 | 2.83 s | 5 sites |
| urf_tgmux2_1 | 6 | 1384 | order_3 of 16 | 3 | 7, 2, 2556, 9 | 2 | 0.413 | 0.803 | 1.215 | 28.14 s | 7 sites |
| gate_andor | 8 | 1163 | order_18 of 28 | 28 | 7, 0, 1191, 2 | 0 | 1.127 | 0.189 | 1.316 | 41.70 s | 7 sites |
| gate_oai22 | 8 | 1077 | order_3 of 4 | 1 | 6, 0, 1337, 5 | 0 | 0.132 | 0.404 | 0.535 | 8.96 s | 6 sites |
| urf_nand4_1 | 8 | 611 | order_0 of 2 | 2 | 6, 0, 915, 2 | 0 | 0.012 | 0.093 | 0.105 | 1.28 s | 6 sites |
| gate_a221oi | 10 | 1438 | order_20 of 32 | 32 | 8, 0, 1526, 8 | 0 | 1.495 | 1.900 | 3.394 | 77.91 s | 8 sites |
| gate_ab_ad_cd | 10 | 1403 | order_0 of 3 | 3 | 7, 1, 1671, 5 | 1 | 0.183 | 0.606 | 0.788 | 13.06 s | 7 sites |
| gate_carry_n | 10 | 1858 | none of 3 |  |  |  | 0.608 | 0.000 | 0.608 | 9.84 s | unsat |
| gate_o221ai | 10 | 1462 | order_8 of 32 | 31 | 8, 0, 1748, 4 | 0 | 1.509 | 3.326 | 4.836 | 109.86 s | 8 sites |
| gate_a222oi | 12 | 1696 | order_28 of 32 | 32 | 9, 0, 1911, 5 | 0 | 2.125 | 0.849 | 2.975 | 75.78 s | 9 sites |
| gate_a_bc_bd | 12 | 2129 | order_29 of 32 | 24 | 9, 0, 2133, 5 | 0 | 3.308 | 7.901 | 11.209 | 233.54 s | 9 sites |
| gate_ab_cb_d | 12 | 2105 | order_13 of 16 | 6 | 9, 0, 2366, 10 | 0 | 1.366 | 1.238 | 2.605 | 57.44 s | 9 sites |
| gate_maj3_pos | 12 | 1956 | none of 4 |  |  |  | 0.688 | 0.000 | 0.688 | 13.28 s | unsat |
| gate_o222ai | 12 | 1696 | order_16 of 32 | 23 | 9, 0, 1935, 5 | 0 | 2.365 | 6.429 | 8.793 | 151.08 s | 9 sites |
| gate_maj3 | 14 | 3130 | none of 32 |  |  |  | 8.067 | 0.000 | 8.067 | 159.28 s | unsat |

The largest work is 11.209 units, by gate_a_bc_bd, against the limit of 20 units.

Two settings keep these solves within the limit. With the jumper and pad choices the wire length is hard to prove: urf_tgmux2_1's best order ran past 40 units without a proof, because CP-SAT leaves enforced linear constraints out of its LP at its default level. With `--later-lp` the runs after the width use the full LP, and the same proof took 0.24 units. The width runs keep the default level, because the full LP there took gate_maj3 past the limit (20 units at its eleventh order) where the default proves all 32 orders unsat in 8 units. Then the variables of a shape that is not drawn (a jumper, a second strap, a pad or a bridge that is off) are held at one value, so the search does not wander over layouts that differ only in shapes that are left out. Without that, urf_tgmux2_1 took 6.8 units and 68 s at the default LP level. gate_maj3 takes 159 s alone, the longest single solve of `make gates`, and the leaf 24 to 43 s depending on the load.

The leaf is 7 sites, so the latch can have 7 of the bit column's 14.

## Solves with M1.e, the notch and the width sweep

The model now also keeps M1.e between every strap and both rails, and no Metal1 notch between two pieces or landings of one net on one strap (doc/rules.md). `make gates` builds the width sweep of tests/cases/sweep.txt beside the case list, fifteen cases of three gates, the read mux leaf and our latch at 0.42/0.42, 0.50/0.64 and 0.60/0.84 um. The table below is the solve table of the 8-core clean-clone run of 48265f4, with up to eight cells solving at once. Every gate of the case list and both slices keep their widths and objective values, and every case of the sweep is drawn and passes drc, lvs, lef, original, abutment and logic.

| Cell | Devices | Constraints | Order taken | Orders at its width | Objectives | Jumpers | Width work | Later work | Work | Time | Width |
|---|---|---|---|---|---|---|---|---|---|---|---|
| gate_nand2 | 4 | 333 | order_0 of 2 | 2 | 4, 0, 498, 0 | 0 | 0.005 | 0.023 | 0.028 | 0.82 s | 4 sites |
| gate_nor2 | 4 | 333 | order_0 of 2 | 2 | 4, 0, 498, 0 | 0 | 0.005 | 0.020 | 0.025 | 0.85 s | 4 sites |
| gate_aoi21 | 6 | 677 | order_1 of 2 | 2 | 5, 0, 818, 3 | 0 | 0.023 | 0.251 | 0.274 | 4.07 s | 5 sites |
| gate_nand3 | 6 | 486 | order_1 of 2 | 2 | 5, 0, 716, 1 | 0 | 0.010 | 0.066 | 0.075 | 1.68 s | 5 sites |
| gate_nand3_042_042 | 6 | 486 | order_1 of 2 | 2 | 5, 0, 971, 0 | 0 | 0.008 | 0.061 | 0.069 | 1.44 s | 5 sites |
| gate_nand3_050_064 | 6 | 486 | order_1 of 2 | 2 | 5, 0, 867, 1 | 0 | 0.009 | 0.040 | 0.049 | 1.42 s | 5 sites |
| gate_nand3_060_084 | 6 | 486 | order_1 of 2 | 2 | 5, 0, 767, 1 | 0 | 0.010 | 0.063 | 0.073 | 1.91 s | 5 sites |
| gate_nor3 | 6 | 486 | order_0 of 2 | 2 | 5, 0, 692, 1 | 0 | 0.012 | 0.018 | 0.030 | 1.30 s | 5 sites |
| gate_oai21 | 6 | 677 | order_1 of 2 | 2 | 5, 0, 832, 2 | 0 | 0.020 | 0.033 | 0.054 | 2.17 s | 5 sites |
| gate_oai21_042_042 | 6 | 677 | order_1 of 2 | 2 | 5, 0, 1105, 0 | 0 | 0.018 | 0.236 | 0.255 | 4.68 s | 5 sites |
| gate_oai21_050_064 | 6 | 677 | order_1 of 2 | 2 | 5, 0, 1013, 0 | 0 | 0.020 | 0.277 | 0.298 | 5.33 s | 5 sites |
| gate_oai21_060_084 | 6 | 677 | order_1 of 2 | 2 | 5, 0, 913, 0 | 0 | 0.021 | 0.145 | 0.165 | 2.73 s | 5 sites |
| tgmux2_042_042 | 6 | 1779 | order_8 of 16 | 8 | 8, 2, 2756, 0 | 2 | 0.672 | 5.114 | 5.786 | 69.77 s | 8 sites |
| tgmux2_050_064 | 6 | 1779 | order_11 of 16 | 8 | 7, 0, 2616, 2 | 0 | 0.867 | 1.416 | 2.283 | 45.87 s | 7 sites |
| tgmux2_060_084 | 6 | 1430 | order_2 of 16 | 2 | 7, 2, 2910, 2 | 2 | 0.908 | 0.461 | 1.369 | 36.44 s | 7 sites |
| urf_tgmux2_1 | 6 | 1430 | order_3 of 16 | 3 | 7, 2, 2556, 9 | 2 | 0.421 | 0.679 | 1.100 | 33.63 s | 7 sites |
| gate_andor | 8 | 1203 | order_18 of 28 | 28 | 7, 0, 1191, 2 | 0 | 1.090 | 0.239 | 1.329 | 41.60 s | 7 sites |
| gate_oai22 | 8 | 1107 | order_3 of 4 | 1 | 6, 0, 1337, 5 | 0 | 0.150 | 0.166 | 0.316 | 5.90 s | 6 sites |
| latch_042_042 | 8 | 1652 | order_0 of 2 | 1 | 6, 1, 2206, 0 | 1 | 0.092 | 0.806 | 0.898 | 12.50 s | 6 sites |
| latch_050_064 | 8 | 1652 | order_0 of 2 | 1 | 6, 1, 2071, 1 | 1 | 0.088 | 0.638 | 0.726 | 10.93 s | 6 sites |
| latch_060_084 | 8 | 1652 | order_0 of 2 | 1 | 7, 1, 2161, 1 | 1 | 0.125 | 0.882 | 1.007 | 12.28 s | 7 sites |
| urf_nand4_1 | 8 | 625 | order_0 of 2 | 2 | 6, 0, 915, 2 | 0 | 0.012 | 0.092 | 0.105 | 2.14 s | 6 sites |
| gate_a221oi | 10 | 1476 | order_20 of 32 | 32 | 8, 0, 1526, 8 | 0 | 2.116 | 1.393 | 3.509 | 54.56 s | 8 sites |
| gate_a221oi_042_042 | 10 | 1476 | order_20 of 32 | 4 | 9, 2, 2479, 0 | 2 | 1.888 | 4.524 | 6.412 | 95.22 s | 9 sites |
| gate_a221oi_050_064 | 10 | 1476 | order_19 of 32 | 29 | 8, 0, 1814, 3 | 0 | 2.014 | 1.239 | 3.253 | 71.62 s | 8 sites |
| gate_a221oi_060_084 | 10 | 1476 | order_19 of 32 | 29 | 8, 0, 1734, 3 | 0 | 1.969 | 2.410 | 4.378 | 82.56 s | 8 sites |
| gate_ab_ad_cd | 10 | 1439 | order_0 of 3 | 3 | 7, 1, 1671, 5 | 1 | 0.207 | 1.016 | 1.223 | 18.84 s | 7 sites |
| gate_carry_n | 10 | 1912 | none of 3 |  |  |  | 0.598 | 0.000 | 0.598 | 9.22 s | unsat |
| gate_o221ai | 10 | 1510 | order_8 of 32 | 31 | 8, 0, 1748, 4 | 0 | 2.436 | 4.230 | 6.666 | 92.78 s | 8 sites |
| gate_a222oi | 12 | 1744 | order_28 of 32 | 32 | 9, 0, 1911, 5 | 0 | 2.749 | 1.045 | 3.794 | 59.88 s | 9 sites |
| gate_a_bc_bd | 12 | 2211 | order_29 of 32 | 24 | 9, 0, 2133, 5 | 0 | 3.591 | 10.565 | 14.156 | 223.20 s | 9 sites |
| gate_ab_cb_d | 12 | 2177 | order_13 of 16 | 5 | 9, 0, 2366, 10 | 0 | 1.553 | 1.088 | 2.641 | 35.92 s | 9 sites |
| gate_maj3_pos | 12 | 2022 | none of 4 |  |  |  | 0.631 | 0.000 | 0.631 | 10.97 s | unsat |
| gate_o222ai | 12 | 1744 | order_16 of 32 | 23 | 9, 0, 1935, 5 | 0 | 2.985 | 5.280 | 8.265 | 106.35 s | 9 sites |
| gate_maj3 | 14 | 3236 | none of 32 |  |  |  | 8.771 | 0.000 | 8.771 | 124.68 s | unsat |

The largest work is 14.156 units, by gate_a_bc_bd, against the limit of 20 units.

The new constraints cost little where nothing presses against them. Each model grew by 3 to 5% (gate_a_bc_bd from 2129 constraints to 2211, gate_maj3 from 3130 to 3236), and the work of the case list moved as below, the figures before being those of solve.py on the models of 2d51fc7, the same ones as in the table above.

| Cell | Work at 2d51fc7 | Work now |
|---|---|---|
| urf_tgmux2_1 | 1.215 | 1.100 |
| gate_ab_ad_cd | 0.788 | 1.223 |
| gate_a221oi | 3.394 | 3.509 |
| gate_a222oi | 2.975 | 3.794 |
| gate_o221ai | 4.836 | 6.666 |
| gate_o222ai | 8.793 | 8.265 |
| gate_maj3 | 8.067 | 8.771 |
| gate_a_bc_bd | 11.209 | 14.156 |

gate_a_bc_bd now uses 71% of the limit and is the gate to watch. In the sweep the narrowest devices cost most, because their pin straps must share the gap between the rows: gate_a221oi at 0.42/0.42 um takes 9 sites and two jumpers (6.4 units, 95 s) against 8 sites at the wider pairs, and the leaf at 0.42/0.42 um takes 8 sites and two jumpers (5.8 units). The sweep adds 455 s of single-thread solving to the 795 s of the case list in `make gates`, spread over the cores, and the stage took 359 s on 8 cores against 318 s at a5c2ab0.



## Solves with orders of one run more

urfgen now lists the orders with one run more behind those with the fewest, within the same 32 models, and refuses an order before the solver where its split columns have no room for their poly between the rows. solve.py takes one run count at a time and goes on only where every model of the fewest runs is unsat. The table below is the solve table of the 8-core clean-clone run of d5a17be. The columns Runs and Refused give the run count of the answer and the orders refused before the solver.

| Cell | Devices | Constraints | Order taken | Runs | Refused | Orders at its width | Objectives | Jumpers | Width work | Later work | Work | Time | Width |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| gate_nand2 | 4 | 333 | order_0 of 2 | 1 | 0 | 2 | 4, 0, 498, 0 | 0 | 0.005 | 0.023 | 0.028 | 0.87 s | 4 sites |
| gate_nor2 | 4 | 333 | order_0 of 2 | 1 | 0 | 2 | 4, 0, 498, 0 | 0 | 0.005 | 0.020 | 0.025 | 1.64 s | 4 sites |
| tristate_042_042 | 4 | 395 | order_0 of 2 | 1 | 0 | 2 | 5, 0, 705, 0 | 0 | 0.009 | 0.356 | 0.365 | 6.09 s | 5 sites |
| tristate_074_098 | 4 | 395 | order_0 of 2 | 1 | 0 | 2 | 5, 0, 534, 0 | 0 | 0.013 | 0.047 | 0.060 | 1.68 s | 5 sites |
| tristate_074_112 | 4 | 0 | none of 0 | 1 and 2 | 34 |  |  |  | 0.000 | 0.000 | 0.000 | 0.00 s | refused |
| gate_aoi21 | 6 | 677 | order_1 of 2 | 1 | 0 | 2 | 5, 0, 818, 3 | 0 | 0.023 | 0.251 | 0.274 | 7.82 s | 5 sites |
| gate_nand3 | 6 | 486 | order_1 of 2 | 1 | 0 | 2 | 5, 0, 716, 1 | 0 | 0.010 | 0.066 | 0.075 | 2.58 s | 5 sites |
| gate_nand3_042_042 | 6 | 486 | order_1 of 2 | 1 | 0 | 2 | 5, 0, 971, 0 | 0 | 0.008 | 0.061 | 0.069 | 2.24 s | 5 sites |
| gate_nand3_050_064 | 6 | 486 | order_1 of 2 | 1 | 0 | 2 | 5, 0, 867, 1 | 0 | 0.009 | 0.040 | 0.049 | 2.25 s | 5 sites |
| gate_nand3_060_084 | 6 | 486 | order_1 of 2 | 1 | 0 | 2 | 5, 0, 767, 1 | 0 | 0.010 | 0.063 | 0.073 | 2.62 s | 5 sites |
| gate_nor3 | 6 | 486 | order_0 of 2 | 1 | 0 | 2 | 5, 0, 692, 1 | 0 | 0.012 | 0.018 | 0.030 | 2.18 s | 5 sites |
| gate_oai21 | 6 | 677 | order_1 of 2 | 1 | 0 | 2 | 5, 0, 832, 2 | 0 | 0.020 | 0.033 | 0.054 | 4.01 s | 5 sites |
| gate_oai21_042_042 | 6 | 677 | order_1 of 2 | 1 | 0 | 2 | 5, 0, 1105, 0 | 0 | 0.018 | 0.236 | 0.255 | 4.71 s | 5 sites |
| gate_oai21_050_064 | 6 | 677 | order_1 of 2 | 1 | 0 | 2 | 5, 0, 1013, 0 | 0 | 0.020 | 0.277 | 0.298 | 5.78 s | 5 sites |
| gate_oai21_060_084 | 6 | 677 | order_1 of 2 | 1 | 0 | 2 | 5, 0, 913, 0 | 0 | 0.021 | 0.145 | 0.165 | 3.70 s | 5 sites |
| tgmux2_042_042 | 6 | 1779 | order_8 of 16 | 2 | 0 | 8 | 8, 2, 2756, 0 | 2 | 0.672 | 5.114 | 5.786 | 103.62 s | 8 sites |
| tgmux2_050_064 | 6 | 1779 | order_11 of 16 | 2 | 0 | 8 | 7, 0, 2616, 2 | 0 | 0.867 | 1.416 | 2.283 | 64.27 s | 7 sites |
| tgmux2_060_084 | 6 | 1430 | order_2 of 16 | 2 | 0 | 2 | 7, 2, 2910, 2 | 2 | 0.908 | 0.461 | 1.369 | 48.11 s | 7 sites |
| urf_tgmux2_1 | 6 | 1430 | order_3 of 8 | 2 | 8 | 3 | 7, 2, 2556, 9 | 2 | 0.421 | 0.679 | 1.100 | 20.23 s | 7 sites |
| gate_andor | 8 | 1203 | order_18 of 28 | 2 | 0 | 28 | 7, 0, 1191, 2 | 0 | 1.090 | 0.239 | 1.329 | 58.08 s | 7 sites |
| gate_oai22 | 8 | 1107 | order_3 of 4 | 1 | 0 | 1 | 6, 0, 1337, 5 | 0 | 0.150 | 0.166 | 0.316 | 9.93 s | 6 sites |
| latch_042_042 | 8 | 1652 | order_0 of 2 | 1 | 0 | 1 | 6, 1, 2206, 0 | 1 | 0.092 | 0.806 | 0.898 | 15.04 s | 6 sites |
| latch_050_064 | 8 | 1652 | order_0 of 2 | 1 | 0 | 1 | 6, 1, 2071, 1 | 1 | 0.088 | 0.638 | 0.726 | 13.87 s | 6 sites |
| latch_060_084 | 8 | 1652 | order_0 of 2 | 1 | 0 | 1 | 7, 1, 2161, 1 | 1 | 0.125 | 0.882 | 1.007 | 16.39 s | 7 sites |
| latch_074_112 | 8 | 1744 | order_0 of 4 | 2 | 30 | 2 | 7, 1, 2525, 11 | 1 | 0.328 | 0.223 | 0.552 | 12.73 s | 7 sites |
| urf_nand4_1 | 8 | 625 | order_0 of 2 | 1 | 0 | 2 | 6, 0, 915, 2 | 0 | 0.012 | 0.092 | 0.105 | 1.83 s | 6 sites |
| gate_a221oi | 10 | 1476 | order_20 of 32 | 2 | 0 | 32 | 8, 0, 1526, 8 | 0 | 2.116 | 1.393 | 3.509 | 93.34 s | 8 sites |
| gate_a221oi_042_042 | 10 | 1476 | order_20 of 32 | 2 | 0 | 4 | 9, 2, 2479, 0 | 2 | 1.888 | 4.524 | 6.412 | 140.01 s | 9 sites |
| gate_a221oi_050_064 | 10 | 1476 | order_19 of 32 | 2 | 0 | 29 | 8, 0, 1814, 3 | 0 | 2.014 | 1.239 | 3.253 | 97.93 s | 8 sites |
| gate_a221oi_060_084 | 10 | 1476 | order_19 of 32 | 2 | 0 | 29 | 8, 0, 1734, 3 | 0 | 1.969 | 2.410 | 4.378 | 114.84 s | 8 sites |
| gate_ab_ad_cd | 10 | 1439 | order_0 of 3 | 1 | 0 | 3 | 7, 1, 1671, 5 | 1 | 0.207 | 1.016 | 1.223 | 25.77 s | 7 sites |
| gate_carry_n | 10 | 1796 | order_3 of 29 | 2 | 0 | 2 | 8, 1, 2366, 10 | 1 | 2.842 | 0.590 | 3.432 | 113.40 s | 8 sites |
| gate_o221ai | 10 | 1510 | order_8 of 32 | 2 | 0 | 31 | 8, 0, 1748, 4 | 0 | 2.436 | 4.230 | 6.666 | 151.79 s | 8 sites |
| gate_a222oi | 12 | 1744 | order_28 of 32 | 2 | 0 | 32 | 9, 0, 1911, 5 | 0 | 2.749 | 1.045 | 3.794 | 96.93 s | 9 sites |
| gate_a_bc_bd | 12 | 2211 | order_29 of 32 | 2 | 0 | 24 | 9, 0, 2133, 5 | 0 | 3.591 | 10.565 | 14.156 | 311.69 s | 9 sites |
| gate_ab_cb_d | 12 | 2177 | order_13 of 16 | 2 | 0 | 5 | 9, 0, 2366, 10 | 0 | 1.553 | 1.088 | 2.641 | 71.24 s | 9 sites |
| gate_maj3_pos | 12 | 2022 | none of 32 | 1 and 2 | 0 |  |  |  | 3.639 | 0.000 | 3.639 | 121.08 s | unsat |
| gate_o222ai | 12 | 1744 | order_16 of 32 | 2 | 0 | 23 | 9, 0, 1935, 5 | 0 | 2.985 | 5.280 | 8.265 | 130.40 s | 9 sites |
| gate_maj3 | 14 | 3236 | none of 32 | 2 | 0 |  |  |  | 8.771 | 0.000 | 8.771 | 200.37 s | unsat |

The largest work is 14.156 units, by gate_a_bc_bd, against the limit of 20 units.

Every cell that solved before keeps its order, width and objective values, and the leaf's 8 orders with split columns are refused (0.92 um needed, 0.78 um left), so its width phase reads 8 models instead of 16. Three results changed. gate_carry_n, whose 3 orders of one run are unsat, is drawn at 8 sites with one jumper from an order of two runs, and passes every check of urf_gates. Its solve took 113 s and 3.4 units, against 9 s to prove the one-run orders unsat before. gate_maj3_pos now also proves its first 28 orders of two runs unsat (3.6 units against 0.6). gate_maj3 is unchanged, because its 32 or more orders of two runs fill the cap. Of the four new cases of the sweep, latch_074_112 refuses 30 orders and is drawn from the first of its four modelled orders of two runs in 0.55 units, and tristate_074_112 has every order refused and no model. The gates stage took 501 s in this run, against 359 s at 48265f4, and the whole run 853 s.
