# Output buffer tail starved at the input crossings

With a 6 um input pair biased at 1.0 V, the common source sat at 0.08 to 0.12 V, the l=1 tail left saturation and the buffer drew 1.5 mA of the 2.6 mA it was sized for. The input pair was widened to 12 um (16 fF of input, inside the 25 fF budget) and the AC-coupled gates were biased at 1.1 V, which lifts the tail node to 0.17 to 0.28 V and gives 600 mV differential peak at 4.0 GHz.

Run: first draft of the cell in a 4.0 GHz transient with the bias cell (build/runs/outbuf/try_tt), corner tt.
