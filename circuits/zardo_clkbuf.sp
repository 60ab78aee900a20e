* ==============================================================================
* zardo_clkbuf.sp : CML buffer of the 8 GHz clock
* ==============================================================================
* The first buffer takes the bench clock at CML levels (high at vdd, 0.3 V a
* side). Later buffers of the same cell delay the latch clock behind the mux
* clock. itail sets the current, and the fins and loads scale with it. cload
* is the delay capacitance on each output of a delay stage.

.subckt zardo_clkbuf inp inn outp outn vbn vdd vss itail=3m cload=0

* loads
* With ss devices and fast passives every load falls by a third but the core
* current rises by only a sixth. At 0.25 V a side the muxes' clock pairs no
* longer moved their whole tail and the main tap's edge grew by 1.7 ps, so
* the loads are sized for 0.29 V a side there.
Rp     vdd   outp  {480m/itail*rscale}                       $ 0.37 V, 0.34 V at ss, 0.29 V at ss with fast passives
Rn     vdd   outn  {480m/itail*rscale}

* input pair
Nip    outn  inp   tail vss  nmos_slvt l=20n nfin={max(2,floor(200*itail/3m+0.5))}   $ 15 uA/fin at Vgs 0.39 V, gm/ID 6.6 /V (tt table), tail at 0.22 V
Nin    outp  inn   tail vss  nmos_slvt l=20n nfin={max(2,floor(200*itail/3m+0.5))}

* tail
Ntail  tail  vbn   vss  vss  nmos_slvt l=20n nfin={max(1,floor(140*itail/3m+0.5))}   $ itail on vbncore, 21 uA/fin at Vgs 0.48 V (tt)

* delay load
Cdp    outp  vss   {max(cload, 1a)*cscale}
Cdn    outn  vss   {max(cload, 1a)*cscale}

* wire
Cwtail tail  vss   {0.15f*wire*cscale}

.ends zardo_clkbuf
