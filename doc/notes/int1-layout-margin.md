# integrator1 layout: charge margin at slow

On the extracted integrator1 of commit 90c0d66, `signoff run signoff/integrator1.toml` gives a charge margin of 4.11 ns at tt and 5.18 ns at fast but 1.04 ns at slow, against 1.5 ns. The schematic with the estimated wire loads gives 4.82 ns at tt and 3.12 ns at slow, so the layout loses 0.7 ns at tt and 2.1 ns at slow.

About half of the loss is in the kit's own cells. The same schematic deck with the drawn integrator's hd cells replaced by the netlists extracted from their kit layouts gives 4.17 ns at tt and 2.07 ns at slow. The three clkdlybuf4s50_1 of the preset chain take 0.4 ns (tt) and 0.6 ns (slow) longer from p2 to phd, and the schematic's kit netlists carry no junction or wire capacitance at all. Against that floor the wiring costs 0.01 ns at tt and 0.97 ns at slow: p2 to phd 0.18 ns, a slower charge 0.45 ns, and the crossing to sz 0.27 ns more.

Partly fixed. Contacting the MIM top plates along a bar (mim-top-plate-wiring), moving the vx trunk away from outa, putting outa and outb on metal1 and metal2, and placing the detector's nand2 and inv4 over its second stage took the tt margin of the models configuration from 4.06 ns to 4.15 ns (`signoff sim signoff/pinsig.toml int1_step`). At slow the changes after the one to outa and outb moved it only from 1.04 ns to 1.10 ns. The detector's nets remain the largest lever (0.5 ns at slow when their wiring capacitance is removed from the netlist), and most of their capacitance now lies between the strips of their own transistors. The circuit sizes are left as they are, and the row stands in signoff/pending.

Circuit fix. Two changes recover the slow margin in the circuit rather than in the wiring: the last cell of int_ctrl's delay chain is a clkdlybuf4s25_1 instead of a clkdlybuf4s50_1, which shortens the preset and starts the charge earlier, and the tail-bias diode MPb of the charge source goes from 16/1 to 12/1, which raises the tail from 100 to 133 uA. At slow the preset pulled u1 to within 65 mV of ground 0.6 ns after it rose and vx1 settled after the DAC switch about 1.0 ns after it rose, against a preset of 1.4 ns. On the schematic without wire loads (int1_step, `bench/run_corner.py`, commit 0a32d33 and scratch copies of it with the changes):

| Variant | Margin slow (ns) | Slope ratio slow |
|---|---|---|
| as drawn in 90c0d66, sizes of b6b0f19 | 3.58 | 2.16 |
| s25 last delay cell | 3.99 | 2.31 |
| s15 last delay cell | 4.12 | 2.13 |
| MPb 12/1 | 4.17 | 2.65 |
| s25 and MPb 12/1 (taken) | 4.54 | 2.52 |

With both changes the schematic gives 6.10 ns at tt and 6.64 ns at fast, and the modulator's function figure stays inside its row at the inputs that were tightest before: 0.014 FS at tt and 0.8, 0.037 FS at slow and 0.8, and 0.028 FS at fast and -0.8, with 1.61 mW at tt and 0.8 (`bench/run_corner.py bench/modulator.sp` with xin set in the deck, meas/modulator.py). The steeper slope ratio at slow is the cost, and it shows in the linearity and wakeup rows, which stand open.
