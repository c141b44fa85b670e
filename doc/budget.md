# Time budget

CI on a clean clone must end within 60 minutes on this machine. Today a whole run takes about 2.5 minutes on 8 cores and 5 minutes on 2, so nearly all of the budget is still free for the characteriser, the benches and the blocks.

The stage times below come from two clean-clone runs of commit d530b1d on 2026-12-20. Each run cloned the repository into an empty folder with a read-only copy of the shared files beside it, and ran `HOME=$(mktemp -d) CI=true bash .ci/run`. The first run had all 8 cores, and the second ran under `taskset -c 0,1`. Both ended with exit 0 and SIGNOFF OPEN. The stage times are the lines that .ci/run and `make test` print.

## Stages

| Stage | 8 cores | 2 cores | What runs |
|---|---|---|---|
| install | 1 s | 0 s | checks for make, git, Python's venv and the EDA tools; nothing was missing |
| venv | 9 s | 8 s | `make venv`: z3-solver, klayout and pytest from the registry |
| fetch | 2 s | 2 s | `cargo fetch --locked` |
| make | 26 s | 82 s | builds urfgen (19 s and 75 s) and makes urf_nand4_1 |
| unit | 34 s | 49 s | cargo test (with the end-to-end failure tests) and the pytest suites of solver/ and checks/ |
| footprint | 0 s | 0 s | checks/footprint.py on urf_nand4_1 |
| lef-read | 0 s | 1 s | OpenROAD reads every slice LEF |
| signoff | 33 s | 56 s | the whole sign-off of urf_cells, with the fault replay |
| gates | 36 s | 88 s | builds the twelve gates side by side, one job per core, then drc, lvs, lef, original, abutment and logic on urf_gates, the solve table and the width table |
| make test | 103 s | 194 s | the five stages above |
| whole run | 141 s | 286 s | |

The sign-off of urf_cells runs before the gates, as the library comes first in a CI run. Within it, the longest checks were faults (22 s and 31 s), abutment (9 s and 23 s), drc (8 s and 21 s) and logic (7 s and 23 s). signoff runs its checks side by side, so the stage takes about as long as faults. The fault replay applies tests/faults/dropped_spacing.patch to a copy, rebuilds urfgen there and remakes urf_nand4_1 alone, then runs drc on it. In the gates stage on 8 cores, the gates' sign-off spent the longest on abutment (12 s) and logic (11 s), and the longest solve, gate_oai22's, took 18.3 s.

The two runs of commit 4fa71e0, the day's earlier figures, took 254 s on 8 cores and 448 s on 2. They solved every model with the same units as d530b1d's runs, but gate_oai22 took 46.3 s there against 18.3 s here, so the seconds of a solve depend on what else the machine was running and are no bound by themselves.

## Solver

Every slice and gate gets one model for each gate order with the fewest diffusion runs, at most 32. solver/solve.py solves them in turn with seed 1 and one resource limit of 500,000,000 z3 units for all of them (the Makefile's RLIMIT), and keeps the narrowest answer. `make` prints the solve line of each slice, and `make gates` prints those of the gates and this table (checks/gate_table.py). The table gives the order taken, the units used and the time of the 8-core run of 4fa71e0, sorted by device count. Constraints are those of the model taken, or of the first one where all are unsat. Each solve is one thread. On 2 cores the times differed by up to 4.5 s, and all but one were lower. The units used were the same in both runs.

| Cell | Devices | Constraints | Order taken | rlimit used | Time | Width |
|---|---|---|---|---|---|---|
| gate_nand2 | 4 | 223 | order_0 of 2 | 1,507,651 | 2.81 s | 4 sites |
| gate_nor2 | 4 | 223 | order_0 of 2 | 873,522 | 2.03 s | 4 sites |
| gate_aoi21 | 6 | 414 | order_0 of 2 | 8,896,822 | 5.27 s | 5 sites |
| gate_nand3 | 6 | 342 | order_0 of 2 | 5,540,319 | 4.35 s | 5 sites |
| gate_nor3 | 6 | 342 | order_0 of 2 | 5,304,810 | 5.45 s | 5 sites |
| gate_oai21 | 6 | 414 | order_0 of 2 | 8,098,157 | 5.96 s | 5 sites |
| gate_andor | 8 | 706 | order_0 of 28 | 17,768,996 | 14.02 s | 7 sites |
| gate_oai22 | 8 | 629 | order_3 of 4 | 85,233,624 | 46.29 s | 6 sites |
| urf_nand4_1 | 8 | 470 | order_0 of 2 | 32,242,654 | 13.13 s | 6 sites |
| gate_ab_ad_cd | 10 | 759 | order_0 of 3 | 29,584,357 | 16.13 s | 9 sites |
| gate_carry_n | 10 | 820 | none of 3 | 248,993 | 0.13 s | unsat |
| gate_maj3_pos | 12 | 884 | none of 4 | 384,000 | 0.23 s | unsat |
| gate_maj3 | 14 | 1420 | none of 32 | 6,747,401 | 2.97 s | unsat |

The units grow with the devices and the width, from under 1.5 million for a two-input gate to between 18 and 32 million for the other drawn cells of 8 and 10 devices. gate_oai22 solves two of its orders to the end, the second at 7 sites and the last at 6, and uses the most, 85 million units or 17% of the limit. An order that is no narrower than the best so far, or that cannot be routed at all, is settled as unsat in well under a million units. The 27 later orders of gate_andor add 1.1 million units to its first, against the 16.7 million that it used in the run of 008705c, where solve.py still took the first sat order. The 32 unsat orders of gate_maj3 cost 6.7 million together.
