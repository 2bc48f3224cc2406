.subckt strobe_buffer in out vdd vss

* predriver
Nfirst_n middle in vss vss nmos_lvt l=21n nfin=5 $ 5 fins: fan-out of 6 to the driver
Nfirst_p middle in vdd vdd pmos_lvt l=21n nfin=6 $ 6 fins: fan-out of 6 to the driver, weaker pmos

* driver
Nsecond_n out middle vss vss nmos_lvt l=21n nfin=28 $ 28 fins: 21 fF fall in 16 ps at slow
Nsecond_p out middle vdd vdd pmos_lvt l=21n nfin=36 $ 36 fins: 21 fF rise in 16 ps at slow, pmos is weaker hot

* local wire
Cw_middle middle vss {0.15f*wire_scale}

* wire beside the strobe load
Cw_out out vss {1f*wire_scale}
.ends strobe_buffer
