spiking: trip, dead time, rate linearity and amplifier edges at code 8
.include circuits/integrator.spice
.include circuits/hillock.spice
.include circuits/oneshot.spice
.include circuits/handshake.spice
.include circuits/trim_bank.spice
.include circuits/pixel.spice
.include benches/array_models.spice
.param iin=10n code=8 supply_start={vdd} supply_ramp=1n
.include benches/pixel_bench.spice
.include benches/trim_code.spice

* TRIP REFERENCE
* A second hillock on the bench supply, its node ramped slowly by a source. The
* source holds the node, so the feedback capacitor cannot kick it and the trip is
* read where the first stage's output reaches the second stage's threshold. The
* sweep crosses the trip at about 16 mV/us, under a third of the node's slope at 10 nA.
xtrip trip_node trip_fire 0 vbench vbias_amp vbench 0 hillock
vtrip_node trip_node 0 pwl(0 0.3 1u 0.4 17u 0.66)
ctrip_load trip_fire 0 2f

.ic v(node)=0.3
.include benches/initial_state.spice
.option method=gear reltol=1e-4
.save v(node) v(xpixel.fire) v(xpixel.pulse) v(vreset) v(trip_node) v(trip_fire)

.control
set wr_singlescale
set wr_vecnames
alter isensor dc=10n
tran 1n 17u
wrdata spiking_10n.txt v(node) v(xpixel.fire) v(xpixel.pulse) v(vreset) v(trip_node) v(trip_fire)

alter isensor dc=200n
tran 0.2n 1.5u
wrdata spiking_200n.txt v(node) v(xpixel.fire) v(xpixel.pulse) v(vreset)

alter isensor dc=1u
tran 0.2n 360n
wrdata spiking_1u.txt v(node) v(xpixel.fire) v(xpixel.pulse) v(vreset)
.endc
.end
