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

The LO core (network, varactor banks, balun DAC, both baluns and both quads)
is drawn by one Magic script and simulated from its extraction in every bench
that places it. The other cells are simulated from their schematics. The trim
bench, the real-number model and the test controller are not built yet.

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
23253f5 on 2026-12-23. lo_core is simulated from its extraction, with its MOS
fingers merged by `tools/reduce_mos.py`, in chip, compression, mismatch,
trim_span, startup and tbus_select. if_loop, test_bus and noise contain no
lo_core, and lo_path and noise place lo_core's children from their
schematics. Each figure is the worst over the corners that the row names.
lo_core.toml ended SIGNOFF PASS and iroise_quad.toml SIGNOFF OPEN, so the
macro is not signed off.

| Row | Limit | Figure | Bench, corner, netlist |
|---|---|---|---|
| Conversion gain, 2.4 / 5.2 GHz, LO -3 dBm | at least 10 dB | 17.10 / 17.04 dB | chip, fast, core extracted |
| Conversion gain at LO 0 dBm, 2.4 / 5.2 GHz | | 17.57 / 17.54 dB | chip, typical, core extracted |
| Image rejection at the mid code, typical, 2.4 / 5.2 GHz | at least 22 dB | 63.15 / 48.62 dB | chip, typical, core extracted |
| Image rejection at the mid code, every corner, LO 0 dBm | at least 22 dB | 34.81 dB | chip, fast, 2.4 GHz, core extracted |
| Image rejection at the mid code, every corner, LO -3 dBm | at least 22 dB | 35.17 dB | chip, fast, 2.4 GHz, core extracted |
| Image rejection at the mid code, every corner, LO +3 dBm, RF -20 dBm | at least 22 dB | 34.35 dB | chip, fast, 2.4 GHz, core extracted |
| Image rejection after trim, both bands | at least 30 dB | not measured | trim bench not built |
| Gain change, small signal to -20 dBm, 2.4 GHz | at most 1 dB | 0.23 dB | compression, slow, core extracted |
| IF amplifier loop phase margin | at least 55 deg | 62.1 deg | if_loop, fast, schematic |
| Mismatch yield at 22 dB, 40 samples, 2.4 and 5.2 GHz | at least 0.95 | 1.00 at -20 and 85 C | mismatch, slow, core extracted |
| Supply current at 3.0 V | at most 21 mA | 11.38 mA | chip, typical, core extracted |
| Phase trim reach each way, 2.4 / 5.2 GHz | at least 12 deg | 16.75 / 17.41 deg | trim_span, typical, core extracted |
| IF amplitude trim reach each way, 2.4 / 5.2 GHz | at least 1.5 dB | 1.84 / 1.70 dB | trim_span, typical, core extracted |
| Largest npn13G2 Vce, LO +3 dBm, RF -20 dBm | at most 1.5 V | 1.363 V | chip, fast, core extracted |
| Largest npn13G2 Vce during power-up, ibias early and late | at most 1.5 V | 1.425 V | startup, fast, core extracted |
| Largest npn13G2 Vce, bias rail switched onto a 50 pF cable | at most 1.5 V | 1.397 V | tbus_select, fast, core extracted |
| Test-bus gates on at select code 0 | 0 | 0 | test_bus, every corner, schematic |
| Settling after the supply ramp | at most 10 us | 1.00 us | startup, slow, core extracted |
| Noise figure, double sideband (estimate, stretch) | at most 12 dB | 22.5 dB, missed | noise, fast, schematic |
| LO core: quadrature error at the quads, 2.4 / 5.2 GHz | -7 to +7 deg | -1.39 to 2.06 / -1.37 to 0.76 deg | lo_core, three corners, extracted |
| LO core: DRC errors, LVS | 0, match | 0, match | lo_core.toml |
| LO core: area | | 120750 um2 | lo_core.toml |
| Model agreement, logic bench, reset, controller flow | | not measured | not built |

The I/Q ratio no longer follows the LO power. At fast, 2.4 GHz, the mid code
gives 35.17, 34.81 and 34.35 dB at LO -3, 0 and +3 dBm (chip bench, core
extracted), and the lo_path bench moves the I/Q amplitude ratio at the quads
by at most 0.05 dB and their quadrature by at most 0.42 deg over that range
at the three corners in both bands (schematic).

Rows that are missed or not measured stand in `signoff/pending` with their
reason, and CI prints that list. It also holds two project items that are
missed: the CPU time of CI, and the window-shift check of the IF records at
the mid code. The noise figure is an estimate from `.noise` with the quads
frozen at eight LO phases, because ngspice has no periodic noise analysis.

## 3. Use

The make targets below cover the work.

| Command | What it does |
|---|---|
| `make run` | Netlists the schematics, draws and extracts lo_core, then simulates the whole macro at the typical corner and prints conversion gain and image rejection in both bands |
| `make layout` | Draws lo_core with `layout/lo_core.tcl` into build/layout/lo_core.gds and writes its LVS netlist |
| `make extract` | Extracts lo_core with Magic and merges its MOS fingers into build/layout/lo_core.reduced.spice |
| `make layout-png` | Redraws doc/lo_core_layout.png from the GDS |
| `make crossings` | Runs the block benches at the process and supply crossings of `benches/crossings.toml` (outside CI, results in doc/crossings.rst) |
| `make check` | Everything CI does: netlists, layout, extraction, the irr and compression post-step tests (`make test`), `signoff run signoff/lo_core.toml` and `signoff run signoff/iroise_quad.toml` |

`.ci/run` calls `make check`, prints `signoff/pending`, and prints its wall
time, its CPU time (user and system of every child, from bash's `times`) and
the machine's core count. The CI run of section 2 took 2266 s of wall time and
248 CPU-minutes on 8 cores and exited 0. That is over the 150 CPU-minutes
that keep CI within 120 minutes on a 2-core machine, and the item stands in
`signoff/pending`.

Each bench's CPU time for one run is given below. It was measured with
`/usr/bin/time` on `signoff sim` at one corner, on the 8-core machine while
other simulations ran. These runs add up to about 250 CPU-minutes, against
the 248 that the whole CI measured. The runs per CI come
from the rows.

| Bench | Corner of the measurement | CPU per run | Runs in CI | CPU-minutes in CI |
|---|---|---|---|---|
| mismatch | slow, no mismatch | 122 s | 80 | 163 |
| chip | typical | 388 s | 9 | 58 |
| compression | typical | 272 s | 3 | 14 |
| trim_span | typical | 439 s | 1 | 7 |
| tbus_select | typical | 73 s | 3 | 4 |
| startup | typical | 43 s | 3 | 2 |
| test_bus, noise, if_loop | typical | 8, 3, 2 s | 3 each | 1 |
| lo_core.toml, whole run | three corners | 70 s | 1 | 1 |

The project needs these tools on the path: `signoff`, `ngspice`, `xschem`,
`magic`, `netgen`, `klayout`, `iverilog` and `vvp`, with KLayout's Python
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
| `layout/` | `lo_core.tcl`, the Magic script of the drawn core, and the GDS post step that adds EXTBlock |
| `benches/` | ngspice decks, one a bench, and the crossing corners |
| `rtl/`, `tools/` | irr_pkg (image-rejection fit) and its command-line build, bench post steps, npn13G2 probe list, MOS finger merge, layout plot |
| `tb/`, `tests/cases/` | irr_pkg testbench, irr and compression cases |
| `tests/faults/` | Planted faults, each a patch applied to a copy |
| `signoff/` | Sign-off configurations, locked limits and the pending list |
| `doc/` | Design review table, crossings, design failure notes, layout plot |
