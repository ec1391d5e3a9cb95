ANDOC tuning curve at nine tuning voltages
.include ../cells/vco.sp

.param vdd=1.8 iref=2.25m inoise=19u

* RUN LENGTH
* The amplitude has settled by tamp, and the count starts five gate time constants later.
* gatetau is the slowest varactor gate at slow_hot, so that one run length serves every corner.
.param tamp=2n gatetau=0.7n count=0.8n amptol=0.03

.csparam amptol={amptol}
.csparam tamp={tamp}
.csparam tcount={tamp+5*gatetau}
.csparam trun={tamp+5*gatetau+count}

* SUPPLY, REFERENCE AND TUNING SOURCES
* iref is a Norton source so that the reference sees a finite source resistance
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
ireference 0 iref {iref}
rreference iref 0 50k
rtune tsource vtune 1k

* TUNING SOURCE
* The operating point is solved at vtune = 0 and the tuning voltage ramps in over 50 ps, while
* 1 ohm paths hold vtune and the varactor gates until 150 ps. The RF model's charge states of the
* inverted hv pMOS do not start from the operating point, and the tiny steps that follow stall
* the quasi-saturated tail HBTs at the hot corners. The holds are exactly zero after 341 ps.
vtarget target 0 0.2
btsource tsource 0 v = v(target)*min(time/50p, 1)
btune tsource vtune i = v(tsource,vtune)*0.5*(1-tanh((time-150p)/10p))
bholdap xdut.xcore.xvaractor_gap 0 i = v(xdut.xcore.xvaractor_gap)*0.5*(1-tanh((time-150p)/10p))
bholdan xdut.xcore.xvaractor_gan 0 i = v(xdut.xcore.xvaractor_gan)*0.5*(1-tanh((time-150p)/10p))
bholdbp xdut.xcore.xvaractor_gbp xdut.vgate i = v(xdut.xcore.xvaractor_gbp,xdut.vgate)*0.5*(1-tanh((time-150p)/10p))
bholdbn xdut.xcore.xvaractor_gbn xdut.vgate i = v(xdut.xcore.xvaractor_gbn,xdut.vgate)*0.5*(1-tanh((time-150p)/10p))

* DUT AND LOADS
xdut vtune iref outp outn vdd 0 vco
rloadp outp 0 50
rloadn outn 0 50

* NOISE SEED
* ngspice devices are silent in transient, so seeded base currents stand in for thermal noise
* inoise is the thermal noise of the tank loss seen at one base (232 ohm at tt), sampled every 0.1 ps
* The seed fades out at 1 ns, so that the count sees the settled oscillator and not the seed.
inoisep 0 seedp dc 0 trrandom(2 0.1p 0 {inoise} 0)
vsensep seedp 0 0
inoisen 0 seedn dc 0 trrandom(2 0.1p 0 {inoise} 0)
vsensen seedn 0 0
bseedp 0 xdut.basep i = i(vsensep)*0.5*(1-tanh((time-1n)/20p))
bseedn 0 xdut.basen i = i(vsensen)*0.5*(1-tanh((time-1n)/20p))

.control
save v(xdut.basep) v(xdut.basen) v(outp) v(outn) v(vdd) v(xdut.emitp) v(xdut.emitn) v(xdut.xcore.xtail_ep) v(xdut.xcore.xtail_en) i(vsupply) v(iref)
save v(vtune) v(xdut.xcore.xvaractor_gap) v(xdut.xcore.xvaractor_gan) v(xdut.xcore.xvaractor_gbp) v(xdut.xcore.xvaractor_gbn)

let vtunes = vector(9)*0.175 + 0.2
let freqs = vector(9)*0
let pouts = vector(9)*0
let settle = vector(9)*0
let drift = vector(9)*0
let cmratio = vector(9)*0
let vcedc = vector(9)*0
let vcepeak = vector(9)*0
let tailvce = vector(9)*0
let powers = vector(9)*0
let voxmax = vector(9)*0
let unsettled = 0
let growing = 0
let point = 0


repeat 9
  let vt = vtunes[point]
  alter vtarget dc = $&vt
  tran 0.05p $&trun 0 0.05p

  * FREQUENCY OVER 50 PERIODS AFTER THE GATE WAIT
  meas tran tstart when v(xdut.basep)=v(xdut.basen) rise=1 td=$&tcount
  meas tran tmiddle when v(xdut.basep)=v(xdut.basen) rise=26 td=$&tcount
  meas tran tstop when v(xdut.basep)=v(xdut.basen) rise=51 td=$&tcount
  let firsthalf = 25/(tmiddle-tstart)
  let secondhalf = 25/(tstop-tmiddle)
  let freq = 50/(tstop-tstart)
  let settle[point] = abs(firsthalf-secondhalf)/1e6
  if settle[point] > 10
    let unsettled = 1
  end

  * AMPLITUDE AT TAMP AGAINST THE COUNT
  * The count is five gate time constants after tamp only if the amplitude had settled by then.
  let vbdiff = v(xdut.basep)-v(xdut.basen)
  let tearly = tamp - 0.2n
  meas tran ampearly pp vbdiff from=$&tearly to=$&tamp
  meas tran ampcount pp vbdiff from=tstart to=tstop
  let drift[point] = abs(ampcount/ampearly - 1)*100
  if drift[point] > amptol*100
    let growing = 1
  end

  * FUNDAMENTALS
  let omegat = 2*pi*freq*time
  let vdiff = v(outp)-v(outn)
  let vdcos = vdiff*cos(omegat)
  let vdsin = vdiff*sin(omegat)
  let vbcm = (v(xdut.basep)+v(xdut.basen))/2
  let bdcos = vbdiff*cos(omegat)
  let bdsin = vbdiff*sin(omegat)
  let bccos = vbcm*cos(omegat)
  let bcsin = vbcm*sin(omegat)
  meas tran odcos integ vdcos from=tstart to=tstop
  meas tran odsin integ vdsin from=tstart to=tstop
  meas tran obdcos integ bdcos from=tstart to=tstop
  meas tran obdsin integ bdsin from=tstart to=tstop
  meas tran obccos integ bccos from=tstart to=tstop
  meas tran obcsin integ bcsin from=tstart to=tstop
  let window = tstop-tstart
  let vout = 2*sqrt(odcos^2+odsin^2)/window
  let vbase = 2*sqrt(obdcos^2+obdsin^2)/window
  let vcommon = 2*sqrt(obccos^2+obcsin^2)/window
  let pouts[point] = 10*log10(vout^2/(2*100)/1e-3)
  let cmratio[point] = 20*log10(vcommon/vbase)

  * PAIR AND TAIL HEADROOM
  let vcep = v(vdd)-v(xdut.emitp)
  let vcen = v(vdd)-v(xdut.emitn)
  let tailp = v(xdut.emitp)-v(xdut.xcore.xtail_ep)
  let tailn = v(xdut.emitn)-v(xdut.xcore.xtail_en)
  meas tran vcepavg avg vcep from=tstart to=tstop
  meas tran vcenavg avg vcen from=tstart to=tstop
  meas tran vcepmax max vcep from=tstart to=tstop
  meas tran vcenmax max vcen from=tstart to=tstop
  meas tran tailpmin min tailp from=tstart to=tstop
  meas tran tailnmin min tailn from=tstart to=tstop
  let vcedc[point] = vcepavg
  if vcenavg > vcepavg
    let vcedc[point] = vcenavg
  end
  let vcepeak[point] = vcepmax
  if vcenmax > vcepmax
    let vcepeak[point] = vcenmax
  end
  let tailvce[point] = tailpmin
  if tailnmin < tailpmin
    let tailvce[point] = tailnmin
  end

  * VARACTOR OXIDE
  * The oxide sees the channel at vtune in inversion and the well at vdd in depletion.
  foreach gate gap gan gbp gbn
    let gatetune = abs(v(xdut.xcore.xvaractor_$gate)-v(vtune))
    let gatewell = abs(v(xdut.xcore.xvaractor_$gate)-v(vdd))
    meas tran oxtune max gatetune from=tstart to=tstop
    meas tran oxwell max gatewell from=tstart to=tstop
    if oxtune > voxmax[point]
      let voxmax[point] = oxtune
    end
    if oxwell > voxmax[point]
      let voxmax[point] = oxwell
    end
  end

  * SUPPLY POWER
  * the reference current counts as drawn from vdd
  meas tran isupply avg i(vsupply) from=tstart to=tstop
  meas tran vsupplied avg v(vdd) from=tstart to=tstop
  let powers[point] = (-isupply*vsupplied + @ireference[dc]*vsupplied)*1e3

  let freqs[point] = freq/1e9
  let point = point + 1
end

* TABLE
let point = 0
repeat 9
  let vt = vtunes[point]
  let f = freqs[point]
  let p = pouts[point]
  let d = drift[point]
  echo "vtune $&vt V  f $&f GHz  pout $&p dBm  amplitude drift $&d %"
  let point = point + 1
end

let fmin_ghz = vecmin(freqs)
let fmax_ghz = vecmax(freqs)
let span_ghz = fmax_ghz - fmin_ghz
let band_margin_mhz = 76000 - fmin_ghz*1000
if fmax_ghz*1000 - 77000 < band_margin_mhz
  let band_margin_mhz = fmax_ghz*1000 - 77000
end
let pout_dbm = vecmin(pouts)
let power_mw = vecmax(powers)
let vce_dc_max_v = vecmax(vcedc)
let vce_peak_v = vecmax(vcepeak)
let tail_vce_min_v = vecmin(tailvce)
let cm_ratio_db = vecmax(cmratio)
let settle_mhz = vecmax(settle)
let amp_drift_pct = vecmax(drift)

* An unsettled count or a still moving amplitude leaves the band figures without a value,
* and settle_mhz or amp_drift_pct says why. pout needs the settled amplitude alone.
if unsettled | growing
  echo "fmin_ghz = nan"
  echo "fmax_ghz = nan"
  echo "span_ghz = nan"
  echo "band_margin_mhz = nan"
else
  print fmin_ghz fmax_ghz span_ghz band_margin_mhz
end
if growing
  echo "pout_dbm = nan"
else
  print pout_dbm
end
print power_mw vce_dc_max_v vce_peak_v tail_vce_min_v cm_ratio_db settle_mhz amp_drift_pct
let varactor_vox_max_v = vecmax(voxmax)
print varactor_vox_max_v
.endc
.end
