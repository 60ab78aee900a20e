* clock_chain: bench clock to the 4 and 2 GHz CMOS clocks, from rst_n
* ==============================================================================
* clock_chain.sp : clock buffers, dividers and converters after reset
* ==============================================================================
* Needs the deck parameters swing6 .. swing0 (0 or 1), duty (the bench
* clock's duty cycle at the corner) and the bias nodes' operating point
* (bias_NODE, from bias_point.sp at the same code). The lane's operating point
* fails at ff in the tree cells, so the run starts from zero with the bias
* already settled, and rst_n rises at 0.3 ns. Every block drives its lane load.

* ------------------------------------------------------------------------------
* Supply, one source a block group for its current
* ------------------------------------------------------------------------------
vdd     vdd     0  {vdd}
vibias  vdd  vddbias  0
vick    vdd  vddck    0
vidiv   vdd  vdddiv   0
vic2c   vdd  vddc2c   0

* ------------------------------------------------------------------------------
* Bias, enabled, at the swing code under test
* ------------------------------------------------------------------------------
vsw6    swing6  0  {vdd*swing6}
vsw5    swing5  0  {vdd*swing5}
vsw4    swing4  0  {vdd*swing4}
vsw3    swing3  0  {vdd*swing3}
vsw2    swing2  0  {vdd*swing2}
vsw1    swing1  0  {vdd*swing1}
vsw0    swing0  0  {vdd*swing0}
xbias   swing6 swing5 swing4 swing3 swing2 swing1 swing0 vdd vbncore vbndrv vddbias 0 zardo_bias
Cwcore  vbncore 0 {2f*wire*cscale}
Cwdrv   vbndrv  0 {2f*wire*cscale}

.ic v(xbias.enb)={bias_enb} v(xbias.ra)={bias_ra} v(xbias.nref)={bias_nref} v(xbias.pref)={bias_pref}
.ic v(xbias.ta)={bias_ta} v(xbias.tb)={bias_tb}
.ic v(xbias.legf)={bias_legf} v(xbias.leg6)={bias_leg6} v(xbias.leg5)={bias_leg5} v(xbias.leg4)={bias_leg4}
.ic v(xbias.leg3)={bias_leg3} v(xbias.leg2)={bias_leg2} v(xbias.leg1)={bias_leg1} v(xbias.leg0)={bias_leg0}
.ic v(xbias.zdrv)={bias_zdrv} v(xbias.kick)={bias_kick} v(xbias.pc)={bias_pc} v(vbncore)={bias_vbncore}
.ic v(vbndrv)={bias_vbndrv} v(vdd)={vdd} v(vddbias)={vdd} v(swing6)={vdd*swing6} v(swing5)={vdd*swing5}
.ic v(swing4)={vdd*swing4} v(swing3)={vdd*swing3} v(swing2)={vdd*swing2} v(swing1)={vdd*swing1} v(swing0)={vdd*swing0}

* vbndrv gates: the output stage's unit tails (2520 main, 600 post and 280 pre
* fins in zardo_driver) and the replica's two tails (192 and 186 fins in
* zardo_replica)
Ndrvld  ddrv vbndrv 0 0 nmos_slvt l=20n nfin=3778
vddrv   ddrv 0 0.3

* ------------------------------------------------------------------------------
* Bench clock, 8 GHz, 50 ohm, 15 ps edges, 0.3 V a side with its high at vdd
* ------------------------------------------------------------------------------
vckp    ckinp0 0 PULSE({vdd-0.3} {vdd} 0 15p 15p {duty*125p-15p} 125p)
vckn    ckinn0 0 PULSE({vdd} {vdd-0.3} 0 15p 15p {duty*125p-15p} 125p)
rckp    ckinp0 ckinp 50
rckn    ckinn0 ckinn 50
Cwckp   ckinp 0 {1f*wire*cscale}
Cwckn   ckinn 0 {1f*wire*cscale}

* ------------------------------------------------------------------------------
* rst_n, released at 0.3 ns through two inverters
* ------------------------------------------------------------------------------
vrst    rst0 0 PWL(0 0 300p 0 320p {vdd})
Nrs1p   rst1 rst0 vdd vdd pmos_slvt l=20n nfin=2
Nrs1n   rst1 rst0 0   0   nmos_slvt l=20n nfin=2
Nrs2p   rstb rst1 vdd vdd pmos_slvt l=20n nfin=2
Nrs2n   rstb rst1 0   0   nmos_slvt l=20n nfin=2
Cwrst   rstb 0 {1f*wire*cscale}

* ------------------------------------------------------------------------------
* Clock chain, as in zardo_tx
* ------------------------------------------------------------------------------
xclkbuf ckinp ckinn ck8p  ck8n  vbncore vddck 0 zardo_clkbuf itail=2.5m
xckdly1 ck8p  ck8n  ckd1p ckd1n vbncore vddck 0 zardo_clkbuf itail=0.75m cload=9.5f
xckdly2 ckd1p ckd1n ckd2p ckd2n vbncore vddck 0 zardo_clkbuf itail=0.75m cload=9.5f
xcklat  ckd2p ckd2n ck8lp ck8ln vbncore vddck 0 zardo_clkbuf itail=2m
xdiv8   ck8p  ck8n  rstb ck4p ck4n vbncore vdddiv 0 zardo_div2 itail=1m
xdiv4   ck4p  ck4n  rstb ck2p ck2n vbncore vdddiv 0 zardo_div2 itail=0.5m
xc2c4   ck4p  ck4n  ck4  ck4b vddc2c 0 zardo_cml2cmos
xc2c2   ck2p  ck2n  ck2g ck2b vddc2c 0 zardo_cml2cmos

Cw8p    ck8p  0 {5f*wire*cscale}
Cw8n    ck8n  0 {5f*wire*cscale}
Cw8lp   ck8lp 0 {5f*wire*cscale}
Cw8ln   ck8ln 0 {5f*wire*cscale}
Cwd1p   ckd1p 0 {1f*wire*cscale}
Cwd1n   ckd1n 0 {1f*wire*cscale}
Cwd2p   ckd2p 0 {1f*wire*cscale}
Cwd2n   ckd2n 0 {1f*wire*cscale}
Cw4p    ck4p  0 {1f*wire*cscale}
Cw4n    ck4n  0 {1f*wire*cscale}
Cw2p    ck2p  0 {1f*wire*cscale}
Cw2n    ck2n  0 {1f*wire*cscale}
Cw4     ck4   0 {1f*wire*cscale}
Cw4b    ck4b  0 {1f*wire*cscale}
Cw2g    ck2g  0 {1f*wire*cscale}
Cw2b    ck2b  0 {1f*wire*cscale}

* ------------------------------------------------------------------------------
* Loads: latches on ck8l and muxes on ck8, with static data
* ------------------------------------------------------------------------------
vdhi    dhi 0 {vdd}
vdlo    dlo 0 {vdd-0.4}
xla     dhi dlo ck8ln ck8lp la1 la2 vbncore vdd 0 zardo_latch_cml
xlb     dhi dlo ck8ln ck8lp lb1 lb2 vbncore vdd 0 zardo_latch_cml
xlc     dhi dlo ck8lp ck8ln lc1 lc2 vbncore vdd 0 zardo_latch_cml
xld     dhi dlo ck8ln ck8lp ld1 ld2 vbncore vdd 0 zardo_latch_cml itail=0.6m
xle     dhi dlo ck8lp ck8ln le1 le2 vbncore vdd 0 zardo_latch_cml itail=0.6m
xlf     dhi dlo ck8ln ck8lp lf1 lf2 vbncore vdd 0 zardo_latch_cml
xlg     dhi dlo ck8lp ck8ln lg1 lg2 vbncore vdd 0 zardo_latch_cml
xmpre   dhi dlo dlo dhi ck8p ck8n mp1 mp2 vdd vbncore vdd 0 zardo_mux_cml ipd=0.8m
xmmain  dhi dlo dlo dhi ck8p ck8n mm1 mm2 vdd vbncore vdd 0 zardo_mux_cml ipd=7.6m
xmpost  dhi dlo dlo dhi ck8p ck8n mq1 mq2 vdd vbncore vdd 0 zardo_mux_cml ipd=1.7m

* ------------------------------------------------------------------------------
* Loads: CMOS tree and the eight flip-flop clock pins
* ------------------------------------------------------------------------------
vdz     dz 0 0
xtreea  dz dz ck2b ck2g ta1 ta2 vdd 0 zardo_mux2_cmos
xtreeb  dz dz ck2b ck2g tb1 tb2 vdd 0 zardo_mux2_cmos
xtreec  dz dz ck2b ck2g tc1 tc2 vdd 0 zardo_mux2_cmos
xtreed  dz dz ck2b ck2g td1 td2 vdd 0 zardo_mux2_cmos
xtreee  dz dz ck4b ck4  te1 te2 vdd 0 zardo_mux2_cmos
xtreeo  dz dz ck4b ck4  to1 to2 vdd 0 zardo_mux2_cmos
Cffck   ck2g 0 {4f*cscale}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(ck2g) v(ck2b) v(ck4) v(rstb) v(ck8p) v(ck8n) v(ck8lp) v(ck8ln)
+ v(xdiv8.tm) v(xdiv8.ts) v(xdiv4.tm) v(xdiv4.ts) v(vbncore)
tran 0.5p 2.2n 0 2p uic
wrdata chain.dat v(ck2g) v(ck2b) v(ck4) v(rstb) v(ck8p) v(ck8n) v(ck8lp) v(ck8ln)
+ v(xdiv8.tm) v(xdiv8.ts) v(xdiv4.tm) v(xdiv4.ts) v(vbncore)
.endc
