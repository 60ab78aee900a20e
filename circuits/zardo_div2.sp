* ==============================================================================
* zardo_div2.sp : CML divide-by-2 with reset
* ==============================================================================
* Master and slave latches in a loop. q changes sign after each rising edge of
* ckp - ckn. While rstb is low the reset devices take most of each tail
* current and force q = 0 (qp low) and m = 0, so the first rising edge after
* rstb rises sets q = 1. itail is the current of both latches together, and
* the fins and loads scale with it.

.subckt zardo_div2 ckp ckn rstb qp qn vbn vdd vss itail=1m

* reset
Nrstp  rst   rstb  vdd  vdd  pmos_slvt l=20n nfin=2          $ static reset, no timing
Nrstn  rst   rstb  vss  vss  nmos_slvt l=20n nfin=2

* ------------------------------------------------------------------------------
* Master, transparent while ckp < ckn, m = not q
* ------------------------------------------------------------------------------
Rmp    vdd   mp    {680m/itail*rscale}                       $ 0.34 V at itail/2, 0.29 V at ss
Rmn    vdd   mn    {680m/itail*rscale}
Nmdp   mn    qn    xm   vss  nmos_slvt l=20n nfin={max(1,floor(24*itail/1m+0.5))}   $ 21 uA/fin at Vgs 0.45 V, gm/ID 4.8 /V (tt table)
Nmdn   mp    qp    xm   vss  nmos_slvt l=20n nfin={max(1,floor(24*itail/1m+0.5))}
Nmhp   mn    mp    ym   vss  nmos_slvt l=20n nfin={max(1,floor(72*itail/1m+0.5))}   $ 3.5 uA/fin balanced at Vgs 0.26 V, gm/ID 17 /V (tt table): gm R 2.8
Nmhn   mp    mn    ym   vss  nmos_slvt l=20n nfin={max(1,floor(72*itail/1m+0.5))}
Nmct   xm    ckn   tm   vss  nmos_lvt  l=20n nfin={max(1,floor(128*itail/1m+0.5))}   $ triode switch, wide to hold the tail at 0.15 V at ss on a 0.34 V clock
Nmch   ym    ckp   tm   vss  nmos_lvt  l=20n nfin={max(1,floor(128*itail/1m+0.5))}
Nmt    tm    vbn   vss  vss  nmos_slvt l=20n nfin={max(1,floor(26*itail/1m+0.5))}   $ itail/2 on vbncore, 19 uA/fin at Vgs 0.48 V (tt)
Nmr    mp    rst   tm   vss  nmos_slvt l=20n nfin={max(1,floor(64*itail/1m+0.5))}   $ outweighs the clock pair

* ------------------------------------------------------------------------------
* Slave, transparent while ckp > ckn, q = m
* ------------------------------------------------------------------------------
Rsp    vdd   qp    {680m/itail*rscale}
Rsn    vdd   qn    {680m/itail*rscale}
Nsdp   qn    mp    xs   vss  nmos_slvt l=20n nfin={max(1,floor(24*itail/1m+0.5))}   $ as the master
Nsdn   qp    mn    xs   vss  nmos_slvt l=20n nfin={max(1,floor(24*itail/1m+0.5))}
Nshp   qn    qp    ys   vss  nmos_slvt l=20n nfin={max(1,floor(72*itail/1m+0.5))}
Nshn   qp    qn    ys   vss  nmos_slvt l=20n nfin={max(1,floor(72*itail/1m+0.5))}
Nsct   xs    ckp   ts   vss  nmos_lvt  l=20n nfin={max(1,floor(128*itail/1m+0.5))}
Nsch   ys    ckn   ts   vss  nmos_lvt  l=20n nfin={max(1,floor(128*itail/1m+0.5))}
Nst    ts    vbn   vss  vss  nmos_slvt l=20n nfin={max(1,floor(26*itail/1m+0.5))}
Nsr    qp    rst   ts   vss  nmos_slvt l=20n nfin={max(1,floor(64*itail/1m+0.5))}

* wire
Cwrst  rst   vss   {0.15f*wire*cscale}
Cwmp   mp    vss   {0.15f*wire*cscale}
Cwmn   mn    vss   {0.15f*wire*cscale}
Cwxm   xm    vss   {0.15f*wire*cscale}
Cwym   ym    vss   {0.15f*wire*cscale}
Cwtm   tm    vss   {0.15f*wire*cscale}
Cwxs   xs    vss   {0.15f*wire*cscale}
Cwys   ys    vss   {0.15f*wire*cscale}
Cwts   ts    vss   {0.15f*wire*cscale}

.ends zardo_div2
