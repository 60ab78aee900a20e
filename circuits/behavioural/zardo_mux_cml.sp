* ==============================================================================
* zardo_mux_cml.sp : behavioural CML 2:1 mux and tap pre-driver
* ==============================================================================
* For fast debug decks only. The mux is a selected tanh with a 5 ps pole. The
* pre-driver steers ipd into 440m/ipd loads, and the output capacitor gives
* the 10 ps time constant that the transistor view has into its tap pair.

.subckt zardo_mux_cml ap an bp bn ckp ckn yp yn vbn vdd vss ipd=1.9m

* mux
Bsel   sel  vss  V = tanh(((0.5 + 0.5*tanh((v(ckp) - v(ckn))/0.03))*(v(ap) - v(an))
+                  + (0.5 - 0.5*tanh((v(ckp) - v(ckn))/0.03))*(v(bp) - v(bn)))/0.08)
Rmux   sel  m    1k
Cmux   m    vss  5f

* pre-driver
Byn    yn   vss  I = ipd*(1 + tanh(3*v(m)))/2
Byp    yp   vss  I = ipd*(1 - tanh(3*v(m)))/2
Rp     vdd  yp   {440m/ipd*rscale}
Rn     vdd  yn   {440m/ipd*rscale}
Cp     yp   vss  {10p*ipd/440m}
Cn     yn   vss  {10p*ipd/440m}

* bias line is not used
Rvbn   vbn  vss  1G

.ends zardo_mux_cml
