=======================================
Vbe of npn13G2 lower than the plan held
=======================================

The bias plan assumed a Vbe of 0.98 V (slow, -20 C) and 0.78 V (fast, 85 C)
and split the stacks of section 5 from those values. An operating point of one
diode-connected npn13G2 (Nx=1) at 100 uA gave 0.84 V slow, 0.79 V typical and
0.72 V fast, with beta from 650 to 960. That run was a scratch deck on the kit
models and is not kept in the project.

Cause: the plan's Vbe was an assumption left for the first bench to confirm,
and it was high by about 0.14 V at the slow end. Fix: the rails of the bias cell were set from the measured values. vb_lo
is 2 Vbe over a vdd divider (slope 0.6) and vb_casc is one Vbe hung from vdd
(slope 0.86), so the quad and cascode collector-emitter voltages stay near
1 V. Vce at typical is 0.95 to 1.11 V in the lo_path bench (typical,
schematic netlists of quadgen, lo_balun, balun_dac and quad).
