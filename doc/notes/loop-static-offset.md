# Static phase error of the pumps

With the oscillator and divider model fitted to the whole deck, band 3 and vi near 1.17 V, the loop with the transistor pfd, pumps, lf and bias settled to a static phase error of +40 to +43 ps, with div lagging (benches/loop.py settle, corner tt, pump netlist of 00:03 and op-amp of 00:05). The same run with the behavioural pump in place of the transistor pump settled to 9.3 ps. The offset of about +35 ps therefore comes from the transistor pumps, because only the integral pump sets the static error and the proportional pump's net current only moves vp from vcm through Rp.

A lagging divider means the pumps' dn pulse is longer than their up pulse, so the integral pump sources a net current of about 45 nA into vi, or the equivalent charge, when its up and dn are on together. The error must be brought down in the pump. The loop's trim is not a fix, because it sets the bandwidth.

The whole transistor loop in band 3 settles further out than its settling run. It held +62 ps at vi = 1.172 V with the oscillator core of 23:41, against +50 ps in its settling run, and +108 ps at vi = 1.215 V with the core of 00:35, against +47 ps (benches/loop.py whole, corner tt). The settling run has neither the real divider's edge nor the ripple that the varactors put on vi, so one of these adds 12 to 60 ps in the whole loop.
