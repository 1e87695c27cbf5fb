# isrc: kill switch too slow

With MPz at W = 4 the out current took 0.43 ns at tt and 0.48 ns at slow to fall below 1.5 uA after z crossed its midpoint. MPz must lift pg, the gates of MP1 and M5, by about 1 V while MN2 still sinks the crossing current, and the step couples through M5's overlap into out until pg settles. MPz is now W = 40 in 8 fingers, which gives 0.089 ns at tt, 0.111 ns at slow and 0.047 ns at fast. At W = 30 the slow figure was 0.128 ns. A pfet_01v8 at L = 0.15 needs 0.9 V of Vsg for 1 uA/um at slow, so MPz starts to conduct only past the midpoint of the 100 ps z edge, and more width gains little there. MPz is now the main load on z.

With the output mirror later cut to 8/0.15, pg is far smaller, and MPz was cut to 8/0.15 with it. It lifts pg to within 0.1 V of vdd in about 0.4 ns at tt.

In the reworked source pg carries MP1, M5 and their lvt cascodes, and MPz (still 8/0.15) leaves u1 rising for 0.3 to 0.8 ns after S opens. A faster stop by current steering was tried and dropped (isrc-steering-kill).
