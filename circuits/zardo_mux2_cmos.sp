* ==============================================================================
* zardo_mux2_cmos.sp : CMOS 2:1 mux with retiming latch
* ==============================================================================
* a and b are taken on the rising edge of ck. y carries a while ck is high and
* b while ck is low, and yb is its complement. The select has one path of
* each polarity, so y and yb switch on the same clock edge without an
* inverter of skew between them. Sizes are set by the 4 GHz cells, which
* drive a CML latch pair. The lvt FO4 delay is 8.9 ps at ss and lvt carries
* 30 uA (n) and 25 uA (p) a fin at ss (tables/).

.subckt zardo_mux2_cmos a b ck ckb y yb vdd vss

* ------------------------------------------------------------------------------
* Latch of a, transparent while ck is low
* ------------------------------------------------------------------------------
Nai     a     ckb  xa    vss  nmos_lvt  l=20n nfin=1   $ input gate, loads the driver least
Npai    a     ck   xa    vdd  pmos_lvt  l=20n nfin=1
Naf     xab   xa   vss   vss  nmos_lvt  l=20n nfin=2   $ drives the select into m
Npaf    xab   xa   vdd   vdd  pmos_lvt  l=20n nfin=2
Nak     xa    ck   kan   vss  nmos_rvt  l=20n nfin=1   $ rvt keeper, a stack of two at 40% of the input gate (ss table)
Nakd    kan   xab  vss   vss  nmos_rvt  l=20n nfin=1
Npak    xa    ckb  kap   vdd  pmos_rvt  l=20n nfin=1
Npakd   kap   xab  vdd   vdd  pmos_rvt  l=20n nfin=1

* ------------------------------------------------------------------------------
* Master of b, transparent while ck is low
* ------------------------------------------------------------------------------
Nmi     b     ckb  xm    vss  nmos_lvt  l=20n nfin=1   $ as the latch of a
Npmi    b     ck   xm    vdd  pmos_lvt  l=20n nfin=1
Nmf     xmb   xm   vss   vss  nmos_lvt  l=20n nfin=1   $ drives only the slave gate
Npmf    xmb   xm   vdd   vdd  pmos_lvt  l=20n nfin=1
Nmk     xm    ck   kmn   vss  nmos_rvt  l=20n nfin=1
Nmkd    kmn   xmb  vss   vss  nmos_rvt  l=20n nfin=1
Npmk    xm    ckb  kmp   vdd  pmos_rvt  l=20n nfin=1
Npmkd   kmp   xmb  vdd   vdd  pmos_rvt  l=20n nfin=1

* ------------------------------------------------------------------------------
* Slave of b, transparent while ck is high
* ------------------------------------------------------------------------------
Nsi     xmb   ck   xs    vss  nmos_lvt  l=20n nfin=1   $ has a whole half cycle to settle
Npsi    xmb   ckb  xs    vdd  pmos_lvt  l=20n nfin=1
Nsf     xsb   xs   vss   vss  nmos_lvt  l=20n nfin=2   $ drives the select into mb
Npsf    xsb   xs   vdd   vdd  pmos_lvt  l=20n nfin=2
Nsk     xs    ckb  ksn   vss  nmos_rvt  l=20n nfin=1
Nskd    ksn   xsb  vss   vss  nmos_rvt  l=20n nfin=1
Npsk    xs    ck   ksp   vdd  pmos_rvt  l=20n nfin=1
Npskd   ksp   xsb  vdd   vdd  pmos_rvt  l=20n nfin=1

* ------------------------------------------------------------------------------
* Second polarity, kept off the storage nodes
* ------------------------------------------------------------------------------
Nab     at    xab  vss   vss  nmos_lvt  l=20n nfin=2   $ drives the select into mb
Npab    at    xab  vdd   vdd  pmos_lvt  l=20n nfin=2
Nbb     bt    xsb  vss   vss  nmos_lvt  l=20n nfin=2   $ drives the select into m
Npbb    bt    xsb  vdd   vdd  pmos_lvt  l=20n nfin=2

* ------------------------------------------------------------------------------
* Select on ck
* ------------------------------------------------------------------------------
Nya     xab   ck   m     vss  nmos_lvt  l=20n nfin=3   $ m about one lvt FO4 after ck at ss (8.9 ps, ss table)
Npya    xab   ckb  m     vdd  pmos_lvt  l=20n nfin=3
Nyb     bt    ckb  m     vss  nmos_lvt  l=20n nfin=3
Npyb    bt    ck   m     vdd  pmos_lvt  l=20n nfin=3
Nza     at    ck   mb    vss  nmos_lvt  l=20n nfin=3
Npza    at    ckb  mb    vdd  pmos_lvt  l=20n nfin=3
Nzb     xsb   ckb  mb    vss  nmos_lvt  l=20n nfin=3
Npzb    xsb   ck   mb    vdd  pmos_lvt  l=20n nfin=3

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------
Ny      y     m    vss   vss  nmos_lvt  l=20n nfin=5   $ 4 fF at fanout 11, about two lvt FO4 at ss (ss table)
Npy     y     m    vdd   vdd  pmos_lvt  l=20n nfin=5   $ 3 fins would be fanout 18
Nyo     yb    mb   vss   vss  nmos_lvt  l=20n nfin=5
Npyo    yb    mb   vdd   vdd  pmos_lvt  l=20n nfin=5

* ------------------------------------------------------------------------------
* Wire
* ------------------------------------------------------------------------------
Cxa     xa    vss  {0.15f*wire*cscale}
Cxab    xab   vss  {0.15f*wire*cscale}
Ckan    kan   vss  {0.15f*wire*cscale}
Ckap    kap   vss  {0.15f*wire*cscale}
Cxm     xm    vss  {0.15f*wire*cscale}
Cxmb    xmb   vss  {0.15f*wire*cscale}
Ckmn    kmn   vss  {0.15f*wire*cscale}
Ckmp    kmp   vss  {0.15f*wire*cscale}
Cxs     xs    vss  {0.15f*wire*cscale}
Cxsb    xsb   vss  {0.15f*wire*cscale}
Cksn    ksn   vss  {0.15f*wire*cscale}
Cksp    ksp   vss  {0.15f*wire*cscale}
Cat     at    vss  {0.15f*wire*cscale}
Cbt     bt    vss  {0.15f*wire*cscale}
Cm      m     vss  {0.15f*wire*cscale}
Cmb     mb    vss  {0.15f*wire*cscale}

.ends zardo_mux2_cmos
