==============================================
Variably indexed class arrays in Icarus
==============================================

The model's parameter set was first a class holding one array for each
band. Under Icarus 13 a variable index into such an array returned another
element without any warning, and unpacked structs are not supported at all.

Cause: a limitation of the simulator, seen while the model was first
written.

Fix: a parameter set is one flat real array with named slots, filled and
read through functions of iroise_model_pkg, and task outputs go through
scalars, as tools/irr_main.sv already does for the same reason.
