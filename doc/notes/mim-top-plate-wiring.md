# integrator1 layout: metal4 over the MIM units counted as wiring

With the top plates of the 250 fF units contacted over a 9 um x 9 um field of mimcc and metal4, the extraction of `signoff run signoff/integrator1.toml --only pex` on commit 204f5e7 put 9.7 fF between the top and bottom plate nets of every unit, besides the MIM device: 19.4 fF from vx to u1 for Cf1 and 9.7 fF from top to bot for Cs1. Magic takes metal4 over metal3 as an overlap capacitance even where the top plate lies between them. The ratio of Cs1 to Cf1 is kept, but u1 carried 48 fF of wiring against the 15 fF estimated.

Fixed by contacting each top plate along a 1.4 um bar down its middle. On commit 90c0d66 the same run gives 9.7 fF from vx to u1 for both Cf1 units together and 4.0 fF from top to bot, and u1 carries 36.6 fF.
