events: handshakes per reset at three currents, charge at 100 nA, power at the code nearest 60 fC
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

alter isensor dc=1u
tran 0.2n 360n
wrdata events_1u.txt v(xpixel.pulse) v(req) v(ack) i(vdd)

alter isensor dc=100n
tran 0.2n 2.6u
wrdata events_100n.txt v(xpixel.pulse) v(req) v(ack) i(vdd)

* NEAREST CODE TO 60 FC
* The power row holds at the code that brings the pixel nearest 60 fC. From code 8
* the deck steps one code at a time towards 60 fC at 100 nA, until two neighbouring
* codes lie on either side of it or the code range ends. The measure takes the
* charges again from the records, and fails unless they hold such a pair.
meas tran walk_first_rise when v(xpixel.pulse)=0.5 rise=1
meas tran walk_third_rise when v(xpixel.pulse)=0.5 rise=3
let charge = 100n*(walk_third_rise - walk_first_rise)/2
set charge = $&charge
set code = 8
set step = 1
if $charge > 60f
  set step = -1
end
repeat 15
  let next = $code + $step
  if next < 0 | next > 15
    break
  end
  set code = $&next
  alterparam code = $code
  reset
  alter isensor dc=100n
  tran 0.2n 2.6u
  wrdata events_100n_code{$code}.txt v(xpixel.pulse) i(vdd)
  set previous = $charge
  meas tran walk_first_rise when v(xpixel.pulse)=0.5 rise=1
  meas tran walk_third_rise when v(xpixel.pulse)=0.5 rise=3
  let charge = 100n*(walk_third_rise - walk_first_rise)/2
  set charge = $&charge
  let across = ($charge - 60f)*($previous - 60f) <= 0
  if across
    break
  end
end
.endc
.end
