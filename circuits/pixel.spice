.subckt pixel node vreset vbias_amp vbias_oneshot trim0 trim1 trim2 trim3 req ack vdd vss
xintegrator node vreset pulse vss integrator
xhillock node fire pulse_b vbias_amp vdd vss hillock
xoneshot fire pulse pulse_b vbias_oneshot vdd vss oneshot
xhandshake pulse ack req vdd vss handshake
xtrim node trim0 trim1 trim2 trim3 vreset vss trim_bank

* WIRING ESTIMATES
cwnode node vss 4f
cwpulse pulse vss 2f
cwpulseb pulse_b vss 1f
cwfire fire vss 0.5f
cwreq req vss 1f
cwtrim0 trim0 vss 0.5f
cwtrim1 trim1 vss 0.5f
cwtrim2 trim2 vss 0.5f
cwtrim3 trim3 vss 0.5f
cwack ack vss 0.5f
cwvreset vreset vss 1f
cwbiasamp vbias_amp vss 0.5f
cwbiasoneshot vbias_oneshot vss 0.5f
.ends pixel
