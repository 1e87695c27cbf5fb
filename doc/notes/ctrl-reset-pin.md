# ctrl: the reset pin waited for the sequencer

In the first cut the pin rst reached irst only through the wake-up flops, so a reset took effect at the next falling edge of p1 and its release restarted the four-cycle sequence. The flops are now reset by the raw en alone, and irst = rst or ovl or not seq5 in one gate, so the pin acts at once and leaves the sequence alone.
That gate was first an or2_4 after a nand2b; it is now one or3b_4 (note ctrl-logic-cut).
