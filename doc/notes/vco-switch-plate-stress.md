# Band switch gate to plate at the fast corner

An on band switch has its gate at vdd (1.89 V at ff), and its plates are held near ground only by the small shunt devices (XM8, XM9 and their multiples). The second-harmonic common-mode current of the tank flows through the unit capacitors into those shunts, so the plates dipped about 65 mV below ground and the switch saw 1.954 V from gate to plate. This was hidden under the 2.2 V tank peak until the tap feed brought the tank down (benches/vco.py, ff, trial core with a 16 ohm tap feed, band 1).

The shunts were widened 2.5 times (10 um for the unit), and the same run then gave 1.923 V on the switch. The extra drain capacitance of the off shunts lowered band 0 by 23 MHz and the band step at ff from 75 to 72 MHz, and the range and overlap rows still held.
