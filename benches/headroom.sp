* swelna collector-emitter headroom: codes 0 and 7 in both bands, vcc before iref, and iref lost

.include spice/tline.spice
.include spice/swelna.spice

* vcc first, iref from 300 ns to 1100 ns
vsup vsrc 0 pwl(0 0 100n {vdd})
rsup vsrc vcc 0.5
iiref 0 iref pwl(0 0 300n 0 301n 100u 1100n 100u 1101n 0)
riref iref 0 500k

* code 0 band 0, code 0 band 1, code 7 band 1, code 7 band 0
vband bsrc 0 pwl(0 0 500n 0 500.1n {vdd} 900n {vdd} 900.1n 0)
rband bsrc band 1k
vtrim0 t0src 0 pwl(0 0 700n 0 700.1n {vdd})
vtrim1 t1src 0 pwl(0 0 700n 0 700.1n {vdd})
vtrim2 t2src 0 pwl(0 0 700n 0 700.1n {vdd})
rtrim0 t0src trim0 1k
rtrim1 t1src trim1 1k
rtrim2 t2src trim2 1k

xdut rfin rfout band trim0 trim1 trim2 iref vcc 0 swelna
rin rfin 0 50
rout rfout 0 50

.options method=gear reltol=1e-4
.control
save v(xdut.xcore.c1) v(xdut.e1) v(xdut.out1) v(xdut.xcore.c3) v(xdut.e2) v(xdut.out2)
+ v(xdut.ibias1) v(xdut.ibias2) v(xdut.sw) i(vsup)
tran 0.1n 1400n 0 0.1n

* collector-emitter voltage of every npn
let vq1 = v(xdut.xcore.c1) - v(xdut.e1)
let vq2 = v(xdut.out1) - v(xdut.xcore.c1)
let vq3 = v(xdut.xcore.c3) - v(xdut.e2)
let vq4 = v(xdut.out2) - v(xdut.xcore.c3)
let vqm1 = v(xdut.ibias1)
let vqm2 = v(xdut.ibias2)
let vqsw = 0 - v(xdut.sw)

* vcc present, iref absent
let vce_noref_v = 0
foreach q vq1 vq2 vq3 vq4 vqm1 vqm2 vqsw
  meas tran m_noref find $q at=290n > /dev/null
  if m_noref > vce_noref_v
    let vce_noref_v = m_noref
  end
end

* steady state at the end of each code and band step
let vce_max_v = 0
foreach t 490n 690n 890n 1090n
  foreach q vq1 vq2 vq3 vq4 vqm1 vqm2 vqsw
    meas tran m_step find $q at=$t > /dev/null
    if m_step > vce_max_v
      let vce_max_v = m_step
    end
  end
end

* whole run after the vcc ramp, both iref steps included
let after_ramp = time ge 100n
let vce_peak_v = 0
foreach q vq1 vq2 vq3 vq4 vqm1 vqm2 vqsw
  let q_peak = vecmax($q * after_ramp)
  if q_peak > vce_peak_v
    let vce_peak_v = q_peak
  end
end

meas tran i_c0 avg i(vsup) from=450n to=490n > /dev/null
meas tran i_c7 avg i(vsup) from=850n to=890n > /dev/null
let idd_code0_ma = -1e3 * i_c0
let idd_code7_ma = -1e3 * i_c7
echo "vce_max_v = $&vce_max_v"
echo "vce_noref_v = $&vce_noref_v"
echo "vce_peak_v = $&vce_peak_v"
echo "idd_code0_ma = $&idd_code0_ma"
echo "idd_code7_ma = $&idd_code7_ma"
.endc
.end
