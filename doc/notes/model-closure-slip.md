# Cycle slip at loop closure

The model's cold start at the nominal loop slipped a whole reference cycle right after closure and locked at 8.40 to 8.45 us (lacus.model cold_start on nominal_blocks(), seeds 0 to 5, with a start-up wait of 125 cycles). At closure the divider restarted with div_rstb low for one cycle and pfd_en rose one cycle later. Because pfd_en comes from a ref_clk flip-flop, it rose just after the reference edge that started its cycle, and the pfd missed that edge. The restarted divider's first edge followed 0 to 1 ns later and set dn for almost the whole period, so vp ran to 1.64 V and the loop pulled the wrong way before it acquired.

The calibration sequence now raises pfd_en in the restart cycle itself, while div_rstb still holds the divider, so the first reference and divider edges after release pair up. The same runs then lock at 7.62 to 7.70 us with no slip, and at 8.62 to 8.70 us with the start-up wait of 250 cycles adopted since.
