# Layout of integrator1

integrator1 is drawn by one Magic Tcl script, layout/integrator1.tcl, with its drawing procedures in layout/draw.tcl. `make layout-gds` runs it in batch and writes build/layout/integrator1.gds. The script draws every transistor from the size table at its top, places the kit's hd cells as instances, and wires each net by explicit shapes. No router or generator from outside the kit is used. The cell is 6,110 um2.

![integrator1](layout_integrator1.png)

## Floorplan

From the top down the cell holds:
- the capacitor array, five by three 250 fF MIM units (62 um x 40 um)
- the transfer-side switches of sampler1 and the reset and preset switches of int_ctrl, each NMOS with its PMOS beside it, source bars towards the array
- one row of hd cells, each under the switch or gate it drives, with a tap cell at least every 14 um
- the detector loads and its second stage, MN1b, and the charge source's mirrors and kill switches
- the detector pair beside the M4/M4b row
- the tails of the detector and the source, over the bottom vdd rail

vx is the top plate of both Cf1 units and reaches the rest of the cell by two metal4 spines down the gaps beside Cs1. The spines are joined under the array. Cf1b's spine lands straight on M4's gate, and Cf1a's collects the S switches and the vx reset switch on its way down to a short metal3 trunk under the detector pair. Cs1's top plate comes down a third spine to the S switches and the top-plate switch, and its bottom plate goes straight down under its dummy to the input and DAC switches. The sampler's switch drivers sit under their switches, so p1b, p1d, p1db, dp and dn need no more than a few microns. The detector's nand2 and inv4 sit over its second stage, which keeps cmp to 4 um, and above the S switch that sz drives.

The trip reference, four high-resistance poly units of 3 um in series, lies in the free area left of the switch row. Its vcmx end joins the vcmx track of the switch row, its tap (vtrip) drops to MPi2's gates on metal4, and vmid reaches its far end from the u1 reset switch on metal5, which passes over the metal4 spines. In the detector, outa stays on metal1 and outb on metal2 between the loads and the pair, and cmp and mir are kept apart by the ib line. In the charge source, cs and the tail are short metal1 joins down the middle of the row, ndb rises from M4b's drain bar to MN1b above it, and pg and nd run on metal3 over the mirror row.

## Matching structures

| Structure | Arrangement |
|---|---|
| Cs1, Cf1 | One array of 15 units of 11 um x 11 um. The middle row is Cf1a, Cs1, Cf1b (common centroid), and 12 dummies surround it with both plates on vss. Every unit has the same bottom-plate tab and top-plate contact bar. |
| Detector pair | MPi1 (vx) and MPi2 (vtrip) as four islands A B B A, each two fingers round its own drain, in their own n-well on the tail. |
| Trip reference | Four units of the same 0.35 um x 3 um poly resistor side by side at one pitch, so the tap sits at a quarter of the string whatever the sheet resistance. |
| M4, M4b | One row of 66 fingers of 10 um on one source strip (cs). M4's two fingers share their drain in the middle of the row and M4b's 64 fingers lie 32 on either side. M4b's gate bar runs under the row, strapped in local interconnect. |

## Sizes drawn

Every W and L is that of the schematic. The finger counts differ where a row height had to be kept:

| Device | Schematic nf | Drawn nf |
|---|---|---|
| sampler1 MPin, MPt | 1 | 2 |
| sampler1 MPrp | 4 | 16 |
| int_ctrl MNru | 1 | 2 |
| int_ctrl MPru | 1 | 4 |
| zcd MPs | 4 | 8 |
| isrc M4 | 4 | 2 |
| isrc M4b | 128 | 64 |

M4 and M4b are drawn with 10 um fingers against 5 um in the schematic. The slow int1_step deck of the schematic with the drawn integrator's hd cells extracted gives 2.07 ns with either finger width, so the split is unchanged.

The resized MPrp (W=40), MNrn (W=12), MN1 (4/0.3) and MN2 (8/0.3) are drawn on commit 487d330, with MPrp in 16 fingers of 2.5 um, so the switch row keeps its height and the switches right of MPrp move up to 8.4 um towards the right edge, while MN1b moves 0.45 um left. `signoff run signoff/integrator1.toml` on that commit passes DRC and LVS and gives 6,109.5 um2, 811.3 fF of wiring and a charge margin of 4.42 ns at tt, 1.66 ns at slow and 5.37 ns at fast. Against the pex extraction of commit 0a32d33, no net of vx, the S switches or the detector gains wiring capacitance (sp loses 0.15 fF, the others move by less than 0.05 fF).

## Figures

The sign-off figures are from `signoff run signoff/integrator1.toml` in the clean-clone run of .ci/run on commit 1bc5da1, where every kit cell in the bench is simulated from its own extracted layout. That run ended SIGNOFF PASS.

| Figure | Value |
|---|---|
| Area | 6,109.5 um2 |
| Wiring | 823.3 fF |
| DRC | no violation in the kit's KLayout deck or Magic's full rules |
| LVS | match, 198 devices and 19 ports |
| Dropped-via fault | caught by LVS |

| int1_step on the extracted integrator1 | tt | slow | fast |
|---|---|---|---|
| charge_margin_ns (at least 1.5) | 4.45 | 2.31 | 5.20 |

The circuit was changed three times after it was first drawn, and the layout followed each time: a shorter preset and a stronger tail for the slow margin (note int1-layout-margin), a lower output mirror gain and an earlier detector trip for the offset that the drawn detector added (note function-extracted-offset), and the trip reference with a wider S switch for the hot crossings at low supply (note crossing-hot-offset). The trip reference and the wider switch fit inside the old outline, so the area did not change. The modulator, linearity and wakeup figures on the extracted integrator1 are in the README.

## Where the margin goes

The figures in this section are from the first drawn version (commit 90c0d66, with the sizes of that time), and they show why the circuit was changed. On that version `signoff run signoff/integrator1.toml` gave a charge margin of 4.11 ns at tt, 1.04 ns at slow and 5.18 ns at fast, against 4.82 and 3.12 ns for the schematic with its estimated wire loads.

The tables give the times of the longest transfer after p2 rises, in ns. The decks are those of that version's runs, rerun in ngspice with more nodes saved. The kit floor is the schematic deck with the estimated loads in which the drawn integrator's hd cells are replaced by the netlists that signoff extracted from their kit layouts.

| tt | Schematic | Kit floor | Extracted |
|---|---|---|---|
| phd rises | 1.37 | 1.76 | 1.88 |
| e rises | 1.59 | 2.05 | 2.20 |
| Vx1 crosses vcmx | 4.15 | 4.71 | 4.55 |
| sz falls | 4.48 | 5.06 | 5.07 |
| e falls | 4.68 | 5.33 | 5.34 |
| Charge margin | 4.82 | 4.17 | 4.16 |

| slow | Schematic | Kit floor | Extracted |
|---|---|---|---|
| phd rises | 1.87 | 2.47 | 2.65 |
| e rises | 2.17 | 2.88 | 3.12 |
| Vx1 crosses vcmx | 5.48 | 6.39 | 7.08 |
| sz falls | 6.09 | 7.05 | 8.01 |
| e falls | 6.38 | 7.42 | 8.40 |
| Charge margin | 3.12 | 2.07 | 1.10 |

At tt the kit layouts of the hd cells cost 0.65 ns, 0.4 ns of it in the three delay cells from p2 to phd, and the wiring costs almost nothing more. At slow the hd cells cost 1.05 ns and the wiring another 0.97 ns. Of the latter, 0.19 ns is p2 to phd, 0.45 ns is a slower charge, and the detector takes 0.27 ns longer from the crossing to sz. Removing the wiring capacitance of single groups of nets from the extracted netlist of commit 97668e6 in the slow deck moves the margin by 0.50 ns for the detector's nets (0.31 ns of it cmp and mir, 0.12 ns outa and outb), 0.21 ns for the control nets, 0.18 ns for u1 and nothing for the source's inner nets. Most of what is left on cmp and mir is the coupling between the strips of their own transistors.
