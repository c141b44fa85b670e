# Time budget

CI on a clean clone must end within 60 minutes on this machine. Today a whole run takes about 4 minutes on 8 cores and under 8 minutes on 2, so nearly all of the budget is still free for the characteriser, the benches and the blocks.

The figures below come from two clean-clone runs of commit 008705c on 2026-12-20. Each run cloned the repository into an empty folder with a read-only copy of the shared files beside it, and ran `HOME=$(mktemp -d) CI=true bash .ci/run`. The first run had all 8 cores, and the second ran under `taskset -c 0,1`. Both ended with exit 0 and SIGNOFF OPEN. The stage times are the lines that .ci/run and `make test` print.

## Stages

| Stage | 8 cores | 2 cores | What runs |
|---|---|---|---|
| install | 0 s | 1 s | checks for make, git, Python's venv and the EDA tools; nothing was missing |
| venv | 17 s | 19 s | `make venv`: z3-solver, klayout and pytest from the registry |
| fetch | 2 s | 2 s | `cargo fetch --locked` |
| make | 50 s | 126 s | builds urfgen (36 s and 113 s) and makes urf_nand4_1 |
| unit | 43 s | 50 s | cargo test (with the end-to-end failure tests) and the pytest suites of solver/ and checks/ |
| footprint | 0 s | 1 s | checks/footprint.py on urf_nand4_1 |
| lef-read | 1 s | 0 s | OpenROAD reads every slice LEF |
| gates | 73 s | 137 s | builds the twelve gates side by side, one job per core, then drc, lvs, lef, original, abutment and logic on urf_gates, the solve table and the width table |
| signoff | 63 s | 105 s | the whole sign-off of urf_cells, with the fault replay |
| make test | 180 s | 293 s | the five stages above |
| whole run | 249 s | 441 s | |

Within the sign-off of urf_cells, the longest checks were faults (43 s and 61 s), abutment (18 s and 43 s), drc (16 s and 37 s) and logic (12 s and 43 s). signoff runs its checks side by side, so the stage takes about as long as faults. The fault replay applies tests/faults/dropped_spacing.patch to a copy, rebuilds urfgen there and remakes urf_nand4_1 alone, then runs drc on it. In the gates stage, the gates' sign-off spent the longest on abutment (37 s on 8 cores) and logic (27 s).

## Solver

Every slice and gate gets one model for each gate order with the fewest diffusion runs, at most 32, and solver/solve.py takes the first that is sat, with seed 1 and one resource limit of 500,000,000 z3 units for all of them (the Makefile's RLIMIT). `make` prints the solve line of each slice, and `make gates` prints those of the gates and this table (checks/gate_table.py). The table gives the units used and the time of the 8-core run, sorted by device count. Constraints are those of the model that was solved, or of the first one where all are unsat. Each solve is one thread. On 2 cores, where fewer gates were solved at once, every solve took less time, by up to 4.1 s. The units used were the same in both runs.

| Cell | Devices | Constraints | Orders tried | rlimit used | Time | Width |
|---|---|---|---|---|---|---|
| gate_nand2 | 4 | 223 | 1 of 2 | 1,496,643 | 4.11 s | 4 sites |
| gate_nor2 | 4 | 223 | 1 of 2 | 862,514 | 2.10 s | 4 sites |
| gate_aoi21 | 6 | 414 | 1 of 2 | 8,876,034 | 6.15 s | 5 sites |
| gate_nand3 | 6 | 342 | 1 of 2 | 5,523,201 | 3.98 s | 5 sites |
| gate_nor3 | 6 | 342 | 1 of 2 | 5,287,605 | 6.63 s | 5 sites |
| gate_oai21 | 6 | 414 | 1 of 2 | 8,077,367 | 7.93 s | 5 sites |
| gate_andor | 8 | 706 | 1 of 28 | 16,662,591 | 14.54 s | 7 sites |
| gate_oai22 | 8 | 638 | 2 of 4 | 48,934,239 | 25.11 s | 7 sites |
| urf_nand4_1 | 8 | 470 | 1 of 2 | 32,217,423 | 12.88 s | 6 sites |
| gate_ab_ad_cd | 10 | 759 | 1 of 3 | 29,351,799 | 18.01 s | 9 sites |
| gate_carry_n | 10 | 820 | 3 of 3 | 248,993 | 0.25 s | unsat |
| gate_maj3_pos | 12 | 884 | 4 of 4 | 384,000 | 0.50 s | unsat |
| gate_maj3 | 14 | 1420 | 32 of 32 | 6,747,401 | 3.65 s | unsat |

The units grow with the devices and the width, from under 1.5 million for a two-input gate to between 17 and 49 million for the drawn gates of 8 and 10 devices. The largest use, gate_oai22's, is 9.8% of the limit. Nearly all of it goes to the sat second order, because the unsat first order is settled in about 50,000 units (solve.py on build/gates/model/gate_oai22/order_0.smt2 alone). An order that cannot be routed is proved unsat in well under a million units, so the 32 orders of gate_maj3 cost 6.7 million together.
