.subckt loop_cap vctrl vss
Cfilter vctrl vss {270f*cap_scale} $ 270 ff: sets k; the pump current stays where its switching term offsets the detector's
.ends loop_cap
