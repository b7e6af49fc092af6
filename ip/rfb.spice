* rfb: feedback of both sides, networks A and B in parallel, each 1 kOhm with a 4-bit trim
.subckt rfb vdd vss inp inn outp outn gain_trim0 gain_trim1 gain_trim2 gain_trim3 short_range

* trim decode of network A
xinv0 vdd vss gain_trim0 trim_b0 rfb_inv
xinv1 vdd vss gain_trim1 trim_b1 rfb_inv
xinv2 vdd vss gain_trim2 trim_b2 rfb_inv
xinv3 vdd vss gain_trim3 trim_b3 rfb_inv

* range buffer, sized for the gates of both main switches of B (about 1.7 pF)
xrange_b vdd vss short_range range_b rfb_inv
xrange_on vdd vss range_b range_on rfb_driver

* trim decode of network B, each bit gated by the range
xnand0 vdd vss gain_trim0 range_on b_off0 rfb_nand
xnand1 vdd vss gain_trim1 range_on b_off1 rfb_nand
xnand2 vdd vss gain_trim2 range_on b_off2 rfb_nand
xnand3 vdd vss gain_trim3 range_on b_off3 rfb_nand
xbinv0 vdd vss b_off0 b_on0 rfb_inv
xbinv1 vdd vss b_off1 b_on1 rfb_inv
xbinv2 vdd vss b_off2 b_on2 rfb_inv
xbinv3 vdd vss b_off3 b_on3 rfb_inv

* side n, outn to inp
xside_na vdd vss inp inp outn gain_trim0 gain_trim1 gain_trim2 gain_trim3 trim_b0 trim_b1 trim_b2 trim_b3 rfb_network
xside_nb vdd vss inp main_n outn b_on0 b_on1 b_on2 b_on3 b_off0 b_off1 b_off2 b_off3 rfb_network
xmain_n vss range_on inp main_n rfb_main_switch

* side p, outp to inn
xside_pa vdd vss inn inn outp gain_trim0 gain_trim1 gain_trim2 gain_trim3 trim_b0 trim_b1 trim_b2 trim_b3 rfb_network
xside_pb vdd vss inn main_p outp b_on0 b_on1 b_on2 b_on3 b_off0 b_off1 b_off2 b_off3 rfb_network
xmain_p vss range_on inn main_p rfb_main_switch
.ends rfb

* one network: main resistor plus four binary branches switched at the virtual ground
.subckt rfb_network vdd vss in main out t0 t1 t2 t3 tb0 tb1 tb2 tb3
* 1255 Ohm in four segments, interdigitated with the other networks':
* code 0 gives +25 % and code 15 gives -13 %
xr_1 main r1 vss sky130_fd_pr__res_high_po w=5.73 l=4.26
xr_2 r1 r2 vss sky130_fd_pr__res_high_po w=5.73 l=4.26
xr_3 r2 r3 vss sky130_fd_pr__res_high_po w=5.73 l=4.26
xr_4 r3 out vss sky130_fd_pr__res_high_po w=5.73 l=4.26

* branches of 41.7, 20.8, 10.4 and 5.2 kOhm, built from 5.06 kOhm units so
* that the networks' units interdigitate; 24 uS (2.4 %) a step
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
.ends rfb_network

* Main switch of network B, NMOS alone. With 0.81 V of drive at ss, 1.62 V,
* -40 C a PMOS gives a fifth of the NMOS's conductance for as much capacitance.
* 500 um for about 25 Ohm there and 0.26 pF off, drawn as 50 fingers of
* 10 um. The kit's binned models take lvt at l = 0.15 only up to w = 100, so
* it is five devices.
.subckt rfb_main_switch vss gate in main
xm1 main gate in vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xm2 main gate in vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xm3 main gate in vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xm4 main gate in vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xm5 main gate in vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
.ends rfb_main_switch

* static gates of the trim and range bits
.subckt rfb_inv vdd vss a y
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends rfb_inv

.subckt rfb_driver vdd vss a y
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
.ends rfb_driver

.subckt rfb_nand vdd vss a b y
xmna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends rfb_nand
