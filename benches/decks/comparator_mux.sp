* comparator_mux : comparator behind the replica's trim-mode input path
* ==============================================================================
* The divider, its capacitor and the select transmission gates copy the trim
* path of zardo_replica, so the comparator's kickback reaches vmid as in the
* lane. vdp and vdn put the differential input in series with the gates. The
* clock comes through a kit inverter and rises at 0.5 ns, 8.5 ns and so on.

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------
Vdd     vdd      0  {vdd}
Vbench  vddbench 0  {vdd}
Vck     cksource 0  pulse({vdd} 0 0.5n 20p 20p 3.98n 8n)
Xckinv  cksource vddbench 0 ck INVx1_ASAP7_75t_R
Cwck    ck       0  {1f*wire*cscale}

* ------------------------------------------------------------------------------
* Trim-mode input path, as in zardo_replica
* ------------------------------------------------------------------------------
Rtgt    vdd   vtgt  {7.45k*rscale}
Rmidt   vtgt  vmid  {550*rscale}
Rmidb   vmid  0     {18k*rscale}
Cmid    vmid  0     {100f*cscale}
Cwvtgt  vtgt  0     {0.15f*wire*cscale}
Cwvmid  vmid  0     {0.15f*wire*cscale}
Nptrn   cmpp  vdd   vmid  0    nmos_slvt l=20n nfin=2
Nptrp   cmpp  0     vmid  vdd  pmos_slvt l=20n nfin=2
Nntrn   cmpn  vdd   vmid  0    nmos_slvt l=20n nfin=2
Nntrp   cmpn  0     vmid  vdd  pmos_slvt l=20n nfin=2
Cwcmpp  cmpp  0     {1f*wire*cscale}
Cwcmpn  cmpn  0     {1f*wire*cscale}

* Off select gates of the termination and current steps. Their leakage pulls
* cmpp toward zq at 100 C by about 0.1 mV, which the trim search sees.
Nptmn   cmpp  0     zq    0    nmos_slvt l=20n nfin=2
Nptmp   cmpp  vdd   zq    vdd  pmos_slvt l=20n nfin=2
Nntmn   cmpn  0     vmid  0    nmos_slvt l=20n nfin=2
Nntmp   cmpn  vdd   vmid  vdd  pmos_slvt l=20n nfin=2
Npcun   cmpp  0     zq    0    nmos_slvt l=20n nfin=2
Npcup   cmpp  vdd   zq    vdd  pmos_slvt l=20n nfin=2
Nncun   cmpn  0     vref  0    nmos_slvt l=20n nfin=2
Nncup   cmpn  vdd   vref  vdd  pmos_slvt l=20n nfin=2
Rcal    zq    0     450
Cpadzq  zq    0     {150f*cscale}
Vvref   vrefsource 0 0.45
Rvref   vrefsource vref 1k

* ------------------------------------------------------------------------------
* Differential input and trim code, set by the bench's control block
* ------------------------------------------------------------------------------
Vdp     inp   cmpp  0
Vdn     inn   cmpn  0
Vt5     trim5 0     0
Vt4     trim4 0     0
Vt3     trim3 0     0
Vt2     trim2 0     0
Vt1     trim1 0     0
Vt0     trim0 0     0

* ------------------------------------------------------------------------------
* Comparator and its load
* ------------------------------------------------------------------------------
* The logic's flip-flop (DFFHQNx1) is stood in for by the two 3-fin gates
* behind its D pin, a quarter of the simulation time saved.
Xcmp    inp inn ck trim5 trim4 trim3 trim2 trim1 trim0 out vdd 0 zardo_comparator
Cwout   out   0     {1f*wire*cscale}
Ndpinn  dpin  out   0         0         nmos_rvt l=20n nfin=3
Ndpinp  dpin  out   vddbench  vddbench  pmos_rvt l=20n nfin=3

* The latch also rests at its metastable point, which the first steps then
* resolve with trapezoidal ringing. Gear integration keeps the regeneration at
* each rising edge from ringing into "timestep too small" at 100 ps steps.
.ic v(xcmp.q)=0 v(xcmp.qb)={vdd}
.options chgtol=1e-18 method=gear
