# isrc: non-linear charge source

## Principle

In the transfer phase the preset pulls the integrator output u to ground, which drops vx well below vcmx. The charge source then drives u up through Cf until vx is back at vcmx and the detector output z falls. Its current is large far below the crossing and small near it, so large steps are fast and the output arrives at the crossing slowly.

The current comes from a PMOS pair on one tail. M4 has its gate on vx, and M4b has its gate on vcmx and 57 times the width. Far below the crossing M4 takes the whole tail. At vx = vcmx the split is set by the width ratio alone, so M4 carries I_t/58 whatever the thresholds. M4's drain current is mirrored twice (NMOS, then PMOS) to M5, which drives u.

- M4's gate is never switched. A gate switched between vdd and vx would pump charge onto the virtual ground every cycle.
- M4b's drain goes to a replica of M4's mirror diode (MN1b, 57 fingers of MN1), so both pair drains sit at the same voltage at the crossing.
- The stop path is z alone. MPz pulls M5's gate to vdd, with no logic gate in series.
- e low opens the tail (MPs) and holds M5's gate at vdd (MPe).

Both integrators use this cell on their own 10 uA bias line.

## Ports

| Port | Direction | Description |
|---|---|---|
| out | output | integrator output u, 0 V after the preset, up to 1.25 V |
| vx | input | virtual ground, M4's gate |
| vcmx | input | 0.85 V reference, M4b's gate |
| e | input | start and enable from the control logic, high while charging |
| z | input | detector buffer output, falls at the crossing and stops M5 |
| ib | inout | 10 uA sunk by the bias block, pulled to vdd in sleep |
| vdd, vss | supply | 1.71 to 1.89 V |

## Sizes

| Device | Size (W/L in um) | Reason |
|---|---|---|
| MPb, MPt | pfet_01v8 16/1 (2 fingers), 128/1 (16 fingers) | I_t = 8 ib = 80 uA |
| MPs | pfet_01v8 24/0.25 (4 fingers) | tail switch, L = 0.25 for low leakage between transfers |
| M4, M4b | pfet_01v8_lvt 5/0.35, 285/0.35 (57 fingers) | split 1:57, M4 loads vx with 13 fF or less, bulks on vdd to keep cs light |
| MN1, MN2, MN1b | nfet_01v8 2/0.15, 14/0.15 (7 fingers), 114/0.15 (57 fingers) | NMOS gain 7, small nodes |
| Ckn | cap_mim_m3_1 2 x 2 (about 9 fF) | lifts nd towards threshold as e rises |
| MP1, M5 | pfet_01v8 8/0.15 (2 fingers each) | gain 1 at minimum length, so pg follows nd |
| MPz | pfet_01v8 8/0.15 (2 fingers) | kill switch on z |
| MPe | pfet_01v8 4/0.15 | holds M5 off while e is low |
| x1 | sky130_fd_sc_hd inv_2 | eb for MPs |

All of the mirror gain sits in the NMOS mirror, because the PMOS gate node pg is the largest node in the block. The static crossing current is about 7 I_t/58, or 10 uA.

The block benches in bench/blocks (isrc_static.sp, isrc_charge.sp) were written for an earlier cut with a 60 uA tail, a 1:19 split and a 33/0.55 output mirror. They are not part of the sign-off and have not been rerun on these sizes. The block is judged in the integrator and modulator benches.
