.subckt buffer inp inn outp outn vdd gnd
* INPUT FOLLOWERS
* Nx = 2 near 3.3 mA: Nx = 1 compresses at the swing peaks and leaves slow_hot near -5 dBm
xq1p vdd inp e1p gnd npn13G2 Nx=2
xq1n vdd inn e1n gnd npn13G2 Nx=2
* 225 ohm pull-downs
xre1p e1p gnd gnd rppd w=5u l=4.06u
xre1n e1n gnd gnd rppd w=5u l=4.06u

* INTERSTAGE COUPLING
* 0.6 pF against about 25 fF at the output follower's base
xcc1p e1p b2p cap_cmim w=20u l=20u
xcc1n e1n b2n cap_cmim w=20u l=20u
* 1.5 kohm to vdd. At 700 ohm the bias shunted the interstage and cost 0.7 dB of pout at
* slow_hot; more would slow the supply step, since the pair charges through it (0.9 ns).
xrb2p vdd b2p gnd rppd w=1u l=5.5u
xrb2n vdd b2n gnd rppd w=1u l=5.5u
* About 13 kohm of rhigh to gnd puts the output followers' bases at 0.9 vdd, so that their
* collector junctions stay off at the swing's peaks (0.37 V forward at slow_cold with the bases
* on vdd). A divider shared by both sides put its own 0.7 kohm into the supply step's charging
* path and t90 at tt grew from 0.93 to 2.4 ns, and 12 kohm of rppd loaded the interstage with
* its body and moved the band's edges down by 0.13 to 0.36 GHz.
xrd2p b2p gnd gnd rhigh w=0.5u l=4.4u
xrd2n b2n gnd gnd rhigh w=0.5u l=4.4u

* OUTPUT FOLLOWERS
* about 6.5 mA at typical, 1.1 mA per Nx so that the current peaks stay below 3 mA per Nx
xq2p vdd b2p e2p gnd npn13G2 Nx=6
xq2n vdd b2n e2n gnd npn13G2 Nx=6
* 120 ohm pull-downs, sized to sink the 50 ohm load at the trough at slow_cold
xre2p e2p gnd gnd rppd w=20u l=8.96u
xre2n e2n gnd gnd rppd w=20u l=8.96u

* OUTPUT COUPLING
xcop e2p outp cap_cmim w=18u l=18u
xcon e2n outn cap_cmim w=18u l=18u

* ESTIMATED WIRE LOADS
* not devices: cap_cmim bottom plates and routing
cwe1p e1p gnd 2f
cwe1n e1n gnd 2f
cwb2p b2p gnd 2f
cwb2n b2n gnd 2f
cwe2p e2p gnd 4f
cwe2n e2n gnd 4f
.ends buffer
