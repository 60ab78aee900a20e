* link_driver : output stage parameters of the link model at one preset

* ==============================================================================
* Supply, bias and codes
* ==============================================================================
* The codes come in as deck parameters (one 0 or 1 a bit), and the muxes'
* pre-driver currents and trims as the lane's top sets them. link_runs.py
* fills in the channel and the main tap's pair devices where the deck holds
* <channel> and <main_pair_current>.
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
Vm5      main5   0  {vdd*main5}
Vm4      main4   0  {vdd*main4}
Vm3      main3   0  {vdd*main3}
Vm2      main2   0  {vdd*main2}
Vm1      main1   0  {vdd*main1}
Vm0      main0   0  {vdd*main0}
Vpo3     post3   0  {vdd*post3}
Vpo2     post2   0  {vdd*post2}
Vpo1     post1   0  {vdd*post1}
Vpo0     post0   0  {vdd*post0}
Vpr2     pre2    0  {vdd*pre2}
Vpr1     pre1    0  {vdd*pre1}
Vpr0     pre0    0  {vdd*pre0}

* Tap enables as the top's code logic makes them, low while a code is zero
Venmain  enmain  0  {vdd*min(1, main5+main4+main3+main2+main1+main0)}
Venpost  enpost  0  {vdd*min(1, post3+post2+post1+post0)}
Venpre   enpre   0  {vdd*min(1, pre2+pre1+pre0)}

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
* one fall near 1125 ps. The dc values set the bit of the operating points,
* 0 at first.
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

xlata    dadp dadn ckn ckp lap lan vbncore vdd 0 zardo_latch_cml itail=0.6m
xlatb    dbdp dbdn ckp ckn lbp lbn vbncore vdd 0 zardo_latch_cml itail=0.6m
Cwlap    lap     0  {1f*wire*cscale}
Cwlan    lan     0  {1f*wire*cscale}
Cwlbp    lbp     0  {1f*wire*cscale}
Cwlbn    lbn     0  {1f*wire*cscale}
xmux     lap lan lbp lbn ckp ckn mainp mainn enmain vbncore vdd 0 zardo_mux_cml ipd={main_ipd}
Cwmainp  mainp   0  {3f*wire*cscale}
Cwmainn  mainn   0  {3f*wire*cscale}

* ==============================================================================
* Post and pre taps: their muxes and pre-drivers on static latch levels
* ==============================================================================
* Both mux inputs carry the same bit, so the clock does not matter. A 1 on
* post (the bit before was a 1) steers its current from txp, against the main
* tap's 1.
Vdpostp  dpostp  0  {vdd}
Vdpostn  dpostn  0  {vdd-0.32}
Vdprep   dprep   0  {vdd}
Vdpren   dpren   0  {vdd-0.32}
xmuxpost dpostp dpostn dpostp dpostn ckp ckn postp postn enpost vbncore vdd 0 zardo_mux_cml ipd={post_ipd} trim={post_trim}
xmuxpre  dprep dpren dprep dpren ckp ckn prep pren enpre vbncore vdd 0 zardo_mux_cml ipd={pre_ipd} trim={pre_trim}
Cwpostp  postp   0  {3f*wire*cscale}
Cwpostn  postn   0  {3f*wire*cscale}
Cwprep   prep    0  {3f*wire*cscale}
Cwpren   pren    0  {3f*wire*cscale}

* ==============================================================================
* Output stage, pads, channel and far end
* ==============================================================================
xdrv     prep pren mainp mainn postp postn pre2 pre1 pre0 main5 main4 main3 main2 main1 main0
+        post3 post2 post1 post0 term5 term4 term3 term2 term1 term0 txp txn vbndrv vdd 0 zardo_driver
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

xchannel chp chn rxp rxn <channel>
Cfarp    rxp     0  {150f*cscale}
Cfarn    rxn     0  {150f*cscale}
Rfarp    rxp     vtt  50
Rfarn    rxn     vtt  50

.control
set wr_singlescale
set wr_vecnames
let vdd_v = @vdd[dc]
set supply = "$&vdd_v"
let vlow_v = vdd_v - 0.32
set low = "$&vlow_v"

* ------------------------------------------------------------------------------
* One rise and one fall of the main tap, post and pre holding 0
* ------------------------------------------------------------------------------
* The transient comes first and finds its own operating point. The static
* states after it go straight to source stepping, which gives the same
* operating points as plain Newton with gmin stepping in a fifth of the time.
alter vdpostp dc = $low
alter vdpostn dc = $supply
alter vdprep dc = $low
alter vdpren dc = $supply
save v(txp) v(txn) v(rxp) v(rxn) v(mainp) v(mainn) <main_pair_vectors>
tran 0.5p 1500p 0 0.5p
linearize
let itap = <main_pair_current>
let vpad = v(txp) - v(txn)
let vin = v(mainp) - v(mainn)
wrdata edge.txt itap vpad vin v(txp) v(txn)
destroy all
save all
<operating_point_options>
alter vdpostp dc = $supply
alter vdpostn dc = $low
alter vdprep dc = $supply
alter vdpren dc = $low

* ------------------------------------------------------------------------------
* Four data states: a run (post and pre against main) and an edge (every tap
* on one side), each with the bit at 1 and at 0
* ------------------------------------------------------------------------------
* Bit 0, post and pre holding 1: every tap on txp
op
echo "edge0_txp = $&v(txp)"
echo "edge0_txn = $&v(txn)"
echo "edge0_rxp = $&v(rxp)"
echo "edge0_rxn = $&v(rxn)"

* Bit 1, post and pre holding 1: a run of 1s
alter vda dc = 0
alter vdb dc = 0
alter vdan dc = $supply
alter vdbn dc = $supply
op
echo "run1_txp = $&v(txp)"
echo "run1_txn = $&v(txn)"
echo "run1_rxp = $&v(rxp)"
echo "run1_rxn = $&v(rxn)"

ac dec 20 1meg 40g
let yp = (1 - i(vmonp))/v(txp)
let yn = (-1 - i(vmonn))/v(txn)
wrdata admittance_run.txt yp yn

* Bit 1, post and pre holding 0: every tap on txn
alter vdpostp dc = $low
alter vdpostn dc = $supply
alter vdprep dc = $low
alter vdpren dc = $supply
op
echo "edge1_txp = $&v(txp)"
echo "edge1_txn = $&v(txn)"
echo "edge1_rxp = $&v(rxp)"
echo "edge1_rxn = $&v(rxn)"

ac dec 20 1meg 40g
let yp = (1 - i(vmonp))/v(txp)
let yn = (-1 - i(vmonn))/v(txn)
wrdata admittance_edge.txt yp yn

* Bit 0, post and pre holding 0: a run of 0s
alter vda dc = $supply
alter vdb dc = $supply
alter vdan dc = 0
alter vdbn dc = 0
op
echo "run0_txp = $&v(txp)"
echo "run0_txn = $&v(txn)"
echo "run0_rxp = $&v(rxp)"
echo "run0_rxn = $&v(rxn)"
.endc
