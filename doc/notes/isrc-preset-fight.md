# isrc: a source running through the preset held u1 off ground

To remove the start-up lag of the mirrors, the whole source was first enabled from the start of the preset (tail and output), so that it was already at its operating point when the preset ended. The preset switch in int_ctrl (about 250 ohm) then carried the source's peak current of several hundred microamperes. In a scratch int1_step run at tt with the candidate sizes, u1 stayed 0.1 to 0.3 V above ground through the preset, vx started only 0.04 to 0.45 V below vcmx instead of 0.15 to 0.77 V, and at slow the shortest transfer had crossed before e rose, so the detector never reset.

The fix is to start only the tail with the preset and to hold the output mirror off (MPe on e) until e rises. The pair and the NMOS mirror still settle during the preset, and the preset takes u1 to ground as before.
