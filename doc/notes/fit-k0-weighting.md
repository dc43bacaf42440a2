# Frequency fit weighted by its sensitivity to K0

With the tank capacitor set for 4 GHz at every point, a plain least-squares fit of ln K0 over the grid (pair 24 to 96 um, coil half 0.8 to 1.4 nH) left the frequency equation 3.37% above ngspice at 24 um on 0.8 nH, past the 3% limit (benches/fit.py, tt). That point has the smallest swing of the grid (0.62 V), where the conduction time moves most with K0. The form xi (C/(L W))^p cannot follow K0 as it flattens towards A0 at small swings, so the fit spread its error evenly in ln K0 and the small-swing points paid for it in frequency.

Each residual in ln K0 is now weighted by d ln f/d ln K0 of the frequency equation, which makes the fit a least-squares fit of the frequency to first order. In the same run the worst grid point fell to 1.81%, with xi = 1.115 and p = 0.081.
