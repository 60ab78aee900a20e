* replica_swing : swing measurement, DC operating point
* ==============================================================================
* selcur high, vbn from a 10-fin diode on 250 uA times vbn_scale. At the right
* swing zq = 1 mA x 450 ohm = VREF, near vbn_scale 1.09 at tt.

.param vbn_scale = 1.0
.param term_code = 32

* ------------------------------------------------------------------------------
* Supply, bias and selects
* ------------------------------------------------------------------------------
Vdd     vdd     0       {vdd}
Vddref  vddref  0       {vdd}
Iref    vddref  vbn     {250u*vbn_scale}
Nref    vbn     vbn     0     0    nmos_slvt l=20n nfin=10
Vterm   selterm 0       0
Vcur    selcur  0       {vdd}
Vtrim   seltrim 0       0

Vt5     term5   0       {vdd*(floor(term_code/32) - 2*floor(term_code/64))}
Vt4     term4   0       {vdd*(floor(term_code/16) - 2*floor(term_code/32))}
Vt3     term3   0       {vdd*(floor(term_code/8)  - 2*floor(term_code/16))}
Vt2     term2   0       {vdd*(floor(term_code/4)  - 2*floor(term_code/8))}
Vt1     term1   0       {vdd*(floor(term_code/2)  - 2*floor(term_code/4))}
Vt0     term0   0       {vdd*(term_code           - 2*floor(term_code/2))}

* ------------------------------------------------------------------------------
* Bench parts
* ------------------------------------------------------------------------------
Rcal    zq      0       450
Vref    vrefsrc 0       0.450
Rref    vrefsrc vref    1k
Ccmpp   cmpp    0       5f
Ccmpn   cmpn    0       5f

Xrep    term5 term4 term3 term2 term1 term0 selterm selcur seltrim zq vref cmpp cmpn
+       vbn vdd 0 zardo_replica

* The reference diode also has a solution near 2.6 V at ss
.nodeset v(vbn)=0.5 v(zq)=0.45 v(xrep.rd)=0.5 v(xrep.md)=0.5 v(xrep.mg)=0.4 v(xrep.vc)=0.3

.control
op
let ireplica = @n.xrep.npair[ids]
let iin = -@n.xrep.nmin[ids]
let iout = -@n.xrep.nmout[ids]
let ratio_error = 100*(iout/iin - 1)
let zq_error = 100*(v(zq)/450/ireplica - 1)
let offset = 1000*(v(xrep.rd) - v(xrep.md))
let startup = @n.xrep.nsu[ids]
let leg = -@n.xrep.nleg[ids]
let supply = -i(vdd)
echo "zq_v = $&v(zq)"
echo "replica_current_a = $&ireplica"
echo "mirror_ratio_pct_error = $&ratio_error"
echo "zq_current_pct_error = $&zq_error"
echo "cmpp_v = $&v(cmpp)"
echo "cmpn_v = $&v(cmpn)"
echo "replica_drain_v = $&v(xrep.rd)"
echo "mirror_drain_offset_mv = $&offset"
echo "startup_current_a = $&startup"
echo "leg_leakage_a = $&leg"
echo "supply_current_a = $&supply"
.endc
