# samplers: standard-Vt switches open near 0.95 V

The sampling and top-plate switches were first standard-Vt transmission gates. At ss, 1.71 V, -40 C, with the source near vcmx (0.85 V), the NMOS half has almost no overdrive after body effect and the PMOS half needs about 1 V of Vsg, so the gate opened around 0.95 V. Every switch in sampler1 and sampler2 is now lvt (nfet_01v8_lvt, and pfet_01v8_lvt at L = 0.35).
