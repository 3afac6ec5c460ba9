* Idle pixel: no pulse, one-shot ready, request latch clear.
.ic v(xpixel.pulse)=0 v(xpixel.pulse_b)={vdd} v(xpixel.fire)=0 v(req)=0
.ic v(xpixel.xoneshot.state_b)={vdd}
.ic v(xpixel.xoneshot.width_ramp)={vdd} v(xpixel.xoneshot.width_done)=0 v(xpixel.xoneshot.width_pending)=0
.ic v(xpixel.xoneshot.refractory_ramp)=0 v(xpixel.xoneshot.ready)={vdd}
.ic v(xpixel.xhandshake.state)=0 v(xpixel.xhandshake.state_b)={vdd}
.ic v(xpixel.xhillock.amp)={vdd} v(xpixel.xhillock.sense)=0 v(xpixel.xhillock.firebar)={vdd}
