# isrc: tail switch leakage between transfers

With the tail switch MPs at L = 0.15 the block drew 13.1 uA at fast with e low and ib active, against 10.1 uA for the ib diode alone. MPs leaked 188 nA into M4 with its gate at vdd, and the two mirrors multiplied that into 2.7 uA through MN2 and MPe. MPs is now L = 0.25 (W = 24, 4 fingers), where pfet_01v8 leaks about 1.6 pA/um at ff, 85 C instead of 9.3 nA/um, and the idle current is 10.1 uA.
