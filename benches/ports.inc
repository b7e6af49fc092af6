* bench ports of the core: vcm, trim bits, range, mixer model and ADC load
* vcm from the ADC and the trim bits as CMOS levels, each through its source
* impedance. The sources are plain dc, because a constant pwl still leaves a
* breakpoint, after which ngspice kept backward Euler at the step ceiling
* for the rest of a transient. The startup bench gives them its ramps.
vvcm vcm_source 0 dc {vdd/2}
rvcm vcm_source vcm 1k
* The bits follow vdd so that they ramp with it; the trim search sets the gains.
etrim0 trim0_source 0 vdd 0 0
etrim1 trim1_source 0 vdd 0 0
etrim2 trim2_source 0 vdd 0 0
etrim3 trim3_source 0 vdd 0 1
rtrim0 trim0_source gain_trim0 1k
rtrim1 trim1_source gain_trim1 1k
rtrim2 trim2_source gain_trim2 1k
rtrim3 trim3_source gain_trim3 1k

* Range select, low (2.0 kOhm) unless the deck sets short_range = 1. The trim
* search sets the long range with the dc value and then restores it, and the
* range_switch bench gives it a pwl of its own edges.
.param short_range=0
.csparam range_set={short_range}
vrange range_source 0 dc {vdd*short_range}
rrange range_source short_range 1k

* mixer: 2 kOhm differential, 1 pF a side; its own noise is excluded
rmixer inp inn 2k noisy=0
cmixer_p inp 0 1p
cmixer_n inn 0 1p

* ADC load
cadc outp outn 2p
