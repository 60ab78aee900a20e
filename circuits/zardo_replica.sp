* ==============================================================================
* zardo_replica.sp : calibration replica, ZQ mirror and comparator input mux
* ==============================================================================
* The termination leg is one side of the zardo_driver termination with a
* quarter of its pmos fins and resistors 3.76 to 3.82 times its own. The swing
* replica is 0.15 of the main tap at code 32, mirrored 6:5 into zq, so zq
* carries 1/8 of the main tap. In
* swing mode the mirror amplifier holds md at rd, so both mirror halves see
* the same source-drain voltage, and the drain amplifier sets md (and so the
* replica drain) to vtgt, near the output low level, by trimming the drop
* across the output device to zq.

.subckt zardo_replica term5 term4 term3 term2 term1 term0 selterm selcur seltrim
+ zq vref cmpp cmpn vbn vdd vss

* ------------------------------------------------------------------------------
* Select and code inverters
* ------------------------------------------------------------------------------
Ntrimp  trimb  seltrim vdd   vdd  pmos_lvt  l=20n nfin=2     $ static select
Ntrimn  trimb  seltrim vss   vss  nmos_lvt  l=20n nfin=2
Ntermp  termb  selterm vdd   vdd  pmos_slvt l=20n nfin=16    $ drives the 10000-fin leg switch
Ntermn  termb  selterm vss   vss  nmos_slvt l=20n nfin=16
Ncurp   curb   selcur  vdd   vdd  pmos_lvt  l=20n nfin=4     $ static select
Ncurn   curb   selcur  vss   vss  nmos_lvt  l=20n nfin=4

Nib5p   tb5    term5   vdd   vdd  pmos_lvt  l=20n nfin=2     $ static code
Nib5n   tb5    term5   vss   vss  nmos_lvt  l=20n nfin=2
Nib4p   tb4    term4   vdd   vdd  pmos_lvt  l=20n nfin=2
Nib4n   tb4    term4   vss   vss  nmos_lvt  l=20n nfin=2
Nib3p   tb3    term3   vdd   vdd  pmos_lvt  l=20n nfin=2
Nib3n   tb3    term3   vss   vss  nmos_lvt  l=20n nfin=2
Nib2p   tb2    term2   vdd   vdd  pmos_lvt  l=20n nfin=2
Nib2n   tb2    term2   vss   vss  nmos_lvt  l=20n nfin=2
Nib1p   tb1    term1   vdd   vdd  pmos_lvt  l=20n nfin=2
Nib1n   tb1    term1   vss   vss  nmos_lvt  l=20n nfin=2
Nib0p   tb0    term0   vdd   vdd  pmos_lvt  l=20n nfin=2
Nib0n   tb0    term0   vss   vss  nmos_lvt  l=20n nfin=2

* ------------------------------------------------------------------------------
* Termination leg, 200 ohm near code 27
* ------------------------------------------------------------------------------
* The leg switch is rvt because its leakage reaches zq during swing
* measurements. 10000 fins give 0.4% of the leg at tt (0.6% at ss) and leak
* about 3 uA at 100 C, where slvt of the same resistance would leak 40 uA.
Nleg    vterm  termb   vdd   vdd  pmos_rvt  l=20n nfin=10000   $ 0.4% of the leg at tt

Rrf     zq     lrf     {169.1*rscale}
Rr5     zq     lr5     {408.6*rscale}
Rr4     zq     lr4     {817.2*rscale}
Rr3     zq     lr3     {1634.4*rscale}
Rr2     zq     lr2     {3268.8*rscale}
Rr1     zq     lr1     {6537.6*rscale}
Rr0     zq     lr0     {13075*rscale}
Nsrf    lrf    vss     vterm vdd  pmos_slvt l=20n nfin=58    $ driver fins /4, the two smallest legs rounded down
Nsr5    lr5    tb5     vterm vdd  pmos_slvt l=20n nfin=40
Nsr4    lr4    tb4     vterm vdd  pmos_slvt l=20n nfin=20
Nsr3    lr3    tb3     vterm vdd  pmos_slvt l=20n nfin=10
Nsr2    lr2    tb2     vterm vdd  pmos_slvt l=20n nfin=5
Nsr1    lr1    tb1     vterm vdd  pmos_slvt l=20n nfin=2
Nsr0    lr0    tb0     vterm vdd  pmos_slvt l=20n nfin=1

* ------------------------------------------------------------------------------
* Reference divider, vmid = 9/13 vdd, vtgt = 0.7135 vdd
* ------------------------------------------------------------------------------
Rtgt    vdd    vtgt    {7.45k*rscale}                      $ vdd - 0.2 V within 11 mV
Rmidt   vtgt   vmid    {550*rscale}                          $ sets vtgt above vmid
Rmidb   vmid   vss     {18k*rscale}                          $ 27 uA through the divider
Cmid    vmid   vss     {100f*cscale}                       $ against comparator kickback

* ------------------------------------------------------------------------------
* Swing replica, 0.15 of the main tap at code 32
* ------------------------------------------------------------------------------
* A copy of the main tap's bit 5 with its gate switch and foot held on, and
* one of the off bits 0 to 4 with their tail gates at vss and their feet off.
Npair   rd     vdd     rs    vss  nmos_rvt  l=20n nfin=144    $ 0.15 x 960, gate at the pre-driver high level
Nrt     rs     rg      rt    vss  nmos_slvt l=20n nfin=192    $ 0.15 x 1280, for 2% of mismatch at ff
Nrsw    rt     vdd     vss   vss  nmos_rvt  l=20n nfin=2304   $ 0.15 x 15360, held on
Nrg     vbn    vdd     rg    vss  nmos_lvt  l=20n nfin=19     $ 0.15 x 128, held on
Npairl  rd     vdd     rsl   vss  nmos_rvt  l=20n nfin=140    $ 0.15 x 930
Nrot    rsl    vss     ro    vss  nmos_slvt l=20n nfin=186    $ 0.15 x 1240, gate at vss
Nroff   ro     vss     vss   vss  nmos_rvt  l=20n nfin=2232   $ 0.15 x 14880, held off

* ------------------------------------------------------------------------------
* Replica keeper
* ------------------------------------------------------------------------------
* The replica's tail shares vbndrv with the output stage's tails. Were its
* current to stop while the mirror is off, Nrt would fall into triode and
* draw its gate charge from vbndrv at every select change, which moved the
* output level by 6% at ff. The keeper carries the replica current while
* selcur is low, so rs and Nrt stay where they are. It turns on within 50 ps
* and lets go over 2 to 4 ns, after the mirror amplifier has brought mg down.
Nkeep   rd     kg      vdd   vdd  pmos_lvt  l=20n nfin=96    $ 1.2 mA with rd above 0.45 V at ss, lvt for 0.02% of leakage at ss and 100 C
Nkgn    kg     curb    vss   vss  nmos_slvt l=20n nfin=8     $ keeper on within 50 ps of the select
Nkgp    kgr    curb    vdd   vdd  pmos_slvt l=20n nfin=2
Rkg     kgr    kg      {50k*rscale}                          $ with Ckg, kg within 0.1 VDD of vdd after 2 (ff) to 4 ns (ss)
Ckg     kg     vss     {20f*cscale}

* ------------------------------------------------------------------------------
* ZQ mirror, 6:5
* ------------------------------------------------------------------------------
Nmin    rd     mg      vdd   vdd  pmos_slvt l=20n nfin=264   $ 4.5 uA/fin at Vgs 0.29 V (tt table), near the amplifier loads
Nmout   md     mg      vdd   vdd  pmos_slvt l=20n nfin=220   $ 5/6 of the replica current
Nzq     zq     vc      md    vdd  pmos_slvt l=20n nfin=3000  $ drops 25 to 75 mV at 1 mA with vc above 0.25 V

* ------------------------------------------------------------------------------
* Amplifier bias, vbn while selcur is high
* ------------------------------------------------------------------------------
Nbsn    vbs    selcur  vbn   vss  nmos_slvt l=20n nfin=1     $ passes a gate voltage, no current
Nbsp    vbs    curb    vbn   vdd  pmos_slvt l=20n nfin=1
Nbsoff  vbs    curb    vss   vss  nmos_slvt l=20n nfin=1     $ vbs at vss while selcur is low

* ------------------------------------------------------------------------------
* Mirror amplifier, in+ rd, in- md, out mg
* ------------------------------------------------------------------------------
Nald    ad     ad      vdd   vdd  pmos_slvt l=20n nfin=2     $ 5.6 uA/fin at Vgs 0.31 V (tt table)
Nalo    mg     ad      vdd   vdd  pmos_slvt l=20n nfin=2
Naip    ad     rd      at    vss  nmos_slvt l=20n nfin=2     $ gm/ID 13 /V at 5.6 uA/fin (tt table)
Nain    mg     md      at    vss  nmos_slvt l=20n nfin=2
Nat     at     vbs     vss   vss  nmos_slvt l=20n nfin=4     $ 25 uA on vbn, 6.25 uA/fin at Vgs 0.29 V (tt table)
Cc      mg     vdd     {50f*cscale}                          $ mirror loop compensation
Nmoff   mg     selcur  vdd   vdd  pmos_slvt l=20n nfin=4     $ mirror off while selcur is low

* ------------------------------------------------------------------------------
* Drain amplifier, in+ vtgt, in- md, out vc
* ------------------------------------------------------------------------------
* vc rests at vss while selcur is low, so Nzq is on and md never floats. The
* mirror is then off through mg.
Nbld    bd     bd      vdd   vdd  pmos_slvt l=20n nfin=2     $ 9.6 uA/fin at Vgs 0.37 V (tt table)
Nblo    vc     bd      vdd   vdd  pmos_slvt l=20n nfin=2
Nbip    bd     vtgt    bt    vss  nmos_slvt l=20n nfin=2     $ gm/ID 9.4 /V at 9.6 uA/fin (tt table)
Nbin    vc     md      bt    vss  nmos_slvt l=20n nfin=2
Nbt     bt     vbs     vss   vss  nmos_slvt l=20n nfin=8     $ 50 uA, slews the Nzq gate in 2 ns
Nvcoff  vc     curb    vss   vss  nmos_slvt l=20n nfin=4     $ rests vc at vss

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* After a gap with every select low, zq and md sit at 0 V, and the mirror
* amplifier, which drives rd toward md, holds the mirror off. The detector
* pulls mg down while zq is below about 0.27 V (0.26 to 0.29 V over the
* corners). Near VREF st sits within a few mV of vss.
Ndetp   st     zq      vdd   vdd  pmos_rvt  l=20n nfin=1     $ rvt on slvt, threshold 0.27 V (tt table)
Ndetn   st     zq      vss   vss  nmos_slvt l=20n nfin=1
Nsu     mg     st      sue   vss  nmos_rvt  l=20n nfin=4     $ rvt, leaks little into mg once off
Nsue    sue    selcur  vss   vss  nmos_rvt  l=20n nfin=4     $ start-up only while selcur is high

* ------------------------------------------------------------------------------
* Comparator input mux
* ------------------------------------------------------------------------------
Nptrn   cmpp   seltrim vmid  vss  nmos_slvt l=20n nfin=2     $ static select, no current
Nptrp   cmpp   trimb   vmid  vdd  pmos_slvt l=20n nfin=2
Nntrn   cmpn   seltrim vmid  vss  nmos_slvt l=20n nfin=2
Nntrp   cmpn   trimb   vmid  vdd  pmos_slvt l=20n nfin=2

Nptmn   cmpp   selterm zq    vss  nmos_slvt l=20n nfin=2
Nptmp   cmpp   termb   zq    vdd  pmos_slvt l=20n nfin=2
Nntmn   cmpn   selterm vmid  vss  nmos_slvt l=20n nfin=2
Nntmp   cmpn   termb   vmid  vdd  pmos_slvt l=20n nfin=2

Npcun   cmpp   selcur  zq    vss  nmos_slvt l=20n nfin=2
Npcup   cmpp   curb    zq    vdd  pmos_slvt l=20n nfin=2
Nncun   cmpn   selcur  vref  vss  nmos_slvt l=20n nfin=2
Nncup   cmpn   curb    vref  vdd  pmos_slvt l=20n nfin=2

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cwtrimb trimb  vss  {0.15f*wire*cscale}
Cwtermb termb  vss  {0.15f*wire*cscale}
Cwcurb  curb   vss  {0.15f*wire*cscale}
Cwtb5   tb5    vss  {0.15f*wire*cscale}
Cwtb4   tb4    vss  {0.15f*wire*cscale}
Cwtb3   tb3    vss  {0.15f*wire*cscale}
Cwtb2   tb2    vss  {0.15f*wire*cscale}
Cwtb1   tb1    vss  {0.15f*wire*cscale}
Cwtb0   tb0    vss  {0.15f*wire*cscale}
Cwvterm vterm  vss  {0.15f*wire*cscale}
Cwlrf   lrf    vss  {0.15f*wire*cscale}
Cwlr5   lr5    vss  {0.15f*wire*cscale}
Cwlr4   lr4    vss  {0.15f*wire*cscale}
Cwlr3   lr3    vss  {0.15f*wire*cscale}
Cwlr2   lr2    vss  {0.15f*wire*cscale}
Cwlr1   lr1    vss  {0.15f*wire*cscale}
Cwlr0   lr0    vss  {0.15f*wire*cscale}
Cwvtgt  vtgt   vss  {0.15f*wire*cscale}
Cwvmid  vmid   vss  {0.15f*wire*cscale}
Cwrd    rd     vss  {0.15f*wire*cscale}
Cwrs    rs     vss  {0.15f*wire*cscale}
Cwrsl   rsl    vss  {0.15f*wire*cscale}
Cwrt    rt     vss  {0.15f*wire*cscale}
Cwrg    rg     vss  {0.15f*wire*cscale}
Cwro    ro     vss  {0.15f*wire*cscale}
Cwmg    mg     vss  {0.15f*wire*cscale}
Cwmd    md     vss  {0.15f*wire*cscale}
Cwvbs   vbs    vss  {0.15f*wire*cscale}
Cwad    ad     vss  {0.15f*wire*cscale}
Cwat    at     vss  {0.15f*wire*cscale}
Cwvc    vc     vss  {0.15f*wire*cscale}
Cwbd    bd     vss  {0.15f*wire*cscale}
Cwbt    bt     vss  {0.15f*wire*cscale}
Cwst    st     vss  {0.15f*wire*cscale}
Cwsue   sue    vss  {0.15f*wire*cscale}
Cwkg    kg     vss  {0.15f*wire*cscale}
Cwkgr   kgr    vss  {0.15f*wire*cscale}

.ends zardo_replica
