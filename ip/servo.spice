* servo: gm-C integrator with current injection into the virtual grounds
.subckt servo vdd vss outp outn inp inn ib

* bias from ib (10 uA)
* L = 8 so that the mirrors follow within 2 %
xnb0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=112 l=8 nf=16 ad=16.24 as=18.27 pd=116.6 ps=131.2
* 2.5 uA into the PMOS reference
xnb1 pbias ib vss vss sky130_fd_pr__nfet_01v8 w=28 l=8 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
* PMOS reference, half a unit of xpsa and xpsb
xpb0 pbias pbias sp0 vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
* 220 kOhm, the 0.55 V drop of xrsra and xrsrb
xrb0 vdd sp0 vss sky130_fd_pr__res_high_po w=0.5 l=336.7
* Gm2's tail and its PMOS sources share one reference, which keeps the
* common-mode part of the injected current small
xpb1 nd pbias sp1 vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xrb1 vdd sp1 vss sky130_fd_pr__res_high_po w=0.5 l=336.7
* Gm2 tail reference, 2.5 uA
xnd nd nd snd vss sky130_fd_pr__nfet_01v8 w=14 l=2 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
* 17.9 kOhm (74 times xrnt), 45 mV against the mismatch of xnd
xrnd snd vss vss sky130_fd_pr__res_high_po w=1 l=53.9
* 30 kHz filter on the tail gate, 1 MOhm and 5 pF of gate
xrfn nd ndf vss sky130_fd_pr__res_high_po w=0.35 l=1072.9
xcfn vss ndf vss vss sky130_fd_pr__nfet_01v8_lvt w=84 l=8 nf=12 ad=12.18 as=14.21 pd=87.48 ps=102.1
* 30 kHz filter on the gate of the PMOS sources
xrfp pbias pbf vss sky130_fd_pr__res_high_po w=0.35 l=1072.9
xcfp vdd pbf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=84 l=8 nf=12 ad=12.18 as=14.21 pd=87.48 ps=102.1
* 0.5 uA for the cascode bias, set by its own 1 MOhm
xpcb ncg pbias spc vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
xrcb vdd spc vss sky130_fd_pr__res_high_po w=0.35 l=1072.9

* input attenuator, 150k-200k-150k
* gm1 sees 0.4 of the differential output, so its pair swings only 80 mV
* and cascodes fit at 1.62 V. The ladder loads the outputs with 0.5 MOhm.
xra1 outp tp vss sky130_fd_pr__res_high_po w=1 l=460
xrm1 tp cm vss sky130_fd_pr__res_high_po w=1 l=306.2
xrm2 cm tn vss sky130_fd_pr__res_high_po w=1 l=306.2
xra2 outn tn vss sky130_fd_pr__res_high_po w=1 l=460

* gm1: degenerated NMOS pair, cascoded PMOS mirror load
* 3.2 to 3.7 uA, 896 um2 for matching (0.26 mV sigma at the pair)
xg1a na tp sa vss sky130_fd_pr__nfet_01v8_lvt w=224 l=4 nf=32 ad=32.48 as=34.51 pd=233.3 ps=247.9
xg1b nb tn sb vss sky130_fd_pr__nfet_01v8_lvt w=224 l=4 nf=32 ad=32.48 as=34.51 pd=233.3 ps=247.9
* 42.4 kOhm a side, linear to 0.28 V at the pair (0.7 V at the outputs)
xrsa sa vb vss sky130_fd_pr__res_high_po w=2 l=259.6
xrsb sb vb vss sky130_fd_pr__res_high_po w=2 l=259.6
* tail, 6.9 to 7.8 uA with the cascode bias; a transistor because the
* sources sit only 0.18 V up at ss, -40 C
xt1 vb ib vss vss sky130_fd_pr__nfet_01v8 w=88.2 l=8 nf=18 ad=12.79 as=14.21 pd=93.42 ps=103.8
* NMOS cascodes, shielding the pair from the swing of vo1
xc1a xa ncg na vss sky130_fd_pr__nfet_01v8_lvt w=56 l=2 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9
xc1b vo1 ncg nb vss sky130_fd_pr__nfet_01v8_lvt w=56 l=2 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9
* cascode bias, 0.5 uA at the cascodes' density
xcb ncg ncg nq vss sky130_fd_pr__nfet_01v8_lvt w=14 l=2 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
* 660 kOhm, so that the pair keeps 0.17 to 0.19 V whatever vb does
xrsh nq vb vss sky130_fd_pr__res_high_po w=0.5 l=1012.3
* PMOS mirror, 896 um2; its mismatch sets most of the offset
xl1a pa2 xa pa1 vdd sky130_fd_pr__pfet_01v8_lvt w=112 l=8 nf=16 ad=16.24 as=18.27 pd=116.6 ps=131.2
xl1b pb2 xa pb1 vdd sky130_fd_pr__pfet_01v8_lvt w=112 l=8 nf=16 ad=16.24 as=18.27 pd=116.6 ps=131.2
* 48.3 kOhm, 0.16 V, the most that vint's range allows at 1.62 V
xrpa vdd pa1 vss sky130_fd_pr__res_high_po w=2 l=295.8
xrpb vdd pb1 vss sky130_fd_pr__res_high_po w=2 l=295.8
* self-biased cascode, W/L four times xl1a, leaving the mirror 0.12 V
xlca xa xa pa2 pa2 sky130_fd_pr__pfet_01v8_lvt w=224 l=4 nf=32 ad=32.48 as=34.51 pd=233.3 ps=247.9
xlcb vo1 xa pb2 pb2 sky130_fd_pr__pfet_01v8_lvt w=224 l=4 nf=32 ad=32.48 as=34.51 pd=233.3 ps=247.9

* integrator
* 100 kOhm and 20 pF on vo1 keep gm1's noise at 1 MHz off Cint
xrx vo1 vint vss sky130_fd_pr__res_high_po w=0.5 l=152.5
* 11.7 pF to vdd and 8.3 pF to vss, split as vref's divider so that vo1
* follows vref at power-up
xcx1 vdd vo1 sky130_fd_pr__cap_mim_m3_1 w=76.5 l=76.5
xcx2 vo1 vss sky130_fd_pr__cap_mim_m3_1 w=64.4 l=64.4
* Cint, 30 pF, returned to vref so that vint powers up near its operating point
xcint vint vref sky130_fd_pr__cap_mim_m3_1 w=122 l=122

* reference, 0.585 vdd, the middle of gm1's output range
xrv1 vdd vref vss sky130_fd_pr__res_high_po w=1 l=764.2
xrv2 vref vss vss sky130_fd_pr__res_high_po w=1 l=1077.8
* 30 pF of gate, split as the divider, for 3.6 nV/rtHz at 1 MHz
xcf1 vdd vref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=280 l=8 nf=40 ad=40.6 as=42.63 pd=291.6 ps=306.2
xcf2 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=196 l=8 nf=28 ad=28.42 as=30.45 pd=204.1 ps=218.7

* Gm2: degenerated NMOS pair sinking from inp and inn
* NMOS rather than PMOS, so that its gates sit near 1 V, inside vint's range
* 85 uA, weak inversion, steering 160/10 uA within 0.3 V
xg2a inp vint ga vss sky130_fd_pr__nfet_01v8_lvt w=420 l=1 nf=60 ad=60.9 as=62.93 pd=437.4 ps=452
xg2b inn vref gb vss sky130_fd_pr__nfet_01v8_lvt w=420 l=1 nf=60 ad=60.9 as=62.93 pd=437.4 ps=452
* 1.4 kOhm for 0.25 mS, the most that fits under inp at 1.62 V
xr2a ga t vss sky130_fd_pr__res_high_po w=4 l=16.0
xr2b gb t vss sky130_fd_pr__res_high_po w=4 l=16.0
* one 170 uA tail, so that its noise is common mode
xnt t ndf st vss sky130_fd_pr__nfet_01v8 w=1036 l=2 nf=148 ad=150.2 as=152.2 pd=1079 ps=1094
* 242 Ohm, 40 mV, all the headroom at 1.62 V allows
xrnt st vss vss sky130_fd_pr__res_high_po w=8 l=4.7
* 86 to 94 uA into each input
xpsa inp pbf ra vdd sky130_fd_pr__pfet_01v8_lvt w=126 l=1 nf=18 ad=18.27 as=20.3 pd=131.2 ps=145.8
xpsb inn pbf rb vdd sky130_fd_pr__pfet_01v8_lvt w=126 l=1 nf=18 ad=18.27 as=20.3 pd=131.2 ps=145.8
* 6.1 kOhm, 0.55 V, so that the sources add little beyond the resistors' noise
xrsra vdd ra vss sky130_fd_pr__res_high_po w=8.2 l=152.5
xrsrb vdd rb vss sky130_fd_pr__res_high_po w=8.2 l=152.5

* estimated wire loads: the ports' runs to the core and the inner nets
cw_outp outp vss 15f
cw_outn outn vss 15f
cw_inp inp vss 15f
cw_inn inn vss 15f
cw_tp tp vss 5f
cw_tn tn vss 5f
cw_na na vss 5f
cw_nb nb vss 5f
cw_ga ga vss 10f
cw_gb gb vss 10f
cw_t t vss 10f
.ends servo
