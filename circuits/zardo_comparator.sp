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
* 540 aF capacitor, a one-fin switch and a one-fin reset), drawn here as one
* cell of 2^k times the unit with its wire load, so the bits stay binary.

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
* A cell's capacitor loads its drain node when its switch to vdd is on. The
* switches run to vdd, not vss: a disabled plate then follows the drain node
* down from vdd and never passes a rail, so its switch stays off. Every plate
* is reset to vdd while ck is low, so a disabled plate starts each decision
* from the same voltage whatever the earlier decisions and codes.
*
* Each cell has one switch, gated by a NAND of its magnitude bit and its
* side's select. A two-device stack left its middle node on the plate of
* every cell of the unused side, and that node's wire loaded the drain in
* series with the capacitor.
Ntbp5  tb5   trim5 vdd   vdd  pmos_lvt  l=20n nfin=1     $ static code, lvt for low leakage
Ntbn5  tb5   trim5 vss   vss  nmos_lvt  l=20n nfin=1

Ngpa0  gp0   trim0 vdd   vdd  pmos_lvt  l=20n nfin=1     $ gp low loads dp: bit set, trim5 low
Ngpb0  gp0   tb5   vdd   vdd  pmos_lvt  l=20n nfin=1
Ngpc0  gp0   trim0 kp0   vss  nmos_lvt  l=20n nfin=1
Ngpd0  kp0   tb5   vss   vss  nmos_lvt  l=20n nfin=1
Ngna0  gn0   trim0 vdd   vdd  pmos_lvt  l=20n nfin=1
Ngnb0  gn0   trim5 vdd   vdd  pmos_lvt  l=20n nfin=1
Ngnc0  gn0   trim0 kn0   vss  nmos_lvt  l=20n nfin=1
Ngnd0  kn0   trim5 vss   vss  nmos_lvt  l=20n nfin=1
Ngpa1  gp1   trim1 vdd   vdd  pmos_lvt  l=20n nfin=1
Ngpb1  gp1   tb5   vdd   vdd  pmos_lvt  l=20n nfin=1
Ngpc1  gp1   trim1 kp1   vss  nmos_lvt  l=20n nfin=1
Ngpd1  kp1   tb5   vss   vss  nmos_lvt  l=20n nfin=1
Ngna1  gn1   trim1 vdd   vdd  pmos_lvt  l=20n nfin=1
Ngnb1  gn1   trim5 vdd   vdd  pmos_lvt  l=20n nfin=1
Ngnc1  gn1   trim1 kn1   vss  nmos_lvt  l=20n nfin=1
Ngnd1  kn1   trim5 vss   vss  nmos_lvt  l=20n nfin=1
Ngpa2  gp2   trim2 vdd   vdd  pmos_lvt  l=20n nfin=1
Ngpb2  gp2   tb5   vdd   vdd  pmos_lvt  l=20n nfin=1
Ngpc2  gp2   trim2 kp2   vss  nmos_lvt  l=20n nfin=1
Ngpd2  kp2   tb5   vss   vss  nmos_lvt  l=20n nfin=1
Ngna2  gn2   trim2 vdd   vdd  pmos_lvt  l=20n nfin=1
Ngnb2  gn2   trim5 vdd   vdd  pmos_lvt  l=20n nfin=1
Ngnc2  gn2   trim2 kn2   vss  nmos_lvt  l=20n nfin=1
Ngnd2  kn2   trim5 vss   vss  nmos_lvt  l=20n nfin=1
Ngpa3  gp3   trim3 vdd   vdd  pmos_lvt  l=20n nfin=1
Ngpb3  gp3   tb5   vdd   vdd  pmos_lvt  l=20n nfin=1
Ngpc3  gp3   trim3 kp3   vss  nmos_lvt  l=20n nfin=1
Ngpd3  kp3   tb5   vss   vss  nmos_lvt  l=20n nfin=1
Ngna3  gn3   trim3 vdd   vdd  pmos_lvt  l=20n nfin=1
Ngnb3  gn3   trim5 vdd   vdd  pmos_lvt  l=20n nfin=1
Ngnc3  gn3   trim3 kn3   vss  nmos_lvt  l=20n nfin=1
Ngnd3  kn3   trim5 vss   vss  nmos_lvt  l=20n nfin=1
Ngpa4  gp4   trim4 vdd   vdd  pmos_lvt  l=20n nfin=1
Ngpb4  gp4   tb5   vdd   vdd  pmos_lvt  l=20n nfin=1
Ngpc4  gp4   trim4 kp4   vss  nmos_lvt  l=20n nfin=1
Ngpd4  kp4   tb5   vss   vss  nmos_lvt  l=20n nfin=1
Ngna4  gn4   trim4 vdd   vdd  pmos_lvt  l=20n nfin=1
Ngnb4  gn4   trim5 vdd   vdd  pmos_lvt  l=20n nfin=1
Ngnc4  gn4   trim4 kn4   vss  nmos_lvt  l=20n nfin=1
Ngnd4  kn4   trim5 vss   vss  nmos_lvt  l=20n nfin=1

* The fixed loads dilute the change in drain capacitance from code 0 to full
* scale, so the largest step stays nearer the mean step, and they make the
* plates' wire a smaller share of the drain's load.
Cbp    dp    vss   {8f*cscale}                           $ 46 mV full scale at ff with doubled wire
Cbn    dn    vss   {8f*cscale}

* trim5 low loads dp
Ctp4   dp    cp4   {8.64f*cscale}                        $ 540 aF unit, 2.7 mV largest step and 63 mV full scale at tt
Nbp4   cp4   gp4   vdd   vdd  pmos_slvt l=20n nfin=16     $ a fin a unit: the same RC in every bit
Nrp4   cp4   ckr   vdd   vdd  pmos_slvt l=20n nfin=16     $ plate reset, a fin a unit
Ctp3   dp    cp3   {4.32f*cscale}
Nbp3   cp3   gp3   vdd   vdd  pmos_slvt l=20n nfin=8
Nrp3   cp3   ckr   vdd   vdd  pmos_slvt l=20n nfin=8
Ctp2   dp    cp2   {2.16f*cscale}
Nbp2   cp2   gp2   vdd   vdd  pmos_slvt l=20n nfin=4
Nrp2   cp2   ckr   vdd   vdd  pmos_slvt l=20n nfin=4
Ctp1   dp    cp1   {1.08f*cscale}
Nbp1   cp1   gp1   vdd   vdd  pmos_slvt l=20n nfin=2
Nrp1   cp1   ckr   vdd   vdd  pmos_slvt l=20n nfin=2
Ctp0   dp    cp0   {540a*cscale}
Nbp0   cp0   gp0   vdd   vdd  pmos_slvt l=20n nfin=1
Nrp0   cp0   ckr   vdd   vdd  pmos_slvt l=20n nfin=1

* trim5 high loads dn
Ctn4   dn    cn4   {8.64f*cscale}
Nbn4   cn4   gn4   vdd   vdd  pmos_slvt l=20n nfin=16
Nrn4   cn4   ckr   vdd   vdd  pmos_slvt l=20n nfin=16
Ctn3   dn    cn3   {4.32f*cscale}
Nbn3   cn3   gn3   vdd   vdd  pmos_slvt l=20n nfin=8
Nrn3   cn3   ckr   vdd   vdd  pmos_slvt l=20n nfin=8
Ctn2   dn    cn2   {2.16f*cscale}
Nbn2   cn2   gn2   vdd   vdd  pmos_slvt l=20n nfin=4
Nrn2   cn2   ckr   vdd   vdd  pmos_slvt l=20n nfin=4
Ctn1   dn    cn1   {1.08f*cscale}
Nbn1   cn1   gn1   vdd   vdd  pmos_slvt l=20n nfin=2
Nrn1   cn1   ckr   vdd   vdd  pmos_slvt l=20n nfin=2
Ctn0   dn    cn0   {540a*cscale}
Nbn0   cn0   gn0   vdd   vdd  pmos_slvt l=20n nfin=1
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
Cwckr  ckr   vss  {0.15f*wire*cscale}
Cwgp0  gp0   vss  {0.15f*wire*cscale}
Cwgn0  gn0   vss  {0.15f*wire*cscale}
Cwgp1  gp1   vss  {0.15f*wire*cscale}
Cwgn1  gn1   vss  {0.15f*wire*cscale}
Cwgp2  gp2   vss  {0.15f*wire*cscale}
Cwgn2  gn2   vss  {0.15f*wire*cscale}
Cwgp3  gp3   vss  {0.15f*wire*cscale}
Cwgn3  gn3   vss  {0.15f*wire*cscale}
Cwgp4  gp4   vss  {0.15f*wire*cscale}
Cwgn4  gn4   vss  {0.15f*wire*cscale}
Cwkp0  kp0   vss  {0.15f*wire*cscale}
Cwkn0  kn0   vss  {0.15f*wire*cscale}
Cwkp1  kp1   vss  {0.15f*wire*cscale}
Cwkn1  kn1   vss  {0.15f*wire*cscale}
Cwkp2  kp2   vss  {0.15f*wire*cscale}
Cwkn2  kn2   vss  {0.15f*wire*cscale}
Cwkp3  kp3   vss  {0.15f*wire*cscale}
Cwkn3  kn3   vss  {0.15f*wire*cscale}
Cwkp4  kp4   vss  {0.15f*wire*cscale}
Cwkn4  kn4   vss  {0.15f*wire*cscale}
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

.ends zardo_comparator
