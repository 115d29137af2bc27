alblna model power sweep

.include fitted.spice
Nmodel rfin rfout det_in det_out alblna_fitted
Rdet_in det_in 0 10meg
Rdet_out det_out 0 10meg

* drive and load the RF ports
Vsource source 0 dc 0 sin(0 1m 10e9)
Rsource source rfin 50
Rload rfout 0 50

.control
pre_osdi alblna.osdi
set wr_singlescale
set wr_vecnames
save v(source) v(rfin) v(rfout)

* step the tone's power
* SWEEP
.endc
.end
