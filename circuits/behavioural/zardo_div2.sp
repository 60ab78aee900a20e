* ==============================================================================
* zardo_div2.sp : behavioural CML divide-by-2 with reset
* ==============================================================================
* For fast debug decks only. Two ideal latches in a loop: the master takes
* not q while ckp < ckn, the slave takes m while ckp > ckn. While rstb is low
* both are forced to 0 (qp and mp low).

.subckt zardo_div2 ckp ckn rstb qp qn vbn vdd vss itail=1m

* clock and reset
Bck    ck   vss  V = 0.5 + 0.5*tanh((v(ckp) - v(ckn))/0.03)
Brun   run  vss  V = 0.5 + 0.5*tanh((v(rstb) - v(vdd)/2)/0.03)

* master
Bms    ms   vss  V = v(run)*((1 - v(ck))*tanh((v(qn) - v(qp))/0.08) + v(ck)*tanh((v(mp) - v(mn))/0.05)) - (1 - v(run))
Bmp    mp   vss  I = itail/4*(1 - v(ms))
Bmn    mn   vss  I = itail/4*(1 + v(ms))
Rmp    vdd  mp   {640m/itail*rscale}
Rmn    vdd  mn   {640m/itail*rscale}
Cmp    mp   vss  {3f*cscale}
Cmn    mn   vss  {3f*cscale}

* slave
Bss    ss   vss  V = v(run)*(v(ck)*tanh((v(mp) - v(mn))/0.08) + (1 - v(ck))*tanh((v(qp) - v(qn))/0.05)) - (1 - v(run))
Bqp    qp   vss  I = itail/4*(1 - v(ss))
Bqn    qn   vss  I = itail/4*(1 + v(ss))
Rqp    vdd  qp   {640m/itail*rscale}
Rqn    vdd  qn   {640m/itail*rscale}
Cqp    qp   vss  {3f*cscale}
Cqn    qn   vss  {3f*cscale}

* bias line is not used
Rvbn   vbn  vss  1G

.ends zardo_div2
