* ==============================================================================
* zardo_driver.sp : behavioural segmented CML output stage
* ==============================================================================
.subckt zardo_driver prep pren mainp mainn postp postn pre2 pre1 pre0
+ main5 main4 main3 main2 main1 main0 post3 post2 post1 post0
+ term5 term4 term3 term2 term1 term0 txp txn vbn vdd vss

* ------------------------------------------------------------------------------
* Parameters, fitted to the transistor view at tt
* ------------------------------------------------------------------------------
* unit current: 232 uA at vbn 0.475 V, 0.93 mA/V about it
.param unit_slope = 0.932m
.param unit_vth   = 0.226
* tanh steering scale and the branch slope (about 1.2 kohm at 32 units)
.param steer_v    = 0.08
.param branch_va  = 9.6
* termination: fixed 71.5 ohm, LSB leg 5 kohm with its switch 6.5% on top
.param term_fixed = 71.5
.param term_lsb   = {5000*1.065}

* ------------------------------------------------------------------------------
* Code weights
* ------------------------------------------------------------------------------
Bmw  mw  vss  V = 32*(v(main5,vss) > 0.5*v(vdd,vss) ? 1 : 0) + 16*(v(main4,vss) > 0.5*v(vdd,vss) ? 1 : 0)
+               + 8*(v(main3,vss) > 0.5*v(vdd,vss) ? 1 : 0) + 4*(v(main2,vss) > 0.5*v(vdd,vss) ? 1 : 0)
+               + 2*(v(main1,vss) > 0.5*v(vdd,vss) ? 1 : 0) + (v(main0,vss) > 0.5*v(vdd,vss) ? 1 : 0)
Bpw  pw  vss  V = 8*(v(post3,vss) > 0.5*v(vdd,vss) ? 1 : 0) + 4*(v(post2,vss) > 0.5*v(vdd,vss) ? 1 : 0)
+               + 2*(v(post1,vss) > 0.5*v(vdd,vss) ? 1 : 0) + (v(post0,vss) > 0.5*v(vdd,vss) ? 1 : 0)
Brw  rw  vss  V = 4*(v(pre2,vss) > 0.5*v(vdd,vss) ? 1 : 0) + 2*(v(pre1,vss) > 0.5*v(vdd,vss) ? 1 : 0)
+               + (v(pre0,vss) > 0.5*v(vdd,vss) ? 1 : 0)
Btw  tw  vss  V = 32*(v(term5,vss) > 0.5*v(vdd,vss) ? 1 : 0) + 16*(v(term4,vss) > 0.5*v(vdd,vss) ? 1 : 0)
+               + 8*(v(term3,vss) > 0.5*v(vdd,vss) ? 1 : 0) + 4*(v(term2,vss) > 0.5*v(vdd,vss) ? 1 : 0)
+               + 2*(v(term1,vss) > 0.5*v(vdd,vss) ? 1 : 0) + (v(term0,vss) > 0.5*v(vdd,vss) ? 1 : 0)
Bunit unit vss V = max(unit_slope*(v(vbn,vss) - unit_vth), 0)
Rmw  mw    vss  1meg
Rpw  pw    vss  1meg
Rrw  rw    vss  1meg
Rtw  tw    vss  1meg
Run  unit  vss  1meg

* ------------------------------------------------------------------------------
* Steered tap currents
* ------------------------------------------------------------------------------
* Main pulls txn when mainp is high; post and pre pull the other side. Each
* side's current folds back below 0.1 V at the pad, as the tails would.
Bsn  txn  vss  I = v(unit)*(1 + (v(txn,vss) - 0.5)/branch_va)*(1 - exp(-max(v(txn,vss), 0)/0.1))*(
+      v(mw)*(1 + tanh(v(mainp,mainn)/steer_v))/2
+    + v(pw)*(1 - tanh(v(postp,postn)/steer_v))/2
+    + v(rw)*(1 - tanh(v(prep,pren)/steer_v))/2)
Bsp  txp  vss  I = v(unit)*(1 + (v(txp,vss) - 0.5)/branch_va)*(1 - exp(-max(v(txp,vss), 0)/0.1))*(
+      v(mw)*(1 - tanh(v(mainp,mainn)/steer_v))/2
+    + v(pw)*(1 + tanh(v(postp,postn)/steer_v))/2
+    + v(rw)*(1 + tanh(v(prep,pren)/steer_v))/2)

* ------------------------------------------------------------------------------
* Termination
* ------------------------------------------------------------------------------
Btp  vdd  txp  I = v(vdd,txp)*(1/term_fixed + v(tw)/term_lsb)/rscale
Btn  vdd  txn  I = v(vdd,txn)*(1/term_fixed + v(tw)/term_lsb)/rscale

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
Cgmp  mainp  vss  {15f*cscale}
Cgmn  mainn  vss  {15f*cscale}
Cgpp  postp  vss  {6f*cscale}
Cgpn  postn  vss  {6f*cscale}
Cgrp  prep   vss  {3f*cscale}
Cgrn  pren   vss  {3f*cscale}
Ctxp  txp    vss  {40f*cscale}
Ctxn  txn    vss  {40f*cscale}
Cvbn  vbn    vss  {10f*cscale}
.ends zardo_driver
