startup: whole filter from a supply ramp, judged on its sections' levels, current and a small tone
.include ../ip/ifp_buf.sp
.include ../ip/ifp_bias.sp
.include ../ip/ifp_section.sp
.include ../ip/ifpass.sp

.param vdd=1.8
.param ramp=1u

* supply and references
* Each ramped source carries its final value as its DC value, so that the operating point used as
* the reference below is the one that tran and the other benches start from.
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vrefsrc refsrc 0 dc 0.9 pwl(0 0 {ramp} 0.9)
rref refsrc vref 1k
iref vdd iref 10u

* input: idle at 0.9 V through the driver's resistance, with a small tone added late
vsig sig 0 dc 0.9 ac 1 pwl(0 0 {ramp} 0.9)
vtone tone sig dc 0 sin(0 0 20e6 0)
rd tone vin 290

* nominal code 26
vt1 hi 0 dc {vdd} pwl(0 0 {ramp} {vdd})
rt0 0 trim0 1k
rt1 hi trim1 1k
rt2 0 trim2 1k
rt3 hi trim3 1k
rt4 hi trim4 1k
rt5 0 trim5 1k

xdut vdd 0 vin vout vref iref trim0 trim1 trim2 trim3 trim4 trim5 ifpass

* load
vload ld 0 dc 0.9 pwl(0 0 {ramp} 0.9)
rload vout ld 20k
cload vout 0 1p

.control
set num_threads=1
save vout xdut.x1 xdut.y1 xdut.vcm1 xdut.x2 xdut.y2 xdut.vcm2 vdd#branch

* reference state: the operating point and its response, where every other bench starts
op
let iop = -vdd#branch
set idle_current = "$&iop"
ac lin 51 10e6 35e6
meas ac gac_db max vdb(vout)
meas ac ftone max_at vdb(vout)
set gac_db = "$&gac_db"
set ftone = "$&ftone"

* times from the end of the ramp
* The state is read 14 us after the ramp, which the buffers' vbp filter (3.4 us at tt, more when
* cold) needs to bring the supply current within a few percent of its final value. The tone then
* runs 1.6 us.
let ramp_points = @vdd[pwl]
let tramp = ramp_points[2]
let tread = tramp + 14u
let tstop = tread + 1.6u
set tramp = "$&tramp"
set tread = "$&tread"
set tstop = "$&tstop"
alter @vtone[sin] = [ 0 10m $ftone $tread ]
* KLU for the transient only. Under KLU the operating point moves the AC peak at ff_hot from 26 to
* 25.5 MHz, and the tone's figure by 0.7 dB with it.
option klu
tran 0.5n $tstop 0 2n uic

* every measure starts at a value that none can take, so that one that fails is seen
let tlast = -1
let vhold = -1
let vend = -1
let x1 = -1
let y1 = -1
let vcm1 = -1
let x2 = -1
let y2 = -1
let vcm2 = -1
let iend = 1

let tfrom = $tread - 0.5u
let error = abs(v(vout) - 0.9)
meas tran tlast when error=0.03 cross=last from=0 to=$tread
meas tran vhold find v(vout) at=$tread
meas tran vend avg v(vout) from=$&tfrom to=$tread
meas tran x1 avg v(xdut.x1) from=$&tfrom to=$tread
meas tran y1 avg v(xdut.y1) from=$&tfrom to=$tread
meas tran vcm1 avg v(xdut.vcm1) from=$&tfrom to=$tread
meas tran x2 avg v(xdut.x2) from=$&tfrom to=$tread
meas tran y2 avg v(xdut.y2) from=$&tfrom to=$tread
meas tran vcm2 avg v(xdut.vcm2) from=$&tfrom to=$tread
meas tran iend avg vdd#branch from=$&tfrom to=$tread
let missing = (vhold lt 0) + (vend lt 0) + (x1 lt 0) + (y1 lt 0) + (vcm1 lt 0)
let missing = missing + (x2 lt 0) + (y2 lt 0) + (vcm2 lt 0) + (iend gt 0)
print missing
set missing = "$&missing"

* figures, printed only when every measure ran
if missing = 0
  * settling is seen only up to the read time, so an output still outside 30 mV there is unsettled
  if (tlast ge 0) and (abs(vhold - 0.9) < 0.03)
    let settle_us = 1e6*(tlast - $tramp)
    if settle_us < 0
      let settle_us = 0
    end
    print settle_us
  else
    echo "startup: the output is still outside 30 mV of 0.9 V when the state is read"
  end
  let level_err_mv = 1000*(x1 - vcm1)
  print level_err_mv
  let level_err_mv = 1000*(y1 - vcm1)
  print level_err_mv
  let level_err_mv = 1000*(x2 - vcm2)
  print level_err_mv
  let level_err_mv = 1000*(y2 - vcm2)
  print level_err_mv
  let vout_err_mv = 1000*(vend - 0.9)
  print vout_err_mv
  let idd_ma = -1000*iend
  let idd_err_pct = 100*(-iend/$idle_current - 1)
  print idd_err_pct idd_ma
else
  echo "startup: some measures found nothing"
end

* tone: the fundamental over whole periods after 1.2 us, against the reference's gain at its frequency
let tfour = $tread + 1.2u
let tend = tfour + floor(0.4u*$ftone)/$ftone
set tfour = "$&tfour"
set tend = "$&tend"
linearize vout
let inside = (time ge $tfour)*(time lt $tend)
let phase = 2*pi*$ftone*time
* The window's ends fall between samples, so the level is taken out first, or it leaks into the tone.
let tone_ac = v(vout) - mean(inside*v(vout))/mean(inside)
let tone_c = mean(inside*tone_ac*cos(phase))/mean(inside)
let tone_s = mean(inside*tone_ac*sin(phase))/mean(inside)
let tone_db = 20*log10(2*sqrt(tone_c^2 + tone_s^2)/10m)
if $missing = 0
  let tone_err_db = tone_db - $gac_db
  let ftone_mhz = 1e-6*$ftone
  print tone_err_db tone_db ftone_mhz
end
.endc
.end
