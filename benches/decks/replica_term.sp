* replica_term : termination measurement, DC operating point
* ==============================================================================
* selterm high, RCAL from zq to vss, VREF through 1 kohm. At the right code zq
* equals vmid (0.692 vdd) and the replica leg is 200 ohm.

.param term_code = 32

* ------------------------------------------------------------------------------
* Supply, bias and selects
* ------------------------------------------------------------------------------
Vdd     vdd     0       {vdd}
Iref    vdd     vbn     250u
Nref    vbn     vbn     0     0    nmos_slvt l=20n nfin=10
Vterm   selterm 0       {vdd}
Vcur    selcur  0       0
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
.nodeset v(vbn)=0.5

.control
op
let ileg = -@n.xrep.nleg[ids]
let leg = (v(vdd) - v(zq))/ileg
let error = 1000*(v(zq) - v(xrep.vmid))
echo "zq_v = $&v(zq)"
echo "vmid_v = $&v(xrep.vmid)"
echo "cmpp_v = $&v(cmpp)"
echo "cmpn_v = $&v(cmpn)"
echo "zq_minus_vmid_mv = $&error"
echo "replica_leg_ohm = $&leg"
.endc
