spiking: trip, dead time, rate linearity and amplifier edges at code 8
.include circuits/pixel.spice
.include benches/array_models.spice
.param iin=10n code=8 supply_start={vdd} supply_ramp=1n
.include benches/pixel_bench.spice
.include benches/trim_code.spice

* TRIP REFERENCE
* A second pixel on array lines of its own, its node driven by a source. The source
* holds the node, so neither the feedback kick nor the reset moves it, and fire's
* first rise marks the static trip of the same drawn pixel. The ramp crosses the
* trip at 5 mV/us, a tenth of the node's slope at 10 nA. Once the copy has fired,
* its node steps 0.1 V down over a few more pulses, so that it does not fire
* again for the rest of the run.
xtrip_array trip_bias_amp trip_bias_oneshot trip_vreset trip_vsource vbench 0 array_bias
btrip_node trip_node 0 v={trip_level-0.03}+5e3*time-0.1*min(max(2*v(trip_fired)-0.5, 0), 1)
bfired 0 trip_fired i=(v(xtrip.fire) > 0.5*{vdd} ? 0.2m : 0)
cfired trip_fired 0 1p
rfired trip_fired 0 1e12
xtrip trip_node trip_vreset trip_vsource trip_bias_amp trip_bias_oneshot trim0 trim1 trim2 trim3 trip_req 0 vbench 0 pixel
ctrip_req trip_req 0 100f

.ic v(node)=0.3 v(trip_fired)=0
.include benches/initial_state.spice
.ic v(xtrip.pulse)=0 v(xtrip.pulse_b)={vdd} v(xtrip.fire)=0 v(trip_req)=0
.ic v(xtrip.xoneshot.state_b)={vdd}
.ic v(xtrip.xoneshot.width_ramp)={vdd} v(xtrip.xoneshot.width_done)=0 v(xtrip.xoneshot.width_pending)=0
.ic v(xtrip.xoneshot.refractory_ramp)=0 v(xtrip.xoneshot.ready)={vdd}
.ic v(xtrip.xhandshake.state)=0 v(xtrip.xhandshake.state_b)={vdd}
.ic v(xtrip.xhillock.amp)={vdd} v(xtrip.xhillock.sense)=0 v(xtrip.xhillock.firebar)={vdd}
.option method=gear reltol=1e-4
.save v(node) v(xpixel.fire) v(xpixel.pulse) v(vreset) v(trip_node) v(xtrip.fire)

.control
set wr_singlescale
set wr_vecnames
alter isensor dc=10n
tran 1n 17u 0 0.2n
wrdata spiking_10n.txt v(node) v(xpixel.fire) v(xpixel.pulse) v(vreset) v(trip_node) v(xtrip.fire)

alter isensor dc=200n
tran 0.2n 1.5u
wrdata spiking_200n.txt v(node) v(xpixel.fire) v(xpixel.pulse) v(vreset)

alter isensor dc=1u
tran 0.2n 360n
wrdata spiking_1u.txt v(node) v(xpixel.fire) v(xpixel.pulse) v(vreset)
.endc
.end
