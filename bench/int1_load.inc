* FIRST INTEGRATOR WITH ITS DRIVERS AND ITS NEXT STAGE
* The bench drives vin, d and rst through 50 ohm. The whole second integrator loads u1: its sampler puts
* Cs2 on u1 through INT1's S switches in p2, and its own transfer in p1 leaves Cs2's top plate where the
* modulator leaves it. Of ctrl only the cells that drive p1g, p2g, sleep and irst are kept (ctrl_drivers),
* and irst follows rst from the start, so the stimulus needs only two cycles before its first group.
* ngspice deals out the seeded mismatch draws in instance order, so a mismatch sample of this include does
* not draw the values of the same sample with int1_core.inc.
.include stim_drive.inc
xdrivers p1 p2 en rst p1g p2g sleep irst vdd vss ctrl_drivers
xbias ibias sleep ib_zcd1 ib_zcd2 ib_isrc1 ib_isrc2 vcmx vmid vrefp vrefn vdd vss bias
xint1 vin vrefp vrefn vcmx vmid d p1g p2g irst ib_zcd1 ib_isrc1 u1 sp1 spb1 sz1 szb1 ovf1 vdd vss integrator1
xint2 u1 sp1 spb1 sz1 vrefp vrefn vcmx vmid d p1g p2g irst ib_zcd2 ib_isrc2 u2 ovf2 vdd vss integrator2
cw_d d vss 15f
.include ../spice/integrator1.spice
.include ../spice/integrator2.spice
.include ctrl_drivers.inc

* LEAF CELLS
* signoff replaces every cell that a configuration lists with its own netlist. A configuration that
* lists only the drawn first integrator takes its neighbours from these schematic netlists.
.include ../build/xschem/sampler1.spice
.include ../build/xschem/sampler2.spice
.include ../build/xschem/zcd.spice
.include ../build/xschem/isrc.spice
.include ../build/xschem/int_ctrl.spice
.include ../build/xschem/bias.spice
