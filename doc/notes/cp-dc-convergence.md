# DC sweeps of the pump restart gmin stepping at every point

A `.dc` sweep of the held output took about 2 s a point, because ngspice fell back to dynamic gmin stepping at nearly every point (14,484 iterations for five points and one operating point). The bench therefore holds one pump at each output voltage and takes a handful of operating points, which cut the run from 160 s to about 25 s for a mismatch sample.

Shown by build/runs/pump/tt/prof3.sp (tt) with `rusage all`.
