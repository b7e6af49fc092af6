* rfb: 1 kOhm feedback per side with a 4-bit parallel trim
.subckt rfb vdd vss inp inn outp outn gain_trim0 gain_trim1 gain_trim2 gain_trim3

* trim decode
xinv0 vdd vss gain_trim0 trim_b0 rfb_inv
xinv1 vdd vss gain_trim1 trim_b1 rfb_inv
xinv2 vdd vss gain_trim2 trim_b2 rfb_inv
xinv3 vdd vss gain_trim3 trim_b3 rfb_inv

* side outn to inp
xside_n vdd vss inp outn gain_trim0 gain_trim1 gain_trim2 gain_trim3 trim_b0 trim_b1 trim_b2 trim_b3 rfb_side
* side outp to inn
xside_p vdd vss inn outp gain_trim0 gain_trim1 gain_trim2 gain_trim3 trim_b0 trim_b1 trim_b2 trim_b3 rfb_side
.ends rfb

* one side: main resistor plus four binary branches, switched at the virtual ground
.subckt rfb_side vdd vss in out t0 t1 t2 t3 tb0 tb1 tb2 tb3
* 1255 Ohm in four segments, interdigitated with the other side's:
* code 0 gives +25 % and code 15 gives -13 %
xr_1 in r1 vss sky130_fd_pr__res_high_po w=5.73 l=4.26
xr_2 r1 r2 vss sky130_fd_pr__res_high_po w=5.73 l=4.26
xr_3 r2 r3 vss sky130_fd_pr__res_high_po w=5.73 l=4.26
xr_4 r3 out vss sky130_fd_pr__res_high_po w=5.73 l=4.26

* branches of 41.7, 20.8, 10.4 and 5.2 kOhm, built from 5.06 kOhm units so
* that both sides' 30 units interdigitate; 24 uS (2.4 %) a step
xr0_1 out b0_1 vss sky130_fd_pr__res_high_po w=0.69 l=9.62
xr0_2 b0_1 b0_2 vss sky130_fd_pr__res_high_po w=0.69 l=9.62
xr0_3 b0_2 b0_3 vss sky130_fd_pr__res_high_po w=0.69 l=9.62
xr0_4 b0_3 b0_4 vss sky130_fd_pr__res_high_po w=0.69 l=9.62
xr0_5 b0_4 b0_5 vss sky130_fd_pr__res_high_po w=0.69 l=9.62
xr0_6 b0_5 b0_6 vss sky130_fd_pr__res_high_po w=0.69 l=9.62
xr0_7 b0_6 b0_7 vss sky130_fd_pr__res_high_po w=0.69 l=9.62
xr0_8 b0_7 b0 vss sky130_fd_pr__res_high_po w=0.69 l=9.62

xr1_1 out b1_1 vss sky130_fd_pr__res_high_po w=0.69 l=9.62
xr1_2 b1_1 b1_2 vss sky130_fd_pr__res_high_po w=0.69 l=9.62
xr1_3 b1_2 b1_3 vss sky130_fd_pr__res_high_po w=0.69 l=9.62
xr1_4 b1_3 b1 vss sky130_fd_pr__res_high_po w=0.69 l=9.62

xr2_1 out b2_1 vss sky130_fd_pr__res_high_po w=0.69 l=9.62
xr2_2 b2_1 b2 vss sky130_fd_pr__res_high_po w=0.69 l=9.62

xr3_1 out b3 vss sky130_fd_pr__res_high_po w=0.69 l=9.62

* switch widths scale with the branch so that each sees the same share of on-resistance
xmn0 b0 t0 in vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmp0 b0 tb0 in vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn1 b1 t1 in vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp1 b1 tb1 in vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2 b2 t2 in vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2 b2 tb2 in vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmn3 b3 t3 in vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmp3 b3 tb3 in vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
.ends rfb_side

* static inverter for the trim bits
.subckt rfb_inv vdd vss a y
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends rfb_inv
