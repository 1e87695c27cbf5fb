# isrc: pair split moved by the drain voltages

In the first cut M4b's drain went straight to vss while M4's drain sat on the NMOS mirror diode. At tt the crossing current came out at 9.6 uA instead of 15 uA, because M4 carried 1/33 of the tail instead of 1/20. The pair devices (pfet_01v8_lvt, L = 0.35) have strong DIBL, and M4b saw 0.66 V more drain-source voltage than M4. M4b now drains into MN1b, 19 fingers of MN1, so both drains sit at one voltage at the crossing. The split is 1/20.0 at tt, 1/20.9 at slow and 1/19.3 at fast.
