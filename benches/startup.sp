startup
* SUPPLY RAMP AND REFERENCE
vdd vdda 0 pwl(0 0 1u {vdd})
vss vssa 0 0
vref vref_source 0 1.2
rref vref_source vref 1k

* CLOCK
* The clock runs at full level from the start, before the supply is up. The second run holds it low.
vclk clock_source 0 pulse(0 {vdd} 7.8125n 100p 100p 7.7125n 15.625n)
rclk clock_source clk 50
cw_clk clk vssa 40f

* BIAS
vown vdda bias_supply 0
xbias bias_supply vssa vref vcm ib_dac ib_cdac ib_qref ib_opamp ib_flash bias

* PIN AMMETERS
vdacpin dac_pin ib_dac 0
vcdacpin cdac_pin ib_cdac 0
vqrefpin qref_pin ib_qref 0
vopamppin opamp_pin ib_opamp 0
vflashpin flash_pin ib_flash 0

* QUANTIZER REFERENCE
xqref vdda vssa clk qref_pin vcm qref_top qref_bottom qref
vtop qref_top lad_top 0
vbottom lad_bot qref_bottom 0

* FLASH LADDER AND BIAS PIN
* The comparators are left out, because their gates draw nothing from the taps and their 280 devices
* would multiply the time of the clocked run. The ladder and the device on the bias pin are copies of the
* flash's own.
xrp8 lad_top tap_p_7 vssa sky130_fd_pr__res_high_po w=1.41 l=3.13
xrp7 tap_p_7 tap_p_6 vssa sky130_fd_pr__res_high_po w=1.41 l=3.13
xrp6 tap_p_6 tap_p_5 vssa sky130_fd_pr__res_high_po w=1.41 l=3.13
xrp5 tap_p_5 tap_p_4 vssa sky130_fd_pr__res_high_po w=1.41 l=3.13
xrp4 tap_p_4 tap_p_3 vssa sky130_fd_pr__res_high_po w=1.41 l=3.13
xrp3 tap_p_3 tap_p_2 vssa sky130_fd_pr__res_high_po w=1.41 l=3.13
xrp2 tap_p_2 tap_p_1 vssa sky130_fd_pr__res_high_po w=1.41 l=3.13
xrp1a tap_p_1 vcm vssa sky130_fd_pr__res_high_po w=1.41 l=3.13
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
xdp1 tap_p_1 vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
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
xflashref flash_pin flash_pin vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=0.25 as=6.96 ad=6.96 ps=48.58 pd=48.58

* INPUT SOURCES
vinp source_p 0 0.9
vinn source_n 0 0.9
rsp source_p inp_ext 50
rsn source_n inn_ext 50

* INTEGRATOR
xrinp0 inp_ext rinp1 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrinp1 rinp1 rinp2 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrinp2 rinp2 rinp3 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrinp3 rinp3 rinp4 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrinp4 rinp4 rinp5 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrinp5 rinp5 rinp6 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrinp6 rinp6 rinp7 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrinp7 rinp7 rinp8 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrinp8 rinp8 rinp9 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrinp9 rinp9 sump vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrinn0 inn_ext rinn1 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrinn1 rinn1 rinn2 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrinn2 rinn2 rinn3 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrinn3 rinn3 rinn4 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrinn4 rinn4 rinn5 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrinn5 rinn5 rinn6 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrinn6 rinn6 rinn7 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrinn7 rinn7 rinn8 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrinn8 rinn8 rinn9 vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xrinn9 rinn9 sumn vssa sky130_fd_pr__res_high_po w=1.41 l=3.14
xop vdda vssa sump sumn outp outn vcm opamp_pin opamp
xcip1 outn sump sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xcip2 outn sump sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xcin1 outp sumn sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xcin2 outp sumn sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1

* DAC BIAS PINS
* the reference devices of dac and cdac
xdacref dac_pin dac_pin vdda vdda sky130_fd_pr__pfet_01v8_lvt w=19 l=20 m=8 as=5.51 ad=5.51 ps=38.58 pd=38.58
xcdacref cdac_pin cdac_pin vdda vdda sky130_fd_pr__pfet_01v8_lvt w=32 l=3 as=9.28 ad=9.28 ps=64.58 pd=64.58

* CANCELLATION DAC HIGH-PASS
xcdacp sump hpfp sky130_fd_pr__cap_mim_m3_1 w=59.5 l=59.5
xcdacn sumn hpfn sky130_fd_pr__cap_mim_m3_1 w=59.5 l=59.5
xrdacp hpfp vcm vssa sky130_fd_pr__res_high_po w=1.41 l=24.8
xrdacn hpfn vcm vssa sky130_fd_pr__res_high_po w=1.41 l=24.8
chpfp hpfp 0 0.2p
chpfn hpfn 0 0.2p

* WIRE LOADS
cw_sump sump vssa 20f
cw_sumn sumn vssa 20f
cw_outp outp vssa 30f
cw_outn outn vssa 30f
cw_vcm vcm vssa 50f
cw_ib_dac ib_dac vssa 20f
cw_ib_cdac ib_cdac vssa 20f
cw_ib_qref ib_qref vssa 20f
cw_ib_opamp ib_opamp vssa 20f
cw_ib_flash ib_flash vssa 20f
cw_lad_top lad_top vssa 10f
cw_lad_bot lad_bot vssa 10f

.control
set num_threads=1

* CLOCKED RUN
* qref and the ladder current it sets, each over 16 periods at the end against the 16 before
save v(xqref.hold) i(vtop) i(vbottom)
tran 10n 4.25u
let held = -1
let held_before = -1
let held_early = -1
meas tran held avg v(xqref.hold) from=4u to=4.25u
meas tran held_before avg v(xqref.hold) from=3.75u to=4u
meas tran held_early avg v(xqref.hold) from=3.984375u to=4u
if held < 0.1 or held > 0.5
  echo held voltage settled at $&held
  quit 1
end
if abs(held_before/held - 1) > 1e-3
  echo held voltage still moving at the end of the run: $&held_before then $&held
  quit 1
end
let qref_ratio = held_early/held
echo qref_ratio = $&qref_ratio
let outside = time*(abs(v(xqref.hold)/held - 1) gt 0.01)
let qref_settle_us = vecmax(outside)/1e-6
echo qref_settle_us = $&qref_settle_us

let ladder_settle_us = 0
foreach source vtop vbottom
  let current = -1
  let current_before = -1
  let current_early = -1
  meas tran current avg i($source) from=4u to=4.25u
  meas tran current_before avg i($source) from=3.75u to=4u
  meas tran current_early avg i($source) from=3.984375u to=4u
  if current < 10e-6 or current > 90e-6
    echo ladder current through $source settled at $&current
    quit 1
  end
  if abs(current_before/current - 1) > 1e-3
    echo ladder current through $source still moving at the end of the run
    quit 1
  end
  let ladder_ratio = current_early/current
  echo ladder_ratio = $&ladder_ratio
  let outside = time*(abs(i($source)/current - 1) gt 0.01)
  if vecmax(outside) > ladder_settle_us*1e-6
    let ladder_settle_us = vecmax(outside)/1e-6
  end
end
echo ladder_settle_us = $&ladder_settle_us

* HELD CLOCK
* The bias currents and the common mode need no clock, so the 10 us run goes without its time points.
* Gear integration, because the trapezoidal rule left the bias pin currents alternating by 1 % from one
* 10 ns step to the next at ss with low R and C.
alter @vclk[pulse] = [ 0 0 1 100p 100p 7.7125n 15.625n ]
option method=gear
save i(vdacpin) i(vcdacpin) i(vqrefpin) i(vopamppin) i(vflashpin) i(vown) v(vcm) v(outp) v(outn)
tran 10n 10u
let settled = -1
meas tran settled find v(vcm) at=10u
if settled < 0
  echo transient failed
  quit 1
end

* RATIOS
let bias_settle_us = 0
foreach source vdacpin vcdacpin vqrefpin vopamppin vflashpin vown
  let early = -1
  let late = -1
  meas tran early find i($source) at=4u
  meas tran late find i($source) at=10u
  if late <= 0
    echo no current in $source at 10 us
    quit 1
  end
  let ratio = early/late
  echo bias_ratio = $&ratio
  let outside = time*(abs(i($source)/late - 1) gt 0.01)
  if vecmax(outside) > bias_settle_us*1e-6
    let bias_settle_us = vecmax(outside)/1e-6
  end
end
echo bias_settle_us = $&bias_settle_us

let outside = time*(abs(v(vcm)/settled - 1) gt 0.01)
let vcm_settle_us = vecmax(outside)/1e-6
echo vcm_settle_us = $&vcm_settle_us

let common = (v(outp) + v(outn))/2
let common_early = -1
let common_late = -1
meas tran common_early find common at=4u
meas tran common_late find common at=10u
let cm_ratio = common_early/common_late
echo cm_ratio = $&cm_ratio
let outside = time*(abs(common/common_late - 1) gt 0.01)
let cm_settle_us = vecmax(outside)/1e-6
echo cm_settle_us = $&cm_settle_us

* SETTLED VALUES
* res_high_po at its low corner alone raises VREF/R_ref by about a fifth
foreach source vdacpin vcdacpin vqrefpin
  let late = -1
  meas tran late find i($source) at=10u
  if abs(late/12.5e-6 - 1) > 0.3
    echo current in $source is more than 30% off nominal
    quit 1
  end
end
foreach source vopamppin vflashpin
  let late = -1
  meas tran late find i($source) at=10u
  if abs(late/25e-6 - 1) > 0.3
    echo current in $source is more than 30% off nominal
    quit 1
  end
end
if abs(settled - 0.9) > 0.05
  echo vcm settled at $&settled
  quit 1
end
if abs(common_late - 0.9) > 0.1
  echo output common mode settled at $&common_late
  quit 1
end
.endc
.end
