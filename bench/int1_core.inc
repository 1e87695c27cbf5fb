* FIRST INTEGRATOR WITH ITS CONTROL, BIAS AND LOAD
* The bench drives vin, d and rst through 50 ohm. The second integrator is the real load on u1, with
* its overload flag left unread.
.include stim_drive.inc
xctrl p1 p2 en rst vss vss p1g p2g sleep irst vdd vss ctrl
xbias ibias sleep ib_zcd1 ib_zcd2 ib_isrc1 ib_isrc2 vcmx vmid vrefp vrefn vdd vss bias
xint1 vin vrefp vrefn vcmx vmid d p1g p2g irst ib_zcd1 ib_isrc1 u1 sp1 spb1 sz1 szb1 ovf1 vdd vss integrator1
xint2 u1 sp1 spb1 sz1 vrefp vrefn vcmx vmid d p1g p2g irst ib_zcd2 ib_isrc2 u2 ovf2 vdd vss integrator2
cw_d d vss 15f
.include ../spice/integrator1.spice
.include ../spice/integrator2.spice

* LEAF CELLS
* signoff replaces every cell that a configuration lists with its own netlist. A configuration that
* lists only the drawn first integrator takes its neighbours from these schematic netlists.
.include ../build/xschem/sampler1.spice
.include ../build/xschem/sampler2.spice
.include ../build/xschem/zcd.spice
.include ../build/xschem/isrc.spice
.include ../build/xschem/int_ctrl.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/ctrl.spice
