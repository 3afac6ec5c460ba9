startup: first event after a 1 us supply ramp, node and request latch from either rail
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
.save v(xpixel.pulse) v(req) v(ack) v(first_event)

* FIRST EVENT
* Each run stops once the event that it measures has completed: the first handshake
* after the ramp that answers a reset. A pulse sets a flag that req clears, req takes
* the flag as it rises, and the run stops when ack falls after the ramp on a handshake
* that took it. The flops err towards a late stop: a pulse that comes while req is
* still high is missed, and the run goes on to the next event or to its end.
* Their 1 ps delays are far below the time from pulse to req.
vafter after_ramp 0 pwl(0 0 {supply_ramp} 0 {supply_ramp+1n} {vdd})
aevent_in [xpixel.pulse req ack after_ramp] [pulse_d req_d ack_d after_ramp_d] event_in
ahigh high event_high
apulse high pulse_d null req_d pulse_flag null event_flop
aanswer pulse_flag req_d null null answers null event_flop
aack_fall ack_d ack_fall_d event_inverter
aarmed [answers after_ramp_d] armed event_and
acompleted armed ack_fall_d null null completed null event_flop
aevent_out [completed] [first_event] event_out
.model event_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model event_high d_pullup
.model event_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model event_inverter d_inverter(rise_delay=1p fall_delay=1p)
.model event_and d_and(rise_delay=1p fall_delay=1p)
.model event_out dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)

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
      * A stop set before reset does not act, so each run sets its own and deletes it.
      * With a 1 ns step cap, two runs at ff_cold stopped with "timestep too small"
      * where the amplifier first fires on the ramp, so the cap is 0.5 ns.
      stop when v(first_event) > 0.5
      tran 1n 2.5u 0 0.5n uic
      delete all
      wrdata startup_{$current}_node_{$node}_latch_{$latch}.txt v(xpixel.pulse) v(req) v(ack)
    end
  end
end
.endc
.end
