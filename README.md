# LACUS

LACUS is a 4.0 GHz LC clock generator for the forwarded clock of a die-to-die link on SKY130. It
multiplies a 125 MHz reference by 32 in an integer-N charge-pump PLL with two control paths. The
proportional path has its own pump, a resistor to a quiet common-mode node and its own varactor, and the
integral path has its own pump, a small capacitor and its own varactor, so no large loop-filter
capacitor is needed. The oscillator is a tail-less NMOS cross-coupled pair on a centre-tapped coil fed
from a dedicated 0.90 V rail through a small feed resistor, with a 3-bit capacitor bank that gives
eight bands. After reset the IP calibrates itself: its logic (lacus_ctrl) finds the band, measures
the loop gain, trims both pumps and closes the loop, and it reports lock and calibration failure in
its status register.

```
 ref 125 MHz ──►┌─────┐ up/dn (crossed) ┌──────┐ vp ┌──────────────────────────┐ tp/tn ┌────────┐ 4 GHz
                │ pfd │────────────────►│ cp P │───►│ vco_core + coil          │──────►│ outbuf │──► 200 fF/side
            ┌──►└─────┘                 ┌──────┐ vi │  pair, bank b[2:0],      │       └────────┘
            │      └───────────────────►│ cp I │───►│  varactors P and I,      │
            │                           └──────┘    │  tap feed from vosc      │
            │   lf: Rp, Cp and Ci to vcm,           └──────┬─────────────┬─────┘
            │   vcm from a varactor replica on ct ◄────────┘ ct          │
            │                                    ┌─────────────────────▼───────┐
            └──────────── div 125 MHz ◄──────────│ cml_div2 cml_div2 cml2cmos  │
                                                 │ clock_gate tspc_div2 x3     │
   bias: constant-gm cell, vbn and the pump     └──────────────┬──────────────┘
   references                                                   │ div q1 q0
   lacus_ctrl (ref_clk): start-up, band search, gain count, trim, lock, registers
```

## Results

The oscillator core is simulated as extracted from its layout (Magic's capacitance extraction,
parallel fingers merged), and every other block from its transistor schematic with junction areas
and estimated wire loads. Model rows use parameters that the `model` bench measures on those
netlists at the same corner. Unless a line says otherwise, the figures are those of `signoff run
signoff/lacus.toml` run by `.ci/run` on a clean clone of revision cba0c5b on eight cores, four
benches at a time. That run ended SIGNOFF OPEN: lock_drift at ss and static_phase_error_mismatch
are unmet, and both stand in `signoff/pending`. The CI run of 5d49a09, on the same circuits, printed
the same figures. The source
column says what each figure was simulated on. An unmet row is marked, and it stands in
`signoff/pending` with its reason.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Lowest frequency, vp at vcm, vi inside the monitor's window | at most 3.90 GHz | 3.680 | 3.540 | 3.808 | `vco` bench, extracted core; 0.092 GHz inside the limit at ff |
| Highest frequency, same window | at least 4.10 GHz | 4.323 | 4.211 | 4.413 | `vco` bench, extracted core; 0.111 GHz inside the limit at ss |
| Smallest overlap of adjacent bands over the window | at least 30% of a step | 91.6 | 91.9 | 104.4 | `vco` bench, extracted core |
| Peak across any thin-oxide terminal pair | at most 1.95 V | 1.841 | 1.752 | 1.924 | `vco` bench, extracted core; 0.026 V inside the limit at ff |
| Margin of the drawn core's range beyond 3.90 and 4.10 GHz | at least 0 MHz | 230.9 | 145.6 | 82.7 | `core` bench, extracted core (`signoff run signoff/vco_core.toml` in the same CI run) |
| First-harmonic amplitude equations against ngspice, worst point | at most 15% | 11.1 | | | `fit` bench, pair and coil in ngspice |
| Frequency equation with the refitted K0, worst point | at most 3% | 1.81 | | | `fit` bench, pair and coil in ngspice |
| Closed-loop -3 dB bandwidth after trim, 3.90 to 4.10 GHz | 2 to 4 MHz | 3.01 to 3.11 | 2.92 to 3.18 | 2.96 to 3.05 | `model` bench, model on the extracted core |
| Phase margin after trim | at least 55 deg | 66.0 | 70.1 | 63.0 | `model` bench, model on the extracted core |
| Lock from cold start, the one-band step path included | at most 10 us | 9.42 | 9.62 | 9.06 | `model` bench, model on the extracted core; 0.38 us inside the limit at ss |
| Bandwidth, trimmed at one end of -40 to 125 C, at the other | 2 to 4 MHz | 2.44 to 3.51 | 2.37 to 3.40 | 2.48 to 3.67 | `drift` bench, model on blocks measured with the extracted core, kit coefficients on xhigh_po |
| Phase margin, same | at least 55 deg | 64.2 | 68.2 | 58.4 | `drift` bench, model on the extracted core |
| Lock held along a ramp from -40 to 125 C and back, vi inside the monitor's window | 1 | 1 | 0 | 1 | `drift` bench, model on the extracted core, **unmet** at ss (4.00 GHz from 125 C in band 1 reaches the top trip; the shortfall is not printed yet) |
| Targets from 3.90 to 4.10 GHz at -40, 27 and 125 C, and in 2 MHz steps within 20 MHz of each band boundary, that fail to calibrate | 0 | 0 | 0 | 0 | `drift` bench, model on the extracted core |
| Static phase error, pfd and both pumps, no mismatch, worst of vi 0.8, 1.2 and 1.5 V | at most 40 ps | 8.2 | 10.2 | 16.0 | `pump` bench, schematic, read with ref and div through identical inverter chains; at the top level div leaves the TSPC stage with slower edges, which adds to the static phase error, so the top level's figure is larger |
| Static phase error, 10 mismatch samples | at most 40 ps | 8.3 to 43.3, 1 over | | | `pump` bench, schematic, **unmet**, 3.3 ps over the limit at sample 4, vi 0.8 V, read with ref and div through identical inverter chains; at the top level div leaves the TSPC stage with slower edges, which adds to the static phase error, so the top level's figure is larger |
| Integrated jitter, 10 kHz to 62.5 MHz, an estimate | at most 1.5 ps rms (stretch 1.2) | | 0.564 | | `jitter` bench, .noise and the impulse sensitivity function on the extracted core, each source through the model's closed loop |
| Reference spur, worst of no mismatch and two mismatch samples | at most -42 dBc | -69.2 | -61.3 | -75.3 | `spur` bench, pfd, pumps, bias and filter on schematic, Kp and Ki of the extracted core, read with ref and div through the pump bench's identical inverter chains, not with the top level's div from the TSPC stage, whose slower edges add to the static phase error |
| Phase error of the settling run with lacus_ctrl, largest of the last ten cycles where the run stops | at most 40 ps | 7.0 | 1.0 | 4.6 | `loop` bench, oscillator and divider fitted to the extracted core |
| Lock flag of lacus_ctrl at the end of the settling run | 1 | 1 | 1 | 1 | `loop` bench |
| Model against the settling run, phase-step response | at most 20% | 2.9 | 2.0 | 7.6 | `loop` bench, model and fitted run |
| Oscillator cycles per reference cycle, ten cycles on transistors | 32 | 32 | 32 | 32 | `loop` bench, extracted core |
| Correction of the right sign, ten cycles on transistors | 1 | 1 | 1 | 1 | `loop` bench, extracted core, vp read against vcm; the run of 22e2888 printed 0 at ss with vp read against its start, and the sign-off run of b847fec prints 1 (note on the ten-cycle run's vp reference) |
| Phase error of the whole transistor loop, largest of the last ten cycles where the run stops | at most 40 ps | 24.7 | | | `whole` bench, extracted core |
| Power of both rails in lock | at most 36 mW | 14.9 | | | `whole` bench, extracted core |
| Model against the whole transistor loop | at most 20% | 16.2 | | | `whole` bench, model and extracted core |
| Failed checks of the logic bench, cases, unknown outputs after reset | 0, at least 6, 0 | 0, 26, 0 | | | `logic` bench, RTL in Icarus around the model |
| Setup slack of the routed logic at the slow and fast corners, 5% derate | at least 0 ns | 0.27 slow, 1.57 fast | | | `flow` bench, stock OpenROAD flow on sky130hd |
| Hold slack of the routed logic, same corners | at least 0 ns | 0.25 slow, 0.14 fast | | | `flow` bench |
| Routing violations of the logic | 0 | 0 | | | `flow` bench |

Two measured rows are unmet, and every row of the specification now has its bench. The unmet rows
stand in `signoff/pending` with their reasons, together with the crossing cases that miss and the
project's own open items. The static phase error is read at vi 0.8, 1.2 and 1.5 V, which span the
vi monitor's window at every corner and temperature, each point with its own bias, pfd and pump
pair, so a sample holds three draws. One of ten mismatch samples, sample 4, gives 43.3 ps at vi 0.8 V
and the other nine 8.3 to 39.4 ps. The spread is the pfd's: over 40 seeds at tt its up and dn pulses
differ by 21.3 ps sigma, and its output paths carry most of it. A pfd with fourfold output paths
gave 7.1 to 23.3 ps over the same samples, but the loop bench's open-loop pilots lose their operating
point with it. A second attempt traced that to the pilots' undefined divider state: with div, q0 and
q1 held low at the operating point, the resized cell converged in every pilot and ran the loop bench
to its end at every corner in a copy of the tree, so it waits on that change to the loop bench (note
on the pfd's output paths). The pump bench was also run outside CI at the skewed process corners sf
and fs, 1.8 V and 27 C: 16.3 ps without mismatch and 18.4 to 60.3 ps over ten samples at sf (samples
3 and 4 over 40 ps), 11.9 ps and 14.9 to 41.7 ps at fs (sample 1 over), on the working tree of
2026-12-24 on 22a7417 (note on the pump bench at the skewed corners). Every static phase error
figure in this paragraph is read with ref and div through identical inverter chains; at the top
level div leaves the TSPC stage with slower edges, which adds to the static phase error, so the top
level's figure is larger.

The drift rows read the `drift` bench, which measures the blocks at -40, 27 and 125 C at the corner's
process and supply with the kit's temperature coefficients on xhigh_po (ngspice drops them) and holds
vi to the window of the vi monitor. With the search counting at the search level, the ramp of
4.00 GHz calibrated at 125 C at ss keeps band 1 and reaches the window's top trip on its way to
-40 C, so lock_drift is unmet at ss. A band's span inside the window, taken in common over the three
temperatures, is too narrow for a band step, the count's error and the search point's own drift,
and the ramp stops at the first drop, so the shortfall itself is not printed yet (note on the ramp at
ss reaching the window's bottom).

The sign-off's CPU time, summed over benches, corners and planted faults, was 362.1 minutes in the
CI run of cba0c5b with four benches at a time (328.0 in the benches, 34.1 in the faults; the user
time of the whole `.ci/run` was 364.8 minutes in 104.0 wall minutes). That machine took 1.45 to 2.22
times the CPU time of the CI run of 5d49a09 for each bench and fault on the same circuits, and that run summed
194.7 minutes (172.1 in the benches, 22.6 in the faults, 56 wall
minutes in all, note on the sign-off's CPU time), 211.8 minutes in the
CI run of b847fec (188.0 in the benches, 23.8 in the faults) and 228.6 minutes in the run of 22e2888
(205.7 in the benches, 22.9 in the bank and Cp faults), against the project's budget
of 180, which fits CI's 120 minutes on two cores. The spec stage took 42 minutes of wall time on eight
cores and the faults 8.4. The jitter, spur and flow benches add 18.4 minutes, and the older benches
took 20 to 40% more CPU time than in the run of 85938ce while up to 13 processes shared the eight
cores. The budget is not met, and it stands in `signoff/pending` (note on the sign-off's CPU time).
The datasheet, `doc/datasheet.md`, lays out every row at each corner with its source and run, from the CI run of cba0c5b.

## Using it

You need ngspice 45, the SKY130 kit under `$PDK_ROOT` (sky130A), Icarus Verilog, Python 3.11 with the
packages in `requirements.txt` (cocotb among them), and `signoff`, the project's sign-off command.
Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list, which is not a sign-off.

Two commands cover most uses. The first runs the whole transistor loop on the extracted core at one
corner (tt unless you give `CORNER=ss` or another) and prints its figures:

    python3 -m pip install -r requirements.txt && make loop

It draws and extracts the core first if `build/merged/vco_core.spice` is missing or older than the
layout scripts, then takes about 24 CPU minutes on one core at tt (23.5 CPU minutes and 23.9 wall
minutes for `make loop` on the working tree of 2026-12-24 on 22a7417). It prints `locked`,
`lock_error_ps`, `power_mw` and `model_error_pct`, the same figures as the sign-off's `whole` bench
at tt, and leaves its decks, logs and records in `build/runs/loop/whole_tt/` (or under
`$SIGNOFF_DIR` when you set it).

The second runs the tests and the sign-off:

    make test

It runs pytest (about half a minute) and then `signoff run` on each configuration in `signoff/`,
about 229 CPU minutes, 51 wall minutes on eight cores (sign-off run of 22e2888). Each run's verdict and
figures land in `build/signoff/NAME/report.json`, and each bench's run folders under
`build/signoff/lacus/spec/BENCH/CORNER/`. `make plots` redraws the plots in `doc/plots/` from
those records.

`make help` lists every target with its run time:

| Target | What it runs | Time at tt |
|---|---|---|
| `make loop` | whole transistor loop on the extracted core, model against it | 23.5 CPU minutes |
| `make vco` | oscillator bench: range, band overlap, gains and stress | 3.5 CPU minutes |
| `make core` | the drawn core's range in its end bands | 0.2 CPU minutes |
| `make model` | logic bench, then the block parameters and the loop model's rows | about 3.5 CPU minutes |
| `make logic` | lacus_ctrl in Icarus around the model at the tt, ss and ff parameters | 0.3 CPU minutes |
| `make spur` | reference spur: the extracted core's gains, then the pfd, pumps and filter in lock | 1.4 CPU minutes |
| `make jitter` | integrated jitter estimate at ss, with the share of each source | 4.4 CPU minutes at ss |
| `make flow` | lacus_ctrl through the stock OpenROAD flow on sky130hd, slack and routing violations | 8.8 CPU minutes |
| `make vco-fit` | oscillator equations refitted to ngspice over pair width and coil | 0.2 CPU minutes |
| `make calibrate` | band and gain counts on the transistor top level through lacus_ctrl | about 3 CPU hours |
| `make tables`, `make layout`, `make extract`, `make all` | gm/ID tables, the drawn core, its extraction | seconds |
| `make plots` | every plot, from the sign-off run's records (`SIGNOFF_RUN=DIR` for another) | seconds |
| `make datasheet` | `doc/datasheet.md` from the sign-off run's table and figures (`SIGNOFF_RUN=DIR` for another) | under a second |
| `make test` | pytest, then `signoff run` on each configuration | see above |

The times are those of the make runs named in `make help`. A bench script also runs alone, as
`python3 benches/BENCH.py --corner C`, and under the sign-off as `signoff sim signoff/lacus.toml
BENCH --corner C`. Both read the same extracted core. An unknown corner, a missing kit, simulator,
sign-off command or extraction stops a target or a bench with one line that says what to do. The
default trim table in `rtl/lacus_trim_table.svh` is generated from `tests/cases/blocks_tt.json` by
`python3 -m lacus.model --trim-table`, and the three parameter sets in `tests/cases/` by `python3
benches/model.py --corner C --write-blocks tests/cases/blocks_C.json`.

`make datasheet` writes `doc/datasheet.md` from the sign-off run in `build/signoff/lacus`
(`SIGNOFF_RUN=DIR` for another run's folder). It lays out every row of the specification at each
corner with its figure, the sign-off's status and its source, the pending list, the ports
(`doc/ports.toml` gives each port's direction and function), the registers of `doc/logic.md` and
the plots.

## Design

### Oscillator

The cross-coupled LC-tank oscillator
analysis, written out in `lacus/oscillator.py` from gm/ID tables of the kit's nfet, places the design at
the border between current-limited and voltage-limited operation and gives the coil (1.07 nH a half, Q
= 10) and a 75 um pair at 6 mW (analysis, `python3 -m lacus.oscillator`, tt). The core uses 48 um,
below that border, because 34 um did not start in band 7 at ss and wider pairs draw more current
for a swing that the feed must then hold down at ff (the design notes on start-up at ss and stress
at ff). The `fit` bench sweeps pair width and half-coil inductance in ngspice, refits the analysis's
K0 to SKY130 and finds the border itself near 200 um, where the swing still grows by 15% from 48 to
96 um. The feed resistor enters the analysis as part of the series drop that sets the tank's DC
level, and it holds the tank's peak within 1.95 V at ff.

The drawn core passes DRC in the kit's KLayout deck and Magic's full rules and matches its
schematic in LVS (`signoff run signoff/vco_core.toml`, which also catches its planted missing via).
Its extraction holds 614 fF of wiring capacitance, about 55 fF from each tank node to ground, 17 fF
between the tank nodes and 10 to 14 fF to vdd. The wiring lowered band 4 at tt by 4.8%, so the fixed
MIM capacitors went from 0.71 to 0.57 pF a side, and the tap feed went from 18 to 22 ohm at ff to keep
the peak at ff at 1.924 V (note on the range and stress of the extracted core). The core range row
is from `signoff run signoff/vco_core.toml` in the same CI run. The oscillator bench's `--stress
BAND` runs one band over the whole vp and vi range and halves the time step until the peak stands
still; at ff, 125 C with high passives it reads 1.9488 V on a bank switch of the extracted core, 1.2 mV
inside the limit (`benches/vco.py --corner ff --temp 125 --passives high --stress 1` on the working
tree of 2026-12-25 on 8a3c87e), and two attempts to widen that margin are not adopted yet (note on the band switch gate to plate at ff and 125 C).

### Control paths and filter

Frequency falls as vp or vi rises, so a reference that leads must lower both control nodes. The top
level therefore drives the pumps' dn inputs from the pfd's up output and their up inputs from its dn
output.

The filter's common mode vcm is the source of an lvt pfet follower whose gate sits at 0.88 of the coil
tap's level. It is the varactor's own device, so vcm follows the varactor's threshold over process,
supply and temperature and sits about 0.3 V below its steepest point, where Kp is about 92% of its
peak. Ci returns to vcm, and vi is preset to a search level an eighth of vdd − vcm above vcm, so vi
rides on the same slope and the integral pump only carries the residual of the band search, which the
search level centres between the window monitor's exit trips. The constant-gm bias sits on an n-diffusion and
isolated p-well resistor pair, whose rise with temperature cancels most of the mobility's fall.

### Calibration and lock

After reset, lacus_ctrl waits for bias, vcm and vi, finds the band by a binary search of 1 GHz edge
counts, measures the loop gain by forcing the proportional pump up and then down, picks the pump trim
from a table, closes the loop on a reference edge and watches lock through the pfd's samplers. When
vi leaves the window toward the target before lock, a band from 1 to 6 steps once toward the target
and closes again, and cal_fail is set in band 0 or 7 or on a second exit. Its
ports, registers and sequence are in `doc/logic.md`, and the loop model that mirrors it is described
in `doc/model.md`.

The calibration counts were run once on the whole transistor top level at tt, outside CI, before the
oscillator core was drawn, so they are figures of the schematic core with its 0.71 pF fixed capacitors
and have not been rerun on the extracted one. They were run with
lacus_ctrl in Icarus through d_cosim (`make calibrate`, that is `benches/calibrate.py` of revision
2da9135, whose cells are those of 0eab76a; 2.5, 31.0 and 143.3 CPU minutes for its three runs).
Each run starts with the bias on and vi at vcm from the operating point, since the start-up is
measured by the bias bench, and the reference runs at 1 GHz through the first 240 edges of the
logic's start-up wait; every count window runs at 125 MHz.

| Count at tt | lacus_ctrl | Gated 1 GHz edges in the waveform | Decoded from q0, q1, div | Model |
|---|---|---|---|---|
| Eight-count check, the gate opened for one edge at a time, 0 to 9 edges | | 9 single edges, all eight states | 0 decode errors | |
| First band count of the search, band 4, 64 cycles | 506 | 506 | 506 | 504.0 |
| Gain count, band 3, proportional pump forced up, 256 cycles | 2026 | 2026 | 2026 | 2022.2 |
| Gain count, forced down | 2094 | 2094 | 2094 | 2087.1 |
| Count difference D and trim code | 68, code 11 | | | 64.8, code 11 |

Band 4 runs at 3.951 GHz with vp and vi at vcm, below the target, so the logic and the model both
clear its bit. The forced points sit at 1.344 and 0.908 V against the model's 1.342 and 0.911 V, and
the transistor D is 4.9% above the model's, inside the trim's 8% error budget.

### Loop benches

The model's parameters at each corner are measured by the `model` bench: vcm 1.114, 1.011 and
1.186 V, Rp 12.9, 14.8 and 11.0 kohm, the whole vp node 0.63, 0.58 and 0.64 pF (of which the filter's
Cp is 0.040, 0.045 and 0.034 pF), the whole vi node 17.6, 19.7 and 15.7 pF, the proportional pump at
trim code 9 67.1, 57.0 and 79.7 uA, and a pulse gain of 1.27 to 1.29, the charge that the transistor
pfd and pumps deliver in a cycle over the DC current times the skew. In the `vco` bench the extracted
oscillator's gains at vcm are 303, 314 and 291 MHz/V for vp and 255, 266 and 245 MHz/V for vi at tt,
ss and ff, with one sign of df/dv over the rail-to-rail sweep in every band and band steps of 66 to
74 MHz. Kp at vcm moved by 5 to 9% from -40 to 125 C at each corner on the schematic core
(`benches/vco.py --corner C --temp T`, before the core was drawn).

The `loop` bench fits a behavioural oscillator and divider to open-loop pilots of the whole transistor
deck at the corner, then runs the transistor pfd, pumps, filter and bias with lacus_ctrl in Icarus
through ngspice's d_cosim, started from preset codes with the divider 300 ps ahead. The same bench
runs ten reference cycles of the whole transistor top level started in lock. The whole loop at tt
starts from band 3 and trim code 9, with vi from its own open-loop pilots and vcm and the tap filter
at their state in oscillation. From a 300 ps phase error the error falls through zero and undershoots to
-50 ps, where it holds for about 130 ns while the loop tracks the tank's slow drift after its start,
and then comes back inside 40 ps. The run stops one check after the error has stayed inside for ten
cycles, at 0.60 us, and printed 24.3 ps, the largest error over the last ten reference cycles, in
25.1 CPU minutes. That figure is read on a tail that is still moving, so it is not a static error.
A copy of the same bench of c9da254 without its early stops, held to its full 125 cycles outside CI,
ended at -8.5 ps, steady to 0.5 ps (note on
the plateau of the whole loop's error). The settling run stops at its first check with the lock
flag held. Over its last ten cycles the error still shrinks by about 0.2 ps a cycle at tt and 0.6
to 0.8 ps at ss and grows by about 0.1 ps at ff, so its 12.4, 35.1 and 12.6 ps are also read on the
tail of the step response. The fitted
oscillator of the settling run carries the varactors' load on vp and vi, 0.54 and 0.53 pF at tt,
which the bench measures on the running oscillator at its corner, and the model compared with either
loop gets the same load (note on the varactor load of the fitted oscillator).

### Jitter and reference spur

ngspice has no periodic noise analysis and its devices are silent in transient, so the `jitter` bench
estimates integrated jitter at ss from sensitivities and device noise. Thirty-two small charge kicks
across one cycle of the extracted core, in the band that holds 4.0 GHz, give the oscillator's impulse
sensitivity (rms 0.375). `.noise` at 16 frozen instants of the cycle gives the core's own noise,
and `.noise` of the pumps, the loop filter, the pfd and the divider chain gives the loop's sources.
Each source is shaped by the model's closed loop where the calibration ends for 4.0 GHz and
integrated from 10 kHz to 62.5 MHz. At ss this gives 0.569 ps rms, of which the proportional pump
gives 35% of the variance, the divider and follower that set vcm 31%, Rp 12%, the integral pump 9%,
the pfd, reference and divider edges 12% and the core 1% (`python3 benches/jitter.py --corner ss` on
the working tree of 2026-12-24 on fc8ac80). The reference is taken at an assumed -150 dBc/Hz floor.
The noise decks run the kit's xhigh_po and iso_pw on copies with plain bodies, because ngspice gives
the kit's resistor bodies no thermal noise (note on the kit resistors in the jitter bench), and the
kick transient biases the loads' tails from a source at the bias cell's own vbn, which stands in
`signoff/pending` (note on the kick deck's pace). `doc/plots/phase_noise_ss.png` shows the output
phase noise by source.

The `spur` bench first runs the extracted core with its loads in the band nearest 4.0 GHz and steps
vp and then vi 50 mV either side of vcm, which gives Kp, Ki, the varactors' capacitance and the tank's
DC level. It then runs the transistor pfd, both pumps at trim code 9, the bias and the filter in lock,
with xhigh_po in the kit's temperature reading, vp and vi loaded by kit capacitors of the measured
varactor load, and ref and div at 125 MHz through the pump bench's drivers. A secant search of
three-cycle runs finds the div skew at which the integral pump's charge a cycle is zero, and the spur
is 20 log10(|Kp Vp1 + Ki Vi1| / (2 f_ref)), with Vp1 and Vi1 the 125 MHz components of vp and vi. At
that skew the ripple comes mostly from the proportional pump's remaining charge a cycle, Q, and it can
be checked by hand as Vp1 = 2 Q f_ref |Z|, where Z is Rp in parallel with the node's 0.6 pF. The row
takes the worst of the run without mismatch and two mismatch samples.

### Logic flow

lacus_ctrl goes through the stock OpenROAD-flow-scripts flow on sky130hd with `make flow` (`python3
flow/run.py`). The script copies `rtl/`, `flow/config.mk`, `flow/lacus_ctrl.sdc` and
`flow/post_cts.tcl` into `build/flow/` (`$SIGNOFF_DIR/flow` under the sign-off), runs synthesis
through routing and the final report on one thread, and then times the routed design in OpenSTA one
corner at a time (`flow/slack.tcl`) with that corner's Liberty, the SDC and the flow's extracted
parasitics. The flow repairs timing at both of its corners, ss_100C_1v60 and ff_n40C_1v95. Yosys
reads the SystemVerilog through slang and leaves the adders to ABC. ref_clk is constrained at 8 ns
and div_clk at 7.2 ns, above the fastest band's 4.41 GHz over 32. Port budgets count from the
registers' mean clock arrival once the tree is built, and every path carries a 5% derate.

| Ports | Budget outside the block |
|---|---|
| rst_n, reg_sel, reg_we, reg_addr, reg_wdata | input 3.2 ns max, 0.2 ns min |
| reg_rdata | output 3.2 ns max, 0 min |
| bias_en, preset_i, pfd_en, force_up, force_dn, gate, div_rstb, band, trim_p, trim_i, lock, cal_fail | output 2.0 ns max, 0 min |
| vi_low, vi_high, lk_up, lk_dn, q0, q1 | 2 ns to the first synchroniser flop, no hold check |
| div_clk count into ref_clk, div_rstb into the div_clk counter | 8 ns and 2 ns, no hold check |

The count decisions first missed setup at the slow corner by 3.59 ns, so the decode, the distance
from the target, the gain difference and the trim compares are now registered while a count drains
(note on the count decisions).

### Block benches

The block benches that no row reads were run by hand on the final cells: the pump references over
temperature (`benches/bias.py`) give Ip Rp within 0.28% of each other with and without the kit's
coefficients on xhigh_po, and Kp Ip Rp moves 0.4, 4.5 and 3.9% end to end at tt, ss and ff in the kit's reading, with the
proportional reference now vz over an xhigh_po string beside Rp (bias bench runs on the cells of 7385732); the start-up deck
of bias, vcm and vi (`benches/bias.py --startup`) settles in 1.41 us at ss and -40 C with the pump before
its sensing resistor and in 1.04 us with it, in 1.13 us with the window monitor's buffered preset in the deck (`benches/bias.py --startup --corner ss`, working tree of 2026-12-24 on 01cdab1), and lacus_ctrl waits 1.6 us; the filter (`benches/lf.py`) keeps vcm between 0.96
and 1.26 V over every corner and temperature; the clock gate (`benches/clock_gate.py`) cuts no pulse
at tt, ss or ff. The pump bench's compliance run (`benches/pump.py --corner C`) keeps both forced
points of the gain count at or below 1.434 V, at least 0.17 V inside the range where the pumps'
currents agree on a 1.71 V supply.

Each block's shortest bench was also run once outside CI at the crossings that the specification's
ranges allow: ss at 1.71 V and -40 C, ff at 1.71 V and 125 C, and each process with the other
corner's passives. The divider's second stage stopped dividing at ss and 125 C with low passives,
so its latch loads went from 900 ohm to 1.25 kohm (note on the divider's second stage over the
passives). The pump bench reads no static phase error at ss, 1.71 V and -40 C, and with div from
the top level's TSPC stage the static phase error there fails 40 ps at the window's bottom and top;
it stands in `signoff/pending` (note on the crossings). The model bench at ss, -40 C with low
passives first stopped on window trips read out of order, and with the trips read on a resolved
ramp it runs to its end there (note on window trips misread on a coarse time step).

### Plots

The tuning curves of every band at tt (`doc/plots/tuning_tt.png`, from the vco bench), the lock
transient of the whole transistor loop (`doc/plots/lock_tt.png`) and of the settling run with
lacus_ctrl's lock flag (`doc/plots/lock_hybrid_tt.png`), the model against the whole loop
(`doc/plots/model_step_tt.png`), the output phase noise by source at ss
(`doc/plots/phase_noise_ss.png`, from the jitter bench) and the drawn core
(`doc/plots/vco_core_layout.png`) are drawn by
`make plots` from the records of the sign-off run in `build/signoff/lacus` (`SIGNOFF_RUN=DIR` for
another run's folder). Each title names its corner, whether the oscillator core is extracted, and the
command and revision that made the record. The PNGs in `doc/plots/` were drawn from the records of the sign-off run of 22e2888 on a clean
clone, as their titles say.

### Layout

Only the oscillator core is drawn. `make layout` runs `layout/vco_core.py`, one gdstk script, and
writes `build/gds/vco_core.gds` (61 x 131 um). From the bottom up it holds the cross-coupled pair in
A B B A groups of eight fingers under its two tank buses, the integral and proportional varactor
rows in one n-well in the same A B B A order, the three bank bits (switches in the middle, MIM units
and pull-up resistors on each side), the fixed tank capacitors and the tap decoupling with the feed
resistor from vosc above them. Each tank node runs up a metal 4 spine beside its column of MIM units.
The coil stays outside as its pi model, and every port is labelled on metal in the top cell.

`make extract` runs `signoff extract -D merged="" signoff/vco_core.toml`, which writes Magic's
capacitance extraction to `build/extracted/vco_core.spice` (the empty `merged` lets it run before the
merged netlist exists), and then `layout/merge.py`, which merges each set of
parallel fingers into one device of nf fingers with their widths, areas and perimeters summed on
each net, into `build/merged/vco_core.spice`. Both configurations name that netlist as the core's
extracted one, so every bench and the whole loop simulate it. signoff holds it to the schematic and
to Magic's capacitance. Merged, the vco bench (`benches/vco.py --corner tt` on each netlist) takes
2.9 CPU minutes instead of 6.7, and its figures move by 0.14% or less in frequency and 1.2% in gain
(note on the extracted core's CPU time). `make layout-plot` draws `doc/plots/vco_core_layout.png`
with KLayout (`$PYTHON_EXE` must have the klayout module).

### Blocks

| Block | File | What it is |
|---|---|---|
| vco_core | `cells/vco_core.spice`, drawn by `layout/vco_core.py` | tail-less nfet_01v8 pair, 3-bit cap_mim_m3_1 bank with nfet switches, inversion-mode pfet_01v8_lvt varactors with n-wells on vdd, tap feed from vosc |
| coil | `cells/coil.spice` | pi model, Q = 10 at 4 GHz, never drawn |
| cml_div2 | `cells/cml_div2.spice` | CML divide-by-two, clocked from the tank through coupling capacitors |
| cml2cmos | `cells/cml2cmos.spice` | 1 GHz CML to rail-to-rail |
| clock_gate | `cells/clock_gate.spice` | synchroniser and latch-based gate of the TSPC chain's 1 GHz clock |
| tspc_div2 | `cells/tspc_div2.spice` | TSPC divide-by-two, rising edge, reset to 0 |
| pfd | `cells/pfd.spice` | tristate detector of kit flip-flops with an enable and two lock samplers |
| opamp | `cells/opamp.spice` | complementary-input folded cascode for the pumps' replica loops |
| cp | `cells/cp.spice` | replica-biased cascode pump with a geometric 4-bit trim, forcing at one quarter, op-amp sensing through a series resistor |
| lf | `cells/lf.spice` | Rp and Cp to vcm, Ci to vcm, vcm from an lvt pfet follower of the coil tap's level, vi preset to the monitor's search level |
| bias | `cells/bias.spice` | constant-gm cell on an n-diffusion and p-well resistor pair with start-up and vbn; the integral pump's reference from the constant-gm current, the proportional pump's from an nfet diode's voltage over an xhigh_po string beside Rp |
| viwin | `cells/viwin.spice` | two comparators with hysteresis on vi, thresholds from an xhigh_po string from vdd through vcm to vss, and the search level vcm + (vdd - vcm)/8 from a tap of the same string through a unity-gain buffer; outputs held low while bias_en is low |
| outbuf | `cells/outbuf.spice` | CML buffer into 200 fF per side |
| lacus_ctrl | `rtl/lacus_ctrl.sv` and `rtl/ctrl_*.sv` | calibration and lock logic on ref_clk, synthesisable SystemVerilog |

The parents `cells/vco.spice` (core and coil), `cells/divider.spice` and `cells/lacus.spice` are
included by the benches and hold only leaf instances and wire estimates. Design failures met on the
way, with their causes and fixes, are in `doc/notes/`. The review of the plan is in
`doc/design_review.rst`.
