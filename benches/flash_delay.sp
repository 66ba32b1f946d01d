flash decision time for a 5 mV overdrive on comparator 9

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vssa vssa 0 0
vref vref_source 0 1.2
rref vref_source vref 100

* BIAS AND LADDER
xb vdda vssa vref vcm ib_dac ib_cdac ib_qref ib_opamp ib_flash bias
xdac ib_dac ib_dac vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.25 as=3.48 ad=3.48 ps=24.58 pd=24.58
xcdac ib_cdac ib_cdac vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.25 as=3.48 ad=3.48 ps=24.58 pd=24.58
xqref ib_qref ib_qref vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.25 as=3.48 ad=3.48 ps=24.58 pd=24.58
xopamp ib_opamp ib_opamp vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=0.25 as=6.96 ad=6.96 ps=48.58 pd=48.58
itop 0 lad_top 30u
ibottom lad_bot 0 30u

* CLOCK AND INPUT
vclk clk_source 0 pulse(0 {vdd} 2n 100p 100p 7.7125n 15.625n)
rclk clk_source clk 50
vp inp_source 0 pwl(0 0.9 1n 0.9)
vn inn_source 0 pwl(0 0.9 1n 0.9)
rp inp_source inp 200
rn inn_source inn 200

* ARRAY
xf vdda vssa clk ib_flash inp inn vcm lad_top lad_bot
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16
+ qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb16 flash
cq1 q1 0 30f
cq2 q2 0 30f
cq3 q3 0 30f
cq4 q4 0 30f
cq5 q5 0 30f
cq6 q6 0 30f
cq7 q7 0 30f
cq8 q8 0 30f
cq9 q9 0 30f
cq10 q10 0 30f
cq11 q11 0 30f
cq12 q12 0 30f
cq13 q13 0 30f
cq14 q14 0 30f
cq15 q15 0 30f
cq16 q16 0 30f
cqb1 qb1 0 30f
cqb2 qb2 0 30f
cqb3 qb3 0 30f
cqb4 qb4 0 30f
cqb5 qb5 0 30f
cqb6 qb6 0 30f
cqb7 qb7 0 30f
cqb8 qb8 0 30f
cqb9 qb9 0 30f
cqb10 qb10 0 30f
cqb11 qb11 0 30f
cqb12 qb12 0 30f
cqb13 qb13 0 30f
cqb14 qb14 0 30f
cqb15 qb15 0 30f
cqb16 qb16 0 30f
.ic v(xf.x9.set)=0 v(xf.x9.rst)={vdd}

.control
set num_threads=1
op

* INPUT AROUND THE MEASURED REFERENCE
* edges at 2, 17.6, 33.3 and 48.9 ns see -5, +5, -5 and +5 mV of overdrive
let reference = v(xf.tap_p_1) - v(xf.tap_n_1)
let common = v(vcm)
let level = common + reference / 2 - 0.0025
set pl = "$&level"
let level = common + reference / 2 + 0.0025
set ph = "$&level"
let level = common - reference / 2 + 0.0025
set nl = "$&level"
let level = common - reference / 2 - 0.0025
set nh = "$&level"
alter @vp[pwl] = [ 0 $pl 10.3n $pl 10.4n $ph 25.9n $ph 26n $pl 41.5n $pl 41.6n $ph ]
alter @vn[pwl] = [ 0 $nl 10.3n $nl 10.4n $nh 25.9n $nh 26n $nl 41.5n $nl 41.6n $nh ]
tran 100p 56n 0 2n

* DELAYS FROM THE CLOCK PIN
let half = mean(v(vdda)) / 2
let rise_delay = -1
let fall_delay = -1
meas tran rise_delay trig v(clk) val=$&half rise=2 targ v(q9) val=$&half rise=1
meas tran fall_delay trig v(clk) val=$&half rise=3 targ v(q9) val=$&half fall=1
if rise_delay le 0 or fall_delay le 0
  echo "comparator 9 did not decide"
  quit 1
end
let rise_ns = rise_delay * 1e9
let fall_ns = fall_delay * 1e9
echo "decision_ns = $&rise_ns"
echo "decision_ns = $&fall_ns"
.endc
.end
