# Output buffer tied to the preset source in the tuning deck

The model bench's tuning deck drove the filter's preset input from a source named `on` at vdd, and
the output buffer's negative output is also named `on`. One output of the buffer was therefore held
at vdd, so its tail current ran into the source and that side of its pair saw no load swing. The
model bench's node deck drives the preset on its own net, preset_i, and was not affected.

The preset source now drives its own net, `preset`. The model bench at tt moved by less than 0.1%:
band 0 at vcm from 4.2606 to 4.2599 GHz, Kp in band 3 from 299.24 to 299.37 MHz/V, Ki from 249.31 to
249.41 MHz/V, the bandwidth after trim from 3.004 to 2.999 MHz at its lowest, and the phase margin
from 66.78 to 66.93 degrees (`signoff run` on fc8ac80 against `python3 benches/model.py --corner
tt` on the working tree of 2026-12-24 on fc8ac80 with the deck mended).
