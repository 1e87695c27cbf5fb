# isrc: non-linear charge source

## Principle

In the transfer phase the preset pulls the integrator output u to ground, which drops vx well below vcmx. The charge source then drives u up through Cf until vx is back at vcmx and the detector output z falls. Its current is large far below the crossing and small near it, so large steps are fast and every transfer arrives at the crossing at nearly the same slope.

The current comes from a PMOS pair on one tail. M4 has its gate on vx, and M4b has its gate on vcmx and 32 times the width. Far below the crossing M4 takes the whole tail. At vx = vcmx the split is set by the width ratio alone, so M4 carries I_t/33 whatever the thresholds. M4's drain current is mirrored twice (NMOS, then PMOS) to the output pair M5 and M5c, which drives u.

- The tail runs from the start of the phase (p, the preset) to the end of the charge (e). The pair and the NMOS mirror have settled at the preset level of vx when e releases the output, so a short transfer does not end on a mirror that is still starting.
- The output stays off during the preset (MPe holds pg at vdd until e rises). A source running against the preset switch held u well above ground.
- MPf keeps a standing current in the NMOS mirror. The mirror node never runs at the weak-inversion current of M4 near the crossing, and the output never falls below about 20 uA while e is high, however far past vcmx the detector trips.
- The output mirror is self-cascoded on each side: an lvt device with its gate on pg sits under each standard-Vt device, so the Vt difference holds M5 at about 0.3 V of Vsd whatever u does, and MP1 sees the same. There is no bias line, and at the start of a long step the low pg opens M5c as far as M5.
- M4's gate is never switched. A gate switched between vdd and vx would pump charge onto the virtual ground every cycle.
- The stop path is z alone. MPz pulls pg to vdd, with no logic gate in series.

Both integrators use this cell on their own 10 uA bias line. The block contains no feedback loop and no self-biased circuit (the self-cascodes are plain stacks on the mirror's own gate), so it has no stability or start-up case of its own.

## Ports

| Port | Direction | Description |
|---|---|---|
| out | output | integrator output u, 0 V after the preset, up to 1.29 V |
| vx | input | virtual ground, M4's gate |
| vcmx | input | 0.85 V reference, M4b's gate |
| e | input | charge enable from the control logic, high while charging |
| p | input | preset pulse from the control logic, starts the tail |
| z | input | detector buffer output, falls at the crossing and stops M5 |
| ib | inout | 10 uA sunk by the bias block, pulled to vdd in sleep |
| vdd, vss | supply | 1.71 to 1.89 V |

The input p is new in this cut. It is int_ctrl's preset output (the node sp inside each integrator), which already drives the sampler's S switches, so the integrator's ports do not change.

## Sizes

| Device | Size (W/L in um) | Reason |
|---|---|---|
| MPb, MPt | pfet_01v8 12/1 (2 fingers), 160/1 (20 fingers) | I_t = 13 ib = 133 uA |
| MPs | pfet_01v8 24/0.25 (4 fingers) | tail switch, L = 0.25 for low leakage between transfers |
| x1 | sky130_fd_sc_hd nor2_2 | eb = not (e or p) |
| M4, M4b | pfet_01v8_lvt 20/0.35 (4 fingers), 640/0.35 (128 fingers) | split 1:32, M4 near weak inversion over the last 100 mV |
| MPf | pfet_01v8 4/1 | standing current, about 5 uA |
| MN1, MN2, MN1b | nfet_01v8 4/0.3, 8/0.3 (2 fingers), 64/0.15 (32 fingers) | NMOS gain 2, at L = 0.3 for matching (note isrc-mirror-mismatch) |
| MP1, MP1c | pfet_01v8 8/0.15 (2 fingers), pfet_01v8_lvt 4/0.5 | mirror input, self-cascoded |
| M5, M5c | pfet_01v8 12/0.15 (4 fingers), pfet_01v8_lvt 6/0.5 (2 fingers) | PMOS gain 1.5, self-cascoded output (note function-extracted-offset) |
| MPz | pfet_01v8 8/0.15 (2 fingers) | kill switch on z |
| MPe | pfet_01v8 4/0.15 | holds the output off until e rises |

The detector compares vx with a trip reference 25 mV below vcmx, set by four equal poly units from vcmx to vmid in each integrator, and its MPi2 (17.2/0.35 against 16/0.35 for MPi1) adds about 10 mV. It therefore flips before vx reaches vcmx, which takes up most of the overshoot of the stop delay (note crossing-hot-offset).

## Design of the approach

The numbers below are for the slow corner (ss, 1.71 V, -40 C) unless stated, from the schematic.

Capacitance. The source sees u1 with Cs2, its switches and wire (about 165 fF) and, through Cf1 = 500 fF, vx with Cs1 = 250 fF and about 75 fF of parasitic. Referred to vx this is about 600 fF, so 20 uA moves vx at 33 mV/ns and u1 at 55 mV/ns.

Time to the crossing. A quasi-static estimate integrates 600 fF / I(vx) from the preset level (0.76 V below vcmx for the full-scale step to 1.29 V) to vcmx, with I(vx) from a DC sweep of the block. The pair in weak inversion doubles its current every 30 to 40 mV (the lvt device's subthreshold slope at L = 0.35 is 26 to 40 mV per doubling over the corners), so the last 50 mV take about 1 ns at 20 uA. The first cut, with a 1:57 split and 10 uA at the crossing, needed over 5 ns quasi-statically at slow and only reached the crossing in time at typical because its mirrors lagged. This cut needs about 3 ns at slow, and the full-scale step crosses 3.5 ns after e rises.

Mirror time constants at the crossing current (C/gm, by estimate):

| Node | Current at the crossing | C | gm | tau |
|---|---|---|---|---|
| nd | 5 uA standing + 3 uA from M4 | 20 fF | 150 uS | 0.13 ns |
| pg | 16 uA | 60 fF | 250 uS | 0.24 ns |
| oc | 30 uA | 20 fF | 500 uS | 0.04 ns |

The standing current sets nd's time constant. Without it nd carried 1.4 uA at the crossing and settled in the order of a nanosecond.

Headroom at 1.71 V and u = 1.29 V. The self-cascode leaves vdd - oc = 0.28 to 0.32 V for M5 at the crossing current and 0.10 to 0.14 V for M5c, which is just enough for M5c in weak inversion. The tail had 0.26 V (MPt at 100 uA, W/L = 160) at slow, measured at vx = vcmx, before MPb went to 12/1 for the drawn integrator's margin (note int1-layout-margin).

Current at the detector's trip point. The detector flips about 10 mV below vcmx nominally, and its offset and the pair's move that point by several millivolts either way. Past vcmx the pair's share falls by half every 30 to 40 mV, so without the standing current a detector that trips late waits on a source that is dying away: with the same sizes and no MPf, 4 of the 10 fixed-seed samples at slow missed the margin (-0.56 to 2.50 ns, charge-end sigma 0.91 ns), and 2 still missed with 2.4 uA standing (1.34 to 3.60 ns). With 5 uA the output stays above 20 uA past the crossing, so a late trip costs its offset over a slope that no longer falls, and the worst sample keeps 1.81 ns (charge-end sigma 0.67 ns).

Charge budget at slow. The step starts 2.2 ns after p2 rises (clock buffers and the 1.6 ns preset), crosses about 3.0 ns after e rises, and e falls 1.0 ns after the crossing through the detector and int_ctrl's and4. That leaves 3.34 ns before p2 falls, against 1.5 ns locked, and 1.8 ns above the row for mismatch. The ten fixed-seed samples give 2.66 to 4.01 ns. With the NMOS mirror at minimum length they gave 1.07 to 3.80 ns, because its pair's threshold spread (7.5 mV) moved the crossing current by up to a third.

## Static figures

From bench/blocks/isrc_static.sp (`python3 bench/run_corner.py bench/blocks/isrc_static.sp CORNER --out build/blocks/isrc_static/CORNER`, commit b6b0f19, with MPb at 16/1 and M5 at 16/0.15):

| Figure | tt | slow | fast |
|---|---|---|---|
| Output at vx = vcmx, u = 0.75 V (uA) | 25.7 | 23.3 | 28.2 |
| Spread of that current from u = 0.25 V to 1.25 V (%) | 6.2 | 5.7 | 7.6 |
| Output at vx = 0.1 V (uA) | 349 | 312 | 355 |
| Largest load of the block on vx (fF) | 42 | 24 | 50 |
| Idle current with e low (uA, the 10 uA bias line included) | 20.8 | 20.6 | 21.1 |
| Sleep current (nA) | 0.065 | 0.042 | 7.0 |

The same deck on the current sizes is recorded in doc/blocks.md.

## Slope at the crossing

int1_step prints the slope of u1 over 100 ps centred where vx first rises through vcmx, for the full-scale step to the top of the u1 range (longest transfer) and for the full-scale step to the bottom (shortest). `signoff run signoff/pinsig.toml` on commit b6b0f19 (MPb at 16/1, M5 at 16/0.15, MPi2 at 18/0.35, three s50 delay cells in int_ctrl), schematic:

| Corner | Longest (mV/ns) | Shortest (mV/ns) | Ratio | Charge margin (ns) | u1 at the top and bottom (V) |
|---|---|---|---|---|---|
| tt | 132 | 167 | 1.26 | 5.34 | 1.34, 0.27 |
| slow | 70 | 149 | 2.12 | 3.34 | 1.30, 0.27 |
| fast | 258 | 215 | 0.83 | 6.06 | 1.44, 0.32 |

On the drawn and extracted integrator1, with MPb 12/1, the output mirror at gain 1.5 and the shorter preset (clean-clone run of .ci/run on commit dbd319c):

| Corner | Longest (mV/ns) | Shortest (mV/ns) | Ratio | Charge margin (ns) | u1 at the top and bottom (V) |
|---|---|---|---|---|---|
| tt | 121 | 153 | 1.27 | 4.59 | 1.32, 0.27 |
| slow | 63 | 106 | 1.67 | 2.16 | 1.31, 0.29 |
| fast | 196 | 206 | 1.05 | 5.39 | 1.38, 0.30 |

The first cut gave 47 and 268 mV/ns at typical, a ratio of 5.7. The source rework (commit ae0cbb2) gave ratios of 1.09 at tt, 1.33 at slow and 0.94 at fast, but at slow its shortest transfer ended at 0.39 V, because one p1 of reset did not bring u1 back to vmid. With the reset switches that settle within one p1 and the NMOS mirror still at minimum length (commit 619954c), slow gave 64 and 141 mV/ns, a ratio of 2.18.

The slope at the crossing is still three to seven times what the static current gives (about 40 mV/ns at typical). The mirrors lag the falling input current over the approach, and the lag is larger at fast, where the approach is quicker.

## Integrator and modulator figures

`signoff run signoff/pinsig.toml` on commit b6b0f19 (MPb at 16/1, M5 at 16/0.15, MPi2 at 18/0.35, three s50 delay cells in int_ctrl), schematic:

| Row | Bench, figure | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| charge_margin | int1_step, charge_margin_ns | at least 1.5 | 5.34 | 3.34 | 6.06 |
| charge_margin_mismatch | int1_step, 10 fixed seeds | at least 1.5 | | 2.66 to 4.01 | |
| linearity | int1_linearity, inl_pct | at most 0.1 | 0.54 | 0.73 | 0.67 |
| offset | int1_linearity, offset_mv | reported | 0.1 | -11.3 | 9.4 |
| function | modulator, dc_error, five inputs | at most 0.05 | 0.0013 to 0.0102 | 0.025 to 0.028 | 0.010 to 0.020 |
| int2_memory | modulator, int2_step_error, five inputs | at most 0.05 | 0.0021 to 0.0036 | 0.0024 to 0.0044 | 0.0043 to 0.0053 |
| active_power | modulator, power_mw, five inputs | at most 2 | 1.65 to 1.68 | | |
| wakeup | wakeup, step_error_pct | at most 1 | 0.45 | 1.53 | 0.30 |

The linearity and wakeup rows read held values of u1, and both show how the stop error spreads from step to step (note int1-linearity-open). The offset is what is left of Vx1's overshoot at the S edge less the 20 mV by which Cs1's charge lags Vx1 through the S switch (note sampler1-dac-lag).
