* ==============================================================================
* zardo_mux_cml.sp : CML 2:1 mux with its tap pre-driver
* ==============================================================================
* y = a while ckp > ckn, y = b while ckp < ckn. With en low the cell draws
* no current and y sits at vss on both sides. ipd is the pre-driver tail
* current and trim the capacitance that brings a tap to the main tap's delay.
* Every size of the cell follows ipd, so the pre-driver keeps its swing, its
* pair and tail their current densities, and the mux its edge into the pair.

.subckt zardo_mux_cml ap an bp bn ckp ckn yp yn en vbn vdd vss ipd=5.4m trim=0

* The mux runs a third of the pre-driver's current, 1.8 mA for the main tap.
.param imux={ipd/3}

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
* The tails' gates (vbt) follow vbn through a transmission gate while en is
* high, and sit on vss while it is low. The gate is wide enough that the
* tails' kick from their drains stays on the shared bias line. The inverter
* also drives the pre-driver's load switches.
Nenn   enb  en   vss  vss  nmos_slvt l=20n nfin={max(2,floor(ipd/250u+0.5))}
Nenp   enb  en   vdd  vdd  pmos_slvt l=20n nfin={max(2,floor(ipd/250u+0.5))}
Ngn    vbt  en   vbn  vss  nmos_slvt l=20n nfin=8
Ngp    vbt  enb  vbn  vdd  pmos_slvt l=20n nfin=8
Ngoff  vbt  enb  vss  vss  nmos_slvt l=20n nfin=2

* ------------------------------------------------------------------------------
* Mux, ipd/3
* ------------------------------------------------------------------------------
* The mux must swing down to about 0.19 V at ss, and to 0.20 V with ff
* devices at 100 C on 0.665 V, so that the pre-driver's off side carries under
* 1% of its current. Every device below the loads is wide to leave that
* headroom, and the tail runs near 0.11 V.
Rmp    vdd  mp   {650m/imux*rscale}                         $ 0.44 V at ss, 0.43 V with ff devices at 100 C on 0.665 V
Rmn    vdd  mn   {650m/imux*rscale}

* With the latch swing of 0.4 V at ss the off data device still carries a
* few percent of the mux current, which held the high level 30 to 60 mV
* under vdd. The cross-coupled pmos pair pulls the high side back towards
* vdd and speeds the end of each edge into the pre-driver. At 56 fins a
* milliampere a DC sweep at ff shows a hysteresis band of +/-14 mV of
* differential input, small against the 0.44 V latch swing.
Nrp    mp   mn   vdd  vdd  pmos_slvt l=20n nfin={max(1,floor(imux/17.9u+0.5))}   $ 56 fins a milliampere
Nrn    mn   mp   vdd  vdd  pmos_slvt l=20n nfin={max(1,floor(imux/17.9u+0.5))}

Nap    mn   ap   xa   vss  nmos_slvt l=20n nfin={max(1,floor(imux/12.5u+0.5))}   $ 12.5 uA/fin, in triode with the low level at 0.21 V (ss)
Nan    mp   an   xa   vss  nmos_slvt l=20n nfin={max(1,floor(imux/12.5u+0.5))}
Nbp    mn   bp   xb   vss  nmos_slvt l=20n nfin={max(1,floor(imux/12.5u+0.5))}
Nbn    mp   bn   xb   vss  nmos_slvt l=20n nfin={max(1,floor(imux/12.5u+0.5))}

* When the mux changes side on new data, the on data device's channel rises
* with its drain and pushed its latch's output 0.14 V above vdd at ff. A
* device of the same size with source and drain on the opposite output,
* which falls as much, takes that charge back from the gate.
Nxap   mp   ap   mp   vss  nmos_slvt l=20n nfin={max(1,floor(imux/12.5u+0.5))}
Nxan   mn   an   mn   vss  nmos_slvt l=20n nfin={max(1,floor(imux/12.5u+0.5))}
Nxbp   mp   bp   mp   vss  nmos_slvt l=20n nfin={max(1,floor(imux/12.5u+0.5))}
Nxbn   mn   bn   mn   vss  nmos_slvt l=20n nfin={max(1,floor(imux/12.5u+0.5))}

Ncka   xa   ckp  tm   vss  nmos_lvt  l=20n nfin={max(1,floor(imux/6.25u+0.5))}   $ triode switch, low off leakage
Nckb   xb   ckn  tm   vss  nmos_lvt  l=20n nfin={max(1,floor(imux/6.25u+0.5))}

Ntm    tm   vbt  vss  vss  nmos_slvt l=20n nfin={max(1,floor(imux/13.3u+0.5))}   $ imux on vbncore, 14 uA/fin at Vgs 0.48 V (tt) with its drain near 0.11 V

* ------------------------------------------------------------------------------
* Pre-driver, ipd
* ------------------------------------------------------------------------------
* The rvt tap pairs switch fully on this swing (the main tap's off side
* carries 0.05% at ss), so the load is small for the current and the main
* tap's 1500 gate fins a side see 70 ohm.
*
* Each load returns through its own switch, so that with en low the outputs
* rest on vss and the tap pair stays off. With its gates at vdd and its tail
* off, the pair joined the two pads through its common source and took the
* output resistance at ss from 50.0 to 44.6 ohm. A switch carries no current
* on the high side, so the high level stays at vdd. It takes 5% of the leg at
* tt (6.6 kohm a fin), and the resistor the rest.
Nlp    vlp  enb  vdd  vdd  pmos_slvt l=20n nfin={max(1,floor(ipd*347k+0.5))}   $ 3.5 ohm for the main tap at tt, 5.1 at ss, 2.7 at ff
Nln    vln  enb  vdd  vdd  pmos_slvt l=20n nfin={max(1,floor(ipd*347k+0.5))}
Rpp    vlp  yp   {361m/ipd*rscale}                          $ 0.36 V at ss, 0.40 V at tt with the switch
Rpn    vln  yn   {361m/ipd*rscale}
Noffp  yp   enb  vss  vss  nmos_slvt l=20n nfin=2
Noffn  yn   enb  vss  vss  nmos_slvt l=20n nfin=2

Npp    yn   mp   sp   vss  nmos_slvt l=20n nfin={max(1,floor(ipd/12u+0.5))}      $ 12 uA/fin at Vgs 0.36 V (tt table)
Npn    yp   mn   sp   vss  nmos_slvt l=20n nfin={max(1,floor(ipd/12u+0.5))}

Ntp    sp   vbt  vss  vss  nmos_slvt l=20n nfin={max(1,floor(ipd/20u+0.5))}      $ ipd on vbncore, 20 uA/fin at Vgs 0.48 V (tt)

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
Cvbt   vbt  vss  {0.15f*wire*cscale}

.ends zardo_mux_cml
