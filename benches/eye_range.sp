* eye_range: PRBS7 at 400 mVppd, the top of the stated input range
.param amp = 400m
.include eye_body.spice
.end
