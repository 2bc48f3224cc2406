.subckt delay_cell in out tap vbn vbp en0 en1 en2 enb0 enb1 enb2 vdd vss

* starved inverter
Nps src_p vbp vdd vdd pmos_lvt l=42n nfin=8 $ 1:1 mirror of ctrl_bias, sources the cell current
Npi out in src_p vdd pmos_lvt l=21n nfin=6 $ about 3 uA a fin at mid-swing, so the starving device sets the delay
Nni out in src_n vss nmos_lvt l=21n nfin=6 $ as the pmos switch: rise and fall within 10%
Nns src_n vbn vss vss nmos_lvt l=42n nfin=8 $ 1:1 mirror of ctrl_bias, sinks the cell current

* band loads: binary code, weights tuned so no step passes about 1.2
Cbase out vss {0.4f*cap_scale} $ the rest of the 1.12 fF base load is device capacitance
Np0 out enb0 load0 vdd pmos_lvt l=21n nfin=2 $ transmission gate, full swing on the load
Nn0 out en0 load0 vss nmos_lvt l=21n nfin=2
C0 load0 vss {0.2f*cap_scale} $ step 1.19 from band 0
Np1 out enb1 load1 vdd pmos_lvt l=21n nfin=2
Nn1 out en1 load1 vss nmos_lvt l=21n nfin=2
C1 load1 vss {0.58f*cap_scale} $ 1.19 squared over the base load
Np2 out enb2 load2 vdd pmos_lvt l=21n nfin=3 $ wider for the largest load, 3 ps of series rc
Nn2 out en2 load2 vss nmos_lvt l=21n nfin=3
C2 load2 vss {1.37f*cap_scale} $ step 1.19 from band 3 to band 4

* tap buffer
Ntp tap out vdd vdd pmos_lvt l=21n nfin=1 $ minimum: master and lane cells see one load
Ntn tap out vss vss nmos_lvt l=21n nfin=1

Cw1 out vss {0.15f*wire_scale}
Cw2 src_p vss {0.15f*wire_scale}
Cw3 src_n vss {0.15f*wire_scale}
Cw4 tap vss {0.5f*wire_scale}
.ends
