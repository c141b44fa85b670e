# Time budget

CI on a clean clone must end within 60 minutes on this machine. Today a whole run takes about 3 minutes on 8 cores, so nearly all of the budget is still free for the other slices, the benches and the blocks.

The stage times below come from two clean-clone runs on 2026-12-20, of commit 631f09a with all 8 cores and of 29ca30a, which adds one test of the Liberty writer, under `taskset -c 0,1`. Each run cloned the repository into an empty folder with a read-only copy of the shared files beside it, and ran `HOME=$(mktemp -d) CI=true bash .ci/run`. Both ended with exit 0 and SIGNOFF OPEN. The stage times are the lines that .ci/run and `make test` print. The column "before" gives the 8-core run of 27c117b, the last one before the characteriser.

## Stages

| Stage | 8 cores | 2 cores | before | What runs |
|---|---|---|---|---|
| install | 0 s | 0 s | 0 s | checks for make, git, Python's venv and the EDA tools; nothing was missing |
| venv | 18 s | 25 s | 22 s | `make venv`: z3-solver, ortools (with numpy, pandas and protobuf), klayout and pytest from the registry |
| fetch | 1 s | 1 s | 2 s | `cargo fetch --locked` |
| make | 34 s | 131 s | 20 s | builds urfgen and makes urf_nand4_1, its extracted netlist, its Liberty at three corners (13 s and 59 s) and its Verilog model |
| unit | 16 s | 32 s | 18 s | cargo test (with the end-to-end failure tests) and the pytest suites of solver/ and checks/ |
| models | 29 s | 35 s | | the tests of char/ (7 s) and of benches/ (22 s, most of it the bench through `signoff sim` and eight plain transients) |
| footprint | 0 s | 1 s | 1 s | checks/footprint.py on urf_nand4_1 |
| lef-read | 0 s | 0 s | 0 s | OpenROAD reads every slice LEF |
| signoff | 32 s | 65 s | 26 s | the whole sign-off of urf_cells, with the fault replay and now liberty, arcs, rebuilt and bench cmp_nand4 at three corners |
| gates | 40 s | 101 s | 41 s | builds the fourteen gates side by side, one job per core, then drc, lvs, lef, original, abutment and logic on urf_gates, the solve table and the width table |
| make test | 120 s | 236 s | 86 s | the six stages above |
| whole run | 173 s | 393 s | 130 s | |

The sign-off of urf_cells runs before the gates, as the library comes first in a CI run. Within it, the longest checks were faults (17 s), spec (14 s, cmp_nand4 at three corners), drc (8 s) and abutment (8 s). signoff runs its checks side by side, so the stage takes about as long as faults. The fault replay applies tests/faults/dropped_spacing.patch to a copy, rebuilds urfgen there and remakes urf_nand4_1 alone, then runs drc on it.

## Characterisation

char/characterise.py runs 29 ngspice runs a corner for urf_nand4_1: 28 of arcs (four arcs at seven slews, each over the seven loads, both edges) and one of leakage (sixteen operating points). In the CI runs above the three corners took 13 s on 8 workers and 59 s on 2, and the Liberty of both equalled lib/ (the rebuilt check passed in both). Each run is one ngspice thread in a folder of its own, and the runs are spread over as many workers as there are cores.

signoff's own arcs check of the three corners took 6 s in the 8-core run and 30 s in the 2-core run, and its spec check, which runs cmp_nand4 at the three corners, 14 s and 38 s.

## Solver

Every slice and gate gets one model for each gate order with the fewest diffusion runs, at most 32. solver/solve.py reads them into OR-Tools CP-SAT with one search thread and seed 1. It first finds the least width of every order. Only the orders at the least width of all then go on to the wire length and the contacts, and of those the one with the least values is kept, the earlier of equals. One work limit covers all the models of a slice: 20 units of CP-SAT's deterministic time (the Makefile's LIMIT). The deterministic time is CP-SAT's own count of the work done, so it does not depend on the load of the machine, and a run that reaches it stops with status limit and fails the gate.

`make` prints the solve line of each slice, and `make gates` prints those of the gates and the table below (checks/gate_table.py), taken from the clean-clone run of 27c117b (the "before" column above) and sorted by device count. Constraints are those of the model taken, or of the first one where all are unsat. "Orders at its width" counts the orders that went on to the later objectives.

| Cell | Devices | Constraints | Order taken | Orders at its width | Work | Time | Width |
|---|---|---|---|---|---|---|---|
| gate_nand2 | 4 | 223 | order_0 of 2 | 2 | 0.018 | 0.42 s | 4 sites |
| gate_nor2 | 4 | 223 | order_0 of 2 | 2 | 0.020 | 0.22 s | 4 sites |
| gate_aoi21 | 6 | 405 | order_1 of 2 | 2 | 0.053 | 0.75 s | 5 sites |
| gate_nand3 | 6 | 342 | order_1 of 2 | 2 | 0.058 | 0.80 s | 5 sites |
| gate_nor3 | 6 | 342 | order_0 of 2 | 2 | 0.015 | 0.53 s | 5 sites |
| gate_oai21 | 6 | 405 | order_1 of 2 | 2 | 0.015 | 0.55 s | 5 sites |
| gate_andor | 8 | 697 | order_18 of 28 | 20 | 1.582 | 13.32 s | 7 sites |
| gate_oai22 | 8 | 629 | order_3 of 4 | 1 | 0.093 | 1.47 s | 6 sites |
| urf_nand4_1 | 8 | 470 | order_0 of 2 | 2 | 0.105 | 0.73 s | 6 sites |
| gate_ab_ad_cd | 10 | 759 | order_0 of 3 | 1 | 0.529 | 2.69 s | 9 sites |
| gate_carry_n | 10 | 820 | none of 3 |  | 0.002 | 0.66 s | unsat |
| gate_a_bc_bd | 12 | 1162 | order_29 of 32 | 6 | 1.443 | 14.20 s | 9 sites |
| gate_ab_cb_d | 12 | 1153 | order_13 of 16 | 2 | 0.047 | 5.98 s | 9 sites |
| gate_maj3_pos | 12 | 884 | none of 4 |  | 0.001 | 0.64 s | unsat |
| gate_maj3 | 14 | 1420 | none of 32 |  | 0.046 | 10.87 s | unsat |

Work is in units of CP-SAT's deterministic time. The work of every solve was the same in this run as in our runs of the same code outside CI, and the seconds are those of the CI run, with up to eight gates solving at once. Both new gates, which are one function under two namings of the inputs, are 9 sites wide. No gate is wider than with the z3 runner, and where several orders have the least width, the one taken now has the least wire. gate_a_bc_bd takes order_29 with 2133 grid units of wire, where the z3 runner's search would have kept order_8 with 2882.

gate_andor and gate_a_bc_bd use the most work, 1.6 and 1.4 units, with 20 and 6 orders at their least width. The unsat gates are settled in under 0.05 units each.

### How long the limit can take

We timed every CP-SAT run of the case list's gates and of urf_nand4_1 one after another, on the 8-core machine while three other single-thread jobs ran (224 runs on 136 models). Of the runs that did at least 0.05 units of work, the slowest did 0.124 units a second (gate_oai22, order_3, 0.065 units in 0.53 s), and the runs with the most work did 0.27 to 0.45. A run with less work than that still takes up to 0.2 s, which is CP-SAT's start-up. Reading a model into CP-SAT is not counted as work and takes up to 0.4 s (one of gate_maj3's models), 26 s for all 136 models together.

At the slowest rate, the limit of 20 units is about 160 s of search. So a slice or gate of up to 32 orders stops within about 3 minutes: 160 s of search, 13 s of reading and some 0.2 s for each of its runs. Every gate of the case list uses less than a tenth of the limit. The rate was measured on these models only, and the slices to come (latch, leaf, word-line driver) must be timed again when they are added to the table.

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
