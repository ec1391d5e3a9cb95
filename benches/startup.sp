ANDOC start-up after a supply step
.include ../cells/vco.sp

.param vdd=1.8 iref=2.25m inoise=19u step=0 commonseed=0 edge=22.8p

* SUPPLY, REFERENCE AND TUNING SOURCES
* With step = 1 the supply and the reference rise together from zero at 100 ps, 10 to 90% in 50 ps.
* The edges are exponential because a PWL corner on the reference stalls the cold HBTs in ngspice.
vsupply supply 0 exp({vdd*(1-step)} {vdd} 100p {edge} 10n 1)
rsupply supply vdd 0.2
ireference 0 iref exp({iref*(1-step)} {iref} 100p {edge} 10n 1)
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
* With commonseed = 1 the n base takes a copy of the p base's current, a pure common-mode seed.
* The copy is an F source because VCCS copies of a trrandom voltage stall ngspice at the stop time.
inoisep 0 seedp dc 0 trrandom(2 0.1p 0 {inoise} 0)
vsensep seedp xdut.basep 0
inoisen 0 xdut.basen dc 0 trrandom(2 0.1p 0 {inoise*(1-commonseed)} 0)
fcommon 0 xdut.basen vsensep {commonseed}

* COMMON-MODE TIE
* In the common-mode case the bases are tied, so that the differential mode, which numerical
* asymmetry alone can start at fast_cold, cannot fill the common mode with its second harmonic.
* The tie carries no current in a purely common-mode state.
rtie xdut.basep xdut.basen {commonseed > 0.5 ? 1m : 1T}

.control
save v(xdut.basep) v(xdut.basen) v(outp) v(outn)

* SETTLED AMPLITUDE
* from the operating point with the supply on, where the HBTs are already at their temperature
tran 0.05p 2.3n 0 0.05p
let vout = v(outp)-v(outn)
let vbcm = (v(xdut.basep)+v(xdut.basen))/2
let vbdm = v(xdut.basep)-v(xdut.basen)
meas tran settled max vout from=1.5n to=2.3n
meas tran cmpp pp vbcm from=1.5n to=2.3n
meas tran dmpp pp vbdm from=1.5n to=2.3n
let cmratio = 20*log10(cmpp/dmpp)
set settledamplitude = $&settled
set cmratio = $&cmratio

* SUPPLY STEP
alterparam step=1
reset
tran 0.05p 3n 0 0.05p
let vout = v(outp)-v(outn)
let target = 0.9*$settledamplitude
meas tran t90 when vout=target rise=1
* the supply edge passes 50% at 100 ps + edge ln 2
let startup = (t90-100e-12-22.8e-12*ln(2))*1e9
set startup = $&startup

* COMMON-MODE SEED ONLY
* the common mode must not grow; an unstable one would fill the base swing within a few hundred ps
alterparam step=0
alterparam commonseed=1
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

echo "t90_ns = $startup"
echo "cm_pp_ratio_db = $cmratio"
echo "cm_seed_growth_db = $&growth"
echo "cm_seed_pp_mv = $&cmseed"
echo "dm_seed_pp_mv = $&dmseed"
.endc
.end
