# integrator1 layout: charge margin at slow

On the extracted integrator1 of commit 90c0d66, `signoff run signoff/integrator1.toml` gives a charge margin of 4.11 ns at tt and 5.18 ns at fast but 1.04 ns at slow, against 1.5 ns. The schematic with the estimated wire loads gives 4.82 ns at tt and 3.12 ns at slow, so the layout loses 0.7 ns at tt and 2.1 ns at slow.

About half of the loss is in the kit's own cells. The same schematic deck with the drawn integrator's hd cells replaced by the netlists extracted from their kit layouts gives 4.17 ns at tt and 2.07 ns at slow. The three clkdlybuf4s50_1 of the preset chain take 0.4 ns (tt) and 0.6 ns (slow) longer from p2 to phd, and the schematic's kit netlists carry no junction or wire capacitance at all. Against that floor the wiring costs 0.01 ns at tt and 0.97 ns at slow: p2 to phd 0.18 ns, a slower charge 0.45 ns, and the crossing to sz 0.27 ns more.

Partly fixed. Contacting the MIM top plates along a bar (mim-top-plate-wiring), moving the vx trunk away from outa, putting outa and outb on metal1 and metal2, and placing the detector's nand2 and inv4 over its second stage took the tt margin of the models configuration from 4.06 ns to 4.15 ns (`signoff sim signoff/pinsig.toml int1_step`). At slow the changes after the one to outa and outb moved it only from 1.04 ns to 1.10 ns. The detector's nets remain the largest lever (0.5 ns at slow when their wiring capacitance is removed from the netlist), and most of their capacitance now lies between the strips of their own transistors. The circuit sizes are left as they are, and the row stands in signoff/pending.
