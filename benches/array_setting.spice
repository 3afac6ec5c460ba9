* The pixel's array setting, without the pixel. The deck sets iin (sensor
* current) and supply_start and supply_ramp (the supply's level at 0 and its
* ramp time).

vdd vdd 0 pwl(0 {supply_start} {supply_ramp} {vdd})
vbench vbench 0 pwl(0 {supply_start} {supply_ramp} {vdd})
xarray vbias_amp vbias_oneshot vreset vsource vbench 0 array_bias

* SENSOR
isensor 0 node {iin}
csensor node 0 100f

* TRIM LINES
* The deck drives trim0_drive to trim3_drive, from static sources or the controller.
rtrim0 trim0_drive trim0 1k
rtrim1 trim1_drive trim1 1k
rtrim2 trim2_drive trim2 1k
rtrim3 trim3_drive trim3 1k

* REQUEST LINE AND ARBITER
creq req 0 100f
xarbiter req ack 0 arbiter
