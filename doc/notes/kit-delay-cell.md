# int_ctrl: delay cell outside the model range

The preset delay chain first used sky130_fd_sc_hd__dlygate4sd3_1. At ss, 1.71 V, -40 C its hvt PMOS falls outside the bins of the kit's model card and the simulation stops at the model check. The chain is now three sky130_fd_sc_hd__clkdlybuf4s50_1, which give 1.1 ns at tt, 1.6 ns at the slow corner and 0.9 ns at the fast corner.
