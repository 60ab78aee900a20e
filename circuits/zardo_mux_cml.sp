* ==============================================================================
* zardo_mux_cml.sp : CML 2:1 mux with its tap pre-driver
* ==============================================================================
* y = a while ckp > ckn, y = b while ckp < ckn. ipd is the pre-driver tail
* current: 1.9 mA for main, 1.2 mA for post, 0.8 mA for pre.

.subckt zardo_mux_cml ap an bp bn ckp ckn yp yn vbn vdd vss ipd=1.9m

* ------------------------------------------------------------------------------
* Mux, 0.4 mA
* ------------------------------------------------------------------------------
Rmp    vdd  mp   {900*rscale}                               $ 0.36 V, keeps the off pre-driver side off
Rmn    vdd  mn   {900*rscale}

Nap    mn   ap   xa   vss  nmos_slvt l=20n nfin=32          $ as the latch input pair, 12 uA/fin at Vgs 0.36 V (tt table)
Nan    mp   an   xa   vss  nmos_slvt l=20n nfin=32
Nbp    mn   bp   xb   vss  nmos_slvt l=20n nfin=32
Nbn    mp   bn   xb   vss  nmos_slvt l=20n nfin=32

Ncka   xa   ckp  tm   vss  nmos_lvt  l=20n nfin=64          $ triode switch, low off leakage
Nckb   xb   ckn  tm   vss  nmos_lvt  l=20n nfin=64

Ntm    tm   vbn  vss  vss  nmos_slvt l=20n nfin=20          $ 0.4 mA on vbncore, 20 uA/fin at Vgs 0.44 V (tt table)

* ------------------------------------------------------------------------------
* Pre-driver, ipd
* ------------------------------------------------------------------------------
* The pair is sized once, for the main tap, so that every mux sees the same
* load and the three taps leave their muxes together. The dummy gates on the
* outputs bring post and pre to the main tap's time constant into their pairs.
Rpp    vdd  yp   {440m/ipd*rscale}                          $ 0.40 V a side at tt
Rpn    vdd  yn   {440m/ipd*rscale}

Npp    yn   mp   sp   vss  nmos_slvt l=20n nfin=132         $ 14 uA/fin at 1.9 mA, Vgs 0.38 V (tt table)
Npn    yp   mn   sp   vss  nmos_slvt l=20n nfin=132

Ntp    sp   vbn  vss  vss  nmos_slvt l=20n nfin={floor(ipd/20u+0.5)}   $ ipd on vbncore at 20 uA/fin, Vgs 0.44 V (tt table)

* The trim is a capacitor of the gate it stands for (slvt Cgg of about 50 aF a
* fin at 0.35 to 0.55 V, tt table). A gate with drain, source and body on vss
* made the whole lane's operating point singular.
Ccyp   yp   vss  {max(1, floor((1.9m-ipd)/10u+0.5))*50a*cscale}  $ skew trim
Ccyn   yn   vss  {max(1, floor((1.9m-ipd)/10u+0.5))*50a*cscale}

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
