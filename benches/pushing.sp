ANDOC supply pushing at 0.9 V tuning
.include ../cells/vco.sp

.param vdd=1.8 iref=2.25m inoise=19u

* SUPPLY, REFERENCE AND TUNING SOURCES
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
ireference 0 iref {iref}
rreference iref 0 50k
vtsource tsource 0 0.9
rtune tsource vtune 1k
vbsource bsource 0 0
rband bsource band 1k

* DUT AND LOADS
xdut vtune band iref outp outn vdd 0 vco
rloadp outp 0 50
rloadn outn 0 50

* NOISE SEED
* The seed fades out at 1 ns, so that the count sees the settled oscillator and not the seed.
inoisep 0 seedp dc 0 trrandom(2 0.1p 0 {inoise} 0)
vsensep seedp 0 0
inoisen 0 seedn dc 0 trrandom(2 0.1p 0 {inoise} 0)
vsensen seedn 0 0
bseedp 0 xdut.basep i = i(vsensep)*0.5*(1-tanh((time-1n)/20p))
bseedn 0 xdut.basen i = i(vsensen)*0.5*(1-tanh((time-1n)/20p))

.control
save v(xdut.basep) v(xdut.basen)
let nominal = @vsupply[dc]
let supplies = vector(2)*0.1*nominal + 0.95*nominal
let freqs = vector(2)*0
let point = 0

* FREQUENCY AT 5% BELOW AND ABOVE THE NOMINAL SUPPLY
repeat 2
  let supply = supplies[point]
  alter vsupply dc = $&supply
  tran 0.05p 3n 0 0.05p
  meas tran tstart when v(xdut.basep)=v(xdut.basen) rise=1 td=2.2n
  meas tran tstop when v(xdut.basep)=v(xdut.basen) rise=51 td=2.2n
  let freqs[point] = 50/(tstop-tstart)
  let point = point + 1
end

let flow_ghz = freqs[0]/1e9
let fhigh_ghz = freqs[1]/1e9
let pushing_mhz_per_v = abs(freqs[1]-freqs[0])/(supplies[1]-supplies[0])/1e6
print flow_ghz fhigh_ghz pushing_mhz_per_v
.endc
.end
