ANDOC operating point of the pair and the tail
.include ../cells/vco.sp

.param vdd=1.8 iref=2.25m

* SUPPLY, REFERENCE AND TUNING SOURCES
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
ireference 0 iref {iref}
rreference iref 0 50k
vtsource tsource 0 0.9
rtune tsource vtune 1k
* band 0; the late gates in band 1 are checked after the first operating point
vband bandsource 0 0
rband bandsource band 1k
.csparam bandhigh={vdd}

* DUT AND LOADS
xdut vtune band iref outp outn vdd 0 vco
rloadp outp 0 50
rloadn outn 0 50

.control
* The tail's DC Vce must hold the tune bench's 0.2 V trough limit plus the emitter swing.
op
let tailp = v(xdut.emitp)-v(xdut.xcore.xtail_ep)
let tailn = v(xdut.emitn)-v(xdut.xcore.xtail_en)
let tail_vce_dc_min_v = tailp
if tailn < tailp
  let tail_vce_dc_min_v = tailn
end

* LATE VARACTOR GATES
* the gate farther from the 0.2 V design value is the one judged
let gatep = v(xdut.xcore.xvaractor_gbp)
let gaten = v(xdut.xcore.xvaractor_gbn)
let late_gate_dc_v = gatep
if abs(gaten-0.2) > abs(gatep-0.2)
  let late_gate_dc_v = gaten
end

let vbias_v = v(xdut.vbias)
let base_bias_ratio = v(xdut.vbias)/v(vdd)
let emitter_v = v(xdut.emitp)
let pair_vce_dc_v = v(vdd)-v(xdut.emitp)
print vbias_v base_bias_ratio emitter_v pair_vce_dc_v tail_vce_dc_min_v late_gate_dc_v

* LATE GATES IN BAND 1
* band high opens the divider, so the late gates must sit at gnd
alter vband dc = $&bandhigh
op
let late_gate_band1_v = v(xdut.xcore.xvaractor_gbp)
if v(xdut.xcore.xvaractor_gbn) > late_gate_band1_v
  let late_gate_band1_v = v(xdut.xcore.xvaractor_gbn)
end
print late_gate_band1_v
.endc
.end
