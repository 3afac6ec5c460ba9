hillock block: first-stage current at the trip and lag on a 5 mV/ns ramp
.include circuits/hillock.spice
.include benches/array_models.spice

* BIAS
vbench vbench 0 {vdd}
xmirrors vbias_amp vbias_oneshot mirror_amp vbench 0 array_mirrors

* HELD NODE
* A source holds the node, so the feedback capacitor cannot kick it and the ramp
* shows the amplifier's own lag. The ramp runs at 5 mV/ns, the node's slope at 1 uA.
vnode node 0 pwl(0 0.2 140n 0.9)
* The array servoes the source line to hold the trip at a fixed level; a fixed
* level here leaves the trip free and keeps the operating point simple.
vsource vsource 0 0.15
xhillock node fire 0 vbench vbias_amp vsource vbench 0 hillock
cfire fire 0 1.7f ; one-shot input

.option method=gear
.save v(fire) v(node) @n.xhillock.xmstarve.nsg13_lv_pmos[ids] @n.xhillock.xmnin.nsg13_lv_nmos[ids]

.control
set wr_singlescale
set wr_vecnames
dc vnode 0.2 0.9 0.1m
wrdata hillock_dc.txt v(fire) @n.xhillock.xmstarve.nsg13_lv_pmos[ids] @n.xhillock.xmnin.nsg13_lv_nmos[ids]
tran 0.01n 140n
wrdata hillock_ramp.txt v(node) v(fire)
.endc
.end
