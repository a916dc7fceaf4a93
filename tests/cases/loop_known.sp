* loop-gain probe on six loops of known return ratio, written as the stability testbench writes them
* each loop: a -1 VCVS behind 50 kohm after a transconductor into 100 kohm || 10 pF, its forward
* input loaded by 200 kohm || 5 pF; the transconductance is 1, 2, 0.5, 1.5, 3 and 0.8 mS in turn

g1 0 n1 b 0 1m
r1 n1 0 100k
c1 n1 0 10p
e1 drive1 0 n1 0 -1
ro drive1 a 50k
vprobe b a dc 0 ac 1
iprobe 0 a dc 0 ac 0
rb1 b 0 200k
cb1 b 0 5p

g2 0 n2 d 0 2m
r2 n2 0 100k
c2 n2 0 10p
e2 drive2 0 n2 0 -1
ro2 drive2 c 50k
vprobe2 d c dc 0 ac 1
iprobe2 0 c dc 0 ac 0
rb2 d 0 200k
cb2 d 0 5p

g3 0 n3 f3 0 0.5m
r3 n3 0 100k
c3 n3 0 10p
e3 drive3 0 n3 0 -1
ro3 drive3 e3 50k
vprobe3 f3 e3 dc 0 ac 1
iprobe3 0 e3 dc 0 ac 0
rb3 f3 0 200k
cb3 f3 0 5p

g4 0 n4 f4 0 1.5m
r4 n4 0 100k
c4 n4 0 10p
e4 drive4 0 n4 0 -1
ro4 drive4 e4 50k
vprobe4 f4 e4 dc 0 ac 1
iprobe4 0 e4 dc 0 ac 0
rb4 f4 0 200k
cb4 f4 0 5p

g5 0 n5 f5 0 3m
r5 n5 0 100k
c5 n5 0 10p
e5 drive5 0 n5 0 -1
ro5 drive5 e5 50k
vprobe5 f5 e5 dc 0 ac 1
iprobe5 0 e5 dc 0 ac 0
rb5 f5 0 200k
cb5 f5 0 5p

g6 0 n6 f6 0 0.8m
r6 n6 0 100k
c6 n6 0 10p
e6 drive6 0 n6 0 -1
ro6 drive6 e6 50k
vprobe6 f6 e6 dc 0 ac 1
iprobe6 0 e6 dc 0 ac 0
rb6 f6 0 200k
cb6 f6 0 5p

.control
set wr_singlescale
set wr_vecnames
ac dec 20 1k 10g
let va_csa = v(a)
let vb_csa = v(b)
let va_shaper = v(c)
let vb_shaper = v(d)
let va_vrep = v(e3)
let vb_vrep = v(f3)
let va_vgf = v(e4)
let vb_vgf = v(f4)
let va_holder = v(e5)
let vb_holder = v(f5)
let va_holder_fast = v(e6)
let vb_holder_fast = v(f6)
alter vprobe ac = 0
alter iprobe ac = 1
alter vprobe2 ac = 0
alter iprobe2 ac = 1
alter vprobe3 ac = 0
alter iprobe3 ac = 1
alter vprobe4 ac = 0
alter iprobe4 ac = 1
alter vprobe5 ac = 0
alter iprobe5 ac = 1
alter vprobe6 ac = 0
alter iprobe6 ac = 1
ac dec 20 1k 10g
let ip2 = i(vprobe)
let va1 = ac1.va_csa
let vb1 = ac1.vb_csa
wrdata csa_loop.txt va1 vb1 ip2
let ip2 = i(vprobe2)
let va1 = ac1.va_shaper
let vb1 = ac1.vb_shaper
wrdata shaper_loop.txt va1 vb1 ip2
let ip2 = i(vprobe3)
let va1 = ac1.va_vrep
let vb1 = ac1.vb_vrep
wrdata vrep_loop.txt va1 vb1 ip2
let ip2 = i(vprobe4)
let va1 = ac1.va_vgf
let vb1 = ac1.vb_vgf
wrdata vgf_loop.txt va1 vb1 ip2
let ip2 = i(vprobe5)
let va1 = ac1.va_holder
let vb1 = ac1.vb_holder
wrdata holder_loop.txt va1 vb1 ip2
let ip2 = i(vprobe6)
let va1 = ac1.va_holder_fast
let vb1 = ac1.vb_holder_fast
wrdata holder_fast_loop.txt va1 vb1 ip2
.endc
.end
