* ==============================================================================
* zardo_mux_cml.sp : CML 2:1 mux with its tap pre-driver
* ==============================================================================
* y = a while ckp > ckn, y = b while ckp < ckn. ipd is the pre-driver tail
* current (main 3.2 mA, post 1.5 mA, pre 1.0 mA) and trim the capacitance that
* brings post and pre to the main tap's delay.

.subckt zardo_mux_cml ap an bp bn ckp ckn yp yn vbn vdd vss ipd=2.8m trim=0

* ------------------------------------------------------------------------------
* Mux, 1.0 mA
* ------------------------------------------------------------------------------
* The mux must swing down to about 0.19 V at ss, and to 0.20 V with ff
* devices at 100 C on 0.665 V, so that the pre-driver's off side carries under
* 1% of its current. Every device below the loads is wide to leave that
* headroom, and the tail runs near 0.11 V.
Rmp    vdd  mp   {650*rscale}                               $ 0.44 V at ss, 0.43 V with ff devices at 100 C on 0.665 V
Rmn    vdd  mn   {650*rscale}

* With the latch swing of 0.4 V at ss the off data device still carries a
* few percent of the mux current, which held the high level 30 to 60 mV
* under vdd. The cross-coupled pmos pair pulls the high side back towards
* vdd and speeds the end of each edge into the pre-driver. At 56 fins a DC
* sweep at ff shows a hysteresis band of +/-14 mV of differential input,
* small against the 0.44 V latch swing.
Nrp    mp   mn   vdd  vdd  pmos_slvt l=20n nfin=56
Nrn    mn   mp   vdd  vdd  pmos_slvt l=20n nfin=56

Nap    mn   ap   xa   vss  nmos_slvt l=20n nfin=80          $ 12.5 uA/fin, in triode with the low level at 0.21 V (ss)
Nan    mp   an   xa   vss  nmos_slvt l=20n nfin=80
Nbp    mn   bp   xb   vss  nmos_slvt l=20n nfin=80
Nbn    mp   bn   xb   vss  nmos_slvt l=20n nfin=80

Ncka   xa   ckp  tm   vss  nmos_lvt  l=20n nfin=160         $ triode switch, low off leakage
Nckb   xb   ckn  tm   vss  nmos_lvt  l=20n nfin=160

Ntm    tm   vbn  vss  vss  nmos_slvt l=20n nfin=75          $ 1.0 mA on vbncore, 13 uA/fin with its drain near 0.11 V

* ------------------------------------------------------------------------------
* Pre-driver, ipd
* ------------------------------------------------------------------------------
* One 200-fin pair serves every tap, so the three muxes see the same load.
* The pair is wide so that its common source stays near 0.15 V with the low
* level at 0.25 V (ss).
Rpp    vdd  yp   {512m/ipd*rscale}                          $ 0.41 V at ss, 0.46 V at tt
Rpn    vdd  yn   {512m/ipd*rscale}

Npp    yn   mp   sp   vss  nmos_slvt l=20n nfin=200         $ 16 uA/fin at 3.2 mA, Vgs 0.40 V (tt table)
Npn    yp   mn   sp   vss  nmos_slvt l=20n nfin=200

Ntp    sp   vbn  vss  vss  nmos_slvt l=20n nfin={floor(ipd/20u+0.5)}   $ ipd on vbncore at 20 uA/fin, Vgs 0.48 V (tt table)

* The trim is a plain capacitor. A gate with drain, source and body on vss
* made the whole lane's operating point singular.
Ccyp   yp   vss  {max(trim, 1a)*cscale}                     $ skew trim
Ccyn   yn   vss  {max(trim, 1a)*cscale}

* ------------------------------------------------------------------------------
* Wire
* ------------------------------------------------------------------------------
Cmp    mp   vss  {0.15f*wire*cscale}
Cmn    mn   vss  {0.15f*wire*cscale}
Cxa    xa   vss  {0.15f*wire*cscale}
Cxb    xb   vss  {0.15f*wire*cscale}
Ctm    tm   vss  {0.15f*wire*cscale}
Csp    sp   vss  {0.15f*wire*cscale}

.ends zardo_mux_cml
