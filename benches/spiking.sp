spiking: trip, dead time, rate linearity and amplifier edges at code 8
.include circuits/pixel.spice
.include benches/array_models.spice
.param iin=10n code=8 supply_start={vdd} supply_ramp=1n
.include benches/pixel_bench.spice
.include benches/trim_code.spice

* TRIP REFERENCE
* A second pixel on array lines of its own, its node driven by a source. The source
* holds the node, so neither the feedback kick nor the reset moves it, and fire's
* rise marks the static trip of the same drawn pixel, late by the amplifier's own
* lag times the ramp's slope. The source climbs at 5 mV/us to 4 mV under the
* array's trip level and then at 0.5 mV/us until the copy fires. The level where
* it fired is sampled, and the second ramp starts 0.6 mV under it and climbs at
* 0.25 mV/us until the copy fires again. The lag is proportional to the slope, so
* the second crossing is the reference and its lag equals the difference between
* the two. Finally the node drops 0.1 V over about 70 ns, so that the copy stays
* idle for the rest of the run; a faster drop stopped the slow corners with
* "timestep too small".
xtrip_array trip_bias_amp trip_bias_oneshot trip_vreset trip_vsource vbench 0 array_bias
btrip_node trip_node 0 v=min({trip_level-6m}+5e3*time, {trip_level-4m}+0.5e3*(time-0.4u))
+ +min(max(2*v(trip_fired)-0.5, 0), 1)*(v(trip_held)-0.6m+0.25e-3*v(trip_since)
+ -min({trip_level-6m}+5e3*time, {trip_level-4m}+0.5e3*(time-0.4u)))
+ -0.1*min(max((v(trip_again)-0.3)/0.7, 0), 1)
bfired 0 trip_fired i=((v(xtrip.fire) > 0.5*{vdd} || v(trip_fired) > 0.3) && v(trip_fired) < 1) ? 1m : 0
cfired trip_fired 0 1p
bheld 0 trip_held i=v(trip_fired) < 0.1 ? 1m*(v(trip_node)-v(trip_held)) : 0
cheld trip_held 0 1p
bsince 0 trip_since i=v(trip_fired) > 0.5 ? 1u : 0
csince trip_since 0 1p
bagain 0 trip_again i=v(trip_again) < 0.3 ? ((v(xtrip.fire) > 0.5*{vdd} && v(trip_since) > 0.2) ? 1m : 0) : (v(trip_again) < 1 ? 10u : 0)
cagain trip_again 0 1p
rfired trip_fired 0 1e12
rheld trip_held 0 1e12
rsince trip_since 0 1e12
ragain trip_again 0 1e12
xtrip trip_node trip_vreset trip_vsource trip_bias_amp trip_bias_oneshot trim0 trim1 trim2 trim3 trip_req 0 vbench 0 pixel
ctrip_req trip_req 0 100f

.ic v(node)=0.3 v(trip_fired)=0 v(trip_since)=0 v(trip_again)=0 v(trip_held)={trip_level-6m}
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
tran 1n 13u 0 0.2n
wrdata spiking_10n.txt v(node) v(xpixel.fire) v(xpixel.pulse) v(vreset) v(trip_node) v(xtrip.fire)

alter isensor dc=200n
tran 0.2n 1.5u
wrdata spiking_200n.txt v(node) v(xpixel.fire) v(xpixel.pulse) v(vreset)

alter isensor dc=1u
tran 0.2n 360n
wrdata spiking_1u.txt v(node) v(xpixel.fire) v(xpixel.pulse) v(vreset)
.endc
.end
