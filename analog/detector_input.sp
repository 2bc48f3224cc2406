.subckt detector_input in vdd vss

* copy of the detector's input inverter and its two clock branches
Nin_n middle in vss vss nmos_lvt l=21n nfin=2 $ as the detector's input inverter
Nin_p middle in vdd vdd pmos_lvt l=21n nfin=2 $ as the detector's input inverter
Nup_n up middle vss vss nmos_lvt l=21n nfin=2 $ as the flop clock branch
Nup_p up middle vdd vdd pmos_lvt l=21n nfin=2 $ as the flop clock branch
Nsample_n sample middle vss vss nmos_lvt l=21n nfin=2 $ as the sampler clock branch
Nsample_p sample middle vdd vdd pmos_lvt l=21n nfin=2 $ as the sampler clock branch

Cw1 middle vss {0.15f*wire_scale}
Cw2 up vss {0.15f*wire_scale}
Cw3 sample vss {0.15f*wire_scale}
.ends
