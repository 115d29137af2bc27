* Supply and ground leads, and the assembly of the RF ports

* A bench places the subcircuit leads beside its DUT and names its port
* sources and loads between port1 and port1_gnd (rfin's side) and port2 and
* port2_gnd (rfout's side), and its tester's meter to meter_gnd. Its
* parameter assembly says where those nodes land on the die:
*   common  both ports on node 0, and the die's ground on node 0 through one
*           lead of common_henry (20 pH, 0.02 ohm). The current leaving rfout
*           returns through the same lead that sits between the source and Le,
*           so the lead feeds the output back into the input. It is a
*           pessimistic bound, not a package: several down bonds in parallel
*           give about 0.1 to 0.2 nH. Every row of the specification but the
*           test mode is judged here.
*   bumps   a flip-chip part on a board. Each RF port has one signal bump and
*           two ground bumps from its stage's local ground (rfin's from vss1,
*           rfout's from vss2), and the rest of the die's ground has four bumps
*           on vss; the on-die straps of the level stay. Each bump is
*           bump_henry (20 pH) and 5 mohm, and the bumps' mutual inductance is
*           left out. 12 bumps in all with the supply's, which is fed as below.
*           The project's rows set bump_henry to 40 pH, every bump doubled.
*   wafer   the production tester's probe card. Each port's source and load
*           sit between its signal pad and its own ground pads, which land on
*           vss1 and vss2, and the meter reads atest against the vss pad. The
*           die's ground reaches node 0 only through the supply's leads: the
*           ground needle on vss (20 pH, 0.02 ohm) and vdd's feed below. The
*           test-mode rows are judged here.
* In every assembly vdd is fed from the bench's node supply through a bond
* wire or board feed of 1 nH and 0.5 ohm, whose RF current the on-die
* decoupling carries.
.param common=0 bumps=1 wafer=2

* An instance that names no assembly stops ngspice.
.subckt leads supply vdd vss vss1 vss2 rfin rfout port1 port1_gnd port2 port2_gnd meter_gnd
+ assembly=-1 common_henry=20p bump_henry=20p

* feed the supply
Xlead_vdd supply vdd lead henry=1n ohms=0.5

.if (assembly == bumps)
* signal bumps
Xbump_rfin port1 rfin lead henry={bump_henry} ohms=5m
Xbump_rfout port2 rfout lead henry={bump_henry} ohms=5m
* each port's ground bumps, on its stage's local ground
Xbump_vss1a vss1 0 lead henry={bump_henry} ohms=5m
Xbump_vss1b vss1 0 lead henry={bump_henry} ohms=5m
Xbump_vss2a vss2 0 lead henry={bump_henry} ohms=5m
Xbump_vss2b vss2 0 lead henry={bump_henry} ohms=5m
* the rest of the die's ground
Xbump_vssa vss 0 lead henry={bump_henry} ohms=5m
Xbump_vssb vss 0 lead henry={bump_henry} ohms=5m
Xbump_vssc vss 0 lead henry={bump_henry} ohms=5m
Xbump_vssd vss 0 lead henry={bump_henry} ohms=5m
* the board's ports and meter on its ground
Vjoin_port1_gnd port1_gnd 0 0
Vjoin_port2_gnd port2_gnd 0 0
Vjoin_meter_gnd meter_gnd 0 0

.elseif (assembly == wafer)
* the probes on the pads, each port on its own ground pads
Vjoin_port1 port1 rfin 0
Vjoin_port2 port2 rfout 0
Vjoin_port1_gnd port1_gnd vss1 0
Vjoin_port2_gnd port2_gnd vss2 0
Vjoin_meter_gnd meter_gnd vss 0
* the supply's ground needle
Xlead_vss vss 0 lead henry=20p ohms=0.02

.elseif (assembly == common)
* the common fixture
Vjoin_port1 port1 rfin 0
Vjoin_port2 port2 rfout 0
Vjoin_port1_gnd port1_gnd 0 0
Vjoin_port2_gnd port2_gnd 0 0
Vjoin_meter_gnd meter_gnd 0 0
Xlead_vss vss 0 lead henry={common_henry} ohms=0.02

.else
* no other assembly: two sources that disagree, so no operating point exists
* and ngspice stops with an error that names them
Vassembly_unknown_a assembly_unknown 0 0
Vassembly_unknown_b assembly_unknown 0 1
.endif
.ends leads
