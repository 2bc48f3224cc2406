.subckt clk_buffer in out_master out_pd out_div vdd vss

* master branch
Nmaster_first_n master_middle in vss vss nmos_lvt l=21n nfin=2 $ 2 fins: small load on the reference pin
Nmaster_first_p master_middle in vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: small load on the reference pin
Nmaster_second_n out_master master_middle vss vss nmos_lvt l=21n nfin=4 $ 4 fins: gate and 2 fF wire in 16 ps at slow
Nmaster_second_p out_master master_middle vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: gate and 2 fF wire in 16 ps at slow

* detector branch, a copy of the master branch
Npd_first_n pd_middle in vss vss nmos_lvt l=21n nfin=2 $ 2 fins: copy of the master branch
Npd_first_p pd_middle in vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: copy of the master branch
Npd_second_n out_pd pd_middle vss vss nmos_lvt l=21n nfin=4 $ 4 fins: copy of the master branch
Npd_second_p out_pd pd_middle vdd vdd pmos_lvt l=21n nfin=4 $ 4 fins: copy of the master branch

* divider branch
* One stage more than the other branches, so the divider counts on the falling reference edge and clk_div4
* rises about half a period after the edge that moves the detector's flags.
Ndiv_first_n div_first in vss vss nmos_lvt l=21n nfin=2 $ 2 fins: small load on the reference pin
Ndiv_first_p div_first in vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: small load on the reference pin
Ndiv_second_n div_middle div_first vss vss nmos_lvt l=21n nfin=3 $ 3 fins: fan-out of two into the last stage
Ndiv_second_p div_middle div_first vdd vdd pmos_lvt l=21n nfin=3 $ 3 fins: fan-out of two into the last stage
Ndiv_third_n out_div div_middle vss vss nmos_lvt l=21n nfin=6 $ 6 fins: four clock gates and 2 fF in under 20 ps at slow
Ndiv_third_p out_div div_middle vdd vdd pmos_lvt l=21n nfin=6 $ 6 fins: four clock gates and 2 fF in under 20 ps at slow

* local wire
Cw_master_middle master_middle vss {0.15f*wire_scale}
Cw_pd_middle pd_middle vss {0.15f*wire_scale}
Cw_div_first div_first vss {0.15f*wire_scale}
Cw_div_middle div_middle vss {0.15f*wire_scale}

* branch wire to each destination
Cw_out_master out_master vss {2f*wire_scale}
Cw_out_pd out_pd vss {2f*wire_scale}
Cw_out_div out_div vss {2f*wire_scale}
.ends clk_buffer
