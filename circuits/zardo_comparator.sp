* ==============================================================================
* zardo_comparator.sp : StrongARM comparator with 6-bit offset trim
* ==============================================================================
* Precharges while ck is low and decides on its rising edge. out is high when
* inp reads above inn and holds through the next precharge, so it is valid
* from about 0.1 ns after a rising edge of ck until the next one.
*
* The trim loads one input-pair drain with binary capacitors, so that side
* discharges more slowly. trim5 low loads dp (inp's side) and raises the
* threshold, trim5 high loads dn. Each bit is built of 2^k unit cells (a
* 540 aF capacitor, a one-fin switch stack and a one-fin reset), drawn here as
* one cell of 2^k times the unit with its wire load, so the bits stay binary.

.subckt zardo_comparator inp inn ck trim5 trim4 trim3 trim2 trim1 trim0 out vdd vss

* ------------------------------------------------------------------------------
* Clock buffer
* ------------------------------------------------------------------------------
Nckbp  ckb   ck    vdd   vdd  pmos_slvt l=20n nfin=4     $ drives cki and ckr, 18 fins
Nckbn  ckb   ck    vss   vss  nmos_slvt l=20n nfin=2
Nckip  cki   ckb   vdd   vdd  pmos_slvt l=20n nfin=4     $ 16 fins of tail and precharge gate, fanout 3
Nckin  cki   ckb   vss   vss  nmos_slvt l=20n nfin=2
Nckrp  ckr   ckb   vdd   vdd  pmos_slvt l=20n nfin=8     $ 62 fins of trim plate reset, fanout 5
Nckrn  ckr   ckb   vss   vss  nmos_slvt l=20n nfin=4

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------
Ntail  tail  cki   vss   vss  nmos_slvt l=20n nfin=8     $ as wide as a pair side, so the switch drops little
Nip    dp    inp   tail  vss  nmos_slvt l=20n nfin=8     $ 5.3 mV sigma a device; 17.6 uA/fin, gm/ID 4.6 /V at Vgs 0.45 V (ss table)
Nin    dn    inn   tail  vss  nmos_slvt l=20n nfin=8
Nlpn   op    on    dp    vss  nmos_slvt l=20n nfin=4     $ half the pair: its offset is divided by the pair's gain
Nlnn   on    op    dn    vss  nmos_slvt l=20n nfin=4
Nlpp   op    on    vdd   vdd  pmos_slvt l=20n nfin=4     $ matches the nmos, 14.8 uA/fin at 0.45 V (ss table)
Nlnp   on    op    vdd   vdd  pmos_slvt l=20n nfin=4
Nrop   op    cki   vdd   vdd  pmos_slvt l=20n nfin=2     $ precharge
Nron   on    cki   vdd   vdd  pmos_slvt l=20n nfin=2
Nrdp   dp    cki   vdd   vdd  pmos_slvt l=20n nfin=2     $ precharge, clears the pair drains of the last decision
Nrdn   dn    cki   vdd   vdd  pmos_slvt l=20n nfin=2

* ------------------------------------------------------------------------------
* SR latch and output
* ------------------------------------------------------------------------------
* Inverters keep the latch's state off op and on, whose loads must match. sp
* rises when inp wins and sets q. Both rest low in precharge, so q holds the
* last decision.
Nbfpp  sp    op    vdd   vdd  pmos_slvt l=20n nfin=1     $ the same small load on op and on
Nbfpn  sp    op    vss   vss  nmos_slvt l=20n nfin=1
Nbfnp  sn    on    vdd   vdd  pmos_slvt l=20n nfin=1
Nbfnn  sn    on    vss   vss  nmos_slvt l=20n nfin=1
Nsqp   q     sn    rq    vdd  pmos_slvt l=20n nfin=2     $ NOR2, q = !(sn | qb), stacked pmos doubled
Nsqp2  rq    qb    vdd   vdd  pmos_slvt l=20n nfin=2
Nsqn   q     sn    vss   vss  nmos_slvt l=20n nfin=1
Nsqn2  q     qb    vss   vss  nmos_slvt l=20n nfin=1
Nsbp   qb    sp    rb    vdd  pmos_slvt l=20n nfin=2     $ NOR2, qb = !(sp | q)
Nsbp2  rb    q     vdd   vdd  pmos_slvt l=20n nfin=2
Nsbn   qb    sp    vss   vss  nmos_slvt l=20n nfin=1
Nsbn2  qb    q     vss   vss  nmos_slvt l=20n nfin=1
Noutp  out   qb    vdd   vdd  pmos_slvt l=20n nfin=3     $ a flip-flop D pin and 1 fF of wire
Noutn  out   qb    vss   vss  nmos_slvt l=20n nfin=2

* ------------------------------------------------------------------------------
* Offset trim
* ------------------------------------------------------------------------------
* A cell's capacitor loads its drain node when both PMOS of its stack are on.
* The stacks run to vdd, not vss: a disabled bottom plate then follows the
* drain node down from vdd and never passes a rail, so its switch stays off.
* Every plate is reset to vdd while ck is low, so a disabled plate starts
* each decision from the same voltage whatever the earlier decisions and codes.
Ntbp5  tb5   trim5 vdd   vdd  pmos_lvt  l=20n nfin=1     $ static code, lvt for low leakage
Ntbn5  tb5   trim5 vss   vss  nmos_lvt  l=20n nfin=1
Ntbp4  tb4   trim4 vdd   vdd  pmos_lvt  l=20n nfin=1
Ntbn4  tb4   trim4 vss   vss  nmos_lvt  l=20n nfin=1
Ntbp3  tb3   trim3 vdd   vdd  pmos_lvt  l=20n nfin=1
Ntbn3  tb3   trim3 vss   vss  nmos_lvt  l=20n nfin=1
Ntbp2  tb2   trim2 vdd   vdd  pmos_lvt  l=20n nfin=1
Ntbn2  tb2   trim2 vss   vss  nmos_lvt  l=20n nfin=1
Ntbp1  tb1   trim1 vdd   vdd  pmos_lvt  l=20n nfin=1
Ntbn1  tb1   trim1 vss   vss  nmos_lvt  l=20n nfin=1
Ntbp0  tb0   trim0 vdd   vdd  pmos_lvt  l=20n nfin=1
Ntbn0  tb0   trim0 vss   vss  nmos_lvt  l=20n nfin=1

* trim5 low loads dp
Ctp4   dp    cp4   {8.64f*cscale}                        $ 540 aF unit, 2.4 mV LSB and 58 mV full scale at ss
Nbp4   cp4   tb4   mp4   vdd  pmos_slvt l=20n nfin=16     $ a fin a unit: the same RC in every bit
Nsp4   mp4   trim5 vdd   vdd  pmos_slvt l=20n nfin=16
Nrp4   cp4   ckr   vdd   vdd  pmos_slvt l=20n nfin=16     $ plate reset, a fin a unit
Ctp3   dp    cp3   {4.32f*cscale}
Nbp3   cp3   tb3   mp3   vdd  pmos_slvt l=20n nfin=8
Nsp3   mp3   trim5 vdd   vdd  pmos_slvt l=20n nfin=8
Nrp3   cp3   ckr   vdd   vdd  pmos_slvt l=20n nfin=8
Ctp2   dp    cp2   {2.16f*cscale}
Nbp2   cp2   tb2   mp2   vdd  pmos_slvt l=20n nfin=4
Nsp2   mp2   trim5 vdd   vdd  pmos_slvt l=20n nfin=4
Nrp2   cp2   ckr   vdd   vdd  pmos_slvt l=20n nfin=4
Ctp1   dp    cp1   {1.08f*cscale}
Nbp1   cp1   tb1   mp1   vdd  pmos_slvt l=20n nfin=2
Nsp1   mp1   trim5 vdd   vdd  pmos_slvt l=20n nfin=2
Nrp1   cp1   ckr   vdd   vdd  pmos_slvt l=20n nfin=2
Ctp0   dp    cp0   {540a*cscale}
Nbp0   cp0   tb0   mp0   vdd  pmos_slvt l=20n nfin=1
Nsp0   mp0   trim5 vdd   vdd  pmos_slvt l=20n nfin=1
Nrp0   cp0   ckr   vdd   vdd  pmos_slvt l=20n nfin=1

* trim5 high loads dn
Ctn4   dn    cn4   {8.64f*cscale}
Nbn4   cn4   tb4   mn4   vdd  pmos_slvt l=20n nfin=16
Nsn4   mn4   tb5   vdd   vdd  pmos_slvt l=20n nfin=16
Nrn4   cn4   ckr   vdd   vdd  pmos_slvt l=20n nfin=16
Ctn3   dn    cn3   {4.32f*cscale}
Nbn3   cn3   tb3   mn3   vdd  pmos_slvt l=20n nfin=8
Nsn3   mn3   tb5   vdd   vdd  pmos_slvt l=20n nfin=8
Nrn3   cn3   ckr   vdd   vdd  pmos_slvt l=20n nfin=8
Ctn2   dn    cn2   {2.16f*cscale}
Nbn2   cn2   tb2   mn2   vdd  pmos_slvt l=20n nfin=4
Nsn2   mn2   tb5   vdd   vdd  pmos_slvt l=20n nfin=4
Nrn2   cn2   ckr   vdd   vdd  pmos_slvt l=20n nfin=4
Ctn1   dn    cn1   {1.08f*cscale}
Nbn1   cn1   tb1   mn1   vdd  pmos_slvt l=20n nfin=2
Nsn1   mn1   tb5   vdd   vdd  pmos_slvt l=20n nfin=2
Nrn1   cn1   ckr   vdd   vdd  pmos_slvt l=20n nfin=2
Ctn0   dn    cn0   {540a*cscale}
Nbn0   cn0   tb0   mn0   vdd  pmos_slvt l=20n nfin=1
Nsn0   mn0   tb5   vdd   vdd  pmos_slvt l=20n nfin=1
Nrn0   cn0   ckr   vdd   vdd  pmos_slvt l=20n nfin=1

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cwckb  ckb   vss  {0.15f*wire*cscale}
Cwcki  cki   vss  {0.15f*wire*cscale}
Cwtail tail  vss  {0.15f*wire*cscale}
Cwdp   dp    vss  {0.15f*wire*cscale}
Cwdn   dn    vss  {0.15f*wire*cscale}
Cwop   op    vss  {0.15f*wire*cscale}
Cwon   on    vss  {0.15f*wire*cscale}
Cwq    q     vss  {0.15f*wire*cscale}
Cwqb   qb    vss  {0.15f*wire*cscale}
Cwsp   sp    vss  {0.15f*wire*cscale}
Cwsn   sn    vss  {0.15f*wire*cscale}
Cwrq   rq    vss  {0.15f*wire*cscale}
Cwrb   rb    vss  {0.15f*wire*cscale}
Cwtb5  tb5   vss  {0.15f*wire*cscale}
Cwtb4  tb4   vss  {0.15f*wire*cscale}
Cwtb3  tb3   vss  {0.15f*wire*cscale}
Cwtb2  tb2   vss  {0.15f*wire*cscale}
Cwtb1  tb1   vss  {0.15f*wire*cscale}
Cwtb0  tb0   vss  {0.15f*wire*cscale}
Cwckr  ckr   vss  {0.15f*wire*cscale}
Cwcp4  cp4   vss  {2.4f*wire*cscale}     $ 0.15 fF a unit cell
Cwcp3  cp3   vss  {1.2f*wire*cscale}
Cwcp2  cp2   vss  {0.6f*wire*cscale}
Cwcp1  cp1   vss  {0.3f*wire*cscale}
Cwcp0  cp0   vss  {0.15f*wire*cscale}
Cwcn4  cn4   vss  {2.4f*wire*cscale}
Cwcn3  cn3   vss  {1.2f*wire*cscale}
Cwcn2  cn2   vss  {0.6f*wire*cscale}
Cwcn1  cn1   vss  {0.3f*wire*cscale}
Cwcn0  cn0   vss  {0.15f*wire*cscale}
Cwmp4  mp4   vss  {2.4f*wire*cscale}
Cwmp3  mp3   vss  {1.2f*wire*cscale}
Cwmp2  mp2   vss  {0.6f*wire*cscale}
Cwmp1  mp1   vss  {0.3f*wire*cscale}
Cwmp0  mp0   vss  {0.15f*wire*cscale}
Cwmn4  mn4   vss  {2.4f*wire*cscale}
Cwmn3  mn3   vss  {1.2f*wire*cscale}
Cwmn2  mn2   vss  {0.6f*wire*cscale}
Cwmn1  mn1   vss  {0.3f*wire*cscale}
Cwmn0  mn0   vss  {0.15f*wire*cscale}

.ends zardo_comparator
