* replica_ratio : swing replica against the main tap of zardo_driver
* ==============================================================================
* The driver runs main 32 with the taps at 0, its pads held at the low level
* (vdd - 0.2 V) and its main inputs at the pre-driver levels. The replica runs
* in swing mode on the same vbn into RCAL.

* zq sits near VREF at tt with vbn_scale 1.1
.param vbn_scale = 1.1
.param predriver_swing = 0.4

* ------------------------------------------------------------------------------
* Supply, bias and selects
* ------------------------------------------------------------------------------
Vdd     vdd     0       {vdd}
Iref    vdd     vbn     {250u*vbn_scale}
Nref    vbn     vbn     0     0    nmos_slvt l=20n nfin=10
Vhigh   high    0       {vdd}
Vlow    low     0       0
Vmainn  mainn   0       {vdd - predriver_swing}
Vpad    pad     0       {vdd - 0.2}

* ------------------------------------------------------------------------------
* Replica in swing mode, term code 32
* ------------------------------------------------------------------------------
Rcal    zq      0       450
Vref    vrefsrc 0       0.450
Rref    vrefsrc vref    1k
Ccmpp   cmpp    0       5f
Ccmpn   cmpn    0       5f

Xrep    high low low low low low low high low zq vref cmpp cmpn vbn vdd 0 zardo_replica

* ------------------------------------------------------------------------------
* Driver, main 32, pre and post 0, term 32
* ------------------------------------------------------------------------------
Xdrv    mainn mainn high mainn mainn mainn low low low
+       high low low low low low low low low low
+       high low low low low low pad pad vbn vdd 0 zardo_driver

* The reference diode also has a solution near 2.6 V at ss
.nodeset v(vbn)=0.5 v(zq)=0.45 v(xrep.rd)=0.5 v(xrep.md)=0.5 v(xrep.mg)=0.4 v(xrep.vc)=0.3

.control
op
let ireplica = @n.xrep.npair[ids]
let imain = @n.xdrv.nmainp[ids] + @n.xdrv.nmainn[ids]
let ratio_error = 100*(8*ireplica/imain - 1)
echo "zq_v = $&v(zq)"
echo "replica_current_a = $&ireplica"
echo "main_current_a = $&imain"
echo "replica_drain_v = $&v(xrep.rd)"
echo "main_source_v = $&v(xdrv.smain)"
echo "replica_source_v = $&v(xrep.rs)"
echo "replica_to_output_pct_error = $&ratio_error"
.endc
