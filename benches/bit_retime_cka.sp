* bit_retime_cka bench: bit_retime_flop with the I bits clocked from cka
.include corner.spice
.include cells/ibuf.sp
.include cells/dcc_cell.sp
.include cells/split.sp
.include cells/rflop.sp
.include cells/qec_cell.sp
.include cells/obuf.sp
.include cells/bitdrv.sp
.include cells/bitflop.sp
.include cells/bitclk.sp

* The switched loads' junctions carry no gmin, so without the shunt the operating
* point fails at ss and -40 C.
.option rshunt=1e9

.param period=156.25p edge=12p bit_edge=15p
.param from=15 to=16 skew=0 phase=0
.param update={period + 140p + phase*period/8}
.param f0={floor(from/1)-2*floor(from/2)} t0={floor(to/1)-2*floor(to/2)}
.param f1={floor(from/2)-2*floor(from/4)} t1={floor(to/2)-2*floor(to/4)}
.param f2={floor(from/4)-2*floor(from/8)} t2={floor(to/4)-2*floor(to/8)}
.param f3={floor(from/8)-2*floor(from/16)} t3={floor(to/8)-2*floor(to/16)}
.param f4={floor(from/16)-2*floor(from/32)} t4={floor(to/16)-2*floor(to/32)}
.param f5={floor(from/32)-2*floor(from/64)} t5={floor(to/32)-2*floor(to/64)}
.param even={update - skew*1p} odd={update + skew*1p}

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

* Retiming clocks. The rise cell switches just before ckt rises and the
* fall cell just before ckc rises, so each takes the clock that follows its
* own edge. The I pair switches just after ckt rises, behind its flops, and
* its bits landed too close to its next edge from ckc, so they take cka,
* the fall cell's input, about 30 ps earlier. The Q bits would take cka's
* falling edge through one more inverter.
xlck_t ckt lck_t vdd 0 bitclk
xlck_c ckc lck_c vdd 0 bitclk
xlck_i cka lck_i vdd 0 bitclk

* Flops between the logic and bitdrv. Each output inverter sees its bitdrv
* input, 1.5 fins a DCC load unit and 4.5 fins a QEC one. The Q pair is not
* in the bench. Its six flops would take cka's falling edge, and their 36
* fins of clock gate stay on lck_t as in bit_retime_flop.
xlq lck_t vdd 0 gate_load nfin=18
xfr5 lck_t c5_n dr5_n vdd 0 bitflop nout=6
xfr4 lck_t c4_n dr4_n vdd 0 bitflop nout=3
xfr3 lck_t c3_n dr3_n vdd 0 bitflop nout=2
xfr2 lck_t c2_n dr2_n vdd 0 bitflop nout=1
xfr1 lck_t c1_n dr1_n vdd 0 bitflop nout=1
xfr0 lck_t c0_n dr0_n vdd 0 bitflop nout=1
xff5 lck_c c5_n df5_n vdd 0 bitflop nout=6
xff4 lck_c c4_n df4_n vdd 0 bitflop nout=3
xff3 lck_c c3_n df3_n vdd 0 bitflop nout=2
xff2 lck_c c2_n df2_n vdd 0 bitflop nout=1
xff1 lck_c c1_n df1_n vdd 0 bitflop nout=1
xff0 lck_c c0_n df0_n vdd 0 bitflop nout=1
xfi5 lck_i c5_n qi5_n vdd 0 bitflop nout=18
xfi4 lck_i c4_n qi4_n vdd 0 bitflop nout=9
xfi3 lck_i c3_n qi3_n vdd 0 bitflop nout=5
xfi2 lck_i c2_n qi2_n vdd 0 bitflop nout=2
xfi1 lck_i c1_n qi1_n vdd 0 bitflop nout=1
xfi0 lck_i c0_n qi0_n vdd 0 bitflop nout=1

* every cell takes the same code step through bitdrv
xdrv dr5_n dr4_n dr3_n dr2_n dr1_n dr0_n dr5 dr4 dr3 dr2 dr1 dr0
+ df5_n df4_n df3_n df2_n df1_n df0_n df5 df4 df3 df2 df1 df0
+ qi5_n qi4_n qi3_n qi2_n qi1_n qi0_n qi5 qi4 qi3 qi2 qi1 qi0
+ vdd vdd vdd vdd vdd vdd qq5 qq4 qq3 qq2 qq1 qq0
+ 0 cmp_clk chop_n chop vdd dcc_az vdd qec_az vdd 0 bitdrv
vchop chop_n 0 {vdd}

* DCC path, loading as in the dcc_cell bench
vsrc src 0 pulse({vdd} 0 20p {edge} {edge} {0.5*period-edge} {period})
Npd drive src vdd vdd pmos_lvt nfin=4 l=20n
Nnd drive src 0 0 nmos_lvt nfin=4 l=20n
Cw_drive drive 0 {cwire}
xin drive ck vdd 0 ibuf
xtspc ck vdd 0 gate_load nfin=3
xa ck cka dr5 dr4 dr3 dr2 dr1 dr0 vdd 0 dcc_cell
xb cka ckb df5 df4 df3 df2 df1 df0 vdd 0 dcc_cell
xsp ckb ckt ckc vdd 0 split
xdt ckt vdd 0 gate_load nfin=4
xdc ckc vdd 0 gate_load nfin=4
xfc1 ckc vdd 0 gate_load nfin=12
xfc2 ckc vdd 0 gate_load nfin=12

* The I pair sits behind its own flops on ckt, as in the generator, so its
* edges keep their place against ckt. Ideal half-rate data change while
* ckt is high.
vdi di 0 pulse({vdd} 0 {20p + 0.65*period} {edge} {edge} {period-edge} {2*period})
vdib dib 0 pulse(0 {vdd} {20p + 0.65*period} {edge} {edge} {period-edge} {2*period})
xrf_i ckt di ri vdd 0 rflop
xrf_ib ckt dib rib vdd 0 rflop
xqi ri ei qi5 qi4 qi3 qi2 qi1 qi0 vdd 0 qec_cell
xqib rib eib qi5 qi4 qi3 qi2 qi1 qi0 vdd 0 qec_cell
xoi ei outi vdd 0 obuf
xoib eib outib vdd 0 obuf
Cseri outi 0 20f
Cserib outib 0 20f

* The flops' slaves float at the operating point while ckt is low.
.ic v(xrf_i.slave)={vdd} v(xrf_ib.slave)=0

.save v(vdd) v(ckt) v(outi) v(outib)

.control
let period = 156.25p
let failed = 0
let runs = 0
let d = vector(4)*0
let ends_first = vector(18)*0
let ends_last = vector(18)*0
let exc = vector(6)*0
let lsb = vector(6)*0
let worst = vector(18)*0
let mismatch = 0

* Mode 0 takes the ends with every bit at one moment and no skew, mode 2
* sweeps the steps. Ends index = step*6 + stream, steps 0 to 63, 15 to 16,
* 31 to 32.
foreach mode 0 2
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
          tran 0.5p 1000p 0 1p
          let runs = runs + 1
          let h = v(vdd)[0]/2

          * Edge streams: 0 ckt rise (rise cell), 1 ckt fall (fall cell),
          * 2 outi rise, 3 outi fall, 4 outib rise, 5 outib fall. The first
          * listed edge comes before the earliest retimed update, the last
          * after the latest has settled. The first edge of the QEC streams
          * still carries the flops' start-up state (up to 9.5 ps late on the
          * first outi fall), so QEC excursions up to about 2.5 LSB here are
          * the bench's and not the retiming's. bit_retime.sp leaves those
          * edges out.
          foreach stream 0 1 2 3 4 5
            if $stream = 0
              set node = ckt
              set edge = rise
              set edges = ( 2 3 4 5 )
            end
            if $stream = 1
              set node = ckt
              set edge = fall
              set edges = ( 2 3 4 5 )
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
            if $mode = 0
              let ends_first[si*6 + $stream] = start
              let ends_last[si*6 + $stream] = finish
            end

            * Both ends must match the static codes of the reference run, or
            * an edge list has caught a moving edge.
            if $mode = 2
              let j = si*6 + $stream
              let low_end = (ends_first[j] - start)*($dir eq 0) + (ends_last[j] - start)*($dir eq 1)
              let high_end = (ends_last[j] - finish)*($dir eq 0) + (ends_first[j] - finish)*($dir eq 1)
              let off = (abs(low_end) ge abs(high_end))*abs(low_end) + (abs(low_end) lt abs(high_end))*abs(high_end)
              let off = off/lsb[$stream]
              let mismatch = (mismatch ge off)*mismatch + (mismatch lt off)*off
            end
          end

          * LSB of each stream from the 0 to 63 run, each cell its own
          if $mode = 0
            if si = 0
              foreach stream 0 1 2 3 4 5
                let lsb[$stream] = (ends_last[$stream] - ends_first[$stream])/63
              end
            end
          end

          * worst excursion, index = cell*6 + step*3 + skew class, cells
          * rise, fall and QEC
          if $mode = 2
            let rel = exc/lsb
            let rise_rel = rel[0]
            let fall_rel = rel[1]
            let qec_rel = vecmax(rel[2,5])
            let wi = (si - 1)*3 + sc
            let worst[wi] = (worst[wi] ge rise_rel)*worst[wi] + (worst[wi] lt rise_rel)*rise_rel
            let wi = 6 + (si - 1)*3 + sc
            let worst[wi] = (worst[wi] ge fall_rel)*worst[wi] + (worst[wi] lt fall_rel)*fall_rel
            let wi = 12 + (si - 1)*3 + sc
            let worst[wi] = (worst[wi] ge qec_rel)*worst[wi] + (worst[wi] lt qec_rel)*qec_rel
            echo "case $&code_from to $&code_to skew $sk phase $ph: rise $&rise_rel fall $&fall_rel qec $&qec_rel LSB"
          end
          destroy all
        end
      end
    end
  end
end

* excursions, no skew, 5 ps and 25 ps
let rise_step15_skew0_excursion_lsb = worst[0]
let rise_step15_skew5_excursion_lsb = worst[1]
let rise_step15_skew25_excursion_lsb = worst[2]
let rise_step31_skew0_excursion_lsb = worst[3]
let rise_step31_skew5_excursion_lsb = worst[4]
let rise_step31_skew25_excursion_lsb = worst[5]
let fall_step15_skew0_excursion_lsb = worst[6]
let fall_step15_skew5_excursion_lsb = worst[7]
let fall_step15_skew25_excursion_lsb = worst[8]
let fall_step31_skew0_excursion_lsb = worst[9]
let fall_step31_skew5_excursion_lsb = worst[10]
let fall_step31_skew25_excursion_lsb = worst[11]
let qec_step15_skew0_excursion_lsb = worst[12]
let qec_step15_skew5_excursion_lsb = worst[13]
let qec_step15_skew25_excursion_lsb = worst[14]
let qec_step31_skew0_excursion_lsb = worst[15]
let qec_step31_skew5_excursion_lsb = worst[16]
let qec_step31_skew25_excursion_lsb = worst[17]
let rise_lsb_ps = lsb[0]/1p
let fall_lsb_ps = lsb[1]/1p
let qec_lsb_ps = mean(lsb[2,5])/1p
let bit_retime_excursion_lsb = vecmax(worst)
let bit_retime_failed_measures = failed
let bit_retime_runs = runs
let bit_retime_end_mismatch_lsb = mismatch
print rise_lsb_ps fall_lsb_ps qec_lsb_ps
print rise_step15_skew0_excursion_lsb rise_step15_skew5_excursion_lsb rise_step15_skew25_excursion_lsb
print rise_step31_skew0_excursion_lsb rise_step31_skew5_excursion_lsb rise_step31_skew25_excursion_lsb
print fall_step15_skew0_excursion_lsb fall_step15_skew5_excursion_lsb fall_step15_skew25_excursion_lsb
print fall_step31_skew0_excursion_lsb fall_step31_skew5_excursion_lsb fall_step31_skew25_excursion_lsb
print qec_step15_skew0_excursion_lsb qec_step15_skew5_excursion_lsb qec_step15_skew25_excursion_lsb
print qec_step31_skew0_excursion_lsb qec_step31_skew5_excursion_lsb qec_step31_skew25_excursion_lsb
print bit_retime_excursion_lsb bit_retime_runs bit_retime_failed_measures bit_retime_end_mismatch_lsb
.endc
.end
