oneshot block bench
.include circuits/oneshot.spice

* BIAS MIRROR
vbench bench_supply 0 {vdd}
iref bench_supply mirror 3u
xmdiode mirror mirror 0 0 sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
rbiasshot mirror bias_shot 10k
cbiasshot bias_shot 0 1p
rbiasloop mirror bias_loop 10k
cbiasloop bias_loop 0 1p

* SHOTS FROM A 1 KOHM SOURCE
* Fire falls early at 10 ns and late at 30 ns.
vshot vdd_shot 0 {vdd}
vfire fire_source 0 pwl(0 0 10n 0 10.2n {vdd} 10.5n {vdd} 10.7n 0 30n 0 30.2n {vdd} 34n {vdd} 34.2n 0)
rfire fire_source fire_shot 1k
xshot fire_shot pulse_shot pulse_b_shot bias_shot vdd_shot 0 oneshot
cpulseshot pulse_shot 0 20f
cpulsebshot pulse_b_shot 0 3f

* PULL-UP ON THE SHOT SUPPLY
* The resistor stands for the first stage's 5 uA, drawn for the whole pulse.
xmpullupshot amp_shot pulse_b_shot vdd_shot vdd_shot sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
rstageshot amp_shot 0 240k
campshot amp_shot 0 2f

* REFIRING WITH FIRE HELD HIGH FROM 40 NS TO 55 NS
* The amplifier is reduced to its pull-up and output stage, so that the pulse still pulls fire low.
vloop vdd_loop 0 {vdd}
vnode node_loop 0 pwl(0 0 40n 0 40.2n {vdd} 55n {vdd} 55.2n 0)
rstageloop vdd_loop amp_loop 200k
xmampdown amp_loop node_loop 0 0 sg13_lv_nmos w=0.4u l=2u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmpullup amp_loop pulse_b_loop vdd_loop vdd_loop sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
camp amp_loop 0 2f
xmfireup fire_loop amp_loop vdd_loop vdd_loop sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfiredown fire_loop amp_loop 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xloop fire_loop pulse_loop pulse_b_loop bias_loop vdd_loop 0 oneshot
cpulseloop pulse_loop 0 20f
cpulsebloop pulse_b_loop 0 3f

* SUPPLY RAMP WITH FIRE LOW
vramp vdd_ramp 0 pwl(0 0 1u {vdd})
rbiasramp mirror bias_ramp 10k
cbiasramp bias_ramp 0 1p
rfireramp fire_ramp 0 1k
xramp fire_ramp pulse_ramp pulse_b_ramp bias_ramp vdd_ramp 0 oneshot
cpulseramp pulse_ramp 0 20f
cpulsebramp pulse_b_ramp 0 3f

* IDLE START
.ic v(xshot.state_b)={vdd} v(xloop.state_b)={vdd}

.option method=gear reltol=1e-4
.tran 10p 1.2u 0 50p

.control
run
let supply = v(vdd_shot)[0]
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply

* WIDTH AND DELAY
meas tran fire_up when v(fire_shot)=$&half rise=1 > /dev/null
meas tran shot_up when v(pulse_shot)=$&half rise=1 > /dev/null
meas tran shot_down when v(pulse_shot)=$&half fall=1 > /dev/null
let pulse_width_ns = (shot_down - shot_up)*1e9
let pulse_delay_ns = (shot_up - fire_up)*1e9
print pulse_width_ns pulse_delay_ns

* EDGES
meas tran rise_start when v(pulse_shot)=$&low rise=1 > /dev/null
meas tran rise_end when v(pulse_shot)=$&high rise=1 > /dev/null
meas tran fall_start when v(pulse_shot)=$&high fall=1 > /dev/null
meas tran fall_end when v(pulse_shot)=$&low fall=1 > /dev/null
meas tran b_fall_start when v(pulse_b_shot)=$&high fall=1 > /dev/null
meas tran b_fall_end when v(pulse_b_shot)=$&low fall=1 > /dev/null
meas tran b_rise_start when v(pulse_b_shot)=$&low rise=1 > /dev/null
meas tran b_rise_end when v(pulse_b_shot)=$&high rise=1 > /dev/null
let pulse_rise_ns = (rise_end - rise_start)*1e9
let pulse_fall_ns = (fall_end - fall_start)*1e9
let pulse_b_fall_ns = (b_fall_end - b_fall_start)*1e9
let pulse_b_rise_ns = (b_rise_end - b_rise_start)*1e9
print pulse_rise_ns pulse_fall_ns pulse_b_fall_ns pulse_b_rise_ns

* HOLD PAST A LATE FIRE FALL
meas tran late_fire_down when v(fire_shot)=$&half fall=2 > /dev/null
meas tran late_down when v(pulse_shot)=$&half fall=2 > /dev/null
let pulse_hold_ns = (late_down - late_fire_down)*1e9
print pulse_hold_ns

* REFIRING
meas tran loop_second when v(pulse_loop)=$&half rise=2 > /dev/null
meas tran loop_second_down when v(pulse_loop)=$&half fall=2 > /dev/null
meas tran loop_third when v(pulse_loop)=$&half rise=3 > /dev/null
let refire_period_ns = (loop_third - loop_second)*1e9
let refractory_ns = (loop_third - loop_second_down)*1e9
print refire_period_ns refractory_ns

* ENERGY, IDLE CURRENT AND FIRE LOAD
meas tran shot_charge integ i(vshot) from=9n to=25n > /dev/null
meas tran idle_charge integ i(vshot) from=2n to=9n > /dev/null
meas tran fire_charge integ i(vfire) from=9.9n to=10.45n > /dev/null
let energy_pj = -shot_charge*supply*1e12
let idle_current_pa = -idle_charge/7e-9*1e12
let fire_load_ff = -fire_charge/supply*1e15
print energy_pj idle_current_pa fire_load_ff

* POWER-UP
meas tran ramp_peak max v(pulse_ramp) > /dev/null
let pulse_peak_powerup_mv = ramp_peak*1e3
print pulse_peak_powerup_mv
.endc
.end
