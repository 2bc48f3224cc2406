.subckt ctrl_bias vctrl nbias vbn vbp vdd vss

* fixed current
Nfix vbp nbias vss vss nmos_lvt l=42n nfin=9 $ 4.5 units, 22.5 uA: the cells' fixed current at 1:1

* control current, capped by its tail
Nctl vbp vctrl tail vss nmos_lvt l=42n nfin=8 $ long, so the control gain stays moderate at the lock points
Ntail tail nbias vss vss nmos_lvt l=42n nfin=4 $ 0.44 by fins, 0.37 at the cells once output conductance is counted

* sum to the cell gates
Npd vbp vbp vdd vdd pmos_lvt l=42n nfin=8 $ same as the cells' pmos starving device
Npm vbn vbp vdd vdd pmos_lvt l=42n nfin=8 $ 1:1 copy into the nmos diode
Nnd vbn vbn vss vss nmos_lvt l=42n nfin=8 $ same as the cells' nmos starving device

Cw1 tail vss {0.15f*wire_scale}
Cw2 vbn vss {2f*wire_scale}
Cw3 vbp vss {2f*wire_scale}
.ends
