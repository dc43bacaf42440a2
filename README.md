# LACUS

LACUS is a 4.0 GHz LC clock generator for the forwarded clock of a die-to-die link on SKY130. It
multiplies a 125 MHz reference by 32 in an integer-N charge-pump PLL with two control paths. The
proportional path has its own pump, a resistor to a quiet common-mode node and its own varactor, and the
integral path has its own pump, a small capacitor and its own varactor, so no large loop-filter
capacitor is needed. The oscillator is a tail-less NMOS cross-coupled pair on a centre-tapped coil fed
from a dedicated 0.90 V rail through a small feed resistor. The cross-coupled LC-tank oscillator
analysis, written out in `lacus/oscillator.py` from gm/ID tables of the kit's nfet, places the design at
the border between current-limited and voltage-limited operation and gives the coil (1.07 nH a half, Q
= 10) and a 75 um pair at 6 mW (analysis, `python3 -m lacus.oscillator`, tt). ngspice already finds a
48 um pair at its voltage limit at tt, and that width still starts in band 7 at ss (`benches/vco.py` at
tt and ss, schematic; the design notes on start-up at ss and stress at ff), so the core uses 48 um. The feed resistor enters the analysis as part
of the series drop that sets the tank's DC level, and it holds the tank's peak within 1.95 V at ff.

```
 ref 125 MHz ──►┌─────┐ up/dn (crossed) ┌──────┐ vp ┌──────────────────────────┐ tp/tn ┌────────┐ 4 GHz
                │ pfd │────────────────►│ cp P │───►│ vco_core + coil          │──────►│ outbuf │──► 200 fF/side
            ┌──►└─────┘                 ┌──────┐ vi │  pair, bank b[2:0],      │       └────────┘
            │      └───────────────────►│ cp I │───►│  varactors P and I       │
            │                           └──────┘    │  tap fed from vosc       │
            │   lf: Rp, Cp to vcm on vp; Ci on vi   └────────────┬─────────────┘
            │                                    ┌───────────────▼─────────────┐
            └──────────── div 125 MHz ◄──────────│ cml_div2 cml_div2 cml2cmos  │
                                                 │ gate tspc_div2 x3           │
   bias: constant-gm cell, vbn and the pump     └──────────────────────────────┘
   references
```

Frequency falls as vp or vi rises, so a reference that leads must lower both control nodes. The top
level therefore drives the pumps' dn inputs from the pfd's up output and their up inputs from its dn
output.

## Results

Every figure below comes from the transistor schematics with junction areas and estimated wire
loads. No block is drawn yet, so no figure is from an extracted layout, and the z-domain model is not
built yet. Each figure names the bench that made it. Bench runs are `signoff sim signoff/lacus.toml
BENCH --corner C` or the bench script itself with `--corner C`.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Lowest frequency, vp at vcm, vi 0.3 to 1.5 V | at most 3.90 GHz | 3.650 | 3.470 | 3.812 | `vco` bench, schematic |
| Highest frequency, same window | at least 4.10 GHz | 4.353 | 4.200 | 4.476 | `vco` bench, schematic |
| Smallest overlap of adjacent bands | at least 30% of a step | 120 | 139 | 115 | `vco` bench, schematic |
| Peak across any thin-oxide terminal pair | at most 1.95 V | 1.838 | 1.750 | 1.924 | `vco` bench, schematic |
| Static phase error, pfd and both pumps, no mismatch | at most 40 ps | 9.9 | 10.6 | 5.3 | `pump` bench, schematic |
| Static phase error, 10 mismatch samples | at most 40 ps | 10.7 to 44.8, 1 over | | | `pump` bench, schematic |
| Settled phase error, whole transistor loop | at most 40 ps | 3.5 | | | `whole` bench, schematic |
| Power of both rails in lock | at most 36 mW | 15.2 | | | `whole` bench, schematic |

All figures in the table, and those below it, are those of `signoff run signoff/lacus.toml`, run by
`.ci/run` on a clean clone of revision 73f462e held to two cores (the later revisions change
documents, comments and a divider-bench helper that the sign-off run does not call), on the schematic
netlists. A later `.ci/run` on a clean clone of 0e6e1a4, on all eight cores, printed the same eight
figures; its whole bench took 17.9 CPU minutes. In that run's `vco` bench the oscillator's gains at
vcm are 291, 297 and 301 MHz/V for vp and 163, 166 and 168 MHz/V for vi at tt, ss and ff, with one sign
of df/dv over the rail-to-rail sweep in every band, and band steps of 72 to 77 MHz.

The whole loop at tt starts from band 3 and trim code 9, with vi from a short settling run of its own
and a 300 ps phase error. In the sign-off run it came within 40 ps after 0.25 us and settled to 3.5 ps
(largest error over the last ten reference cycles of a 0.40 us run) in 21.1 CPU minutes, on two cores
shared with the other benches (`whole` bench, `benches/loop.py whole --corner tt`). The run ends once
settled or after 125 reference cycles, whichever comes first.

The rows of the model (bandwidth, phase margin, lock time), the fit of the oscillator equations, the
jitter estimate, the reference spur, the settling and ten-cycle runs at every corner, the logic and its
flow are not built yet. They stand in `signoff/pending` with their reasons.

The tuning curves of every band at tt (`doc/plots/tuning_tt.png`, from the `vco` bench of the sign-off run
by `benches/plot_tuning.py`) and the lock transient of the whole transistor loop at tt
(`doc/plots/lock_tt.png`, from the `whole` bench of the sign-off run by `benches/plot_lock.py`) are the
project's two plots.

## Using it

You need ngspice 45, the SKY130 kit under `$PDK_ROOT` (sky130A), Python 3.11 with the packages in
`requirements.txt`, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS`
from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending
list, which is not a sign-off.

To set up and run the whole transistor loop at the default corner (tt):

    python3 -m pip install -r requirements.txt && make loop

To pass the tests (pytest, then `signoff run` on each configuration in `signoff/`):

    make test

Other targets are `make vco CORNER=ss` for the oscillator bench at one corner and `make tables` for
the gm/ID tables. The targets `vco-fit`, `model`, `layout`, `extract` and `datasheet` are not built yet
and exit with a message saying so.

## Blocks

| Block | File | What it is |
|---|---|---|
| vco_core | `cells/vco_core.spice` | tail-less nfet_01v8 pair, 3-bit cap_mim_m3_1 bank with nfet switches, inversion-mode pfet varactors with n-wells on vdd |
| coil | `cells/coil.spice` | pi model, Q = 10 at 4 GHz, never drawn |
| cml_div2 | `cells/cml_div2.spice` | CML divide-by-two, clocked from the tank through coupling capacitors |
| cml2cmos | `cells/cml2cmos.spice` | 1 GHz CML to rail-to-rail |
| tspc_div2 | `cells/tspc_div2.spice` | TSPC divide-by-two, rising edge, reset to 0 |
| pfd | `cells/pfd.spice` | tristate detector of kit flip-flops with an enable and two lock samplers |
| opamp | `cells/opamp.spice` | complementary-input folded cascode for the pumps' replica loops |
| cp | `cells/cp.spice` | replica-biased pump with a geometric 4-bit trim and forcing at one eighth |
| lf | `cells/lf.spice` | Rp and Cp to vcm, Ci to vss, vcm divider, vi preset switch |
| bias | `cells/bias.spice` | constant-gm cell with start-up, vbn and the two pump references |
| outbuf | `cells/outbuf.spice` | CML buffer into 200 fF per side |

The parents `cells/vco.spice` (core, coil and the tap feed), `cells/divider.spice` and
`cells/lacus.spice` are included by the benches. Design failures met on the way, with their causes
and fixes, are in `doc/notes/`. The review of the plan is in `doc/design_review.rst`.
