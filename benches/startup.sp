startup: first event after a 1 us supply ramp, node and request latch from either rail
.include circuits/integrator.spice
.include circuits/hillock.spice
.include circuits/oneshot.spice
.include circuits/handshake.spice
.include circuits/trim_bank.spice
.include circuits/pixel.spice
.include benches/array_models.spice
.param iin=100n code=8 supply_start=0 supply_ramp=1u
.include benches/pixel_bench.spice
.include benches/trim_code.spice

* START STATE
* Every other net starts at 0 V with the supply; the node and the latch start at
* either rail (level 0 or 1).
.param node_level=0 latch_level=0
.ic v(node)={node_level*vdd} v(xpixel.xhandshake.state)={latch_level*vdd} v(xpixel.xhandshake.state_b)={(1-latch_level)*vdd}
.option method=gear reltol=1e-4
.save v(xpixel.pulse) v(req) v(ack)

.control
set wr_singlescale
set wr_vecnames
foreach current 100n 1u
  foreach node 0 1
    foreach latch 0 1
      alterparam iin=$current
      alterparam node_level=$node
      alterparam latch_level=$latch
      reset
      tran 0.5n 2.5u uic
      wrdata startup_{$current}_node_{$node}_latch_{$latch}.txt v(xpixel.pulse) v(req) v(ack)
    end
  end
end
.endc
.end
