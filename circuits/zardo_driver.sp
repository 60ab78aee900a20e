* ==============================================================================
* zardo_driver.sp : segmented CML output stage with trimmed termination
* ==============================================================================
.subckt zardo_driver prep pren mainp mainn postp postn pre2 pre1 pre0
+ main5 main4 main3 main2 main1 main0 post3 post2 post1 post0
+ term5 term4 term3 term2 term1 term0 txp txn vbn vdd vss

* ------------------------------------------------------------------------------
* Tap pairs
* ------------------------------------------------------------------------------
* Every binary group of a tap has its own pair, 30 rvt fins a unit, so each
* pair runs one current density at every code and every unit sees the same
* common-source voltage. The gates swing up to vdd while the largest preset
* (48 units) takes its pad down to 0.36 V at ss, where a pair's gate sits
* 0.3 V above its drain. At 25 fins a unit the pairs' lower common source
* pushed the swing code past 127 at ss, 100 C and 0.632 V. The off groups'
* pairs conduct no current, but the ones whose gate is high hang their
* source node on the pad through their channel, which costs about 2 ohm of
* 1/Re(Y) at 8 GHz and some of the short channel's eye. Post and pre cross
* their drains, so their units subtract.
Nmainfp txn    mainp  smain5 vss  nmos_rvt  l=20n nfin=960    $ 32 units, 8.3 uA/fin
Nmainfn txp    mainn  smain5 vss  nmos_rvt  l=20n nfin=960
Nmainep txn    mainp  smain4 vss  nmos_rvt  l=20n nfin=480
Nmainen txp    mainn  smain4 vss  nmos_rvt  l=20n nfin=480
Nmaindp txn    mainp  smain3 vss  nmos_rvt  l=20n nfin=240
Nmaindn txp    mainn  smain3 vss  nmos_rvt  l=20n nfin=240
Nmaincp txn    mainp  smain2 vss  nmos_rvt  l=20n nfin=120
Nmaincn txp    mainn  smain2 vss  nmos_rvt  l=20n nfin=120
Nmainbp txn    mainp  smain1 vss  nmos_rvt  l=20n nfin=60
Nmainbn txp    mainn  smain1 vss  nmos_rvt  l=20n nfin=60
Nmainap txn    mainp  smain0 vss  nmos_rvt  l=20n nfin=30
Nmainan txp    mainn  smain0 vss  nmos_rvt  l=20n nfin=30

Npostdp txp    postp  spost3 vss  nmos_rvt  l=20n nfin=240    $ 8 units, as every pair
Npostdn txn    postn  spost3 vss  nmos_rvt  l=20n nfin=240
Npostcp txp    postp  spost2 vss  nmos_rvt  l=20n nfin=120
Npostcn txn    postn  spost2 vss  nmos_rvt  l=20n nfin=120
Npostbp txp    postp  spost1 vss  nmos_rvt  l=20n nfin=60
Npostbn txn    postn  spost1 vss  nmos_rvt  l=20n nfin=60
Npostap txp    postp  spost0 vss  nmos_rvt  l=20n nfin=30
Npostan txn    postn  spost0 vss  nmos_rvt  l=20n nfin=30

Nprecp  txp    prep   spre2  vss  nmos_rvt  l=20n nfin=120    $ 4 units
Nprecn  txn    pren   spre2  vss  nmos_rvt  l=20n nfin=120
Nprebp  txp    prep   spre1  vss  nmos_rvt  l=20n nfin=60
Nprebn  txn    pren   spre1  vss  nmos_rvt  l=20n nfin=60
Npreap  txp    prep   spre0  vss  nmos_rvt  l=20n nfin=30
Nprean  txn    pren   spre0  vss  nmos_rvt  l=20n nfin=30

* ------------------------------------------------------------------------------
* Tap DACs
* ------------------------------------------------------------------------------
* Unit: 40-fin slvt tail at 6.25 uA a fin, its gate switched between vbn and
* vss, above a 480-fin rvt foot switch on the same code bit. No switch sits
* between the pair and its tail, so the common source carries only the pair
* sources and the tail drain, and an off unit's tail is off at its gate and
* leaves vbn alone. The foot cuts the off tails' leakage, which at 100 C
* reaches 0.2% of a unit through a slvt gate at vss and would lift the
* de-emphasis at post code 0 above 0 dB. Its drop degenerates every unit
* alike by about 4%, which the replica copies and calibration absorbs.
Nmt5    smain5 gmain5 tmain5 vss  nmos_slvt l=20n nfin=1280   $ 32 units at 6.25 uA/fin, Vgs 0.29 V (tt table)
Nmsw5   tmain5 main5  vss    vss  nmos_rvt  l=20n nfin=15360  $ 12 foot fins a tail fin, 4 mV at ss
Nmg5    vbn    main5  gmain5 vss  nmos_lvt  l=20n nfin=128     $ gate switch, 4 fins a unit
Nmd5    gmain5 main5b vss    vss  nmos_rvt  l=20n nfin=32     $ pull-down, rvt for its leakage
Nmi5p   main5b main5  vdd    vdd  pmos_slvt l=20n nfin=2      $ static code
Nmi5n   main5b main5  vss    vss  nmos_slvt l=20n nfin=2
Nmt4    smain4 gmain4 tmain4 vss  nmos_slvt l=20n nfin=640
Nmsw4   tmain4 main4  vss    vss  nmos_rvt  l=20n nfin=7680
Nmg4    vbn    main4  gmain4 vss  nmos_lvt  l=20n nfin=64
Nmd4    gmain4 main4b vss    vss  nmos_rvt  l=20n nfin=16
Nmi4p   main4b main4  vdd    vdd  pmos_slvt l=20n nfin=2
Nmi4n   main4b main4  vss    vss  nmos_slvt l=20n nfin=2
Nmt3    smain3 gmain3 tmain3 vss  nmos_slvt l=20n nfin=320
Nmsw3   tmain3 main3  vss    vss  nmos_rvt  l=20n nfin=3840
Nmg3    vbn    main3  gmain3 vss  nmos_lvt  l=20n nfin=32
Nmd3    gmain3 main3b vss    vss  nmos_rvt  l=20n nfin=8
Nmi3p   main3b main3  vdd    vdd  pmos_slvt l=20n nfin=2
Nmi3n   main3b main3  vss    vss  nmos_slvt l=20n nfin=2
Nmt2    smain2 gmain2 tmain2 vss  nmos_slvt l=20n nfin=160
Nmsw2   tmain2 main2  vss    vss  nmos_rvt  l=20n nfin=1920
Nmg2    vbn    main2  gmain2 vss  nmos_lvt  l=20n nfin=16
Nmd2    gmain2 main2b vss    vss  nmos_rvt  l=20n nfin=4
Nmi2p   main2b main2  vdd    vdd  pmos_slvt l=20n nfin=2
Nmi2n   main2b main2  vss    vss  nmos_slvt l=20n nfin=2
Nmt1    smain1 gmain1 tmain1 vss  nmos_slvt l=20n nfin=80
Nmsw1   tmain1 main1  vss    vss  nmos_rvt  l=20n nfin=960
Nmg1    vbn    main1  gmain1 vss  nmos_lvt  l=20n nfin=8
Nmd1    gmain1 main1b vss    vss  nmos_rvt  l=20n nfin=2
Nmi1p   main1b main1  vdd    vdd  pmos_slvt l=20n nfin=2
Nmi1n   main1b main1  vss    vss  nmos_slvt l=20n nfin=2
Nmt0    smain0 gmain0 tmain0 vss  nmos_slvt l=20n nfin=40
Nmsw0   tmain0 main0  vss    vss  nmos_rvt  l=20n nfin=480
Nmg0    vbn    main0  gmain0 vss  nmos_lvt  l=20n nfin=4
Nmd0    gmain0 main0b vss    vss  nmos_rvt  l=20n nfin=1
Nmi0p   main0b main0  vdd    vdd  pmos_slvt l=20n nfin=2
Nmi0n   main0b main0  vss    vss  nmos_slvt l=20n nfin=2

Npt3    spost3 gpost3 tpost3 vss  nmos_slvt l=20n nfin=320
Npsw3   tpost3 post3  vss    vss  nmos_rvt  l=20n nfin=3840
Npg3    vbn    post3  gpost3 vss  nmos_lvt  l=20n nfin=32
Npd3    gpost3 post3b vss    vss  nmos_rvt  l=20n nfin=8
Npi3p   post3b post3  vdd    vdd  pmos_slvt l=20n nfin=2
Npi3n   post3b post3  vss    vss  nmos_slvt l=20n nfin=2
Npt2    spost2 gpost2 tpost2 vss  nmos_slvt l=20n nfin=160
Npsw2   tpost2 post2  vss    vss  nmos_rvt  l=20n nfin=1920
Npg2    vbn    post2  gpost2 vss  nmos_lvt  l=20n nfin=16
Npd2    gpost2 post2b vss    vss  nmos_rvt  l=20n nfin=4
Npi2p   post2b post2  vdd    vdd  pmos_slvt l=20n nfin=2
Npi2n   post2b post2  vss    vss  nmos_slvt l=20n nfin=2
Npt1    spost1 gpost1 tpost1 vss  nmos_slvt l=20n nfin=80
Npsw1   tpost1 post1  vss    vss  nmos_rvt  l=20n nfin=960
Npg1    vbn    post1  gpost1 vss  nmos_lvt  l=20n nfin=8
Npd1    gpost1 post1b vss    vss  nmos_rvt  l=20n nfin=2
Npi1p   post1b post1  vdd    vdd  pmos_slvt l=20n nfin=2
Npi1n   post1b post1  vss    vss  nmos_slvt l=20n nfin=2
Npt0    spost0 gpost0 tpost0 vss  nmos_slvt l=20n nfin=40
Npsw0   tpost0 post0  vss    vss  nmos_rvt  l=20n nfin=480
Npg0    vbn    post0  gpost0 vss  nmos_lvt  l=20n nfin=4
Npd0    gpost0 post0b vss    vss  nmos_rvt  l=20n nfin=1
Npi0p   post0b post0  vdd    vdd  pmos_slvt l=20n nfin=2
Npi0n   post0b post0  vss    vss  nmos_slvt l=20n nfin=2

Nrt2    spre2  gpre2  tpre2  vss  nmos_slvt l=20n nfin=160
Nrsw2   tpre2  pre2   vss    vss  nmos_rvt  l=20n nfin=1920
Nrg2    vbn    pre2   gpre2  vss  nmos_lvt  l=20n nfin=16
Nrd2    gpre2  pre2b  vss    vss  nmos_rvt  l=20n nfin=4
Nri2p   pre2b  pre2   vdd    vdd  pmos_slvt l=20n nfin=2
Nri2n   pre2b  pre2   vss    vss  nmos_slvt l=20n nfin=2
Nrt1    spre1  gpre1  tpre1  vss  nmos_slvt l=20n nfin=80
Nrsw1   tpre1  pre1   vss    vss  nmos_rvt  l=20n nfin=960
Nrg1    vbn    pre1   gpre1  vss  nmos_lvt  l=20n nfin=8
Nrd1    gpre1  pre1b  vss    vss  nmos_rvt  l=20n nfin=2
Nri1p   pre1b  pre1   vdd    vdd  pmos_slvt l=20n nfin=2
Nri1n   pre1b  pre1   vss    vss  nmos_slvt l=20n nfin=2
Nrt0    spre0  gpre0  tpre0  vss  nmos_slvt l=20n nfin=40
Nrsw0   tpre0  pre0   vss    vss  nmos_rvt  l=20n nfin=480
Nrg0    vbn    pre0   gpre0  vss  nmos_lvt  l=20n nfin=4
Nrd0    gpre0  pre0b  vss    vss  nmos_rvt  l=20n nfin=1
Nri0p   pre0b  pre0   vdd    vdd  pmos_slvt l=20n nfin=2
Nri0n   pre0b  pre0   vss    vss  nmos_slvt l=20n nfin=2

* The gate switches are lvt at 4 fins a unit: slvt ones leaked 1.2 uA out of
* vbn at ss and 100 C, which loaded the bias where the replica sweeps do not
* see it. An RC filter between vbn and the switches (500 ohm, 1.5 pF) raised
* the conducting side's 1/Re(Y) at 8 GHz by about 3 ohm, but the bias then
* took 27 ns to start, so it was left out.

* ------------------------------------------------------------------------------
* Termination
* ------------------------------------------------------------------------------
* A fixed leg and six binary legs to vdd, each a resistor under a pmos_slvt,
* the fixed one always on. A term bit at 1 turns its leg on, so a higher code
* gives a lower resistance. The replica leg copies this with a quarter of the
* fins.
* The pmos share of each leg is large on purpose. Its incremental resistance
* rises with the drop across the leg, and on the side whose pairs conduct
* that offsets the tap branches, which present only 0.37 kohm at ss and 100 C
* in the presets' transition bits (0.85 to 1 kohm at tt and ff). The replica
* sets the chord resistance at its own drop of 4/13 vdd, so the resistors
* are 4.7 to 6.3% above a quarter of the replica's, which centres both sides
* and every data state near 50 ohm at DC.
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
Nb5cp   tb5  tc5    vdd  vdd  pmos_slvt l=20n nfin=160  $ fanout 2 into 320 switch fins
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
Cwsmain5  smain5  vss  {0.15f*wire*cscale}
Cwgmain5  gmain5  vss  {0.15f*wire*cscale}
Cwtmain5  tmain5  vss  {0.15f*wire*cscale}
Cwmain5b  main5b  vss  {0.15f*wire*cscale}
Cwsmain4  smain4  vss  {0.15f*wire*cscale}
Cwgmain4  gmain4  vss  {0.15f*wire*cscale}
Cwtmain4  tmain4  vss  {0.15f*wire*cscale}
Cwmain4b  main4b  vss  {0.15f*wire*cscale}
Cwsmain3  smain3  vss  {0.15f*wire*cscale}
Cwgmain3  gmain3  vss  {0.15f*wire*cscale}
Cwtmain3  tmain3  vss  {0.15f*wire*cscale}
Cwmain3b  main3b  vss  {0.15f*wire*cscale}
Cwsmain2  smain2  vss  {0.15f*wire*cscale}
Cwgmain2  gmain2  vss  {0.15f*wire*cscale}
Cwtmain2  tmain2  vss  {0.15f*wire*cscale}
Cwmain2b  main2b  vss  {0.15f*wire*cscale}
Cwsmain1  smain1  vss  {0.15f*wire*cscale}
Cwgmain1  gmain1  vss  {0.15f*wire*cscale}
Cwtmain1  tmain1  vss  {0.15f*wire*cscale}
Cwmain1b  main1b  vss  {0.15f*wire*cscale}
Cwsmain0  smain0  vss  {0.15f*wire*cscale}
Cwgmain0  gmain0  vss  {0.15f*wire*cscale}
Cwtmain0  tmain0  vss  {0.15f*wire*cscale}
Cwmain0b  main0b  vss  {0.15f*wire*cscale}
Cwspost3  spost3  vss  {0.15f*wire*cscale}
Cwgpost3  gpost3  vss  {0.15f*wire*cscale}
Cwtpost3  tpost3  vss  {0.15f*wire*cscale}
Cwpost3b  post3b  vss  {0.15f*wire*cscale}
Cwspost2  spost2  vss  {0.15f*wire*cscale}
Cwgpost2  gpost2  vss  {0.15f*wire*cscale}
Cwtpost2  tpost2  vss  {0.15f*wire*cscale}
Cwpost2b  post2b  vss  {0.15f*wire*cscale}
Cwspost1  spost1  vss  {0.15f*wire*cscale}
Cwgpost1  gpost1  vss  {0.15f*wire*cscale}
Cwtpost1  tpost1  vss  {0.15f*wire*cscale}
Cwpost1b  post1b  vss  {0.15f*wire*cscale}
Cwspost0  spost0  vss  {0.15f*wire*cscale}
Cwgpost0  gpost0  vss  {0.15f*wire*cscale}
Cwtpost0  tpost0  vss  {0.15f*wire*cscale}
Cwpost0b  post0b  vss  {0.15f*wire*cscale}
Cwspre2   spre2   vss  {0.15f*wire*cscale}
Cwgpre2   gpre2   vss  {0.15f*wire*cscale}
Cwtpre2   tpre2   vss  {0.15f*wire*cscale}
Cwpre2b   pre2b   vss  {0.15f*wire*cscale}
Cwspre1   spre1   vss  {0.15f*wire*cscale}
Cwgpre1   gpre1   vss  {0.15f*wire*cscale}
Cwtpre1   tpre1   vss  {0.15f*wire*cscale}
Cwpre1b   pre1b   vss  {0.15f*wire*cscale}
Cwspre0   spre0   vss  {0.15f*wire*cscale}
Cwgpre0   gpre0   vss  {0.15f*wire*cscale}
Cwtpre0   tpre0   vss  {0.15f*wire*cscale}
Cwpre0b   pre0b   vss  {0.15f*wire*cscale}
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
