* ----------------------------------------------------------------------------
* ch_stage.spice: modified Cherry-Hooper gain stage
* ----------------------------------------------------------------------------
.subckt ch_stage INP INN OUTP OUTN SPEED NB NBS VDD VSS

* ----------------------------------------------------------------------------
* Half A (INP to OUTP)
* ----------------------------------------------------------------------------
* input transconductor, 19 uA/um: gm/Id 13 at tt, keeps the tail out of triode at ss_cold
XM1A xa INP s1 VSS sky130_fd_pr__nfet_01v8_lvt W=25 L=0.15 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
* transimpedance device, 9.4 uA/um: low Vgs for the MT3 headroom at ss_cold
XM3A OUTP xa s3 VSS sky130_fd_pr__nfet_01v8_lvt W=90 L=0.15 nf=1 ad=26.1 as=26.1 pd=180.58 ps=180.58
* feedback follower, near weak inversion; body on source (isolated p-well) saves 80 mV of Vgs
XM5A VDD ta fa fa sky130_fd_pr__nfet_01v8_lvt W=100 L=0.15 nf=1 ad=29 as=29 pd=200.58 ps=200.58
* Rf0 26 ohm, four 104 ohm pieces: sets the fast-mode load with the switch on
XRF0A1 ma xa VSS sky130_fd_pr__res_high_po w=5.73 l=0.55
XRF0A2 ma xa VSS sky130_fd_pr__res_high_po w=5.73 l=0.55
XRF0A3 ma xa VSS sky130_fd_pr__res_high_po w=5.73 l=0.55
XRF0A4 ma xa VSS sky130_fd_pr__res_high_po w=5.73 l=0.55
* Rf1 59 ohm, two 118 ohm pieces at the F end: adds 1.1 dB a stage in the slow mode
XRF1A1 fa ma VSS sky130_fd_pr__res_high_po w=5.73 l=0.8
XRF1A2 fa ma VSS sky130_fd_pr__res_high_po w=5.73 l=0.8
* Rf1 short, on in the fast mode; body in M5's well, Ron 115 to 213 ohm over corners
XSWA fa SPEED ma fa sky130_fd_pr__nfet_01v8_lvt W=50 L=0.15 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
* R1 100 ohm: two 200 ohm pieces, gm3 R1 near 1.5
XR1A1 VDD ta VSS sky130_fd_pr__res_high_po w=5.73 l=2.24
XR1A2 VDD ta VSS sky130_fd_pr__res_high_po w=5.73 l=2.24
* R2 680 ohm: I3 (R1 + R2) = 0.66 V sets the output common mode
XR2A ta OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=1.74

* ----------------------------------------------------------------------------
* Half B (INN to OUTN)
* ----------------------------------------------------------------------------
XM1B xb INN s1 VSS sky130_fd_pr__nfet_01v8_lvt W=25 L=0.15 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM3B OUTN xb s3 VSS sky130_fd_pr__nfet_01v8_lvt W=90 L=0.15 nf=1 ad=26.1 as=26.1 pd=180.58 ps=180.58
XM5B VDD tb fb fb sky130_fd_pr__nfet_01v8_lvt W=100 L=0.15 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XRF0B1 mb xb VSS sky130_fd_pr__res_high_po w=5.73 l=0.55
XRF0B2 mb xb VSS sky130_fd_pr__res_high_po w=5.73 l=0.55
XRF0B3 mb xb VSS sky130_fd_pr__res_high_po w=5.73 l=0.55
XRF0B4 mb xb VSS sky130_fd_pr__res_high_po w=5.73 l=0.55
XRF1B1 fb mb VSS sky130_fd_pr__res_high_po w=5.73 l=0.8
XRF1B2 fb mb VSS sky130_fd_pr__res_high_po w=5.73 l=0.8
XSWB fb SPEED mb fb sky130_fd_pr__nfet_01v8_lvt W=50 L=0.15 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XR1B1 VDD tb VSS sky130_fd_pr__res_high_po w=5.73 l=2.24
XR1B2 VDD tb VSS sky130_fd_pr__res_high_po w=5.73 l=2.24
XR2B tb OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=1.74

* ----------------------------------------------------------------------------
* Tails
* ----------------------------------------------------------------------------
* Unit mirrors of the bias master (W 50, L 0.5, 2 uA/um): vdsat 70 mV at
* ss_cold. MT1 is 5 + 5 units (1.0 mA), MT3 9 + 9 units (1.8 mA). The NBS
* half has its sources on z1 and z3, opened by its switch in the slow mode.
XT1A1 s1 NB VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1A2 s1 NB VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1A3 s1 NB VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1A4 s1 NB VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1A5 s1 NB VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1B1 s1 NBS z1 VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1B2 s1 NBS z1 VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1B3 s1 NBS z1 VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1B4 s1 NBS z1 VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1B5 s1 NBS z1 VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT3A1 s3 NB VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT3A2 s3 NB VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT3A3 s3 NB VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT3A4 s3 NB VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT3A5 s3 NB VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT3A6 s3 NB VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT3A7 s3 NB VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT3A8 s3 NB VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT3A9 s3 NB VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT3B1 s3 NBS z3 VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT3B2 s3 NBS z3 VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT3B3 s3 NBS z3 VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT3B4 s3 NBS z3 VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT3B5 s3 NBS z3 VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT3B6 s3 NBS z3 VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT3B7 s3 NBS z3 VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT3B8 s3 NBS z3 VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT3B9 s3 NBS z3 VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58

* ----------------------------------------------------------------------------
* Source switches
* ----------------------------------------------------------------------------
* 12.5 um of lvt a unit, gate at VDD in the fast mode. One switch a tail, so
* no two tails share a Ron.
XST1 z1 SPEED VSS VSS sky130_fd_pr__nfet_01v8_lvt W=62.5 L=0.15 nf=1 ad=18.12 as=18.12 pd=125.6 ps=125.6
XST3 z3 SPEED VSS VSS sky130_fd_pr__nfet_01v8_lvt W=112.5 L=0.15 nf=1 ad=32.62 as=32.62 pd=225.6 ps=225.6

.ends ch_stage
