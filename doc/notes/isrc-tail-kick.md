# isrc: the tail switch kicks the bias line

The tail of the charge source is switched at MPt's drain by MPs. Between transfers MPt carries no current and its drain sits at vdd. When the preset starts the tail, MPt's channel forms and its drain falls by about 0.5 V, and the charge for both comes through its gate from the ib line, which only the 16/1 diode MPb holds at 10 uA.

In int1_step at tt (commit 619954c, `bench/run_corner.py`, ib_isrc1 and the tail node saved) ib falls from 0.680 to 0.619 V as the tail starts, recovers to 0.640 V by the crossing of the longest transfer 3.5 ns later, and jumps 70 mV the other way when the tail stops. A 20 to 60 mV lower ib gives MPt more current, so the tail current at the crossing depends on the time since the preset. Short transfers cross early on the kicked line, and the slope at their crossing was 160 mV/ns against 125 mV/ns for the longest transfer (ratio 1.27; 2.18 at slow). That slope spread is what the stop error of the linearity and wakeup rows follows.

We tried steering the tail instead of switching it: MPd (24/0.25, gate from an inv_1 on eb) sends the tail current into M4d (pfet_01v8_lvt 160/0.35, gate on vcmx, drain to ground) between transfers, so MPt stays in saturation and its drain moves by 30 mV.

| Variant | ib during a transfer | Margin tt (ns) | Ratio tt | Margin slow (ns) | Ratio slow |
|---|---|---|---|---|---|
| switched tail (619954c) | 0.619 to 0.640 V | 5.01 | 1.27 | 2.84 | 2.18 |
| steered tail | 0.674 V within 0.5 mV | 3.86 | 1.14 | 1.34 | 1.51 |
| steered, MPt 200/1 | | | | 2.05 | 1.66 |
| steered, M4 10/0.35 and M4b 320/0.35 | | | | 1.36 | 1.48 |

The steered tail removes the kick and most of the slope spread at tt, but the switched tail had been running on the extra current of the kicked line. Without it the slow margin falls below the 1.5 ns row, and with 25% more tail it is 2.05 ns, which leaves no room for mismatch (the worst of the ten samples sits about 0.7 ns below nominal) or for the layout. A tail that runs all the time also costs about 0.14 to 0.2 mW per integrator by estimate (not simulated), against the 0.3 mW left under the 2 mW row at tt. The switched tail is kept in this cut. A steered tail needs a faster approach than the 1:32 pair gives at slow, for example a larger standing current with a smaller split, before it can be taken.

Runs: `python3 bench/run_corner.py bench/int1_step.sp tt|slow` on scratch copies of the tree, one ngspice thread.
