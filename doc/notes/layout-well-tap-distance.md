# Varactor well tapped from one side only

With one n-tap strip above the proportional varactors, Magic's full rules flagged 49 places of the
integral varactors' p-diffusion more than 15 um from an n-tap (LU.3). A second tap strip now runs
below the integral varactors, and a metal 1 strap at the left end of the well ties it to the upper
strip, so both reach vdd by metal and not through the well alone.
