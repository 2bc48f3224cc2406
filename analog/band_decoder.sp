.subckt band_decoder band0 band1 band2 en1 en2 en3 en4 en5 en6 en7 enb1 enb2 enb3 enb4 enb5 enb6 enb7 vdd vss

* Band b enables loads 1 to b of every cell. Each gate output is the complement enable, and each
* output drives sixteen switch gates and is static in use, so the gates are 1 fin and the drivers 2.

* en1 = band0 | band1 | band2
Npa1 pa1 band0 vdd vdd pmos_lvt l=21n nfin=1
Npb1 pb1 band1 pa1 vdd pmos_lvt l=21n nfin=1
Npc1 enb1 band2 pb1 vdd pmos_lvt l=21n nfin=1
Nna1 enb1 band0 vss vss nmos_lvt l=21n nfin=1
Nnb1 enb1 band1 vss vss nmos_lvt l=21n nfin=1
Nnc1 enb1 band2 vss vss nmos_lvt l=21n nfin=1
Npo1 en1 enb1 vdd vdd pmos_lvt l=21n nfin=2
Nno1 en1 enb1 vss vss nmos_lvt l=21n nfin=2

* en2 = band1 | band2
Npa2 pa2 band1 vdd vdd pmos_lvt l=21n nfin=1
Npb2 enb2 band2 pa2 vdd pmos_lvt l=21n nfin=1
Nna2 enb2 band1 vss vss nmos_lvt l=21n nfin=1
Nnb2 enb2 band2 vss vss nmos_lvt l=21n nfin=1
Npo2 en2 enb2 vdd vdd pmos_lvt l=21n nfin=2
Nno2 en2 enb2 vss vss nmos_lvt l=21n nfin=2

* en3 = band2 | (band1 & band0)
Npa3 pa3 band1 vdd vdd pmos_lvt l=21n nfin=1
Npb3 pa3 band0 vdd vdd pmos_lvt l=21n nfin=1
Npc3 enb3 band2 pa3 vdd pmos_lvt l=21n nfin=1
Nna3 enb3 band1 na3 vss nmos_lvt l=21n nfin=1
Nnb3 na3 band0 vss vss nmos_lvt l=21n nfin=1
Nnc3 enb3 band2 vss vss nmos_lvt l=21n nfin=1
Npo3 en3 enb3 vdd vdd pmos_lvt l=21n nfin=2
Nno3 en3 enb3 vss vss nmos_lvt l=21n nfin=2

* en4 = band2
Npa4 enb4 band2 vdd vdd pmos_lvt l=21n nfin=1
Nna4 enb4 band2 vss vss nmos_lvt l=21n nfin=1
Npo4 en4 enb4 vdd vdd pmos_lvt l=21n nfin=2
Nno4 en4 enb4 vss vss nmos_lvt l=21n nfin=2

* en5 = band2 & (band1 | band0)
Npa5 enb5 band1 pa5 vdd pmos_lvt l=21n nfin=1
Npb5 pa5 band0 vdd vdd pmos_lvt l=21n nfin=1
Npc5 enb5 band2 vdd vdd pmos_lvt l=21n nfin=1
Nna5 enb5 band2 na5 vss nmos_lvt l=21n nfin=1
Nnb5 na5 band1 vss vss nmos_lvt l=21n nfin=1
Nnc5 na5 band0 vss vss nmos_lvt l=21n nfin=1
Npo5 en5 enb5 vdd vdd pmos_lvt l=21n nfin=2
Nno5 en5 enb5 vss vss nmos_lvt l=21n nfin=2

* en6 = band2 & band1
Npa6 enb6 band2 vdd vdd pmos_lvt l=21n nfin=1
Npb6 enb6 band1 vdd vdd pmos_lvt l=21n nfin=1
Nna6 enb6 band2 na6 vss nmos_lvt l=21n nfin=1
Nnb6 na6 band1 vss vss nmos_lvt l=21n nfin=1
Npo6 en6 enb6 vdd vdd pmos_lvt l=21n nfin=2
Nno6 en6 enb6 vss vss nmos_lvt l=21n nfin=2

* en7 = band2 & band1 & band0
Npa7 enb7 band2 vdd vdd pmos_lvt l=21n nfin=1
Npb7 enb7 band1 vdd vdd pmos_lvt l=21n nfin=1
Npc7 enb7 band0 vdd vdd pmos_lvt l=21n nfin=1
Nna7 enb7 band2 na7 vss nmos_lvt l=21n nfin=1
Nnb7 na7 band1 nb7 vss nmos_lvt l=21n nfin=1
Nnc7 nb7 band0 vss vss nmos_lvt l=21n nfin=1
Npo7 en7 enb7 vdd vdd pmos_lvt l=21n nfin=2
Nno7 en7 enb7 vss vss nmos_lvt l=21n nfin=2

* true and complement run the length of the line
Cw1 en1 vss {2f*wire_scale}
Cw2 en2 vss {2f*wire_scale}
Cw3 en3 vss {2f*wire_scale}
Cw4 en4 vss {2f*wire_scale}
Cw5 en5 vss {2f*wire_scale}
Cw6 en6 vss {2f*wire_scale}
Cw7 en7 vss {2f*wire_scale}
Cw8 enb1 vss {2f*wire_scale}
Cw9 enb2 vss {2f*wire_scale}
Cw10 enb3 vss {2f*wire_scale}
Cw11 enb4 vss {2f*wire_scale}
Cw12 enb5 vss {2f*wire_scale}
Cw13 enb6 vss {2f*wire_scale}
Cw14 enb7 vss {2f*wire_scale}
.ends
