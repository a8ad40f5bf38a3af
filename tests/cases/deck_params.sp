* deck with timing parameters
.param tstart=1u tdwell=560n levels=8
.param settle=12 vin={vfs*2}
.param tdwell=0.56u
