# benches: curly-brace expressions in the control block

ngspice does not expand {expr} inside .control, so a line such as tran 0.1n {stim_cycles*20n} stopped the int1_step and int1_linearity benches before the transient. The decks now pass parameters in with .csparam and form the stop time with let, for example tran 0.1n $&tstop.
