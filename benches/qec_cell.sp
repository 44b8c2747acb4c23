* qec_cell bench: retimer driver, qec_cell and obuf into 20 fF at 3.2 GHz
.include corner.spice
.include cells/qec_cell.sp
.include cells/obuf.sp

.param period=312.5p edge=12p code=0
.param c0v={vdd*(floor(code/1)-2*floor(code/2))}
.param c1v={vdd*(floor(code/2)-2*floor(code/4))}
.param c2v={vdd*(floor(code/4)-2*floor(code/8))}
.param c3v={vdd*(floor(code/8)-2*floor(code/16))}
.param c4v={vdd*(floor(code/16)-2*floor(code/32))}
.param c5v={vdd*(floor(code/32)-2*floor(code/64))}

vdd vdd 0 {vdd}

* retimer output stage drives the cell
vsrc src 0 pulse({vdd} 0 20p {edge} {edge} {period/2-edge} {period})
Npf q src vdd vdd pmos_lvt nfin=14 l=35n
Nnf q src 0 0 nmos_lvt nfin=18 l=20n
Cw_q q 0 {cwire}

* path under test, serialiser load fixed at 20 fF
xq q qd c5 c4 c3 c2 c1 c0 vdd 0 qec_cell
xo qd out vdd 0 obuf
Cser out 0 20f

* code bits from the logic
vc0 c0 0 pwl(0 0 15p {c0v})
vc1 c1 0 pwl(0 0 15p {c1v})
vc2 c2 0 pwl(0 0 15p {c2v})
vc3 c3 0 pwl(0 0 15p {c3v})
vc4 c4 0 pwl(0 0 15p {c4v})
vc5 c5 0 pwl(0 0 15p {c5v})

.control
set codes = ( 0 1 2 3 4 7 8 15 16 31 32 33 62 63 )
let ncode = 14
let code = vector(ncode)
let rise = vector(ncode)
let fall = vector(ncode)
let failed = 0
let k = 0

foreach c $codes
  alterparam code = $c
  reset
  tran 0.5p 1000p 0 1p
  let half = v(vdd)[0]/2
  let t0 = -1
  let t1 = -1
  let t2 = -1
  let t3 = -1
  meas tran t0 when v(q)=$&half rise=3
  meas tran t1 when v(out)=$&half rise=1 td=$&t0
  meas tran t2 when v(q)=$&half fall=3
  meas tran t3 when v(out)=$&half fall=1 td=$&t2
  if t0 lt 0 or t1 lt 0 or t2 lt 0 or t3 lt 0
    let failed = failed + 1
  end
  let code[k] = $c
  let rise[k] = (t1 - t0)/1p
  let fall[k] = (t3 - t2)/1p
  let r = rise[k]
  let f = fall[k]
  echo "qec_rise_ps_code$c = $&r"
  echo "qec_fall_ps_code$c = $&f"

  * output edge, 20 to 80 %
  if $c = 0
    let lo = 0.2*v(vdd)[0]
    let hi = 0.8*v(vdd)[0]
    let er = -1
    let ef = -1
    meas tran er trig v(out) val=$&lo rise=2 targ v(out) val=$&hi rise=2
    meas tran ef trig v(out) val=$&hi fall=2 targ v(out) val=$&lo fall=2
    if er lt 0 or ef lt 0
      let failed = failed + 1
    end
    let obuf_rise_ps = er/1p
    let obuf_fall_ps = ef/1p
    let obuf_edge_ps = (er ge ef)*er/1p + (er lt ef)*ef/1p
    print obuf_rise_ps obuf_fall_ps obuf_edge_ps
  end
  let k = k + 1
end

* summary
let last = ncode - 1
let qec_range_rise_ps = rise[last] - rise[0]
let qec_range_fall_ps = fall[last] - fall[0]
let qec_range_ps = (qec_range_rise_ps + qec_range_fall_ps)/2
let qec_lsb_rise_ps = qec_range_rise_ps/63
let qec_lsb_fall_ps = qec_range_fall_ps/63
let qec_lsb_ps = qec_range_ps/63
let qec_rise_fall_mismatch_pct = 100*(qec_range_rise_ps - qec_range_fall_ps)/qec_range_ps
let step_rise = rise[1,last] - rise[0,last-1]
let step_fall = fall[1,last] - fall[0,last-1]
let gap = code[1,last] - code[0,last-1]
let dnl_rise = step_rise/(gap*qec_lsb_rise_ps) - 1
let dnl_fall = step_fall/(gap*qec_lsb_fall_ps) - 1

* each listed step in LSB, monotonic when every one is positive
let i = 0
while i lt last
  let lo = code[i]
  let hi = code[i+1]
  let sr = step_rise[i]/(gap[i]*qec_lsb_rise_ps)
  let sf = step_fall[i]/(gap[i]*qec_lsb_fall_ps)
  echo "qec_step_rise_lsb_to$&hi = $&sr"
  echo "qec_step_fall_lsb_to$&hi = $&sf"
  let i = i + 1
end
let qec_monotonic_rise = vecmin(step_rise) gt 0
let qec_monotonic_fall = vecmin(step_fall) gt 0
let dnl_r = vecmax(abs(dnl_rise))
let dnl_f = vecmax(abs(dnl_fall))
let qec_dnl_max_lsb = (dnl_r ge dnl_f)*dnl_r + (dnl_r lt dnl_f)*dnl_f
let qec_failed_measures = failed
print qec_lsb_rise_ps qec_lsb_fall_ps qec_lsb_ps qec_range_rise_ps qec_range_fall_ps qec_range_ps
print qec_rise_fall_mismatch_pct qec_monotonic_rise qec_monotonic_fall qec_dnl_max_lsb qec_failed_measures
.endc
.end
