stab
* The cores are the opamp, bias and qref cells with their loop nodes brought out; the cells tie the same nodes.

* CELLS WITH CORES
.include cells/bias.spice
.include cells/opamp.spice
.include cells/qref.spice

* SUPPLIES AND REFERENCE
vdd vdda 0 {vdd}
vss vssa 0 0
vref vref_source 0 1.2
rref vref_source vref 1k

* CLOCK
* Held low through 50 Ohm: the preamplifiers are continuous, the latches sit in reset.
vclk clock_source 0 0
rclk clock_source clk 50

* BIAS WITH THE REGULATING AND VCM LOOPS BROKEN
xbias vdda vssa vref ib_dac ib_cdac qref_pin ib_opamp ib_flash xs xg vcm vg bias_core
vreg xg xs dc 0 ac 0
ireg 0 xs dc 0 ac 0
vbuf vg vcm dc 0 ac 0
ibuf 0 vcm dc 0 ac 0

* QUANTIZER REFERENCE WITH ITS REGULATING LOOP BROKEN
* With the clock held the phases stop in one state and hold has no DC path; vhold sets it to the held voltage
* of a running clock, ib*T/(2*C_q), computed below, and is an AC ground like the hold capacitors it replaces.
vqpin ib_qref qref_pin 0
xqref vdda vssa clk ib_qref vcm lad_top lad_bot hold vi feedback qref_core
vhold hold 0 0.24
vqreg feedback vi dc 0 ac 0
iqreg 0 vi dc 0 ac 0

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
xcip1 outn sump sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xcip2 outn sump sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xcin1 outp sumn sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xcin2 outp sumn sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1

* OP-AMP WITH THE DIFFERENTIAL AND COMMON-MODE LOOPS BROKEN
xopamp vdda vssa ampp ampn outp outn vcm ib_opamp cms cmg opamp_core
vdmp ampp sump dc 0 ac 0
vdmn ampn sumn dc 0 ac 0
idmp 0 sump dc 0 ac 0
idmn 0 sumn dc 0 ac 0
vcmfb cmg cms dc 0 ac 0
icmfb 0 cms dc 0 ac 0

* QUANTIZER
xflash vdda vssa clk ib_flash outp outn vcm lad_top lad_bot
+ code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12
+ code13 code14 code15 code16 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 codeb7 codeb8
+ codeb9 codeb10 codeb11 codeb12 codeb13 codeb14 codeb15 codeb16
+ up1 up2 up3 up4 up5 up6 up7 up8 up9 up10 up11 up12 up13 up14 up15 up16
+ dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15 dn16
+ flash

* FEEDBACK DACS
* eight of sixteen thermometer bits high: code 0, eight units into each summing node
xdac vdda vssa ib_dac
+ vdda vdda vdda vdda vdda vdda vdda vdda vssa vssa vssa vssa
+ vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa
+ vdda vdda vdda vdda vdda vdda vdda vdda sumn sump
+ dac

* CANCELLATION DAC STAND-IN
* The real cdac leaves no operating point short of a transient one, so its high-pass and bias pin stand in here.
xcdacp sump hpfp sky130_fd_pr__cap_mim_m3_1 w=59.5 l=59.5
xcdacn sumn hpfn sky130_fd_pr__cap_mim_m3_1 w=59.5 l=59.5
xrdacp hpfp vcm vssa sky130_fd_pr__res_high_po w=1.41 l=24.8
xrdacn hpfn vcm vssa sky130_fd_pr__res_high_po w=1.41 l=24.8
chpfp hpfp 0 0.2p
chpfn hpfn 0 0.2p
xcdac ib_cdac ib_cdac vdda vdda sky130_fd_pr__pfet_01v8_lvt w=32 l=3 as=9.28 ad=9.28 ps=64.58 pd=64.58

* WIRE LOADS
* as at the top level
cw_sump sump vssa 20f
cw_sumn sumn vssa 20f
cw_outp outp vssa 30f
cw_outn outn vssa 30f
cw_lad_top lad_top vssa 10f
cw_lad_bot lad_bot vssa 10f
cw_vcm vcm vssa 50f
cw_ib_dac ib_dac vssa 20f
cw_ib_cdac ib_cdac vssa 20f
cw_ib_qref ib_qref vssa 20f
cw_ib_opamp ib_opamp vssa 20f
cw_ib_flash ib_flash vssa 20f
cw_clk clk vssa 40f

* Convergence aid: without it the flash's SR latches, both inputs high in reset, settle midway and ignore the nodeset.
.options rshunt=1e12

.control
set num_threads=1
save v(vdda) v(sump) v(sumn) v(ampp) v(ampn) v(outp) v(outn) v(cms) v(cmg) v(xs) v(xg) v(vcm) v(vg) v(vi) v(feedback) v(hold) v(lad_top) v(lad_bot) v(xqref.ph) v(xqref.phf) v(ib_dac) v(ib_cdac) v(ib_qref) v(ib_opamp) v(ib_flash) i(vdmp) i(vdmn) i(vcmfb) i(vreg) i(vbuf) i(vqreg) i(vqpin)

* HELD VOLTAGE
let qref_current = -1
let unit = -1
let held = -1
op
let qref_current = i(vqpin)
let unit = @c.xqref.xca.c1[capacitance]
if qref_current < 5e-6
  echo operating point failed: qref bias current $&qref_current
  quit 1
end
let held = qref_current*15.625e-9/(2*unit)
if held < 0.15 or held > 0.4
  echo held voltage out of range: $&held
  quit 1
end
alter vhold dc = $&held

* OPERATING POINT
let reference = -1
let common = -1
let outputs = -1
let follower = -1
let ladder = -1
let rail = -1
op
let reference = v(xs)
let common = v(vcm)
let outputs = (v(outp) + v(outn))/2
let follower = v(vi) - v(hold)
let ladder = v(lad_top) - v(lad_bot)
let rail = v(vdda)
if abs(reference - 1.2) > 0.05
  echo operating point failed: reference node at $&reference
  quit 1
end
if abs(common - 0.9) > 0.05
  echo operating point failed: vcm at $&common
  quit 1
end
if abs(outputs - 0.9) > 0.1
  echo operating point failed: output common mode at $&outputs
  quit 1
end
if abs(follower) > 0.03
  echo operating point failed: qref follower $&follower from the held voltage
  quit 1
end
if abs(ladder/(2*held) - 1) > 0.2
  echo operating point failed: ladder drop $&ladder
  quit 1
end
foreach node xqref.ph xqref.phf
  let level = v($node)
  if level > 0.1 and level < rail - 0.1
    echo operating point failed: $node between the rails at $&level
    quit 1
  end
end
foreach pin ib_dac ib_cdac ib_qref ib_opamp ib_flash
  let level = v($pin)
  if level < 0.4
    echo operating point failed: bias pin $pin at $&level
    quit 1
  end
end

* DIFFERENTIAL LOOP
alter @vdmp[acmag]=1
alter @vdmn[acmag]=1
alter @vdmn[acphase]=180
ac dec 20 10 10G
set voltage_plot = $curplot
let tv = -(v(sump) - v(sumn))/(v(ampp) - v(ampn))
let gain = db((v(outp) - v(outn))/(v(ampp) - v(ampn)))
alter @vdmp[acmag]=0
alter @vdmn[acmag]=0
alter @idmp[acmag]=1
alter @idmn[acmag]=1
alter @idmn[acphase]=180
ac dec 20 10 10G
alter @idmp[acmag]=0
alter @idmn[acmag]=0
let current = i(vdmp) - i(vdmn)
let ti = -(current + 2)/current
let loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
let loopdb = db(loop)
let loopphase = 180/pi*cph(loop)
let gain = {$voltage_plot}.gain
let crossover = -1
let phase = 1000
let gain_1k = -1000
let unity = -1
meas ac crossover when loopdb=0 fall=last
meas ac phase find loopphase at=crossover
meas ac gain_1k find gain at=1e3
meas ac unity when gain=0 fall=last
if crossover < 0
  echo no crossover in the differential loop
  quit 1
end
if unity < 0
  echo no unity-gain frequency of the op-amp
  quit 1
end
let margin = 180 + phase
let margin = margin - 360*floor((margin + 180)/360)
let gbw = unity/1e6
echo phase_margin_deg = $&margin
let crossover_mhz = crossover/1e6
echo crossover_mhz = $&crossover_mhz
echo dc_gain_db = $&gain_1k
echo gbw_mhz = $&gbw

* COMMON-MODE LOOP
alter @vcmfb[acmag]=1
ac dec 20 10 10G
set voltage_plot = $curplot
let tv = -v(cms)/v(cmg)
alter @vcmfb[acmag]=0
alter @icmfb[acmag]=1
ac dec 20 10 10G
alter @icmfb[acmag]=0
let ti = -(i(vcmfb) + 1)/i(vcmfb)
let loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
let loopdb = db(loop)
let loopphase = 180/pi*cph(loop)
let crossover = -1
let phase = 1000
meas ac crossover when loopdb=0 fall=last
meas ac phase find loopphase at=crossover
if crossover < 0
  echo no crossover in the common-mode loop
  quit 1
end
let margin = 180 + phase
let margin = margin - 360*floor((margin + 180)/360)
echo phase_margin_deg = $&margin
let crossover_mhz = crossover/1e6
echo crossover_mhz = $&crossover_mhz

* BIAS REGULATING LOOP
alter @vreg[acmag]=1
ac dec 20 10 10G
set voltage_plot = $curplot
let tv = -v(xs)/v(xg)
alter @vreg[acmag]=0
alter @ireg[acmag]=1
ac dec 20 10 10G
alter @ireg[acmag]=0
let ti = -(i(vreg) + 1)/i(vreg)
let loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
let loopdb = db(loop)
let loopphase = 180/pi*cph(loop)
let crossover = -1
let phase = 1000
meas ac crossover when loopdb=0 fall=last
meas ac phase find loopphase at=crossover
if crossover < 0
  echo no crossover in the bias loop
  quit 1
end
let margin = 180 + phase
let margin = margin - 360*floor((margin + 180)/360)
echo phase_margin_deg = $&margin
let crossover_mhz = crossover/1e6
echo crossover_mhz = $&crossover_mhz

* VCM BUFFER LOOP
alter @vbuf[acmag]=1
ac dec 20 10 10G
set voltage_plot = $curplot
let tv = -v(vcm)/v(vg)
alter @vbuf[acmag]=0
alter @ibuf[acmag]=1
ac dec 20 10 10G
alter @ibuf[acmag]=0
let ti = -(i(vbuf) + 1)/i(vbuf)
let loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
let loopdb = db(loop)
let loopphase = 180/pi*cph(loop)
let crossover = -1
let phase = 1000
meas ac crossover when loopdb=0 fall=last
meas ac phase find loopphase at=crossover
if crossover < 0
  echo no crossover in the vcm buffer loop
  quit 1
end
let margin = 180 + phase
let margin = margin - 360*floor((margin + 180)/360)
echo phase_margin_deg = $&margin
let crossover_mhz = crossover/1e6
echo crossover_mhz = $&crossover_mhz

* QREF REGULATING LOOP
alter @vqreg[acmag]=1
ac dec 20 10 10G
set voltage_plot = $curplot
let tv = -v(vi)/v(feedback)
alter @vqreg[acmag]=0
alter @iqreg[acmag]=1
ac dec 20 10 10G
alter @iqreg[acmag]=0
let ti = -(i(vqreg) + 1)/i(vqreg)
let loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
let loopdb = db(loop)
let loopphase = 180/pi*cph(loop)
let crossover = -1
let phase = 1000
meas ac crossover when loopdb=0 fall=last
meas ac phase find loopphase at=crossover
if crossover < 0
  echo no crossover in the qref loop
  quit 1
end
let margin = 180 + phase
let margin = margin - 360*floor((margin + 180)/360)
echo phase_margin_deg = $&margin
let crossover_mhz = crossover/1e6
echo crossover_mhz = $&crossover_mhz
.endc
.end
