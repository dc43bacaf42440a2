# False initial solution with vi held

With only vi (1.2 V) and the tank held by .ic, the initial transient solution of the whole deck put vcm at -9.7 V and vp at -0.81 V, with the internal nodes of the kit xhigh_po resistors between -22 V and +13 V (benches/loop.py whole, corner tt, open-loop pilot at vi 1.2 V). The plain operating point of the same deck is normal, with vcm at 0.900 V. The kit resistors carry voltage coefficients, so the forced solution admits a second, non-physical operating point, and vi then ran to -1.0 V through the forward-biased junctions. A .nodeset on vp and vcm did not steer it away.

The benches now hold vcm and vp at vdd/2 as well as vi in the initial solution, which gives vcm = vp = 0.900 V. Every run also checks that vcm starts within 10% of half the supply and that vp and vi start inside the rails, and it fails otherwise.
