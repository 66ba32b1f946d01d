stab
* The cores are the opamp and bias cells with their loop nodes brought out; the cells tie the same nodes.

* SUPPLIES AND REFERENCE
vdd vdda 0 {vdd}
vss vssa 0 0
vref vref_source 0 1.2
rref vref_source vref 1k

* BIAS WITH THE REGULATING AND VCM LOOPS BROKEN
xbias vdda vssa vref ib_dac ib_cdac ib_qref ib_opamp ib_flash xs xg vcm vg bias_core
vreg xg xs dc 0 ac 0
ireg 0 xs dc 0 ac 0
vbuf vg vcm dc 0 ac 0
ibuf 0 vcm dc 0 ac 0

* BIAS CONSUMERS
xdac ib_dac ib_dac vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.25 as=3.48 ad=3.48 ps=24.58 pd=24.58
xcdac ib_cdac ib_cdac vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.25 as=3.48 ad=3.48 ps=24.58 pd=24.58
xqref ib_qref ib_qref vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.25 as=3.48 ad=3.48 ps=24.58 pd=24.58
xflash ib_flash ib_flash vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=0.25 as=6.96 ad=6.96 ps=48.58 pd=48.58

* INPUT SOURCES
vinp source_p 0 0.9
vinn source_n 0 0.9
rsp source_p inp_ext 50
rsn source_n inn_ext 50

* INTEGRATOR
xrinp inp_ext sump vssa sky130_fd_pr__res_high_po w=1.41 l=42.2
xrinn inn_ext sumn vssa sky130_fd_pr__res_high_po w=1.41 l=42.2
xcintp outn sump sky130_fd_pr__cap_mim_m3_1 w=19.975 l=19.975
xcintn outp sumn sky130_fd_pr__cap_mim_m3_1 w=19.975 l=19.975

* CANCELLATION PATH AND DAC LOADS
xcdacp sump hpfp sky130_fd_pr__cap_mim_m3_1 w=59 l=59
xcdacn sumn hpfn sky130_fd_pr__cap_mim_m3_1 w=59 l=59
xrdacp hpfp vcm vssa sky130_fd_pr__res_high_po w=1.41 l=42.2
xrdacn hpfn vcm vssa sky130_fd_pr__res_high_po w=1.41 l=42.2
chpfp hpfp 0 0.2p
chpfn hpfn 0 0.2p
cdacp sump 0 0.1p
cdacn sumn 0 0.1p

* COMPARATOR ARRAY AND WIRE
cflashp outp 0 0.51p
cflashn outn 0 0.51p

* OP-AMP WITH THE DIFFERENTIAL AND COMMON-MODE LOOPS BROKEN
xopamp vdda vssa ampp ampn outp outn vcm ib_opamp cms cmg opamp_core
vdmp ampp sump dc 0 ac 0
vdmn ampn sumn dc 0 ac 0
idmp 0 sump dc 0 ac 0
idmn 0 sumn dc 0 ac 0
vcmfb cmg cms dc 0 ac 0
icmfb 0 cms dc 0 ac 0

.control
set num_threads=1
save v(sump) v(sumn) v(ampp) v(ampn) v(outp) v(outn) v(cms) v(cmg) v(xs) v(xg) v(vcm) v(vg) v(ib_opamp) i(vdmp) i(vdmn) i(vcmfb) i(vreg) i(vbuf)

* OPERATING POINT
let reference = -1
let common = -1
let outputs = -1
let pin = -1
op
let reference = v(xs)
let common = v(vcm)
let outputs = (v(outp) + v(outn))/2
let pin = v(ib_opamp)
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
if pin < 0.4
  echo operating point failed: op-amp bias pin at $&pin
  quit 1
end

* DIFFERENTIAL LOOP
alter @vdmp[acmag]=1
alter @vdmn[acmag]=1
alter @vdmn[acphase]=180
ac dec 20 10 10G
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
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loopdb = db(loop)
let loopphase = 180/pi*cph(loop)
let gain = ac1.gain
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
echo dc_gain_db = $&gain_1k
echo gbw_mhz = $&gbw

* COMMON-MODE LOOP
alter @vcmfb[acmag]=1
ac dec 20 10 10G
let tv = -v(cms)/v(cmg)
alter @vcmfb[acmag]=0
alter @icmfb[acmag]=1
ac dec 20 10 10G
alter @icmfb[acmag]=0
let ti = -(i(vcmfb) + 1)/i(vcmfb)
let loop = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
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

* BIAS REGULATING LOOP
alter @vreg[acmag]=1
ac dec 20 10 10G
let tv = -v(xs)/v(xg)
alter @vreg[acmag]=0
alter @ireg[acmag]=1
ac dec 20 10 10G
alter @ireg[acmag]=0
let ti = -(i(vreg) + 1)/i(vreg)
let loop = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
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

* VCM BUFFER LOOP
alter @vbuf[acmag]=1
ac dec 20 10 10G
let tv = -v(vcm)/v(vg)
alter @vbuf[acmag]=0
alter @ibuf[acmag]=1
ac dec 20 10 10G
let ti = -(i(vbuf) + 1)/i(vbuf)
let loop = (ac7.tv*ti - 1)/(ac7.tv + ti + 2)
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
.endc
.end
