* sacomp bench: offset, trim step and range, decision time, auto-zero tie
.include corner.spice
.include cells/sacomp.sp

.param vin=0 vcm={vdd/2} az=0 rsrc=337k csrc=1.6f prior=0
.param b6=0 b5=0 b4=0 b3=0 b2=0 b1=0 b0=0

vdd vdd 0 {vdd}

* 100 MHz comparator clock, 15 ps edges behind an inverter, rising at 0.3 ns
vck ckin 0 pulse({vdd} 0 0.3n 15p 15p 5n 10n)
Npck clk ckin vdd vdd pmos_lvt nfin=4 l=20n
Nnck clk ckin 0 0 nmos_lvt nfin=4 l=20n
Cw_clk clk 0 {cwire}

* Differential input around mid-rail behind the last section of a detector.
* The comparator's own kickback pulls both inputs down while it decides, so the
* section's capacitor sets the input common mode it decides at.
vinp sp 0 {vcm+vin/2}
vinn sn 0 {vcm-vin/2}
Rinp sp inp {rsrc}
Rinn sn inn {rsrc}
Cinp inp 0 {csrc*cscale}
Cinn inn 0 {csrc*cscale}

* auto-zero and trim bits from the logic, each behind an inverter of about
* the drive of the kit's x1 cells
.subckt logic_out in out vdd vss
Np out in vdd vdd pmos_lvt nfin=2 l=20n
Nn out in vss vss nmos_lvt nfin=2 l=20n
Cw_out out vss {cwire}
.ends logic_out
vaz azn 0 {(1-az)*vdd}
vt6 t6n 0 {(1-b6)*vdd}
vt5 t5n 0 {(1-b5)*vdd}
vt4 t4n 0 {(1-b4)*vdd}
vt3 t3n 0 {(1-b3)*vdd}
vt2 t2n 0 {(1-b2)*vdd}
vt1 t1n 0 {(1-b1)*vdd}
vt0 t0n 0 {(1-b0)*vdd}
xaz azn az vdd 0 logic_out
xt6 t6n t6 vdd 0 logic_out
xt5 t5n t5 vdd 0 logic_out
xt4 t4n t4 vdd 0 logic_out
xt3 t3n t3 vdd 0 logic_out
xt2 t2n t2 vdd 0 logic_out
xt1 t1n t1 vdd 0 logic_out
xt0 t0n t0 vdd 0 logic_out

xcmp clk inp inn az t6 t5 t4 t3 t2 t1 t0 dec vdd 0 sacomp

* logic input on dec
Npl decl dec vdd vdd pmos_lvt nfin=2 l=20n
Nnl decl dec 0 0 nmos_lvt nfin=2 l=20n
Cw_decl decl 0 {cwire}

* The latch keeps its last decision through precharge. Every run has one
* firing, and the latch is preset to prior before it.
vpre0 pre0 0 pwl(0 {(1-prior)*vdd} 0.15n {(1-prior)*vdd} 0.17n 0)
vpre1 pre1 0 pwl(0 {(1-prior)*vdd} 0.15n {(1-prior)*vdd} 0.17n {vdd})
Npre0 dec pre0 0 0 nmos_lvt nfin=4 l=20n
Npre1 dec pre1 vdd vdd pmos_lvt nfin=4 l=20n

.control
* every vector lives in the const plot, so the runs below do not hide it
setplot const
let nentry = 25
let trims = vector(nentry)
let source = vector(nentry)
let trip = vector(nentry)
let steps = vector(16)
let delay = vector(2)
let azvin = vector(2)
let aznull = vector(2)
let failed = 0
let sacomp_offset_mv = 0
let sacomp_trim_step_mv = 0
let sacomp_trim_range_neg_mv = 0
let sacomp_trim_range_pos_mv = 0
let sacomp_trim_range_mv = 0
let sacomp_trim_min_step_mv = 0
let sacomp_trim_max_step_mv = 0
let sacomp_dcc_trim_step_mv = 0
let sacomp_dcc_trim_range_mv = 0
let sacomp_trim_step_stiff_mv = 0
let sacomp_decision_ps = 0
let sacomp_az_null_trim = 0
let sacomp_az_expected_trim = 0
let sacomp_az_shift_codes = 0

* Source 0 is the QEC detector's last section (337k, 1.6 fF), source 1 the
* DCC detector's (170k, 3 fF), source 2 a stiff source. Source 0 steps across
* every carry of bits 3 to 6.
let trims[0] = -64
let source[0] = 0
let trims[1] = -33
let source[1] = 0
let trims[2] = -32
let source[2] = 0
let trims[3] = -17
let source[3] = 0
let trims[4] = -16
let source[4] = 0
let trims[5] = -9
let source[5] = 0
let trims[6] = -8
let source[6] = 0
let trims[7] = -1
let source[7] = 0
let trims[8] = 0
let source[8] = 0
let trims[9] = 1
let source[9] = 0
let trims[10] = 7
let source[10] = 0
let trims[11] = 8
let source[11] = 0
let trims[12] = 15
let source[12] = 0
let trims[13] = 16
let source[13] = 0
let trims[14] = 31
let source[14] = 0
let trims[15] = 32
let source[15] = 0
let trims[16] = 63
let source[16] = 0
let trims[17] = -64
let source[17] = 1
let trims[18] = -1
let source[18] = 1
let trims[19] = 0
let source[19] = 1
let trims[20] = 1
let source[20] = 1
let trims[21] = 63
let source[21] = 1
let trims[22] = -1
let source[22] = 2
let trims[23] = 0
let source[23] = 2
let trims[24] = 1
let source[24] = 2

* trip point in differential input for each entry, by bisection
let k = 0
while k lt nentry
  if source[k] = 0
    alterparam rsrc = 337k
    alterparam csrc = 1.6f
  end
  if source[k] = 1
    alterparam rsrc = 170k
    alterparam csrc = 3f
  end
  if source[k] = 2
    alterparam rsrc = 1
    alterparam csrc = 1e-21
  end
  let code = trims[k] + 128*(trims[k] lt 0)
  let bit = 6
  while bit ge 0
    let value = floor(code/(2^bit)) - 2*floor(code/(2^(bit+1)))
    alterparam b$&bit = $&value
    let bit = bit - 1
  end
  let low = -0.2
  let high = 0.2
  let step = 0
  while step lt 13
    let mid = (low + high)/2
    alterparam vin = $&mid
    reset
    save v(dec) v(vdd)
    tran 1p 0.7n 0 1p
    let half = v(vdd)[0]/2
    let vdec = -1
    meas tran vdec find v(dec) at=0.65n
    if vdec lt 0
      let failed = failed + 1
    end
    if vdec gt half
      let high = mid
    else
      let low = mid
    end
    let step = step + 1
  end
  let trip[k] = (low + high)/2
  let k = k + 1
end

* a positive trim lowers the trip point, by a step per code
let k = 0
while k lt 16
  let steps[k] = (trip[k] - trip[k+1])/(trims[k+1] - trims[k])/1m
  let k = k + 1
end
let sacomp_offset_mv = -trip[8]/1m
let sacomp_trim_step_mv = (trip[7] - trip[9])/2m
let sacomp_trim_range_neg_mv = (trip[0] - trip[8])/1m
let sacomp_trim_range_pos_mv = (trip[8] - trip[16])/1m
let sacomp_trim_range_mv = (sacomp_trim_range_neg_mv le sacomp_trim_range_pos_mv)*sacomp_trim_range_neg_mv + (sacomp_trim_range_neg_mv gt sacomp_trim_range_pos_mv)*sacomp_trim_range_pos_mv
let sacomp_trim_min_step_mv = vecmin(steps)
let sacomp_trim_max_step_mv = vecmax(steps)
let sacomp_dcc_trim_step_mv = (trip[18] - trip[20])/2m
let dcc_neg = (trip[17] - trip[19])/1m
let dcc_pos = (trip[19] - trip[21])/1m
let sacomp_dcc_trim_range_mv = (dcc_neg le dcc_pos)*dcc_neg + (dcc_neg gt dcc_pos)*dcc_pos
let sacomp_trim_step_stiff_mv = (trip[22] - trip[24])/2m
let trip_mv = trip/1m
print trims source trip_mv
print steps

* decision time at trim 0 with 1 mV overdrive, either way, from the other state
alterparam rsrc = 337k
alterparam csrc = 1.6f
alterparam b6 = 0
alterparam b5 = 0
alterparam b4 = 0
alterparam b3 = 0
alterparam b2 = 0
alterparam b1 = 0
alterparam b0 = 0
let k = 0
while k lt 2
  let over = trip[8] + (1 - 2*k)*1m
  alterparam vin = $&over
  alterparam prior = $&k
  reset
  save v(dec) v(clk) v(vdd)
  tran 0.5p 0.7n 0 1p
  let half = v(vdd)[0]/2
  let tck = -1
  let tdec = -1
  meas tran tck when v(clk)=$&half rise=1
  if k = 0
    meas tran tdec when v(dec)=$&half rise=1
  else
    meas tran tdec when v(dec)=$&half fall=1
  end
  if tck lt 0 or tdec lt 0
    let failed = failed + 1
  end
  let delay[k] = (tdec - tck)/1p
  let k = k + 1
end
alterparam prior = 0
let sacomp_decision_ps = (delay[0] ge delay[1])*delay[0] + (delay[0] lt delay[1])*delay[1]

* auto-zero: with the inputs tied, the decision must reverse at the same trim
* whatever difference the detector holds behind its output resistance
alterparam az = 1
let azvin[0] = -0.02
let azvin[1] = 0.02
let k = 0
while k lt 2
  let vk = azvin[k]
  alterparam vin = $&vk
  let low = -64
  let high = 63
  while high - low gt 1
    let mid = floor((low + high)/2)
    let code = mid + 128*(mid lt 0)
    let bit = 6
    while bit ge 0
      let value = floor(code/(2^bit)) - 2*floor(code/(2^(bit+1)))
      alterparam b$&bit = $&value
      let bit = bit - 1
    end
    reset
    save v(dec) v(vdd)
    tran 1p 0.7n 0 1p
    let half = v(vdd)[0]/2
    let vdec = -1
    meas tran vdec find v(dec) at=0.65n
    if vdec lt 0
      let failed = failed + 1
    end
    if vdec gt half
      let high = mid
    else
      let low = mid
    end
  end
  let aznull[k] = high
  let k = k + 1
end
let sacomp_az_null_trim = aznull[1]
let sacomp_az_shift_codes = abs(aznull[1] - aznull[0])
let sacomp_az_expected_trim = floor(trip[8]/(sacomp_trim_step_mv*1m)) + 1

echo "sacomp_offset_mv = $&sacomp_offset_mv"
echo "sacomp_trim_step_mv = $&sacomp_trim_step_mv"
echo "sacomp_trim_range_mv = $&sacomp_trim_range_mv"
echo "sacomp_trim_range_neg_mv = $&sacomp_trim_range_neg_mv"
echo "sacomp_trim_range_pos_mv = $&sacomp_trim_range_pos_mv"
echo "sacomp_trim_min_step_mv = $&sacomp_trim_min_step_mv"
echo "sacomp_trim_max_step_mv = $&sacomp_trim_max_step_mv"
echo "sacomp_dcc_trim_step_mv = $&sacomp_dcc_trim_step_mv"
echo "sacomp_dcc_trim_range_mv = $&sacomp_dcc_trim_range_mv"
echo "sacomp_trim_step_stiff_mv = $&sacomp_trim_step_stiff_mv"
echo "sacomp_decision_ps = $&sacomp_decision_ps"
echo "sacomp_az_null_trim = $&sacomp_az_null_trim"
echo "sacomp_az_expected_trim = $&sacomp_az_expected_trim"
echo "sacomp_az_shift_codes = $&sacomp_az_shift_codes"
echo "sacomp_failed_meas = $&failed"
.endc
.end
