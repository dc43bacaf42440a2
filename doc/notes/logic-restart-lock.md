# Lock held for one period after a restart

A restart written to CONTROL while the loop was locked moved the sequencer from TRACK to START on
the next edge, but lock stayed high for one more period. The lock detector is enabled by the state
being TRACK, and on the restart edge the state register still read TRACK, so the detector kept lock
and only cleared it on the following edge. lacus_ctrl thus reported lock for one period in START
with the pfd already disabled.

It showed in window_low_after_lock and window_high_after_lock, which write a restart after the loop
has locked again: the outputs differed from the controller's in one period, with lock 1 in the RTL
and 0 in the model at the restart.

The detector's enable is now also cleared by the restart pulse, as it is by a window exit, so lock
falls on the same edge that leaves TRACK. The restart of a locked loop had not been exercised before,
because every earlier restart came from FAIL or from the band search.

Run: `python3 benches/logic.py`, measured blocks, no corner.
