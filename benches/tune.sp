ANDOC tuning curve at nine tuning voltages
.include ../cells/vco.sp

.param vdd=1.8 iref=2.25m

* RUN LENGTH AND STEP
* The count starts once the amplitude and the varactor gates' DC have settled: from the kick the
* two 25-period halves of a count from 2 ns agree within 5 MHz. The amplitude over the 0.2 ns
* before the count must match the count's within amptol.
* The two band-setting points (0.2 and 1.6 V) are counted later, from tlate, and checked against
* a count from tcheck: the HBTs warm up for nanoseconds after the kick, and from 2 ns their counts
* still crept by 8 to 11 MHz against a count from 5.5 ns.
.param maxstep=0.1p tcount=2n count=0.8n amptol=0.03 tlate=4.8n tcheck=5.5n

* BAND CHOICE
* As a PLL's calibration would: counts at 0.2 and 1.6 V in band 0, and band 1 when their mean
* lies above bandsplit (GHz). Band 1 lowers the bottom of the band by about 0.2 GHz and leaves
* its top. Only fast_cold, whose mean lies near 78.5 GHz, needs it, so the split lies about
* halfway between fast_cold and fast_hot (77.1 GHz).
.param bandsplit=77.7

.csparam maxstep={maxstep}
.csparam halfstep={maxstep/2}
.csparam amptol={amptol}
.csparam tcount={tcount}
.csparam trun={tcount+count}
.csparam tlate={tlate}
.csparam tcheck={tcheck}
* The long runs end 50 ps past the check's window: one that ended on it at 6.3 ns stopped with
* timestep too small at its last point, at slow, 27 C and 1.8 V.
.csparam tlong={tcheck+count+50p}
.csparam bandsplit={bandsplit}
.csparam bandhigh={vdd}

* SUPPLY, REFERENCE AND TUNING SOURCES
* iref is a Norton source so that the reference sees a finite source resistance
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
ireference 0 iref {iref}
rreference iref 0 50k
rtune tsource vtune 1k
vband bandsource 0 0
rband bandsource band 1k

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
xdut vtune band iref outp outn vdd 0 vco
rloadp outp 0 50
rloadn outn 0 50

* KICK
* A differential pulse of about 2 fC starts the oscillator. A trrandom seed would keep a
* breakpoint at every sample for the whole run, and each restart of the integrator moves the count.
ikick xdut.basen xdut.basep dc 0 pulse(0 1m 10p 0.5p 0.5p 1.5p)

.control
save v(xdut.basep) v(xdut.basen) v(outp) v(outn) v(vdd) v(xdut.emitp) v(xdut.emitn) v(xdut.xcore.xtail_ep) v(xdut.xcore.xtail_en) i(vsupply) v(iref)
save v(xdut.xbuffer.b2p) v(xdut.xbuffer.b2n)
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
let vbcpeak = vector(9)*0
let tailvbc = vector(9)*0
let followervbc = vector(9)*0
let powers = vector(9)*0
let voxmax = vector(9)*0
let unsettled = 0
let growing = 0
let point = 0
let index = 0
let top = 0
let bottom = 0
let bandpoints = vector(2)*0
let stepshift = vector(2)*0
let early = vector(9)*0
let creep = vector(2)*0
let band_code = 0
let passes = 9
let pass = 0

let band0_top_ghz = 0
let band0_bottom_ghz = 0
let edge = 0
let from = 0
let tend = 0

* RUN ORDER
* The calibration points run first, and again at the end in band 1. Every vector that the loop
* sets is made here, because one first made after an analysis belongs to that analysis's plot.
let order = vector(11) - 1
let order[0] = 0
let order[1] = 8
let order[9] = 0
let order[10] = 8

while pass < passes
  let point = order[pass]
  let vt = vtunes[point]
  alter vtarget dc = $&vt
  let edge = (point = 0) | (point = 8)
  let from = tcount
  let tend = trun
  if edge
    let from = tlate
    let tend = tlong
  end
  tran $&maxstep $&tend 0 $&maxstep

  * FREQUENCY OVER 50 PERIODS
  meas tran tstart when v(xdut.basep)=v(xdut.basen) rise=1 td=$&from
  meas tran tmiddle when v(xdut.basep)=v(xdut.basen) rise=26 td=$&from
  meas tran tstop when v(xdut.basep)=v(xdut.basen) rise=51 td=$&from
  let firsthalf = 25/(tmiddle-tstart)
  let secondhalf = 25/(tstop-tmiddle)
  let freq = 50/(tstop-tstart)
  let settle[point] = abs(firsthalf-secondhalf)/1e6
  if settle[point] > 10
    let unsettled = 1
  end

  * AMPLITUDE BEFORE AND DURING THE COUNT
  let vbdiff = v(xdut.basep)-v(xdut.basen)
  let tearly = from - 0.2n
  meas tran ampearly pp vbdiff from=$&tearly to=$&from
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

  * BASE-COLLECTOR PEAK
  * the collectors of the pair are on vdd
  let vbcp = v(xdut.basep)-v(vdd)
  let vbcn = v(xdut.basen)-v(vdd)
  meas tran vbcpmax max vbcp from=tstart to=tstop
  meas tran vbcnmax max vbcn from=tstart to=tstop
  let vbcpeak[point] = vbcpmax
  if vbcnmax > vbcpmax
    let vbcpeak[point] = vbcnmax
  end

  * SATURATION AT BOTH ENDS OF THE SWING
  * the tail outputs' bases are on iref and their collectors on the emitters; the output
  * followers' collectors are on vdd
  let tailbcp = v(iref)-v(xdut.emitp)
  let tailbcn = v(iref)-v(xdut.emitn)
  let followerbcp = v(xdut.xbuffer.b2p)-v(vdd)
  let followerbcn = v(xdut.xbuffer.b2n)-v(vdd)
  meas tran tailbcpmax max tailbcp from=tstart to=tstop
  meas tran tailbcnmax max tailbcn from=tstart to=tstop
  meas tran followerbcpmax max followerbcp from=tstart to=tstop
  meas tran followerbcnmax max followerbcn from=tstart to=tstop
  let tailvbc[point] = tailbcpmax
  if tailbcnmax > tailbcpmax
    let tailvbc[point] = tailbcnmax
  end
  let followervbc[point] = followerbcpmax
  if followerbcnmax > followerbcpmax
    let followervbc[point] = followerbcnmax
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
  let early[point] = freq/1e9

  * COUNTS FROM TCOUNT AND TCHECK AT THE BAND-SETTING POINTS
  if edge
    meas tran tearlystart when v(xdut.basep)=v(xdut.basen) rise=1 td=$&tcount
    meas tran tearlystop when v(xdut.basep)=v(xdut.basen) rise=51 td=$&tcount
    meas tran tcheckstart when v(xdut.basep)=v(xdut.basen) rise=1 td=$&tcheck
    meas tran tcheckstop when v(xdut.basep)=v(xdut.basen) rise=51 td=$&tcheck
    let early[point] = 50/(tearlystop-tearlystart)/1e9
    let checked = 50/(tcheckstop-tcheckstart)/1e9
    let creep[point/8] = abs(checked - freqs[point])*1e3
    let fearly = early[point]
    let flate = freqs[point]
    echo "band-setting point at $&vt V: f $&fearly GHz from tcount, $&flate GHz from tlate, $&checked GHz from tcheck"
  end

  * BAND FROM THE TWO COUNTS
  if pass = 1
    let band0_top_ghz = freqs[0]
    let band0_bottom_ghz = freqs[8]
    let centre = (freqs[0] + freqs[8])/2
    if centre > bandsplit
      let band_code = 1
      let passes = 11
      alter vband dc = $&bandhigh
    end
  end
  let pass = pass + 1
end

* STEP CONVERGENCE
* The two band-setting points, the highest and the lowest frequency, run again at half the step
* and are compared on their counts from tcount.
let point = 0
repeat 9
  if freqs[point] > freqs[top]
    let top = point
  end
  if freqs[point] < freqs[bottom]
    let bottom = point
  end
  let point = point + 1
end
let bandpoints[0] = top
let bandpoints[1] = bottom

let point = 0
repeat 2
  let index = bandpoints[point]
  let vt = vtunes[index]
  alter vtarget dc = $&vt
  * The rerun keeps the first runs' tstep, which sets the first time step to 1 fs. A first step
  * of 0.5 fs stopped the slow process at 125 C in band 1 with timestep too small, because the
  * epi charge's missing geq term grows as 1/h wherever a base-collector junction conducts.
  tran $&maxstep $&trun 0 $&halfstep
  meas tran tstart when v(xdut.basep)=v(xdut.basen) rise=1 td=$&tcount
  meas tran tstop when v(xdut.basep)=v(xdut.basen) rise=51 td=$&tcount
  let fhalf = 50/(tstop-tstart)/1e9
  let stepshift[point] = abs(fhalf - early[index])*1e3
  echo "half step at vtune $&vt V: f $&fhalf GHz"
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
let top_margin_mhz = fmax_ghz*1000 - 77000
let bottom_margin_mhz = 76000 - fmin_ghz*1000
let band_margin_mhz = bottom_margin_mhz
if top_margin_mhz < band_margin_mhz
  let band_margin_mhz = top_margin_mhz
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
  echo "top_margin_mhz = nan"
  echo "bottom_margin_mhz = nan"
else
  print fmin_ghz fmax_ghz span_ghz band_margin_mhz top_margin_mhz bottom_margin_mhz
end
print band_code band0_top_ghz band0_bottom_ghz
if growing
  echo "pout_dbm = nan"
else
  print pout_dbm
end
print power_mw vce_dc_max_v vce_peak_v tail_vce_min_v cm_ratio_db settle_mhz amp_drift_pct
let varactor_vox_max_v = vecmax(voxmax)
print varactor_vox_max_v
let vbc_peak_v = vecmax(vbcpeak)
let step_convergence_mhz = vecmax(stepshift)
print vbc_peak_v step_convergence_mhz
let tail_vbc_peak_v = vecmax(tailvbc)
let follower_vbc_peak_v = vecmax(followervbc)
print tail_vbc_peak_v follower_vbc_peak_v
let creep_mhz = vecmax(creep)
print creep_mhz
.endc
.end
