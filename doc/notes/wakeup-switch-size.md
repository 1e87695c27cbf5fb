# wakeup: the row misses at typical since the S switch was widened, and stays open after three attempts

The trip reference and the S switch's detector half widened to MNsz 4 and MPsz 2 (note crossing-hot-offset) held the function row at the hot crossings, but the clean-clone run of .ci/run on commit 1bc5da1 put the wakeup row at 1.007 % at tt, against 1 %, where it had read 0.97 % before that change. Slow went from 1.51 to 1.96 % and linearity at tt from 0.61 to 0.91 %FS.

## Cause

The change moved three things at once: the trip reference, MPi2 from 20 to 17.2, and both halves of the S switch. Note int1-linearity-open gives the likely cause, that a narrower switch drops more of Cs1's current, which grows with the crossing slope as the overshoot does, and so takes up part of the slope-dependent stop error. The attempts below keep the trip reference and MPi2 17.2 and change the S switch alone. Each of the two switches with one half narrowed brought the row at tt back within 1 %, but narrowing both halves made it worse, so the figure follows no simple trend with the switch's resistance. No run isolated the mechanism.

## Attempts

Each one is drawn in a scratch tree of commit a7cbf01 with the layout table and the schematic changed, and run with `signoff sim signoff/pinsig.toml BENCH --corner CORNER` on the extracted integrator1. The function figures come from the agreement bench, through bench/crossings.toml for the two crossings at 1.71 V, 85 C with the passives high. A change was to be left out if it lost a row that holds now, or worsened linearity or wakeup at slow by over a tenth or the model SNDR at slow or fast by over 1 dB against commit 1bc5da1.

| Attempt | S switch, detector half | wakeup tt / slow / fast (%) | model SNDR tt / slow / fast (dB) | Other figures | Result |
|---|---|---|---|---|---|
| 1 | MNsz 3, MPsz 1, the switch before the trip reference | 1.124 / 1.599 / not run | not run | | misses at tt, rejected |
| 2 | MNsz 4, MPsz 1 | 0.722 / 1.768 / 0.934 | 59.98 / 60.19 / 57.57 | linearity 0.910 / 1.323 / 0.999 %FS; function 0.031 FS at fast, 0.042 and 0.040 FS at ff and ss hot with the passives high | the sndr row lost at tt and 1.04 dB less at fast, rejected |
| 3 | MNsz 3, MPsz 2 | 0.705 / 2.054 / no figure (the run timed out after 30 minutes with 25 processes on the 8 cores, and was not rerun) | 57.29 / 60.99 / 59.99 | linearity 0.788 / 1.294 / 0.917 %FS; the agreement runs were stopped once the sndr row had failed | the sndr row lost at tt (3.1 dB less), rejected |

The committed circuit's figures, from the clean-clone run of commit 1bc5da1, are 1.007 / 1.960 / 0.661 % for wakeup and 60.38 / 58.81 / 58.61 dB for the model SNDR. The model SNDR moved by up to 3.1 dB between switches that differ by one micron, more than the 1.3 dB at most by which the trip reference and the wider switch had moved it, so the fit on four loop runs is sensitive to small changes of the first integrator's stop. No run separated that sensitivity from a real change of the loop.

All three attempts failed, so the S switch stays at MNsz 4 and MPsz 2, and the wakeup row stays in signoff/pending with 1.01 % at tt, 1.96 % at slow and 0.66 % at fast: it misses at typical as well as at slow. Its best figure at tt in these attempts was 0.705 %, with the sndr row lost.
