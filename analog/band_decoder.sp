.subckt band_decoder band0 band1 band2 en0 en1 en2 enb0 enb1 enb2 vdd vss

* each code bit drives one load of every cell in its line, true and complement
Npb0 enb0 band0 vdd vdd pmos_lvt l=21n nfin=2 $ sixteen gates on each output, static in use
Nnb0 enb0 band0 vss vss nmos_lvt l=21n nfin=2
Npe0 en0 enb0 vdd vdd pmos_lvt l=21n nfin=2
Nne0 en0 enb0 vss vss nmos_lvt l=21n nfin=2

Npb1 enb1 band1 vdd vdd pmos_lvt l=21n nfin=2
Nnb1 enb1 band1 vss vss nmos_lvt l=21n nfin=2
Npe1 en1 enb1 vdd vdd pmos_lvt l=21n nfin=2
Nne1 en1 enb1 vss vss nmos_lvt l=21n nfin=2

Npb2 enb2 band2 vdd vdd pmos_lvt l=21n nfin=2
Nnb2 enb2 band2 vss vss nmos_lvt l=21n nfin=2
Npe2 en2 enb2 vdd vdd pmos_lvt l=21n nfin=2
Nne2 en2 enb2 vss vss nmos_lvt l=21n nfin=2

* enables run the length of the line
Cw0 en0 vss {2f*wire_scale}
Cw1 en1 vss {2f*wire_scale}
Cw2 en2 vss {2f*wire_scale}
Cw3 enb0 vss {2f*wire_scale}
Cw4 enb1 vss {2f*wire_scale}
Cw5 enb2 vss {2f*wire_scale}
.ends
