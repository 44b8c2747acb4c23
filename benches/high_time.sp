* high_time bench: high time of every output phase, clock to 20 fF
.include corner.spice
.include cells/split.sp
.include cells/div2.sp
.include cells/rflop.sp
.include cells/qec_cell.sp
.include cells/obuf.sp
.include cells/qec_det.sp
.include cells/dcc_det.sp
.include cells/bitdrv.sp

.param fin=6.4g period={1/fin} edge=12p icode=0 qcode=0

* code bits, I and Ib cells share one code, Q and Qb the other
.param i0v={vdd*(floor(icode/1)-2*floor(icode/2))}
.param i1v={vdd*(floor(icode/2)-2*floor(icode/4))}
.param i2v={vdd*(floor(icode/4)-2*floor(icode/8))}
.param i3v={vdd*(floor(icode/8)-2*floor(icode/16))}
.param i4v={vdd*(floor(icode/16)-2*floor(icode/32))}
.param i5v={vdd*(floor(icode/32)-2*floor(icode/64))}
.param q0v={vdd*(floor(qcode/1)-2*floor(qcode/2))}
.param q1v={vdd*(floor(qcode/2)-2*floor(qcode/4))}
.param q2v={vdd*(floor(qcode/4)-2*floor(qcode/8))}
.param q3v={vdd*(floor(qcode/8)-2*floor(qcode/16))}
.param q4v={vdd*(floor(qcode/16)-2*floor(qcode/32))}
.param q5v={vdd*(floor(qcode/32)-2*floor(qcode/64))}

vdd vdd 0 {vdd}

* code bits from the logic boundary, active low, through the bit drivers as in
* the whole deck: a driver's output impedance and the line's decoupling set how
* far the loads' edge charge moves each line, which moves the high time
vi0 qi0_n 0 {vdd-i0v}
vi1 qi1_n 0 {vdd-i1v}
vi2 qi2_n 0 {vdd-i2v}
vi3 qi3_n 0 {vdd-i3v}
vi4 qi4_n 0 {vdd-i4v}
vi5 qi5_n 0 {vdd-i5v}
vq0 qq0_n 0 {vdd-q0v}
vq1 qq1_n 0 {vdd-q1v}
vq2 qq2_n 0 {vdd-q2v}
vq3 qq3_n 0 {vdd-q3v}
vq4 qq4_n 0 {vdd-q4v}
vq5 qq5_n 0 {vdd-q5v}
* DCC bits at code 0, comparator clock low, chop low, auto-zero off
vdcc_off dcc_off_n 0 {vdd}
vlow low 0 0
xbitdrv dcc_off_n dcc_off_n dcc_off_n dcc_off_n dcc_off_n dcc_off_n dr5 dr4 dr3 dr2 dr1 dr0
+ dcc_off_n dcc_off_n dcc_off_n dcc_off_n dcc_off_n dcc_off_n df5 df4 df3 df2 df1 df0
+ qi5_n qi4_n qi3_n qi2_n qi1_n qi0_n qi5 qi4 qi3 qi2 qi1 qi0
+ qq5_n qq4_n qq3_n qq2_n qq1_n qq0_n qq5 qq4 qq3 qq2 qq1 qq0
+ low cmp_clk_buf dcc_off_n chop dcc_off_n dcc_az dcc_off_n qec_az vdd 0 bitdrv

* The switched loads keep no gmin on their junctions, as in the whole deck
.option rshunt=1e9

* clock with 12 ps edges behind an inverter, as dcc_cell B would drive it
vsrc src 0 pulse({vdd} 0 20p {edge} {edge} {period/2-edge} {period})
Npd ckd src vdd vdd pmos_lvt nfin=4 l=20n
Nnd ckd src 0 0 nmos_lvt nfin=4 l=20n
Cw_ckd ckd 0 {cwire}
xsplit ckd ckt ckc vdd 0 split

* divider and retiming
xdiv2 ckt ckc d0 d90 d180 d270 vdd 0 div2
xrf_i ckt d90 ri vdd 0 rflop
xrf_ib ckt d270 rib vdd 0 rflop
xrf_q ckc d180 rq vdd 0 rflop
xrf_qb ckc d0 rqb vdd 0 rflop

* quadrature correction and output drivers
xqec_i ri ei qi5 qi4 qi3 qi2 qi1 qi0 vdd 0 qec_cell
xqec_ib rib eib qi5 qi4 qi3 qi2 qi1 qi0 vdd 0 qec_cell
xqec_q rq eq qq5 qq4 qq3 qq2 qq1 qq0 vdd 0 qec_cell
xqec_qb rqb eqb qq5 qq4 qq3 qq2 qq1 qq0 vdd 0 qec_cell
xobuf_i ei out_i vdd 0 obuf
xobuf_ib eib out_ib vdd 0 obuf
xobuf_q eq out_q vdd 0 obuf
xobuf_qb eqb out_qb vdd 0 obuf

* serialiser loads
Cser_i out_i 0 20f
Cser_ib out_ib 0 20f
Cser_q out_q 0 20f
Cser_qb out_qb 0 20f

* detectors on the clocks and outputs, chop held low
xdcc_det ckt ckc dcc_avp dcc_avn vdd 0 dcc_det
xqec_det out_i out_q out_qb chop qec_avp qec_avn vdd 0 qec_det

* Start the divider from the state both latches would keep without their
* cross-coupled pullups, and set the flops' floating latches, as in the
* retime bench (ff_cold has no operating point otherwise).
.ic v(d0)=0 v(d180)=0.02 v(d90)={vdd} v(d270)={vdd-0.02}
.ic v(xrf_i.slave)=0 v(xrf_ib.slave)={vdd} v(xrf_q.master)=0 v(xrf_qb.master)={vdd}

.control
set tags = ( "6g4" "4g8" )
set rates = ( 6.4e9 4.8e9 )
set cases = ( "zero" "plus15" "minus15" )
set outputs = ( out_i out_q out_ib out_qb )
set phases = ( "i" "q" "ib" "qb" )
let cycles = 6
let failed = 0
let worst = 0
let qec_code = -1
let qec_step_ps = 0
let spacing = vector(2)
let code = 0
let period_out = 0
let start = 1n
let stop = 0
let icode = 0
let qcode = 0
let high = 0
let c = 0
let r = 1
let n = 1
let p = 1
let m = 1

* QEC step in place, from the I-to-Q spacing at code 0 and with the Q cells
* at code 63, both edges averaged
while c le 1
  alterparam fin = 6.4e9
  alterparam icode = 0
  let code = c*63
  alterparam qcode = $&code
  reset
  tran 0.5p 2n 0 0.5p
  let half = v(vdd)[0]/2
  let ti = -1
  let tq = -1
  let tif = -1
  let tqf = -1
  meas tran ti when v(out_i)=$&half rise=3
  meas tran tq when v(out_q)=$&half rise=1 td=$&ti
  meas tran tif when v(out_i)=$&half fall=1 td=$&ti
  meas tran tqf when v(out_q)=$&half fall=1 td=$&tif
  if ti lt 0 or tq lt 0 or tif lt 0 or tqf lt 0
    let failed = failed + 1
  end
  let spacing[c] = (tq - ti + tqf - tif)/2
  let c = c + 1
end
let qec_step_ps = (spacing[1] - spacing[0])/63/1p
let qec_code = floor(15/qec_step_ps + 0.5)
if qec_code gt 63
  let qec_code = 63
end
if qec_step_ps le 0
  let failed = failed + 1
  let qec_code = 0
end
echo "qec_step_in_place_ps = $&qec_step_ps"
echo "qec_code_15ps = $&qec_code"

* Every phase rises and falls on the same edge of its clock, so each high
* time is one input period plus the path's fall delay less its rise delay.
while r le 2
  alterparam fin = $rates[$&r]
  let period_out = 2/$rates[$&r]
  let stop = start + (cycles + 1.5)*period_out
  let n = 1
  while n le 3
    let icode = qec_code*(n eq 3)
    let qcode = qec_code*(n eq 2)
    alterparam icode = $&icode
    alterparam qcode = $&qcode
    reset
    tran 0.5p $&stop 0 0.5p
    let half = v(vdd)[0]/2
    let p = 1
    while p le 4
      let out = v($outputs[$&p])
      let high = 0
      let m = 1
      while m le cycles
        let tr = -1
        let tf = -1
        meas tran tr when out=$&half rise=$&m td=$&start
        meas tran tf when out=$&half fall=1 td=$&tr
        if tr lt 0 or tf lt 0 or tf le tr
          let failed = failed + 1
        end
        let high = high + (tf - tr)
        let m = m + 1
      end
      let error = (high/cycles - period_out/2)/1p
      echo "high_time_error_ps_$phases[$&p]_$cases[$&n]_$tags[$&r] = $&error"
      let worst = max(worst, abs(error))
      let p = p + 1
    end
    let n = n + 1
  end
  let r = r + 1
end

* a check that could not be measured fails
if failed gt 0
  let worst = 1e6
end
echo "high_time_failed_measures = $&failed"
echo "high_time_error_ps = $&worst"
.endc
.end
