.subckt ctrl_bias vctrl nbias vbn vbp vdd vss

* fixed current
Nfix vbp nbias vss vss nmos_lvt l=42n nfin=28 $ 14 units, 70 uA: the cells' fixed current at 2:1

* control current, capped by its tail
Nctl vbp vctrl tail vss nmos_lvt l=42n nfin=16 $ long, so the control gain stays moderate at the lock points
Ntail tail nbias vss vss nmos_lvt l=42n nfin=10 $ with ntail_r, caps the control current at about 0.48 of the fixed one at tt
Ntail_r tail nbias vss vss nmos_rvt l=42n nfin=17 $ regular threshold, so the cap rises about 18% against the fixed current from -40 to 125 c (0.445 to 0.527 at tt, vctrl at vdd) and makes up for the cells' switches, which limit them when hot at the low supply; 26 fins with 8 lvt rose 21% and spread band spans 1.29 at ss and -40 c to 1.39 at ff and 125 c

* sum to the cell gates
* Every line's starving gates hang on vbn and vbp, the lanes' behind their bias filters. At twice the cells'
* current the diodes hold the poles near 3.9 and 5.6 GHz at tt and keep the filters' share of the response under 9%.
Npd vbp vbp vdd vdd pmos_lvt l=42n nfin=20 $ twice the cells' pmos starving device
Npm vbn vbp vdd vdd pmos_lvt l=42n nfin=20 $ 1:1 copy into the nmos diode
Nnd vbn vbn vss vss nmos_lvt l=42n nfin=20 $ twice the cells' nmos starving device

Cw1 tail vss {0.15f*wire_scale}
Cw2 vbn vss {2f*wire_scale}
Cw3 vbp vss {2f*wire_scale}
.ends
