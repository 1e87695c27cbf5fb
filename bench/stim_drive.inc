* STIMULUS DRIVERS
* The generated PWL waveforms are normalised: vin in units of the 0.4 V reference, d and rst from 0 to 1.
ven en_src 0 {vdd}
ren en_src en 50
bvin vin_src 0 v=0.75+0.4*v(stim_x)
rvin vin_src vin 50
bd d_src 0 v={vdd}*v(stim_d)
rd d_src d 50
brst rst_src 0 v={vdd}*v(stim_rst)
rrst rst_src rst 50
