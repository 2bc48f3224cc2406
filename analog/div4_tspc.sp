.subckt div4_tspc clk rst_n clk_div4 vdd vss

* first stage, clk to q1
* rst_n low holds a1 and a2 high, so q1 and clk_div4 sit high with clk running
Nm1p1 p1 q1 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: minimum, the divider still passes 15 GHz at ss
Nm1p2 a1 clk p1 vdd pmos_lvt l=21n nfin=1 $ 1 fin: minimum clk load
Nm1n1 a1 q1 f1 vss nmos_lvt l=21n nfin=1 $ 1 fin: minimum
Nm1nr f1 rst_n vss vss nmos_lvt l=21n nfin=1 $ 1 fin: reset level only, no speed needed
Nm1pr a1 rst_n vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: reset level only, no speed needed
Nm1p3 b1 clk vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: minimum clk load
Nm1n2 b1 a1 m1 vss nmos_lvt l=21n nfin=1 $ 1 fin: minimum
Nm1n3 m1 clk vss vss nmos_lvt l=21n nfin=1 $ 1 fin: minimum clk load

* clock device next to the output, so a held output never shares charge with the stack node
Nm1p4 q1 b1 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: four 1-fin gates on q1, ample
Nm1n4 q1 clk n1 vss nmos_lvt l=21n nfin=1 $ 1 fin: minimum clk load
Nm1n5 n1 b1 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: minimum

* second stage, q1 to clk_div4
Nm2p1 p2 clk_div4 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: minimum, half-rate stage
Nm2p2 a2 q1 p2 vdd pmos_lvt l=21n nfin=1 $ 1 fin: minimum load on q1
Nm2n1 a2 clk_div4 f2 vss nmos_lvt l=21n nfin=1 $ 1 fin: minimum
Nm2nr f2 rst_n vss vss nmos_lvt l=21n nfin=1 $ 1 fin: reset level only, no speed needed
Nm2pr a2 rst_n vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: reset level only, no speed needed
Nm2p3 b2 q1 vdd vdd pmos_lvt l=21n nfin=1 $ 1 fin: minimum load on q1
Nm2n2 b2 a2 m2 vss nmos_lvt l=21n nfin=1 $ 1 fin: minimum, half-rate stage
Nm2n3 m2 q1 vss vss nmos_lvt l=21n nfin=1 $ 1 fin: minimum load on q1
Nm2p4 clk_div4 b2 vdd vdd pmos_lvt l=21n nfin=2 $ 2 fins: 1.15 fF and a logic input, 28 ps rise at ss
Nm2n4 clk_div4 q1 n2 vss nmos_lvt l=21n nfin=2 $ 2 fins: 32 ps fall at ss
Nm2n5 n2 b2 vss vss nmos_lvt l=21n nfin=2 $ 2 fins: sized with the clocked device above

* wire
Cp1 p1 vss {0.15f*wire_scale}
Ca1 a1 vss {0.15f*wire_scale}
Cf1 f1 vss {0.15f*wire_scale}
Cb1 b1 vss {0.15f*wire_scale}
Cm1 m1 vss {0.15f*wire_scale}
Cq1 q1 vss {0.15f*wire_scale}
Cn1 n1 vss {0.15f*wire_scale}
Cp2 p2 vss {0.15f*wire_scale}
Ca2 a2 vss {0.15f*wire_scale}
Cf2 f2 vss {0.15f*wire_scale}
Cb2 b2 vss {0.15f*wire_scale}
Cm2 m2 vss {0.15f*wire_scale}
Cn2 n2 vss {0.15f*wire_scale}
Cclk_div4 clk_div4 vss {0.15f*wire_scale}
.ends div4_tspc
