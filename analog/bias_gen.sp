.subckt bias_gen nbias vdd vss

* core mirror
Np1 pcore1 pgate vdd vdd pmos_lvt l=42n nfin=16 $ 10 uA at 0.6 uA a fin, small drop leaves room for the cascodes
Np2 pcore2 pgate vdd vdd pmos_lvt l=42n nfin=16 $ matches np1
Npc1 nbias pcasc pcore1 vdd pmos_lvt l=42n nfin=8 $ cascode, holds np1 at the drop of np2 as vdd moves
Npc2 pgate pcasc pcore2 vdd pmos_lvt l=42n nfin=8 $ matches npc1
Nn1 nbias nbias vss vss nmos_lvt l=42n nfin=4 $ 10 uA diode, two nbias units
Ncasc pgate ncasc middle vss nmos_lvt l=42n nfin=16 $ cascode, keeps nn2 drain off the supply
Nn2 middle nbias degeneration vss nmos_lvt l=42n nfin=32 $ 8:1 beta ratio, weak inversion
R1 degeneration trim {4.7k*res_scale} $ with nres, 10 uA a branch at tt
Nres trim vdd vss vss nmos_lvt l=42n nfin=2 $ triode, its resistance rises with temperature, so the ptat current stays within 4% from -40 to 125 c

* cascode gate biases
Np5 ncasc pgate vdd vdd pmos_lvt l=42n nfin=4 $ 2.5 uA into the ncasc diode
Nn6 ncasc ncasc vss vss nmos_lvt l=252n nfin=1 $ long, puts ncasc near 0.45 v
Nn7 pcasc nbias vss vss nmos_lvt l=42n nfin=1 $ 2.5 uA out of the pcasc diode
Np6 pcasc pcasc vdd vdd pmos_lvt l=126n nfin=1 $ long, about 0.12 v across np1 and np2

* start-up
Nn3 pgate kick nbias vss nmos_lvt l=42n nfin=1 $ pulls pgate down and nbias up while kick is high
Np3 kick nbias vdd vdd pmos_lvt l=210n nfin=1 $ long and weak, under 1 uA once running
Nn4 kick nbias vss vss nmos_lvt l=42n nfin=2 $ holds kick low once nbias is up, so nn3 sits at -0.3 v gate drive

* local wire
Cnbias nbias vss {0.15f*wire_scale}
Cpgate pgate vss {0.15f*wire_scale}
Cpcore1 pcore1 vss {0.15f*wire_scale}
Cpcore2 pcore2 vss {0.15f*wire_scale}
Cpcasc pcasc vss {0.15f*wire_scale}
Cncasc ncasc vss {0.15f*wire_scale}
Cmiddle middle vss {0.15f*wire_scale}
Cdegeneration degeneration vss {0.15f*wire_scale}
Ctrim trim vss {0.15f*wire_scale}
Ckick kick vss {0.15f*wire_scale}

.ends bias_gen
