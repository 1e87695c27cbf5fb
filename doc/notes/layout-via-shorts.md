# integrator1 layout: shorts through neighbouring via pads

The first GDS of make layout was clean in Magic's full DRC, yet `signoff run signoff/integrator1.toml --only lvs` on it reported sp shorted to spb, rstb to phd, and eb open. Two drops of different nets ran 0.14 um and 0.17 um apart in the cell row: the metal2 pad of the sp via on the nor3_2 output overlapped the spb drop from MPsp's gate, and the via2 pad of the rstb drop from MPrx's gate overlapped the via1 pad of phd on the last delay cell. Pads that overlap merge into one shape, so DRC has no spacing to flag. eb's drop from the nor2_2 output had no mcon onto the cell pin.

Fixed by moving the contact points along the pins (nor3_2 Y, clkdlybuf4s50_1 X), so that every drop of one net is at least 0.42 um from a drop of another where their heights overlap, and by giving the eb drop its mcon. Each change to the cell row is now checked by extracting a flattened copy with a label on every inner net, where a merge shows as an equiv line, before LVS.
