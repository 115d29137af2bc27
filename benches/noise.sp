alblna noise figure

.include ../circuits/alblna_analog.spice

Xdut rfin rfout iref atest det_en chan0 chan1 chan2 chan3 chan4 chan5 chan6 chan7 vdd vss vss1 vss2 alblna_analog

* supply and bias
Vsupply supply 0 {vdd}
.include leads.spice
* assembly: where each RF port's ground lands (benches/leads.spice)
.param assembly=common common_henry=20p bump_henry=20p
Xleads supply vdd vss vss1 vss2 rfin rfout port1 port1_gnd port2 port2_gnd meter_gnd leads
+ assembly={assembly} common_henry={common_henry} bump_henry={bump_henry}
Iref 0 iref 100u
Rref_source iref 0 1meg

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

* load with the tester's meter
Rmeter atest meter_gnd 10meg
Cmeter atest meter_gnd 2p

* terminate without noise
* The figure is the noise that the amplifier adds, referred to 290 K, so
* neither termination may add its own.
Vsource source port1_gnd dc 0 ac 1
Rsource source port1 50 noisy=0
Rload port2 port2_gnd 50 noisy=0

.control
set wr_singlescale
noise v(port2, port2_gnd) Vsource lin 41 6e9 16e9
setplot noise1
let density = inoise_spectrum^2
wrdata noise.txt density
.endc
.end
