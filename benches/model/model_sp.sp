alblna model S21 at 10 GHz

.include model_parameters.spice
Nmodel rfin rfout det_in det_out alblna_fit
Rdet_in det_in 0 10meg
Rdet_out det_out 0 10meg

* drive the RF ports
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
pre_osdi alblna.osdi
set wr_singlescale
set wr_vecnames
sp lin 3 9.9e9 10.1e9
wrdata model_sp.txt s_2_1
.endc
.end
