* ==============================================================================
* zardo_cml2cmos.sp : CML to rail-to-rail CMOS clock
* ==============================================================================
* A resistor-tailed pair needs no bias pin. Its two outputs drive two inverter
* paths joined by a cross-coupled pair, so both outputs switch where the
* differential input crosses zero and the duty cycle does not follow the
* inverter thresholds. out is high while inp > inn.

.subckt zardo_cml2cmos inp inn out outb vdd vss

* input stage, 0.2 mA
* With ss devices and fast passives the divider swings only 0.24 V a side.
* An 8-fin pair then took o1 and o2 no further than 0.34 to 0.58 V, the first
* inverters crossed late, and the converter's delay rose from 40 to 76 ps.
* The 16-fin pair has the gain to swing them past the inverters' threshold.
R1     vdd   o1    {3.0k*rscale}                             $ o1, o2 swing 0.23 to 0.68 V
R2     vdd   o2    {3.0k*rscale}
Na     o2    inp   s    vss  nmos_slvt l=20n nfin=16         $ 6 uA/fin balanced at Vgs 0.28 V, gm/ID 13 /V (tt table)
Nb     o1    inn   s    vss  nmos_slvt l=20n nfin=16
Rt     s     vss   {1k*rscale}                               $ tail set by the input level

* first inverters, threshold near the 0.5 V middle of o1 and o2
Np1a   n1    o1    vdd  vdd  pmos_slvt l=20n nfin=4          $ 4:1 on an rvt nmos, threshold 0.46 V (tt table)
Nn1a   n1    o1    vss  vss  nmos_rvt  l=20n nfin=1
Np1b   n2    o2    vdd  vdd  pmos_slvt l=20n nfin=4
Nn1b   n2    o2    vss  vss  nmos_rvt  l=20n nfin=1

* cross-coupled pair
Npxa   n2    n1    vdd  vdd  pmos_slvt l=20n nfin=2          $ half the first inverters' pmos
Nnxa   n2    n1    vss  vss  nmos_slvt l=20n nfin=1          $ one fin, the smallest
Npxb   n1    n2    vdd  vdd  pmos_slvt l=20n nfin=2
Nnxb   n1    n2    vss  vss  nmos_slvt l=20n nfin=1

* output inverters, up to 10 fF of clock pins
Np2a   out   n1    vdd  vdd  pmos_slvt l=20n nfin=6          $ 10 fF at fanout 23
Nn2a   out   n1    vss  vss  nmos_slvt l=20n nfin=3
Np2b   outb  n2    vdd  vdd  pmos_slvt l=20n nfin=6
Nn2b   outb  n2    vss  vss  nmos_slvt l=20n nfin=3

* wire
Cwo1   o1    vss   {0.15f*wire*cscale}
Cwo2   o2    vss   {0.15f*wire*cscale}
Cws    s     vss   {0.15f*wire*cscale}
Cwn1   n1    vss   {0.15f*wire*cscale}
Cwn2   n2    vss   {0.15f*wire*cscale}

.ends zardo_cml2cmos
