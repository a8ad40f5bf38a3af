* Nine input levels for the tuning curve

* plan: the rings start at level 1, then level 0 and each later level comes by a step
* The deck sets tstart, tsettle, nlevels and the windows tmeas, tmeas_near (levels 1 and 7) and
* tmeas_end (levels 0 and 8), or includes benches/tcnl_windows.inc.
.param vfs=0.25 vcm=0.2 tedge=2n
.param tlevel={tedge+tsettle+tmeas} tlevel_near={tedge+tsettle+tmeas_near}
.param tlevel_end={tedge+tsettle+tmeas_end}
.param t0={tstart} t1={t0+tlevel_end} t2={t1+tlevel_near} t3={t2+tlevel} t4={t3+tlevel}
.param t5={t4+tlevel} t6={t5+tlevel} t7={t6+tlevel} t8={t7+tlevel_near} tstop={t8+tlevel_end}
.param lev0={-vfs} lev1={-vfs*3/4} lev2={-vfs/2} lev3={-vfs/4} lev4=0
.param lev5={vfs/4} lev6={vfs/2} lev7={vfs*3/4} lev8={vfs}

* differential input levels
Vinp inp_src 0 pwl(0 {vcm+lev1/2} {t0} {vcm+lev1/2}
+ {t0+tedge} {vcm+lev0/2} {t1} {vcm+lev0/2}
+ {t1+tedge} {vcm+lev1/2} {t2} {vcm+lev1/2}
+ {t2+tedge} {vcm+lev2/2} {t3} {vcm+lev2/2}
+ {t3+tedge} {vcm+lev3/2} {t4} {vcm+lev3/2}
+ {t4+tedge} {vcm+lev4/2} {t5} {vcm+lev4/2}
+ {t5+tedge} {vcm+lev5/2} {t6} {vcm+lev5/2}
+ {t6+tedge} {vcm+lev6/2} {t7} {vcm+lev6/2}
+ {t7+tedge} {vcm+lev7/2} {t8} {vcm+lev7/2}
+ {t8+tedge} {vcm+lev8/2})
Vinn inn_src 0 pwl(0 {vcm-lev1/2} {t0} {vcm-lev1/2}
+ {t0+tedge} {vcm-lev0/2} {t1} {vcm-lev0/2}
+ {t1+tedge} {vcm-lev1/2} {t2} {vcm-lev1/2}
+ {t2+tedge} {vcm-lev2/2} {t3} {vcm-lev2/2}
+ {t3+tedge} {vcm-lev3/2} {t4} {vcm-lev3/2}
+ {t4+tedge} {vcm-lev4/2} {t5} {vcm-lev4/2}
+ {t5+tedge} {vcm-lev5/2} {t6} {vcm-lev5/2}
+ {t6+tedge} {vcm-lev6/2} {t7} {vcm-lev6/2}
+ {t7+tedge} {vcm-lev7/2} {t8} {vcm-lev7/2}
+ {t8+tedge} {vcm-lev8/2})
