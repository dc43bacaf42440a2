# Control steps from a file source

The oscillator benches (benches/vco.sp and benches/core.sp) are plain decks, so the stepped vp and vi
waveforms cannot be written into them as PWL text. An XSPICE filesource (Acontrols) reads them from
controls.txt, which benches/vco.py and benches/core.py write into the run folder, one line per
corner of the waveform with its time, vp and vi. Three behaviours of ngspice 45 shape the decks.

The source does not hold its last value. After the file's last line both outputs drop to 0 V: in a
trial deck whose file ended at 5 ns and which ran to 12 ns, vp and vi went from 1.5 and 0.3 V to 0 V
at the first time point past 5 ns. In a band run this would pull both varactor controls to ground at
the end. The scripts therefore write a last line one ramp (0.5 ns) past the end of the run, and a
test checks that the file reaches past it.

Any A device makes ngspice lower trtol from 7 to 1 for the whole circuit ("Reducing trtol to 1 for
xspice 'A' devices"), and `.option trtol=7` does not prevent it. The control variable xtrtol does, so
the decks run `set xtrtol=7` before `tran`. The band 0 deck at tt took 18,758 time points and
21.1 s of CPU with trtol at 1, and 18,036 points and 18.6 s with xtrtol at 7, against 18,170 points
and 19.5 s for the generated deck with PWL sources that it replaced.

The run length is a .param (stop) that reaches the control block's `tran` through `.csparam`. A
`.tran` card beside a `.control` block that calls `run` makes a batch run simulate twice, once for
`run` and once more at the end of the batch.

## Check against the generated deck

The tuning bench on the plain deck was compared with the generated one at tt on the same cells.
Range, overlap, peak stress, vcm, band step and power agree to the printed digits or within 0.01%.
Kp and Ki at vcm differ by 0.02 and 0.03 MHz/V, and the smallest slopes near the rails
(kp_min_mhz_per_v, ki_min_mhz_per_v) by 0.016 and 0.012 MHz/V, which is a frequency difference of
a few kHz on a 0.3 V step. The file source sets no breakpoints at its corners, so the time points
near each ramp differ from those of a PWL source.
