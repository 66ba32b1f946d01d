.subckt opamp_core vdda vssa inp inn outp outn vcm ib cms cmg

* BIAS
* takes 25 uA at 1 uA/um, so the pin stays above 0.5 V at ss_cold
xbp0 ib ib vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=0.25 as=6.96 ad=6.96 ps=48.58 pd=48.58
* 25 uA into the NMOS reference
xbp1 nb ib vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=0.25 as=6.96 ad=6.96 ps=48.58 pd=48.58
* NMOS reference diode, long against drain-voltage error
xbn0 nb nb vssa vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
* 25 uA for the load reference
xbn1 pb1 nb vssa vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
* load reference diode, 1 uA/um
xbp3 pb1 pb1 vdda vdda sky130_fd_pr__pfet_01v8 w=25 l=1 as=7.25 ad=7.25 ps=50.58 pd=50.58
* 50 uA for the output-stage reference
xbn2 pb2 nb vssa vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58
* output-stage reference diode, 4 uA/um
xbp2 pb2 pb2 vdda vdda sky130_fd_pr__pfet_01v8 w=12.5 l=0.3 as=3.625 ad=3.625 ps=25.58 pd=25.58

* FIRST STAGE
* 100 uA, gm about 1.5 mS in moderate inversion
xm1 o1n inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=45 l=0.75 as=13.05 ad=13.05 ps=90.58 pd=90.58
* matched to xm1
xm2 o1p inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=45 l=0.75 as=13.05 ad=13.05 ps=90.58 pd=90.58
* about 120 uA: the 100 uA of the pair plus the common-mode share
xm3 o1n pb1 vdda vdda sky130_fd_pr__pfet_01v8 w=112 l=1 as=32.48 ad=32.48 ps=224.58 pd=224.58
* matched to xm3
xm4 o1p pb1 vdda vdda sky130_fd_pr__pfet_01v8 w=112 l=1 as=32.48 ad=32.48 ps=224.58 pd=224.58
* 200 uA at low density, saturated with 0.15 V across it at ss_cold
xmt tail nb vssa vssa sky130_fd_pr__nfet_01v8_lvt w=160 l=1 as=46.4 ad=46.4 ps=320.58 pd=320.58

* SECOND STAGE
* about 760 uA, gm near 9 mS for the second pole
xm5p outp o1n vssa vssa sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 as=29.0 ad=29.0 ps=200.58 pd=200.58
* matched to xm5p
xm5n outn o1p vssa vssa sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 as=29.0 ad=29.0 ps=200.58 pd=200.58
* 14.6 times xbp2, 0.2 V saturation for the 1.4 V output top
xm7p outp pb2 vdda vdda sky130_fd_pr__pfet_01v8 w=182.5 l=0.3 as=52.925 ad=52.925 ps=365.58 pd=365.58
* matched to xm7p
xm7n outn pb2 vdda vdda sky130_fd_pr__pfet_01v8 w=182.5 l=0.3 as=52.925 ad=52.925 ps=365.58 pd=365.58

* COMPENSATION
* about 1 kOhm, puts the zero near the loop crossover
xrzp o1n zp vssa sky130_fd_pr__res_high_po w=1.41 l=3
xrzn o1p zn vssa sky130_fd_pr__res_high_po w=1.41 l=3
* 0.34 pF, loop crossover near 470 MHz with the integrator's high-frequency feedback factor of about 0.6
xccp zp outp sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xccn zn outn sky130_fd_pr__cap_mim_m3_1 w=13 l=13

* OUTPUT COMMON-MODE SENSE
* 80 kOhm each, ten times the output resistance of the second stage
xrop outp cms vssa sky130_fd_pr__res_high_po w=0.69 l=168
xron outn cms vssa sky130_fd_pr__res_high_po w=0.69 l=168
* 55 fF, carries the sense past the resistor pole
xcop outp cms sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcon outn cms sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* COMMON-MODE FEEDBACK
* The error pair steers current into the first-stage outputs, so one loop sets the common mode of both stages.
* half the 80 uA tail at balance
xf1 vdda cmg t2 vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
* a quarter of the tail into each first-stage output
xf2a o1p vcm t2 vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
* matched to xf2a
xf2b o1n vcm t2 vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
* 80 uA tail
xft t2 nb vssa vssa sky130_fd_pr__nfet_01v8_lvt w=64 l=1 as=18.56 ad=18.56 ps=128.58 pd=128.58
.ends

* The stability deck breaks the common-mode loop between cms and cmg of the core.
.subckt opamp vdda vssa inp inn outp outn vcm ib
xcore vdda vssa inp inn outp outn vcm ib cm cm opamp_core
.ends
