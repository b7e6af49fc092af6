* ota: two-stage Miller, fully differential
.subckt ota vdd vss inp inn outp outn cmc ib short_range

* bias from ib (10 uA)
xmb ib ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 10 uA into the PMOS load diode
xmbp pb ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* W/L 4, about 0.28 V overdrive to keep the loads quiet
xmpb pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail, 300 uA, wide for 0.17 V of headroom at ss, 1.62 V, -40 C
xmt tail ib vss vss sky130_fd_pr__nfet_01v8 w=300 l=1 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3

* input pair, 150 uA each, wide and near weak inversion for low noise
xm1 x1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
xm2 x2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2

* loads, 200 uA each, the pair's 150 uA plus 50 uA for the common-mode sinks
xm3 x1 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
xm4 x2 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38

* common-mode sinks, 50 uA each, 3.3 times the CMFB diode on cmc.
* L = 1 for flicker noise, which they once dominated.
xm5 x1 cmc vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
xm6 x2 cmc vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48

* second stage, 500 uA each, lvt so that x1 stays above the tail at ss, 1.62 V, -40 C.
* L = 0.5 raises its Vsg so that the loads keep 0.6 V at ff, 1.98 V, 125 C and
* stay out of triode, where they held the OTA's gain to about 34 dB.
xm7 outp x1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xm8 outn x2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xm9 outp ib vss vss sky130_fd_pr__nfet_01v8 w=500 l=1 nf=50 ad=72.5 as=75.4 pd=514.5 ps=535.1
xm10 outn ib vss vss sky130_fd_pr__nfet_01v8 w=500 l=1 nf=50 ad=72.5 as=75.4 pd=514.5 ps=535.1

* short range: 250 uA more a side, for 0.8 Vpp at 20 MHz into 500 Ohm of feedback
xm11 outp ib sink_p vss sky130_fd_pr__nfet_01v8 w=250 l=1 nf=25 ad=37.7 as=37.7 pd=267.5 ps=267.5
xm12 outn ib sink_n vss sky130_fd_pr__nfet_01v8 w=250 l=1 nf=25 ad=37.7 as=37.7 pd=267.5 ps=267.5
xm13 sink_p short_range vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=6.96 pd=42.32 ps=50.78
xm14 sink_n short_range vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=6.96 pd=42.32 ps=50.78

* Miller compensation, 4.6 pF and about 750 Ohm, set at ff, 125 C, code 15.
* Each capacitor is four 24 um units, the largest that the MIM unit allows.
xcc1a zp outp sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcc1b zp outp sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcc1c zp outp sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcc1d zp outp sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcc2a zn outn sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcc2b zn outn sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcc2c zn outn sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcc2d zn outn sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xrz1 x1 zp vss sky130_fd_pr__res_high_po w=2.85 l=5.3
xrz2 x2 zn vss sky130_fd_pr__res_high_po w=2.85 l=5.3
.ends ota
