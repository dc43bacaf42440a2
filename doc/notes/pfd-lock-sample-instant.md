# Lock sample taken inside the reset pulse

A lock sampler clocked by ref through one dlygate4sd3_1 sampled 0.38 ns after ref, before up had even risen (up rises 0.42 ns after ref at tt), so lk_up stayed low at 1 ns of phase error. Sampling 0.6 ns after the ref edge itself would land inside the 0.34 ns overlap pulse, which ends 0.76 ns after ref, and flag every locked cycle. The sample clock is therefore delayed to 0.6 ns after up rises (1.01 ns after ref at tt), by two clkdlybuf4s50_1, two dlygate4sd1_1 and a buf_1, whose delay tracks the flip-flop and reset path over corners, so a phase error of about 0.25 ns or more is flagged.

Run: benches/pfd.py, deck build/runs/pfd/try_tt/sweep.sp, corner tt.
