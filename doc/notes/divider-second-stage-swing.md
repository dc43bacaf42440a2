# Second CML stage without enough clock swing

With 600 ohm loads (0.48 V single-ended swing) and 40 fF coupling capacitors, the first stage divided at every corner but the second one stayed at its symmetric state at ss and ff, at both 3.5 and 4.5 GHz (benches/divider.py, ss and ff). Its switch gates saw only about 0.2 V peak, too little to steer the tail from one latch to the other.

The loads were raised to 800 ohm and later to 900 ohm (0.72 V swing at 0.8 mA), and the coupling capacitors to 60 fF, so the second stage's switches now see most of the first stage's output swing.
