# zcd: output clamp of the first stage did nothing

An NMOS clamp between outa and outb was tried to limit the swing of the first stage during the preset. With both nodes near 0.8 V its source sits well above vss, and body effect lifts its threshold past the swing it was meant to clip, so it did not conduct. It was dropped. The bleed sources MPl1 and MPl2 keep the idle side near its threshold instead.
