* Supply and ground leads

* feed the supply and ground
* The IP assumes a bond wire of about 1 nH and 0.5 ohm to vdd, and a ground of
* several down bonds in parallel. Each bench drives the node supply.
Xlead_vdd supply vdd lead henry=1n ohms=0.5
Xlead_vss vss 0 lead henry=20p ohms=0.02
