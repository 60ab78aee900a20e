* link_driver : output stage parameters of the link model

* ==============================================================================
* Supply, bias and codes
* ==============================================================================
* term5..term0 and swing6..swing0 come in as deck parameters (0 or 1), and
* main_ipd and clock_itail as the lane's top sets them.
Vdd      vdd     0  {vdd}
Vtt      vtt     0  {vdd}
Ven      en      vdd  0

Vs6      swing6  0  {vdd*swing6}
Vs5      swing5  0  {vdd*swing5}
Vs4      swing4  0  {vdd*swing4}
Vs3      swing3  0  {vdd*swing3}
Vs2      swing2  0  {vdd*swing2}
Vs1      swing1  0  {vdd*swing1}
Vs0      swing0  0  {vdd*swing0}
Vt5      term5   0  {vdd*term5}
Vt4      term4   0  {vdd*term4}
Vt3      term3   0  {vdd*term3}
Vt2      term2   0  {vdd*term2}
Vt1      term1   0  {vdd*term1}
Vt0      term0   0  {vdd*term0}

* main 32, and post and pre at 0 until the last runs
Vhi      hi      0  {vdd}
Vlo      lo      0  0
Vpo3     post3   0  0
Vpo2     post2   0  0
Vpo1     post1   0  0
Vpo0     post0   0  0
Vpr2     pre2    0  0
Vpr1     pre1    0  0
Vpr0     pre0    0  0

xbias    swing6 swing5 swing4 swing3 swing2 swing1 swing0 en vbncore vbndrv vdd 0 zardo_bias
Cwcore   vbncore 0  {2f*wire*cscale}
Cwdrv    vbndrv  0  {2f*wire*cscale}

* ==============================================================================
* Clock: 8 GHz bench clock through 50 ohm, 15 ps edges, into the clock buffer
* ==============================================================================
* ckinp falls through its midpoint at 62.5 ps + k*125 ps. In the operating
* points of the dc and ac runs both clock inputs sit at mid swing, so both
* latches pass the bit. A latch held by a static clock settles balanced.
Vckp     ckps    0  dc {vdd-0.15}  PULSE({vdd} {vdd-0.3} 55p 15p 15p 47.5p 125p)
Vckn     ckns    0  dc {vdd-0.15}  PULSE({vdd-0.3} {vdd} 55p 15p 15p 47.5p 125p)
Rckp     ckps    ckinp  50
Rckn     ckns    ckinn  50
Cwckinp  ckinp   0  {1f*wire*cscale}
Cwckinn  ckinn   0  {1f*wire*cscale}
xclkbuf  ckinp ckinn ckp ckn vbncore vdd 0 zardo_clkbuf itail={clock_itail}
Cwckp    ckp     0  {5f*wire*cscale}
Cwckn    ckn     0  {5f*wire*cscale}

* ==============================================================================
* Main tap data: two half-rate latches into the main mux and pre-driver
* ==============================================================================
* Each latch input comes from a CMOS inverter pair fed with real edges. Both
* latches see the same bit, so the mux output makes one rise near 500 ps and
* one fall near 1125 ps. The dc values set the bit of the operating points.
Vda      dasp    0  dc {vdd}  PWL(0 {vdd} 420p {vdd} 430p 0 1045p 0 1055p {vdd})
Vdan     dasn    0  dc 0      PWL(0 0 420p 0 430p {vdd} 1045p {vdd} 1055p 0)
Vdb      dbsp    0  dc {vdd}  PWL(0 {vdd} 482.5p {vdd} 492.5p 0 1107.5p 0 1117.5p {vdd})
Vdbn     dbsn    0  dc 0      PWL(0 0 482.5p 0 492.5p {vdd} 1107.5p {vdd} 1117.5p 0)
Nda1     dadp    dasp   0    0    nmos_slvt l=20n nfin=4
Nda2     dadp    dasp   vdd  vdd  pmos_slvt l=20n nfin=6
Nda3     dadn    dasn   0    0    nmos_slvt l=20n nfin=4
Nda4     dadn    dasn   vdd  vdd  pmos_slvt l=20n nfin=6
Ndb1     dbdp    dbsp   0    0    nmos_slvt l=20n nfin=4
Ndb2     dbdp    dbsp   vdd  vdd  pmos_slvt l=20n nfin=6
Ndb3     dbdn    dbsn   0    0    nmos_slvt l=20n nfin=4
Ndb4     dbdn    dbsn   vdd  vdd  pmos_slvt l=20n nfin=6

xlata    dadp dadn ckn ckp lap lan vbncore vdd 0 zardo_latch_cml
xlatb    dbdp dbdn ckp ckn lbp lbn vbncore vdd 0 zardo_latch_cml
Cwlap    lap     0  {1f*wire*cscale}
Cwlan    lan     0  {1f*wire*cscale}
Cwlbp    lbp     0  {1f*wire*cscale}
Cwlbn    lbn     0  {1f*wire*cscale}
xmux     lap lan lbp lbn ckp ckn mainp mainn vbncore vdd 0 zardo_mux_cml ipd={main_ipd}
Cwmainp  mainp   0  {3f*wire*cscale}
Cwmainn  mainn   0  {3f*wire*cscale}

* Post and pre pairs at the pre-drivers' static levels, holding a 1
Vpostp   postp   0  {vdd}
Vpostn   postn   0  {vdd-0.4}
Vprep    prep    0  {vdd}
Vpren    pren    0  {vdd-0.4}

* ==============================================================================
* Output stage, pads, long channel and far end
* ==============================================================================
xdrv     prep pren mainp mainn postp postn pre2 pre1 pre0 hi lo lo lo lo lo post3 post2 post1 post0
+        term5 term4 term3 term2 term1 term0 txp txn vbndrv vdd 0 zardo_driver
Cwtxp    txp     0  {10f*wire*cscale}
Cwtxn    txn     0  {10f*wire*cscale}
Cpadp    txp     0  {150f*cscale}
Cpadn    txn     0  {150f*cscale}

* AC probes: a differential current into the pads, and the current into the
* channel through zero-volt monitors
Iacp     0       txp  dc 0  ac 1
Iacn     0       txn  dc 0  ac 1 180
Vmonp    txp     chp  0
Vmonn    txn     chn  0

xchannel chp chn rxp rxn zardo_channel_long
Cfarp    rxp     0  {150f*cscale}
Cfarn    rxn     0  {150f*cscale}
Rfarp    rxp     vtt  50
Rfarn    rxn     vtt  50

.control
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------------------
* DC levels with the bit at 0 and at 1
* ------------------------------------------------------------------------------
op
let vdd_v = v(vdd)
set supply = "$&vdd_v"
let vlow_v = vdd_v - 0.4
set low = "$&vlow_v"
echo "dc0_txp = $&v(txp)"
echo "dc0_txn = $&v(txn)"
echo "dc0_rxp = $&v(rxp)"
echo "dc0_rxn = $&v(rxn)"
echo "dc0_mainp = $&v(mainp)"
echo "dc0_mainn = $&v(mainn)"
alter vda dc = 0
alter vdb dc = 0
alter vdan dc = $supply
alter vdbn dc = $supply
op
echo "dc1_txp = $&v(txp)"
echo "dc1_txn = $&v(txn)"
echo "dc1_rxp = $&v(rxp)"
echo "dc1_rxn = $&v(rxn)"
echo "dc1_mainp = $&v(mainp)"
echo "dc1_mainn = $&v(mainn)"
echo "dc1_lap = $&v(lap)"
echo "dc1_lan = $&v(lan)"
echo "check_smain_v = $&v(xdrv.smain)"
echo "check_tmain5_v = $&v(xdrv.tmain5)"
echo "check_vbndrv_v = $&v(vbndrv)"

* ------------------------------------------------------------------------------
* Pad admittance of the biased stage, differential drive
* ------------------------------------------------------------------------------
ac lin 80 0.1g 8g
let yp = (1 - i(vmonp))/v(txp)
let yn = (-1 - i(vmonn))/v(txn)
let yp_re_low = real(yp[0])
let yn_re_low = real(yn[0])
let yp_re_high = real(yp[79])
let yn_re_high = real(yn[79])
let yp_im_high = imag(yp[79])
let yn_im_high = imag(yn[79])
let f_low = real(frequency[0])
let f_high = real(frequency[79])
echo "ac_f_low = $&f_low"
echo "ac_f_high = $&f_high"
echo "ac_yp_re_low = $&yp_re_low"
echo "ac_yn_re_low = $&yn_re_low"
echo "ac_yp_re_high = $&yp_re_high"
echo "ac_yn_re_high = $&yn_re_high"
echo "ac_yp_im_high = $&yp_im_high"
echo "ac_yn_im_high = $&yn_im_high"

* ------------------------------------------------------------------------------
* One rise and one fall of the main tap
* ------------------------------------------------------------------------------
save v(txp) v(txn) v(rxp) v(rxn) v(mainp) v(mainn) @n.xdrv.nmainp[ids] @n.xdrv.nmainn[ids] @n.xdrv.nmainlp[ids] @n.xdrv.nmainln[ids]
tran 0.5p 1450p 0 0.5p
linearize
let itap = @n.xdrv.nmainp[ids] + @n.xdrv.nmainlp[ids] - @n.xdrv.nmainn[ids] - @n.xdrv.nmainln[ids]
let vpad = v(txp) - v(txn)
let vin = v(mainp) - v(mainn)
wrdata edge.txt itap vpad vin

* ------------------------------------------------------------------------------
* DC levels of runs of 1s and of 0s with the long preset (main 32, post 14, pre 2)
* ------------------------------------------------------------------------------
alter vpo3 dc = $supply
alter vpo2 dc = $supply
alter vpo1 dc = $supply
alter vpr1 dc = $supply
op
echo "run1_rxp = $&v(rxp)"
echo "run1_rxn = $&v(rxn)"
alter vda dc = $supply
alter vdb dc = $supply
alter vdan dc = 0
alter vdbn dc = 0
alter vpostp dc = $low
alter vpostn dc = $supply
alter vprep dc = $low
alter vpren dc = $supply
op
echo "run0_rxp = $&v(rxp)"
echo "run0_rxn = $&v(rxn)"
echo "check_run0_txp_v = $&v(txp)"
echo "check_run0_txn_v = $&v(txn)"
.endc
