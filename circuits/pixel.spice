.subckt pixel node vreset vsource vbias_amp vbias_oneshot trim0 trim1 trim2 trim3 req ack vdd vss
xintegrator node vreset pulse vss integrator
xhillock node fire pulse pulse_b vbias_amp vsource vdd vss hillock
xoneshot fire pulse pulse_b vbias_oneshot vdd vss oneshot
xhandshake pulse ack req vdd vss handshake
xtrim node trim0 trim1 trim2 trim3 vreset vss trim_bank
.ends pixel
