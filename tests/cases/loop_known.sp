Known unilateral loop for the probe arithmetic
* Forward gain A0/(1 + s/wp) from y to an ideal source, then rout into node x.
* x feeds y through the probe, and y is loaded by rin. The true loop gain is
* A0/(1 + s/wp) * rin/(rin + rout), so 1000 * 2/3 at low frequency.
.param a0=1000 rout=1k rin=2k
eamp amp 0 0 y {a0}
rpole amp pole 1k
cpole pole 0 1.59155n
ebuf out 0 pole 0 1
rout out x {rout}
vprobe y x dc 0 ac 0
iprobe 0 x dc 0 ac 0
rin y 0 {rin}
.control
set num_threads=1
op
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 20 1k 1g
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1k 1g
wrdata loop.txt real(ac1.v(x)) imag(ac1.v(x)) real(ac2.i(vprobe)) imag(ac2.i(vprobe))
.endc
.end
