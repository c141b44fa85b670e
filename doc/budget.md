# Time budget

CI on a clean clone must end within 60 minutes on this machine. Today a whole run takes about 4 minutes on 8 cores and 7.5 minutes on 2, so nearly all of the budget is still free for the characteriser, the benches and the blocks.

The figures below come from two clean-clone runs of commit 4fa71e0 on 2026-12-20. Each run cloned the repository into an empty folder with a read-only copy of the shared files beside it, and ran `HOME=$(mktemp -d) CI=true bash .ci/run`. The first run had all 8 cores, and the second ran under `taskset -c 0,1`. Both ended with exit 0 and SIGNOFF OPEN. The stage times are the lines that .ci/run and `make test` print.

## Stages

| Stage | 8 cores | 2 cores | What runs |
|---|---|---|---|
| install | 0 s | 1 s | checks for make, git, Python's venv and the EDA tools; nothing was missing |
| venv | 16 s | 18 s | `make venv`: z3-solver, klayout and pytest from the registry |
| fetch | 2 s | 2 s | `cargo fetch --locked` |
| make | 46 s | 126 s | builds urfgen (33 s and 112 s) and makes urf_nand4_1 |
| unit | 44 s | 57 s | cargo test (with the end-to-end failure tests) and the pytest suites of solver/ and checks/ |
| footprint | 0 s | 0 s | checks/footprint.py on urf_nand4_1 |
| lef-read | 1 s | 1 s | OpenROAD reads every slice LEF |
| gates | 89 s | 152 s | builds the twelve gates side by side, one job per core, then drc, lvs, lef, original, abutment and logic on urf_gates, the solve table and the width table |
| signoff | 56 s | 91 s | the whole sign-off of urf_cells, with the fault replay |
| make test | 190 s | 301 s | the five stages above |
| whole run | 254 s | 448 s | |

Within the sign-off of urf_cells, the longest checks were faults (39 s and 47 s), abutment (15 s and 43 s), drc (14 s and 35 s) and logic (11 s and 40 s). signoff runs its checks side by side, so the stage takes about as long as faults. The fault replay applies tests/faults/dropped_spacing.patch to a copy, rebuilds urfgen there and remakes urf_nand4_1 alone, then runs drc on it. In the gates stage on 8 cores, the gates' sign-off spent the longest on abutment (33 s) and logic (23 s), and the longest solve, gate_oai22's, took 46 s.

## Solver

Every slice and gate gets one model for each gate order with the fewest diffusion runs, at most 32. solver/solve.py solves them in turn with seed 1 and one resource limit of 500,000,000 z3 units for all of them (the Makefile's RLIMIT), and keeps the narrowest answer. `make` prints the solve line of each slice, and `make gates` prints those of the gates and this table (checks/gate_table.py). The table gives the order taken, the units used and the time of the 8-core run, sorted by device count. Constraints are those of the model taken, or of the first one where all are unsat. Each solve is one thread. On 2 cores the times differed by up to 4.5 s, and all but one were lower. The units used were the same in both runs.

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
