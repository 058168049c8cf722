# Iroise-Quad

Iroise-Quad is a dual-band 2.4/5.2 GHz quadrature down-converter hard macro on
IHP SG13G2 for a WLAN receiver. A single-ended LO is split into I and Q by a
dual-band CR-LR network with MOS varactor trim. Two limiting emitter-coupled
baluns, whose tail currents set the LO amplitude, drive an I and a Q switching
quad. A micromixer converts the 50 ohm RF input into a current that the two
quads share, and two fully differential IF amplifiers drive the outputs. Its
main figure is an image rejection of at least 30 dB after production trim, in
both bands and over corners.

This release is the first cut of the whole circuit on transistors, from
schematic netlists. The trim bench, the real-number model, the test
controller and the drawn LO core are not built yet.

## 1. Block diagram

The LO and RF enter on the left, the IF leaves on the right, and the trim
codes and bias enter from below.

```
          +------------------------ lo_core ------------------------+
 lo_in ---+--L1--C1+bank A--arm_i--Rt   lo_balun I ---> quad I -----+--> if_amp I --> if_ip, if_in
          |                                               ^         |
          +--L2--C2+bank B--arm_q--Rt   lo_balun Q ---> quad Q -----+--> if_amp Q --> if_qp, if_qn
          |        ^                       ^ tails        ^         |     (band swap)
          |   varactor code            balun_dac code     |         |
          +-----------------------------------------------|---------+
 rf_in ------------------------------------------------ micromixer
 ibias --> bias --> rails and legs of every block --> test_bus --> tbus
 12 control bits at 1.2 V --> level_shifter (12) --> codes, band, test-bus select
```

## 2. Results

The table gives the figures of `signoff run signoff/iroise_quad.toml` of
2026-12-22 on the schematic netlists of every leaf cell, with no layout
extracted. Each figure is the worst over the corners that the row names, and
the bench and corner that gave it are listed beside it. The run ended
SIGNOFF OPEN, so the macro is not signed off.

| Row | Limit | Figure | Bench, corner |
|---|---|---|---|
| Conversion gain, 2.4 GHz, LO -3 dBm | at least 10 dB | 14.98 dB | chip, fast |
| Conversion gain, 5.2 GHz, LO -3 dBm | at least 10 dB | 14.83 dB | chip, fast |
| Conversion gain at LO 0 dBm, 2.4 / 5.2 GHz | | 17.30 / 16.92 dB | chip, typical |
| Image rejection at the mid code, untrimmed, 2.4 / 5.2 GHz | at least 22 dB | 34.77 / 45.59 dB | chip, typical |
| Image rejection at the mid code, every corner | at least 22 dB | 24.31 dB | chip, fast, 2.4 GHz |
| Image rejection after trim, both bands | at least 30 dB | not measured | trim bench not built |
| Gain change, small signal to -20 dBm, 2.4 GHz | at most 1 dB | 0.24 dB | compression, slow |
| IF amplifier loop phase margin | at least 55 deg | 62.1 deg | if_loop, fast |
| Mismatch yield at 22 dB, 40 samples, 2.4 and 5.2 GHz | at least 0.95 | 1.00 at -20 and 85 C | mismatch, slow |
| Supply current at 3.0 V | at most 21 mA | 9.07 mA | chip, typical |
| Phase trim reach each way, 2.4 / 5.2 GHz | at least 12 deg | 20.6 / 15.5 deg | trim_span, typical |
| IF amplitude trim reach each way, 2.4 / 5.2 GHz | at least 1.5 dB | 1.71 / 1.72 dB | trim_span, typical |
| Largest npn13G2 Vce, LO +3 dBm, RF -20 dBm | at most 1.5 V | 1.463 V | chip, fast |
| Largest npn13G2 Vce during power-up, ibias early and late | at most 1.5 V | 1.447 V | startup, fast |
| Largest npn13G2 Vce, bias rail switched onto a 50 pF cable | at most 1.5 V | 1.421 V | tbus_select, fast |
| Test-bus gates on at select code 0 | 0 | 0 | test_bus, every corner |
| Settling after the supply ramp | at most 10 us | 0.99 us | startup, slow |
| Noise figure, double sideband (estimate, stretch) | at most 12 dB | 22.5 dB, missed | noise, fast |
| Model agreement, logic bench, reset, controller flow | | not measured | not built |

At the mid code and LO -3 dBm the fast corner gives 20.4 dB at 2.4 GHz
(chip bench), below the 22 dB that the function rows ask at LO 0 dBm. The
network's quadrature moves by 7 degrees from slow to fast at 2.4 GHz, and
the trim takes it out.

Rows that are missed or not measured stand in `signoff/pending` with their
reason, and CI prints that list. The noise figure is an estimate from
`.noise` with the quads frozen at eight LO phases, because ngspice has no
periodic noise analysis.

## 3. Use

Two commands cover the work:

| Command | What it does |
|---|---|
| `make run` | Netlists the schematics, then simulates the whole macro at the typical corner and prints conversion gain and image rejection in both bands |
| `make check` | Everything CI does: netlists, the irr and compression post-step tests (`make test`), and `signoff run signoff/iroise_quad.toml` |

`.ci/run` calls `make check`, prints `signoff/pending` and its own wall time.
The last CI run, on a clean clone of commit e7197b3 on 2026-12-22, took 1769 s
and ended SIGNOFF OPEN with the figures of section 2.

The project needs these tools on the path: `signoff`, `ngspice`, `xschem`,
`iverilog` and `vvp`, with the IHP SG13G2 kit under `$PDK_ROOT` (default
`/opt/pdk`). `signoff` is the project's sign-off. Only a run whose last line
reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing row
stands in `signoff/pending`.

## 4. Files

The sources are laid out as follows:

| Path | Contents |
|---|---|
| `xschem/` | Leaf cells: quadgen, lo_balun, balun_dac, quad, micromixer, if_amp, bias, level_shifter, test_bus |
| `spice/` | lo_core, rx_front and iroise_quad levels, inductor model |
| `benches/` | ngspice decks, one a bench |
| `rtl/`, `tools/` | irr_pkg (image-rejection fit) and its command-line build, bench post steps |
| `tb/`, `tests/cases/` | irr_pkg testbench, irr and compression cases |
| `signoff/` | Sign-off configuration, locked limits and the pending list |
| `doc/` | Design review table and design failure notes |
