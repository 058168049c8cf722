# Iroise-Quad

Iroise-Quad is a dual-band 2.4/5.2 GHz quadrature down-converter hard macro on
IHP SG13G2 for a WLAN receiver. A single-ended LO is split into I and Q by a
dual-band CR-LR network with MOS varactor trim. Two limiting baluns, each a
pre-amplifier that fully switches an emitter-coupled pair whose tail current
sets the LO amplitude, drive an I and a Q switching quad. A micromixer
converts the 50 ohm RF input into a current that the two quads share, and two
fully differential IF amplifiers drive the outputs. Its main figure is an
image rejection of at least 30 dB after production trim, in both bands and
over corners.

The LO core (network, varactor banks, balun DAC, both baluns and both quads),
the micromixer, the IF amplifier, the bias cell, the level shifter and the
test bus are drawn, each by one Magic script, and simulated from their
extractions in every bench that places them. A
real-number SystemVerilog model, fitted at each corner from short block
runs, carries the 16 by 16 trim map of each band, and its trim search picks
the codes at which the trim bench simulates the whole macro on transistors.
Each of the 40 mismatch samples at the slow corner is also trimmed as a
production tester would trim it: measured at the mid code, given codes from
a table of every code's step, and measured again.
The test controller behind the three-wire test port is synthesisable
SystemVerilog, runs around the model in a self-checking testbench, and goes
through the kit's stock OpenROAD flow. The datasheet is
[doc/datasheet.rst](doc/datasheet.rst).

## 1. Block diagram

The LO and RF enter on the left, the IF leaves on the right, and the trim
codes and bias enter from below.

```
          +------------------------ lo_core (drawn) ---------------------------+
 lo_in ---+--L1--C1+bank A--arm_i--Rt   pre-amp, pair I ---> quad I -----------+--> if_amp I --> if_ip, if_in
          |                                                    ^               |
          +--L2--C2+bank B--arm_q--Rt   pre-amp, pair Q ---> quad Q -----------+--> if_amp Q --> if_qp, if_qn
          |        ^                       ^ tails             ^               |     (band swap)
          |   varactor code            balun_dac code          |               |
          +----------------------------------------------------|---------------+
 rf_in ----------------------------------------------------- micromixer
 ibias --> bias --> rails and legs of every block --> test_bus --> tbus
 12 control bits at 1.2 V --> level_shifter (12) --> codes, band, test-bus select
```

## 2. Results

The table gives the figures of `signoff run signoff/iroise_quad.toml` and
`signoff run signoff/lo_core.toml` in `.ci/run` on a clean clone of commit
2a308cb on 2026-12-23, where both ended SIGNOFF PASS. lo_core is simulated
from its extraction, with its MOS fingers merged by `tools/reduce_mos.py`,
in chip, compression, mismatch, trim_span, trim, startup, tbus_select,
noise and ports, in lo_path (outside CI) and in the model's block runs that
place it. if_loop, if_match and test_bus contain no lo_core. Each figure is
the worst over the corners that the row names. The datasheet gives every
row at each corner.

| Row | Limit | Figure | Bench, corner, netlist |
|---|---|---|---|
| Image rejection after trim, 2.4 / 5.2 GHz | at least 30 dB | 41.80 / 43.62 dB | trim, slow / fast, core extracted, codes from the model's search |
| Image rejection after trim, typical (stretch) | at least 40 dB | 58.60 / 49.55 dB | trim, typical, core extracted |
| Image rejection after production trim, 40 mismatch samples, both bands | at least 30 dB | 38.16 dB (25.41 dB before trim) | mismatch, slow, 85 C, 2.4 GHz, core extracted |
| Image rejection left by the IF amplifiers' mismatch, 40 samples | at least 40 dB | 41.96 dB | if_match, slow, -20 C, schematic |
| Image rejection after trim at LO -3 and +3 dBm, 0 dBm codes | at least 30 dB | 37.35 dB | trim, slow, 5.2 GHz, LO -3 dBm, model fitted at the corner |
| Model conversion gain against the transistors at the trim codes | at most 1 dB | 0.06 dB | trim, fast, core extracted |
| Conversion gain, 2.4 / 5.2 GHz, LO -3 dBm | at least 10 dB | 17.12 / 17.04 dB | chip, fast, core extracted |
| Conversion gain at LO 0 dBm, 2.4 / 5.2 GHz | | 17.58 / 17.54 dB | trim, typical, core extracted |
| Image rejection at the mid code, typical, 2.4 / 5.2 GHz | at least 22 dB | 58.60 / 49.55 dB | chip, typical, core extracted |
| Image rejection at the mid code, every corner, LO 0 dBm | at least 22 dB | 34.58 dB | chip, fast, 2.4 GHz, core extracted |
| Image rejection at the mid code, every corner, LO -3 dBm | at least 22 dB | 34.93 dB | chip, fast, 2.4 GHz, core extracted |
| Image rejection at the mid code, every corner, LO +3 dBm, RF -20 dBm | at least 22 dB | 34.10 dB | chip, fast, 2.4 GHz, core extracted |
| Gain change, small signal to -20 dBm, 2.4 GHz | at most 1 dB | 0.23 dB | compression, slow, core extracted |
| IF amplifier loop phase margin, Tian's probe | at least 55 deg | 61.89 deg | if_loop, fast, schematic |
| Mismatch yield at 22 dB, 40 samples, 2.4 and 5.2 GHz | at least 0.95 | 1.00 at -20 and 85 C | mismatch, slow, core extracted |
| Supply current at 3.0 V | at most 21 mA | 11.38 mA | chip, typical, core extracted |
| Phase trim reach each way, 2.4 / 5.2 GHz | at least 12 deg | 16.72 / 17.41 deg | trim_span, typical, core extracted |
| IF amplitude trim reach each way, 2.4 / 5.2 GHz | at least 1.5 dB | 1.84 / 1.70 dB | trim_span, typical, core extracted |
| RF input return loss, 2.4 and 5.2 GHz, varactor codes 0, 8, 15 | at least 10 dB | 24.27 dB | ports, slow, whole macro, core extracted |
| LO input return loss (no row) | | 7.3 dB | ports, fast, 5.2 GHz, varactor code 15, core extracted |
| Largest npn13G2 Vce, LO +3 dBm, RF -20 dBm | at most 1.5 V | 1.361 V | chip, fast, core extracted |
| Largest npn13G2 Vce during power-up, ibias early and late, vdd rising from 0 V over at least 1 us (the bench's ramp); a faster rise, such as 100 ns, fails: an npn13G2 goes past 1.5 V at fast (no bench runs it) | at most 1.5 V | 1.425 V | startup, fast, core extracted |
| Largest npn13G2 Vce, bias rail switched onto a 50 pF cable | at most 1.5 V | 1.397 V | tbus_select, fast, core extracted |
| Test-bus gates on at select code 0 | 0 | 0 | test_bus, every corner, schematic |
| Settling after the supply ramp, 100 pF RF DC block | at most 10 us | 1.00 us | startup, slow, core extracted |
| Controller testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | logic, RTL around the model fitted at typical, Icarus |
| Controller routing violations, setup and hold slack, 5 % derate | 0, at least 0 ns | 0, 0.788 ns, 0.133 ns | flow, stock OpenROAD flow, slow and fast libraries |
| Noise figure, double sideband, 2.4 / 5.2 GHz (estimate, stretch) | at most 12 dB | 19.12 / 19.11 dB, missed | noise, fast, core extracted |
| LO core: quadrature error at the quads, 2.4 / 5.2 GHz | -7 to +7 deg | -1.39 to 2.06 / -1.37 to 0.76 deg | lo_core, three corners, extracted |
| LO core: DRC errors, LVS | 0, match | 0, match | lo_core.toml |
| LO core: area | | 120750 um2 | lo_core.toml |

The micromixer has since been drawn (datasheet section 7.2), and every bench
that places it now simulates its extraction. Its own configuration,
signoff/micromixer.toml, ends SIGNOFF PASS with no DRC error, an LVS match
(36 devices, 8 ports), an area of 4878 um2 and a worst RF return loss of
22.69 dB against the 10 dB limit (micromixer bench, slow, 5.2 GHz,
extracted). The macro figures above come from its schematic. The runs below
repeat them on the schematic, where Q1 and Q2 are now eight Nx=1 units each,
and on the extraction, with lo_core extracted in both. At typical the
schematic with the split Q1 and Q2 gives the table's 58.60 and 49.55 dB of
image rejection and 17.58 and 17.54 dB of conversion gain. On the micromixer
bench the split lowered the worst RF return loss from 22.97 to 22.88 dB and
the transconductance by less than 0.1 % (slow, 5.2 GHz, schematics with
their wire-load estimates), from the larger collector-substrate capacitance
of eight small devices. Each unit draws its own area, so the sigma of the
Q2/Q1 mirror ratio falls from 14 % to 5 % (computed from the kit's 10 %
area sigma per device, not simulated).

| Figure | Schematic | Extracted | Bench, corner |
|---|---|---|---|
| Conversion gain, 2.4 / 5.2 GHz, LO 0 dBm | 17.58 / 17.54 dB | 17.58 / 17.55 dB | chip, typical |
| Image rejection at the mid code, 2.4 / 5.2 GHz, LO 0 dBm | 58.60 / 49.55 dB | 58.77 / 49.72 dB | chip, typical |
| Image rejection at the mid code, 2.4 / 5.2 GHz, LO -3 dBm | 58.05 / 52.13 dB | 58.22 / 52.25 dB | chip, typical |
| Image rejection at the mid code, 2.4 / 5.2 GHz, LO +3 dBm, RF -20 dBm | 59.09 / 47.42 dB | 59.25 / 47.58 dB | chip, typical |
| Supply current, largest npn13G2 Vce at LO +3 dBm | 11.38 mA, 1.252 V | 11.38 mA, 1.252 V | chip, typical |
| RF input return loss, 2.4 / 5.2 GHz | 24.34 / 24.17 dB | 24.27 / 23.91 dB | ports, slow |
| Image rejection at the mid code, then after trim, 2.4 / 5.2 GHz, no mismatch | 37.36 / 38.26, then 41.91 / 71.83 dB | 37.30 / 38.34, then 42.02 / 72.86 dB | mismatch, slow, --samples 0 |
| CPU time of one chip run at typical | 233 to 267 s | 226 to 256 s | chip, typical, /usr/bin/time |

Two mismatch samples at slow, at -20 and 85 C, met every row on both
netlists (after trim at least 38.01 dB on the schematic and 38.62 dB on the
extraction). Their draws differ between the two, because the extraction
numbers the micromixer's devices in another order. The CPU times come from
sets of two and three runs on the 8-core machine while other runs shared it,
and they spread by more than the extraction moves them, so CI is not
expected to grow. The mismatch bench took 121 s on the schematic and 125 s
on the extraction (--samples 0).

The trim bench fits the model from block runs at its own corner (LO-only
runs of the front over a 3 by 3 code grid and at LO -3 and +3 dBm, a quad
law, the IF amplifiers in AC, the RF stage at two levels and one front run
through the RF stage at the mid code), searches all 256 code pairs a band
on it, and simulates the macro at the chosen codes. At the slow corner,
where the model's rejection at LO -3 dBm with the 0 dBm codes is lowest,
the same codes gave 40.51 dB at 2.4 GHz and 64.96 dB at 5.2 GHz on
transistors (`make trim-check`, outside CI, run before the benches took KLU
and their present time steps). The model's accuracy against
the transistors is in doc/design_review.rst, section 6.3.

Four faults are planted in copies of the project and caught in the same
run: the IF amplifier's Miller capacitor on the wrong node (if_loop phase
margin), bank B of the network on the true varactor code (trim_span phase
reach at both bands, 4.66 and 10.38 deg at typical in a separate run), and
a lock that a later frame clears (logic bench). The layout fault of
lo_core.toml (an open quad load) is caught by LVS.

The production trim runs inside the mismatch bench. Each sample is
recorded at the mid code, which the yield rows judge, then
`tools/trim_pick.py` measures the record with the project's irr, picks both
codes of the band from the slow-corner step table benches/trim_steps.slow.txt
and the deck simulates them, with at most one refinement. Every kit device
in that bench carries its mismatch draw. No sample came near the yield
row's 22 dB edge (25.41 dB worst), so the varactor code moved by one step
at most.

### 2.1 Bias cell, level shifter and test bus

These three cells are drawn by `layout/bias.tcl`, `layout/level_shifter.tcl`
and `layout/test_bus.tcl`, signed off alone by signoff/bias.toml,
signoff/level_shifter.toml and signoff/test_bus.toml, and placed as
extractions in signoff/iroise_quad.toml. The figures of this section come
from runs of 2026-12-24 on the shared 8-core machine and were not yet made
by CI. The figures of the table above were made with the three cells from
their schematics.

The bias mirror is drawn in common centroid. Its 38 PMOS units stand in two
rows with row B the point image of row A, and the 20 units of MN0 and MN1
form a checkerboard. The three 300 kohm holds are chained from ten straight
segments each, and the decoupling capacitors lie over the resistor bank and
the rail diodes. Every configuration ended SIGNOFF PASS with zero DRC
errors and an LVS match. The cell rows and areas are given below, each the
worst over the three corners.

| Cell | Row | Limit | Extracted | Schematic | Bench, corner | Area |
|---|---|---|---|---|---|---|
| bias | Error of the idac, iif_i and iif_q legs against 1, 0.2 and 0.2 times ibias, into copies of their macro diodes | at most 10 % | 3.73 % | 3.73 % | bias_legs, fast | 13374 um2 |
| level_shifter | Delay to within 10 % of vss and vdd, both edges, vdd_dig 1.08 V, vdd 3.3 V, band-bit load | at most 20 ns | 9.11 ns | 8.48 ns | shift, slow | 1014 um2 |
| test_bus | Reading error at a 10 Mohm meter, codes 1 to 7 and the open pin at code 0 | at most 50 mV | 28.59 mV | 28.59 mV | tbus_reading, fast | 7734 um2 |

The whole-macro benches were run with the three cells extracted (`signoff
sim signoff/iroise_quad.toml BENCH --corner C`) and compared with the same
benches on their schematics. The table gives the figures.

| Figure | Limit | Schematic cells | Extracted cells | Bench, corner |
|---|---|---|---|---|
| Test-bus gates on at select code 0 | 0 | 0 | 0 | test_bus, every corner |
| Test-bus reading error, worst code (no row) | | 27.89 / 28.46 / 28.59 mV | 27.89 / 28.46 / 28.59 mV | test_bus, slow / typical / fast |
| Leakage of the open gates at code 0 (no row) | | 0.153 nA | 0.171 nA | test_bus, fast |
| Settling after the supply ramp | at most 10 us | 1.004 us | 1.005 us | startup, slow |
| Largest npn13G2 Vce during power-up | at most 1.5 V | 1.213 / 1.425 V | 1.213 / 1.426 V | startup, slow / fast |
| Largest npn13G2 Vce, bias rail switched onto a 50 pF cable | at most 1.5 V | 1.397 V | 1.397 V | tbus_select, fast |
| Largest rail upset on the cable (no row) | | 350.1 mV | 349.8 mV | tbus_select, fast |
| Supply current at 3.0 V | at most 21 mA | 11.38 mA | 11.38 mA | chip, typical |
| Largest npn13G2 Vce, LO +3 dBm, RF -20 dBm | at most 1.5 V | 1.252 V | 1.251 V | chip, typical |
| Conversion gain, 2.4 / 5.2 GHz, LO -3 dBm | at least 10 dB | 17.52 / 17.42 dB | 17.52 / 17.42 dB | chip, typical |
| Image rejection at the mid code, 2.4 / 5.2 GHz | at least 22 dB | 58.60 / 49.55 dB | 56.55 / 49.86 dB | chip, typical |

The extracted cells cost CPU time in every whole-macro bench, mostly
through the test bus's 502 wiring capacitors. The table gives the CPU time
(user and system, `/usr/bin/time -v`) of runs made in pairs, one of each
netlist side by side, on the shared machine. A count of instructions under
Valgrind over the first 1.5 us of the startup bench (fast) gave 15.52
million a time step with the schematic cells and 16.44 million with the
extracted ones, of which 0.77 million vanish when the test bus's
capacitors are left out. The item stands in `signoff/pending` under the
CPU time of CI (doc/failures/test_bus_extraction_cost.rst).

| Bench, corner | Schematic cells | Extracted cells | Change |
|---|---|---|---|
| chip, typical (LO -3, 0 and +3 dBm) | 690.6 s | 758.2 s | +9.8 % |
| tbus_select, fast | 85.2 s | 87.1 s | +2.2 % |
| startup, fast, two pairs | 53.1 and 60.9 s | 67.6 and 64.5 s | +27 and +6 % |

Items that are missed stand in `signoff/pending` with their reason, and CI
prints that list: the noise-figure stretch row, the CPU time of CI, the
window-shift check of the IF records at the mid and trim codes, and the
5.2 GHz varactor code, which steps back by 0.50 deg from code 3 to 4. The
noise figure is an estimate from `.noise` with the quad bases held at 16
instants of the corner's measured LO, because ngspice has no periodic noise
analysis (datasheet section 3.2).

### 2.1 Drawn IF amplifier

The IF amplifier is drawn by `layout/if_amp.tcl` and signed off alone by
`signoff run signoff/if_amp.toml`, which ended SIGNOFF PASS on 2026-12-25
with no DRC error, an LVS match, a cell area of 9690 um2, 682.5 fF of
extracted wiring capacitance and a loop phase margin of 62.35 deg. The
kit's KLayout deck that it runs did not report the cell's rule Mn.e spaces,
where both lines were wider than 0.39 um, so the cell's Metal2 to Metal5 were also measured
once against that rule, outside CI, with no space under 0.24 um left
(design failure note "Metal2 straps beside the gate bars of the 2 um
devices"). Its input pair is an ABBA row, its input and
feedback resistors are six interdigitated unit bars (each feedback resistor
two in series), and every other pair is mirrored about the cell's axis.
signoff/iroise_quad.toml now simulates its extraction wherever it is placed.

The table compares the rows that the extraction moves, from `signoff sim
signoff/iroise_quad.toml` runs of 2026-12-24 with if_amp from its schematic
(with the estimated wire loads) and from its extraction. The phase margins
are given for the differential and the common-mode loop, each the worse of
the two swap states, which differ by 0.02 deg at most.

| Row | Bench, corner | Schematic | Extracted |
|---|---|---|---|
| Loop phase margin, differential / common mode | if_loop, typical | 66.37 / 71.65 deg | 66.75 / 70.05 deg |
| Loop phase margin, differential / common mode | if_loop, slow | 70.72 / 74.80 deg | 71.35 / 72.96 deg |
| Loop phase margin, differential / common mode | if_loop, fast | 61.89 / 69.10 deg | 61.96 / 67.70 deg |
| Differential loop unity-gain frequency | if_loop, typical | 221.1 MHz | 228.5 MHz |
| Closed-loop gain at 20 MHz | if_loop, typical | 5.42 dB | 5.42 dB |
| Image rejection left by the IF amplifiers' mismatch, 40 samples | if_match, slow, -20 and 85 C | 41.96 dB | 42.54 dB |
| Conversion gain, 2.4 / 5.2 GHz, LO 0 dBm | chip, typical, core extracted | 17.58 / 17.54 dB | 17.59 / 17.55 dB |
| Conversion gain, 2.4 / 5.2 GHz, LO -3 dBm | chip, typical, core extracted | 17.52 / 17.42 dB | 17.53 / 17.42 dB |
| Image rejection at the mid code, 2.4 / 5.2 GHz | chip, typical, core extracted | 58.60 / 49.55 dB | 58.64 / 50.14 dB |
| Supply current | chip, typical, core extracted | 11.38 mA | 11.38 mA |
| CPU time of the whole bench (three LO levels) | chip, typical | 711 s, 644 s | 755 s, 685 s |

The CPU times are from `/usr/bin/time` on two pairs of runs, each pair back
to back on the shared 8-core machine. The extracted amplifier took about
6 % more in both pairs, less than the 10 % between the two runs of either
netlist. ngspice's own counts barely move: the 5.2 GHz transient of the chip
deck at typical, LO 0 dBm, took 19520 time points and 70520 iterations with
the extracted amplifier against 70596 with the schematic, and 15.6 s of
matrix factoring against 14.8 s. Two side-by-side runs of that deck took 260
and 247 CPU seconds with the extraction against 242 and 253 with the
schematic. The CPU time of CI is still open in `signoff/pending`.

## 3. Use

The make targets below cover the work.

| Command | What it does |
|---|---|
| `make run` | Netlists the schematics, draws and extracts lo_core, then simulates the whole macro at the typical corner and prints conversion gain and image rejection in both bands |
| `make layout` | Draws every cell of `layout/` (lo_core, micromixer, if_amp, bias, level_shifter, test_bus) into build/layout/CELL.gds and writes its LVS netlist |
| `make extract` | Extracts each drawn cell with Magic and merges its MOS fingers into build/layout/CELL.reduced.spice |
| `make layout-png` | Redraws doc/CELL_layout.png of each drawn cell from its GDS |
| `make crossings` | Runs the block benches, and lo_path, at the process and supply crossings of `benches/crossings.toml` (outside CI, results in doc/crossings.rst) |
| `make model` | Builds the model's trim search (build/model/trim_search.vvp), which the trim bench calls |
| `make logic`, `make flow` | Compiles the controller's testbenches; runs the stock OpenROAD flow on the controller and prints its violations and slack |
| `make model-sweep` | Fits the model at the three corners with LO-frequency runs and writes its maps, sweeps and LO-power curves to build/model/ (outside CI, about 7 CPU-minutes a corner) |
| `make trim-check` | Simulates the macro at the slow corner, at the LO power where the model's rejection after trim is lowest (outside CI) |
| `make datasheet-plots` | Redraws the datasheet's plots under doc/ from build/model/ (needs matplotlib) |
| `make trim-steps` | Measures every code of both DACs at the slow corner, both temperature ends, and rewrites the production trim's step table benches/trim_steps.slow.txt (outside CI, about 13 minutes on 4 cores) |
| `make code-sweep` | Runs every code of both DACs at typical with the LO at the quads and rewrites doc/code_sweep.rst (outside CI) |
| `make trim-plot` | Redraws doc/production_trim_slow.png from a mismatch run (`TRIM_RUN`, default the folder of `signoff sim ... mismatch`; needs matplotlib) |
| `make check` | Everything CI does: netlists, layout, extraction, the model, the tests of irr, compression, model, controller, noise method and trim picker (`make test`), `signoff run` on the configuration of each drawn cell (signoff/lo_core.toml, signoff/micromixer.toml) and on signoff/iroise_quad.toml |

`.ci/run` calls `make check`, prints `signoff/pending`, and prints its wall
time, its CPU time (user and system of every child, from bash's `times`) and
the machine's core count. The CI run of section 2 took 2064 s of wall time
and 225 CPU-minutes on 8 cores and exited 0, and the clean-clone run of
commit b310f4d (documents and limits only after 2a308cb) took 2199 s and
242 CPU-minutes with the same values and both configurations SIGNOFF PASS. That is over the 150
CPU-minutes that keep CI within 120 minutes on a 2-core machine, and over
the 200 that would keep it within 100 minutes, and the item stands in
`signoff/pending` with its attempts. The production trim doubles the
mismatch bench's records, and the mismatch bench takes more than half of
the CPU time.

Each bench's cost is given below. The wall time of a run is taken from the
file times of its run folders in the CI runs of 2a308cb and b310f4d, where eight runs
shared the 8 cores, and the CPU time of one run from `/usr/bin/time` on
`signoff sim` at that corner, on the same 8-core machine with two to seven
other runs. Each single-thread run's CPU time was within a few percent of
its wall time. The runs per CI come from the rows, and the planted faults
rerun their rows. Each limit is at least 7.5 times the longest wall time
seen, three times and 2.5 times again for a slower machine.

| Bench | CPU per run (corner) | Wall per run in CI, mean and longest | Runs in CI | Minutes in CI | Limit |
|---|---|---|---|---|---|
| mismatch, with production trim | 95 s (slow, mean of 80) | 99 s, 164 s | 80 | 131 to 140 | 30 min |
| chip | 243 s (slow) | 209 s, 291 s | 9 | 31 to 35 | 40 min |
| trim (model fit, search and macro) | 379, 479, 402 s (typical, slow, fast) | 352 s, 439 s | 3 | 18 to 20 | 60 min |
| noise | 129 to 258 s (typical to fast) | 212 s, 284 s | 3 | 10 to 11 | 40 min |
| trim_span | 298 s (typical) | 274 s, 283 s | 1, and 2 for the bank B faults | 14 | 40 min |
| compression | 148 s (slow) | 113 s, 149 s | 3 | 6 to 7 | 20 min |
| logic (model fit and testbenches) | 207 s | 157 s, 173 s | 1, and 1 for the lock fault | 5 to 6 | 30 min |
| tbus_select | 61 s (slow) | 54 s, 61 s | 3 | 3 | 20 min |
| startup | 44 s (slow) | 40 s, 42 s | 3 | 2 | 20 min |
| flow | 167 s | 92 s | 1 | 2 | 30 min |
| ports | 31 s (slow) | 28 s, 33 s | 3 | 1 | 5 min |
| if_match | about 1 s | 1 s | 80 | 1 | 10 min |
| test_bus, if_loop | 12, 3 s | 8, 1 s | 3 each, if_loop again for its fault | under 1 | signoff's default, 2 min |
| lo_core.toml, whole run | 15 s a corner | 12 s for its spec check | 1 | under 1 | signoff's default |
| micromixer.toml, whole run | 19 s for all three corners, mostly DRC | not yet run in CI | 1 | under 1 | signoff's default |

The project needs these tools on the path: `signoff`, `ngspice`, `xschem`,
`magic`, `netgen`, `klayout`, `iverilog`, `vvp`, `yosys` and `openroad`, with
OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), KLayout's Python
module in `$PYTHON_EXE` (or `python3`) and the IHP SG13G2 kit under
`$PDK_ROOT` (default `/opt/pdk`). `signoff` is the project's sign-off. Only a
run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing row stands in `signoff/pending`.

## 4. Files

The sources are laid out as follows.

| Path | Contents |
|---|---|
| `xschem/` | Leaf cells: quadgen, lo_balun, balun_dac, quad, micromixer, if_amp, bias, level_shifter, test_bus |
| `spice/` | lo_core, rx_front (with rx_core) and iroise_quad levels, inductor model |
| `layout/` | Magic scripts of the drawn cells (lo_core, micromixer, if_amp, bias, level_shifter, test_bus), their shared procedures in `draw.tcl`, and the GDS post step that adds EXTBlock |
| `benches/` | ngspice decks, one a bench, and the crossing corners |
| `benches/cells/` | Benches of the drawn leaf cells' own rows: micromixer return loss, bias legs, level-shifter delay, test-bus reading |
| `benches/model/` | Block runs of the model fit: LO-only code grid and LO power, LO-frequency sweep, quad law, IF amplifiers in AC, RF-stage compression, front run at the mid code |
| `benches/trim_steps.*` | Step-table and code-sweep benches and the generated step table of the production trim |
| `model/` | Real-number model (package, testbench module) and the trim search |
| `rtl/` | irr_pkg (image-rejection fit), number_text_pkg (number checks of the text readers) and trim_ctrl (test controller) |
| `flow/` | Stock OpenROAD flow script, its configuration and constraints, and the final timing at the slow and fast libraries |
| `tools/` | irr command-line build, bench post steps, model fit, trim, logic and model-sweep bench commands, production-trim picker and step-table generator, noise post step, npn13G2 probe list, MOS finger merge, layout and datasheet plots, datasheet tables |
| `tb/`, `tests/cases/` | irr_pkg and controller testbenches, irr, compression, model, noise-method and trim-picker cases |
| `tests/faults/` | Planted faults, each a patch applied to a copy |
| `signoff/` | Sign-off configurations (the macro, and each drawn cell alone), locked limits and the pending list |
| `doc/` | Datasheet with its plots, design review table, crossings, code sweep, design failure notes, layout plots |
