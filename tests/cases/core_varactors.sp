* varactor segments of a core in the form of Magic's extraction, with the fingers joined
.subckt vco_core basep basen emitp emitn vtune vgate iref vdd gnd
Xfingers1 vtune xvaractor_gbn vtune vdd sg13_hv_pmos w=10u l=0.4u ng=10 m=2 rfmode=1 pre_layout=0
Xfingers2 vtune xvaractor_gan vtune vdd sg13_hv_pmos w=10u l=0.4u ng=10 m=4 rfmode=1 pre_layout=0
Xfingers3 vtune xvaractor_gap vtune vdd sg13_hv_pmos w=10u l=0.4u ng=10 m=4 rfmode=1 pre_layout=0
X5 emitn xvaractor_gan cap_cmim l=11u w=11u
Xfingers4 vtune xvaractor_gbp vtune vdd sg13_hv_pmos w=10u l=0.4u ng=10 m=2 rfmode=1 pre_layout=0
X19 emitp xvaractor_gap cap_cmim l=11u w=11u
X47 xvaractor_gbn vgate gnd rppd l=8.2u w=1u
X55 xvaractor_gap gnd gnd rppd l=5.9u w=1u
X83 emitp xvaractor_gbp cap_cmim l=8.5u w=8.5u
X89 basep emitp cap_cmim l=9u w=9u
X98 xvaractor_gbp vgate gnd rppd l=8.2u w=1u
X120 emitn xvaractor_gbn cap_cmim l=8.5u w=8.5u
X121 xvaractor_gan gnd gnd rppd l=5.9u w=1u
C1 emitp gnd 4.2f
.ends vco_core
