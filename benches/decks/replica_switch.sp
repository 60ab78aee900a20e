* replica_switch : select changes, ZQ start-up and mux settling
* ==============================================================================
* Trim, termination, swing, termination again, a 1 ns gap with every select
* low (zq falls to 0 V, the start-up case), swing, trim.
* A settling time is measured from the select edge to the last time the net
* is outside its band around the value at the end of the window.

.param edge = 30p

* ------------------------------------------------------------------------------
* Supply, bias and codes (term0..5 and swing0..6 come in as deck parameters)
* ------------------------------------------------------------------------------
Vdd     vdd     0       {vdd}
Ven     en      vdd     0
Vt5     term5   0       {vdd*term5}
Vt4     term4   0       {vdd*term4}
Vt3     term3   0       {vdd*term3}
Vt2     term2   0       {vdd*term2}
Vt1     term1   0       {vdd*term1}
Vt0     term0   0       {vdd*term0}
Vs6     swing6  0       {vdd*swing6}
Vs5     swing5  0       {vdd*swing5}
Vs4     swing4  0       {vdd*swing4}
Vs3     swing3  0       {vdd*swing3}
Vs2     swing2  0       {vdd*swing2}
Vs1     swing1  0       {vdd*swing1}
Vs0     swing0  0       {vdd*swing0}
Xbias   swing6 swing5 swing4 swing3 swing2 swing1 swing0 en vbncore vbn vdd 0 zardo_bias

* ------------------------------------------------------------------------------
* Select sequence
* ------------------------------------------------------------------------------
*               window   0-1   1-11   11-23  23-33  33-34  34-50  50-60 ns
*               select   trim  term   cur    term   none   cur    trim
* The first window only holds the operating point. Every measured window is
* longer than the 8 ns limit of the settling rows, and the start-up window
* stays at 16 ns because ZQ still moves by 0.1 uV after 14.7 ns at ss.
Vtrim   seltrim 0       pwl(0 {vdd} 1n {vdd} {1n+edge} 0 50n 0 {50n+edge} {vdd})
Vterm   selterm 0       pwl(0 0 1n 0 {1n+edge} {vdd} 11n {vdd} {11n+edge} 0
+                           23n 0 {23n+edge} {vdd} 33n {vdd} {33n+edge} 0)
Vcur    selcur  0       pwl(0 0 11n 0 {11n+edge} {vdd} 23n {vdd} {23n+edge} 0
+                           34n 0 {34n+edge} {vdd} 50n {vdd} {50n+edge} 0)

* ------------------------------------------------------------------------------
* Bench parts
* ------------------------------------------------------------------------------
Rcal    zq      0       450
Cpad    zq      0       {150f*cscale}                   $ ZQ pad
Vref    vrefsrc 0       0.450
Rref    vrefsrc vref    1k

* The comparator loads the mux, held in precharge: its clocked kickback is in the lane
Vcmpck  cmpck   0       0
Vtrim5  trim5   0       0
Xcmp    cmpp cmpn cmpck trim5 0 0 0 0 0 cmpout vdd 0 zardo_comparator

Xrep    term5 term4 term3 term2 term1 term0 selterm selcur seltrim zq vref cmpp cmpn
+       vbn vdd 0 zardo_replica

.control
* A 10 ps maximum step stops the run near its start at tt and ff ("Timestep
* too small" at xbias.enb). 5 ps keeps every settling time within 5 ps of a
* 2 ps run at all three corners, in a third of its time.
tran 1p 60n 0 5p

* Last time in [start, finish] at which signal lies outside band around its
* value at finish, or 0 when it never does
define lastout(signal, start, finish, band) vecmax(time * (time ge start) * (time le finish) * (abs(signal - vecmax(signal * (time ge finish - 5p) * (time le finish))) gt band))
define settle(signal, start, finish, band) 1e9 * (lastout(signal, start, finish, band) - start) * (lastout(signal, start, finish, band) gt start)
define muxsettle(start, finish) vecmax(vector(2) * 0 + settle(v(cmpp), start, finish, 0.5m) * (vector(2) eq 0) + settle(v(cmpn), start, finish, 0.5m) * (vector(2) eq 1))

let zq_direct    = settle(v(zq), 11n, 23n, 1m)
let zq_startup   = settle(v(zq), 34n, 50n, 1m)
let zq_settle    = vecmax(vector(2) * 0 + zq_direct * (vector(2) eq 0) + zq_startup * (vector(2) eq 1))
let mux_term     = muxsettle(1n, 11n)
let mux_cur      = muxsettle(11n, 23n)
let mux_back     = muxsettle(23n, 33n)
let mux_startup  = muxsettle(34n, 50n)
let mux_trim     = muxsettle(50n, 60n)
let mux_settle   = vecmax(vector(5) * 0 + mux_term * (vector(5) eq 0) + mux_cur * (vector(5) eq 1) + mux_back * (vector(5) eq 2) + mux_startup * (vector(5) eq 3) + mux_trim * (vector(5) eq 4))

meas tran zq_term_v    find v(zq)   at=10.99n
meas tran zq_cur_v     find v(zq)   at=49.99n
meas tran cmpp_trim_v  find v(cmpp) at=59.99n
meas tran cmpn_trim_v  find v(cmpn) at=59.99n
meas tran cmpp_term_v  find v(cmpp) at=10.99n
meas tran cmpn_term_v  find v(cmpn) at=10.99n
meas tran cmpp_cur_v   find v(cmpp) at=49.99n
meas tran cmpn_cur_v   find v(cmpn) at=49.99n

echo "zq_settle_direct_ns = $&zq_direct"
echo "zq_settle_startup_ns = $&zq_startup"
echo "zq_settle_ns = $&zq_settle"
echo "mux_settle_term_ns = $&mux_term"
echo "mux_settle_cur_ns = $&mux_cur"
echo "mux_settle_back_ns = $&mux_back"
echo "mux_settle_startup_ns = $&mux_startup"
echo "mux_settle_trim_ns = $&mux_trim"
echo "mux_settle_ns = $&mux_settle"
.endc
