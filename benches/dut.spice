* the regulator on its board, logic pins through 1 kohm

.include board.spice
.include pins.spice
.include ../spice/kalstart_core.spice

vrefsrc vrefs 0 0.6
xdut vin 0 vout vref en cal strobe ss_rst d5 d4 d3 d2 d1 d0 bias_ok cmp kalstart_core
