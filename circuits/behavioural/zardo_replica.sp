* ==============================================================================
* zardo_replica.sp : behavioural calibration replica and comparator input mux
* ==============================================================================
* For fast debug decks only. The start-up region (zq held near 0.27 V at
* swing codes below about 0.6 of nominal) and the leakage of the off leg are
* not modelled.

.subckt zardo_replica term5 term4 term3 term2 term1 term0 selterm selcur seltrim
+ zq vref cmpp cmpn vbn vdd vss

* ------------------------------------------------------------------------------
* Parameters, fitted to the transistor view at tt
* ------------------------------------------------------------------------------
* leg: 286 ohm fixed, LSB leg 20 kohm with its switch 6.4% on top, 0.85 ohm
* select switch in series
.param leg_fixed  = 286
.param leg_lsb    = {20000*1.064}
.param leg_switch = 0.85
* replica: 3.38 mA/V above 0.204 V, fitted over vbn 0.43 to 0.52 V
.param rep_slope  = 3.38m
.param rep_vth    = 0.204
* mirror output compliance, about 0.12 V below vdd
.param mirror_vsd = 0.12
* mux switch on-resistance
.param mux_ron    = 3k

* ------------------------------------------------------------------------------
* Selects and code
* ------------------------------------------------------------------------------
Bstrim  strim  vss  V = 0.5*(1 + tanh((v(seltrim,vss) - 0.5*v(vdd,vss))/0.02))
Bsterm  sterm  vss  V = 0.5*(1 + tanh((v(selterm,vss) - 0.5*v(vdd,vss))/0.02))
Bscur   scur   vss  V = 0.5*(1 + tanh((v(selcur,vss)  - 0.5*v(vdd,vss))/0.02))
Btw     tw     vss  V = 32*(v(term5,vss) > 0.5*v(vdd,vss) ? 1 : 0) + 16*(v(term4,vss) > 0.5*v(vdd,vss) ? 1 : 0)
+                     + 8*(v(term3,vss) > 0.5*v(vdd,vss) ? 1 : 0) + 4*(v(term2,vss) > 0.5*v(vdd,vss) ? 1 : 0)
+                     + 2*(v(term1,vss) > 0.5*v(vdd,vss) ? 1 : 0) + (v(term0,vss) > 0.5*v(vdd,vss) ? 1 : 0)
Rstrim  strim  vss  1meg
Rsterm  sterm  vss  1meg
Rscur   scur   vss  1meg
Rtw     tw     vss  1meg

* ------------------------------------------------------------------------------
* Termination leg and swing mirror into zq
* ------------------------------------------------------------------------------
Bleg    vdd    zq   I = v(sterm)*v(vdd,zq)/(leg_switch + 1/(1/(leg_fixed*rscale) + v(tw)/(leg_lsb*rscale)))
Bmirror vdd    zq   I = v(scur)*rep_slope*max(v(vbn,vss) - rep_vth, 0)
+                     *0.5*(1 + tanh((v(vdd,zq) - mirror_vsd)/0.02))

* ------------------------------------------------------------------------------
* Reference divider
* ------------------------------------------------------------------------------
Rtgt    vdd    vtgt    {7.45k*rscale}
Rmidt   vtgt   vmid    {550*rscale}
Rmidb   vmid   vss     {18k*rscale}
Cmid    vmid   vss     {100f*cscale}

* ------------------------------------------------------------------------------
* Comparator input mux
* ------------------------------------------------------------------------------
Bptrim  vmid   cmpp I = v(strim)*v(vmid,cmpp)/mux_ron
Bpterm  zq     cmpp I = v(sterm)*v(zq,cmpp)/mux_ron
Bpcur   zq     cmpp I = v(scur)*v(zq,cmpp)/mux_ron
Bntrim  vmid   cmpn I = v(strim)*v(vmid,cmpn)/mux_ron
Bnterm  vmid   cmpn I = v(sterm)*v(vmid,cmpn)/mux_ron
Bncur   vref   cmpn I = v(scur)*v(vref,cmpn)/mux_ron
Cp      cmpp   vss  {2f*cscale}
Cn      cmpn   vss  {2f*cscale}

* bias line draws no current
Rvbn    vbn    vss  1G

.ends zardo_replica
