alblna bias reference loop step

.include ../circuits/alblna_analog.spice

* build the analog level with b1 reachable
Xoffcore rfin rfout in1 emit1 out1 in2 out2 emit2 rfout_core iref atest vdd vss vdd1 vss1 vdd2 vss2 offcore
Xcore rfin in1 emit1 out1 in2 out2 emit2 rfout_core iref det_en det_in det_out dbias s1 s2 b1 vdd vss vdd1 vss1 vdd2 vss2 core
Xmux chan0 chan1 chan2 chan3 chan4 chan5 chan6 chan7 det_in det_out s1 s2 b1 dbias atest vdd vss test_mux

* supply, bias and terminate
Vsupply supply 0 {vdd}
.include leads.spice
Xleads supply vdd vss vss1 vss2 rfin rfout port1 port1_gnd port2 port2_gnd meter_gnd leads assembly={common}
Iref 0 iref 100u
Rref_source iref 0 1meg
Rsource rfin 0 50
Rload rfout 0 50
Rmeter atest 0 10meg
Cmeter atest 0 2p

* hold mission mode
Vdet det_en vss 0
Vchan0 chan0 vss {vdd}
Vchan1 chan1 vss 0
Vchan2 chan2 vss 0
Vchan3 chan3 vss 0
Vchan4 chan4 vss 0
Vchan5 chan5 vss 0
Vchan6 chan6 vss 0
Vchan7 chan7 vss 0

* step the current into the reference base
* 100 nA moves b1 by well under a millivolt, so the loop stays linear. Each
* edge takes 1 ns. The responses are a few hundred microvolts on a node near
* 0.9 V, so reltol is tightened to keep the ringing above the solver's error.
.option reltol=1e-5
Istep 0 b1 pwl(0 0 100n 0 101n 100n 1100n 100n 1101n 0)

.control
set wr_singlescale
set wr_vecnames
save v(b1)
echo bias_step: running the transient to 2.1 us
tran 0.1n 2100n
wrdata step.txt v(b1)
echo step_up = 100e-9
echo step_down = 1100e-9
echo step_end = 2100e-9
.endc
.end
