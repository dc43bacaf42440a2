# MIM plate tabs and clearances

The bank's bottom plates reach their switch buses through a metal 3 tab with a via 2. In the first
drawing the tab pointed into the plate, which put the via under the MIM cap (capm.8), and the n-side
plates sat at their own bus height, one micron above the p-side ones, so the top plate of bit 2
came within 0.3 um of the fixed capacitors (capm.2a, capm.2b). The tabs now point toward the
switches, and each bit's plates on both sides share the height of the p-side bus.

Narrowing the tank planes to a spine beside each plate column left 0.3 um between the spine and the
metal 4 over the plates, which Magic refuses for metal 4 wider than 3 um (met4.5b, 0.4 um). The
spine now stops 0.55 um short of the plates and reaches them through straps.
