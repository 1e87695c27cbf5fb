# agreement bench: six processes per corner oversubscribed the machine

In the clean-clone run of commit cb443e0, the wakeup runs at tt and slow did not finish within signoff's 30 minutes, so the wakeup row had its fast figure alone. In the same run each transistor run of the agreement bench took 956 to 985 CPU-seconds, against 650 to 870 s when eight ran at once.

Cause: signoff ran the agreement bench's three corners at once, beside five deck benches. Each corner started its fit and its five transistor runs together, so about 23 ngspice processes shared 8 cores for most of the run.

Fix: each corner now starts its six jobs a third of the cores at a time, with the fit first (three at once on eight cores, one on two; bench/agreement.py). The clean-clone runs of commits 51cf5b6 and fa0554b had every wakeup figure and at most 14 processes at once. They took 54:04 and 49:19, and 21,450 and 19,719 CPU-seconds, against 59:16 and 23,866 CPU-seconds before the fix. Note ci-time-agreement holds the figures, and review finding 43 holds the case.
