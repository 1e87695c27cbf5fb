# integrator2: the light Vx2 node overshot and overloaded the loop

With 25 fF units (Cf2 = 200 fF, Cs2 = 50 fF, Cd2 = 25 fF) and the same charge source as the first integrator, Vx2 crossed vcmx at about 0.5 V/ns and stopped 200 to 300 mV past it. The top plate of Cs2 lagged Vx2 by 70 mV through the small S switch. The quantizer reads u2 after that overshoot, so u2 looked 0.2 to 0.3 V high. At inputs of -0.4 and -0.8 the first decisions after reset stayed at +1, u1 was driven below ground, the overload flags reset both integrators, and the same start repeated every 100 ns. The modulator bench found only one or two transfers after the last reset.

A lower bias line for the second charge source did not help, because at 2 to 3 uA its mirrors lag and the current at the crossing stays near its peak.

The second integrator now uses 62.5 fF units (Cf2 = 500 fF), so its nodes match the first integrator's, and every switch of sampler2 is 2.5 times wider. Its detector has the same 400 uA tail as the first, switched off outside its own transfer phase. The extra 75 fF on u1 cost the first integrator about 1.5 ns of charge margin, which the charge source sizes in zcd-delay-offset won back. The start from reset at -0.8 also needed the latch fix in latch-kickback.

With 62.5 fF units the second integrator still crossed at about 110 mV/ns, four times the first's, because u2 drives only the latch while u1 also carries Cs2 and its switches. Its steps then differed from a2 u1 - b2 d by up to 0.16 units. u2 now carries 150 fF of MIM to vss, and in a 40-cycle run at typical the worst deviation fell to 0.04 units.
