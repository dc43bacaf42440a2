# Chunked loop runs in ngspice

The loop benches stop ngspice every few hundred nanoseconds, write the saved vectors and test the phase error, so that a run ends as soon as it has settled. A condition set by `stop when time > T` stays true once it has been met, so every `resume` after it advanced a single time step and the run of benches/loop.py whole (behavioural oscillator, corner tt) wrote 40 chunks within 0.12 us. Each condition is now removed with `delete all` before the next one is set.

ngspice takes SIGTERM as an interrupt request and carries on to the end of the transient, so the bench kills its own ngspice process once the loop has settled. A chunk is read only after a marker file written after it, because the next chunk can be written while the bench still reads the last one.

The kill first also hit runs that were never stopped early. An open-loop pilot of the whole bench was killed between its last marker and ngspice's own exit, so it ended with code -9 and no step statistics, and the sign-off run failed on it (bench whole, corner tt, a clean clone under load). A run that was not stopped early is now left to exit by itself.
