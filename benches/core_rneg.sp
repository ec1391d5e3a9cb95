ANDOC drawn core: net negative resistance between the bases at 76.5 GHz

.param vdd=1.8 iref=2.25m vtune=0.9 band=0

* SOURCES
* biased as the c1 sweep: bases at 0.99 vdd, as base_bias sets them, through 1 uH chokes
vsupply vdd 0 {vdd}
ireference vdd iref {iref}
vtsource vtune 0 {vtune}
vbias bias 0 {0.99*vdd}
* the band that the tune bench's count chooses at the corner, from the corner's params
vband band 0 {band*vdd}
xvgate vgate band vdd 0 varactor_bias

* CORE
xcore basep basen emitp emitn vtune vgate iref vdd 0 vco_core
lbp bias basep 1u
lbn bias basen 1u
idrive basen basep dc 0 ac 1

* R_NEG
* differential, with the series loss of both 54.12 pH tank inductors (Q = 15 at 77 GHz) added;
* printed as a magnitude, positive while the core still overcomes that loss
.control
op
ac lin 1 76.5e9 76.5e9
let z = v(basep) - v(basen)
let zre = real(z)
let zim = imag(z)
let rloss = 2 * 2 * 3.14159265 * 77e9 * 54.12e-12 / 15
let rneg = -(zre + rloss)
echo "core_re_ohm = $&zre"
echo "core_im_ohm = $&zim"
echo "rneg_net_ohm = $&rneg"
.endc
.end
