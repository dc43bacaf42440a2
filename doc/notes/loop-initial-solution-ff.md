# Initial solution of the whole loop at ff

At ff and -40 C the first open-loop pilot of the whole top level did not finish: it had run for more than eight CPU minutes on 20 ns that take under a minute at tt (`python3 benches/loop.py loop --corner ff`, cells of 17:02). With vi, vp and vcm held and the tank held 50 mV apart, dynamic and true gmin stepping failed, source stepping stopped on a singular matrix at the gate node `gn` of the first CML stage, and ngspice fell back to its transient search for the initial solution. That search follows the held tank as it starts to oscillate and never settles. A kick of 10 mV let source stepping through on the filter of 16:28 but not on the filter of 17:02.

Every loop deck now sets `rshunt=1e12`, which puts 1 Tohm from every node to ground. Dynamic gmin stepping then completes at ff, and the first nanosecond of the pilot took 7.6 s. The shunt draws 1.2 pA from vi, which moves the 16 pF of Ci by less than 0.1 mV a microsecond. The tank is now kicked 10 mV apart, which is enough to start it at every corner.

## With the ratio-referenced bias and the window monitor

After the bias cell gained its Rx string and V-to-I loop and the top level gained viwin, the plain
operating point of the loop bench at ff ran past the bench's 40-minute limit in the sign-off run of
e487b49. That deck had `noopiter` (for the Rx string) but not the 1 Tohm shunt of the transient
decks: gmin and source stepping both failed and ngspice again fell back to its transient search.
With `rshunt=1e12` added to the operating-point deck, the same deck finds vcm 1.215 V at ff in
under a minute (loop bench at ff in the CI run of fb6a2b3, which finished in 13.3 CPU minutes).
