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
| MPb, MPt | pfet_01v8 16/1 (2 fingers), 160/1 (20 fingers) | I_t = 10 ib = 100 uA |
| MPs | pfet_01v8 24/0.25 (4 fingers) | tail switch, L = 0.25 for low leakage between transfers |
| x1 | sky130_fd_sc_hd nor2_2 | eb = not (e or p) |
| M4, M4b | pfet_01v8_lvt 20/0.35 (4 fingers), 640/0.35 (128 fingers) | split 1:32, M4 near weak inversion over the last 100 mV |
| MPf | pfet_01v8 4/1 | standing current, about 5 uA |
| MN1, MN2, MN1b | nfet_01v8 2/0.15, 4/0.15 (2 fingers), 64/0.15 (32 fingers) | NMOS gain 2, small nodes |
| MP1, MP1c | pfet_01v8 8/0.15 (2 fingers), pfet_01v8_lvt 4/0.5 | mirror input, self-cascoded |
| M5, M5c | pfet_01v8 16/0.15 (4 fingers), pfet_01v8_lvt 8/0.5 (2 fingers) | PMOS gain 2, self-cascoded output |
| MPz | pfet_01v8 8/0.15 (2 fingers) | kill switch on z |
| MPe | pfet_01v8 4/0.15 | holds the output off until e rises |

The first detector's MPi2 (vcmx side) is 18/0.35 against 16/0.35 for MPi1, so the detector flips about 10 mV before vx reaches vcmx. That takes up most of the overshoot of the stop delay (note zcd-early-trip).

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

Headroom at 1.71 V and u = 1.29 V. The self-cascode leaves vdd - oc = 0.28 to 0.32 V for M5 at the crossing current and 0.10 to 0.14 V for M5c, which is just enough for M5c in weak inversion. The tail has 0.26 V (MPt at 100 uA, W/L = 160) at slow, measured at vx = vcmx.

Current at the detector's trip point. The detector flips about 10 mV below vcmx nominally, and its offset and the pair's move that point by several millivolts either way. Past vcmx the pair's share falls by half every 30 to 40 mV, so without the standing current a detector that trips late waits on a source that is dying away: with the same sizes and no MPf, 4 of the 10 fixed-seed samples at slow missed the margin (-0.56 to 2.50 ns, charge-end sigma 0.91 ns), and 2 still missed with 2.4 uA standing (1.34 to 3.60 ns). With 5 uA the output stays above 20 uA past the crossing, so a late trip costs its offset over a slope that no longer falls, and the worst sample keeps 1.81 ns (charge-end sigma 0.67 ns).

Charge budget at slow. The step starts 2.2 ns after p2 rises (clock buffers and the 1.6 ns preset), crosses 3.5 ns after e rises, and e falls 1.0 ns after the crossing through the detector and int_ctrl's and4. That leaves 2.78 ns before p2 falls, against 1.5 ns locked, and 1.3 ns above the row for mismatch. The ten fixed-seed samples give 1.81 to 3.80 ns.

## Static figures

From bench/blocks/isrc_static.sp (`python3 bench/run_corner.py bench/blocks/isrc_static.sp CORNER --out build/blocks/isrc_static/CORNER`, commit of this document):

| Figure | tt | slow | fast |
|---|---|---|---|
| Output at vx = vcmx, u = 0.75 V (uA) | 29.1 | 22.6 | 36.6 |
| Spread of that current from u = 0.25 V to 1.25 V (%) | 6.4 | 5.7 | 8.6 |
| Output at vx = 0.1 V (uA) | 308 | 270 | 316 |
| Largest load of the block on vx (fF) | 46 | 33 | 52 |
| Idle current with e low (uA, the 10 uA bias line included) | 25.5 | 24.9 | 26.6 |
| Sleep current (nA) | 0.15 | 0.08 | 7.4 |

## Slope at the crossing

int1_step prints the slope of u1 over 100 ps centred where vx first rises through vcmx, for the full-scale step to the top of the u1 range (longest transfer) and for the full-scale step to the bottom (shortest). `signoff sim signoff/pinsig.toml int1_step --corner CORNER --samples 0` on the schematic:

| Corner | Longest (mV/ns) | Shortest (mV/ns) | Ratio | Charge margin (ns) |
|---|---|---|---|---|
| tt | 152 | 165 | 1.09 | 4.93 |
| slow | 64 | 86 | 1.33 | 2.78 |
| fast | 250 | 235 | 0.94 | 5.75 |

The first cut gave 47 and 268 mV/ns at typical, a ratio of 5.7. At slow the shortest transfer of this bench ends at 0.39 V rather than 0.25 V, because one p1 of reset does not bring u1 back to vmid there (int_ctrl's reset switches are minimum size), so it is somewhat shorter than the bench intends.

The slope at the crossing is still three to seven times what the static current gives (about 40 mV/ns at typical). The mirrors lag the falling input current over the approach, and the lag is larger at fast, where the approach is quicker. The lag is nearly the same for long and short transfers because every transfer starts from a settled pair and NMOS mirror.

## Integrator and modulator figures

`signoff sim signoff/pinsig.toml BENCH --corner CORNER` on commit ae0cbb2, schematic. The modulator was run at all five inputs at slow, at -0.8 and 0.8 at fast and at 0.8 at typical; the other inputs were not run on this cut.

| Row | Bench, figure | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| charge_margin | int1_step, charge_margin_ns | at least 1.5 | 4.93 | 2.78 | 5.75 |
| charge_margin_mismatch | int1_step, 10 fixed seeds | at least 1.5 | | 1.81 to 3.80 | |
| linearity | int1_linearity, inl_pct | at most 0.1 | 1.46 | 4.22 | 1.71 |
| offset | int1_linearity, offset_mv | reported | -5.0 | -12.4 | 9.5 |
| function | modulator, dc_error | at most 0.05 | 0.033 (0.8 only) | 0.028 to 0.036 | 0.010 (-0.8), 0.011 (0.8) |
| int2_memory | modulator, int2_step_error | at most 0.05 | 0.040 (0.8 only) | 0.032 to 0.048 | 0.054 (-0.8), 0.0502 (0.8) |
| active_power | modulator, power_mw | at most 2 | 1.58 (0.8 only) | 1.11 to 1.21 | 1.70 (-0.8), 1.75 (0.8) |
| wakeup | wakeup, step_error_pct | at most 1 | 1.66 | 1.62 | 2.34 |

The linearity and wakeup rows read held values of u1, and both follow the start level of a step rather than the slope of the crossing (note int1-linearity-open).
