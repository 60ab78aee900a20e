* ==============================================================================
* zardo_clkbuf.sp : CML buffer of the 8 GHz bench clock
* ==============================================================================
* The input pair takes the bench clock at CML levels (high at vdd, 0.3 V a
* side). Its output drives the clock pairs of seven latches, three muxes and
* the first divider.

.subckt zardo_clkbuf inp inn outp outn vbn vdd vss

* loads
Rp     vdd   outp  {128*rscale}                              $ 0.35 V at 3 mA, 0.31 V at ss
Rn     vdd   outn  {128*rscale}

* input pair
Nip    outn  inp   tail vss  nmos_slvt l=20n nfin=200         $ 15 uA/fin at Vgs 0.39 V, gm/ID 6.6 /V (tt table), tail at 0.22 V
Nin    outp  inn   tail vss  nmos_slvt l=20n nfin=200

* tail
Ntail  tail  vbn   vss  vss  nmos_slvt l=20n nfin=140         $ 3.0 mA on vbncore, 21 uA/fin at Vgs 0.45 V (tt table)

* wire
Cwtail tail  vss   {0.15f*wire*cscale}

.ends zardo_clkbuf
