noise: estimate of the charge noise per spike from .noise, first stage at its static trip and pixel node capacitance
.include circuits/pixel.spice
.include circuits/hillock.spice
.include benches/array_models.spice
.param iin=0 code=8 supply_start={vdd} supply_ramp=1n
.include benches/pixel_bench.spice
.include benches/trim_code.spice

* HELD PIXEL NODE
* A source holds the extracted pixel's node against vreset, with the switch open,
* and its current at AC gives the node's capacitance.
vhold node vreset dc 0 ac 1

* HELD FIRST STAGE
* The block shares the array's lines with the pixel, whose held stage draws only its
* idle current at the reset level. The block's node source is the noise input.
vblock block_node 0 dc {trip_level} ac 1
xhillock block_node fire 0 vdd vbias_amp vsource vdd 0 hillock
cfire fire 0 1.7f ; one-shot input

* ngspice runs no noise analysis under KLU, so the deck names the sparse solver.
.option sparse

.control
set wr_singlescale
set wr_vecnames

* STATIC TRIP
dc vblock 0.45 0.65 0.1m
wrdata noise_trip.txt v(fire)
let half_supply = v(vdd)[0]/2
meas dc trip_v when v(fire)=$&half_supply rise=1
alter vblock dc=$&trip_v
alter vblock acmag=0

* NODE CAPACITANCE
ac dec 10 100k 10meg
let capacitance = -imag(i(vhold))/(2*pi*real(frequency))
let conductance = -real(i(vhold))
wrdata noise_node_reset.txt capacitance conductance

* Near the trip the first stage's Miller part adds to the node. The second level,
* 0.26 V over vreset, is 30 mV under the trip and clear of the regeneration through
* the feedback capacitor.
alter vhold dc=0.26
ac dec 10 100k 10meg
let capacitance = -imag(i(vhold))/(2*pi*real(frequency))
let conductance = -real(i(vhold))
wrdata noise_node_trip.txt capacitance conductance
alter vhold dc=0

* NOISE
* The band starts at 1 kHz. Slower flicker noise moves the trip over a millisecond
* and more, which reads as drift of the charge rather than spread from spike to spike.
alter vblock acmag=1
alter vhold acmag=0
noise v(xhillock.amp) vblock dec 20 1k 10g

* The analysis leaves its totals as the current plot and its densities one before.
setplot previous
wrdata noise_density.txt onoise_spectrum inoise_spectrum
.endc
.end
