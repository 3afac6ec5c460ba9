handshakes: one handshake per reset at 100 nA and 1 uA, one mismatch sample a run
.include circuits/pixel.spice
.include benches/array_models.spice
.param iin=100n code=8 supply_start={vdd} supply_ramp=1n
.include benches/pixel_bench.spice
.include benches/trim_code.spice

.ic v(node)=0.3
.include benches/initial_state.spice
.option method=gear reltol=1e-4
.save v(xpixel.pulse) v(req) v(ack)

.control
set wr_singlescale
set wr_vecnames
tran 0.2n 1.4u
wrdata handshakes_100n.txt v(xpixel.pulse) v(req) v(ack)

alter isensor dc=1u
tran 0.2n 260n
wrdata handshakes_1u.txt v(xpixel.pulse) v(req) v(ack)
.endc
.end
