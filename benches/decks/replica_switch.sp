* replica_switch : select changes, ZQ start-up and mux settling
* ==============================================================================
* Trim, termination, swing, termination again, a 1 ns gap with every select
* low (zq and the mirror input fall to 0 V, the start-up case), swing, trim.
* A settling time is measured from the select edge to the last time the net
* is outside its band around the value at the end of the window.

.param term_code = 32
* zq sits near VREF at tt with vbn_scale 1.1
.param vbn_scale = 1.1
.param edge = 30p

* ------------------------------------------------------------------------------
* Supply, bias and codes
* ------------------------------------------------------------------------------
Vdd     vdd     0       {vdd}
Iref    vdd     vbn     {250u*vbn_scale}
Nref    vbn     vbn     0     0    nmos_slvt l=20n nfin=10

Vt5     term5   0       {vdd*(floor(term_code/32) - 2*floor(term_code/64))}
Vt4     term4   0       {vdd*(floor(term_code/16) - 2*floor(term_code/32))}
Vt3     term3   0       {vdd*(floor(term_code/8)  - 2*floor(term_code/16))}
Vt2     term2   0       {vdd*(floor(term_code/4)  - 2*floor(term_code/8))}
Vt1     term1   0       {vdd*(floor(term_code/2)  - 2*floor(term_code/4))}
Vt0     term0   0       {vdd*(term_code           - 2*floor(term_code/2))}

* ------------------------------------------------------------------------------
* Select sequence
* ------------------------------------------------------------------------------
*               window   0-10  10-20  20-36  36-46  46-47  47-63  63-73 ns
*               select   trim  term   cur    term   none   cur    trim
Vtrim   seltrim 0       pwl(0 {vdd} 10n {vdd} {10n+edge} 0 63n 0 {63n+edge} {vdd})
Vterm   selterm 0       pwl(0 0 10n 0 {10n+edge} {vdd} 20n {vdd} {20n+edge} 0
+                           36n 0 {36n+edge} {vdd} 46n {vdd} {46n+edge} 0)
Vcur    selcur  0       pwl(0 0 20n 0 {20n+edge} {vdd} 36n {vdd} {36n+edge} 0
+                           47n 0 {47n+edge} {vdd} 63n {vdd} {63n+edge} 0)

* ------------------------------------------------------------------------------
* Bench parts
* ------------------------------------------------------------------------------
Rcal    zq      0       450
Cpad    zq      0       150f                            $ ZQ pad
Vref    vrefsrc 0       0.450
Rref    vrefsrc vref    1k
Ccmpp   cmpp    0       5f
Ccmpn   cmpn    0       5f

Xrep    term5 term4 term3 term2 term1 term0 selterm selcur seltrim zq vref cmpp cmpn
+       vbn vdd 0 zardo_replica

* The reference diode also has a solution near 2.6 V at ss
.nodeset v(vbn)=0.5

.control
* A 10 ps maximum step stops some select edges with "Timestep too small"
tran 1p 73n 0 2p

* Last time in [start, finish] at which signal lies outside band around its
* value at finish, or 0 when it never does
define lastout(signal, start, finish, band) vecmax(time * (time ge start) * (time le finish) * (abs(signal - vecmax(signal * (time ge finish - 5p) * (time le finish))) gt band))
define settle(signal, start, finish, band) 1e9 * (lastout(signal, start, finish, band) - start) * (lastout(signal, start, finish, band) gt start)
define muxsettle(start, finish) vecmax(vector(2) * 0 + settle(v(cmpp), start, finish, 0.5m) * (vector(2) eq 0) + settle(v(cmpn), start, finish, 0.5m) * (vector(2) eq 1))

let zq_direct    = settle(v(zq), 20n, 36n, 1m)
let zq_startup   = settle(v(zq), 47n, 63n, 1m)
let zq_settle    = vecmax(vector(2) * 0 + zq_direct * (vector(2) eq 0) + zq_startup * (vector(2) eq 1))
let mux_term     = muxsettle(10n, 20n)
let mux_cur      = muxsettle(20n, 36n)
let mux_back     = muxsettle(36n, 46n)
let mux_startup  = muxsettle(47n, 63n)
let mux_trim     = muxsettle(63n, 73n)
let mux_settle   = vecmax(vector(5) * 0 + mux_term * (vector(5) eq 0) + mux_cur * (vector(5) eq 1) + mux_back * (vector(5) eq 2) + mux_startup * (vector(5) eq 3) + mux_trim * (vector(5) eq 4))

meas tran zq_term_v    find v(zq)   at=19.99n
meas tran zq_cur_v     find v(zq)   at=62.99n
meas tran cmpp_trim_v  find v(cmpp) at=72.99n
meas tran cmpn_trim_v  find v(cmpn) at=72.99n
meas tran cmpp_term_v  find v(cmpp) at=19.99n
meas tran cmpn_term_v  find v(cmpn) at=19.99n
meas tran cmpp_cur_v   find v(cmpp) at=62.99n
meas tran cmpn_cur_v   find v(cmpn) at=62.99n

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
