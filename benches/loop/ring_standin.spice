* Ring and divider stand-in for the settling run, fitted at the corner by the loop bench (not part of the IP)

* The divided clock's phase is kept as its excess time against an ideal clock at f0/n (1 V = 1 ns),
* which grows at f(vctrl)/f0 - 1. A phase node would grow to hundreds of volts over the run and
* lose picoseconds to reltol, while this one stays within a few nanoseconds. The clock itself is
* a smooth function of the simulation time and that node, so no time step has to follow the ring.
.subckt pll_ring_standin vdd vss vctrl ibias_vi ibias_ring ring_out div_out
+ f0=1e9 n=20 v0=0.9 c0=1e9 c1=0 c2=0 c3=0 delay=0 width=0.01 cvi=0.1p

* bias inputs, as the ring's own diodes
XMpr ibias_ring ibias_ring vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpv ibias_vi ibias_vi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* V-to-I input
cvi vctrl vss {cvi}

* excess time
cexcess excess vss 1p
bexcess vss excess i = 1m*((c0 + c1*(v(vctrl)-v0) + c2*(v(vctrl)-v0)*(v(vctrl)-v0)
+ + c3*(v(vctrl)-v0)*(v(vctrl)-v0)*(v(vctrl)-v0))/f0 - 1)

* divided clock, rising where (time - delay + excess)*f0/n is a whole number
bdiv div_src vss v = 0.5*v(vdd,vss)*(1 + tanh(sin(2*pi*(f0/n)*(time - delay + 1n*v(excess)))/width))
rdiv div_src div_out 100

* A B-source's output is invisible to the time-step control, which can then step across a whole
* edge. This RC copy of the clock holds charge well above chgtol, so its truncation error makes
* the simulator resolve every edge.
rwatch div_src watch 10
cwatch watch vss 1p

* the ring tap stays low: the output buffer is not in this run
rring ring_out vss 1k

.ends pll_ring_standin
