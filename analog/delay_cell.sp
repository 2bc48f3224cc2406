.subckt delay_cell in out tap vbn vbp en1 en2 en3 en4 en5 en6 en7 vdd vss

* starved inverter
Nps src_p vbp vdd vdd pmos_lvt l=42n nfin=10 $ 1:1 mirror of ctrl_bias, sources the cell current
Npi out in src_p vdd pmos_lvt l=21n nfin=8 $ about 6 uA a fin at the fast end, so the switches still let the band span reach 1.30 at 125 c
Nni out in src_n vss nmos_lvt l=21n nfin=8 $ as the pmos switch
Nns src_n vbn vss vss nmos_lvt l=42n nfin=10 $ 1:1 mirror of ctrl_bias, sinks the cell current

* band loads
* Band b closes the switches of loads 1 to b, and each load adds 1.16 times the delay of the band
* below. A switch grounds the load's bottom plate, so an open load leaves only its switch's drain
* capacitance in series. Switch fins follow the load, so every load sees about the same rc.
* The 10 Mohm bleeds keep open bottom plates defined: without them the fast corner's first
* time point failed on band 0, where all seven float. At 5 ns and more they load no edge.
C1 out load1 {0.452f*cap_scale}
Ns1 load1 en1 vss vss nmos_lvt l=21n nfin=2
Rb1 load1 vss {10meg*res_scale}
C2 out load2 {0.524f*cap_scale}
Ns2 load2 en2 vss vss nmos_lvt l=21n nfin=2
Rb2 load2 vss {10meg*res_scale}
C3 out load3 {0.608f*cap_scale}
Ns3 load3 en3 vss vss nmos_lvt l=21n nfin=2
Rb3 load3 vss {10meg*res_scale}
C4 out load4 {0.705f*cap_scale}
Ns4 load4 en4 vss vss nmos_lvt l=21n nfin=2
Rb4 load4 vss {10meg*res_scale}
C5 out load5 {0.818f*cap_scale}
Ns5 load5 en5 vss vss nmos_lvt l=21n nfin=3
Rb5 load5 vss {10meg*res_scale}
C6 out load6 {0.949f*cap_scale}
Ns6 load6 en6 vss vss nmos_lvt l=21n nfin=3
Rb6 load6 vss {10meg*res_scale}
C7 out load7 {1.1f*cap_scale}
Ns7 load7 en7 vss vss nmos_lvt l=21n nfin=4
Rb7 load7 vss {10meg*res_scale}

* tap buffer
Ntp tap out vdd vdd pmos_lvt l=21n nfin=1 $ minimum: master and lane cells see one load
Ntn tap out vss vss nmos_lvt l=21n nfin=1

Cw1 out vss {0.15f*wire_scale}
Cw2 src_p vss {0.15f*wire_scale}
Cw3 src_n vss {0.15f*wire_scale}
Cw4 tap vss {0.5f*wire_scale}
.ends
