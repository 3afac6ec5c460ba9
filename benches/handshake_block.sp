handshake block bench
.include circuits/handshake.spice

* ARBITER MODEL
.model adc_req adc_bridge(in_low={0.5*vdd-0.01} in_high={0.5*vdd+0.01} rise_delay=1p fall_delay=1p)
.model delay_ack d_buffer(rise_delay=5n fall_delay=5n input_load=0)
.model dac_ack dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p input_load=0)

* FOUR PULSES
vrun vdd_run 0 {vdd}
vpulse pulse_run 0 pulse(0 {vdd} 10n 100p 100p 1.4n 40n 4)
xrun pulse_run ack_run req_run vdd_run 0 handshake
creqrun req_run 0 100f
aadcrun [req_run] [req_run_digital] adc_req
abufrun req_run_digital ack_run_digital delay_ack
adacrun [ack_run_digital] [ack_run_source] dac_ack
rackrun ack_run_source ack_run 1k
cackrun ack_run 0 2f

* STARTED SET
vset vdd_set 0 {vdd}
xset 0 ack_set req_set vdd_set 0 handshake
creqset req_set 0 100f
aadcset [req_set] [req_set_digital] adc_req
abufset req_set_digital ack_set_digital delay_ack
adacset [ack_set_digital] [ack_set_source] dac_ack
rackset ack_set_source ack_set 1k
cackset ack_set 0 2f

* SUPPLY RAMP WITH PULSE AND ACK LOW
vramp vdd_ramp 0 pwl(0 0 1u {vdd})
xramp 0 0 req_ramp vdd_ramp 0 handshake
creqramp req_ramp 0 100f

* SUPPLY RAMP STARTED SET
* Its latch starts at the set levels with the supply at 0 V, and its arbiter is live to clear it.
vrampset vdd_ramp_set 0 pwl(0 0 1u {vdd})
xrampset 0 ack_ramp_set req_ramp_set vdd_ramp_set 0 handshake
creqrampset req_ramp_set 0 100f
aadcrampset [req_ramp_set] [req_ramp_set_digital] adc_req
abuframpset req_ramp_set_digital ack_ramp_set_digital delay_ack
adacrampset [ack_ramp_set_digital] [ack_ramp_set_source] dac_ack
rackrampset ack_ramp_set_source ack_ramp_set 1k
cackrampset ack_ramp_set 0 2f

* INITIAL STATES
.ic v(xrun.state)=0 v(xrun.state_b)={vdd} v(xrun.req_b)={vdd} v(req_run)=0
.ic v(xset.state)={vdd} v(xset.state_b)=0 v(xset.req_b)=0 v(req_set)={vdd}
.ic v(xramp.state)=0 v(xramp.state_b)=0 v(xramp.req_b)=0 v(req_ramp)=0
.ic v(xrampset.state)={vdd} v(xrampset.state_b)=0 v(xrampset.req_b)=0 v(req_ramp_set)={vdd}

.option method=gear reltol=1e-4
.tran 10p 1.5u 0 1n

.control
run
let supply = v(vdd_run)[0]
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply

* LINE EDGE AND DELAY
meas tran pulse_up when v(pulse_run)=$&half rise=1 > /dev/null
meas tran req_up when v(req_run)=$&half rise=1 > /dev/null
meas tran rise_start when v(req_run)=$&low rise=1 > /dev/null
meas tran rise_end when v(req_run)=$&high rise=1 > /dev/null
let req_rise_ns = (rise_end - rise_start)*1e9
let req_delay_ns = (req_up - pulse_up)*1e9
print req_rise_ns req_delay_ns

* HANDSHAKES
let ack_high = v(ack_run) gt half
let samples = length(ack_high)
let ack_step = ack_high[1,samples-1] - ack_high[0,samples-2]
let handshakes = floor(mean(ack_step lt 0)*(samples-1)/4*100+0.5)/100
let req_high = v(req_run) gt half
let req_step = req_high[1,samples-1] - req_high[0,samples-2]
let req_rises_per_pulse = floor(mean(req_step gt 0)*(samples-1)/4*100+0.5)/100
print handshakes req_rises_per_pulse

* STARTED SET
let set_high = v(ack_set) gt half
let set_step = set_high[1,samples-1] - set_high[0,samples-2]
let set_start_handshakes = floor(mean(set_step lt 0)*(samples-1)+0.5)
meas tran req_set_end find v(req_set) at=1.5u > /dev/null
let req_after_set_start_mv = floor(req_set_end*1e4+0.5)/10
print set_start_handshakes req_after_set_start_mv

* POWER-UP
meas tran req_ramp_end find v(req_ramp) at=1.5u > /dev/null
meas tran req_ramp_set_end find v(req_ramp_set) at=1.5u > /dev/null
let req_after_powerup_mv = floor(req_ramp_end*1e4+0.5)/10
let req_after_powerup_set_mv = floor(req_ramp_set_end*1e4+0.5)/10
print req_after_powerup_mv req_after_powerup_set_mv

* ENERGY PER HANDSHAKE
meas tran run_charge integ i(vrun) from=35n to=75n > /dev/null
let energy_pj = -run_charge*supply*1e12
print energy_pj
.endc
.end
