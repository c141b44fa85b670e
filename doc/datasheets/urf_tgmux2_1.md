# urf_tgmux2_1

urf_tgmux2_1 is the read mux leaf of the register file, two transmission gates and a select inverter with no output buffer, so that Y is driven through the selected input by that input's own driver. Its function is `A0&!S|A1&S` on Y. It is 3.36 um wide and 3.78 um high (12.70 um2), and sg13g2_mux2_1 takes 18.14 um2.

| Pin | Direction | Function | Capacitance at typ_1p20V_25C |
|---|---|---|---|
| A0 | input | | 5.88 fF |
| S | input | | 6.06 fF |
| A1 | input | | 5.98 fF |
| Y | output | `A0&!S|A1&S` | |
| VDD, VSS | supply | | |

Y may drive at most 300 fF (its max_capacitance at every corner). Y passes the current of the selected input's driver, and in the register file a leaf that turns on shares its load with the latch behind it. Until the latch and its disturb bench exist, the limit is the largest load of the Liberty tables. It will become the latch's disturb limit over the two unbuffered leaf levels.

## Timing and energy at 96.6 ps input slew and 23.4 fF load

Delays and slews are the worst over the inputs, energy is the mean over the inputs of one rising and one falling output, without the load's CV2 where the supply charges the load, and leakage is the mean over the input states. Our figures are the Liberty entries (2,2). The kit cell's come from the same decks of char/characterise.py at the same point, on its netlist from `signoff extract`, which has no wire resistance, while ours has.

The tables come from an ideal ramp on the input pin. A real driver adds delay, because the leaf passes the driver's resistance through to Y. The design review puts the tables about 25% optimistic behind a minimum inverter into 10 fF at the slow corner (row 8 of its table). In the register file's own read path, where urf_latch_1 drives the leaf and a second leaf follows, the summed slice arcs fall further short of a whole-path simulation, so such a path must be timed on its whole netlist and not from these tables. Bench cmp_tgmux below includes the driver.

| Corner | Figure | urf_tgmux2_1 | sg13g2_mux2_1 |
|---|---|---|---|
| typ_1p20V_25C | delay to Y falling | 108.5 ps (S) | 237.0 ps (S) |
|  | delay to Y rising | 110.6 ps (S) | 216.8 ps (S) |
|  | Y fall slew | 117.0 ps | 90.8 ps |
|  | Y rise slew | 147.9 ps | 107.3 ps |
|  | energy, rise and fall | 2.68 fJ | 20.35 fJ |
|  | largest input capacitance | 6.06 fF | 5.19 fF |
|  | leakage | 116.8 pW | 224.5 pW |
| slow_1p08V_125C | delay to Y falling | 153.9 ps (S) | 361.9 ps (S) |
|  | delay to Y rising | 154.9 ps (S) | 327.9 ps (S) |
|  | Y fall slew | 150.2 ps | 148.2 ps |
|  | Y rise slew | 185.7 ps | 166.8 ps |
|  | energy, rise and fall | 2.15 fJ | 16.68 fJ |
|  | largest input capacitance | 6.05 fF | 4.99 fF |
|  | leakage | 790.2 pW | 1044.0 pW |
| fast_1p32V_m40C | delay to Y falling | 79.0 ps (S) | 160.4 ps (S) |
|  | delay to Y rising | 81.4 ps (S) | 148.3 ps (S) |
|  | Y fall slew | 105.9 ps | 61.5 ps |
|  | Y rise slew | 122.4 ps | 69.8 ps |
|  | energy, rise and fall | 3.52 fJ | 24.99 fJ |
|  | largest input capacitance | 6.31 fF | 5.42 fF |
|  | leakage | 219.1 pW | 513.9 pW |

## Delay by input state

An arc that holds in one input state only carries that state as its `when`, and STA takes the arc without `when`, where there is one, as the slowest state. These are the Liberty entries (2,2) of every arc with a `when`.

| Corner | From | When | Delay to Y rising | Delay to Y falling |
|---|---|---|---|---|
| typ_1p20V_25C | A0 | `!S` | 74.7 ps | 76.2 ps |
|  | S | `!A0&A1` | 110.6 ps | 108.5 ps |
|  | S | `A0&!A1` | 106.0 ps | 96.3 ps |
|  | A1 | `S` | 76.5 ps | 74.0 ps |
| slow_1p08V_125C | A0 | `!S` | 101.5 ps | 103.8 ps |
|  | S | `!A0&A1` | 154.9 ps | 153.9 ps |
|  | S | `A0&!A1` | 147.0 ps | 134.4 ps |
|  | A1 | `S` | 104.9 ps | 99.9 ps |
| fast_1p32V_m40C | A0 | `!S` | 54.8 ps | 56.8 ps |
|  | S | `!A0&A1` | 81.4 ps | 79.0 ps |
|  | S | `A0&!A1` | 78.0 ps | 74.4 ps |
|  | A1 | `S` | 56.2 ps | 55.4 ps |

The spread is the slower state's delay less the faster one's, and in parentheses the slower over the faster less one.

| Corner | States compared | Spread of Y rising | Spread of Y falling |
|---|---|---|---|
| typ_1p20V_25C | A0 (!S) against A1 (S) | 1.8 ps (2%) | 2.2 ps (3%) |
|  | S (!A0&A1) against S (A0&!A1) | 4.7 ps (4%) | 12.1 ps (13%) |
| slow_1p08V_125C | A0 (!S) against A1 (S) | 3.3 ps (3%) | 3.9 ps (4%) |
|  | S (!A0&A1) against S (A0&!A1) | 7.8 ps (5%) | 19.5 ps (14%) |
| fast_1p32V_m40C | A0 (!S) against A1 (S) | 1.4 ps (3%) | 1.5 ps (3%) |
|  | S (!A0&A1) against S (A0&!A1) | 3.4 ps (4%) | 4.5 ps (6%) |

## Beside the kit cell in a circuit

Bench cmp_tgmux drives each switching input of both cells from its own sg13g2_inv_1 into 10 fF, over every data and select edge, and gives the worst delay of ours over the worst of the kit's (tgmux_delay). It runs again with 300 fF, the largest load of our tables. The kit's mux buffers its output, while ours passes the current of its input's driver, so ours falls behind as the load grows. The row is set at 10 fF. The specification bounds tgmux_delay at 1.25.

| Corner | tgmux_delay | tgmux_delay at 300 fF |
|---|---|---|
| typ_1p20V_25C | 0.449 | 1.362 |
| slow_1p08V_125C | 0.433 | 1.389 |
| fast_1p32V_m40C | 0.468 | 1.328 |

## Layout

![urf_tgmux2_1](urf_tgmux2_1.png)

This page is generated by char/datasheet.py, and its figures come from the run of `make datasheet` on commit 4976376: our Liberty from char/characterise.py, the kit cell through the same decks, and the bench from `signoff sim signoff/urf_cells.toml cmp_tgmux` and `signoff sim signoff/urf_cells.toml cmp_tgmux --at cload=300f`.
