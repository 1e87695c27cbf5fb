# isrc: a fixed-bias output cascode limited the peak current

An output cascode biased from a diode on a new bias line was tried first, with a wide-swing input side. At the top of the u1 range (1.71 V, u1 = 1.29 V) only 0.42 V is left for the mirror device and the cascode, so the cascode gate must sit close to vdd, and then the cascode cannot pass the peak current at the start of a long step. In DC sweeps of the block the peak fell to 100 to 160 uA against a designed 360 uA. Where the mirror's NMOS side asked for more than the cascoded input side could carry, pg collapsed to about 60 mV and recovered only as the input current fell, so the output current at the crossing stayed near its peak (500 mV/ns of u1 at the crossing at the fast corner).

The output and input sides are now self-cascodes: an lvt device with its gate on pg under each standard-Vt device. The Vt difference keeps about 0.3 V across M5 at the crossing current, the spread of the crossing current from u1 = 0.25 V to 1.25 V is 5.7 to 8.6% (against a fall of 4 to 1 in the first cut), and at the start of a long step the low pg opens the cascode as far as the mirror device. No bias line is needed.
