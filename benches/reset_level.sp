reset level: node at the reset switch's opening and charge per spike at codes 0 and 15
.include circuits/pixel.spice
.include benches/array_models.spice
.param iin=200n code=0 supply_start={vdd} supply_ramp=1n
.include benches/pixel_bench.spice
.include benches/trim_code.spice

.ic v(node)=0.3
.include benches/initial_state.spice
.option method=gear reltol=1e-4
.save v(node) v(xpixel.pulse) v(vreset)

.control
set wr_singlescale
set wr_vecnames
tran 0.2n 1.6u
wrdata reset_level_0.txt v(node) v(xpixel.pulse) v(vreset)

alterparam code=15
reset
tran 0.2n 1.6u
wrdata reset_level_15.txt v(node) v(xpixel.pulse) v(vreset)
.endc
.end
