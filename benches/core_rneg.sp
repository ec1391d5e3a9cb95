ANDOC drawn core: net negative resistance between the bases at 76.5 GHz

.param vdd=1.8 iref=2.25m vtune=0.9 band=0

* SOURCES
* biased as the c1 sweep: bases at 0.99 vdd, as base_bias sets them, through 1 uH chokes
vsupply vdd 0 {vdd}
ireference vdd iref {iref}
vtsource vtune 0 {vtune}
vbandsource bandsource 0 {band*vdd}
rband bandsource band 1k
vbias bias 0 {0.99*vdd}
xvgate vgate vdd 0 varactor_bias

* CORE
xcore basep basen emitp emitn vtune vgate band iref vdd 0 vco_core
lbp bias basep 1u
lbn bias basen 1u
idrive basen basep dc 0 ac 1

* R_NEG
* differential, with the series loss of both 54.21 pH tank inductors (Q = 15 at 77 GHz) added;
* printed as a magnitude, positive while the core still overcomes that loss
* The corner's band is judged; the other band follows under its own name for information.
.control
let rloss = 2 * 2 * 3.14159265 * 77e9 * 54.21e-12 / 15
let band_volts = @vbandsource[dc]
let other_volts = @vsupply[dc] - band_volts
op
ac lin 1 76.5e9 76.5e9
let z = v(basep) - v(basen)
let zre = real(z)
let zim = imag(z)
let rneg = -(zre + rloss)
echo "core_re_ohm = $&zre"
echo "core_im_ohm = $&zim"
echo "rneg_net_ohm = $&rneg"

* OTHER BAND
alter vbandsource dc = $&other_volts
op
ac lin 1 76.5e9 76.5e9
let z = v(basep) - v(basen)
let zre = real(z)
let rneg = -(zre + rloss)
echo "other_band_volts = $&other_volts"
echo "rneg_other_band_ohm = $&rneg"
.endc
.end
