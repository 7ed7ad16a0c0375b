* line_driver: far-end swing of the line driver alone, ideal CML drive
.include ../cells/line_driver.spice
.include prbs7_source.spice

XDUT dinp dinn doutp doutn speed drven nb vdd 0 line_driver

* ----------------------------------------------------------------------------
* Supply, pins and master line
* ----------------------------------------------------------------------------
.param drven = 1
VDD vdd 0 {vdd}
VSPEED speed 0 {speed*vdd}
VDRVEN drven 0 {drven*vdd}

* the amplifier's reference into one master unit, as the bias block draws it
VREF rref 0 0.6
XRREF rref rsense 0 sky130_fd_pr__res_high_po w=1.41 l=26.085
VSENSE rsense 0 0
FREF 0 nb VSENSE 1
XMB nb nb 0 0 sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58

* ----------------------------------------------------------------------------
* Drive and load
* ----------------------------------------------------------------------------
* The output stage's typical levels: each side swings 0.6 V down from VDD
* fast and 0.3 V slow. The pattern starts at zero differential.
.param ui = {speed > 0.5 ? 800p : 1.6077n}
.param swing = {speed > 0.5 ? 1.2 : 0.6}
VCM cm 0 {vdd - swing/4}
XSRC dinp dinn cm prbs7_source ui={ui} amp={swing} tr=125p
VUI uinode 0 {ui}

* lossless 50 ohm lines of 200 ps into 50 ohm to VDD, as in the fixture
OLP doutp 0 farp 0 line50
OLN doutn 0 farn 0 line50
.model line50 ltra r=0 g=0 l=10n c=4p len=1
RFP farp vdd 50
RFN farn vdd 50

.tran 5p {150*ui}

.control
set num_threads=1
save farp farn dinp dinn uinode
run
let vout = v(farp) - v(farn)
let vin = v(dinp) - v(dinn)
let ui = v(uinode)
set wr_singlescale
set wr_vecnames
wrdata eye_dout.txt vout vin ui
.endc
.end
