spread: charge per spike at 200 nA and code 8, one mismatch sample a run
.include circuits/pixel.spice
.include benches/array_models.spice
.param iin=200n code=8 supply_start={vdd} supply_ramp=1n
.include benches/pixel_bench.spice
.include benches/trim_code.spice

.ic v(node)=0.3
.include benches/initial_state.spice
.option method=gear reltol=1e-4
.save v(xpixel.pulse)

.control
set wr_singlescale
set wr_vecnames
tran 0.2n 1.4u
wrdata spread.txt v(xpixel.pulse)
.endc
.end
