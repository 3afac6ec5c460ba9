* Pixel in its array setting, see array_setting.spice.
.include benches/array_setting.spice

xpixel node vreset vsource vbias_amp vbias_oneshot trim0 trim1 trim2 trim3 req ack vdd 0 pixel
