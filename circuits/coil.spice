* Centre-tapped tank coil, lumped pi model

* The coil is a project model rather than a kit device, so it is built from
* ideal elements. Each half carries its series loss, set from the corner's
* coil_q at the 3.2 GHz centre frequency.
.subckt coil tp tn ct vss
.param half_inductance=1n
.param centre_frequency=3.2e9
.param series_loss={6.283185307*centre_frequency*half_inductance/coil_q}

* positive half
lp tp sp {half_inductance}
rp sp ct {series_loss}

* negative half
ln tn sn {half_inductance}
rn sn ct {series_loss}

* winding capacitance
cwp tp vss 30f $ about 30 fF a side for a 2 nH coil
cwn tn vss 30f
.ends coil
