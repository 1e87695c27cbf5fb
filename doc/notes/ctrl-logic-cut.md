# ctrl and int_ctrl: cutting the control logic

The control logic holds most of the transistors of the whole modulator, and every one of them is evaluated at every time point, so it set much of the CPU time of the modulator bench.

The overload flag of int_ctrl took two flops, an inverter and an or2: one flop sampled z at the fall of ph (no crossing) and one sampled z at the rise of phd (no reset after the preset). It is now one falling-edge flop clocked by z with D = ph, cleared by the preset, and a nor2 with the reset. A transfer that crosses has z falling while ph is high and sets the flop. A transfer that never resets has no falling z, and one that never crosses sees z fall only when zen drops, after ph. Both leave ovf high until the next preset, and ctrl samples it at the falling edge of p1 as before. Each int_ctrl went from 131 to 99 transistors. In ctrl an inverter and an and2 became one and2b, and the nand2b and or2_4 of the reset driver became one or3b_4 (396 to 394 transistors). Its nine flops all stay: two synchronise en, five time the wake-up reset, and two keep the overload history.

The same cells were checked in the benches at typical (`signoff sim ... --corner tt` on this branch, against the first cut's cells in the same decks):
- int1_step: charge_margin_ns 2.8846 before and 2.8839 after. At slow the full-scale step still fails to cross (-0.5805 and -0.5801 ns), and the flag rises for that transfer in both.
- bench/blocks/ctrl_sequence.sp: irst is released 115.75 ns after en before and 115.83 ns after, and the overload reset lasts 20.08 and 20.16 ns. Its rst check fails in both, because it still expects the sequence to restart after rst. The check was mended afterwards to expect the release to hold through rst (commit 1646610), and `make blocks` now runs it at three corners (document Block decks).
- sleep: 0.0178 uA at typical, 0.793 uA at fast, as before.
- wakeup (reltol 1e-4): the first step ends 144.89 ns after enable before and 144.87 ns after, the bits agree for 35 of the 43 steps, and step_error_pct reads 1.242 and 1.247 %.

A first cut also made the synchroniser falling-edge flops with D on en, which saved one flop in the wake-up chain. With it the planted fault sleep_sync_clocked drew only 1.85 uA at fast, under the 2 uA of the row, because flops whose D is low toggle only their clock buffers in sleep. With D tied high each clock edge fights the reset, and the patched copy draws 2.37 uA at fast (1.39 uA at typical, 1.26 uA at slow, from the fault run of `signoff run signoff/pinsig.toml --only faults`, which was stopped before its clean-copy runs). The synchroniser was kept as it was (two dfrtp_1 with D tied high) and the fault is caught.

Smaller clock buffers (clkbuf_8 after an and2_1) saved a further 6% in a 0.6 us probe of the modulator and moved the charge margin by 3 ps, but they slow the edges of p1g and p2g at every corner and were not taken.
