leakage: net node current with no input, node held at four levels over its swing
.include circuits/pixel.spice
.include benches/array_models.spice
.param iin=0 code=8 supply_start={vdd} supply_ramp=1n
.include benches/pixel_bench.spice
.include benches/trim_code.spice

* NODE HOLD
* Steps of 2 us at vreset and 0.09, 0.18 and 0.26 V above it; the top step stays
* 30 mV under the trip.
bhold node 0 v=v(vreset)+pwl(time, 0, 0, 2u, 0, 2.05u, 0.09, 4u, 0.09, 4.05u, 0.18, 6u, 0.18, 6.05u, 0.26, 8u, 0.26)

.include benches/initial_state.spice
.option method=gear reltol=1e-4
.save i(bhold) v(xpixel.pulse)

.control
set wr_singlescale
set wr_vecnames
tran 1n 8u
wrdata leakage.txt i(bhold) v(xpixel.pulse)
.endc
.end
