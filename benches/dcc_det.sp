* dcc_det bench: gain, sampled ripple and settling, loaded by sacomp
.include corner.spice
.include cells/dcc_det.sp
.include cells/sacomp.sp

.param period=156.25p edge=12p dutya=0.48 dutyb=0.52 tstep=12n

* equivalent gate load of a clocked stage
.subckt gate_load in vdd vss nfin=2
Np out in vdd vdd pmos_lvt nfin={nfin} l=20n
Nn out in vss vss nmos_lvt nfin={nfin} l=20n
Cw_out out vss {cwire}
.ends gate_load

vdd vdd 0 {vdd}

* ckt high for duty x period and ckc its complement, duty switched from dutya
* to dutyb at tstep, each clock behind an inverter
vsat sat 0 pulse({vdd} 0 20p {edge} {edge} {dutya*period-edge} {period})
vsbt sbt 0 pulse({vdd} 0 20p {edge} {edge} {dutyb*period-edge} {period})
vsac sac 0 pulse({vdd} 0 {20p+dutya*period} {edge} {edge} {(1-dutya)*period-edge} {period})
vsbc sbc 0 pulse({vdd} 0 {20p+dutyb*period} {edge} {edge} {(1-dutyb)*period-edge} {period})
Bsrct srct 0 V = time < {tstep} ? v(sat) : v(sbt)
Bsrcc srcc 0 V = time < {tstep} ? v(sac) : v(sbc)
Npdt ckt srct vdd vdd pmos_lvt nfin=8 l=20n
Nndt ckt srct 0 0 nmos_lvt nfin=8 l=20n
Npdc ckc srcc vdd vdd pmos_lvt nfin=8 l=20n
Nndc ckc srcc 0 0 nmos_lvt nfin=8 l=20n
Cw_ckt ckt 0 {cwire}
Cw_ckc ckc 0 {cwire}

* div2 and two rflops on each clock
xdt ckt vdd 0 gate_load nfin=4
xft1 ckt vdd 0 gate_load nfin=12
xft2 ckt vdd 0 gate_load nfin=12
xdc ckc vdd 0 gate_load nfin=4
xfc1 ckc vdd 0 gate_load nfin=12
xfc2 ckc vdd 0 gate_load nfin=12

xdet ckt ckc avp avn vdd 0 dcc_det

* comparator at trim 0, clocked at 100 MHz through an inverter, first firing
* at 2.5 ns and every 10 ns after
vck ckin 0 pulse({vdd} 0 2.5n 15p 15p 5n 10n)
Npck clk ckin vdd vdd pmos_lvt nfin=4 l=20n
Nnck clk ckin 0 0 nmos_lvt nfin=4 l=20n
Cw_clk clk 0 {cwire}
xcmp clk avp avn 0 0 0 0 0 0 0 0 dec vdd 0 sacomp
xdec dec vdd 0 gate_load nfin=2

* start the ladders near mid-rail
.ic v(xdet.p1)=0.34 v(xdet.p2)=0.34 v(avp)=0.34 v(xdet.n1)=0.34 v(xdet.n2)=0.34 v(avn)=0.34

.control
setplot const
let failed = 0
let mean = vector(3)
let error_ps = vector(3)
let dcc_det_gain_mv_per_ps = 0
let dcc_det_offset_mv = 0
let dcc_det_ripple_mv = 0
let dcc_det_ripple_sampled_mv = 0
let dcc_det_settle_ns = 0
let dcc_det_step_left = 0
let dcc_det_lsb_mv = 0
let dcc_det_cm_mv = 0

* run 1: 6.4 GHz, 48 % to 52 % at 12 ns
save v(avp) v(avn) v(ckt) v(ckc) v(vdd)
tran 0.5p 26n 0 1p
let vd = v(avp) - v(avn)
let half = v(vdd)[0]/2
let per = 156.25p
let k = 0
while k lt 2
  let tend = 11.9n + k*14n
  let tbeg = tend - 4*per
  let m = 10
  let r1 = -1
  let f1 = -1
  let r2 = -1
  let f2 = -1
  meas tran m avg vd from=$&tbeg to=$&tend
  meas tran r1 when v(ckt)=$&half rise=1 td=$&tbeg
  meas tran f1 when v(ckt)=$&half fall=1 td=$&r1
  meas tran r2 when v(ckc)=$&half rise=1 td=$&tbeg
  meas tran f2 when v(ckc)=$&half fall=1 td=$&r2
  if r1 lt 0 or f1 lt 0 or r2 lt 0 or f2 lt 0 or m gt 5
    let failed = failed + 1
  end
  let mean[k] = m
  let error_ps[k] = ((f1 - r1) - (f2 - r2))/2p
  let k = k + 1
end
let dcc_det_gain_mv_per_ps = (mean[1] - mean[0])/(error_ps[1] - error_ps[0])/1m
let dcc_det_lsb_mv = 0.22*dcc_det_gain_mv_per_ps

* settling of the one-period average after the step, to one LSB at 0.22 ps,
* up to the firing at 22.5 ns whose kickback would read as unsettled
let nsample = 66
let sample = vector(nsample)
let k = 0
while k lt nsample
  let tbeg = 12n + k*per
  let tend = tbeg + per
  let m = 10
  meas tran m avg vd from=$&tbeg to=$&tend
  if m gt 5
    let failed = failed + 1
  end
  let sample[k] = m
  let k = k + 1
end
let last = -1
let k = 0
while k lt nsample
  if abs(sample[k] - mean[1])/1m gt dcc_det_lsb_mv
    let last = k
  end
  let k = k + 1
end
let dcc_det_settle_ns = (last + 1)*per/1n
let k5 = floor(5n/per)
let dcc_det_step_left = (mean[1] - sample[k5])/(mean[1] - mean[0])

* run 2: 6.4 GHz at 50 %, the detector's own offset
alterparam dutya = 0.5
alterparam dutyb = 0.5
reset
save v(avp) v(avn) v(ckt) v(ckc) v(vdd)
tran 0.5p 12n 0 1p
let vd = v(avp) - v(avn)
let half = v(vdd)[0]/2
let per = 156.25p
let tend = 11.9n
let tbeg = tend - 4*per
let m = 10
let r1 = -1
let f1 = -1
let r2 = -1
let f2 = -1
meas tran m avg vd from=$&tbeg to=$&tend
meas tran r1 when v(ckt)=$&half rise=1 td=$&tbeg
meas tran f1 when v(ckt)=$&half fall=1 td=$&r1
meas tran r2 when v(ckc)=$&half rise=1 td=$&tbeg
meas tran f2 when v(ckc)=$&half fall=1 td=$&r2
if r1 lt 0 or f1 lt 0 or r2 lt 0 or f2 lt 0 or m gt 5
  let failed = failed + 1
end
let mean[2] = m
let vc = (v(avp) + v(avn))/2
let cm = 10
meas tran cm avg vc from=$&tbeg to=$&tend
if cm gt 5
  let failed = failed + 1
end
let dcc_det_cm_mv = cm/1m
let error_ps[2] = ((f1 - r1) - (f2 - r2))/2p
let dcc_det_offset_mv = mean[2]/1m - dcc_det_gain_mv_per_ps*error_ps[2]

* run 3: 4.8 GHz at 50 %, ripple over the input period before the firing at 12.5 ns
alterparam period = 208.333p
reset
save v(avp) v(avn) v(vdd)
tran 0.5p 12.5n 0 1p
let vd = v(avp) - v(avn)
let per = 208.333p
let tend = 12.49n
let tbeg = tend - per
let vmax = 10
let vmin = 10
let vavg = 10
meas tran vmax max vd from=$&tbeg to=$&tend
meas tran vmin min vd from=$&tbeg to=$&tend
meas tran vavg avg vd from=$&tbeg to=$&tend
if vmax gt 5 or vmin gt 5 or vavg gt 5
  let failed = failed + 1
end
let dcc_det_ripple_mv = (vmax - vmin)/1m
let dcc_det_ripple_sampled_mv = ((vmax - vavg) gt (vavg - vmin))*(vmax - vavg)/1m + ((vmax - vavg) le (vavg - vmin))*(vavg - vmin)/1m

let mean_mv = mean/1m
print error_ps mean_mv
echo "dcc_det_gain_mv_per_ps = $&dcc_det_gain_mv_per_ps"
echo "dcc_det_offset_mv = $&dcc_det_offset_mv"
echo "dcc_det_cm_mv = $&dcc_det_cm_mv"
echo "dcc_det_lsb_mv = $&dcc_det_lsb_mv"
echo "dcc_det_settle_ns = $&dcc_det_settle_ns"
echo "dcc_det_step_left = $&dcc_det_step_left"
echo "dcc_det_ripple_mv = $&dcc_det_ripple_mv"
echo "dcc_det_ripple_sampled_mv = $&dcc_det_ripple_sampled_mv"
echo "dcc_det_failed_meas = $&failed"
.endc
.end
