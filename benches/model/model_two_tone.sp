alblna model two-tone test

.include fitted.spice
Nmodel rfin rfout det_in det_out alblna_fitted
Rdet_in det_in 0 10meg
Rdet_out det_out 0 10meg

* drive two tones 100 MHz apart from one 50 ohm source
Vtone1 source tones dc 0 sin(0 1m 10e9)
Vtone2 tones 0 dc 0 sin(0 1m 10.1e9)
Rsource source rfin 50
Rload rfout 0 50

.control
pre_osdi alblna.osdi
set wr_singlescale
set wr_vecnames
save v(rfout)

* step the tone pair's frequency
* SWEEP
.endc
.end
