* mux_cml : CML muxes and tap pre-drivers from real latches into the output stage
* ==============================================================================
* mux_cml.sp : muxes and pre-drivers of the three taps, driven as in the lane
* ==============================================================================
* The three taps carry the same serial pattern, so their crossings can be
* compared edge for edge: 8 zeros, 8 ones, 8 zeros, then 20 mixed bits. The
* driver runs main 32, post 0, pre 0 and term 32 on swing code 64, so the post
* and pre pairs load their pre-drivers without current.

* ------------------------------------------------------------------------------
* Supplies, one a tap
* ------------------------------------------------------------------------------
vdd      vdd      0  {vdd}
vddmain  vddmain  0  {vdd}
vddpost  vddpost  0  {vdd}
vddpre   vddpre   0  {vdd}
vddout   vddout   0  {vdd}
vddck    vddck    0  {vdd}
vlo      lo       0  0
vhi      hi       0  {vdd}

* ------------------------------------------------------------------------------
* Bias at swing code 64
* ------------------------------------------------------------------------------
xbias  hi lo lo lo lo lo lo hi vbncore vbndrv vdd 0 zardo_bias
Cwcore vbncore 0 {2f*wire*cscale}
Cwdrv  vbndrv  0 {2f*wire*cscale}

* ------------------------------------------------------------------------------
* Clock: bench source through 50 ohm, then the lane's buffers
* ------------------------------------------------------------------------------
vckp   ckps  0  PULSE({vdd-0.3} {vdd} 45p 15p 15p 47.5p 125p)
vckn   ckns  0  PULSE({vdd} {vdd-0.3} 45p 15p 15p 47.5p 125p)
rckp   ckps  ckinp  50
rckn   ckns  ckinn  50
xclkbuf ckinp ckinn ck8p  ck8n  vbncore vddck 0 zardo_clkbuf itail=2.5m
xckdly1 ck8p  ck8n  ckd1p ckd1n vbncore vddck 0 zardo_clkbuf itail=0.75m cload=9.5f
xckdly2 ckd1p ckd1n ckd2p ckd2n vbncore vddck 0 zardo_clkbuf itail=0.75m cload=9.5f
xcklat  ckd2p ckd2n ck8lp ck8ln vbncore vddck 0 zardo_clkbuf itail=2m
Cw8p   ck8p  0 {5f*wire*cscale}
Cw8n   ck8n  0 {5f*wire*cscale}
Cw8lp  ck8lp 0 {5f*wire*cscale}
Cw8ln  ck8ln 0 {5f*wire*cscale}
Cwd1p  ckd1p 0 {1f*wire*cscale}
Cwd1n  ckd1n 0 {1f*wire*cscale}
Cwd2p  ckd2p 0 {1f*wire*cscale}
Cwd2n  ckd2n 0 {1f*wire*cscale}

* the rest of the spines: the first divider on ck8, the seventh latch on ck8l
xdiv   ck8p ck8n hi c4p c4n vbncore vdd 0 zardo_div2 itail=1m
xlx    hi lo ck8lp ck8ln lxp lxn vbncore vdd 0 zardo_latch_cml
Cwc4p  c4p 0 {1f*wire*cscale}
Cwc4n  c4n 0 {1f*wire*cscale}

* ------------------------------------------------------------------------------
* Latch inputs: CMOS levels from inverters
* ------------------------------------------------------------------------------
* The a latches are open while ck8l is low and the b latches while it is
* high. Each input changes in the middle of its latch's closed phase.
vsa    sa    0 PWL(0 {vdd} 484.0p {vdd} 494.0p 0 984.0p 0 994.0p {vdd} 1609.0p {vdd} 1619.0p 0 1734.0p 0 1744.0p {vdd} 1984.0p {vdd} 1994.0p 0 2109.0p 0 2119.0p {vdd} 2609.0p {vdd} 2619.0p 0)
vsab   sab   0 PWL(0 0 484.0p 0 494.0p {vdd} 984.0p {vdd} 994.0p 0 1609.0p 0 1619.0p {vdd} 1734.0p {vdd} 1744.0p 0 1984.0p 0 1994.0p {vdd} 2109.0p {vdd} 2119.0p 0 2609.0p 0 2619.0p {vdd})
vsb    sb    0 PWL(0 {vdd} 421.0p {vdd} 431.0p 0 921.0p 0 931.0p {vdd} 1421.0p {vdd} 1431.0p 0 1671.0p 0 1681.0p {vdd} 1796.0p {vdd} 1806.0p 0 2171.0p 0 2181.0p {vdd} 2296.0p {vdd} 2306.0p 0 2546.0p 0 2556.0p {vdd})
vsbb   sbb   0 PWL(0 0 421.0p 0 431.0p {vdd} 921.0p {vdd} 931.0p 0 1421.0p 0 1431.0p {vdd} 1671.0p {vdd} 1681.0p 0 1796.0p 0 1806.0p {vdd} 2171.0p {vdd} 2181.0p 0 2296.0p 0 2306.0p {vdd} 2546.0p {vdd} 2556.0p 0)
Nsa1   dap  sa   0    0    nmos_slvt l=20n nfin=8
Nsa2   dap  sa   vdd  vdd  pmos_slvt l=20n nfin=12
Nsa3   dan  sab  0    0    nmos_slvt l=20n nfin=8
Nsa4   dan  sab  vdd  vdd  pmos_slvt l=20n nfin=12
Nsb1   dbp  sb   0    0    nmos_slvt l=20n nfin=8
Nsb2   dbp  sb   vdd  vdd  pmos_slvt l=20n nfin=12
Nsb3   dbn  sbb  0    0    nmos_slvt l=20n nfin=8
Nsb4   dbn  sbb  vdd  vdd  pmos_slvt l=20n nfin=12

* ------------------------------------------------------------------------------
* Latches, one pair a tap
* ------------------------------------------------------------------------------
xlma   dap dan ck8ln ck8lp map man vbncore vdd 0 zardo_latch_cml itail=0.6m
xlmb   dbp dbn ck8lp ck8ln mbp mbn vbncore vdd 0 zardo_latch_cml itail=0.6m
xlsa   dap dan ck8ln ck8lp sap san vbncore vdd 0 zardo_latch_cml
xlsb   dbp dbn ck8lp ck8ln sbp sbn vbncore vdd 0 zardo_latch_cml
xlra   dap dan ck8ln ck8lp rap ran vbncore vdd 0 zardo_latch_cml
xlrb   dbp dbn ck8lp ck8ln rbp rbn vbncore vdd 0 zardo_latch_cml
Cwmap  map 0 {1f*wire*cscale}
Cwman  man 0 {1f*wire*cscale}
Cwmbp  mbp 0 {1f*wire*cscale}
Cwmbn  mbn 0 {1f*wire*cscale}
Cwsap  sap 0 {1f*wire*cscale}
Cwsan  san 0 {1f*wire*cscale}
Cwsbp  sbp 0 {1f*wire*cscale}
Cwsbn  sbn 0 {1f*wire*cscale}
Cwrap  rap 0 {1f*wire*cscale}
Cwran  ran 0 {1f*wire*cscale}
Cwrbp  rbp 0 {1f*wire*cscale}
Cwrbn  rbn 0 {1f*wire*cscale}

* ------------------------------------------------------------------------------
* Muxes and pre-drivers, as in the lane
* ------------------------------------------------------------------------------
xmmain map man mbp mbn ck8p ck8n mainp mainn hi vbncore vddmain 0 zardo_mux_cml ipd=7.6m
xmpost sap san sbp sbn ck8p ck8n postp postn hi vbncore vddpost 0 zardo_mux_cml ipd=1.7m
xmpre  rap ran rbp rbn ck8p ck8n prep  pren  hi vbncore vddpre  0 zardo_mux_cml ipd=0.8m
Cwmp   mainp 0 {3f*wire*cscale}
Cwmn   mainn 0 {3f*wire*cscale}
Cwsp   postp 0 {3f*wire*cscale}
Cwsn   postn 0 {3f*wire*cscale}
Cwrp   prep  0 {3f*wire*cscale}
Cwrn   pren  0 {3f*wire*cscale}

* ------------------------------------------------------------------------------
* Output stage: main 32, post 0, pre 0, term 32, into 50 ohm far ends
* ------------------------------------------------------------------------------
xdrv   prep pren mainp mainn postp postn lo lo lo hi lo lo lo lo lo lo lo lo lo
+      hi lo lo lo lo lo txp txn vbndrv vddout 0 zardo_driver
Cwtxp  txp 0 {10f*wire*cscale}
Cwtxn  txn 0 {10f*wire*cscale}
Cpadp  txp 0 {150f*cscale}
Cpadn  txn 0 {150f*cscale}
Rfarp  txp vddout 50
Rfarn  txn vddout 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(ck8p) v(ck8n) v(ck8lp) v(ck8ln) v(mainp) v(mainn) v(postp) v(postn) v(prep) v(pren)
+ v(map) v(man) v(mbp) v(mbn) v(xmmain.mp) v(xmmain.mn) @n.xmmain.npp[ids] @n.xmmain.npn[ids]
+ i(vddmain) i(vddpost) i(vddpre) i(vddck)
+ v(sap) v(san) v(sbp) v(sbn) v(rap) v(ran) v(rbp) v(rbn)
+ v(xmpost.mp) v(xmpost.mn) v(xmpre.mp) v(xmpre.mn)
op
tran 0.5p 2900p 0 2p
wrdata mux.dat v(ck8p) v(ck8n) v(ck8lp) v(ck8ln) v(mainp) v(mainn) v(postp) v(postn) v(prep) v(pren)
+ v(map) v(man) v(mbp) v(mbn) v(xmmain.mp) v(xmmain.mn) @n.xmmain.npp[ids] @n.xmmain.npn[ids]
+ i(vddmain) i(vddpost) i(vddpre) i(vddck)
+ v(sap) v(san) v(sbp) v(sbn) v(rap) v(ran) v(rbp) v(rbn)
+ v(xmpost.mp) v(xmpost.mn) v(xmpre.mp) v(xmpre.mn)
.endc
