.subckt bias_core vdda vssa vref ib_dac ib_cdac ib_qref ib_opamp ib_flash xs xg vs vg

* REFERENCE RESISTOR
* 48 units of 1 kOhm, the unit of the input resistors; vcm taps 36 units up
xrr1 xs r47 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr2 r47 r46 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr3 r46 r45 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr4 r45 r44 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr5 r44 r43 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr6 r43 r42 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr7 r42 r41 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr8 r41 r40 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr9 r40 r39 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr10 r39 r38 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr11 r38 r37 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr12 r37 tap vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr13 tap r35 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr14 r35 r34 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr15 r34 r33 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr16 r33 r32 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr17 r32 r31 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr18 r31 r30 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr19 r30 r29 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr20 r29 r28 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr21 r28 r27 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr22 r27 r26 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr23 r26 r25 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr24 r25 r24 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr25 r24 r23 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr26 r23 r22 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr27 r22 r21 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr28 r21 r20 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr29 r20 r19 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr30 r19 r18 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr31 r18 r17 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr32 r17 r16 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr33 r16 r15 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr34 r15 r14 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr35 r14 r13 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr36 r13 r12 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr37 r12 r11 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr38 r11 r10 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr39 r10 r9 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr40 r9 r8 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr41 r8 r7 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr42 r7 r6 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr43 r6 r5 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr44 r5 r4 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr45 r4 r3 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr46 r3 r2 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr47 r2 r1 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrr48 r1 vssa vssa sky130_fd_pr__res_high_po w=1.41 l=3.14

* AMPLIFIER BIAS
* About 5 uA from the supply through 240 kOhm. The loop thus has no zero-current state and needs no other start-up.
xrb vdda nbs vssa sky130_fd_pr__res_high_po w=0.35 l=240
* reference diode for the amplifier currents
xnbs nbs nbs vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* about 5 uA tail
xta ta nbs vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* REGULATING AMPLIFIER
* inputs at 1.2 V, weak inversion for gain in the first stage
xma da vref ta vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* matched to xma
xmb o1 xg ta vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* short and at 0.3 uA/um: the drains must stay above 0.75 V at ss_cold
xla da da vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
* matched to xla
xlb o1 da vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
* second stage, twice xla
xs2 pg o1 vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58
* twice the tail, which leaves o1 near da against the drain-voltage gain of the short xs2
xs2n pg nbs vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* 5 pF Miller capacitor with 12 kOhm in series, whose zero sits in the left half-plane. 12 kOhm, not 11: at
* ss_hot 1/gm of xs2 reaches 11 kOhm, and the extra kOhm doubles R_z - 1/gm2 there, which brings the zero
* down towards the crossover for about 11 degrees more.
xrc o1 cc vssa sky130_fd_pr__res_high_po w=0.35 l=11
xcc pg cc sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* PASS DEVICE AND COPIES
* 25 uA into the reference resistor, 1 uA/um
xpass xs pg vdda vdda sky130_fd_pr__pfet_01v8 w=25 l=1 as=7.25 ad=7.25 ps=50.58 pd=50.58
* copy into the output mirror, trimmed for its higher drain voltage
xcp1 ng pg vdda vdda sky130_fd_pr__pfet_01v8 w=24.55 l=1 as=7.119 ad=7.119 ps=49.68 pd=49.68
* 5 uA for the cascode bias
xcp2 vcas pg vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
* 0.3 pF puts the pass device's load pole near 10 MHz. Above the Miller zero the amplifier's gain is flat at
* gm1*(R_z - 1/gm2); without this pole the loop stayed flat up to the parasitic poles and crossed there.
xcref xs vssa sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* OUTPUT MIRROR
* cascode bias, leaves 0.3 V across the mirror devices
xcasd vcas vcas vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
* Unit of 12.5 uA at 1 uA/um: a long device under a cascode, each unit its own instance.
xcin1 ng vcas min1 vssa sky130_fd_pr__nfet_01v8 w=12.5 l=0.5 as=3.625 ad=3.625 ps=25.58 pd=25.58
xmin1 min1 ng vssa vssa sky130_fd_pr__nfet_01v8 w=12.5 l=2 as=3.625 ad=3.625 ps=25.58 pd=25.58
xcin2 ng vcas min2 vssa sky130_fd_pr__nfet_01v8 w=12.5 l=0.5 as=3.625 ad=3.625 ps=25.58 pd=25.58
xmin2 min2 ng vssa vssa sky130_fd_pr__nfet_01v8 w=12.5 l=2 as=3.625 ad=3.625 ps=25.58 pd=25.58
xcdac ib_dac vcas mdac vssa sky130_fd_pr__nfet_01v8 w=12.5 l=0.5 as=3.625 ad=3.625 ps=25.58 pd=25.58
xmdac mdac ng vssa vssa sky130_fd_pr__nfet_01v8 w=12.5 l=2 as=3.625 ad=3.625 ps=25.58 pd=25.58
xccdac ib_cdac vcas mcdac vssa sky130_fd_pr__nfet_01v8 w=12.5 l=0.5 as=3.625 ad=3.625 ps=25.58 pd=25.58
xmcdac mcdac ng vssa vssa sky130_fd_pr__nfet_01v8 w=12.5 l=2 as=3.625 ad=3.625 ps=25.58 pd=25.58
xcqref ib_qref vcas mqref vssa sky130_fd_pr__nfet_01v8 w=12.5 l=0.5 as=3.625 ad=3.625 ps=25.58 pd=25.58
xmqref mqref ng vssa vssa sky130_fd_pr__nfet_01v8 w=12.5 l=2 as=3.625 ad=3.625 ps=25.58 pd=25.58
xcop1 ib_opamp vcas mop1 vssa sky130_fd_pr__nfet_01v8 w=12.5 l=0.5 as=3.625 ad=3.625 ps=25.58 pd=25.58
xmop1 mop1 ng vssa vssa sky130_fd_pr__nfet_01v8 w=12.5 l=2 as=3.625 ad=3.625 ps=25.58 pd=25.58
xcop2 ib_opamp vcas mop2 vssa sky130_fd_pr__nfet_01v8 w=12.5 l=0.5 as=3.625 ad=3.625 ps=25.58 pd=25.58
xmop2 mop2 ng vssa vssa sky130_fd_pr__nfet_01v8 w=12.5 l=2 as=3.625 ad=3.625 ps=25.58 pd=25.58
* two units for the comparator preamplifiers
xcfl1 ib_flash vcas mfl1 vssa sky130_fd_pr__nfet_01v8 w=12.5 l=0.5 as=3.625 ad=3.625 ps=25.58 pd=25.58
xmfl1 mfl1 ng vssa vssa sky130_fd_pr__nfet_01v8 w=12.5 l=2 as=3.625 ad=3.625 ps=25.58 pd=25.58
xcfl2 ib_flash vcas mfl2 vssa sky130_fd_pr__nfet_01v8 w=12.5 l=0.5 as=3.625 ad=3.625 ps=25.58 pd=25.58
xmfl2 mfl2 ng vssa vssa sky130_fd_pr__nfet_01v8 w=12.5 l=2 as=3.625 ad=3.625 ps=25.58 pd=25.58

* VCM BUFFER
* 20 uA tail
xtv tv ng vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
* weak inversion for gm
xva dva tap tv vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
* matched to xva
xvb vs vg tv vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
* L 0.2 halves the offset of L 0.15 and keeps the headroom
xvla dva dva vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=0.2 as=5.8 ad=5.8 ps=40.58 pd=40.58
* matched to xvla
xvlb vs dva vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=0.2 as=5.8 ad=5.8 ps=40.58 pd=40.58
* 3.2 pF decoupling on vcm
xcv vs vssa sky130_fd_pr__cap_mim_m3_1 w=40 l=40
.ends

* The stability deck breaks the regulating loop at xs-xg and the vcm loop at vs-vg of the core.
.subckt bias vdda vssa vref vcm ib_dac ib_cdac ib_qref ib_opamp ib_flash
xcore vdda vssa vref ib_dac ib_cdac ib_qref ib_opamp ib_flash x x vcm vcm bias_core
.ends
