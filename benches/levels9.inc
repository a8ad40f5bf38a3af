* Nine input levels for the tuning curve

* plan: nine levels, the first ends at tstart, each measured over its last tmeas
.param tstart=0.85u tdwell=200n tmeas=130n nlevels=9
.param vfs=0.25 vcm=0.2 tedge=2n
.param lev0={-vfs} lev1={-vfs*3/4} lev2={-vfs/2} lev3={-vfs/4} lev4=0
.param lev5={vfs/4} lev6={vfs/2} lev7={vfs*3/4} lev8={vfs}

* differential input levels
Vinp inp_src 0 pwl(0 {vcm+lev0/2} {tstart} {vcm+lev0/2}
+ {tstart+tedge} {vcm+lev1/2} {tstart+tdwell} {vcm+lev1/2}
+ {tstart+tdwell+tedge} {vcm+lev2/2} {tstart+2*tdwell} {vcm+lev2/2}
+ {tstart+2*tdwell+tedge} {vcm+lev3/2} {tstart+3*tdwell} {vcm+lev3/2}
+ {tstart+3*tdwell+tedge} {vcm+lev4/2} {tstart+4*tdwell} {vcm+lev4/2}
+ {tstart+4*tdwell+tedge} {vcm+lev5/2} {tstart+5*tdwell} {vcm+lev5/2}
+ {tstart+5*tdwell+tedge} {vcm+lev6/2} {tstart+6*tdwell} {vcm+lev6/2}
+ {tstart+6*tdwell+tedge} {vcm+lev7/2} {tstart+7*tdwell} {vcm+lev7/2}
+ {tstart+7*tdwell+tedge} {vcm+lev8/2})
Vinn inn_src 0 pwl(0 {vcm-lev0/2} {tstart} {vcm-lev0/2}
+ {tstart+tedge} {vcm-lev1/2} {tstart+tdwell} {vcm-lev1/2}
+ {tstart+tdwell+tedge} {vcm-lev2/2} {tstart+2*tdwell} {vcm-lev2/2}
+ {tstart+2*tdwell+tedge} {vcm-lev3/2} {tstart+3*tdwell} {vcm-lev3/2}
+ {tstart+3*tdwell+tedge} {vcm-lev4/2} {tstart+4*tdwell} {vcm-lev4/2}
+ {tstart+4*tdwell+tedge} {vcm-lev5/2} {tstart+5*tdwell} {vcm-lev5/2}
+ {tstart+5*tdwell+tedge} {vcm-lev6/2} {tstart+6*tdwell} {vcm-lev6/2}
+ {tstart+6*tdwell+tedge} {vcm-lev7/2} {tstart+7*tdwell} {vcm-lev7/2}
+ {tstart+7*tdwell+tedge} {vcm-lev8/2})
