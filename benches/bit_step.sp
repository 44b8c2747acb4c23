* bit_step bench: dcc_cell and qec_cell code steps through bitdrv at 6.4 GHz
.include corner.spice
.include cells/ibuf.sp
.include cells/dcc_cell.sp
.include cells/split.sp
.include cells/qec_cell.sp
.include cells/obuf.sp
.include cells/bitdrv.sp

* The switched loads' junctions carry no gmin, so without the shunt the operating
* point fails at ss and -40 C.
.option rshunt=1e9

.param period=156.25p edge=12p bit_edge=15p
.param from=15 to=16 skew=0 phase=0 ideal=0
.param update={period + 140p + phase*period/8}
.param f0={floor(from/1)-2*floor(from/2)} t0={floor(to/1)-2*floor(to/2)}
.param f1={floor(from/2)-2*floor(from/4)} t1={floor(to/2)-2*floor(to/4)}
.param f2={floor(from/4)-2*floor(from/8)} t2={floor(to/4)-2*floor(to/8)}
.param f3={floor(from/8)-2*floor(from/16)} t3={floor(to/8)-2*floor(to/16)}
.param f4={floor(from/16)-2*floor(from/32)} t4={floor(to/16)-2*floor(to/32)}
.param f5={floor(from/32)-2*floor(from/64)} t5={floor(to/32)-2*floor(to/64)}
.param even={update - skew*1p} odd={update + skew*1p}
.param rdrv={ideal ? 1e12 : 0.1} rideal={ideal ? 0.1 : 1e12}

* equivalent gate load of a clocked stage
.subckt gate_load in vdd vss nfin=2
Np out in vdd vdd pmos_lvt nfin={nfin} l=20n
Nn out in vss vss nmos_lvt nfin={nfin} l=20n
Cw_out out vss {cwire}
.ends gate_load

vdd vdd 0 {vdd}

* code bits from the logic, active low, even and odd bits skewed apart
vc0 c0_n 0 pwl(0 {vdd*(1-f0)} {even} {vdd*(1-f0)} {even+bit_edge} {vdd*(1-t0)})
vc1 c1_n 0 pwl(0 {vdd*(1-f1)} {odd} {vdd*(1-f1)} {odd+bit_edge} {vdd*(1-t1)})
vc2 c2_n 0 pwl(0 {vdd*(1-f2)} {even} {vdd*(1-f2)} {even+bit_edge} {vdd*(1-t2)})
vc3 c3_n 0 pwl(0 {vdd*(1-f3)} {odd} {vdd*(1-f3)} {odd+bit_edge} {vdd*(1-t3)})
vc4 c4_n 0 pwl(0 {vdd*(1-f4)} {even} {vdd*(1-f4)} {even+bit_edge} {vdd*(1-t4)})
vc5 c5_n 0 pwl(0 {vdd*(1-f5)} {odd} {vdd*(1-f5)} {odd+bit_edge} {vdd*(1-t5)})

* the same code from an ideal driver at the cells, for the reference runs
vi0 ci0 0 pwl(0 {vdd*f0} {even} {vdd*f0} {even+bit_edge} {vdd*t0})
vi1 ci1 0 pwl(0 {vdd*f1} {odd} {vdd*f1} {odd+bit_edge} {vdd*t1})
vi2 ci2 0 pwl(0 {vdd*f2} {even} {vdd*f2} {even+bit_edge} {vdd*t2})
vi3 ci3 0 pwl(0 {vdd*f3} {odd} {vdd*f3} {odd+bit_edge} {vdd*t3})
vi4 ci4 0 pwl(0 {vdd*f4} {even} {vdd*f4} {even+bit_edge} {vdd*t4})
vi5 ci5 0 pwl(0 {vdd*f5} {odd} {vdd*f5} {odd+bit_edge} {vdd*t5})

* drivers under test, the DCC rise cell and the QEC I pair take the code
xdrv c5_n c4_n c3_n c2_n c1_n c0_n dr5 dr4 dr3 dr2 dr1 dr0
+ vdd vdd vdd vdd vdd vdd df5 df4 df3 df2 df1 df0
+ c5_n c4_n c3_n c2_n c1_n c0_n qi5 qi4 qi3 qi2 qi1 qi0
+ vdd vdd vdd vdd vdd vdd qq5 qq4 qq3 qq2 qq1 qq0
+ 0 cmp_clk chop_n chop vdd dcc_az vdd qec_az vdd 0 bitdrv
vchop chop_n 0 {vdd}

* Each cell bit takes either bitdrv or the ideal source, through 0.1 Ohm.
* The other path is left open at 1 TOhm.
rd0 dr0 a0 {rdrv}
rd1 dr1 a1 {rdrv}
rd2 dr2 a2 {rdrv}
rd3 dr3 a3 {rdrv}
rd4 dr4 a4 {rdrv}
rd5 dr5 a5 {rdrv}
ra0 ci0 a0 {rideal}
ra1 ci1 a1 {rideal}
ra2 ci2 a2 {rideal}
ra3 ci3 a3 {rideal}
ra4 ci4 a4 {rideal}
ra5 ci5 a5 {rideal}
rq0 qi0 b0 {rdrv}
rq1 qi1 b1 {rdrv}
rq2 qi2 b2 {rdrv}
rq3 qi3 b3 {rdrv}
rq4 qi4 b4 {rdrv}
rq5 qi5 b5 {rdrv}
rb0 ci0 b0 {rideal}
rb1 ci1 b1 {rideal}
rb2 ci2 b2 {rideal}
rb3 ci3 b3 {rideal}
rb4 ci4 b4 {rideal}
rb5 ci5 b5 {rideal}

* DCC path, loading as in the dcc_cell bench
vsrc src 0 pulse({vdd} 0 20p {edge} {edge} {0.5*period-edge} {period})
Npd drive src vdd vdd pmos_lvt nfin=4 l=20n
Nnd drive src 0 0 nmos_lvt nfin=4 l=20n
Cw_drive drive 0 {cwire}
xin drive ck vdd 0 ibuf
xtspc ck vdd 0 gate_load nfin=3
xa ck cka a5 a4 a3 a2 a1 a0 vdd 0 dcc_cell
xb cka ckb df5 df4 df3 df2 df1 df0 vdd 0 dcc_cell
xsp ckb ckt ckc vdd 0 split
xdt ckt vdd 0 gate_load nfin=4
xft1 ckt vdd 0 gate_load nfin=12
xft2 ckt vdd 0 gate_load nfin=12
xdc ckc vdd 0 gate_load nfin=4
xfc1 ckc vdd 0 gate_load nfin=12
xfc2 ckc vdd 0 gate_load nfin=12

* QEC I and Ib cells at half rate on the same bits, loading as in the
* qec_cell bench. Their edges run in opposite directions at each input edge.
vqi srci 0 pulse({vdd} 0 20p {edge} {edge} {period-edge} {2*period})
vqib srcib 0 pulse(0 {vdd} 20p {edge} {edge} {period-edge} {2*period})
Npfi qdi srci vdd vdd pmos_lvt nfin=14 l=35n
Nnfi qdi srci 0 0 nmos_lvt nfin=18 l=20n
Npfib qdib srcib vdd vdd pmos_lvt nfin=14 l=35n
Nnfib qdib srcib 0 0 nmos_lvt nfin=18 l=20n
Cw_qdi qdi 0 {cwire}
Cw_qdib qdib 0 {cwire}
xqi qdi ei b5 b4 b3 b2 b1 b0 vdd 0 qec_cell
xqib qdib eib b5 b4 b3 b2 b1 b0 vdd 0 qec_cell
xoi ei outi vdd 0 obuf
xoib eib outib vdd 0 obuf
Cseri outi 0 20f
Cserib outib 0 20f

.save v(vdd) v(ckt) v(outi) v(outib)

.control
let period = 156.25p
let failed = 0
let runs = 0
let d = vector(4)*0
let ends_first = vector(36)*0
let ends_last = vector(36)*0
let exc = vector(6)*0
let lsb = vector(6)*0
let lsb_ideal = vector(6)*0
let worst = vector(12)*0
let mismatch = 0

* Mode 1 takes the ends through the ideal driver and mode 0 through bitdrv,
* both at one moment with no skew. Mode 2 sweeps the steps through bitdrv.
* Ends index = mode*18 + step*6 + stream, steps 0 to 63, 15 to 16, 31 to 32.
foreach mode 1 0 2
  if $mode = 2
    set steps = ( 15 31 )
    set dirs = ( 0 1 )
    set skews = ( 0 5 -5 25 -25 )
    set phases = ( 0 1 2 3 4 5 6 7 )
  else
    set steps = ( 0 15 31 )
    set dirs = ( 0 )
    set skews = ( 0 )
    set phases = ( 0 )
  end
  if $mode = 1
    alterparam ideal = 1
  else
    alterparam ideal = 0
  end
  foreach step $steps
    let si = ($step gt 0) + ($step gt 20)
    foreach dir $dirs
      let code_from = $step
      let code_to = $step + 1
      if $step = 0
        let code_to = 63
      end
      if $dir = 1
        let code_from = $step + 1
        let code_to = $step
      end
      alterparam from = $&code_from
      alterparam to = $&code_to
      foreach sk $skews
        alterparam skew = $sk
        let sc = (abs($sk) gt 0) + (abs($sk) gt 10)
        foreach ph $phases
          alterparam phase = $ph
          reset
          tran 0.5p 900p 0 1p
          let runs = runs + 1
          let h = v(vdd)[0]/2

          * Edge streams: 0 ckt rise, 1 ckt fall, 2 outi rise, 3 outi fall,
          * 4 outib rise, 5 outib fall. The first listed edge comes before the
          * earliest update, the last after the latest update has settled.
          foreach stream 0 1 2 3 4 5
            if $stream = 0
              set node = ckt
              set edge = rise
              set edges = ( 2 3 4 5 )
            end
            if $stream = 1
              set node = ckt
              set edge = fall
              set edges = ( 1 2 3 4 )
            end
            if $stream = 2
              set node = outi
              set edge = rise
              set edges = ( 1 2 3 )
            end
            if $stream = 3
              set node = outi
              set edge = fall
              set edges = ( 1 2 3 )
            end
            if $stream = 4
              set node = outib
              set edge = rise
              set edges = ( 1 2 3 )
            end
            if $stream = 5
              set node = outib
              set edge = fall
              set edges = ( 1 2 3 )
            end
            if $stream lt 2
              let p = period
            else
              let p = 2*period
            end

            * delay of each edge from its own input period
            let k = 0
            foreach e $edges
              let tc = -1
              meas tran tc when v($node)=$&h $edge=$e
              if tc lt 0
                let failed = failed + 1
              end
              let d[k] = tc - ($e - 1)*p
              let k = k + 1
            end
            let start = d[0]
            let finish = d[k-1]
            while k lt 4
              let d[k] = start
              let k = k + 1
            end

            * excursion beyond both end positions
            let top = (start ge finish)*start + (start lt finish)*finish
            let bottom = (start lt finish)*start + (start ge finish)*finish
            let up = vecmax(d - top)
            let down = vecmax(bottom - d)
            let exc[$stream] = (up ge down)*up + (up lt down)*down
            if $mode lt 2
              let ends_first[$mode*18 + si*6 + $stream] = start
              let ends_last[$mode*18 + si*6 + $stream] = finish
            end

            * Both ends must match the static codes of the bitdrv reference
            * run, or an edge list has caught a moving edge.
            if $mode = 2
              let j = si*6 + $stream
              let low_end = (ends_first[j] - start)*($dir eq 0) + (ends_last[j] - start)*($dir eq 1)
              let high_end = (ends_last[j] - finish)*($dir eq 0) + (ends_first[j] - finish)*($dir eq 1)
              let off = (abs(low_end) ge abs(high_end))*abs(low_end) + (abs(low_end) lt abs(high_end))*abs(high_end)
              let off = off/lsb[$stream]
              let mismatch = (mismatch ge off)*mismatch + (mismatch lt off)*off
            end
          end

          * LSB of each stream from the 0 to 63 run, ckt fall takes the rise LSB
          if $mode lt 2
            if si = 0
              foreach stream 0 1 2 3 4 5
                let j = $mode*18 + $stream
                let full = (ends_last[j] - ends_first[j])/63
                if $stream = 1
                  let full = (ends_last[j - 1] - ends_first[j - 1])/63
                end
                if $mode = 1
                  let lsb_ideal[$stream] = full
                else
                  let lsb[$stream] = full
                end
              end
            end
          end

          * worst excursion, index = cell*6 + step*3 + skew class
          if $mode = 2
            let rel = exc/lsb
            let dcc_rel = vecmax(rel[0,1])
            let qec_rel = vecmax(rel[2,5])
            let wi = (si - 1)*3 + sc
            let worst[wi] = (worst[wi] ge dcc_rel)*worst[wi] + (worst[wi] lt dcc_rel)*dcc_rel
            let wi = 6 + (si - 1)*3 + sc
            let worst[wi] = (worst[wi] ge qec_rel)*worst[wi] + (worst[wi] lt qec_rel)*qec_rel
            echo "case $&code_from to $&code_to skew $sk phase $ph: dcc $&dcc_rel qec $&qec_rel LSB"
          end
          destroy all
        end
      end
    end
  end
end

* excursions, no skew, 5 ps and 25 ps
let dcc_step15_skew0_excursion_lsb = worst[0]
let dcc_step15_skew5_excursion_lsb = worst[1]
let dcc_step15_skew25_excursion_lsb = worst[2]
let dcc_step31_skew0_excursion_lsb = worst[3]
let dcc_step31_skew5_excursion_lsb = worst[4]
let dcc_step31_skew25_excursion_lsb = worst[5]
let qec_step15_skew0_excursion_lsb = worst[6]
let qec_step15_skew5_excursion_lsb = worst[7]
let qec_step15_skew25_excursion_lsb = worst[8]
let qec_step31_skew0_excursion_lsb = worst[9]
let qec_step31_skew5_excursion_lsb = worst[10]
let qec_step31_skew25_excursion_lsb = worst[11]
let dcc_excursion_lsb = vecmax(worst[0,1])
let dcc_excursion_lsb = (dcc_excursion_lsb ge vecmax(worst[3,4]))*dcc_excursion_lsb + (dcc_excursion_lsb lt vecmax(worst[3,4]))*vecmax(worst[3,4])
let qec_excursion_lsb = vecmax(worst[6,7])
let qec_excursion_lsb = (qec_excursion_lsb ge vecmax(worst[9,10]))*qec_excursion_lsb + (qec_excursion_lsb lt vecmax(worst[9,10]))*vecmax(worst[9,10])

* static steps against the ideal driver, in ideal LSB
let err = vector(12)*0
let i = 0
while i lt 12
  let s = i - 6*floor(i/6)
  let j = 6 + i
  let err[i] = ((ends_last[j] - ends_first[j]) - (ends_last[18 + j] - ends_first[18 + j]))/lsb_ideal[s]
  let i = i + 1
end
let dcc_step16_error_lsb = err[0]
let dcc_step32_error_lsb = err[6]
let dcc_driver_step_error_lsb = (abs(err[0]) ge abs(err[6]))*err[0] + (abs(err[0]) lt abs(err[6]))*err[6]
let qec_err = vector(8)*0
let qec_err[0] = err[2]
let qec_err[1] = err[3]
let qec_err[2] = err[4]
let qec_err[3] = err[5]
let qec_err[4] = err[8]
let qec_err[5] = err[9]
let qec_err[6] = err[10]
let qec_err[7] = err[11]
let qec_step16_error_lsb = vecmax(abs(qec_err[0,3]))
let qec_step32_error_lsb = vecmax(abs(qec_err[4,7]))
let qec_driver_step_error_lsb = vecmax(abs(qec_err))
let dcc_lsb_ps = lsb[0]/1p
let dcc_ideal_lsb_ps = lsb_ideal[0]/1p
let qec_lsb_ps = mean(lsb[2,5])/1p
let qec_ideal_lsb_ps = mean(lsb_ideal[2,5])/1p
let bit_step_failed_measures = failed
let bit_step_runs = runs
let bit_step_end_mismatch_lsb = mismatch
print dcc_lsb_ps dcc_ideal_lsb_ps qec_lsb_ps qec_ideal_lsb_ps
print dcc_step15_skew0_excursion_lsb dcc_step15_skew5_excursion_lsb dcc_step15_skew25_excursion_lsb
print dcc_step31_skew0_excursion_lsb dcc_step31_skew5_excursion_lsb dcc_step31_skew25_excursion_lsb
print qec_step15_skew0_excursion_lsb qec_step15_skew5_excursion_lsb qec_step15_skew25_excursion_lsb
print qec_step31_skew0_excursion_lsb qec_step31_skew5_excursion_lsb qec_step31_skew25_excursion_lsb
print dcc_step16_error_lsb dcc_step32_error_lsb qec_step16_error_lsb qec_step32_error_lsb
print dcc_excursion_lsb qec_excursion_lsb dcc_driver_step_error_lsb qec_driver_step_error_lsb
print bit_step_runs bit_step_failed_measures bit_step_end_mismatch_lsb
.endc
.end
