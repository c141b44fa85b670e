# Time budget

CI on a clean clone must end within 60 minutes on this machine. Today a whole run takes about 3 minutes on 8 cores and under 6 minutes on 2, so nearly all of the budget is still free for the characteriser, the benches and the blocks.

The figures below come from two clean-clone runs of commit a711e6e on 2026-12-20. Each run cloned the repository into an empty folder with a read-only copy of the shared files beside it, and ran `HOME=$(mktemp -d) CI=true bash .ci/run`. The first run had all 8 cores, and the second ran under `taskset -c 0,1`. Both ended with exit 0 and SIGNOFF OPEN. The stage times are the lines that .ci/run and `make test` print.

## Stages

| Stage | 8 cores | 2 cores | What runs |
|---|---|---|---|
| install | 0 s | 0 s | checks for make, git, Python's venv and the EDA tools; nothing was missing |
| venv | 16 s | 16 s | `make venv`: z3-solver, klayout and pytest from the registry |
| fetch | 2 s | 2 s | `cargo fetch --locked` |
| make | 37 s | 113 s | builds urfgen (26 s and 102 s) and makes urf_nand4_1 |
| unit | 16 s | 28 s | cargo test (with the end-to-end failure tests) and both pytest suites |
| footprint | 0 s | 0 s | checks/footprint.py on urf_nand4_1 |
| lef-read | 0 s | 1 s | OpenROAD reads every slice LEF |
| gates | 65 s | 81 s | builds the eight gates one after another, then drc, lvs, lef, original and abutment on urf_gates |
| signoff | 60 s | 96 s | the whole sign-off of urf_cells, with the fault replay |
| make test | 141 s | 206 s | the five stages above |
| whole run | 196 s | 337 s | |

Within the sign-off of urf_cells, the longest checks were faults (41 s and 53 s), abutment (18 s and 42 s), drc (17 s and 34 s) and logic (13 s and 40 s). signoff runs its checks side by side, so the stage takes about as long as faults. The fault replay applies tests/faults/dropped_spacing.patch to a copy, rebuilds urfgen there and remakes urf_nand4_1 alone, then runs drc on it.

## Solver

Every slice and gate is solved by solver/solve.py with seed 1 and a resource limit of 500,000,000 z3 units (the Makefile's RLIMIT). `make` prints the solve line of each slice, and `make gates` prints those of the gates. The table gives the units used and the time of the 8-core run, sorted by device count. Each solve is one thread, and on 2 cores the times differed by up to 3.1 s, in both directions. The units used were the same in both runs.

| Cell | Devices | Constraints | rlimit used | Time | Width |
|---|---|---|---|---|---|
| gate_nor2 | 4 | 223 | 864,148 | 1.2 s | 4 sites |
| gate_nand2 | 4 | 223 | 1,498,277 | 1.8 s | 4 sites |
| gate_nor3 | 6 | 342 | 5,290,136 | 4.8 s | 5 sites |
| gate_nand3 | 6 | 342 | 5,525,740 | 3.7 s | 5 sites |
| gate_oai21 | 6 | 414 | 6,560,557 | 2.7 s | 5 sites |
| gate_aoi21 | 6 | 414 | 8,864,395 | 7.3 s | 5 sites |
| gate_oai22 | 8 | 552 | 43,139 | 0.03 s | unsat |
| gate_andor | 8 | 706 | 17,964,104 | 11.6 s | 7 sites |
| urf_nand4_1 | 8 | 470 | 32,220,958 | 11.1 s | 6 sites |

The largest use, urf_nand4_1's, is 6.4% of the limit. gate_oai22 is proved unsat almost at once (see its rows in signoff/pending).
