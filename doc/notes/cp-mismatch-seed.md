# Mismatch draws need .options seed

With `set rndseed=2` in the run folder's .spiceinit, two runs of the same deck gave different mismatch draws (an agauss parameter printed 0.59 and then 1.23), so the pump's mismatch samples could not be repeated. The option `.options seed=N` in the deck fixes the draw, and `alter` between analyses keeps it. The pump bench writes `.options seed=N` from SIGNOFF_SEED or `--seed`.

Shown by a one-parameter deck run twice in /tmp with each setting, and by `benches/pump.py --corner tt --seed 1` giving the same static error on repeated runs.
