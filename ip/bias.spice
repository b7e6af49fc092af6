* bias: mirror tree from the 10 uA reference
.subckt bias vdd vss ibias ib_ota ib_cmfb ib_servo

* reference diode
xmn0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 10 uA into the PMOS diode
xmn1 pd ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp0 pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* 10 uA outputs, long L for output resistance
xmp1 ib_ota pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp2 ib_cmfb pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp3 ib_servo pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* estimated wire loads of the runs to each block
cw_ota ib_ota vss 20f
cw_cmfb ib_cmfb vss 20f
cw_servo ib_servo vss 20f
.ends bias
