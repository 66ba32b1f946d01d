.subckt dacnotch vinp vinn vref clk vdda vssa
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12
+ q13 q14 q15 q16
+ s0_0 s0_1 s0_2 s0_3 s0_4 s0_5 s0_6 s0_7 s0_8 s0_9 s0_10 s1_0
+ s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s1_7 s1_8 s1_9 s1_10 s2_0 s2_1
+ s2_2 s2_3 s2_4 s2_5 s2_6 s2_7 s2_8 s2_9 s2_10 s3_0 s3_1 s3_2
+ s3_3 s3_4 s3_5 s3_6 s3_7 s3_8 s3_9 s3_10 s4_0 s4_1 s4_2 s4_3
+ s4_4 s4_5 s4_6 s4_7 s4_8 s4_9 s4_10 s5_0 s5_1 s5_2 s5_3 s5_4
+ s5_5 s5_6 s5_7 s5_8 s5_9 s5_10 s6_0 s6_1 s6_2 s6_3 s6_4 s6_5
+ s6_6 s6_7 s6_8 s6_9 s6_10 s7_0 s7_1 s7_2 s7_3 s7_4 s7_5 s7_6
+ s7_7 s7_8 s7_9 s7_10 s8_0 s8_1 s8_2 s8_3 s8_4 s8_5 s8_6 s8_7
+ s8_8 s8_9 s8_10 s9_0 s9_1 s9_2 s9_3 s9_4 s9_5 s9_6 s9_7 s9_8
+ s9_9 s9_10 s10_0 s10_1 s10_2 s10_3 s10_4 s10_5 s10_6 s10_7 s10_8 s10_9
+ s10_10 s11_0 s11_1 s11_2 s11_3 s11_4 s11_5 s11_6 s11_7 s11_8 s11_9 s11_10
+ s12_0 s12_1 s12_2 s12_3 s12_4 s12_5 s12_6 s12_7 s12_8 s12_9 s12_10 s13_0
+ s13_1 s13_2 s13_3 s13_4 s13_5 s13_6 s13_7 s13_8 s13_9 s13_10 s14_0 s14_1
+ s14_2 s14_3 s14_4 s14_5 s14_6 s14_7 s14_8 s14_9 s14_10 s15_0 s15_1 s15_2
+ s15_3 s15_4 s15_5 s15_6 s15_7 s15_8 s15_9 s15_10 s16_0 s16_1 s16_2 s16_3
+ s16_4 s16_5 s16_6 s16_7 s16_8 s16_9 s16_10

* BIAS AND REFERENCES
xbias vdda vssa vref vcm ib_dac ib_cdac ib_qref ib_opamp ib_flash bias
xqref vdda vssa clk ib_qref vcm lad_top lad_bot qref

* INPUT RESISTORS
* 10 kOhm a side from ten ladder units, the type and width of R_ref
xrinp0 vinp rinp1 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrinp1 rinp1 rinp2 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrinp2 rinp2 rinp3 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrinp3 rinp3 rinp4 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrinp4 rinp4 rinp5 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrinp5 rinp5 rinp6 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrinp6 rinp6 rinp7 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrinp7 rinp7 rinp8 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrinp8 rinp8 rinp9 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrinp9 rinp9 sump vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrinn0 vinn rinn1 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrinn1 rinn1 rinn2 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrinn2 rinn2 rinn3 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrinn3 rinn3 rinn4 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrinn4 rinn4 rinn5 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrinn5 rinn5 rinn6 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrinn6 rinn6 rinn7 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrinn7 rinn7 rinn8 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrinn8 rinn8 rinn9 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrinn9 rinn9 sumn vssa sky130_fd_pr__res_high_po w=1.41 l=3.14

* INTEGRATOR
* C_int = two qref units a side, so k = 2*C_q/C_int = 1
xop vdda vssa sump sumn intp intn vcm ib_opamp opamp
xcip1 intn sump sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xcip2 intn sump sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xcin1 intp sumn sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xcin2 intp sumn sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1

* QUANTIZER
xflash vdda vssa clk ib_flash intp intn vcm lad_top lad_bot
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12
+ q13 q14 q15 q16
+ qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12
+ qb13 qb14 qb15 qb16
+ up1 up2 up3 up4 up5 up6 up7 up8 up9 up10 up11 up12
+ up13 up14 up15 up16
+ dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12
+ dn13 dn14 dn15 dn16
+ flash

* FEEDBACK DACS
* each DAC's positive side feeds the negative summing node
xdac vdda vssa ib_dac
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12
+ q13 q14 q15 q16
+ qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12
+ qb13 qb14 qb15 qb16
+ sumn sump dac

xcdac vdda vssa ib_cdac vcm
+ up1 up2 up3 up4 up5 up6 up7 up8 up9 up10 up11 up12
+ up13 up14 up15 up16
+ dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12
+ dn13 dn14 dn15 dn16
+ s0_0 s0_1 s0_2 s0_3 s0_4 s0_5 s0_6 s0_7 s0_8 s0_9 s0_10 s1_0
+ s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s1_7 s1_8 s1_9 s1_10 s2_0 s2_1
+ s2_2 s2_3 s2_4 s2_5 s2_6 s2_7 s2_8 s2_9 s2_10 s3_0 s3_1 s3_2
+ s3_3 s3_4 s3_5 s3_6 s3_7 s3_8 s3_9 s3_10 s4_0 s4_1 s4_2 s4_3
+ s4_4 s4_5 s4_6 s4_7 s4_8 s4_9 s4_10 s5_0 s5_1 s5_2 s5_3 s5_4
+ s5_5 s5_6 s5_7 s5_8 s5_9 s5_10 s6_0 s6_1 s6_2 s6_3 s6_4 s6_5
+ s6_6 s6_7 s6_8 s6_9 s6_10 s7_0 s7_1 s7_2 s7_3 s7_4 s7_5 s7_6
+ s7_7 s7_8 s7_9 s7_10 s8_0 s8_1 s8_2 s8_3 s8_4 s8_5 s8_6 s8_7
+ s8_8 s8_9 s8_10 s9_0 s9_1 s9_2 s9_3 s9_4 s9_5 s9_6 s9_7 s9_8
+ s9_9 s9_10 s10_0 s10_1 s10_2 s10_3 s10_4 s10_5 s10_6 s10_7 s10_8 s10_9
+ s10_10 s11_0 s11_1 s11_2 s11_3 s11_4 s11_5 s11_6 s11_7 s11_8 s11_9 s11_10
+ s12_0 s12_1 s12_2 s12_3 s12_4 s12_5 s12_6 s12_7 s12_8 s12_9 s12_10 s13_0
+ s13_1 s13_2 s13_3 s13_4 s13_5 s13_6 s13_7 s13_8 s13_9 s13_10 s14_0 s14_1
+ s14_2 s14_3 s14_4 s14_5 s14_6 s14_7 s14_8 s14_9 s14_10 s15_0 s15_1 s15_2
+ s15_3 s15_4 s15_5 s15_6 s15_7 s15_8 s15_9 s15_10 s16_0 s16_1 s16_2 s16_3
+ s16_4 s16_5 s16_6 s16_7 s16_8 s16_9 s16_10
+ sumn sump cdac

* WIRE LOADS
cw_sump sump vssa 20f
cw_sumn sumn vssa 20f
cw_intp intp vssa 30f
cw_intn intn vssa 30f
cw_lad_top lad_top vssa 10f
cw_lad_bot lad_bot vssa 10f
cw_vcm vcm vssa 50f
cw_ib_dac ib_dac vssa 20f
cw_ib_cdac ib_cdac vssa 20f
cw_ib_qref ib_qref vssa 20f
cw_ib_opamp ib_opamp vssa 20f
cw_ib_flash ib_flash vssa 20f
cw_clk clk vssa 40f
* decision lines from the flash to the select decode, about 150 um each
cw_up1 up1 vssa 8f
cw_dn1 dn1 vssa 8f
cw_up2 up2 vssa 8f
cw_dn2 dn2 vssa 8f
cw_up3 up3 vssa 8f
cw_dn3 dn3 vssa 8f
cw_up4 up4 vssa 8f
cw_dn4 dn4 vssa 8f
cw_up5 up5 vssa 8f
cw_dn5 dn5 vssa 8f
cw_up6 up6 vssa 8f
cw_dn6 dn6 vssa 8f
cw_up7 up7 vssa 8f
cw_dn7 dn7 vssa 8f
cw_up8 up8 vssa 8f
cw_dn8 dn8 vssa 8f
cw_up9 up9 vssa 8f
cw_dn9 dn9 vssa 8f
cw_up10 up10 vssa 8f
cw_dn10 dn10 vssa 8f
cw_up11 up11 vssa 8f
cw_dn11 dn11 vssa 8f
cw_up12 up12 vssa 8f
cw_dn12 dn12 vssa 8f
cw_up13 up13 vssa 8f
cw_dn13 dn13 vssa 8f
cw_up14 up14 vssa 8f
cw_dn14 dn14 vssa 8f
cw_up15 up15 vssa 8f
cw_dn15 dn15 vssa 8f
cw_up16 up16 vssa 8f
cw_dn16 dn16 vssa 8f
.ends dacnotch
