events: handshakes per reset at three currents, charge and power at 100 nA
.include circuits/pixel.spice
.include benches/array_models.spice
.param iin=10n code=8 supply_start={vdd} supply_ramp=1n
.include benches/pixel_bench.spice
.include benches/trim_code.spice

.ic v(node)=0.3
.include benches/initial_state.spice
.option method=gear reltol=1e-4
.save v(xpixel.pulse) v(req) v(ack) i(vdd)

.control
set wr_singlescale
set wr_vecnames
alter isensor dc=10n
tran 1n 17u 0 0.2n
wrdata events_10n.txt v(xpixel.pulse) v(req) v(ack) i(vdd)

alter isensor dc=100n
tran 0.2n 2.6u
wrdata events_100n.txt v(xpixel.pulse) v(req) v(ack) i(vdd)

alter isensor dc=1u
tran 0.2n 360n
wrdata events_1u.txt v(xpixel.pulse) v(req) v(ack) i(vdd)
.endc
.end
