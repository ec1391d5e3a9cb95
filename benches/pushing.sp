ANDOC supply pushing at 0.9 V tuning
.include ../cells/vco.sp

.param vdd=1.8 iref=2.25m

* RUN LENGTH AND STEP
* as in the tune bench: the count starts once the amplitude and the varactor gates' DC have settled
.param maxstep=0.1p tcount=2n count=0.8n amptol=0.03

.csparam maxstep={maxstep}
.csparam amptol={amptol}
.csparam tcount={tcount}
.csparam trun={tcount+count}

* BAND CHOICE
* as in the tune bench: counts at 0.2 and 1.6 V in band 0 at the nominal supply, and band 1 when
* their mean lies above bandsplit (GHz); the supply then moves with the band held
.param bandsplit=77.7
.csparam bandsplit={bandsplit}
.csparam bandhigh={vdd}

* SUPPLY, REFERENCE AND TUNING SOURCES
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
vtarget target 0 0.9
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
* as in the tune bench: a differential pulse that ends, so that no breakpoint follows start-up
ikick xdut.basen xdut.basep dc 0 pulse(0 1m 10p 0.5p 0.5p 1.5p)

.control
save v(xdut.basep) v(xdut.basen)
let nominal = @vsupply[dc]
let supplies = vector(2)*0.1*nominal + 0.95*nominal
let freqs = vector(2)*0
let settle = vector(2)*0
let drift = vector(2)*0
let unsettled = 0
let point = 0
let calibration = vector(2)*0
let band_code = 0

* BAND FROM TWO COUNTS
repeat 2
  let vt = 0.2 + point*1.4
  alter vtarget dc = $&vt
  tran $&maxstep $&trun 0 $&maxstep
  meas tran tstart when v(xdut.basep)=v(xdut.basen) rise=1 td=$&tcount
  meas tran tstop when v(xdut.basep)=v(xdut.basen) rise=51 td=$&tcount
  let calibration[point] = 50/(tstop-tstart)/1e9
  let point = point + 1
end
if mean(calibration) > bandsplit
  let band_code = 1
  alter vband dc = $&bandhigh
end
alter vtarget dc = 0.9
let point = 0

* FREQUENCY AT 5% BELOW AND ABOVE THE NOMINAL SUPPLY
repeat 2
  let supply = supplies[point]
  alter vsupply dc = $&supply
  tran $&maxstep $&trun 0 $&maxstep
  meas tran tstart when v(xdut.basep)=v(xdut.basen) rise=1 td=$&tcount
  meas tran tmiddle when v(xdut.basep)=v(xdut.basen) rise=26 td=$&tcount
  meas tran tstop when v(xdut.basep)=v(xdut.basen) rise=51 td=$&tcount
  let freqs[point] = 50/(tstop-tstart)
  let settle[point] = abs(25/(tmiddle-tstart) - 25/(tstop-tmiddle))/1e6
  let vbdiff = v(xdut.basep)-v(xdut.basen)
  let tearly = tcount - 0.2n
  meas tran ampearly pp vbdiff from=$&tearly to=$&tcount
  meas tran ampcount pp vbdiff from=tstart to=tstop
  let drift[point] = abs(ampcount/ampearly - 1)*100
  if settle[point] > 10 | drift[point] > amptol*100
    let unsettled = 1
  end
  let point = point + 1
end

let flow_ghz = freqs[0]/1e9
let fhigh_ghz = freqs[1]/1e9
let settle_mhz = vecmax(settle)
let amp_drift_pct = vecmax(drift)
let pushing_mhz_per_v = abs(freqs[1]-freqs[0])/(supplies[1]-supplies[0])/1e6
print band_code flow_ghz fhigh_ghz settle_mhz amp_drift_pct
* an unsettled count leaves pushing without a value, and settle_mhz or amp_drift_pct says why
if unsettled
  echo "pushing_mhz_per_v = nan"
else
  print pushing_mhz_per_v
end
.endc
.end
