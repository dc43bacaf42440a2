# Pump bench took its corner from the command line only

The pump bench's compliance and forced-point run writes its own header at 1.71 V for each
temperature, and it took the corner's name from `--corner`, whose default was tt. Under `signoff run`
the corner comes from SIGNOFF_CORNER, so at ss and ff the run measured the tt process and printed the
same balanced_top_v (1.571 V) and forced_top_v (1.398 V) at all three corners (sign-off run of
847fc76). The decks of the static error read the corner's own header and were not affected. `--corner`
now defaults to SIGNOFF_CORNER, and `SIGNOFF_CORNER=ss python3 benches/pump.py` prints 1.582 V and
1.434 V, as `benches/pump.py --corner ss` does, with the same 9.28 ps of static error.
