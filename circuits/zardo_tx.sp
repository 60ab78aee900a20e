* ==============================================================================
* zardo_tx.sp : ZARDO transmit lane, serializer to pads
* ==============================================================================
* Code buses are separate pins, most significant bit first. rstb is the rst_n
* pin and resets only the dividers. ck2g is the 2 GHz CMOS clock for the logic.
* Each block returns through its own ground pin, as on the chip, and vss
* carries the pads and wire loads.

.subckt zardo_tx ckinp ckinn rstb en
+ d0 d1 d2 d3 d4 d5 d6 d7 ck2g
+ pre2 pre1 pre0 main5 main4 main3 main2 main1 main0 post3 post2 post1 post0
+ term5 term4 term3 term2 term1 term0
+ swing6 swing5 swing4 swing3 swing2 swing1 swing0
+ selterm selcur seltrim zq vref cmpp cmpn cmpck trim5 trim4 trim3 trim2 trim1 trim0 cmpout
+ txp txn vdd vss vssbias vssclock vssdivider vssconverter vsstree vsslatch
+ vssmain vsspost vsspre vssdriver vssreplica vsscomparator

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
xbias swing6 swing5 swing4 swing3 swing2 swing1 swing0 en vbncore vbndrv vdd vssbias zardo_bias

* ------------------------------------------------------------------------------
* Clock chain
* ------------------------------------------------------------------------------
* ck8 clocks the muxes and the first divider. The latches run on ck8l, which
* lags ck8 by 15 ps (ff) to 25 ps (ss) through two loaded stages, so they
* change well after the clock crossing that ends their mux phase. The tree
* stays on ck8 timing: the first latches pass its data while transparent, and
* on ck8l timing that data reached the muxes 6 ps before their phase (ss).
xclkbuf ckinp ckinn ck8p  ck8n  vbncore vdd vssclock zardo_clkbuf itail=2.5m
xckdly1 ck8p  ck8n  ckd1p ckd1n vbncore vdd vssclock zardo_clkbuf itail=0.75m cload=9.5f
xckdly2 ckd1p ckd1n ckd2p ckd2n vbncore vdd vssclock zardo_clkbuf itail=0.75m cload=9.5f
xcklat  ckd2p ckd2n ck8lp ck8ln vbncore vdd vssclock zardo_clkbuf itail=2m
xdiv8   ck8p  ck8n  rstb ck4p ck4n vbncore vdd vssdivider zardo_div2 itail=1m
xdiv4   ck4p ck4n rstb ck2p ck2n vbncore vdd vssdivider zardo_div2 itail=0.5m
xc2c4   ck4p ck4n ck4 ck4b vdd vssconverter zardo_cml2cmos
xc2c2   ck2p ck2n ck2g ck2b vdd vssconverter zardo_cml2cmos

* ------------------------------------------------------------------------------
* 8:2 CMOS tree
* ------------------------------------------------------------------------------
* The first stage samples on the falling edge of ck2g, half a period after the
* flip-flops launch, and the second on the falling edge of ck4, half a period
* after the first stage changes.
xtreea d0 d4 ck2b ck2g s1a s1ab vdd vsstree zardo_mux2_cmos
xtreeb d2 d6 ck2b ck2g s1b s1bb vdd vsstree zardo_mux2_cmos
xtreec d1 d5 ck2b ck2g s1c s1cb vdd vsstree zardo_mux2_cmos
xtreed d3 d7 ck2b ck2g s1d s1db vdd vsstree zardo_mux2_cmos
xtreee s1a s1b ck4b ck4 even evenb vdd vsstree zardo_mux2_cmos
xtreeo s1c s1d ck4b ck4 odd oddb vdd vsstree zardo_mux2_cmos

* ------------------------------------------------------------------------------
* Half-rate latches
* ------------------------------------------------------------------------------
* Latches d and e drive the main mux's 144-fin data pairs and run 0.6 mA.
* Even and odd are captured on the same clock edge, so the tree gets the full
* 125 ps window. The odd stream then takes one more latch than a six-latch
* chain would.
xla even evenb ck8ln ck8lp lap lan vbncore vdd vsslatch zardo_latch_cml
xlb odd  oddb  ck8ln ck8lp lbp lbn vbncore vdd vsslatch zardo_latch_cml
xlc lbp  lbn   ck8lp ck8ln lcp lcn vbncore vdd vsslatch zardo_latch_cml
xld lcp  lcn   ck8ln ck8lp ldp ldn vbncore vdd vsslatch zardo_latch_cml itail=0.6m
xle lap  lan   ck8lp ck8ln lep len vbncore vdd vsslatch zardo_latch_cml itail=0.6m
xlf lep  len   ck8ln ck8lp lfp lfn vbncore vdd vsslatch zardo_latch_cml
xlg ldp  ldn   ck8lp ck8ln lgp lgn vbncore vdd vsslatch zardo_latch_cml

* ------------------------------------------------------------------------------
* Full-rate muxes with tap pre-drivers
* ------------------------------------------------------------------------------
* Each pre-driver's current follows its tap pair's gate fins (1890, 450 and
* 210 rvt fins a side), so the three taps keep one delay with no trim. The
* main one runs 4.0 uA a gate fin against 3.8 for post and pre, which gives
* the short route's eye at ss its last 2 mV (design note 5.29).
xmuxpre  lap lan lcp lcn ck8p ck8n prep  pren  onpre  vbncore vdd vsspre  zardo_mux_cml ipd=0.8m
xmuxmain ldp ldn lep len ck8p ck8n mainp mainn onmain vbncore vdd vssmain zardo_mux_cml ipd=7.6m
xmuxpost lfp lfn lgp lgn ck8p ck8n postp postn onpost vbncore vdd vsspost zardo_mux_cml ipd=1.7m

* ------------------------------------------------------------------------------
* Tap enables
* ------------------------------------------------------------------------------
* A tap whose code is zero turns off its mux and pre-driver (en low), so it
* draws no current and its pair's gates rest at vdd. Code lines are static,
* so the gates are small.

* pre: nor of three bits
Nzr2p  zr1    pre2   vdd    vdd     pmos_slvt l=20n nfin=2
Nzr1p  zr2    pre1   zr1    vdd     pmos_slvt l=20n nfin=2
Nzr0p  zeropre pre0  zr2    vdd     pmos_slvt l=20n nfin=2
Nzr2n  zeropre pre2  vsspre vsspre  nmos_slvt l=20n nfin=2
Nzr1n  zeropre pre1  vsspre vsspre  nmos_slvt l=20n nfin=2
Nzr0n  zeropre pre0  vsspre vsspre  nmos_slvt l=20n nfin=2
Nonrp  onpre  zeropre vdd   vdd     pmos_slvt l=20n nfin=2
Nonrn  onpre  zeropre vsspre vsspre nmos_slvt l=20n nfin=2

* main: nor of each half, then nand
Nzm5p  zm1    main5  vdd    vdd     pmos_slvt l=20n nfin=2
Nzm4p  zm2    main4  zm1    vdd     pmos_slvt l=20n nfin=2
Nzm3p  zmhigh main3  zm2    vdd     pmos_slvt l=20n nfin=2
Nzm5n  zmhigh main5  vssmain vssmain nmos_slvt l=20n nfin=2
Nzm4n  zmhigh main4  vssmain vssmain nmos_slvt l=20n nfin=2
Nzm3n  zmhigh main3  vssmain vssmain nmos_slvt l=20n nfin=2
Nzm2p  zm3    main2  vdd    vdd     pmos_slvt l=20n nfin=2
Nzm1p  zm4    main1  zm3    vdd     pmos_slvt l=20n nfin=2
Nzm0p  zmlow  main0  zm4    vdd     pmos_slvt l=20n nfin=2
Nzm2n  zmlow  main2  vssmain vssmain nmos_slvt l=20n nfin=2
Nzm1n  zmlow  main1  vssmain vssmain nmos_slvt l=20n nfin=2
Nzm0n  zmlow  main0  vssmain vssmain nmos_slvt l=20n nfin=2
Nonmhp onmain zmhigh vdd    vdd     pmos_slvt l=20n nfin=2
Nonmlp onmain zmlow  vdd    vdd     pmos_slvt l=20n nfin=2
Nonmhn onmain zmhigh zm5    vssmain nmos_slvt l=20n nfin=2
Nonmln zm5    zmlow  vssmain vssmain nmos_slvt l=20n nfin=2

* post: nor of each half, then nand
Nzs3p  zs1    post3  vdd    vdd     pmos_slvt l=20n nfin=2
Nzs2p  zshigh post2  zs1    vdd     pmos_slvt l=20n nfin=2
Nzs3n  zshigh post3  vsspost vsspost nmos_slvt l=20n nfin=2
Nzs2n  zshigh post2  vsspost vsspost nmos_slvt l=20n nfin=2
Nzs1p  zs2    post1  vdd    vdd     pmos_slvt l=20n nfin=2
Nzs0p  zslow  post0  zs2    vdd     pmos_slvt l=20n nfin=2
Nzs1n  zslow  post1  vsspost vsspost nmos_slvt l=20n nfin=2
Nzs0n  zslow  post0  vsspost vsspost nmos_slvt l=20n nfin=2
Nonshp onpost zshigh vdd    vdd     pmos_slvt l=20n nfin=2
Nonslp onpost zslow  vdd    vdd     pmos_slvt l=20n nfin=2
Nonshn onpost zshigh zs3    vsspost nmos_slvt l=20n nfin=2
Nonsln zs3    zslow  vsspost vsspost nmos_slvt l=20n nfin=2

* ------------------------------------------------------------------------------
* Output stage and calibration replica
* ------------------------------------------------------------------------------
xdriver prep pren mainp mainn postp postn pre2 pre1 pre0
+ main5 main4 main3 main2 main1 main0 post3 post2 post1 post0
+ term5 term4 term3 term2 term1 term0 txp txn vbndrv vdd vssdriver zardo_driver
xreplica term5 term4 term3 term2 term1 term0 selterm selcur seltrim zq vref cmpp cmpn
+ vbndrv vdd vssreplica zardo_replica

* ------------------------------------------------------------------------------
* Calibration comparator
* ------------------------------------------------------------------------------
xcmp cmpp cmpn cmpck trim5 trim4 trim3 trim2 trim1 trim0 cmpout vdd vsscomparator zardo_comparator

* ------------------------------------------------------------------------------
* Pads
* ------------------------------------------------------------------------------
cpadp  txp vss {150f*cscale}
cpadn  txn vss {150f*cscale}
cpadzq zq  vss {150f*cscale}

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
* clock spines
cw_ck8p  ck8p  vss {5f*wire*cscale}
cw_ck8n  ck8n  vss {5f*wire*cscale}
cw_ck8lp ck8lp vss {5f*wire*cscale}
cw_ck8ln ck8ln vss {5f*wire*cscale}

* nets between neighbouring cells
cw_ckd1p ckd1p vss {1f*wire*cscale}
cw_ckd1n ckd1n vss {1f*wire*cscale}
cw_ckd2p ckd2p vss {1f*wire*cscale}
cw_ckd2n ckd2n vss {1f*wire*cscale}
cw_ck4p  ck4p  vss {1f*wire*cscale}
cw_ck4n  ck4n  vss {1f*wire*cscale}
cw_ck2p  ck2p  vss {1f*wire*cscale}
cw_ck2n  ck2n  vss {1f*wire*cscale}
cw_ck4   ck4   vss {1f*wire*cscale}
cw_ck4b  ck4b  vss {1f*wire*cscale}
cw_ck2g  ck2g  vss {1f*wire*cscale}
cw_ck2b  ck2b  vss {1f*wire*cscale}
cw_d0    d0    vss {1f*wire*cscale}
cw_d1    d1    vss {1f*wire*cscale}
cw_d2    d2    vss {1f*wire*cscale}
cw_d3    d3    vss {1f*wire*cscale}
cw_d4    d4    vss {1f*wire*cscale}
cw_d5    d5    vss {1f*wire*cscale}
cw_d6    d6    vss {1f*wire*cscale}
cw_d7    d7    vss {1f*wire*cscale}
cw_s1a   s1a   vss {1f*wire*cscale}
cw_s1b   s1b   vss {1f*wire*cscale}
cw_s1c   s1c   vss {1f*wire*cscale}
cw_s1d   s1d   vss {1f*wire*cscale}
cw_s1ab  s1ab  vss {1f*wire*cscale}
cw_s1bb  s1bb  vss {1f*wire*cscale}
cw_s1cb  s1cb  vss {1f*wire*cscale}
cw_s1db  s1db  vss {1f*wire*cscale}
cw_even  even  vss {1f*wire*cscale}
cw_evenb evenb vss {1f*wire*cscale}
cw_odd   odd   vss {1f*wire*cscale}
cw_oddb  oddb  vss {1f*wire*cscale}
cw_lap   lap   vss {1f*wire*cscale}
cw_lan   lan   vss {1f*wire*cscale}
cw_lbp   lbp   vss {1f*wire*cscale}
cw_lbn   lbn   vss {1f*wire*cscale}
cw_lcp   lcp   vss {1f*wire*cscale}
cw_lcn   lcn   vss {1f*wire*cscale}
cw_ldp   ldp   vss {1f*wire*cscale}
cw_ldn   ldn   vss {1f*wire*cscale}
cw_lep   lep   vss {1f*wire*cscale}
cw_len   len   vss {1f*wire*cscale}
cw_lfp   lfp   vss {1f*wire*cscale}
cw_lfn   lfn   vss {1f*wire*cscale}
cw_lgp   lgp   vss {1f*wire*cscale}
cw_lgn   lgn   vss {1f*wire*cscale}
cw_cmpp  cmpp  vss {1f*wire*cscale}
cw_cmpn  cmpn  vss {1f*wire*cscale}
cw_cmpout cmpout vss {1f*wire*cscale}
cw_vref  vref  vss {1f*wire*cscale}
cw_ckinp ckinp vss {1f*wire*cscale}
cw_ckinn ckinn vss {1f*wire*cscale}
cw_rstb  rstb  vss {1f*wire*cscale}

* pre-driver to output stage
cw_prep  prep  vss {3f*wire*cscale}
cw_pren  pren  vss {3f*wire*cscale}
cw_mainp mainp vss {3f*wire*cscale}
cw_mainn mainn vss {3f*wire*cscale}
cw_postp postp vss {3f*wire*cscale}
cw_postn postn vss {3f*wire*cscale}

* output stage to pad
cw_txp txp vss {10f*wire*cscale}
cw_txn txn vss {10f*wire*cscale}
cw_zq  zq  vss {10f*wire*cscale}

* bias and code lines
cw_vbncore vbncore vss {2f*wire*cscale}
cw_vbndrv  vbndrv  vss {2f*wire*cscale}
cw_onpre   onpre   vss {1f*wire*cscale}
cw_onmain  onmain  vss {1f*wire*cscale}
cw_onpost  onpost  vss {1f*wire*cscale}
cw_en      en      vss {2f*wire*cscale}
cw_pre2    pre2    vss {2f*wire*cscale}
cw_pre1    pre1    vss {2f*wire*cscale}
cw_pre0    pre0    vss {2f*wire*cscale}
cw_main5   main5   vss {2f*wire*cscale}
cw_main4   main4   vss {2f*wire*cscale}
cw_main3   main3   vss {2f*wire*cscale}
cw_main2   main2   vss {2f*wire*cscale}
cw_main1   main1   vss {2f*wire*cscale}
cw_main0   main0   vss {2f*wire*cscale}
cw_post3   post3   vss {2f*wire*cscale}
cw_post2   post2   vss {2f*wire*cscale}
cw_post1   post1   vss {2f*wire*cscale}
cw_post0   post0   vss {2f*wire*cscale}
cw_term5   term5   vss {2f*wire*cscale}
cw_term4   term4   vss {2f*wire*cscale}
cw_term3   term3   vss {2f*wire*cscale}
cw_term2   term2   vss {2f*wire*cscale}
cw_term1   term1   vss {2f*wire*cscale}
cw_term0   term0   vss {2f*wire*cscale}
cw_swing6  swing6  vss {2f*wire*cscale}
cw_swing5  swing5  vss {2f*wire*cscale}
cw_swing4  swing4  vss {2f*wire*cscale}
cw_swing3  swing3  vss {2f*wire*cscale}
cw_swing2  swing2  vss {2f*wire*cscale}
cw_swing1  swing1  vss {2f*wire*cscale}
cw_swing0  swing0  vss {2f*wire*cscale}
cw_selterm selterm vss {2f*wire*cscale}
cw_selcur  selcur  vss {2f*wire*cscale}
cw_seltrim seltrim vss {2f*wire*cscale}
cw_cmpck   cmpck   vss {2f*wire*cscale}
cw_trim5   trim5   vss {2f*wire*cscale}
cw_trim4   trim4   vss {2f*wire*cscale}
cw_trim3   trim3   vss {2f*wire*cscale}
cw_trim2   trim2   vss {2f*wire*cscale}
cw_trim1   trim1   vss {2f*wire*cscale}
cw_trim0   trim0   vss {2f*wire*cscale}

.ends zardo_tx
