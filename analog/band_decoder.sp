.subckt band_decoder band0 band1 band2 en1 en2 en3 en4 en5 en6 en7 vdd vss

* Band b enables loads 1 to b of every cell, so each step adds one load. Each output drives
* sixteen switch gates and is static in use, so the gates are 1 fin and the drivers 2.

* en1 = band0 | band1 | band2
Npa1 pa1 band0 vdd vdd pmos_lvt l=21n nfin=1
Npb1 pb1 band1 pa1 vdd pmos_lvt l=21n nfin=1
Npc1 any band2 pb1 vdd pmos_lvt l=21n nfin=1
Nna1 any band0 vss vss nmos_lvt l=21n nfin=1
Nnb1 any band1 vss vss nmos_lvt l=21n nfin=1
Nnc1 any band2 vss vss nmos_lvt l=21n nfin=1
Npo1 en1 any vdd vdd pmos_lvt l=21n nfin=2
Nno1 en1 any vss vss nmos_lvt l=21n nfin=2

* en2 = band1 | band2
Npa2 pa2 band1 vdd vdd pmos_lvt l=21n nfin=1
Npb2 upper band2 pa2 vdd pmos_lvt l=21n nfin=1
Nna2 upper band1 vss vss nmos_lvt l=21n nfin=1
Nnb2 upper band2 vss vss nmos_lvt l=21n nfin=1
Npo2 en2 upper vdd vdd pmos_lvt l=21n nfin=2
Nno2 en2 upper vss vss nmos_lvt l=21n nfin=2

* en3 = band2 | (band1 & band0)
Npa3 pa3 band1 vdd vdd pmos_lvt l=21n nfin=1
Npb3 pa3 band0 vdd vdd pmos_lvt l=21n nfin=1
Npc3 three band2 pa3 vdd pmos_lvt l=21n nfin=1
Nna3 three band1 na3 vss nmos_lvt l=21n nfin=1
Nnb3 na3 band0 vss vss nmos_lvt l=21n nfin=1
Nnc3 three band2 vss vss nmos_lvt l=21n nfin=1
Npo3 en3 three vdd vdd pmos_lvt l=21n nfin=2
Nno3 en3 three vss vss nmos_lvt l=21n nfin=2

* en4 = band2
Npa4 four band2 vdd vdd pmos_lvt l=21n nfin=1
Nna4 four band2 vss vss nmos_lvt l=21n nfin=1
Npo4 en4 four vdd vdd pmos_lvt l=21n nfin=2
Nno4 en4 four vss vss nmos_lvt l=21n nfin=2

* en5 = band2 & (band1 | band0)
Npa5 five band1 pa5 vdd pmos_lvt l=21n nfin=1
Npb5 pa5 band0 vdd vdd pmos_lvt l=21n nfin=1
Npc5 five band2 vdd vdd pmos_lvt l=21n nfin=1
Nna5 five band2 na5 vss nmos_lvt l=21n nfin=1
Nnb5 na5 band1 vss vss nmos_lvt l=21n nfin=1
Nnc5 na5 band0 vss vss nmos_lvt l=21n nfin=1
Npo5 en5 five vdd vdd pmos_lvt l=21n nfin=2
Nno5 en5 five vss vss nmos_lvt l=21n nfin=2

* en6 = band2 & band1
Npa6 six band2 vdd vdd pmos_lvt l=21n nfin=1
Npb6 six band1 vdd vdd pmos_lvt l=21n nfin=1
Nna6 six band2 na6 vss nmos_lvt l=21n nfin=1
Nnb6 na6 band1 vss vss nmos_lvt l=21n nfin=1
Npo6 en6 six vdd vdd pmos_lvt l=21n nfin=2
Nno6 en6 six vss vss nmos_lvt l=21n nfin=2

* en7 = band2 & band1 & band0
Npa7 seven band2 vdd vdd pmos_lvt l=21n nfin=1
Npb7 seven band1 vdd vdd pmos_lvt l=21n nfin=1
Npc7 seven band0 vdd vdd pmos_lvt l=21n nfin=1
Nna7 seven band2 na7 vss nmos_lvt l=21n nfin=1
Nnb7 na7 band1 nb7 vss nmos_lvt l=21n nfin=1
Nnc7 nb7 band0 vss vss nmos_lvt l=21n nfin=1
Npo7 en7 seven vdd vdd pmos_lvt l=21n nfin=2
Nno7 en7 seven vss vss nmos_lvt l=21n nfin=2

* local wire
Cw8 any vss {0.15f*wire_scale}
Cw9 upper vss {0.15f*wire_scale}
Cw10 three vss {0.15f*wire_scale}
Cw11 four vss {0.15f*wire_scale}
Cw12 five vss {0.15f*wire_scale}
Cw13 six vss {0.15f*wire_scale}
Cw14 seven vss {0.15f*wire_scale}

* enables run the length of the line
Cw1 en1 vss {2f*wire_scale}
Cw2 en2 vss {2f*wire_scale}
Cw3 en3 vss {2f*wire_scale}
Cw4 en4 vss {2f*wire_scale}
Cw5 en5 vss {2f*wire_scale}
Cw6 en6 vss {2f*wire_scale}
Cw7 en7 vss {2f*wire_scale}
.ends
