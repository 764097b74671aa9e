# CI out of memory at its start

## Failure

`.ci/run` on a clean clone failed in the whole circuit's spec check on some machines of
the 24 GB kind, while the same commit passed on others. On a clean clone of commit 7426c00
here on 2026-12-26, two minutes into `make check`, fourteen ngspice processes held 24.1 GB
resident and the kernel reported no memory available (MemAvailable 0, 170 MB free, of
24.7 GB); that run was stopped there, with no process killed by then.

## Cause

An ngspice process of the whole circuit or of the array holds 1.7 to 1.9 GB once its
netlist of about 2,000 kit transistors is read: the decide deck stopped after reading its
netlist reached 1.94 GB, and a deck of one kit transistor under the same corner header
21 MB. `make check` started fourteen such processes at once: six trips runs and one
other bench of the whole circuit's configuration, the second process of each trips run
(its probes, then the model's block simulations) and the array's run. With no swap, a
process that the kernel kills for memory, or one slowed past its time-out while the
kernel drops and rereads program pages, fails its row.

## Fix

A trips run takes one of three side slots, a lock on a file under the build folder, before
it starts its second process, and frees it when its block simulations end. `make check`
then holds at most eleven simulations at once, about 21 GB. The second three trips runs
start their probes once the first three have freed their slots, well before their own
decks end.

`.ci/run` on a clean clone of commit a10babe on 2026-12-26 held at most eleven ngspice
processes, 19.0 GB, with at least 4.98 GB of memory available throughout, and ended with
both configurations SIGNOFF OPEN in 2,815 s (simulation cost record, section 3).
