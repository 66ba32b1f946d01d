* QUANTIZER REFERENCE
.subckt qref_core vdda vssa clk ib vcm lad_top lad_bot hold vi feedback

* CLOCK
xck1 clk ckb vdda vssa qref_inv
xck2 ckb ck vdda vssa qref_inv
* ph toggles on the rising edge, phf takes ph on the falling edge
xff1 ck phb ph phb vdda vssa qref_dff
xff2 ckb ph phf phfb vdda vssa qref_dff

* PHASES
* cap a integrates while ph is low, shares while ph and not phf, resets in the low half after
xsha phb phf sha vdda vssa qref_nor2
xshb ph phfb shb vdda vssa qref_nor2
xrsa phb phfb ck rsa vdda vssa qref_nor3
xrsb ph phf ck rsb vdda vssa qref_nor3
xshai sha shab vdda vssa qref_inv
xshbi shb shbb vdda vssa qref_inv

* REFERENCE CURRENT
* ib = 12.5 uA at about 0.3 V overdrive; LVT leaves the bias pin above 0.6 V at ss_cold
xmref ib ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=4 as=5.8 ad=5.8 ps=40.6 pd=40.6
* half of ib integrated for one clock period, so the held voltage stays near 0.24 V
xmcopy src ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
xmsta capa ph src vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmstb capb phb src vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* INTEGRATING CAPACITORS
* half of C_int, so dq follows T/(R*C) and k stays a ratio; 4.0 % more area than a C_int unit
* centres k on 1 against the integrator's charge loss
xca capa vssa sky130_fd_pr__cap_mim_m3_1 w=14.38 l=14.38
xcb capb vssa sky130_fd_pr__cap_mim_m3_1 w=14.38 l=14.38
xmrsa capa rsa vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmrsb capb rsb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtga capa hold sha shab vdda vssa qref_tg
xtgb capb hold shb shbb vdda vssa qref_tg

* HOLD
* two units: the held voltage settles within a few periods after power-up
xch1 hold vssa sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xch2 hold vssa sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1

* VOLTAGE TO CURRENT
* PMOS pair because hold sits near 0.24 V; standard threshold, so its source sits high enough to keep
* both pair devices saturated above the follower's gate at ff, 105 C and 1.62 V
xmtail tail ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=4 as=4.64 ad=4.64 ps=32.6 pd=32.6
xm1 d1 hold tail vdda sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6
xm2 gate feedback tail vdda sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6
xm3 d1 d1 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm4 gate d1 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* dominant pole of the regulating loop
xcc gate vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* LVT and wide, so its gate stays within the amplifier's output range at ss_cold
xmvi pd gate vi vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
* R_v = 8 ladder units, so dq = 2*R_seg/R_v * (ib/2)*T/C_q
xrv1 vi rv1 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrv2 rv1 rv2 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrv3 rv2 rv3 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrv4 rv3 rv4 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrv5 rv4 rv5 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrv6 rv5 rv6 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrv7 rv6 rv7 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrv8 rv7 vssa vssa sky130_fd_pr__res_high_po w=1.41 l=3.14

* LADDER CURRENT
* 30 uA at about 0.3 V overdrive, mirrored to the top and through an NMOS pair to the bottom
xmpd pd pd vdda vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=2 as=6.96 ad=6.96 ps=48.6 pd=48.6
xmtop lad_top pd vdda vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=2 as=6.96 ad=6.96 ps=48.6 pd=48.6
xmpb nb pd vdda vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=2 as=6.96 ad=6.96 ps=48.6 pd=48.6
xmnb nb nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.6 pd=16.6
xmbot lad_bot nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.6 pd=16.6
.ends qref_core

* The stability deck breaks the regulating loop between vi and feedback of the core and sets hold itself.
.subckt qref vdda vssa clk ib vcm lad_top lad_bot
xcore vdda vssa clk ib vcm lad_top lad_bot hold vi vi qref_core
.ends qref

.subckt qref_inv a y vdda vssa
xmn y a vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xmp y a vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94
.ends qref_inv

.subckt qref_tg a b en enb vdda vssa
xmn a en b vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmp a enb b vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends qref_tg

.subckt qref_nor2 a b y vdda vssa
xmna y a vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xmnb y b vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xmpa t a vdda vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 as=0.731 ad=0.731 ps=5.62 pd=5.62
xmpb y b t vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 as=0.731 ad=0.731 ps=5.62 pd=5.62
.ends qref_nor2

.subckt qref_nor3 a b c y vdda vssa
xmna y a vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xmnb y b vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xmnc y c vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xmpa t1 a vdda vdda sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.974 ad=0.974 ps=7.3 pd=7.3
xmpb t2 b t1 vdda sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.974 ad=0.974 ps=7.3 pd=7.3
xmpc y c t2 vdda sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.974 ad=0.974 ps=7.3 pd=7.3
.ends qref_nor3

* master open while ck is low, slave while ck is high
.subckt qref_dff ck d q qb vdda vssa
xcki ck ckn vdda vssa qref_inv
xtm d m ckn ck vdda vssa qref_tg
xim m mb vdda vssa qref_inv
xfm mb mf vdda vssa qref_inv_weak
xtfm mf m ck ckn vdda vssa qref_tg
xts mb s ck ckn vdda vssa qref_tg
xis s q vdda vssa qref_inv
xfs q sf vdda vssa qref_inv_weak
xtfs sf s ckn ck vdda vssa qref_tg
xiq q qb vdda vssa qref_inv
.ends qref_dff

.subckt qref_inv_weak a y vdda vssa
xmn y a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.122 ad=0.122 ps=1.42 pd=1.42
xmp y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 as=0.122 ad=0.122 ps=1.42 pd=1.42
.ends qref_inv_weak
