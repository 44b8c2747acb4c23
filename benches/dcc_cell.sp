* dcc_cell bench: ibuf, dcc_cell pair and split at 6.4 GHz
.include corner.spice
.include cells/ibuf.sp
.include cells/dcc_cell.sp
.include cells/split.sp

.param period=156.25p edge=12p duty=0.5 codea=0 codeb=0
.param a0v={vdd*(floor(codea/1)-2*floor(codea/2))}
.param a1v={vdd*(floor(codea/2)-2*floor(codea/4))}
.param a2v={vdd*(floor(codea/4)-2*floor(codea/8))}
.param a3v={vdd*(floor(codea/8)-2*floor(codea/16))}
.param a4v={vdd*(floor(codea/16)-2*floor(codea/32))}
.param a5v={vdd*(floor(codea/32)-2*floor(codea/64))}
.param b0v={vdd*(floor(codeb/1)-2*floor(codeb/2))}
.param b1v={vdd*(floor(codeb/2)-2*floor(codeb/4))}
.param b2v={vdd*(floor(codeb/4)-2*floor(codeb/8))}
.param b3v={vdd*(floor(codeb/8)-2*floor(codeb/16))}
.param b4v={vdd*(floor(codeb/16)-2*floor(codeb/32))}
.param b5v={vdd*(floor(codeb/32)-2*floor(codeb/64))}

* equivalent gate load of a clocked stage
.subckt gate_load in vdd vss nfin=2
Np out in vdd vdd pmos_lvt nfin={nfin} l=20n
Nn out in vss vss nmos_lvt nfin={nfin} l=20n
Cw_out out vss {cwire}
.ends gate_load

vdd vdd 0 {vdd}

* clock from the PLL wire, 12 ps edges behind an inverter, duty of ck_in
vsrc src 0 pulse({vdd} 0 20p {edge} {edge} {duty*period-edge} {period})
Npd drive src vdd vdd pmos_lvt nfin=4 l=20n
Nnd drive src 0 0 nmos_lvt nfin=4 l=20n
vsense drive ck_in 0
Cw_drive drive 0 {cwire}

* path under test, first divide-by-2 stage on ibuf
xin ck_in ck vdd 0 ibuf
xtspc ck vdd 0 gate_load nfin=3
xa ck cka a5 a4 a3 a2 a1 a0 vdd 0 dcc_cell
xb cka ckb b5 b4 b3 b2 b1 b0 vdd 0 dcc_cell
xsp ckb ckt ckc vdd 0 split

* divider and two flops on each output
xdt ckt vdd 0 gate_load nfin=4
xft1 ckt vdd 0 gate_load nfin=12
xft2 ckt vdd 0 gate_load nfin=12
xdc ckc vdd 0 gate_load nfin=4
xfc1 ckc vdd 0 gate_load nfin=12
xfc2 ckc vdd 0 gate_load nfin=12

* code bits from the logic
va0 a0 0 pwl(0 0 15p {a0v})
va1 a1 0 pwl(0 0 15p {a1v})
va2 a2 0 pwl(0 0 15p {a2v})
va3 a3 0 pwl(0 0 15p {a3v})
va4 a4 0 pwl(0 0 15p {a4v})
va5 a5 0 pwl(0 0 15p {a5v})
vb0 b0 0 pwl(0 0 15p {b0v})
vb1 b1 0 pwl(0 0 15p {b1v})
vb2 b2 0 pwl(0 0 15p {b2v})
vb3 b3 0 pwl(0 0 15p {b3v})
vb4 b4 0 pwl(0 0 15p {b4v})
vb5 b5 0 pwl(0 0 15p {b5v})

.control
set codes = ( 0 1 2 3 4 7 8 15 16 31 32 33 62 63 )
let ncode = 14
let code = vector(ncode)
let rise = vector(ncode)
let fall = vector(ncode)
let rise_other = vector(ncode)
let fall_other = vector(ncode)
let failed = 0

* cell A alone (1) moves the rising edge, cell B alone (2) the falling edge
foreach cell 1 2
  let k = 0
  foreach c $codes
    if $cell = 1
      alterparam codea = $c
      alterparam codeb = 0
    else
      alterparam codea = 0
      alterparam codeb = $c
    end
    reset
    tran 0.5p 950p 0 1p
    let half = v(vdd)[0]/2
    let t0 = -1
    let t1 = -1
    let t2 = -1
    let t3 = -1
    meas tran t0 when v(ck_in)=$&half rise=5
    meas tran t1 when v(ckt)=$&half rise=1 td=$&t0
    meas tran t2 when v(ck_in)=$&half fall=5
    meas tran t3 when v(ckt)=$&half fall=1 td=$&t2
    if t0 lt 0 or t1 lt 0 or t2 lt 0 or t3 lt 0
      let failed = failed + 1
    end
    let code[k] = $c
    let dr = (t1 - t0)/1p
    let df = (t3 - t2)/1p
    if $cell = 1
      let rise[k] = dr
      let fall_other[k] = df
      echo "dcc_rise_ps_code$c = $&dr"
    else
      let fall[k] = df
      let rise_other[k] = dr
      echo "dcc_fall_ps_code$c = $&df"
    end

    * split skew and ibuf figures at code 0
    if $cell = 1
    if $c = 0
      let s1 = -1
      let s2 = -1
      let s3 = -1
      let s4 = -1
      let i1 = -1
      let i2 = -1
      meas tran s1 when v(ckt)=$&half rise=1 td=$&t0
      meas tran s2 when v(ckc)=$&half fall=1 td=$&t0
      meas tran s3 when v(ckt)=$&half fall=1 td=$&t2
      meas tran s4 when v(ckc)=$&half rise=1 td=$&t2
      meas tran i1 when v(ck)=$&half rise=1 td=$&t0
      meas tran i2 when v(ck)=$&half fall=1 td=$&t2
      let q0 = t0 - 40p
      let q1 = t0 + 40p
      let qin = -1
      meas tran qin integ i(vsense) from=$&q0 to=$&q1
      if s1 lt 0 or s2 lt 0 or s3 lt 0 or s4 lt 0 or i1 lt 0 or i2 lt 0 or qin lt 0
        let failed = failed + 1
      end
      let split_skew_rise_ps = (s1 - s2)/1p
      let split_skew_fall_ps = (s3 - s4)/1p
      let split_skew_ps = (abs(split_skew_rise_ps) ge abs(split_skew_fall_ps))*abs(split_skew_rise_ps) + (abs(split_skew_rise_ps) lt abs(split_skew_fall_ps))*abs(split_skew_fall_ps)
      let ibuf_delay_ps = (i1 - t0 + i2 - t2)/2p
      let ibuf_cin_ff = qin/(2*half)/1f
      print split_skew_rise_ps split_skew_fall_ps split_skew_ps ibuf_delay_ps ibuf_cin_ff
    end
    end
    let k = k + 1
  end
end

* Full code at the input duty that needs it. At 45 % the high phase, less
* cell A's delay, is all the time cell B has to reset its loaded node.
setplot const
let extreme = vector(4)
let slot = 0
foreach setting 1 2 3 4
  if $setting = 1
    alterparam duty = 0.45
    alterparam codea = 0
    alterparam codeb = 0
  end
  if $setting = 2
    alterparam codeb = 63
  end
  if $setting = 3
    alterparam duty = 0.55
    alterparam codeb = 0
  end
  if $setting = 4
    alterparam codea = 63
  end
  reset
  tran 0.5p 950p 0 1p
  let half = v(vdd)[0]/2
  let t0 = -1
  let t1 = -1
  meas tran t0 when v(ck_in)=$&half fall=5
  meas tran t1 when v(ckt)=$&half fall=1 td=$&t0
  if $setting gt 2
    meas tran t0 when v(ck_in)=$&half rise=5
    meas tran t1 when v(ckt)=$&half rise=1 td=$&t0
  end
  if t0 lt 0 or t1 lt 0
    let failed = failed + 1
  end
  let extreme[slot] = (t1 - t0)/1p
  let slot = slot + 1
end
alterparam duty = 0.5
let dcc_range_fall_duty45_ps = extreme[1] - extreme[0]
let dcc_range_rise_duty55_ps = extreme[3] - extreme[2]

* summary
let last = ncode - 1
let dcc_range_rise_ps = rise[last] - rise[0]
let dcc_range_fall_ps = fall[last] - fall[0]
let dcc_lsb_rise_ps = dcc_range_rise_ps/63
let dcc_lsb_fall_ps = dcc_range_fall_ps/63
let dcc_range_ps = (dcc_range_rise_ps le dcc_range_fall_ps)*dcc_range_rise_ps + (dcc_range_rise_ps gt dcc_range_fall_ps)*dcc_range_fall_ps
let cross_fall = vecmax(abs(fall_other - fall_other[0]))
let cross_rise = vecmax(abs(rise_other - rise_other[0]))
let dcc_fall_shift_by_a_ps = cross_fall
let dcc_rise_shift_by_b_ps = cross_rise
let step_rise = rise[1,last] - rise[0,last-1]
let step_fall = fall[1,last] - fall[0,last-1]
let gap = code[1,last] - code[0,last-1]
let dnl_rise = step_rise/(gap*dcc_lsb_rise_ps) - 1
let dnl_fall = step_fall/(gap*dcc_lsb_fall_ps) - 1

* each listed step in LSB, monotonic when every one is positive
let i = 0
while i lt last
  let hi = code[i+1]
  let sr = step_rise[i]/(gap[i]*dcc_lsb_rise_ps)
  let sf = step_fall[i]/(gap[i]*dcc_lsb_fall_ps)
  echo "dcc_step_rise_lsb_to$&hi = $&sr"
  echo "dcc_step_fall_lsb_to$&hi = $&sf"
  let i = i + 1
end
let dcc_monotonic_rise = vecmin(step_rise) gt 0
let dcc_monotonic_fall = vecmin(step_fall) gt 0
let dnl_r = vecmax(abs(dnl_rise))
let dnl_f = vecmax(abs(dnl_fall))
let dcc_dnl_max_lsb = (dnl_r ge dnl_f)*dnl_r + (dnl_r lt dnl_f)*dnl_f
let dcc_failed_measures = failed
print dcc_fall_shift_by_a_ps dcc_rise_shift_by_b_ps dcc_range_fall_duty45_ps dcc_range_rise_duty55_ps
print dcc_lsb_rise_ps dcc_lsb_fall_ps dcc_range_rise_ps dcc_range_fall_ps dcc_range_ps
print dcc_monotonic_rise dcc_monotonic_fall dcc_dnl_max_lsb dcc_failed_measures
.endc
.end
