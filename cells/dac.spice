* MAIN FEEDBACK DAC
.subckt dac vdda vssa ib
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16
+ qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb16
+ outp outn

* REFERENCE
* eight units in parallel, so each unit carries ib/8 = I_u
xmref ib ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=19 l=20 m=8 as=5.51 ad=5.51 ps=38.58 pd=38.58
* copy of ib for the fixed sinks
xmcopy nref ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=19 l=20 m=8 as=5.51 ad=5.51 ps=38.58 pd=38.58
* 12.5 uA at about 0.35 V overdrive, long for output resistance
xmnref nref nref vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=8 as=2.9 ad=2.9 ps=20.6 pd=20.6

* FIXED SINKS
* eight I_u from each side, so the units steer y*I_u per side
xmsinkp outp nref vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=8 as=2.9 ad=2.9 ps=20.6 pd=20.6
xmsinkn outn nref vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=8 as=2.9 ad=2.9 ps=20.6 pd=20.6

* UNITS
x1 vdda ib q1 qb1 outp outn dac_unit
x2 vdda ib q2 qb2 outp outn dac_unit
x3 vdda ib q3 qb3 outp outn dac_unit
x4 vdda ib q4 qb4 outp outn dac_unit
x5 vdda ib q5 qb5 outp outn dac_unit
x6 vdda ib q6 qb6 outp outn dac_unit
x7 vdda ib q7 qb7 outp outn dac_unit
x8 vdda ib q8 qb8 outp outn dac_unit
x9 vdda ib q9 qb9 outp outn dac_unit
x10 vdda ib q10 qb10 outp outn dac_unit
x11 vdda ib q11 qb11 outp outn dac_unit
x12 vdda ib q12 qb12 outp outn dac_unit
x13 vdda ib q13 qb13 outp outn dac_unit
x14 vdda ib q14 qb14 outp outn dac_unit
x15 vdda ib q15 qb15 outp outn dac_unit
x16 vdda ib q16 qb16 outp outn dac_unit
.ends dac

.subckt dac_unit vdda pg q qb outp outn
* 380 um^2 for 0.2% unit sigma; LVT, because the standard PMOS needs 1.35 V of gate drive at ss_cold
xmsrc s pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=19 l=20 as=5.51 ad=5.51 ps=38.58 pd=38.58
* q high steers the unit to outp
xmswp outp qb s vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmswn outn q s vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends dac_unit
