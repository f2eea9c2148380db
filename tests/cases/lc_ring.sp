lc_ring: series rlc of the resonator's q, started through the current of l
.param lval=187n cval=35.84f rval=1.9
l1 xg 0 {lval}
c1 xg n2 {cval}
r1 n2 0 {rval}
vxd xd 0 0
ikick xg 0 pwl(0 5m 1p 5m 2p 0)
.options method=trap
.control
set num_threads=1
set filetype=binary
tran 5p 0.4u 0 5p
write lc_5ps.raw v(xg) v(xd)
destroy all
tran 2.5p 0.4u 0 2.5p
write lc_2p5ps.raw v(xg) v(xd)
.endc
.end
