# Logic bench: assertion rewriting in every Icarus process

With its cases split over four Icarus processes, the logic bench cost more CPU than before, although
each case had become cheaper. A run of the bench whose one group held no case took 13.9 CPU-s. The import time that
Python reported inside the simulator was 10.6 s for the bench's driver, against 2.6 s in a plain
Python process. cocotb installs pytest's assertion rewriting for every file that matches
`COCOTB_REWRITE_ASSERTION_FILES`, which is `*.py` by default, so each module that the cases import
(scipy and the model included) was parsed, rewritten and compiled again. The sign-off sets
`PYTHONDONTWRITEBYTECODE`, so nothing of that was kept from one process to the next.

The harness now sets `COCOTB_REWRITE_ASSERTION_FILES` to an empty string, which leaves the hook out.
The cases report every check through their own messages, so the rewriting gave them nothing. The same
empty run now takes 5.9 CPU-s. The model and lane benches train through the same harness. One training
in long mode on the tt figures at +8 ps (`python3 benches/logic/harness.py`) took 12.6 CPU-s, against
22.9 for the harness of commit f14eac3 run beside it, and both found the same codes.
