* retime bench: div2 and four rflops behind the split, 6.4 and 4.8 GHz
.include corner.spice
.include cells/split.sp
.include cells/div2.sp
.include cells/rflop.sp
.include cells/qec_cell.sp

.param fin=6.4g period={1/fin} edge=12p

* obuf input as the load of each qec_cell
.subckt gate_load in vdd vss nfin=4
Np out in vdd vdd pmos_lvt nfin={nfin} l=20n
Nn out in vss vss nmos_lvt nfin={nfin} l=20n
Cw_out out vss {cwire}
.ends gate_load

vdd vdd 0 {vdd}

* clock with 12 ps edges behind an inverter, as dcc_cell B would drive it
vsrc src 0 pulse({vdd} 0 20p {edge} {edge} {period/2-edge} {period})
Npd ck_in src vdd vdd pmos_lvt nfin=4 l=20n
Nnd ck_in src 0 0 nmos_lvt nfin=4 l=20n
Cw_ck_in ck_in 0 {cwire}
xsplit ck_in ckt ckc vdd 0 split

* divider, named by the flop each phase feeds
xdiv ckt ckc data_qb data_i data_q data_ib vdd 0 div2

* retiming flops
xrf_i ckt data_i ri vdd 0 rflop
xrf_ib ckt data_ib rib vdd 0 rflop
xrf_q ckc data_q rq vdd 0 rflop
xrf_qb ckc data_qb rqb vdd 0 rflop

* next stages at code 0
xqec_i ri ei 0 0 0 0 0 0 vdd 0 qec_cell
xqec_ib rib eib 0 0 0 0 0 0 vdd 0 qec_cell
xqec_q rq eq 0 0 0 0 0 0 vdd 0 qec_cell
xqec_qb rqb eqb 0 0 0 0 0 0 vdd 0 qec_cell
xload_i ei vdd 0 gate_load nfin=33
xload_ib eib vdd 0 gate_load nfin=33
xload_q eq vdd 0 gate_load nfin=33
xload_qb eqb vdd 0 gate_load nfin=33

* Start from the state in which both phases of each latch agree, the one a
* divider without cross-coupling would keep. The small offset stands in for
* the noise that picks a side in silicon.
.ic v(data_qb)=0 v(data_q)=0.02 v(data_i)={vdd} v(data_ib)={vdd-0.02}

* One latch of each flop floats at the operating point, which then fails to
* converge at ff_cold unless it is set.
.ic v(xrf_i.slave)=0 v(xrf_ib.slave)={vdd} v(xrf_q.master)=0 v(xrf_qb.master)={vdd}

.control
set tags = ( "6g4" "4g8" )
set rates = ( 6.4e9 4.8e9 )
set datas = ( data_i data_ib data_q data_qb )
set clocks = ( ckt ckt ckc ckc )
set launches = ( ckc ckc ckt ckt )
set flops = ( "i" "ib" "q" "qb" )
set edges = ( rise fall )
let failed = 0
let margin_all = 1e6
let ckq_all = 0
let order_all = 1
let r = 1

while r le 2
  alterparam fin = $rates[$&r]
  reset
  let period = 1/$rates[$&r]
  let stop = 2.4n + period
  tran 0.5p $&stop 0 1p
  let half = v(vdd)[0]/2
  let start = 2.4n - 4*period
  let margin = 1e6
  let ckq = 0

  * start-up, until both latches hold complementary phases
  let apart_master = abs(v(data_qb) - v(data_q))
  let apart_slave = abs(v(data_i) - v(data_ib))
  let level = 0.8*v(vdd)[0]
  let start_master = -1
  let start_slave = -1
  meas tran start_master when apart_master=$&level rise=1
  meas tran start_slave when apart_slave=$&level rise=1
  if start_master lt 0 or start_slave lt 0
    let failed = failed + 1
  end
  let start_up = max(start_master, start_slave)/1p
  echo "div2_start_ps_$tags[$&r] = $&start_up"

  * Each flop sees one rising and one falling data edge. Setup runs from
  * the data edge to the flop's next clock edge, hold from its previous
  * clock edge to the data edge. The divider launches each phase on the
  * other clock.
  let k = 1
  while k le 4
    let data = v($datas[$&k])
    let ck = v($clocks[$&k])
    let ck_launch = v($launches[$&k])
    let n = 1
    while n le 2
      let edge = -1
      let next = -1
      let previous = -1
      let launch = -1
      meas tran edge when data=$&half $edges[$&n]=1 td=$&start
      let before = edge - period
      meas tran next when ck=$&half rise=1 td=$&edge
      meas tran previous when ck=$&half rise=1 td=$&before
      meas tran launch when ck_launch=$&half rise=1 td=$&before
      if edge lt 0 or next lt 0 or previous lt 0 or launch lt 0
        let failed = failed + 1
      end
      let setup = (next - edge)/1p
      let hold = (edge - previous)/1p
      let clock_to_data = (edge - launch)/1p
      echo "setup_ps_$flops[$&k]_$edges[$&n]_$tags[$&r] = $&setup"
      echo "hold_ps_$flops[$&k]_$edges[$&n]_$tags[$&r] = $&hold"
      let margin = min(margin, min(setup, hold))
      let ckq = max(ckq, clock_to_data)
      let n = n + 1
    end
    let k = k + 1
  end
  echo "retime_margin_ps_$tags[$&r] = $&margin"
  echo "div2_ckq_ps_$tags[$&r] = $&ckq"
  let margin_all = min(margin_all, margin)
  let ckq_all = max(ckq_all, ckq)

  * output phases, expected order I, Q, Ib, Qb a half input period apart
  let ti = -1
  let tq = -1
  let tib = -1
  let tqb = -1
  let ti2 = -1
  let tif = -1
  let tck = -1
  meas tran ti when v(ri)=$&half rise=1 td=$&start
  meas tran tq when v(rq)=$&half rise=1 td=$&ti
  meas tran tib when v(rib)=$&half rise=1 td=$&tq
  meas tran tqb when v(rqb)=$&half rise=1 td=$&tib
  meas tran ti2 when v(ri)=$&half rise=1 td=$&tqb
  meas tran tif when v(ri)=$&half fall=1 td=$&ti
  let before = ti - period
  meas tran tck when v(ckt)=$&half rise=1 td=$&before
  if ti lt 0 or tq lt 0 or tib lt 0 or tqb lt 0 or ti2 lt 0 or tif lt 0 or tck lt 0
    let failed = failed + 1
  end
  let i_to_q = (tq - ti)/1p
  let q_to_ib = (tib - tq)/1p
  let ib_to_qb = (tqb - tib)/1p
  let qb_to_i = (ti2 - tqb)/1p
  let high_error = (tif - ti - period)/1p
  echo "spacing_i_q_ps_$tags[$&r] = $&i_to_q"
  echo "spacing_q_ib_ps_$tags[$&r] = $&q_to_ib"
  echo "spacing_ib_qb_ps_$tags[$&r] = $&ib_to_qb"
  echo "spacing_qb_i_ps_$tags[$&r] = $&qb_to_i"
  let spacings = vector(4)
  let spacings[0] = i_to_q
  let spacings[1] = q_to_ib
  let spacings[2] = ib_to_qb
  let spacings[3] = qb_to_i
  let order_ok = vecmax(abs(spacings*1p/period - 0.5)) lt 0.125
  echo "phase_order_ok_$tags[$&r] = $&order_ok"
  let order_all = order_all*order_ok
  let flop_ckq = (ti - tck)/1p
  echo "rflop_ckq_rise_ps_$tags[$&r] = $&flop_ckq"
  echo "rflop_high_error_ps_$tags[$&r] = $&high_error"
  let r = r + 1
end

* a check that could not be measured fails
if failed gt 0
  let margin_all = 0
  let order_all = 0
end
echo "phase_order_ok = $&order_all"
echo "retime_margin_ps = $&margin_all"
echo "div2_ckq_ps = $&ckq_all"
echo "retime_failed_measures = $&failed"
.endc
.end
