* cmfb: resistive sensing, PMOS error pair onto the OTA's sinks
.subckt cmfb vdd vss outp outn vcm cmc ib

* sense network, 48 kOhm a side in four segments
xrs1_1 outp s1_1 vss sky130_fd_pr__res_high_po w=0.69 l=24.43
xrs1_2 s1_1 s1_2 vss sky130_fd_pr__res_high_po w=0.69 l=24.43
xrs1_3 s1_2 s1_3 vss sky130_fd_pr__res_high_po w=0.69 l=24.43
xrs1_4 s1_3 sense vss sky130_fd_pr__res_high_po w=0.69 l=24.43
xrs2_1 outn s2_1 vss sky130_fd_pr__res_high_po w=0.69 l=24.43
xrs2_2 s2_1 s2_2 vss sky130_fd_pr__res_high_po w=0.69 l=24.43
xrs2_3 s2_2 s2_3 vss sky130_fd_pr__res_high_po w=0.69 l=24.43
xrs2_4 s2_3 sense vss sky130_fd_pr__res_high_po w=0.69 l=24.43
* feed-forward, 0.5 pF each, well above the error pair's 0.1 pF of gate so
* that the sense node adds no lag near the crossover
xcs1 outp sense sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcs2 outn sense sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* bias from ib (10 uA)
xmb ib ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbp pb ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* weak inversion, so that the tail keeps about 0.1 V at ss, 1.62 V, -40 C
xmpb pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* tail, 100 uA
xmt tail pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=1 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2

* error pair, lvt PMOS in weak inversion for headroom at ss, 1.62 V, -40 C.
* It works with sense at 0 V, when it steers the whole tail onto cmc.
xm1 cmc sense tail vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xm2 dv vcm tail vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* cmc takes the sense side less 0.7 of the vcm side: 15 uA nominal and 100 uA
* from a cold start, so that the OTA's sinks (3.3x) overpower its loads
* even while its input pair is still off
xmd cmc cmc vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
xmv dv dv vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
xmk cmc dv vss vss sky130_fd_pr__nfet_01v8 w=14 l=1 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32
.ends cmfb
