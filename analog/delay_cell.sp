.subckt delay_cell in out tap vbn vbp en1 en2 en3 en4 en5 en6 en7 enb1 enb2 enb3 enb4 enb5 enb6 enb7 vdd vss

* starved inverter
Nps src_p vbp vdd vdd pmos_lvt l=42n nfin=10 $ 1:1 mirror of ctrl_bias, sources the cell current
Npi out in src_p vdd pmos_lvt l=21n nfin=10 $ about 5.5 uA a fin at the fast end at 125 c; 8 fins left band 0 a span of 1.29 there
Nni out in src_n vss nmos_lvt l=21n nfin=10 $ as the pmos switch
Nns src_n vbn vss vss nmos_lvt l=42n nfin=10 $ 1:1 mirror of ctrl_bias, sinks the cell current

* band loads
* Band b closes loads 1 to b, so every step adds one load and each load is sized for a 1.17 step
* over the band below, from delays read in a running line. Each load is a capacitor to ground behind
* a transmission gate, so an open load sits between the rails in a running line as it does at the
* operating point. Loads 4 to 7 have 2-fin gates, which keep their series rc near that of the
* smaller loads and add device capacitance of their own, so load 4 is smaller than load 3.
* Each load's capacitor is its sized value less the 0.15 fF of its wire.
Cbase out vss {0.4f*cap_scale} $ the rest of band 0's load is device capacitance
Np1 out enb1 load1 vdd pmos_lvt l=21n nfin=1
Nn1 out en1 load1 vss nmos_lvt l=21n nfin=1
C1 load1 vss {0.19f*cap_scale}
Np2 out enb2 load2 vdd pmos_lvt l=21n nfin=1
Nn2 out en2 load2 vss nmos_lvt l=21n nfin=1
C2 load2 vss {0.26f*cap_scale}
Np3 out enb3 load3 vdd pmos_lvt l=21n nfin=1
Nn3 out en3 load3 vss nmos_lvt l=21n nfin=1
C3 load3 vss {0.35f*cap_scale}
Np4 out enb4 load4 vdd pmos_lvt l=21n nfin=2
Nn4 out en4 load4 vss nmos_lvt l=21n nfin=2
C4 load4 vss {0.31f*cap_scale}
Np5 out enb5 load5 vdd pmos_lvt l=21n nfin=2
Nn5 out en5 load5 vss nmos_lvt l=21n nfin=2
C5 load5 vss {0.43f*cap_scale}
Np6 out enb6 load6 vdd pmos_lvt l=21n nfin=2
Nn6 out en6 load6 vss nmos_lvt l=21n nfin=2
C6 load6 vss {0.56f*cap_scale}
Np7 out enb7 load7 vdd pmos_lvt l=21n nfin=2
Nn7 out en7 load7 vss nmos_lvt l=21n nfin=2
C7 load7 vss {0.72f*cap_scale}

* tap buffer
Ntp tap out vdd vdd pmos_lvt l=21n nfin=1 $ minimum: master and lane cells see one load
Ntn tap out vss vss nmos_lvt l=21n nfin=1

Cw1 out vss {0.15f*wire_scale}
Cw2 src_p vss {0.15f*wire_scale}
Cw3 src_n vss {0.15f*wire_scale}
Cw4 tap vss {0.5f*wire_scale}
Cw5 load1 vss {0.15f*wire_scale}
Cw6 load2 vss {0.15f*wire_scale}
Cw7 load3 vss {0.15f*wire_scale}
Cw8 load4 vss {0.15f*wire_scale}
Cw9 load5 vss {0.15f*wire_scale}
Cw10 load6 vss {0.15f*wire_scale}
Cw11 load7 vss {0.15f*wire_scale}
.ends
