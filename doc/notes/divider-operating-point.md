# Oscillator decks without an operating point at ff

At ff the default operating-point search of ngspice failed on the oscillator with its loads (dynamic and true gmin stepping both failed), and source stepping then warned of a singular matrix at a coupled gate node (xbuf.gn, or xdiv.xcml1.gp in band 7). The run helpers treat that warning as a failed run, so the buffer's oscillator run stopped (benches/outbuf.py --vco, ff, band 5). The stepped gmin search (`.option gminsteps=50`) converges on those decks in bands 4, 5 and 6, but it fails in the same way on the sine-driven divider deck at ff and 3.5 GHz (singular matrix at xdiv.xcml2.vb).

The buffer's oscillator deck now always uses the stepped search. The divider bench runs each deck with the default search first and reruns it with the stepped search only when the default one ends on a singular matrix, and it says so in its log.
