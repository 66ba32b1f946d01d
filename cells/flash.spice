.subckt flash_comparator vdda vssa ck nb inp inn ref_a ref_b q qb up dn

* PREAMPLIFIER
* A double-pair StrongARM kicks its shared inputs by a charge that follows its own imbalance, which at
* an outer threshold is large; the preamplifier takes that kick and feeds a latch balanced at threshold.
* Each input is paired with the tap it equals at threshold, so both pairs stay in their linear range
* even at the outer thresholds.
xpta pta nb vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 10 uA tail of the pair inp/ref_a
xptb ptb nb vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 10 uA tail of the pair inn/ref_b
xinp pa inp pta vssa sky130_fd_pr__nfet_01v8 w=12 l=0.5 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ 6 um^2: 1.4 mV Vt sigma a device
xrefa pb ref_a pta vssa sky130_fd_pr__nfet_01v8 w=12 l=0.5 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ inp's partner, equal to it at threshold
xinn pb inn ptb vssa sky130_fd_pr__nfet_01v8 w=12 l=0.5 as=3.48 ad=3.48 ps=24.58 pd=24.58
xrefb pa ref_b ptb vssa sky130_fd_pr__nfet_01v8 w=12 l=0.5 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ inn's partner
xrla vdda pa vssa sky130_fd_pr__res_high_po w=1.41 l=90 $ 21 kOhm, gain about 3 and 0.5 ns with the latch gates
xrlb vdda pb vssa sky130_fd_pr__res_high_po w=1.41 l=90

* LATCH INPUT
xtail tail ck vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ a wider tail ends the pair's integration sooner, which slows decisions near a threshold
xsp xp pb tail vssa sky130_fd_pr__nfet_01v8 w=8 l=0.3 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ pb rises with the input; 2.4 um^2, its offset divided by the preamplifier's gain
xsn xn pa tail vssa sky130_fd_pr__nfet_01v8 w=8 l=0.3 as=2.32 ad=2.32 ps=16.58 pd=16.58

* REGENERATION
xln on op xp vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ doubled against the wiring of on and op (18 fF a node), two fingers around one drain
xlp op on xn vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ matches xln
xpn on op vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ latch PMOS
xpp op on vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matches xpn

* RESET
xrsn on ck vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ outputs to vdda in the low phase
xrsp op ck vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xrsxn xn ck vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ clears the pair drains, no memory
xrsxp xp ck vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26

* SR LATCH
xsp1 set on vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ light load on the comparator outputs
xsp2 set rst vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xsn1 set rst sm vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xsn2 sm on vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ comparator output on the grounded device, so its load does not depend on the stored state
xrp1 rst op vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xrp2 rst set vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xrn1 rst set rm vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xrn2 rm op vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26

* OUTPUT BUFFERS
xqp q rst vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ one stage from the latch, 30 fF plus wire in about 100 ps
xqn q rst vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xqbp qb set vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xqbn qb set vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* DECISION OUTPUTS
* up and dn follow the latch nodes, so both sit low while the comparator is in reset and one rises
* once it has decided. NMOS wider than the PMOS: the trip point sits well under the dip that both latch
* nodes take before regeneration.
xupn up on vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xupp up on vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xdnn dn op vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matches xupn, equal load on both latch nodes
xdnp dn op vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
.ends flash_comparator

.subckt flash vdda vssa clk ib inp inn vcm lad_top lad_bot
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16
+ qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb16
+ up1 up2 up3 up4 up5 up6 up7 up8 up9 up10 up11 up12 up13 up14 up15 up16
+ dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15 dn16

* CLOCK BUFFER
xc1p c1 clk vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ about 6 fF at the clk pin
xc1n c1 clk vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xc2p c2 c1 vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ taper 2.6 to the 250 fF tree
xc2n c2 c1 vssa vssa sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 as=0.754 ad=0.754 ps=5.78 pd=5.78
xc3p c3 c2 vdda vdda sky130_fd_pr__pfet_01v8 w=13 l=0.15 as=3.77 ad=3.77 ps=26.58 pd=26.58
xc3n c3 c2 vssa vssa sky130_fd_pr__nfet_01v8 w=6.8 l=0.15 as=1.972 ad=1.972 ps=14.18 pd=14.18
xc4p ck c3 vdda vdda sky130_fd_pr__pfet_01v8 w=34 l=0.15 as=9.86 ad=9.86 ps=68.58 pd=68.58
xc4n ck c3 vssa vssa sky130_fd_pr__nfet_01v8 w=18 l=0.15 as=5.22 ad=5.22 ps=36.58 pd=36.58

* PREAMPLIFIER BIAS
xib ib ib vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=0.25 as=6.96 ad=6.96 ps=48.58 pd=48.58 $ 25 uA from bias at 1 uA/um
xibc nb ib vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=0.25 as=6.96 ad=6.96 ps=48.58 pd=48.58
xnb nb nb vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ each preamplifier tail is 2/5 of this

* LADDER
xrp8 lad_top tap_p_7 vssa sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1 kOhm segment, 30 mV at 30 uA
xrp7 tap_p_7 tap_p_6 vssa sky130_fd_pr__res_high_po w=1.41 l=3.13
xrp6 tap_p_6 tap_p_5 vssa sky130_fd_pr__res_high_po w=1.41 l=3.13
xrp5 tap_p_5 tap_p_4 vssa sky130_fd_pr__res_high_po w=1.41 l=3.13
xrp4 tap_p_4 tap_p_3 vssa sky130_fd_pr__res_high_po w=1.41 l=3.13
xrp3 tap_p_3 tap_p_2 vssa sky130_fd_pr__res_high_po w=1.41 l=3.13
xrp2 tap_p_2 tap_p_1 vssa sky130_fd_pr__res_high_po w=1.41 l=3.13
xrp1a tap_p_1 vcm vssa sky130_fd_pr__res_high_po w=1.41 l=3.13 $ half segment as two units in parallel
xrp1b tap_p_1 vcm vssa sky130_fd_pr__res_high_po w=1.41 l=3.13
xrn1a vcm tap_n_1 vssa sky130_fd_pr__res_high_po w=1.41 l=3.13
xrn1b vcm tap_n_1 vssa sky130_fd_pr__res_high_po w=1.41 l=3.13
xrn2 tap_n_1 tap_n_2 vssa sky130_fd_pr__res_high_po w=1.41 l=3.13
xrn3 tap_n_2 tap_n_3 vssa sky130_fd_pr__res_high_po w=1.41 l=3.13
xrn4 tap_n_3 tap_n_4 vssa sky130_fd_pr__res_high_po w=1.41 l=3.13
xrn5 tap_n_4 tap_n_5 vssa sky130_fd_pr__res_high_po w=1.41 l=3.13
xrn6 tap_n_5 tap_n_6 vssa sky130_fd_pr__res_high_po w=1.41 l=3.13
xrn7 tap_n_6 tap_n_7 vssa sky130_fd_pr__res_high_po w=1.41 l=3.13
xrn8 tap_n_7 lad_bot vssa sky130_fd_pr__res_high_po w=1.41 l=3.13

* TAP DECOUPLING
xdp1 tap_p_1 vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
xdp2 tap_p_2 vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdp3 tap_p_3 vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdp4 tap_p_4 vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdp5 tap_p_5 vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdp6 tap_p_6 vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdp7 tap_p_7 vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdp8 lad_top vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdn1 tap_n_1 vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdn2 tap_n_2 vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdn3 tap_n_3 vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdn4 tap_n_4 vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdn5 tap_n_5 vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdn6 tap_n_6 vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdn7 tap_n_7 vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdn8 lad_bot vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* COMPARATORS
x1 vdda vssa ck nb inp inn lad_bot lad_top q1 qb1 up1 dn1 flash_comparator
x2 vdda vssa ck nb inp inn tap_n_7 tap_p_7 q2 qb2 up2 dn2 flash_comparator
x3 vdda vssa ck nb inp inn tap_n_6 tap_p_6 q3 qb3 up3 dn3 flash_comparator
x4 vdda vssa ck nb inp inn tap_n_5 tap_p_5 q4 qb4 up4 dn4 flash_comparator
x5 vdda vssa ck nb inp inn tap_n_4 tap_p_4 q5 qb5 up5 dn5 flash_comparator
x6 vdda vssa ck nb inp inn tap_n_3 tap_p_3 q6 qb6 up6 dn6 flash_comparator
x7 vdda vssa ck nb inp inn tap_n_2 tap_p_2 q7 qb7 up7 dn7 flash_comparator
x8 vdda vssa ck nb inp inn tap_n_1 tap_p_1 q8 qb8 up8 dn8 flash_comparator
x9 vdda vssa ck nb inp inn tap_p_1 tap_n_1 q9 qb9 up9 dn9 flash_comparator
x10 vdda vssa ck nb inp inn tap_p_2 tap_n_2 q10 qb10 up10 dn10 flash_comparator
x11 vdda vssa ck nb inp inn tap_p_3 tap_n_3 q11 qb11 up11 dn11 flash_comparator
x12 vdda vssa ck nb inp inn tap_p_4 tap_n_4 q12 qb12 up12 dn12 flash_comparator
x13 vdda vssa ck nb inp inn tap_p_5 tap_n_5 q13 qb13 up13 dn13 flash_comparator
x14 vdda vssa ck nb inp inn tap_p_6 tap_n_6 q14 qb14 up14 dn14 flash_comparator
x15 vdda vssa ck nb inp inn tap_p_7 tap_n_7 q15 qb15 up15 dn15 flash_comparator
x16 vdda vssa ck nb inp inn lad_top lad_bot q16 qb16 up16 dn16 flash_comparator
.ends flash
