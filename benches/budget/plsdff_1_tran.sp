plsdff_1 budget transient at @CORNER@
* ----------------------------------------------------------------------------
* plsdff_1_tran.sp     one extracted plsdff_1 transient at a corner
* ----------------------------------------------------------------------------
* measure.py fills the fields between @ signs and runs the copy in build/budget/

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
* supplies
vdd  vdd  0  {vdd}
vss  vss  0  0

* pulse clock, 200 ps wide at 50 %, rising at 0.21 1.21 2.21 3.21 ns
vp   p    0  pulse(0      {vdd}  0.2n  20p  20p  180p  1n)
vpb  pb   0  pulse({vdd}  0      0.2n  20p  20p  180p  1n)

* data, 400 ps ahead of each pulse; the first pulse writes the initial 0
vd   d    0  pwl(0     0      0.8n   0      0.82n  {vdd}
+                1.8n  {vdd}  1.82n  0
+                2.8n  0      2.82n  {vdd})

* functional mode
vsi  si   0  0
vse  se   0  0

* ============================================================================
* Cell under test
* ============================================================================
x1   d  si  se  p  pb  q  vdd  vss  plsdff_1

* Load Q with two kit sg13g2_inv_1 inputs (2.9 fF each) so its edges look
* like a real fan-out.
cq   q    0  5.8f

* ============================================================================
* Analysis
* ============================================================================
.tran 2p 4n

* Q delays from P at 50 %
.meas tran q_rise_delay TRIG v(p) VAL='vdd/2' RISE=2
+                       TARG v(q) VAL='vdd/2' RISE=1 TD=1n
.meas tran q_fall_delay TRIG v(p) VAL='vdd/2' RISE=3
+                       TARG v(q) VAL='vdd/2' FALL=1 TD=2n

* Cross-check: launch times and Q at 20 % and 80 %, edge direction unstated
.meas tran p_launch_rise WHEN v(p)='vdd/2'     RISE=2
.meas tran p_launch_fall WHEN v(p)='vdd/2'     RISE=3
.meas tran q_rise_20     WHEN v(q)='0.2*vdd'   CROSS=1 TD=1n
.meas tran q_rise_80     WHEN v(q)='0.8*vdd'   CROSS=1 TD=1n
.meas tran q_fall_20     WHEN v(q)='0.2*vdd'   CROSS=1 TD=2n
.meas tran q_fall_80     WHEN v(q)='0.8*vdd'   CROSS=1 TD=2n

* end state
.meas tran q_final FIND v(q) AT=3.99n

* ============================================================================
* Control
* ============================================================================
* Run without -b: in batch mode ngspice runs the .tran again after this block.
.control
set num_threads=1
run
rusage time
rusage trantime
quit
.endc

.end
