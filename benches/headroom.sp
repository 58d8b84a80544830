* swelna collector-emitter headroom: power-up in both orders, codes 0 and 7 in both bands, iref lost

.include spice/tline.spice
.include spice/budgets.spice
.include spice/swelna.spice

* Each run ramps vcc from tvcc over tramp and brings iref in at tiref. From tsettle on it
* steps through code 0 band 0, code 0 band 1, code 7 band 1 (iref 100, 110, 90 and
* 100 uA), code 7 band 0, and removes iref.
.param tramp=10n tvcc=1n tiref=300n tsettle=500n ilevel=100u

vsup vsrc 0 pwl(0 0 {tvcc} 0 {tvcc+tramp} {vdd})
rsup vsrc vcc 0.5
iiref 0 iref pwl(0 0 {tiref} 0 {tiref+1n} {ilevel} {tsettle+600n} {ilevel} {tsettle+601n} {1.1*ilevel}
+ {tsettle+700n} {1.1*ilevel} {tsettle+701n} {0.9*ilevel} {tsettle+800n} {0.9*ilevel} {tsettle+801n} {ilevel}
+ {tsettle+1200n} {ilevel} {tsettle+1201n} 0)
riref iref 0 500k

vband bsrc 0 pwl(0 0 {tsettle+200n} 0 {tsettle+200.1n} {vdd} {tsettle+1000n} {vdd} {tsettle+1000.1n} 0)
rband bsrc band 1k
vtrim0 t0src 0 pwl(0 0 {tsettle+400n} 0 {tsettle+400.1n} {vdd})
vtrim1 t1src 0 pwl(0 0 {tsettle+400n} 0 {tsettle+400.1n} {vdd})
vtrim2 t2src 0 pwl(0 0 {tsettle+400n} 0 {tsettle+400.1n} {vdd})
rtrim0 t0src trim0 1k
rtrim1 t1src trim1 1k
rtrim2 t2src trim2 1k

xdut rfin rfout band trim0 trim1 trim2 iref vcc 0 swelna
rin rfin 0 50
rout rfout 0 50

.options method=gear reltol=1e-4
.control
* A meas that fails keeps the value its vector already has in the plot, which inside a node
* loop is the previous node's figure. Every measured vector is set to this first and checked.
let unmeasured = -1e30
let vce_max_v = 0
let vce_noref_v = 0
let vce_peak_v = 0
let vce_iref110_v = 0
let vce_iref90_v = 0

* vcc first with 10 ns and 1 us ramps, then iref first with both
foreach order 1 2 3 4
  if $order = 1
    let tramp = 10n
    let tvcc = 1n
    let tiref = 300n
  end
  if $order = 2
    let tramp = 1u
    let tvcc = 1n
    let tiref = 1.3u
  end
  if $order = 3
    let tramp = 10n
    let tvcc = 100n
    let tiref = 10n
  end
  if $order = 4
    let tramp = 1u
    let tvcc = 100n
    let tiref = 10n
  end
  let tsettle = tvcc + tramp + 200n
  if tiref + 200n > tsettle
    let tsettle = tiref + 200n
  end
  let tstop = tsettle + 1500n
  alterparam tramp=$&tramp
  alterparam tvcc=$&tvcc
  alterparam tiref=$&tiref
  alterparam tsettle=$&tsettle
  reset
  save v(xdut.xcore.xcore.c1) v(xdut.xcore.ce1) v(xdut.xcore.cout1) v(xdut.xcore.xcore.c3) v(xdut.xcore.e2) v(xdut.xcore.cout2)
  + v(xdut.ibias1) v(xdut.ibias2) v(xdut.xismn.sw)
  * Every pwl corner is a breakpoint, where the step restarts small and then grows only as
  * the truncation error allows, so tmax bounds the quiet stretches between edges. A 0.1 ns
  * tmax took 19 to 26 minutes a run and moved no figure by more than 0.5 mV.
  tran 0.1n $&tstop 0 2n

  * collector-emitter voltage of every npn
  let vq1 = v(xdut.xcore.xcore.c1) - v(xdut.xcore.ce1)
  let vq2 = v(xdut.xcore.cout1) - v(xdut.xcore.xcore.c1)
  let vq3 = v(xdut.xcore.xcore.c3) - v(xdut.xcore.e2)
  let vq4 = v(xdut.xcore.cout2) - v(xdut.xcore.xcore.c3)
  let vqm1 = v(xdut.ibias1)
  let vqm2 = v(xdut.ibias2)
  let vqswitch = 0 - v(xdut.xismn.sw)

  * whole run, ramp included
  let run_peak = 0
  foreach q vq1 vq2 vq3 vq4 vqm1 vqm2 vqswitch
    let q_peak = vecmax($q)
    if q_peak > run_peak
      let run_peak = q_peak
    end
  end
  if run_peak > vce_peak_v
    let vce_peak_v = run_peak
  end

  * vcc present, iref absent
  if tvcc < tiref
    let t = tiref - 10n
    foreach q vq1 vq2 vq3 vq4 vqm1 vqm2 vqswitch
      let m_noref = unmeasured
      meas tran m_noref find $q at=$&t > /dev/null
      if m_noref = unmeasured
        echo "error: $q not measured at $&t s with iref absent"
        quit 1
      end
      if m_noref > vce_noref_v
        let vce_noref_v = m_noref
      end
    end
  end

  * steady state at the end of each code and band step, and at iref 110 and 90 uA
  foreach offset 190n 390n 590n 1190n
    let t = tsettle + $offset
    foreach q vq1 vq2 vq3 vq4 vqm1 vqm2 vqswitch
      let m_step = unmeasured
      meas tran m_step find $q at=$&t > /dev/null
      if m_step = unmeasured
        echo "error: $q not measured at $&t s"
        quit 1
      end
      if m_step > vce_max_v
        let vce_max_v = m_step
      end
    end
  end
  let t110 = tsettle + 690n
  let t90 = tsettle + 790n
  foreach q vq1 vq2 vq3 vq4 vqm1 vqm2 vqswitch
    let m_110 = unmeasured
    let m_90 = unmeasured
    meas tran m_110 find $q at=$&t110 > /dev/null
    meas tran m_90 find $q at=$&t90 > /dev/null
    if m_110 = unmeasured or m_90 = unmeasured
      echo "error: $q not measured at iref 110 or 90 uA"
      quit 1
    end
    if m_110 > vce_iref110_v
      let vce_iref110_v = m_110
    end
    if m_90 > vce_iref90_v
      let vce_iref90_v = m_90
    end
  end
  echo "power-up order $order: peak $&run_peak V"
end

echo "vce_max_v = $&vce_max_v"
echo "vce_noref_v = $&vce_noref_v"
echo "vce_peak_v = $&vce_peak_v"
echo "vce_iref110_v = $&vce_iref110_v"
echo "vce_iref90_v = $&vce_iref90_v"
.endc
.end
