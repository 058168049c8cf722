==========================================
ngspice control if silently compares names
==========================================

In the if_loop bench, ``if $mode = dm`` took the else branch whatever the mode
was, because the control language reads dm as a vector name and the test is
numeric. The differential case then ran as the common-mode one with no error.

Fix: the cases are switched on numbers. Comparisons on the complex frequency
vector also failed and now use real(frequency).
