* ==============================================================================
* zardo_latch_cml.sp : behavioural half-rate CML latch
* ==============================================================================
* For fast debug decks only. The tail current steers between the two loads by
* the input while ckp > ckn and by the output itself while ckp < ckn. The
* output capacitor stands in for the next latch's input and its own drains.

.subckt zardo_latch_cml dp dn ckp ckn qp qn vbn vdd vss

* steering
Bqn    qn   vss  I = 0.4m*(1 + v(steer))/2
Bqp    qp   vss  I = 0.4m*(1 - v(steer))/2
Bsteer steer vss V = (0.5 + 0.5*tanh((v(ckp) - v(ckn))/0.03))*tanh((v(dp) - v(dn))/0.08)
+                  + (0.5 - 0.5*tanh((v(ckp) - v(ckn))/0.03))*tanh((v(qp) - v(qn))/0.05)

* loads
Rp     vdd  qp   {750*rscale}
Rn     vdd  qn   {750*rscale}
Cp     qp   vss  {5f*cscale}
Cn     qn   vss  {5f*cscale}

* bias line is not used
Rvbn   vbn  vss  1G

.ends zardo_latch_cml
