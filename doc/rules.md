# Metal1, Via1 and Metal2 rules

Our slices draw on three back-end layers. Metal1 carries the rails, the pieces over contacts, a strap for every signal net (two where the net takes a jumper) and the Via1 landings. Via1 sits only at the two ends of a jumper, and Metal2 holds nothing but the vertical jumpers on interior tracks. The tables below list every rule of the kit's KLayout DRC deck that names one of these layers, by the name that DRC reports, with the value that it applies, what the deck's code measures and whether our placement model holds it. Where the model holds a rule, its constraint groups are named, so a broken rule can be traced to its constraints.

The model reads every value by its key in the kit's rule file, sg13g2_tech_default.json (M1_b, Mn_a, V1_c1 and so on), in units of the file's grid key of 0.005 um. A key that the file lacks stops the build with the key's name. Note that the extra rule set has its values written into its code and reads no key. Its values agree with the keys today, but a changed rule file would reach the model and not that deck.

The Deck column says where DRC reports a rule:

- main, the main deck in every run, PRECHECK_DRC included
- full, the main deck, but left out under PRECHECK_DRC
- extra, the kit's extra (maximal) rule set, which has no PRECHECK_DRC switch
- density, the density deck, PRECHECK_DRC included
- density full, the density deck, but left out under PRECHECK_DRC
- antenna, the antenna deck, which runs only on request

For a cell, signoff's drc check runs the main deck without PRECHECK_DRC and the extra rule set, but neither the density deck nor the antenna deck. In the Model column, yes names the constraint groups, recipe means that the drawing recipe or a fixed dimension of the template meets the rule, and no means that the model has nothing for it.

## Metal1

| Rule | Value | What the deck checks | Deck | Model | How our slices meet it |
|---|---|---|---|---|---|
| M1.a | 0.16 um | Width of the merged Metal1 | main | yes, `strap_width_`, `strap1_width_` | The groups hold a strap's length. Every other dimension is fixed. An internal strap is M1_a thick, a pin's strap and a second strap are as tall as a landing (0.21 um), pieces and rail strips are Cnt_a (0.16 um) wide and the rails 0.44 um. The build stops if Cnt_a is less than M1_a, which would make the pieces too narrow. |
| M1.b (space) | 0.18 um | Space between Metal1 polygons, whatever their nets | main | yes, `metal1_space_`, `metal1_split_`, `metal1_edge_` | `metal1_space_` covers every pair of shapes on different nets, rails and landings included, and `metal1_split_` the shapes on the two straps of a net with a jumper. `metal1_edge_` keeps signal Metal1 0.09 um (half of M1_b) from both side edges, so abutting slices keep the space. Rail strips stand at least 0.18 um in, because their contacts keep the Activ margin (`act_edge_`). |
| M1.b (notch) | 0.18 um | The same check inside one polygon | main | yes, `metal1_notch_` | Two shapes of one net hung on one strap either join or keep M1_b apart where both stand out of the strap on the same side. Added for the review of other device widths. |
| M1.e | 0.22 um | Metal1 is sized by -0.15 um and back (half of M1_e_w), which keeps only parts wider than 0.30 um. Any Metal1 edge closer than 0.22 um to them over a projection of more than M1_e_cr (1.0 um) is flagged. | full | yes, `metal1_wide_` | Held between both rails and every horizontal strap, wherever the strap runs beside them for more than 1.0 um. The rails are the only Metal1 wider than 0.30 um over more than 1.0 um, which the same sizing confirms on both drawn slices. Added for the review of other device widths. |
| M1.f | 0.60 um | As M1.e, with M1_f_w (10 um) and a run of more than 10 um | full | no | Nothing in a slice is wider than the 0.44 um rails, and flipped rows share one rail. |
| M1.g | 0.20 um | Width at 45-degree edges longer than 0.5 um | full | no | Slices draw rectangles only. |
| M1.i | 0.22 um | Space to a 45-degree edge | full | no | As M1.g. |
| M1.c | 0.00 um | Any part of a Cont outside Metal1 | extra | yes, `piece_low_`, `piece_high_` | Every contact stack and poly contact has a contact-wide piece over it, and the tie contacts lie inside the rails. |
| M1.c1 | 0.05 um | Endcap. Every Cont must be a rectangle under Metal1 with 0.05 um of projected enclosure, and it passes when at most one side, or two opposite sides, fall short. | extra | yes, `piece_low_`, `piece_high_` | A piece reaches M1_c1 past its contacts at both ends and is flush at the sides. A tie contact has 0.14 um of rail above and below it. |
| M1.d | 0.09 um2 | Area of each merged Metal1 polygon | extra | yes, `metal1_area_`, `metal1_area1_` | Each strap of a net, with the pieces hung on it, meets M1_d. The rails are far larger. |
| M1.j | 35% | Global density of Metal1 with filler and without slits, over the prBoundary on 189/0, else over the layout's extent | density | no | A chip rule, which the block's fill must meet. Our prBoundary is on 189/4, as in the kit's cells, so the deck measures a lone slice over its extent, at 29.9% (urf_nand4_1) and 31.2% (urf_tgmux2_1). |
| M1.k | 60% | Largest global density, measured as for M1.j | density | no | A chip rule. Slices lie far below it. |
| M1Fil.h, M1Fil.k | 25%, 75% | Metal1 and filler coverage of every 800 by 800 um window | density | no | Chip rules, met by fill. |
| M1Fil.c | 0.42 um | Metal1 to Metal1:filler | main | no | Slices draw no filler. Fill added over a block must keep this space from their Metal1. |
| M1Fil.a2 | 5.00 um | Largest Metal1:filler box | full | no | Filler only. |
| M1Fil.a1, M1Fil.b, M1Fil.d | 1.00, 0.42, 1.00 um | Filler width, filler space, filler to TRANS | extra | no | Filler only. |
| Cnt.h | | Cont not covered by Metal1 | extra | yes, as M1.c | As M1.c. |
| CntB.h, CntB.h1 | 0.05 um (CntB.h1) | ContBar not covered by Metal1, and Metal1 enclosure of ContBar | extra, full | no | Slices draw only single 0.16 um square contacts, which the deck never takes for ContBar. |
| Pin.e | 0 um | Metal1:pin outside Metal1 | main | recipe | The drawing copies each Metal1 shape of a pin net onto Metal1:pin. |
| Slt.a.M1, Slt.b.M1, Slt.e.M1, Slt.f.M1, Slt.h1 | 0.30 to 20 um | Rules of Metal1:slit shapes | extra | no | Slices draw no slits. |
| Slt.c.M1 | 30 um | Metal1 wider than 30 um without a slit | extra | no | Nothing in a slice comes near. |
| Slt.e1_M1, Slt.i_M1 | 6% (Slt.i_M1) | Slits over MIM, and slit density in Metal1 plates over 35 um | full, density full | no | No slits, no MIM and no plates. |
| metal1_*_Offgrid | 5 nm | Every Metal1 purpose (drawing, pin, filler, slit and the others) on the 5 nm grid | main | yes, by construction | The model counts in grid units. |
| metal1_drw_Angle45, metal1_*_Acute | | Edges at 0, 45 or 90 degrees, and no corner under 87 degrees | main | recipe | Rectangles only. |
| Seal.a_Metal1, Seal.b_metal1, Seal.f.Metal1, Pad.fR_M1 | | Seal ring metal, and exit metal of pads | extra, full | no | Slices hold no seal ring and no pad. |
| Ant.b_Metal1, Ant.e_Metal1 | 200, 20000 | Metal1 area over the connected gate area, without and with a diode | antenna | no | Both drawn slices pass the antenna deck. Long wires are the block's to check. |

## Via1

| Rule | Value | What the deck checks | Deck | Model | How our slices meet it |
|---|---|---|---|---|---|
| V1.a | 0.19 um | Each Via1 box exactly 0.19 um on both sides | main | recipe | Every via is drawn V1_a square. |
| V1.b | 0.22 um | Space between vias | main | yes, `jumper_*_via_space`, `jumper_*_apart_` | The two vias of a jumper keep V1_b. Vias of two jumpers stand on distinct tracks at least 0.48 um apart, which leaves at least 0.29 um. |
| V1.b1 | 0.29 um | Space inside Via1 arrays of more than 3 by 3 | extra | no | Single vias only. |
| V1.c | 0.01 um | Metal1 enclosure of Via1 | full | yes, `landing_`, `jumper_*_landing_` | A landing is V1_a + 2 V1_c (0.21 um) across the strap and V1_a + 2 V1_c1 (0.29 um) along it. `landing_` keeps one inside a pin's strap for the router's via, and `jumper_*_landing_` keeps the drawn landings inside the straps of a jumper. |
| V1.c1 | 0.05 um | Endcap. A 0.19 um square via must be under Metal1 with 0.01 um all round and 0.05 um of projected enclosure on two opposite sides. | extra | yes, as V1.c | The 0.05 um lies along the strap. |
| via1_drw_Offgrid, via1_drw_Angle90, via1_drw_Acute | 5 nm | Grid, orthogonal edges and corners | main | yes, by construction | As for Metal1. |
| Ant.d_Via1, Ant.f_Via1 | 20, 500 | Via1 area over the connected gate area, without and with a diode | antenna | no | Both drawn slices pass. |
| Seal.c1.Via1, Seal.d.Via1 | | Via1 ring of the seal ring | extra | no | No seal ring. |
| Slt.h1, Slt.h2.M2 | 0.30 um | Metal1 and Metal2 slits to Via1 | extra | no | No slits. |

## Metal2

| Rule | Value | What the deck checks | Deck | Model | How our slices meet it |
|---|---|---|---|---|---|
| M2.a | 0.20 um | Width | main | recipe | A jumper is Mn_a wide and at least 0.72 um long (M2.d). |
| M2.b | 0.21 um | Space or notch | main | yes, `jumper_*_apart_`, `jumper_inside_`, `range_jumper_y0_`, `range_jumper_y1_` | Jumpers on distinct tracks leave at least 0.28 um. No jumper takes an edge track, so each stands 0.38 um from a side edge, and its ends keep half of Mn_b from the row edges. A jumper is one rectangle, with no notch. |
| M2.c | 0.005 um | Metal2 enclosure of Via1 | extra | yes, checked when the rules are read | A jumper is Mn_a wide and its vias V1_a, so each side keeps (Mn_a - V1_a) / 2, exactly 0.005 um with these keys. The build stops unless that is at least Mn_c. |
| M2.c1 | 0.05 um | Endcap, as V1.c1 but on Metal2 | extra | yes, `jumper_*_end_low_`, `jumper_*_end_high_` | The rule file has no key for it, so the model takes Vn_c1 (the Metal2 endcap of Via2, 0.05 um), the value that the extra deck gives M2.c1. |
| M2.d | 0.144 um2 | Area of each Metal2 polygon | extra | yes, `jumper_*_area` | The jumper's least length comes from key Mn_d. |
| M2.e | 0.24 um | As M1.e, with Mn_e_w (0.39 um) and a run of more than 1.0 um | full | no | Jumpers are 0.20 um wide and are the only Metal2 in a slice. |
| M2.f | 0.60 um | As M1.f | full | no | As M2.e. |
| M2.g, M2.i | 0.24 um | Width and space at 45-degree edges | full | no | Rectangles only. |
| M2.j, M2.k | 35%, 60% | Global Metal2 density, measured as for M1.j | density | no | Chip rules. Jumpers alone can't meet M2.j (4.8% of urf_tgmux2_1's extent). |
| M2Fil.h, M2Fil.k | 25%, 75% | Metal2 and filler coverage of every 800 by 800 um window | density | no | Chip rules, met by fill. |
| M2Fil.c | 0.42 um | Metal2 to Metal2:filler | main | no | As M1Fil.c. |
| M2Fil.a2, M2Fil.a1, M2Fil.b, M2Fil.d | 5.00, 1.00, 0.42, 1.00 um | Filler box, width, space, and filler to TRANS | full, extra | no | Filler only. |
| Pin.f_M2 | 0 um | Metal2:pin outside Metal2 | main | no | Pins are Metal1 only, and no Metal2:pin is drawn. |
| Slt.a.M2, Slt.b.M2, Slt.c.M2, Slt.e.M2, Slt.f.M2, Slt.e1_M2, Slt.i_M2 | | Rules of Metal2:slit shapes, and Metal2 wider than 30 um | extra, full, density full | no | No slits, and nothing near 30 um wide. |
| metal2_*_Offgrid, metal2_drw_Angle45, metal2_*_Acute | 5 nm | Grid, edge angles and corners | main | yes, by construction | As for Metal1. |
| Seal.a_Metal2, Seal.b_metal2, Seal.f.Metal2, Pad.fR_M2 | | Seal ring metal, and exit metal of pads | extra, full | no | No seal ring and no pad. |
| Ant.b_Metal2, Ant.e_Metal2 | 200, 20000 | Metal1 and Metal2 area over the connected gate area, without and with a diode | antenna | no | Both drawn slices pass. |

No rule of the deck reads the Metal1 or Metal2 text purposes, so the labels that we put on Metal1:text are not checked by DRC.

The densities and antenna results above come from the kit's own runner, run on urf_nand4_1 and urf_tgmux2_1 as `make` draws them at 48265f4, with its main, extra, density and antenna decks. On both slices it reported only global densities (M1.j to M5.j, TM1.c, TM2.c and GFil.g), which are the chip's, as the rows above say, and no antenna rule.
