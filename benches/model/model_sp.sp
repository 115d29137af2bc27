alblna model S21 across the band, fresh fit and committed card

.include fitted.spice
.include committed.spice
Nfitted rfin rfout det_in det_out alblna_fitted
Ncommitted card_rfin card_rfout card_det_in card_det_out alblna_committed
Rdet_in det_in 0 10meg
Rdet_out det_out 0 10meg
Rcard_det_in card_det_in 0 10meg
Rcard_det_out card_det_out 0 10meg

* drive the RF ports of both
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50
Vport3 card_rfin 0 dc 0 ac 1 portnum 3 z0 50
Vport4 card_rfout 0 dc 0 ac 1 portnum 4 z0 50

.control
pre_osdi alblna.osdi
set wr_singlescale
set wr_vecnames
sp lin 101 6e9 16e9
wrdata model_sp.txt s_2_1 s_4_3
.endc
.end
