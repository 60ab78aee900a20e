* mux_cml : CML 2:1 muxes and tap pre-drivers into the output stage

* ==============================================================================
* Supplies and bias
* ==============================================================================
vdd      vdd      0  {vdd}
vddmain  vddmain  0  {vdd}
vddpost  vddpost  0  {vdd}
vddpre   vddpre   0  {vdd}
vddout   vddout   0  {vdd}

* vbncore stand-in: 20 uA/fin with the reference drain held at 0.2 V
Iref     vdd      mref    200u
Nref     mref     vbn     0     0  nmos_slvt l=20n nfin=10
Bref     vbnset   0       v = min(max(0.2 + 20*(v(mref) - 0.2), 0), 0.7)
Rref     vbnset   vbn     1k
Cref     vbn      0       10p
* vbndrv stand-in: 25 uA/fin the same way
Idrv     vdd      mdrv    250u
Ndrv     mdrv     vbndrv  0     0  nmos_slvt l=20n nfin=10
Bdrv     vbndset  0       v = min(max(0.2 + 20*(v(mdrv) - 0.2), 0), 0.7)
Rdrv     vbndset  vbndrv  1k
Cdrv     vbndrv   0       10p

* ==============================================================================
* Clock: 8 GHz, 50 ohm, 15 ps edges, 0.3 V a side with its high at vdd
* ==============================================================================
* ckp rises through its midpoint at 62.5 ps + k*125 ps
vckp     ckps     0  PULSE({vdd-0.3} {vdd} 55p 15p 15p 47.5p 125p)
vckn     ckns     0  PULSE({vdd} {vdd-0.3} 55p 15p 15p 47.5p 125p)
Rckp     ckps     ckp  50
Rckn     ckns     ckn  50
Cckp     ckp      0    {5f*wire*cscale}
Cckn     ckn      0    {5f*wire*cscale}

* ==============================================================================
* Data: each tap toggles in its own window and sits at 0 elsewhere
* ==============================================================================
* a comes from a latch open while ckp < ckn (data change at k*125 ps), b from
* a latch open while ckp > ckn (data change at 62.5 ps + k*125 ps).
vmainap  mainasp 0 PWL(0 {vdd} 489.0p {vdd} 499.0p 0 739.0p 0 749.0p {vdd} 864.0p {vdd} 874.0p 0 1114.0p 0 1124.0p {vdd})
vmainan  mainasn 0 PWL(0 0 489.0p 0 499.0p {vdd} 739.0p {vdd} 749.0p 0 864.0p 0 874.0p {vdd} 1114.0p {vdd} 1124.0p 0)
Nmaina1  mainadp mainasp 0   0   nmos_slvt l=20n nfin=4
Nmaina2  mainadp mainasp vdd vdd pmos_slvt l=20n nfin=6
Nmaina3  mainadn mainasn 0   0   nmos_slvt l=20n nfin=4
Nmaina4  mainadn mainasn vdd vdd pmos_slvt l=20n nfin=6
vmainbp  mainbsp 0 PWL(0 {vdd} 551.5p {vdd} 561.5p 0 676.5p 0 686.5p {vdd})
vmainbn  mainbsn 0 PWL(0 0 551.5p 0 561.5p {vdd} 676.5p {vdd} 686.5p 0)
Nmainb1  mainbdp mainbsp 0   0   nmos_slvt l=20n nfin=4
Nmainb2  mainbdp mainbsp vdd vdd pmos_slvt l=20n nfin=6
Nmainb3  mainbdn mainbsn 0   0   nmos_slvt l=20n nfin=4
Nmainb4  mainbdn mainbsn vdd vdd pmos_slvt l=20n nfin=6
xlmaina  mainadp mainadn ckn ckp mainap mainan vbn vdd 0 zardo_latch_cml
xlmainb  mainbdp mainbdn ckp ckn mainbp mainbn vbn vdd 0 zardo_latch_cml
Cwmainap  mainap 0 {1f*wire*cscale}
Cwmainan  mainan 0 {1f*wire*cscale}
Cwmainbp  mainbp 0 {1f*wire*cscale}
Cwmainbn  mainbn 0 {1f*wire*cscale}
xmmain  mainap mainan mainbp mainbn ckp ckn mainp mainn vbn vddmain 0 zardo_mux_cml ipd=1.9m
Cwmainp  mainp 0 {3f*wire*cscale}
Cwmainn  mainn 0 {3f*wire*cscale}

vpostap  postasp 0 PWL(0 {vdd} 1239.0p {vdd} 1249.0p 0 1489.0p 0 1499.0p {vdd} 1614.0p {vdd} 1624.0p 0 1864.0p 0 1874.0p {vdd})
vpostan  postasn 0 PWL(0 0 1239.0p 0 1249.0p {vdd} 1489.0p {vdd} 1499.0p 0 1614.0p 0 1624.0p {vdd} 1864.0p {vdd} 1874.0p 0)
Nposta1  postadp postasp 0   0   nmos_slvt l=20n nfin=4
Nposta2  postadp postasp vdd vdd pmos_slvt l=20n nfin=6
Nposta3  postadn postasn 0   0   nmos_slvt l=20n nfin=4
Nposta4  postadn postasn vdd vdd pmos_slvt l=20n nfin=6
vpostbp  postbsp 0 PWL(0 {vdd} 1301.5p {vdd} 1311.5p 0 1426.5p 0 1436.5p {vdd})
vpostbn  postbsn 0 PWL(0 0 1301.5p 0 1311.5p {vdd} 1426.5p {vdd} 1436.5p 0)
Npostb1  postbdp postbsp 0   0   nmos_slvt l=20n nfin=4
Npostb2  postbdp postbsp vdd vdd pmos_slvt l=20n nfin=6
Npostb3  postbdn postbsn 0   0   nmos_slvt l=20n nfin=4
Npostb4  postbdn postbsn vdd vdd pmos_slvt l=20n nfin=6
xlposta  postadp postadn ckn ckp postap postan vbn vdd 0 zardo_latch_cml
xlpostb  postbdp postbdn ckp ckn postbp postbn vbn vdd 0 zardo_latch_cml
Cwpostap  postap 0 {1f*wire*cscale}
Cwpostan  postan 0 {1f*wire*cscale}
Cwpostbp  postbp 0 {1f*wire*cscale}
Cwpostbn  postbn 0 {1f*wire*cscale}
xmpost  postap postan postbp postbn ckp ckn postp postn vbn vddpost 0 zardo_mux_cml ipd=1.2m
Cwpostp  postp 0 {3f*wire*cscale}
Cwpostn  postn 0 {3f*wire*cscale}

vpreap  preasp 0 PWL(0 {vdd} 1989.0p {vdd} 1999.0p 0 2239.0p 0 2249.0p {vdd} 2364.0p {vdd} 2374.0p 0 2614.0p 0 2624.0p {vdd})
vprean  preasn 0 PWL(0 0 1989.0p 0 1999.0p {vdd} 2239.0p {vdd} 2249.0p 0 2364.0p 0 2374.0p {vdd} 2614.0p {vdd} 2624.0p 0)
Nprea1  preadp preasp 0   0   nmos_slvt l=20n nfin=4
Nprea2  preadp preasp vdd vdd pmos_slvt l=20n nfin=6
Nprea3  preadn preasn 0   0   nmos_slvt l=20n nfin=4
Nprea4  preadn preasn vdd vdd pmos_slvt l=20n nfin=6
vprebp  prebsp 0 PWL(0 {vdd} 2051.5p {vdd} 2061.5p 0 2176.5p 0 2186.5p {vdd})
vprebn  prebsn 0 PWL(0 0 2051.5p 0 2061.5p {vdd} 2176.5p {vdd} 2186.5p 0)
Npreb1  prebdp prebsp 0   0   nmos_slvt l=20n nfin=4
Npreb2  prebdp prebsp vdd vdd pmos_slvt l=20n nfin=6
Npreb3  prebdn prebsn 0   0   nmos_slvt l=20n nfin=4
Npreb4  prebdn prebsn vdd vdd pmos_slvt l=20n nfin=6
xlprea  preadp preadn ckn ckp preap prean vbn vdd 0 zardo_latch_cml
xlpreb  prebdp prebdn ckp ckn prebp prebn vbn vdd 0 zardo_latch_cml
Cwpreap  preap 0 {1f*wire*cscale}
Cwprean  prean 0 {1f*wire*cscale}
Cwprebp  prebp 0 {1f*wire*cscale}
Cwprebn  prebn 0 {1f*wire*cscale}
xmpre  preap prean prebp prebn ckp ckn prep pren vbn vddpre 0 zardo_mux_cml ipd=0.8m
Cwprep  prep 0 {3f*wire*cscale}
Cwpren  pren 0 {3f*wire*cscale}

* ==============================================================================
* Output stage: main 32, post 11, pre 4 units, termination code 32
* ==============================================================================
vlo      lo  0  0
vhi      hi  0  {vdd}
xdrv     prep pren mainp mainn postp postn hi lo lo hi lo lo lo lo lo hi lo hi hi
+        hi lo lo lo lo lo txp txn vbndrv vddout 0 zardo_driver
Cwtxp    txp  0  {10f*wire*cscale}
Cwtxn    txn  0  {10f*wire*cscale}
Cpadp    txp  0  150f
Cpadn    txn  0  150f
Rfarp    txp  vddout  50
Rfarn    txn  vddout  50

* ==============================================================================
* Measurements
* ==============================================================================
.control
set num_threads=1
op
let v_tm_main = v(xmmain.tm)
echo "v_tm_main = $&v_tm_main"
let v_sp_main = v(xmmain.sp)
echo "v_sp_main = $&v_sp_main"
let v_tm_post = v(xmpost.tm)
echo "v_tm_post = $&v_tm_post"
let v_sp_post = v(xmpost.sp)
echo "v_sp_post = $&v_sp_post"
let v_tm_pre = v(xmpre.tm)
echo "v_tm_pre = $&v_tm_pre"
let v_sp_pre = v(xmpre.sp)
echo "v_sp_pre = $&v_sp_pre"
save all @n.xmmain.ntm[ids] @n.xmmain.ntp[ids] @n.xmpost.ntm[ids] @n.xmpost.ntp[ids] @n.xmpre.ntm[ids] @n.xmpre.ntp[ids]
tran 0.5p 2750p
let ck = v(ckp) - v(ckn)
let tx = v(txp) - v(txn)

* main tap, window from 375 ps
let ymain = v(mainp) - v(mainn)
let mmain = v(xmmain.mp) - v(xmmain.mn)
meas tran hi_mainp find v(mainp) at=746.0p
meas tran lo_mainp find v(mainp) at=933.5p
let swing_mainp = hi_mainp - lo_mainp
echo "swing_mainp = $&swing_mainp"
meas tran hi_mainn find v(mainn) at=933.5p
meas tran lo_mainn find v(mainn) at=746.0p
let swing_mainn = hi_mainn - lo_mainn
echo "swing_mainn = $&swing_mainn"
echo "high_main = $&hi_mainp"
let r20 = lo_mainp + 0.2*swing_mainp
let r80 = lo_mainp + 0.8*swing_mainp
meas tran trise_main trig v(mainp) val=$&r20 rise=1 td=542.5p targ v(mainp) val=$&r80 rise=1 td=542.5p
meas tran tfall_main trig v(mainp) val=$&r80 fall=1 td=730.0p targ v(mainp) val=$&r20 fall=1 td=730.0p
echo "trise_main = $&trise_main"
meas tran mhi_main find v(xmmain.mp) at=746.0p
meas tran mlo_main find v(xmmain.mp) at=933.5p
let m20 = 0.8*mlo_main + 0.2*mhi_main
let m80 = 0.2*mlo_main + 0.8*mhi_main
meas tran trisem_main trig v(xmmain.mp) val=$&m20 rise=1 td=542.5p targ v(xmmain.mp) val=$&m80 rise=1 td=542.5p
echo "trise_mux_main = $&trisem_main"
let d20 = -0.6*swing_mainp
let d80 = 0.6*swing_mainp
meas tran trised_main trig ymain val=$&d20 rise=1 td=542.5p targ ymain val=$&d80 rise=1 td=542.5p
echo "trise_diff_main = $&trised_main"
echo "tfall_main = $&tfall_main"
meas tran dmain2 trig ck val=0 rise=1 td=542.5p targ ymain val=0 cross=1 td=542.5p
meas tran mmain2 trig ck val=0 rise=1 td=542.5p targ mmain val=0 cross=1 td=542.5p
meas tran dmain5 trig ck val=0 fall=1 td=730.0p targ ymain val=0 cross=1 td=730.0p
meas tran mmain5 trig ck val=0 fall=1 td=730.0p targ mmain val=0 cross=1 td=730.0p
meas tran dmain8 trig ck val=0 rise=1 td=917.5p targ ymain val=0 cross=1 td=917.5p
meas tran mmain8 trig ck val=0 rise=1 td=917.5p targ mmain val=0 cross=1 td=917.5p
meas tran dmain9 trig ck val=0 fall=1 td=980.0p targ ymain val=0 cross=1 td=980.0p
meas tran mmain9 trig ck val=0 fall=1 td=980.0p targ mmain val=0 cross=1 td=980.0p
meas tran dmain10 trig ck val=0 rise=1 td=1042.5p targ ymain val=0 cross=1 td=1042.5p
meas tran mmain10 trig ck val=0 rise=1 td=1042.5p targ mmain val=0 cross=1 td=1042.5p
meas tran dmain11 trig ck val=0 fall=1 td=1105.0p targ ymain val=0 cross=1 td=1105.0p
meas tran mmain11 trig ck val=0 fall=1 td=1105.0p targ mmain val=0 cross=1 td=1105.0p
let tcko_main = (dmain2 + dmain5 + dmain8 + dmain9 + dmain10 + dmain11)/6
let tckm_main = (mmain2 + mmain5 + mmain8 + mmain9 + mmain10 + mmain11)/6
echo "tcko_main = $&tcko_main"
echo "tckm_main = $&tckm_main"
meas tran before find tx at=559.5p
meas tran after find tx at=684.5p
let mid = (before + after)/2
meas tran ck2 when ck=0 rise=1 td=542.5p
meas tran tx2 when tx=$&mid cross=1 td=542.5p
meas tran before find tx at=747.0p
meas tran after find tx at=872.0p
let mid = (before + after)/2
meas tran ck5 when ck=0 fall=1 td=730.0p
meas tran tx5 when tx=$&mid cross=1 td=730.0p
let tcktx_main = (tx2 - ck2 + tx5 - ck5)/2
echo "tcktx_main = $&tcktx_main"
let step_main = after - before
echo "txstep_main = $&step_main"
meas tran isup_main avg i(vddmain) from=375p to=1125p
meas tran imux_main avg @n.xmmain.ntm[ids] from=375p to=1125p
meas tran ipd_main avg @n.xmmain.ntp[ids] from=375p to=1125p
let i_main = -isup_main
echo "i_main = $&i_main"
echo "imux_main = $&imux_main"
echo "ipd_main = $&ipd_main"

* post tap, window from 1125 ps
let ypost = v(postp) - v(postn)
let mpost = v(xmpost.mp) - v(xmpost.mn)
meas tran hi_postp find v(postp) at=1496.0p
meas tran lo_postp find v(postp) at=1683.5p
let swing_postp = hi_postp - lo_postp
echo "swing_postp = $&swing_postp"
meas tran hi_postn find v(postn) at=1683.5p
meas tran lo_postn find v(postn) at=1496.0p
let swing_postn = hi_postn - lo_postn
echo "swing_postn = $&swing_postn"
echo "high_post = $&hi_postp"
let r20 = lo_postp + 0.2*swing_postp
let r80 = lo_postp + 0.8*swing_postp
meas tran trise_post trig v(postp) val=$&r20 rise=1 td=1292.5p targ v(postp) val=$&r80 rise=1 td=1292.5p
meas tran tfall_post trig v(postp) val=$&r80 fall=1 td=1480.0p targ v(postp) val=$&r20 fall=1 td=1480.0p
echo "trise_post = $&trise_post"
meas tran mhi_post find v(xmpost.mp) at=1496.0p
meas tran mlo_post find v(xmpost.mp) at=1683.5p
let m20 = 0.8*mlo_post + 0.2*mhi_post
let m80 = 0.2*mlo_post + 0.8*mhi_post
meas tran trisem_post trig v(xmpost.mp) val=$&m20 rise=1 td=1292.5p targ v(xmpost.mp) val=$&m80 rise=1 td=1292.5p
echo "trise_mux_post = $&trisem_post"
let d20 = -0.6*swing_postp
let d80 = 0.6*swing_postp
meas tran trised_post trig ypost val=$&d20 rise=1 td=1292.5p targ ypost val=$&d80 rise=1 td=1292.5p
echo "trise_diff_post = $&trised_post"
echo "tfall_post = $&tfall_post"
meas tran dpost2 trig ck val=0 rise=1 td=1292.5p targ ypost val=0 cross=1 td=1292.5p
meas tran mpost2 trig ck val=0 rise=1 td=1292.5p targ mpost val=0 cross=1 td=1292.5p
meas tran dpost5 trig ck val=0 fall=1 td=1480.0p targ ypost val=0 cross=1 td=1480.0p
meas tran mpost5 trig ck val=0 fall=1 td=1480.0p targ mpost val=0 cross=1 td=1480.0p
meas tran dpost8 trig ck val=0 rise=1 td=1667.5p targ ypost val=0 cross=1 td=1667.5p
meas tran mpost8 trig ck val=0 rise=1 td=1667.5p targ mpost val=0 cross=1 td=1667.5p
meas tran dpost9 trig ck val=0 fall=1 td=1730.0p targ ypost val=0 cross=1 td=1730.0p
meas tran mpost9 trig ck val=0 fall=1 td=1730.0p targ mpost val=0 cross=1 td=1730.0p
meas tran dpost10 trig ck val=0 rise=1 td=1792.5p targ ypost val=0 cross=1 td=1792.5p
meas tran mpost10 trig ck val=0 rise=1 td=1792.5p targ mpost val=0 cross=1 td=1792.5p
meas tran dpost11 trig ck val=0 fall=1 td=1855.0p targ ypost val=0 cross=1 td=1855.0p
meas tran mpost11 trig ck val=0 fall=1 td=1855.0p targ mpost val=0 cross=1 td=1855.0p
let tcko_post = (dpost2 + dpost5 + dpost8 + dpost9 + dpost10 + dpost11)/6
let tckm_post = (mpost2 + mpost5 + mpost8 + mpost9 + mpost10 + mpost11)/6
echo "tcko_post = $&tcko_post"
echo "tckm_post = $&tckm_post"
meas tran before find tx at=1309.5p
meas tran after find tx at=1434.5p
let mid = (before + after)/2
meas tran ck2 when ck=0 rise=1 td=1292.5p
meas tran tx2 when tx=$&mid cross=1 td=1292.5p
meas tran before find tx at=1497.0p
meas tran after find tx at=1622.0p
let mid = (before + after)/2
meas tran ck5 when ck=0 fall=1 td=1480.0p
meas tran tx5 when tx=$&mid cross=1 td=1480.0p
let tcktx_post = (tx2 - ck2 + tx5 - ck5)/2
echo "tcktx_post = $&tcktx_post"
let step_post = after - before
echo "txstep_post = $&step_post"
meas tran isup_post avg i(vddpost) from=1125p to=1875p
meas tran imux_post avg @n.xmpost.ntm[ids] from=1125p to=1875p
meas tran ipd_post avg @n.xmpost.ntp[ids] from=1125p to=1875p
let i_post = -isup_post
echo "i_post = $&i_post"
echo "imux_post = $&imux_post"
echo "ipd_post = $&ipd_post"

* pre tap, window from 1875 ps
let ypre = v(prep) - v(pren)
let mpre = v(xmpre.mp) - v(xmpre.mn)
meas tran hi_prep find v(prep) at=2246.0p
meas tran lo_prep find v(prep) at=2433.5p
let swing_prep = hi_prep - lo_prep
echo "swing_prep = $&swing_prep"
meas tran hi_pren find v(pren) at=2433.5p
meas tran lo_pren find v(pren) at=2246.0p
let swing_pren = hi_pren - lo_pren
echo "swing_pren = $&swing_pren"
echo "high_pre = $&hi_prep"
let r20 = lo_prep + 0.2*swing_prep
let r80 = lo_prep + 0.8*swing_prep
meas tran trise_pre trig v(prep) val=$&r20 rise=1 td=2042.5p targ v(prep) val=$&r80 rise=1 td=2042.5p
meas tran tfall_pre trig v(prep) val=$&r80 fall=1 td=2230.0p targ v(prep) val=$&r20 fall=1 td=2230.0p
echo "trise_pre = $&trise_pre"
meas tran mhi_pre find v(xmpre.mp) at=2246.0p
meas tran mlo_pre find v(xmpre.mp) at=2433.5p
let m20 = 0.8*mlo_pre + 0.2*mhi_pre
let m80 = 0.2*mlo_pre + 0.8*mhi_pre
meas tran trisem_pre trig v(xmpre.mp) val=$&m20 rise=1 td=2042.5p targ v(xmpre.mp) val=$&m80 rise=1 td=2042.5p
echo "trise_mux_pre = $&trisem_pre"
let d20 = -0.6*swing_prep
let d80 = 0.6*swing_prep
meas tran trised_pre trig ypre val=$&d20 rise=1 td=2042.5p targ ypre val=$&d80 rise=1 td=2042.5p
echo "trise_diff_pre = $&trised_pre"
echo "tfall_pre = $&tfall_pre"
meas tran dpre2 trig ck val=0 rise=1 td=2042.5p targ ypre val=0 cross=1 td=2042.5p
meas tran mpre2 trig ck val=0 rise=1 td=2042.5p targ mpre val=0 cross=1 td=2042.5p
meas tran dpre5 trig ck val=0 fall=1 td=2230.0p targ ypre val=0 cross=1 td=2230.0p
meas tran mpre5 trig ck val=0 fall=1 td=2230.0p targ mpre val=0 cross=1 td=2230.0p
meas tran dpre8 trig ck val=0 rise=1 td=2417.5p targ ypre val=0 cross=1 td=2417.5p
meas tran mpre8 trig ck val=0 rise=1 td=2417.5p targ mpre val=0 cross=1 td=2417.5p
meas tran dpre9 trig ck val=0 fall=1 td=2480.0p targ ypre val=0 cross=1 td=2480.0p
meas tran mpre9 trig ck val=0 fall=1 td=2480.0p targ mpre val=0 cross=1 td=2480.0p
meas tran dpre10 trig ck val=0 rise=1 td=2542.5p targ ypre val=0 cross=1 td=2542.5p
meas tran mpre10 trig ck val=0 rise=1 td=2542.5p targ mpre val=0 cross=1 td=2542.5p
meas tran dpre11 trig ck val=0 fall=1 td=2605.0p targ ypre val=0 cross=1 td=2605.0p
meas tran mpre11 trig ck val=0 fall=1 td=2605.0p targ mpre val=0 cross=1 td=2605.0p
let tcko_pre = (dpre2 + dpre5 + dpre8 + dpre9 + dpre10 + dpre11)/6
let tckm_pre = (mpre2 + mpre5 + mpre8 + mpre9 + mpre10 + mpre11)/6
echo "tcko_pre = $&tcko_pre"
echo "tckm_pre = $&tckm_pre"
meas tran before find tx at=2059.5p
meas tran after find tx at=2184.5p
let mid = (before + after)/2
meas tran ck2 when ck=0 rise=1 td=2042.5p
meas tran tx2 when tx=$&mid cross=1 td=2042.5p
meas tran before find tx at=2247.0p
meas tran after find tx at=2372.0p
let mid = (before + after)/2
meas tran ck5 when ck=0 fall=1 td=2230.0p
meas tran tx5 when tx=$&mid cross=1 td=2230.0p
let tcktx_pre = (tx2 - ck2 + tx5 - ck5)/2
echo "tcktx_pre = $&tcktx_pre"
let step_pre = after - before
echo "txstep_pre = $&step_pre"
meas tran isup_pre avg i(vddpre) from=1875p to=2625p
meas tran imux_pre avg @n.xmpre.ntm[ids] from=1875p to=2625p
meas tran ipd_pre avg @n.xmpre.ntp[ids] from=1875p to=2625p
let i_pre = -isup_pre
echo "i_pre = $&i_pre"
echo "imux_pre = $&imux_pre"
echo "ipd_pre = $&ipd_pre"

* skew between taps
let hi = max(tcko_main, max(tcko_post, tcko_pre))
let lo = min(tcko_main, min(tcko_post, tcko_pre))
let skew_tcko = hi - lo
echo "skew_tcko = $&skew_tcko"
let hi = max(tcktx_main, max(tcktx_post, tcktx_pre))
let lo = min(tcktx_main, min(tcktx_post, tcktx_pre))
let skew_tcktx = hi - lo
echo "skew_tcktx = $&skew_tcktx"
.endc
