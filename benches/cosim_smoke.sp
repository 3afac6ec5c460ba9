trim controller co-simulation smoke test

.param vdd=1.2
.param i_ref=200n
.param q_base=38.6f
.param q_step=2.4f
.param q_target=60f
.csparam logic_threshold={vdd/2}

* STIMULUS
vclk clk 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)  $ 50 MHz controller clock
vrst rst_n 0 pwl(0 0 95n 0 95.1n {vdd})  $ released clear of clock edges after five cycles
vstart start 0 pwl(0 0 135n 0 135.1n {vdd} 155n {vdd} 155.1n 0)  $ spans the 150 ns clock edge only

* BRIDGES
ainputs [clk rst_n start] [clk_d rst_n_d start_d] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

aoutputs [done_d reference_enable_d trim3_d trim2_d trim1_d trim0_d] [done reference_enable trim3 trim2 trim1 trim0] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* CONTROLLER
acontroller [req_d start_d rst_n_d clk_d] [done_d reference_enable_d trim3_d trim2_d trim1_d trim0_d] controller
.model controller d_cosim simulation="ivlng" sim_args=["build/cosim/trim_controller_64.vvp"]

* SPIKE SOURCE
* Charge per spike is q_base + q_step x code, so 60 fC falls at code 8.92 and the
* search ends at k = 8; only the nearest-code window moves it to 9.
bcode code_level 0 v=8*(v(trim3)>{vdd/2}) + 4*(v(trim2)>{vdd/2}) + 2*(v(trim1)>{vdd/2}) + (v(trim0)>{vdd/2})  $ trim code as a voltage
brate rate_mhz 0 v=1e-6*{i_ref}/({q_base} + {q_step}*v(code_level))  $ spike rate in MHz at the reference current
aspike rate_mhz req_d spike_source
.model spike_source d_osc cntl_array=[0 0.1 10] freq_array=[0.1e6 0.1e6 10e6] duty_cycle=0.0167 rise_delay=100p fall_delay=100p
bexpected expected_level 0 v=floor(({q_target} - {q_base})/{q_step} + 0.5)  $ nearest code in charge

.control
set num_threads=1
tran 5n 100u

let last = length(time) - 1
let code = v(code_level)[last]
let expected_code = v(expected_level)[last]
let finished = v(done)[last] gt logic_threshold
if finished
  echo "code = $&code"
else
  echo "done did not rise"
end
echo "expected_code = $&expected_code"
.endc

.end
