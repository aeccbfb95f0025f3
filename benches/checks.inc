* ALIVE CHECKS
* Reference levels sit on bench nodes so that control blocks can read them as vectors.
* The bias counts as alive while the drop across its RB lies within 0.5 to 2.5 times the typical drop.
.param lsb = {vref/256}
.param rb_typical = 0.053                      ; bias RB drop at tt, 1.2 V, 27 C
Vcheck_lsb check_lsb 0 {lsb}
Vcheck_rblo check_rblo 0 {0.5*rb_typical}
Vcheck_rbhi check_rbhi 0 {2.5*rb_typical}
