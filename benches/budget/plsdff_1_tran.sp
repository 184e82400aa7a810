plsdff_1 budget transient at @CORNER@
* ----------------------------------------------------------------------------
* plsdff_1_tran.sp     one extracted plsdff_1 transient at a corner
* ----------------------------------------------------------------------------
* Template for measure.py

* ============================================================================
* Models and cell
* ============================================================================
.lib     "@LIBRARY@" @SECTION@
.include "@NETLIST@"

.param vdd = @VDD@
.temp  @TEMPERATURE@

* ============================================================================
* Stimulus
* ============================================================================
* Supply rails
vdd  vdd  0  {vdd}
vss  vss  0  0

* Pulse clock, 200 ps wide
vp   p    0  pulse(0      {vdd}  0.2n  20p  20p  180p  1n)
vpb  pb   0  pulse({vdd}  0      0.2n  20p  20p  180p  1n)

* Data, first pulse writes 0
vd   d    0  pwl(0     0      0.8n   0      0.82n  {vdd}
+                1.8n  {vdd}  1.82n  0
+                2.8n  0      2.82n  {vdd})

* Functional mode, no scan
vsi  si   0  0
vse  se   0  0

* ============================================================================
* Cell under test
* ============================================================================
x1   d  si  se  p  pb  q  vdd  vss  plsdff_1

* Load Q with two sg13g2_inv_1 inputs of 2.9 fF each, so its edges look like
* a real fan-out.
cq   q    0  5.8f

* ============================================================================
* Analysis
* ============================================================================
.tran 2p 4n

* Q delays at 50 %
.meas tran q_rise_delay TRIG v(p) VAL='vdd/2' RISE=2
+                       TARG v(q) VAL='vdd/2' RISE=1 TD=1n
.meas tran q_fall_delay TRIG v(p) VAL='vdd/2' RISE=3
+                       TARG v(q) VAL='vdd/2' FALL=1 TD=2n

* Cross-check crossings, any direction
.meas tran p_launch_rise WHEN v(p)='vdd/2'     RISE=2
.meas tran p_launch_fall WHEN v(p)='vdd/2'     RISE=3
.meas tran q_rise_20     WHEN v(q)='0.2*vdd'   CROSS=1 TD=1n
.meas tran q_rise_80     WHEN v(q)='0.8*vdd'   CROSS=1 TD=1n
.meas tran q_fall_20     WHEN v(q)='0.2*vdd'   CROSS=1 TD=2n
.meas tran q_fall_80     WHEN v(q)='0.8*vdd'   CROSS=1 TD=2n

* Final Q level
.meas tran q_final FIND v(q) AT=3.99n

* ============================================================================
* Control
* ============================================================================
* Run ngspice without -b, since in batch mode it runs the .tran again after
* this block.
.control
set num_threads=1
run
rusage time
rusage trantime
quit
.endc

.end
