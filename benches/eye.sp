* eye: PRBS7 at 10 mVppd through the whole amplifier
.param amp = 10m
.include eye_body.spice
.end
