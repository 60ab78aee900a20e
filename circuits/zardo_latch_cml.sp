* ==============================================================================
* zardo_latch_cml.sp : half-rate CML latch
* ==============================================================================
* Transparent while ckp > ckn, holds while ckp < ckn. Three devices stack in
* 0.665 V because both pairs run at low current density and the wide clock
* pair drops about 55 mV in triode, so the tail keeps at least 0.17 V at ss.
* The clock pair is lvt and the regeneration pair wide because both leak in
* hold: with a 48-fin slvt clock pair and 28-fin regeneration pair the held
* swing fell to 0.25 V at tt against new data at the input. The loads are
* sized for a 0.4 V swing at ss, which the mux needs to turn its off side off.
* itail sets the current, and the fins and loads scale with it.

.subckt zardo_latch_cml dp dn ckp ckn qp qn vbn vdd vss itail=0.4m

* loads
Rp     vdd  qp   {440m/itail*rscale}                        $ 0.44 V, 0.40 V at ss
Rn     vdd  qn   {440m/itail*rscale}

* input pair
Ndp    qn   dp   x    vss  nmos_slvt l=20n nfin={floor(itail/12.5u+0.5)}   $ 12 uA/fin at Vgs 0.36 V (tt table), takes rail inputs too
Ndn    qp   dn   x    vss  nmos_slvt l=20n nfin={floor(itail/12.5u+0.5)}

* regeneration pair
Nqp    qn   qp   y    vss  nmos_slvt l=20n nfin={floor(itail/7.14u+0.5)}   $ gm/ID 17 /V at 3.6 uA/fin balanced (tt table), low off leakage in hold
Nqn    qp   qn   y    vss  nmos_slvt l=20n nfin={floor(itail/7.14u+0.5)}

* clock pair
Nckp   x    ckp  t    vss  nmos_lvt  l=20n nfin={floor(itail/6.25u+0.5)}   $ triode switch
Nckn   y    ckn  t    vss  nmos_lvt  l=20n nfin={floor(itail/6.25u+0.5)}

* tail
Ntail  t    vbn  vss  vss  nmos_slvt l=20n nfin={floor(itail/20u+0.5)}     $ itail on vbncore, 20 uA/fin at Vgs 0.48 V (tt)

* wire
Cx     x    vss  {0.15f*wire*cscale}
Cy     y    vss  {0.15f*wire*cscale}
Ct     t    vss  {0.15f*wire*cscale}

.ends zardo_latch_cml
