.subckt dqs_buffer in out vdd vss

* copy of the clock buffer's master branch
Nfirst_n middle in vss vss nmos_lvt l=21n nfin=2 $ 2 fins: same as the master branch
Nfirst_p middle in vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: same as the master branch
Nsecond_n out middle vss vss nmos_lvt l=21n nfin=4 $ 4 fins: same as the master branch
Nsecond_p out middle vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: same as the master branch

* local wire
Cw_middle middle vss {0.15f*wire_scale}

* branch wire to the line gate
Cw_out out vss {2f*wire_scale}
.ends dqs_buffer
