.subckt ctrl_bias vctrl nbias vbn vbp vpreset vdd vss

* fixed current
Nfix vbp nbias vss vss nmos_lvt l=42n nfin=9 $ 4.5 units, 22.5 uA: the cells' fixed current at 1:1

* control current, capped by its tail
Nctl vbp vctrl tail vss nmos_lvt l=42n nfin=8 $ long, so the control gain stays moderate at the lock points
Ntail tail nbias vss vss nmos_lvt l=42n nfin=4 $ 0.44 by fins, 0.37 at the cells once output conductance is counted

* sum to the cell gates
Npd vbp vbp vdd vdd pmos_lvt l=42n nfin=8 $ same as the cells' pmos starving device
Npm vbn vbp vdd vdd pmos_lvt l=42n nfin=8 $ 1:1 copy into the nmos diode
Nnd vbn vbn vss vss nmos_lvt l=42n nfin=8 $ same as the cells' nmos starving device

* preset replica at 0.08 of the fixed current
Nrd feed feed vdd vdd pmos_lvt l=42n nfin=4 $ local pmos reference for the replica
Nrs feed nbias vss vss nmos_lvt l=42n nfin=4 $ 2 units into the local reference
Nrf vpreset feed vdd vdd pmos_lvt l=42n nfin=4 $ 10 uA into the replica, enough to preset the loop capacitor
Nrc vpreset vpreset rtail vss nmos_lvt l=42n nfin=44 $ 5.5 x the control device, fed 5.5 x 0.08 of the fixed current
Nrt rtail nbias vss vss nmos_lvt l=42n nfin=22 $ 5.5 x the tail, so the replica sees the same source drop

Cw1 tail vss {0.15f*wire_scale}
Cw2 feed vss {0.15f*wire_scale}
Cw3 rtail vss {0.15f*wire_scale}
Cw4 vpreset vss {0.15f*wire_scale}
Cw5 vbn vss {2f*wire_scale}
Cw6 vbp vss {2f*wire_scale}
.ends
