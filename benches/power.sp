power: supply power of each block at 100 nA, code 8
.include circuits/integrator.spice
.include circuits/hillock.spice
.include circuits/oneshot.spice
.include circuits/handshake.spice
.include circuits/trim_bank.spice
.include benches/array_models.spice
.param iin=100n code=8 supply_start={vdd} supply_ramp=1n
.include benches/array_setting.spice
.include benches/trim_code.spice

* BLOCKS ON SUPPLIES OF THEIR OWN
* The pixel's top level, with one supply source per block. Inside the hillock and
* the one-shot the device currents split the first stage, sense stage, buffers and
* reset driver, so this deck runs on the schematic only.
vhillock vdd vdd_hillock 0
voneshot vdd vdd_oneshot 0
vhandshake vdd vdd_handshake 0
xintegrator node vreset pulse 0 integrator
xhillock node fire pulse pulse_b vbias_amp vsource vdd_hillock 0 hillock
xoneshot fire pulse pulse_b vbias_oneshot vdd_oneshot 0 oneshot
xhandshake pulse ack req vdd_handshake 0 handshake
xtrim node trim0 trim1 trim2 trim3 vreset 0 trim_bank

.ic v(node)=0.3 v(pulse)=0 v(pulse_b)={vdd} v(fire)=0 v(req)=0
.ic v(xoneshot.state_b)={vdd} v(xoneshot.width_ramp)={vdd} v(xoneshot.width_done)=0 v(xoneshot.width_pending)=0
.ic v(xoneshot.refractory_ramp)=0 v(xoneshot.ready)={vdd} v(xhandshake.state)=0 v(xhandshake.state_b)={vdd}
.ic v(xhillock.amp)={vdd} v(xhillock.sense)=0 v(xhillock.firebar)={vdd}
.option method=gear reltol=1e-4
.save v(pulse) i(vdd) i(vhillock) i(voneshot) i(vhandshake)
+ @n.xhillock.xmstarve.nsg13_lv_pmos[ids] @n.xhillock.xmpullup.nsg13_lv_pmos[ids]
+ @n.xhillock.xmsense.nsg13_lv_pmos[ids] @n.xoneshot.xmppulse.nsg13_lv_pmos[ids]

.control
set wr_singlescale
set wr_vecnames
tran 0.2n 3.2u 0 0.1n
wrdata power.txt v(pulse) i(vdd) i(vhillock) i(voneshot) i(vhandshake) @n.xhillock.xmstarve.nsg13_lv_pmos[ids] @n.xhillock.xmpullup.nsg13_lv_pmos[ids] @n.xhillock.xmsense.nsg13_lv_pmos[ids] @n.xoneshot.xmppulse.nsg13_lv_pmos[ids]
.endc
.end
