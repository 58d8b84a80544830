* swelna operating point: stage currents, supply power and collector-emitter voltages

* The lines and straps are shorts at DC, so the cells are joined directly here and
* each stage current is read in its own zero-volt source.
xcore vcc 0 in1 e1 out1 in2 e2 out2 feed1 feed2 ibias1 ibias2 dret1 dret2 sleep fret1 fret2 lna_core
xtrim iref trim0 trim1 trim2 ibias1 ibias2 vcc 0 sleep bias_trim
xsw sw ctl 0 band_switch
xdrv band drive vcc 0 band_driver
ve1 e1 0 0
ve2 e2 0 0
vl5 feed1 out1 0
vl8 feed2 out2 0
vdret1 dret1 0 0
vdret2 dret2 0 0
vfret1 fret1 0 0
vfret2 fret2 0 0
vstub sw 0 0
vchoke drive ctl 0

* supply ramp, iref, code 7 in band 1, then code 0 in band 0
vsup vsrc 0 pwl(0 0 100n {vdd})
rsup vsrc vcc 0.5
iiref 0 iref pwl(0 0 100n 100u)
riref iref 0 500k
vband bsrc 0 pwl(0 {vdd} 500n {vdd} 500.1n 0)
rband bsrc band 1k
vtrim tsrc 0 pwl(0 {vdd} 500n {vdd} 500.1n 0)
rtrim0 tsrc trim0 1k
rtrim1 tsrc trim1 1k
rtrim2 tsrc trim2 1k

.options method=gear reltol=1e-4
.csparam vsupply={vdd}
.control
save i(vsup) i(ve1) i(ve2) i(vl5) i(vl8) v(xcore.c1) v(xcore.c3) v(out1) v(out2) v(ibias1) v(ibias2)
tran 1n 900n 0 2n

* A meas that fails keeps the value its vector already has, here the first state's figure.
* Every measured vector is set to this first and checked.
let unmeasured = -1e30
foreach state 1 2
  if $state = 1
    let from = 420n
    let to = 480n
  else
    let from = 820n
    let to = 880n
  end
  foreach name supply stage1 stage2 c1 c3 o1 o2 m1 m2
    let $name = unmeasured
  end
  meas tran supply avg i(vsup) from=$&from to=$&to > /dev/null
  meas tran stage1 avg i(ve1) from=$&from to=$&to > /dev/null
  meas tran stage2 avg i(ve2) from=$&from to=$&to > /dev/null
  meas tran c1 avg v(xcore.c1) from=$&from to=$&to > /dev/null
  meas tran c3 avg v(xcore.c3) from=$&from to=$&to > /dev/null
  meas tran o1 avg v(out1) from=$&from to=$&to > /dev/null
  meas tran o2 avg v(out2) from=$&from to=$&to > /dev/null
  meas tran m1 avg v(ibias1) from=$&from to=$&to > /dev/null
  meas tran m2 avg v(ibias2) from=$&from to=$&to > /dev/null
  foreach name supply stage1 stage2 c1 c3 o1 o2 m1 m2
    if $name = unmeasured
      echo "error: $name not measured from $&from to $&to s"
      quit 1
    end
  end

  let power_mw = -vsupply * supply * 1e3
  let stage1_ma = stage1 * 1e3
  let stage2_ma = stage2 * 1e3
  if stage1_ma < 1 or stage2_ma < 1
    echo "error: stage currents missing ($&stage1_ma, $&stage2_ma mA)"
    quit 1
  end
  let vce = vector(6)
  let vce[0] = c1
  let vce[1] = o1 - c1
  let vce[2] = c3
  let vce[3] = o2 - c3
  let vce[4] = m1
  let vce[5] = m2
  let vce_worst = vecmax(vce)
  if $state = 1
    echo "code7_power_mw = $&power_mw"
    echo "code7_stage1_ma = $&stage1_ma"
    echo "code7_stage2_ma = $&stage2_ma"
    echo "code7_vce_v = $&vce_worst"
  else
    echo "code0_power_mw = $&power_mw"
    echo "code0_stage1_ma = $&stage1_ma"
    echo "code0_stage2_ma = $&stage2_ma"
    echo "code0_vce_v = $&vce_worst"
  end
end
.endc
.end
