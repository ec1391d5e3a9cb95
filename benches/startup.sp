ANDOC start-up after a supply step
.include ../cells/vco.sp

.param vdd=1.8 iref=2.25m step=0 commonseed=0 edge=22.8p tuning=0.9 kick=0 inoise=0 seedstep=1

* SIMULATOR SETTINGS
* Trapezoidal at 50 fs and the default reltol, in place of the frequency benches' gear at 0.1 ps:
* this bench judges amplitudes, not frequency, and at gear and 0.1 ps the supply-step run stops at
* slow_hot with timestep too small in a varactor.
.option method=trap reltol=1e-3

* RUN LENGTHS
* probe: short op-started runs that rank the candidates for the least gain margin
* reference: op-started, settled if its last two windows agree within amptol
* supply step: stopped once the output has passed 90% of its reference and plotrun has passed,
* the span of the datasheet's start-up plot; steprun bounds a run that never gets there
.param proberun=0.5n refrun=1.5n refwindow=0.3n amptol=0.03 steprun=2.5n plotrun=1.5n

* STARTS
* The op-started runs take a 2 ps kick at 10 ps in place of the noise seed, because every seed
* sample is a breakpoint that restarts the integrator. The probe's 0.1 fC starts the tank about
* where the seed does, so a weak point is still growing at the end of the probe, and the
* reference's 2 fC settles sooner.
.param probekick=50u refkick=1m

* The seeds hold the noise density of the 232 ohm tank loss at 77 GHz, allowing for the sinc^2 of
* the sample and hold. The supply-step runs sample every 0.5 ps, because with 1 or 2 ps they stop
* at slow_cold with timestep too small in a tail HBT, 0.34 to 0.43 ns into the run. The
* common-mode run keeps 1 ps, because its peak-to-peak figure moves with the seed's bandwidth.
.param stepnoise=8.5u stepsample=0.5p cmnoise=6u cmsample=1p

.csparam proberun={proberun}
.csparam probestart={proberun-0.1n}
.csparam refrun={refrun}
.csparam refmiddle={refrun-refwindow}
.csparam refstart={refrun-2*refwindow}
.csparam amptol={amptol}
.csparam steprun={steprun}
.csparam plotrun={plotrun}
.csparam edge={edge}
.csparam probekick={probekick}
.csparam refkick={refkick}
.csparam stepnoise={stepnoise}
.csparam stepsample={stepsample}
.csparam cmnoise={cmnoise}
.csparam cmsample={cmsample}

* SUPPLY, REFERENCE AND TUNING SOURCES
* With step = 1 the supply and the reference rise together from zero at 100 ps, 10 to 90% in 50 ps.
* The edges are exponential because a PWL corner on the reference stalls the cold HBTs in ngspice.
vsupply supply 0 exp({vdd*(1-step)} {vdd} 100p {edge} 10n 1)
rsupply supply vdd 0.2
ireference 0 iref exp({iref*(1-step)} {iref} 100p {edge} 10n 1)
rreference iref 0 50k
rtune tsource vtune 1k

* TUNING SOURCE
* In the op-started runs the operating point is solved at vtune = 0 and the tuning voltage ramps in over 50 ps, while
* 1 ohm paths hold vtune and the varactor gates until 150 ps. The RF model's charge states of the
* inverted hv pMOS do not start from the operating point, and the tiny steps that follow stall
* the quasi-saturated tail HBTs at the hot corners. The holds are exactly zero after 341 ps, and
* the supply-step runs, which start from zero, need none.
btsource tsource 0 v = {tuning}*({step} > 0.5 ? 1 : min(time/50p, 1))
btune tsource vtune i = v(tsource,vtune)*0.5*(1-tanh((time-150p)/10p))*(1-{step})
bholdap xdut.xcore.xvaractor_gap 0 i = v(xdut.xcore.xvaractor_gap)*0.5*(1-tanh((time-150p)/10p))*(1-{step})
bholdan xdut.xcore.xvaractor_gan 0 i = v(xdut.xcore.xvaractor_gan)*0.5*(1-tanh((time-150p)/10p))*(1-{step})
bholdbp xdut.xcore.xvaractor_gbp xdut.vgate i = v(xdut.xcore.xvaractor_gbp,xdut.vgate)*0.5*(1-tanh((time-150p)/10p))*(1-{step})
bholdbn xdut.xcore.xvaractor_gbn xdut.vgate i = v(xdut.xcore.xvaractor_gbn,xdut.vgate)*0.5*(1-tanh((time-150p)/10p))*(1-{step})

* BAND
* band 0, where the band pin rests at power-up until the PLL's calibration count sets it
vband bsource 0 0
rband bsource band 1k

* DUT AND LOADS
xdut vtune band iref outp outn vdd 0 vco
rloadp outp 0 50
rloadn outn 0 50

* OUTPUT SENSE
* differential output as a node, because a stop condition takes no expression
bsense outdiff 0 v = v(outp)-v(outn)

* NOISE SEED AND KICK
* With commonseed = 1 the n base takes a copy of the p base's current, a pure common-mode seed.
* The copy is an F source because VCCS copies of a trrandom voltage stall ngspice at the stop time.
inoisep 0 seedp dc 0 trrandom(2 {seedstep} 0 {inoise} 0)
vsensep seedp xdut.basep 0
inoisen 0 xdut.basen dc 0 trrandom(2 {seedstep} 0 {inoise*(1-commonseed)} 0)
fcommon 0 xdut.basen vsensep {commonseed}
ikick xdut.basen xdut.basep dc 0 pulse(0 {kick} 10p 0.5p 0.5p 1.5p)

* COMMON-MODE TIE
* In the common-mode case the bases are tied, so that the differential mode, which numerical
* asymmetry alone can start at fast_cold, cannot fill the common mode with its second harmonic.
* The tie carries no current in a purely common-mode state.
rtie xdut.basep xdut.basen {commonseed > 0.5 ? 1m : 1T}

.control
save v(xdut.basep) v(xdut.basen) v(outp) v(outn) v(outdiff)

* Vectors made before the first run live in the constant plot and outlast every reset.
let vt = 0
let candidates = vector(4)*0.175 + 1.075
let weakest = candidates[0]
let lowest = 1e3
let tunings = vector(2)*0 + 0.9
let settled = vector(2)*0
let cmpp = vector(2)*0
let cmfund = vector(2)*0
let startups = vector(2)*0
let unsettled = 0
let missed = 0
let point = 0
let stepgrid = vector(1500)*1p

* LEAST GAIN MARGIN
* The weakest tuning voltage moves with the corner, so the deck ranks the grid
* points above 0.9 V by the base amplitude that a short op-started run reaches. A weak point is
* still growing there and a strong one has settled lower, so both read low. Below 0.9 V the
* varactor is depleted, where its Q is highest.
alterparam kick=$&probekick
repeat 4
  let vt = candidates[point]
  alterparam tuning=$&vt
  reset
  tran 0.05p $&proberun 0 0.05p
  let vbdm = v(xdut.basep)-v(xdut.basen)
  meas tran probepp pp vbdm from=$&probestart to=$&proberun
  echo "probe at $&vt V: base amplitude $&probepp V pp"
  if probepp < lowest
    let lowest = probepp
    let weakest = vt
  end
  let point = point + 1
end
let tunings[1] = weakest

* SETTLED AMPLITUDE
* from the operating point with the supply on, where the HBTs are already at their temperature
alterparam kick=$&refkick
let point = 0
repeat 2
  let vt = tunings[point]
  alterparam tuning=$&vt
  reset
  tran 0.05p $&refrun 0 0.05p
  let vout = v(outp)-v(outn)
  let vbcm = (v(xdut.basep)+v(xdut.basen))/2
  let vbdm = v(xdut.basep)-v(xdut.basen)
  meas tran earlier max vout from=$&refstart to=$&refmiddle
  meas tran later max vout from=$&refmiddle to=$&refrun
  let change = abs(later/earlier - 1)
  if change > amptol
    let unsettled = 1
  end
  let settled[point] = later
  let percent = change*100
  echo "reference at $&vt V: $&later V, $&percent % over the last window"

  * COMMON MODE AGAINST DIFFERENTIAL MODE
  meas tran cmwindow pp vbcm from=$&refmiddle to=$&refrun
  meas tran dmwindow pp vbdm from=$&refmiddle to=$&refrun
  let cmpp[point] = 20*log10(cmwindow/dmwindow)
  meas tran cmfirst when v(xdut.basep)=v(xdut.basen) rise=1 td=$&refmiddle
  meas tran cmlast when v(xdut.basep)=v(xdut.basen) rise=11 td=$&refmiddle
  let omegat = 2*pi*10/(cmlast-cmfirst)*time
  let cmcos = vbcm*cos(omegat)
  let cmsin = vbcm*sin(omegat)
  let dmcos = vbdm*cos(omegat)
  let dmsin = vbdm*sin(omegat)
  meas tran cmcosint integ cmcos from=cmfirst to=cmlast
  meas tran cmsinint integ cmsin from=cmfirst to=cmlast
  meas tran dmcosint integ dmcos from=cmfirst to=cmlast
  meas tran dmsinint integ dmsin from=cmfirst to=cmlast
  let cmfund[point] = 10*log10((cmcosint^2+cmsinint^2)/(dmcosint^2+dmsinint^2))
  let point = point + 1
end

* SUPPLY STEP
* the supply edge passes 50% at 100 ps + edge ln 2
alterparam step=1
alterparam kick=0
alterparam inoise=$&stepnoise
alterparam seedstep=$&stepsample
let point = 0
repeat 2
  let vt = tunings[point]
  alterparam tuning=$&vt
  reset
  * A met stop ends the run with "Too many iterations without convergence" in the log, which
  * here means only that the stop came before steprun.
  let stoplevel = 0.9*settled[point]
  stop when v(outdiff) > $&stoplevel when time > $&plotrun
  tran 0.05p $&steprun 0 0.05p
  * delete clears the saves with the stop, so they are given again
  delete all
  save v(xdut.basep) v(xdut.basen) v(outp) v(outn) v(outdiff)
  let vout = v(outp)-v(outn)
  let target = 0.9*settled[point]
  let t90 = 0
  meas tran t90 when vout=target rise=1
  if t90 = 0
    let missed = 1
  end
  let startups[point] = (t90-100e-12-edge*ln(2))*1e9
  let s = startups[point]
  echo "start-up at $&vt V: $&s ns"

  * BASE WAVEFORM
  let vbdm = v(xdut.basep)-v(xdut.basen)
  if point = 0
    set nominalplot = $curplot
  else
    set weakestplot = $curplot
  end
  let point = point + 1
end

* The waveforms are interpolated onto a 1 ps grid in a plot of their own, because wrdata writes
* every vector against the scale of its plot.
set stepplot = $curplot
setplot new
let steptime = const.stepgrid
setscale steptime
let vbdm_nominal = interpolate({$nominalplot}.vbdm)
let vbdm_weakest = interpolate({$weakestplot}.vbdm)
set wr_singlescale
set wr_vecnames
wrdata supply_step.txt vbdm_nominal vbdm_weakest
setplot $stepplot

* COMMON-MODE SEED ONLY
* the common mode must not grow; an unstable one would fill the base swing within a few hundred ps
alterparam step=0
alterparam tuning=0.9
alterparam commonseed=1
alterparam inoise=$&cmnoise
alterparam seedstep=$&cmsample
reset
tran 0.05p 0.6n 0 0.05p
let vbcm = (v(xdut.basep)+v(xdut.basen))/2
let vbdm = v(xdut.basep)-v(xdut.basen)
meas tran cmearly pp vbcm from=0.15n to=0.3n
meas tran cmlate pp vbcm from=0.45n to=0.6n
meas tran dmlate pp vbdm from=0.45n to=0.6n
let growth = 20*log10(cmlate/cmearly)
let cmseed = cmlate*1e3
let dmseed = dmlate*1e3

* FIGURES
* t90 has no value unless both references settled and both runs reached 90% of them
let t90_ns = vecmax(startups)
let cm_pp_ratio_db = vecmax(cmpp)
let cm_fund_ratio_db = vecmax(cmfund)
echo "weakest_v = $&weakest"
if unsettled | missed
  echo "t90_ns = nan"
else
  echo "t90_ns = $&t90_ns"
end
echo "cm_pp_ratio_db = $&cm_pp_ratio_db"
echo "cm_fund_ratio_db = $&cm_fund_ratio_db"
echo "cm_seed_growth_db = $&growth"
echo "cm_seed_pp_mv = $&cmseed"
echo "dm_seed_pp_mv = $&dmseed"
.endc
.end
