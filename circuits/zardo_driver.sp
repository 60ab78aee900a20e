* ==============================================================================
* zardo_driver.sp : segmented CML output stage with trimmed termination
* ==============================================================================
.subckt zardo_driver prep pren mainp mainn postp postn pre2 pre1 pre0
+ main5 main4 main3 main2 main1 main0 post3 post2 post1 post0
+ term5 term4 term3 term2 term1 term0 txp txn vbn vdd vss

* ------------------------------------------------------------------------------
* Tap pairs
* ------------------------------------------------------------------------------
* The gates swing up to vdd while the largest preset (48 units) takes its
* pad down to 0.36 V at ss, so a pair's gate sits 0.3 V above its drain. An
* rvt pair stays saturated there (gm/gds 3.5 at ss and 100 C, against 1.1 for
* the slvt pair it replaces) and its common source stays put when the pad
* falls. Every pair runs 31 fins a unit at its largest code.
* The main tap has one pair under its 32-unit tail and one under bits 0 to
* 4, so the 32-unit pair runs the same current density at every main code
* and its common source, and with it the tail's drain, does not move between
* the taps at zero and the presets. Post and pre cross their drains, so
* their units subtract.
Nmainp  txn  mainp  smain  vss  nmos_rvt  l=20n nfin=1000      $ bit 5, 8 uA/fin, Vgs 0.47 V (ss table)
Nmainn  txp  mainn  smain  vss  nmos_rvt  l=20n nfin=1000
Nmainlp txn  mainp  smainl vss  nmos_rvt  l=20n nfin=500       $ bits 0 to 4, sized for the presets' 16 units
Nmainln txp  mainn  smainl vss  nmos_rvt  l=20n nfin=500
Npostp  txp  postp  spost  vss  nmos_rvt  l=20n nfin=470       $ 15 units
Npostn  txn  postn  spost  vss  nmos_rvt  l=20n nfin=470
Nprep   txp  prep   spre   vss  nmos_rvt  l=20n nfin=220       $ 7 units
Npren   txn  pren   spre   vss  nmos_rvt  l=20n nfin=220

* ------------------------------------------------------------------------------
* Tap DACs
* ------------------------------------------------------------------------------
* Unit: 40-fin tail from vbn under a 120-fin code switch, placed above the
* tail, where its drop costs only I*Rsw/ro. At 6.25 uA a fin the tails need
* a Vgs near 0.31 V at ss, so they stay saturated (gm/gds near 10) at the
* 0.2 V that the pair leaves them. The main switches are lvt and the post and
* pre switches rvt: slvt ones leaked 0.35% of the main tap through the off
* post units at 100 C, and lvt ones 0.1% at tt, enough to lift the
* de-emphasis at post code 0 above 0 dB. Note that the switch
* channels load the common source, which the pair reflects onto the pad while
* it conducts.
Nmsw5   smain  main5  tmain5  vss  nmos_lvt  l=20n nfin=3840   $ 3 switch fins a tail fin
Nmt5    tmain5 vbn    vss     vss  nmos_slvt l=20n nfin=1280   $ 32 units at 6.25 uA/fin, Vgs 0.29 V (tt table)
Nmsw4   smainl main4  tmain4  vss  nmos_lvt  l=20n nfin=1920
Nmt4    tmain4 vbn    vss     vss  nmos_slvt l=20n nfin=640
Nmsw3   smainl main3  tmain3  vss  nmos_lvt  l=20n nfin=960
Nmt3    tmain3 vbn    vss     vss  nmos_slvt l=20n nfin=320
Nmsw2   smainl main2  tmain2  vss  nmos_lvt  l=20n nfin=480
Nmt2    tmain2 vbn    vss     vss  nmos_slvt l=20n nfin=160
Nmsw1   smainl main1  tmain1  vss  nmos_lvt  l=20n nfin=240
Nmt1    tmain1 vbn    vss     vss  nmos_slvt l=20n nfin=80
Nmsw0   smainl main0  tmain0  vss  nmos_lvt  l=20n nfin=120
Nmt0    tmain0 vbn    vss     vss  nmos_slvt l=20n nfin=40

Npsw3   spost  post3  tpost3  vss  nmos_rvt  l=20n nfin=960    $ as the main units
Npt3    tpost3 vbn    vss     vss  nmos_slvt l=20n nfin=320
Npsw2   spost  post2  tpost2  vss  nmos_rvt  l=20n nfin=480
Npt2    tpost2 vbn    vss     vss  nmos_slvt l=20n nfin=160
Npsw1   spost  post1  tpost1  vss  nmos_rvt  l=20n nfin=240
Npt1    tpost1 vbn    vss     vss  nmos_slvt l=20n nfin=80
Npsw0   spost  post0  tpost0  vss  nmos_rvt  l=20n nfin=120
Npt0    tpost0 vbn    vss     vss  nmos_slvt l=20n nfin=40

Nrsw2   spre   pre2   tpre2   vss  nmos_rvt  l=20n nfin=480    $ as the main units
Nrt2    tpre2  vbn    vss     vss  nmos_slvt l=20n nfin=160
Nrsw1   spre   pre1   tpre1   vss  nmos_rvt  l=20n nfin=240
Nrt1    tpre1  vbn    vss     vss  nmos_slvt l=20n nfin=80
Nrsw0   spre   pre0   tpre0   vss  nmos_rvt  l=20n nfin=120
Nrt0    tpre0  vbn    vss     vss  nmos_slvt l=20n nfin=40

* ------------------------------------------------------------------------------
* Termination
* ------------------------------------------------------------------------------
* A fixed leg and six binary legs to vdd, each a resistor under a pmos_slvt,
* the fixed one always on. A term bit at 1 turns its leg on, so a higher code
* gives a lower resistance. The replica leg copies this with a quarter of the
* fins.
* The pmos share of each leg is large on purpose. Its incremental resistance
* rises with the drop across the leg, and on the side whose pairs conduct
* that offsets the tap branches, which present only 0.31 kohm at ss and 100 C
* in the presets' transition bits (0.8 to 1 kohm at tt and ff). The share was
* cut from 55 and 35% when the rvt pairs raised the branches from 0.17 kohm,
* because the conducting side then read up to 57.8 ohm at tt. The replica
* sets the chord resistance at its own drop of 4/13 vdd, so the resistors
* are 4.7 to 6.3% above a quarter of the replica's, which centres both sides and
* every data state near 50 ohm.
Rtpf    txp  lpf  {44.259*rscale}
Rtp5    txp  lp5  {108.6*rscale}
Rtp4    txp  lp4  {217.21*rscale}
Rtp3    txp  lp3  {434.41*rscale}
Rtp2    txp  lp2  {868.82*rscale}
Rtp1    txp  lp1  {1737.6*rscale}
Rtp0    txp  lp0  {3475.2*rscale}
Nspf    lpf  vss  vdd  vdd  pmos_slvt l=20n nfin=230           $ about 49% of the fixed leg at tt, always on
Nsp5    lp5  tb5  vdd  vdd  pmos_slvt l=20n nfin=160           $ about 30% of its leg at tt, as every switched leg
Nsp4    lp4  tb4  vdd  vdd  pmos_slvt l=20n nfin=80
Nsp3    lp3  tb3  vdd  vdd  pmos_slvt l=20n nfin=40
Nsp2    lp2  tb2  vdd  vdd  pmos_slvt l=20n nfin=20
Nsp1    lp1  tb1  vdd  vdd  pmos_slvt l=20n nfin=10
Nsp0    lp0  tb0  vdd  vdd  pmos_slvt l=20n nfin=5

Rtnf    txn  lnf  {44.259*rscale}
Rtn5    txn  ln5  {108.6*rscale}
Rtn4    txn  ln4  {217.21*rscale}
Rtn3    txn  ln3  {434.41*rscale}
Rtn2    txn  ln2  {868.82*rscale}
Rtn1    txn  ln1  {1737.6*rscale}
Rtn0    txn  ln0  {3475.2*rscale}
Nsnf    lnf  vss  vdd  vdd  pmos_slvt l=20n nfin=230
Nsn5    ln5  tb5  vdd  vdd  pmos_slvt l=20n nfin=160
Nsn4    ln4  tb4  vdd  vdd  pmos_slvt l=20n nfin=80
Nsn3    ln3  tb3  vdd  vdd  pmos_slvt l=20n nfin=40
Nsn2    ln2  tb2  vdd  vdd  pmos_slvt l=20n nfin=20
Nsn1    ln1  tb1  vdd  vdd  pmos_slvt l=20n nfin=10
Nsn0    ln0  tb0  vdd  vdd  pmos_slvt l=20n nfin=5

* Code buffers
* Three inverters a bit, sized to the bit's two leg switches (40 x 2^k fins of
* gate) at a fanout of 8, then 4, so that every bit of a one-LSB tracking step
* switches within a few ps of the others. The first stage is a small load on
* the code line. The switches now carry a quarter of that gate, and the buffers
* were kept, so the last stage runs at a fanout near 2.
Nb5ap   ta5  term5  vdd  vdd  pmos_slvt l=20n nfin=10
Nb5an   ta5  term5  vss  vss  nmos_slvt l=20n nfin=10
Nb5bp   tc5  ta5    vdd  vdd  pmos_slvt l=20n nfin=40
Nb5bn   tc5  ta5    vss  vss  nmos_slvt l=20n nfin=40
Nb5cp   tb5  tc5    vdd  vdd  pmos_slvt l=20n nfin=160  $ fanout 8 into 1280 switch fins
Nb5cn   tb5  tc5    vss  vss  nmos_slvt l=20n nfin=160
Nb4ap   ta4  term4  vdd  vdd  pmos_slvt l=20n nfin=5
Nb4an   ta4  term4  vss  vss  nmos_slvt l=20n nfin=5
Nb4bp   tc4  ta4    vdd  vdd  pmos_slvt l=20n nfin=20
Nb4bn   tc4  ta4    vss  vss  nmos_slvt l=20n nfin=20
Nb4cp   tb4  tc4    vdd  vdd  pmos_slvt l=20n nfin=80
Nb4cn   tb4  tc4    vss  vss  nmos_slvt l=20n nfin=80
Nb3ap   ta3  term3  vdd  vdd  pmos_slvt l=20n nfin=2
Nb3an   ta3  term3  vss  vss  nmos_slvt l=20n nfin=2
Nb3bp   tc3  ta3    vdd  vdd  pmos_slvt l=20n nfin=10
Nb3bn   tc3  ta3    vss  vss  nmos_slvt l=20n nfin=10
Nb3cp   tb3  tc3    vdd  vdd  pmos_slvt l=20n nfin=40
Nb3cn   tb3  tc3    vss  vss  nmos_slvt l=20n nfin=40
Nb2ap   ta2  term2  vdd  vdd  pmos_slvt l=20n nfin=2
Nb2an   ta2  term2  vss  vss  nmos_slvt l=20n nfin=2
Nb2bp   tc2  ta2    vdd  vdd  pmos_slvt l=20n nfin=5
Nb2bn   tc2  ta2    vss  vss  nmos_slvt l=20n nfin=5
Nb2cp   tb2  tc2    vdd  vdd  pmos_slvt l=20n nfin=20
Nb2cn   tb2  tc2    vss  vss  nmos_slvt l=20n nfin=20
Nb1ap   ta1  term1  vdd  vdd  pmos_slvt l=20n nfin=2
Nb1an   ta1  term1  vss  vss  nmos_slvt l=20n nfin=2
Nb1bp   tc1  ta1    vdd  vdd  pmos_slvt l=20n nfin=2
Nb1bn   tc1  ta1    vss  vss  nmos_slvt l=20n nfin=2
Nb1cp   tb1  tc1    vdd  vdd  pmos_slvt l=20n nfin=10
Nb1cn   tb1  tc1    vss  vss  nmos_slvt l=20n nfin=10
Nb0ap   ta0  term0  vdd  vdd  pmos_slvt l=20n nfin=2
Nb0an   ta0  term0  vss  vss  nmos_slvt l=20n nfin=2
Nb0bp   tc0  ta0    vdd  vdd  pmos_slvt l=20n nfin=2
Nb0bn   tc0  ta0    vss  vss  nmos_slvt l=20n nfin=2
Nb0cp   tb0  tc0    vdd  vdd  pmos_slvt l=20n nfin=5
Nb0cn   tb0  tc0    vss  vss  nmos_slvt l=20n nfin=5

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cwsm    smain   vss  {0.15f*wire*cscale}
Cwsml   smainl  vss  {0.15f*wire*cscale}
Cwsp    spost   vss  {0.15f*wire*cscale}
Cwsr    spre    vss  {0.15f*wire*cscale}
Cwm5    tmain5  vss  {0.15f*wire*cscale}
Cwm4    tmain4  vss  {0.15f*wire*cscale}
Cwm3    tmain3  vss  {0.15f*wire*cscale}
Cwm2    tmain2  vss  {0.15f*wire*cscale}
Cwm1    tmain1  vss  {0.15f*wire*cscale}
Cwm0    tmain0  vss  {0.15f*wire*cscale}
Cwp3    tpost3  vss  {0.15f*wire*cscale}
Cwp2    tpost2  vss  {0.15f*wire*cscale}
Cwp1    tpost1  vss  {0.15f*wire*cscale}
Cwp0    tpost0  vss  {0.15f*wire*cscale}
Cwr2    tpre2   vss  {0.15f*wire*cscale}
Cwr1    tpre1   vss  {0.15f*wire*cscale}
Cwr0    tpre0   vss  {0.15f*wire*cscale}
Cwlpf   lpf     vss  {0.15f*wire*cscale}
Cwlp5   lp5     vss  {0.15f*wire*cscale}
Cwlp4   lp4     vss  {0.15f*wire*cscale}
Cwlp3   lp3     vss  {0.15f*wire*cscale}
Cwlp2   lp2     vss  {0.15f*wire*cscale}
Cwlp1   lp1     vss  {0.15f*wire*cscale}
Cwlp0   lp0     vss  {0.15f*wire*cscale}
Cwlnf   lnf     vss  {0.15f*wire*cscale}
Cwln5   ln5     vss  {0.15f*wire*cscale}
Cwln4   ln4     vss  {0.15f*wire*cscale}
Cwln3   ln3     vss  {0.15f*wire*cscale}
Cwln2   ln2     vss  {0.15f*wire*cscale}
Cwln1   ln1     vss  {0.15f*wire*cscale}
Cwln0   ln0     vss  {0.15f*wire*cscale}
Cwtb5   tb5     vss  {0.15f*wire*cscale}
Cwtb4   tb4     vss  {0.15f*wire*cscale}
Cwtb3   tb3     vss  {0.15f*wire*cscale}
Cwtb2   tb2     vss  {0.15f*wire*cscale}
Cwtb1   tb1     vss  {0.15f*wire*cscale}
Cwtb0   tb0     vss  {0.15f*wire*cscale}
Cwta5   ta5     vss  {0.15f*wire*cscale}
Cwtc5   tc5     vss  {0.15f*wire*cscale}
Cwta4   ta4     vss  {0.15f*wire*cscale}
Cwtc4   tc4     vss  {0.15f*wire*cscale}
Cwta3   ta3     vss  {0.15f*wire*cscale}
Cwtc3   tc3     vss  {0.15f*wire*cscale}
Cwta2   ta2     vss  {0.15f*wire*cscale}
Cwtc2   tc2     vss  {0.15f*wire*cscale}
Cwta1   ta1     vss  {0.15f*wire*cscale}
Cwtc1   tc1     vss  {0.15f*wire*cscale}
Cwta0   ta0     vss  {0.15f*wire*cscale}
Cwtc0   tc0     vss  {0.15f*wire*cscale}
.ends zardo_driver
