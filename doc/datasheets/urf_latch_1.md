# urf_latch_1

urf_latch_1 is the storage bit of the register file. A transmission gate writes D to the stored node S while WL is high and WLB low, a clocked inverter feeds QN back to S while WL is low, and the forward inverter drives QN from S. Every NMOS is 0.46 um and every PMOS 0.58 um wide. The latch has no clock inverter of its own, because WL and WLB come as a complementary pair from the word-line driver. While WL is high QN follows `!D`, and while WL is low it holds (its Liberty function is `IQN`). It is 2.88 um wide and 3.78 um high (10.89 um2), and sg13g2_dlhq_1 takes 30.84 um2.

| Pin | Direction | Function | Capacitance at typ_1p20V_25C |
|---|---|---|---|
| D | input | data, written while WL is high | 5.49 fF |
| WL | input | enable, high to write | 1.95 fF |
| WLB | input | complement of WL | 1.44 fF |
| QN | output | `IQN` | |
| VDD, VSS | supply | | |

QN may drive at most 300 fF (its max_capacitance at every corner). It is the largest load of the Liberty tables. The setup and pulse width below hold only for a lightly loaded QN, and a node that a leaf joins to QN at the opposite level must stay within the read disturb figures at the end of this page.

## Timing and energy at 96.6 ps input slew and 23.4 fF load

Our figures are the Liberty entries (2,2) of the arc from D while the latch is open and of the arc from WL rising, which opens it on new data. Energy is taken from VDD over one rising and one falling output, less leakage and without the charge that the inputs' own drivers give, and leakage is the mean over the stored states and input levels. The kit cell's figures come from the same decks of char/latch.py and char/characterise.py at the same point, on its netlist from `signoff extract`, which has no wire resistance, while ours has. They were run with GATE as the enable and no complement, and with Q as the output, which does not invert, so read GATE for WL and Q for QN in its column.

Our D reaches the stored node through the transmission gate, so D's driver charges S and the forward inverter's gates. That charge shows in D's capacitance and not in the energy. The kit cell takes D into an inverter of its own, whose energy is counted.

| Corner | Figure | urf_latch_1 | sg13g2_dlhq_1 |
|---|---|---|---|
| typ_1p20V_25C | D to QN falling | 171.3 ps | 239.3 ps |
|  | D to QN rising | 205.7 ps | 273.3 ps |
|  | WL to QN falling | 178.4 ps | 261.4 ps |
|  | WL to QN rising | 210.0 ps | 257.7 ps |
|  | QN fall slew | 134.7 ps | 79.5 ps |
|  | QN rise slew | 201.9 ps | 103.6 ps |
|  | energy from D, rise and fall | 4.62 fJ | 38.11 fJ |
|  | energy from WL, rise and fall | 3.86 fJ | 38.25 fJ |
|  | D capacitance | 5.49 fF | 2.67 fF |
|  | WL capacitance | 1.95 fF | 2.84 fF |
|  | WLB capacitance | 1.44 fF | none |
|  | leakage | 81.1 pW | 334.2 pW |
| slow_1p08V_125C | D to QN falling | 258.1 ps | 368.2 ps |
|  | D to QN rising | 302.7 ps | 416.0 ps |
|  | WL to QN falling | 270.8 ps | 402.7 ps |
|  | WL to QN rising | 312.9 ps | 391.7 ps |
|  | QN fall slew | 224.0 ps | 131.1 ps |
|  | QN rise slew | 312.5 ps | 160.4 ps |
|  | energy from D, rise and fall | 3.76 fJ | 30.70 fJ |
|  | energy from WL, rise and fall | 2.63 fJ | 26.06 fJ |
|  | D capacitance | 5.51 fF | 2.59 fF |
|  | WL capacitance | 1.90 fF | 2.69 fF |
|  | WLB capacitance | 1.43 fF | none |
|  | leakage | 452.6 pW | 1678.8 pW |
| fast_1p32V_m40C | D to QN falling | 124.2 ps | 163.7 ps |
|  | D to QN rising | 143.4 ps | 182.6 ps |
|  | WL to QN falling | 124.5 ps | 179.9 ps |
|  | WL to QN rising | 141.5 ps | 174.3 ps |
|  | QN fall slew | 92.3 ps | 54.3 ps |
|  | QN rise slew | 129.8 ps | 66.7 ps |
|  | energy from D, rise and fall | 5.69 fJ | 47.25 fJ |
|  | energy from WL, rise and fall | 5.35 fJ | 50.21 fJ |
|  | D capacitance | 5.51 fF | 2.77 fF |
|  | WL capacitance | 2.01 fF | 2.95 fF |
|  | WLB capacitance | 1.47 fF | none |
|  | leakage | 162.1 pW | 681.9 pW |

## Setup, hold and pulse width

The setup is the least time from D to WL falling, both at 50%, at which the latch still stores the new value with its D to QN delay pushed out by less than 1%. The hold is the least time after WL falls at which D may move with the stored value kept and QN moving less than 10% of the supply. The pulse width is the shortest WL pulse, 50% to 50%, that writes with its WL to QN delay pushed out by less than 1%, the longer of writing 1 and writing 0. Each is a bisection of char/latch.py to 0.2 ps on the extracted netlist with 1 fF on the output. Ours are the Liberty entries (1,1), at 18.6 ps on both D and WL, the grid point nearest 96.6 ps, and the kit cell's come from the same searches on its netlist, so both follow one definition. The kit's own Liberty tables come from its own characterisation and are not compared here.

| Corner | Figure | urf_latch_1 | sg13g2_dlhq_1 |
|---|---|---|---|
| typ_1p20V_25C | setup, D rising | 51.9 ps | 104.7 ps |
|  | setup, D falling | 45.8 ps | 103.7 ps |
|  | hold, D rising | -29.8 ps | -90.7 ps |
|  | hold, D falling | -27.8 ps | -29.8 ps |
|  | WL pulse width | 57.6 ps | 119.2 ps |
| slow_1p08V_125C | setup, D rising | 77.6 ps | 169.2 ps |
|  | setup, D falling | 68.7 ps | 170.7 ps |
|  | hold, D rising | -43.1 ps | -143.7 ps |
|  | hold, D falling | -38.6 ps | -48.9 ps |
|  | WL pulse width | 84.5 ps | 197.2 ps |
| fast_1p32V_m40C | setup, D rising | 37.8 ps | 67.2 ps |
|  | setup, D falling | 34.5 ps | 67.8 ps |
|  | hold, D rising | -22.6 ps | -59.3 ps |
|  | hold, D falling | -21.8 ps | -21.5 ps |
|  | WL pulse width | 42.1 ps | 77.4 ps |

QN also drives the feedback inverter, so a load on QN slows the loop that must hold the new value once WL falls. The same searches with 23.4 fF on the output give the figures below. A setup_falling table has no load index, so our Liberty's setup and pulse width hold only for an output as lightly loaded as the searches', and STA is optimistic for a heavier load. The kit cell buffers its output from its storage loop, so its figures move less.

| Corner | Figure at 23.4 fF | urf_latch_1 | sg13g2_dlhq_1 |
|---|---|---|---|
| typ_1p20V_25C | setup, D rising | 127.4 ps | 108.9 ps |
|  | setup, D falling | 158.0 ps | 120.5 ps |
|  | WL pulse width | 164.1 ps | 135.7 ps |
| slow_1p08V_125C | setup, D rising | 211.1 ps | 175.7 ps |
|  | setup, D falling | 250.1 ps | 196.8 ps |
|  | WL pulse width | 258.1 ps | 222.6 ps |
| fast_1p32V_m40C | setup, D rising | 85.0 ps | 70.5 ps |
|  | setup, D falling | 101.9 ps | 79.0 ps |
|  | WL pulse width | 106.7 ps | 89.3 ps |

## Setup against WL slew

These are the setup entries of our Liberty at 18.6 ps on D (row 1), over every WL slew of the grid, the larger of the two D edges.

| Corner | WL slew 18.6 ps | WL slew 516.4 ps | WL slew 1263.0 ps | WL slew 2507.4 ps |
|---|---|---|---|---|
| typ_1p20V_25C | 51.9 ps | 443.4 ps | 1055.3 ps | 2075.3 ps |
| slow_1p08V_125C | 77.6 ps | 458.0 ps | 1065.9 ps | 2087.0 ps |
| fast_1p32V_m40C | 37.8 ps | 437.1 ps | 1044.7 ps | 2066.4 ps |

WL and WLB drive the write transmission gate directly, so the gate closes only when WL is close to VSS and WLB close to VDD, near the end of their ramps. A straight ramp takes 1/0.6 of its 20% to 80% slew, so the gate stays open for about 0.8 slews after WL has passed 50%, and the setup grows by about as much. The latch relies on the sharp edges of the word-line driver and must not be driven from a slow WL.

## Read disturb

Bench disturb writes a level into the latch, closes it and then turns on an urf_tgmux2_1 whose output rests at the opposite level on a capacitor, and bisects on that capacitor for the largest that QN holds against, with QN high and with QN low. It gives the lesser of the two (latch_disturb), and the same with mismatch (latch_disturb_mismatch). The search stops at 3,000 fF, so that figure means 3,000 fF or more. The specification bounds latch_disturb at 20 fF or more and latch_disturb_mismatch at 20 fF or more in each of its 30 samples.

| Corner | latch_disturb |
|---|---|
| typ_1p20V_25C | 44.0 fF |
| slow_1p08V_125C | 53.9 fF |
| fast_1p32V_m40C | 41.7 fF |

With mismatch, every sample must meet the bound.

| Row | Corner | Samples | Least | Greatest |
|---|---|---|---|---|
| latch_disturb_mismatch | typ_1p20V_25C | 30 | 38.5 fF | 51.1 fF |

## Layout

![urf_latch_1](urf_latch_1.png)

This page is generated by char/datasheet.py, and its figures come from the run of `make datasheet` on commit 4976376: our Liberty from char/characterise.py, the kit cell through the same decks, and the bench from `signoff sim signoff/urf_cells.toml disturb`.
