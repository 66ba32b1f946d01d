startup
* SUPPLY RAMP AND REFERENCE
vdd vdda 0 pwl(0 0 1u {vdd})
vss vssa 0 0
vref vref_source 0 1.2
rref vref_source vref 1k

* BIAS
vown vdda bias_supply 0
xbias bias_supply vssa vref vcm ib_dac ib_cdac ib_qref ib_opamp ib_flash bias

* CONSUMERS
vdac vdda dac_supply 0
vcdac vdda cdac_supply 0
vqref vdda qref_supply 0
vopamp vdda opamp_supply 0
vflash vdda flash_supply 0
xdac ib_dac ib_dac dac_supply dac_supply sky130_fd_pr__pfet_01v8 w=12 l=0.25 as=3.48 ad=3.48 ps=24.58 pd=24.58
xcdac ib_cdac ib_cdac cdac_supply cdac_supply sky130_fd_pr__pfet_01v8 w=12 l=0.25 as=3.48 ad=3.48 ps=24.58 pd=24.58
xqref ib_qref ib_qref qref_supply qref_supply sky130_fd_pr__pfet_01v8 w=12 l=0.25 as=3.48 ad=3.48 ps=24.58 pd=24.58
xopamp ib_opamp ib_opamp opamp_supply opamp_supply sky130_fd_pr__pfet_01v8 w=24 l=0.25 as=6.96 ad=6.96 ps=48.58 pd=48.58
xflash ib_flash ib_flash flash_supply flash_supply sky130_fd_pr__pfet_01v8 w=24 l=0.25 as=6.96 ad=6.96 ps=48.58 pd=48.58

* VCM LOAD
* 10 kOhm to a mid-supply node stands for the cancellation path's resistors and draws a few uA
xrvcm vcm vcm_load vssa sky130_fd_pr__res_high_po w=1.41 l=42.2
rload1 vdda vcm_load 200k
rload2 vcm_load 0 200k

.control
set num_threads=1
save i(vdac) i(vcdac) i(vqref) i(vopamp) i(vflash) i(vown) v(vcm)
tran 10n 10u
let settled = -1
meas tran settled find v(vcm) at=10u
if settled < 0
  echo transient failed
  quit 1
end

* RATIOS
foreach source vdac vcdac vqref vopamp vflash vown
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
end

* SETTLED VALUES
foreach source vdac vcdac vqref
  let late = -1
  meas tran late find i($source) at=10u
  if abs(late/12.5e-6 - 1) > 0.2
    echo current in $source is more than 20% off nominal
    quit 1
  end
end
foreach source vopamp vflash
  let late = -1
  meas tran late find i($source) at=10u
  if abs(late/25e-6 - 1) > 0.2
    echo current in $source is more than 20% off nominal
    quit 1
  end
end
if abs(settled - 0.9) > 0.05
  echo vcm settled at $&settled
  quit 1
end
.endc
.end
