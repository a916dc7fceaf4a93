* loop-gain probe on two loops of known return ratio, written as the stability testbench writes them
* csa: a -1 VCVS behind 50 kohm after a transconductor into R1 || C1, b loaded by 200 kohm || 5 pF
* shaper: the same with gm doubled
g1 0 n1 b 0 1m
r1 n1 0 100k
c1 n1 0 10p
e1 e 0 n1 0 -1
ro e a 50k
vprobe b a dc 0 ac 1
iprobe 0 a dc 0 ac 0
rb b 0 200k
cb b 0 5p

g2 0 n2 d 0 2m
r2 n2 0 100k
c2 n2 0 10p
e2 f 0 n2 0 -1
ro2 f c 50k
vprobe2 d c dc 0 ac 1
iprobe2 0 c dc 0 ac 0
rd d 0 200k
cd d 0 5p

.control
set wr_singlescale
set wr_vecnames
ac dec 20 1k 10g
let va1 = v(a)
let vb1 = v(b)
let vc1 = v(c)
let vd1 = v(d)
alter vprobe ac = 0
alter vprobe2 ac = 0
alter iprobe ac = 1
alter iprobe2 ac = 1
ac dec 20 1k 10g
let ip2 = i(vprobe)
let iq2 = i(vprobe2)
wrdata csa_loop.txt ac1.va1 ac1.vb1 ip2
let va1 = ac1.vc1
let vb1 = ac1.vd1
let ip2 = iq2
wrdata shaper_loop.txt va1 vb1 ip2
.endc
.end
