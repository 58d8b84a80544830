* swelna supply power at the highest trim code, both band states

.include spice/tline.spice
.include spice/budgets.spice
.include spice/swelna.spice

* supply ramp, reference, code 7, band low then high
vsup vsrc 0 pwl(0 0 100n {vdd})
rsup vsrc vcc 0.5
iiref 0 iref pwl(0 0 100n {ilevel})
riref iref 0 500k
vband bsrc 0 pwl(0 0 400n 0 400.1n {vdd})
rband bsrc band 1k
vtrim0 t0src 0 pwl(0 0 1n 0 1.1n {vdd})
vtrim1 t1src 0 pwl(0 0 1n 0 1.1n {vdd})
vtrim2 t2src 0 pwl(0 0 1n 0 1.1n {vdd})
rtrim0 t0src trim0 1k
rtrim1 t1src trim1 1k
rtrim2 t2src trim2 1k

xdut rfin rfout band trim0 trim1 trim2 iref vcc 0 swelna
rin rfin 0 50
rout rfout 0 50

.param ilevel=100u

.options method=gear reltol=1e-4
.csparam vsupply={vdd}
.control
save i(vsup) v(vcc)

* nominal iref, then 10% off it as a design figure for the datasheet
foreach level 100u 90u 110u
  alterparam ilevel=$level
  reset
  tran 0.1n 800n 0 0.5n

  * cleared first, since a failed meas keeps the value its vector has; an avg window past
  * the end of the run reads 0, which the check below rejects too
  let i_low = 0
  let i_high = 0
  meas tran i_low avg i(vsup) from=330n to=390n > /dev/null
  meas tran i_high avg i(vsup) from=730n to=790n > /dev/null
  let p_low_mw = -vsupply * i_low * 1e3
  let p_high_mw = -vsupply * i_high * 1e3
  if p_low_mw < 1 or p_high_mw < 1
    echo "error: supply current missing at iref $level"
    quit 1
  end
  let p_worst_mw = max(p_low_mw, p_high_mw)
  if $level = 100u
    echo "p_low_mw = $&p_low_mw"
    echo "p_high_mw = $&p_high_mw"
    echo "power_mw = $&p_worst_mw"
  end
  if $level = 90u
    echo "power_iref90_mw = $&p_worst_mw"
  end
  if $level = 110u
    echo "power_iref110_mw = $&p_worst_mw"
  end
end
.endc
.end
