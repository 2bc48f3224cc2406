.subckt bias_gen nbias vdd vss

* The fixed current sums a beta multiplier, which rises with temperature, and a threshold-referenced core, which
* falls with it, about 1:2 into the nbias diode, so it stays flat over temperature at every corner and supply. The
* threshold share rises at ss and partly offsets the resistors' spread. The level is set so that the line keeps 10% in
* hand at both ends of its range at the corners and crossings, and band 1 at vpreset stays longer than half a period
* at 1.25 ghz at the fast corner, which the search needs.

* rising core: weak-inversion beta multiplier, about 3.1 uA a branch at tt
Np1 pcore1 pgate vdd vdd pmos_lvt l=42n nfin=8 $ 0.4 uA a fin, small drop leaves room for the cascodes
Np2 pcore2 pgate vdd vdd pmos_lvt l=42n nfin=8 $ matches np1
Npc1 ncore pcasc pcore1 vdd pmos_lvt l=42n nfin=4 $ cascode, holds np1 at the drop of np2 as vdd moves
Npc2 pgate pcasc pcore2 vdd pmos_lvt l=42n nfin=4 $ matches npc1
Nn1 ncore ncore vss vss nmos_lvt l=42n nfin=4 $ core diode, weak inversion at 0.8 uA a fin
Ncasc pgate ncasc middle vss nmos_lvt l=42n nfin=8 $ cascode, keeps nn2's drain off the supply
Nn2 middle ncore degeneration vss nmos_lvt l=42n nfin=32 $ 8:1 against nn1, so R1 carries n vt ln 8
R1 degeneration vss {20k*res_scale} $ 3.1 uA a branch at tt, rising with absolute temperature

* cascode gate biases of the rising core
* nn7 copies np5's current from the ncasc diode, not from ncore. With its gate on ncore, one mismatch sample at ff
* and -40 c powered up with pgate near 0 v and pcasc high: the pmos cascodes starved the core, ncore stayed low and
* held pcasc up, and ncasc sat high, so the start-up saw a running core. Now a low pgate drives pcasc down.
Np5 ncasc pgate vdd vdd pmos_lvt l=42n nfin=2 $ 0.8 uA into the ncasc diode
Nn6 ncasc ncasc vss vss nmos_lvt l=252n nfin=1 $ long, puts ncasc near 0.45 v
Nn7 pcasc ncasc vss vss nmos_lvt l=252n nfin=1 $ copy of nn6, so np5's 0.8 uA leaves the pcasc diode
Np6 pcasc pcasc vdd vdd pmos_lvt l=126n nfin=1 $ long, about 0.12 v across np1 and np2

* start-up of the rising core: while ncasc is low, kick pulls pgate down and ncore up
Nn3 pgate kick ncore vss nmos_lvt l=42n nfin=1 $ off once running, kick well under ncore
Np3 kick ncasc vdd vdd pmos_lvt l=210n nfin=1 $ long and weak, an inverter on ncasc with nn4
Nn4 kick ncasc vss vss nmos_lvt l=42n nfin=2 $ wins once ncasc is up near 0.45 v

* the rising share of the output, a cascoded 1:1 copy
Npo pout pgate vdd vdd pmos_lvt l=42n nfin=8 $ copy of np2
Npoc nbias pcasc pout vdd pmos_lvt l=42n nfin=4 $ cascode, as npc2

* falling core: nc1's gate-source voltage across R2, about 3.4 uA at tt
Nc3 pc pc vdd vdd pmos_lvt l=126n nfin=8 $ long and wide, so pc leaves nc2 its drain-source room at ss and -40 c
Nc4 b pc vdd vdd pmos_lvt l=126n nfin=8 $ 1:1 copy into nc1
Nc1 b a vss vss nmos_lvt l=42n nfin=8 $ reference device, weak inversion at 0.45 uA a fin, where its vgs falls 0.4 mv/k
Nc2 pc b a vss nmos_slvt l=42n nfin=8 $ follower that holds R2 at nc1's vgs; super-low threshold keeps b under 0.53 v
R2 a vss {71.5k*res_scale} $ 3.4 uA at tt; sets the falling share against R1

* start-up of the falling core: while b is low, kick2 pulls the pmos diode on
Nk1 pc kick2 vss vss nmos_lvt l=42n nfin=1 $ off once running, kick2 near 0 v
Nk2 kick2 b vdd vdd pmos_lvt l=126n nfin=1 $ long, an inverter on b with nk3
Nk3 kick2 b vss vss nmos_lvt l=42n nfin=2 $ wins once b is up

* the falling share of the output, 2:1
Nco nbias pc vdd vdd pmos_lvt l=126n nfin=16 $ twice nc3

* output diode: two nbias units of about 5.1 uA at tt
Nout nbias nbias vss vss nmos_lvt l=42n nfin=4 $ the unit every mirror in the chip copies, 2 fins a unit

* local wire
Cnbias nbias vss {0.15f*wire_scale}
Cpgate pgate vss {0.15f*wire_scale}
Cpcore1 pcore1 vss {0.15f*wire_scale}
Cpcore2 pcore2 vss {0.15f*wire_scale}
Cpcasc pcasc vss {0.15f*wire_scale}
Cncasc ncasc vss {0.15f*wire_scale}
Cncore ncore vss {0.15f*wire_scale}
Cmiddle middle vss {0.15f*wire_scale}
Cdegeneration degeneration vss {0.15f*wire_scale}
Ckick kick vss {0.15f*wire_scale}
Cpout pout vss {0.15f*wire_scale}
Cpc pc vss {0.15f*wire_scale}
Cb b vss {0.15f*wire_scale}
Ca a vss {0.15f*wire_scale}
Ckick2 kick2 vss {0.15f*wire_scale}

.ends bias_gen
