* latch_cml : half-rate CML latch chain into the post mux, setup and hold bank

* ==============================================================================
* Supplies and bias
* ==============================================================================
vdd     vdd     0  {vdd}
vddle   vddle   0  {vdd}

* vbncore stand-in: 20 uA/fin with the reference drain held at 0.2 V, near
* where the tails sit. A plain diode reference gives 25% less at the tail.
Iref    vdd     mref  200u
Nref    mref    vbn   0     0  nmos_slvt l=20n nfin=10
Bref    vbnset  0     v = min(max(0.2 + 20*(v(mref) - 0.2), 0), 0.7)
Rref    vbnset  vbn   1k
Cref    vbn     0     10p

* ==============================================================================
* Clock: 8 GHz, 50 ohm, 15 ps edges, 0.3 V a side with its high at vdd
* ==============================================================================
* ckp rises through its midpoint at 62.5 ps + k*125 ps
vckp    ckps    0  PULSE({vdd-0.3} {vdd} 55p 15p 15p 47.5p 125p)
vckn    ckns    0  PULSE({vdd} {vdd-0.3} 55p 15p 15p 47.5p 125p)
Rckp    ckps    ckp  50
Rckn    ckns    ckn  50
Cckp    ckp     0    {5f*wire*cscale}
Cckn    ckn     0    {5f*wire*cscale}

* ==============================================================================
* Even and odd streams: CMOS levels from kit inverters, change at k*125 ps
* ==============================================================================
vep     es      0  PWL(0 0 114.0p 0 124.0p {vdd} 364.0p {vdd} 374.0p 0 614.0p 0 624.0p {vdd} 739.0p {vdd} 749.0p 0 864.0p 0 874.0p {vdd} 1239.0p {vdd} 1249.0p 0 1614.0p 0 1624.0p {vdd} 1739.0p {vdd} 1749.0p 0 1864.0p 0 1874.0p {vdd})
ven     esb     0  PWL(0 {vdd} 114.0p {vdd} 124.0p 0 364.0p 0 374.0p {vdd} 614.0p {vdd} 624.0p 0 739.0p 0 749.0p {vdd} 864.0p {vdd} 874.0p 0 1239.0p 0 1249.0p {vdd} 1614.0p {vdd} 1624.0p 0 1739.0p 0 1749.0p {vdd} 1864.0p {vdd} 1874.0p 0)
Nep1    ep  es   0    0    nmos_slvt l=20n nfin=4
Nep2    ep  es   vdd  vdd  pmos_slvt l=20n nfin=6
Nen1    en  esb  0    0    nmos_slvt l=20n nfin=4
Nen2    en  esb  vdd  vdd  pmos_slvt l=20n nfin=6
Cep     ep  0    {1f*wire*cscale}
Cen     en  0    {1f*wire*cscale}
vop     os      0  PWL(0 {vdd} 114.0p {vdd} 124.0p 0 364.0p 0 374.0p {vdd} 489.0p {vdd} 499.0p 0 864.0p 0 874.0p {vdd} 1114.0p {vdd} 1124.0p 0 1239.0p 0 1249.0p {vdd} 1489.0p {vdd} 1499.0p 0 1614.0p 0 1624.0p {vdd} 1739.0p {vdd} 1749.0p 0)
von     osb     0  PWL(0 0 114.0p 0 124.0p {vdd} 364.0p {vdd} 374.0p 0 489.0p 0 499.0p {vdd} 864.0p {vdd} 874.0p 0 1114.0p 0 1124.0p {vdd} 1239.0p {vdd} 1249.0p 0 1489.0p 0 1499.0p {vdd} 1614.0p {vdd} 1624.0p 0 1739.0p 0 1749.0p {vdd})
Nop1    op  os   0    0    nmos_slvt l=20n nfin=4
Nop2    op  os   vdd  vdd  pmos_slvt l=20n nfin=6
Non1    on  osb  0    0    nmos_slvt l=20n nfin=4
Non2    on  osb  vdd  vdd  pmos_slvt l=20n nfin=6
Cop     op  0    {1f*wire*cscale}
Con     on  0    {1f*wire*cscale}

* ==============================================================================
* Post stream of the lane: E -> La -> Le -> Lf and O -> Lb -> Lc -> Ld -> Lg
* ==============================================================================
xla  ep   en   ckn ckp lap lan vbn vdd   0 zardo_latch_cml
xle  lap  lan  ckp ckn lep len vbn vddle 0 zardo_latch_cml
xlf  lep  len  ckn ckp lfp lfn vbn vdd   0 zardo_latch_cml
xlb  op   on   ckn ckp lbp lbn vbn vdd   0 zardo_latch_cml
xlc  lbp  lbn  ckp ckn lcp lcn vbn vdd   0 zardo_latch_cml
xld  lcp  lcn  ckn ckp ldp ldn vbn vdd   0 zardo_latch_cml
xlg  ldp  ldn  ckp ckn lgp lgn vbn vdd   0 zardo_latch_cml
Cwlap  lap  0 {1f*wire*cscale}
Cwlan  lan  0 {1f*wire*cscale}
Cwlep  lep  0 {1f*wire*cscale}
Cwlen  len  0 {1f*wire*cscale}
Cwlfp  lfp  0 {1f*wire*cscale}
Cwlfn  lfn  0 {1f*wire*cscale}
Cwlbp  lbp  0 {1f*wire*cscale}
Cwlbn  lbn  0 {1f*wire*cscale}
Cwlcp  lcp  0 {1f*wire*cscale}
Cwlcn  lcn  0 {1f*wire*cscale}
Cwldp  ldp  0 {1f*wire*cscale}
Cwldn  ldn  0 {1f*wire*cscale}
Cwlgp  lgp  0 {1f*wire*cscale}
Cwlgn  lgn  0 {1f*wire*cscale}

* post mux into the gate load of the post pair
xmux lfp  lfn  lgp lgn ckp ckn yp yn vdd vbn vdd 0 zardo_mux_cml ipd=1.2m
Cyp  yp   0    {21f + 3f*wire*cscale}
Cyn  yn   0    {21f + 3f*wire*cscale}

* ==============================================================================
* Setup and hold bank: one La-type latch a data edge, each on its own 50 ohm
* ==============================================================================
* Closing edge at 687.5 ps. Setup copies see data rise from 0, hold copies see
* data fall from 1. Each is read 55 ps after the closing edge.
vs0p  s0sp 0 PWL(0 {vdd} 656.5p {vdd} 666.5p 0)
vs0n  s0sn 0 PWL(0 0 656.5p 0 666.5p {vdd})
Ns0a  s0dp s0sp 0   0   nmos_slvt l=20n nfin=4
Ns0b  s0dp s0sp vdd vdd pmos_slvt l=20n nfin=6
Ns0c  s0dn s0sn 0   0   nmos_slvt l=20n nfin=4
Ns0d  s0dn s0sn vdd vdd pmos_slvt l=20n nfin=6
Rs0p  ckps s0cp 50
Rs0n  ckns s0cn 50
xs0   s0dp s0dn s0cn s0cp s0qp s0qn vbn vdd 0 zardo_latch_cml
xs0l  s0qp s0qn s0cp s0cn s0lp s0ln vbn vdd 0 zardo_latch_cml

vs1p  s1sp 0 PWL(0 {vdd} 658.5p {vdd} 668.5p 0)
vs1n  s1sn 0 PWL(0 0 658.5p 0 668.5p {vdd})
Ns1a  s1dp s1sp 0   0   nmos_slvt l=20n nfin=4
Ns1b  s1dp s1sp vdd vdd pmos_slvt l=20n nfin=6
Ns1c  s1dn s1sn 0   0   nmos_slvt l=20n nfin=4
Ns1d  s1dn s1sn vdd vdd pmos_slvt l=20n nfin=6
Rs1p  ckps s1cp 50
Rs1n  ckns s1cn 50
xs1   s1dp s1dn s1cn s1cp s1qp s1qn vbn vdd 0 zardo_latch_cml
xs1l  s1qp s1qn s1cp s1cn s1lp s1ln vbn vdd 0 zardo_latch_cml

vs2p  s2sp 0 PWL(0 {vdd} 660.5p {vdd} 670.5p 0)
vs2n  s2sn 0 PWL(0 0 660.5p 0 670.5p {vdd})
Ns2a  s2dp s2sp 0   0   nmos_slvt l=20n nfin=4
Ns2b  s2dp s2sp vdd vdd pmos_slvt l=20n nfin=6
Ns2c  s2dn s2sn 0   0   nmos_slvt l=20n nfin=4
Ns2d  s2dn s2sn vdd vdd pmos_slvt l=20n nfin=6
Rs2p  ckps s2cp 50
Rs2n  ckns s2cn 50
xs2   s2dp s2dn s2cn s2cp s2qp s2qn vbn vdd 0 zardo_latch_cml
xs2l  s2qp s2qn s2cp s2cn s2lp s2ln vbn vdd 0 zardo_latch_cml

vs3p  s3sp 0 PWL(0 {vdd} 662.5p {vdd} 672.5p 0)
vs3n  s3sn 0 PWL(0 0 662.5p 0 672.5p {vdd})
Ns3a  s3dp s3sp 0   0   nmos_slvt l=20n nfin=4
Ns3b  s3dp s3sp vdd vdd pmos_slvt l=20n nfin=6
Ns3c  s3dn s3sn 0   0   nmos_slvt l=20n nfin=4
Ns3d  s3dn s3sn vdd vdd pmos_slvt l=20n nfin=6
Rs3p  ckps s3cp 50
Rs3n  ckns s3cn 50
xs3   s3dp s3dn s3cn s3cp s3qp s3qn vbn vdd 0 zardo_latch_cml
xs3l  s3qp s3qn s3cp s3cn s3lp s3ln vbn vdd 0 zardo_latch_cml

vs4p  s4sp 0 PWL(0 {vdd} 664.5p {vdd} 674.5p 0)
vs4n  s4sn 0 PWL(0 0 664.5p 0 674.5p {vdd})
Ns4a  s4dp s4sp 0   0   nmos_slvt l=20n nfin=4
Ns4b  s4dp s4sp vdd vdd pmos_slvt l=20n nfin=6
Ns4c  s4dn s4sn 0   0   nmos_slvt l=20n nfin=4
Ns4d  s4dn s4sn vdd vdd pmos_slvt l=20n nfin=6
Rs4p  ckps s4cp 50
Rs4n  ckns s4cn 50
xs4   s4dp s4dn s4cn s4cp s4qp s4qn vbn vdd 0 zardo_latch_cml
xs4l  s4qp s4qn s4cp s4cn s4lp s4ln vbn vdd 0 zardo_latch_cml

vs5p  s5sp 0 PWL(0 {vdd} 666.5p {vdd} 676.5p 0)
vs5n  s5sn 0 PWL(0 0 666.5p 0 676.5p {vdd})
Ns5a  s5dp s5sp 0   0   nmos_slvt l=20n nfin=4
Ns5b  s5dp s5sp vdd vdd pmos_slvt l=20n nfin=6
Ns5c  s5dn s5sn 0   0   nmos_slvt l=20n nfin=4
Ns5d  s5dn s5sn vdd vdd pmos_slvt l=20n nfin=6
Rs5p  ckps s5cp 50
Rs5n  ckns s5cn 50
xs5   s5dp s5dn s5cn s5cp s5qp s5qn vbn vdd 0 zardo_latch_cml
xs5l  s5qp s5qn s5cp s5cn s5lp s5ln vbn vdd 0 zardo_latch_cml

vs6p  s6sp 0 PWL(0 {vdd} 668.5p {vdd} 678.5p 0)
vs6n  s6sn 0 PWL(0 0 668.5p 0 678.5p {vdd})
Ns6a  s6dp s6sp 0   0   nmos_slvt l=20n nfin=4
Ns6b  s6dp s6sp vdd vdd pmos_slvt l=20n nfin=6
Ns6c  s6dn s6sn 0   0   nmos_slvt l=20n nfin=4
Ns6d  s6dn s6sn vdd vdd pmos_slvt l=20n nfin=6
Rs6p  ckps s6cp 50
Rs6n  ckns s6cn 50
xs6   s6dp s6dn s6cn s6cp s6qp s6qn vbn vdd 0 zardo_latch_cml
xs6l  s6qp s6qn s6cp s6cn s6lp s6ln vbn vdd 0 zardo_latch_cml

vs7p  s7sp 0 PWL(0 {vdd} 670.5p {vdd} 680.5p 0)
vs7n  s7sn 0 PWL(0 0 670.5p 0 680.5p {vdd})
Ns7a  s7dp s7sp 0   0   nmos_slvt l=20n nfin=4
Ns7b  s7dp s7sp vdd vdd pmos_slvt l=20n nfin=6
Ns7c  s7dn s7sn 0   0   nmos_slvt l=20n nfin=4
Ns7d  s7dn s7sn vdd vdd pmos_slvt l=20n nfin=6
Rs7p  ckps s7cp 50
Rs7n  ckns s7cn 50
xs7   s7dp s7dn s7cn s7cp s7qp s7qn vbn vdd 0 zardo_latch_cml
xs7l  s7qp s7qn s7cp s7cn s7lp s7ln vbn vdd 0 zardo_latch_cml

vs8p  s8sp 0 PWL(0 {vdd} 672.5p {vdd} 682.5p 0)
vs8n  s8sn 0 PWL(0 0 672.5p 0 682.5p {vdd})
Ns8a  s8dp s8sp 0   0   nmos_slvt l=20n nfin=4
Ns8b  s8dp s8sp vdd vdd pmos_slvt l=20n nfin=6
Ns8c  s8dn s8sn 0   0   nmos_slvt l=20n nfin=4
Ns8d  s8dn s8sn vdd vdd pmos_slvt l=20n nfin=6
Rs8p  ckps s8cp 50
Rs8n  ckns s8cn 50
xs8   s8dp s8dn s8cn s8cp s8qp s8qn vbn vdd 0 zardo_latch_cml
xs8l  s8qp s8qn s8cp s8cn s8lp s8ln vbn vdd 0 zardo_latch_cml

vs9p  s9sp 0 PWL(0 {vdd} 674.5p {vdd} 684.5p 0)
vs9n  s9sn 0 PWL(0 0 674.5p 0 684.5p {vdd})
Ns9a  s9dp s9sp 0   0   nmos_slvt l=20n nfin=4
Ns9b  s9dp s9sp vdd vdd pmos_slvt l=20n nfin=6
Ns9c  s9dn s9sn 0   0   nmos_slvt l=20n nfin=4
Ns9d  s9dn s9sn vdd vdd pmos_slvt l=20n nfin=6
Rs9p  ckps s9cp 50
Rs9n  ckns s9cn 50
xs9   s9dp s9dn s9cn s9cp s9qp s9qn vbn vdd 0 zardo_latch_cml
xs9l  s9qp s9qn s9cp s9cn s9lp s9ln vbn vdd 0 zardo_latch_cml

vs10p  s10sp 0 PWL(0 {vdd} 676.5p {vdd} 686.5p 0)
vs10n  s10sn 0 PWL(0 0 676.5p 0 686.5p {vdd})
Ns10a  s10dp s10sp 0   0   nmos_slvt l=20n nfin=4
Ns10b  s10dp s10sp vdd vdd pmos_slvt l=20n nfin=6
Ns10c  s10dn s10sn 0   0   nmos_slvt l=20n nfin=4
Ns10d  s10dn s10sn vdd vdd pmos_slvt l=20n nfin=6
Rs10p  ckps s10cp 50
Rs10n  ckns s10cn 50
xs10   s10dp s10dn s10cn s10cp s10qp s10qn vbn vdd 0 zardo_latch_cml
xs10l  s10qp s10qn s10cp s10cn s10lp s10ln vbn vdd 0 zardo_latch_cml

vs11p  s11sp 0 PWL(0 {vdd} 678.5p {vdd} 688.5p 0)
vs11n  s11sn 0 PWL(0 0 678.5p 0 688.5p {vdd})
Ns11a  s11dp s11sp 0   0   nmos_slvt l=20n nfin=4
Ns11b  s11dp s11sp vdd vdd pmos_slvt l=20n nfin=6
Ns11c  s11dn s11sn 0   0   nmos_slvt l=20n nfin=4
Ns11d  s11dn s11sn vdd vdd pmos_slvt l=20n nfin=6
Rs11p  ckps s11cp 50
Rs11n  ckns s11cn 50
xs11   s11dp s11dn s11cn s11cp s11qp s11qn vbn vdd 0 zardo_latch_cml
xs11l  s11qp s11qn s11cp s11cn s11lp s11ln vbn vdd 0 zardo_latch_cml

vs12p  s12sp 0 PWL(0 {vdd} 680.5p {vdd} 690.5p 0)
vs12n  s12sn 0 PWL(0 0 680.5p 0 690.5p {vdd})
Ns12a  s12dp s12sp 0   0   nmos_slvt l=20n nfin=4
Ns12b  s12dp s12sp vdd vdd pmos_slvt l=20n nfin=6
Ns12c  s12dn s12sn 0   0   nmos_slvt l=20n nfin=4
Ns12d  s12dn s12sn vdd vdd pmos_slvt l=20n nfin=6
Rs12p  ckps s12cp 50
Rs12n  ckns s12cn 50
xs12   s12dp s12dn s12cn s12cp s12qp s12qn vbn vdd 0 zardo_latch_cml
xs12l  s12qp s12qn s12cp s12cn s12lp s12ln vbn vdd 0 zardo_latch_cml

vs13p  s13sp 0 PWL(0 {vdd} 682.5p {vdd} 692.5p 0)
vs13n  s13sn 0 PWL(0 0 682.5p 0 692.5p {vdd})
Ns13a  s13dp s13sp 0   0   nmos_slvt l=20n nfin=4
Ns13b  s13dp s13sp vdd vdd pmos_slvt l=20n nfin=6
Ns13c  s13dn s13sn 0   0   nmos_slvt l=20n nfin=4
Ns13d  s13dn s13sn vdd vdd pmos_slvt l=20n nfin=6
Rs13p  ckps s13cp 50
Rs13n  ckns s13cn 50
xs13   s13dp s13dn s13cn s13cp s13qp s13qn vbn vdd 0 zardo_latch_cml
xs13l  s13qp s13qn s13cp s13cn s13lp s13ln vbn vdd 0 zardo_latch_cml

vs14p  s14sp 0 PWL(0 {vdd} 684.5p {vdd} 694.5p 0)
vs14n  s14sn 0 PWL(0 0 684.5p 0 694.5p {vdd})
Ns14a  s14dp s14sp 0   0   nmos_slvt l=20n nfin=4
Ns14b  s14dp s14sp vdd vdd pmos_slvt l=20n nfin=6
Ns14c  s14dn s14sn 0   0   nmos_slvt l=20n nfin=4
Ns14d  s14dn s14sn vdd vdd pmos_slvt l=20n nfin=6
Rs14p  ckps s14cp 50
Rs14n  ckns s14cn 50
xs14   s14dp s14dn s14cn s14cp s14qp s14qn vbn vdd 0 zardo_latch_cml
xs14l  s14qp s14qn s14cp s14cn s14lp s14ln vbn vdd 0 zardo_latch_cml

vs15p  s15sp 0 PWL(0 {vdd} 686.5p {vdd} 696.5p 0)
vs15n  s15sn 0 PWL(0 0 686.5p 0 696.5p {vdd})
Ns15a  s15dp s15sp 0   0   nmos_slvt l=20n nfin=4
Ns15b  s15dp s15sp vdd vdd pmos_slvt l=20n nfin=6
Ns15c  s15dn s15sn 0   0   nmos_slvt l=20n nfin=4
Ns15d  s15dn s15sn vdd vdd pmos_slvt l=20n nfin=6
Rs15p  ckps s15cp 50
Rs15n  ckns s15cn 50
xs15   s15dp s15dn s15cn s15cp s15qp s15qn vbn vdd 0 zardo_latch_cml
xs15l  s15qp s15qn s15cp s15cn s15lp s15ln vbn vdd 0 zardo_latch_cml

vh0p  h0sp 0 PWL(0 0 656.5p 0 666.5p {vdd})
vh0n  h0sn 0 PWL(0 {vdd} 656.5p {vdd} 666.5p 0)
Nh0a  h0dp h0sp 0   0   nmos_slvt l=20n nfin=4
Nh0b  h0dp h0sp vdd vdd pmos_slvt l=20n nfin=6
Nh0c  h0dn h0sn 0   0   nmos_slvt l=20n nfin=4
Nh0d  h0dn h0sn vdd vdd pmos_slvt l=20n nfin=6
Rh0p  ckps h0cp 50
Rh0n  ckns h0cn 50
xh0   h0dp h0dn h0cn h0cp h0qp h0qn vbn vdd 0 zardo_latch_cml
xh0l  h0qp h0qn h0cp h0cn h0lp h0ln vbn vdd 0 zardo_latch_cml

vh1p  h1sp 0 PWL(0 0 658.5p 0 668.5p {vdd})
vh1n  h1sn 0 PWL(0 {vdd} 658.5p {vdd} 668.5p 0)
Nh1a  h1dp h1sp 0   0   nmos_slvt l=20n nfin=4
Nh1b  h1dp h1sp vdd vdd pmos_slvt l=20n nfin=6
Nh1c  h1dn h1sn 0   0   nmos_slvt l=20n nfin=4
Nh1d  h1dn h1sn vdd vdd pmos_slvt l=20n nfin=6
Rh1p  ckps h1cp 50
Rh1n  ckns h1cn 50
xh1   h1dp h1dn h1cn h1cp h1qp h1qn vbn vdd 0 zardo_latch_cml
xh1l  h1qp h1qn h1cp h1cn h1lp h1ln vbn vdd 0 zardo_latch_cml

vh2p  h2sp 0 PWL(0 0 660.5p 0 670.5p {vdd})
vh2n  h2sn 0 PWL(0 {vdd} 660.5p {vdd} 670.5p 0)
Nh2a  h2dp h2sp 0   0   nmos_slvt l=20n nfin=4
Nh2b  h2dp h2sp vdd vdd pmos_slvt l=20n nfin=6
Nh2c  h2dn h2sn 0   0   nmos_slvt l=20n nfin=4
Nh2d  h2dn h2sn vdd vdd pmos_slvt l=20n nfin=6
Rh2p  ckps h2cp 50
Rh2n  ckns h2cn 50
xh2   h2dp h2dn h2cn h2cp h2qp h2qn vbn vdd 0 zardo_latch_cml
xh2l  h2qp h2qn h2cp h2cn h2lp h2ln vbn vdd 0 zardo_latch_cml

vh3p  h3sp 0 PWL(0 0 662.5p 0 672.5p {vdd})
vh3n  h3sn 0 PWL(0 {vdd} 662.5p {vdd} 672.5p 0)
Nh3a  h3dp h3sp 0   0   nmos_slvt l=20n nfin=4
Nh3b  h3dp h3sp vdd vdd pmos_slvt l=20n nfin=6
Nh3c  h3dn h3sn 0   0   nmos_slvt l=20n nfin=4
Nh3d  h3dn h3sn vdd vdd pmos_slvt l=20n nfin=6
Rh3p  ckps h3cp 50
Rh3n  ckns h3cn 50
xh3   h3dp h3dn h3cn h3cp h3qp h3qn vbn vdd 0 zardo_latch_cml
xh3l  h3qp h3qn h3cp h3cn h3lp h3ln vbn vdd 0 zardo_latch_cml

vh4p  h4sp 0 PWL(0 0 664.5p 0 674.5p {vdd})
vh4n  h4sn 0 PWL(0 {vdd} 664.5p {vdd} 674.5p 0)
Nh4a  h4dp h4sp 0   0   nmos_slvt l=20n nfin=4
Nh4b  h4dp h4sp vdd vdd pmos_slvt l=20n nfin=6
Nh4c  h4dn h4sn 0   0   nmos_slvt l=20n nfin=4
Nh4d  h4dn h4sn vdd vdd pmos_slvt l=20n nfin=6
Rh4p  ckps h4cp 50
Rh4n  ckns h4cn 50
xh4   h4dp h4dn h4cn h4cp h4qp h4qn vbn vdd 0 zardo_latch_cml
xh4l  h4qp h4qn h4cp h4cn h4lp h4ln vbn vdd 0 zardo_latch_cml

vh5p  h5sp 0 PWL(0 0 666.5p 0 676.5p {vdd})
vh5n  h5sn 0 PWL(0 {vdd} 666.5p {vdd} 676.5p 0)
Nh5a  h5dp h5sp 0   0   nmos_slvt l=20n nfin=4
Nh5b  h5dp h5sp vdd vdd pmos_slvt l=20n nfin=6
Nh5c  h5dn h5sn 0   0   nmos_slvt l=20n nfin=4
Nh5d  h5dn h5sn vdd vdd pmos_slvt l=20n nfin=6
Rh5p  ckps h5cp 50
Rh5n  ckns h5cn 50
xh5   h5dp h5dn h5cn h5cp h5qp h5qn vbn vdd 0 zardo_latch_cml
xh5l  h5qp h5qn h5cp h5cn h5lp h5ln vbn vdd 0 zardo_latch_cml

vh6p  h6sp 0 PWL(0 0 668.5p 0 678.5p {vdd})
vh6n  h6sn 0 PWL(0 {vdd} 668.5p {vdd} 678.5p 0)
Nh6a  h6dp h6sp 0   0   nmos_slvt l=20n nfin=4
Nh6b  h6dp h6sp vdd vdd pmos_slvt l=20n nfin=6
Nh6c  h6dn h6sn 0   0   nmos_slvt l=20n nfin=4
Nh6d  h6dn h6sn vdd vdd pmos_slvt l=20n nfin=6
Rh6p  ckps h6cp 50
Rh6n  ckns h6cn 50
xh6   h6dp h6dn h6cn h6cp h6qp h6qn vbn vdd 0 zardo_latch_cml
xh6l  h6qp h6qn h6cp h6cn h6lp h6ln vbn vdd 0 zardo_latch_cml

vh7p  h7sp 0 PWL(0 0 670.5p 0 680.5p {vdd})
vh7n  h7sn 0 PWL(0 {vdd} 670.5p {vdd} 680.5p 0)
Nh7a  h7dp h7sp 0   0   nmos_slvt l=20n nfin=4
Nh7b  h7dp h7sp vdd vdd pmos_slvt l=20n nfin=6
Nh7c  h7dn h7sn 0   0   nmos_slvt l=20n nfin=4
Nh7d  h7dn h7sn vdd vdd pmos_slvt l=20n nfin=6
Rh7p  ckps h7cp 50
Rh7n  ckns h7cn 50
xh7   h7dp h7dn h7cn h7cp h7qp h7qn vbn vdd 0 zardo_latch_cml
xh7l  h7qp h7qn h7cp h7cn h7lp h7ln vbn vdd 0 zardo_latch_cml

vh8p  h8sp 0 PWL(0 0 672.5p 0 682.5p {vdd})
vh8n  h8sn 0 PWL(0 {vdd} 672.5p {vdd} 682.5p 0)
Nh8a  h8dp h8sp 0   0   nmos_slvt l=20n nfin=4
Nh8b  h8dp h8sp vdd vdd pmos_slvt l=20n nfin=6
Nh8c  h8dn h8sn 0   0   nmos_slvt l=20n nfin=4
Nh8d  h8dn h8sn vdd vdd pmos_slvt l=20n nfin=6
Rh8p  ckps h8cp 50
Rh8n  ckns h8cn 50
xh8   h8dp h8dn h8cn h8cp h8qp h8qn vbn vdd 0 zardo_latch_cml
xh8l  h8qp h8qn h8cp h8cn h8lp h8ln vbn vdd 0 zardo_latch_cml

vh9p  h9sp 0 PWL(0 0 674.5p 0 684.5p {vdd})
vh9n  h9sn 0 PWL(0 {vdd} 674.5p {vdd} 684.5p 0)
Nh9a  h9dp h9sp 0   0   nmos_slvt l=20n nfin=4
Nh9b  h9dp h9sp vdd vdd pmos_slvt l=20n nfin=6
Nh9c  h9dn h9sn 0   0   nmos_slvt l=20n nfin=4
Nh9d  h9dn h9sn vdd vdd pmos_slvt l=20n nfin=6
Rh9p  ckps h9cp 50
Rh9n  ckns h9cn 50
xh9   h9dp h9dn h9cn h9cp h9qp h9qn vbn vdd 0 zardo_latch_cml
xh9l  h9qp h9qn h9cp h9cn h9lp h9ln vbn vdd 0 zardo_latch_cml

vh10p  h10sp 0 PWL(0 0 676.5p 0 686.5p {vdd})
vh10n  h10sn 0 PWL(0 {vdd} 676.5p {vdd} 686.5p 0)
Nh10a  h10dp h10sp 0   0   nmos_slvt l=20n nfin=4
Nh10b  h10dp h10sp vdd vdd pmos_slvt l=20n nfin=6
Nh10c  h10dn h10sn 0   0   nmos_slvt l=20n nfin=4
Nh10d  h10dn h10sn vdd vdd pmos_slvt l=20n nfin=6
Rh10p  ckps h10cp 50
Rh10n  ckns h10cn 50
xh10   h10dp h10dn h10cn h10cp h10qp h10qn vbn vdd 0 zardo_latch_cml
xh10l  h10qp h10qn h10cp h10cn h10lp h10ln vbn vdd 0 zardo_latch_cml

vh11p  h11sp 0 PWL(0 0 678.5p 0 688.5p {vdd})
vh11n  h11sn 0 PWL(0 {vdd} 678.5p {vdd} 688.5p 0)
Nh11a  h11dp h11sp 0   0   nmos_slvt l=20n nfin=4
Nh11b  h11dp h11sp vdd vdd pmos_slvt l=20n nfin=6
Nh11c  h11dn h11sn 0   0   nmos_slvt l=20n nfin=4
Nh11d  h11dn h11sn vdd vdd pmos_slvt l=20n nfin=6
Rh11p  ckps h11cp 50
Rh11n  ckns h11cn 50
xh11   h11dp h11dn h11cn h11cp h11qp h11qn vbn vdd 0 zardo_latch_cml
xh11l  h11qp h11qn h11cp h11cn h11lp h11ln vbn vdd 0 zardo_latch_cml

vh12p  h12sp 0 PWL(0 0 680.5p 0 690.5p {vdd})
vh12n  h12sn 0 PWL(0 {vdd} 680.5p {vdd} 690.5p 0)
Nh12a  h12dp h12sp 0   0   nmos_slvt l=20n nfin=4
Nh12b  h12dp h12sp vdd vdd pmos_slvt l=20n nfin=6
Nh12c  h12dn h12sn 0   0   nmos_slvt l=20n nfin=4
Nh12d  h12dn h12sn vdd vdd pmos_slvt l=20n nfin=6
Rh12p  ckps h12cp 50
Rh12n  ckns h12cn 50
xh12   h12dp h12dn h12cn h12cp h12qp h12qn vbn vdd 0 zardo_latch_cml
xh12l  h12qp h12qn h12cp h12cn h12lp h12ln vbn vdd 0 zardo_latch_cml

vh13p  h13sp 0 PWL(0 0 682.5p 0 692.5p {vdd})
vh13n  h13sn 0 PWL(0 {vdd} 682.5p {vdd} 692.5p 0)
Nh13a  h13dp h13sp 0   0   nmos_slvt l=20n nfin=4
Nh13b  h13dp h13sp vdd vdd pmos_slvt l=20n nfin=6
Nh13c  h13dn h13sn 0   0   nmos_slvt l=20n nfin=4
Nh13d  h13dn h13sn vdd vdd pmos_slvt l=20n nfin=6
Rh13p  ckps h13cp 50
Rh13n  ckns h13cn 50
xh13   h13dp h13dn h13cn h13cp h13qp h13qn vbn vdd 0 zardo_latch_cml
xh13l  h13qp h13qn h13cp h13cn h13lp h13ln vbn vdd 0 zardo_latch_cml

vh14p  h14sp 0 PWL(0 0 684.5p 0 694.5p {vdd})
vh14n  h14sn 0 PWL(0 {vdd} 684.5p {vdd} 694.5p 0)
Nh14a  h14dp h14sp 0   0   nmos_slvt l=20n nfin=4
Nh14b  h14dp h14sp vdd vdd pmos_slvt l=20n nfin=6
Nh14c  h14dn h14sn 0   0   nmos_slvt l=20n nfin=4
Nh14d  h14dn h14sn vdd vdd pmos_slvt l=20n nfin=6
Rh14p  ckps h14cp 50
Rh14n  ckns h14cn 50
xh14   h14dp h14dn h14cn h14cp h14qp h14qn vbn vdd 0 zardo_latch_cml
xh14l  h14qp h14qn h14cp h14cn h14lp h14ln vbn vdd 0 zardo_latch_cml

vh15p  h15sp 0 PWL(0 0 686.5p 0 696.5p {vdd})
vh15n  h15sn 0 PWL(0 {vdd} 686.5p {vdd} 696.5p 0)
Nh15a  h15dp h15sp 0   0   nmos_slvt l=20n nfin=4
Nh15b  h15dp h15sp vdd vdd pmos_slvt l=20n nfin=6
Nh15c  h15dn h15sn 0   0   nmos_slvt l=20n nfin=4
Nh15d  h15dn h15sn vdd vdd pmos_slvt l=20n nfin=6
Rh15p  ckps h15cp 50
Rh15n  ckns h15cn 50
xh15   h15dp h15dn h15cn h15cp h15qp h15qn vbn vdd 0 zardo_latch_cml
xh15l  h15qp h15qn h15cp h15cn h15lp h15ln vbn vdd 0 zardo_latch_cml

* ==============================================================================
* Measurements
* ==============================================================================
.control
set num_threads=1
op
let v_x_le = v(xle.x)
echo "v_x_le = $&v_x_le"
let v_y_le = v(xle.y)
echo "v_y_le = $&v_y_le"
let v_t_le = v(xle.t)
echo "v_t_le = $&v_t_le"
tran 0.5p 2300p
let ck = v(ckp) - v(ckn)
let qe = v(lep) - v(len)
let qf = v(lfp) - v(lfn)
let y = v(yp) - v(yn)

* levels, read late in a bit held for two bits
meas tran hi_lap find v(lap) at=610.0p
meas tran lo_lap find v(lap) at=1110.0p
let swing_lap = hi_lap - lo_lap
echo "swing_lap = $&swing_lap"
meas tran hi_lan find v(lan) at=1110.0p
meas tran lo_lan find v(lan) at=610.0p
let swing_lan = hi_lan - lo_lan
echo "swing_lan = $&swing_lan"
echo "high_la = $&hi_lap"
meas tran hi_lep find v(lep) at=672.5p
meas tran lo_lep find v(lep) at=1172.5p
let swing_lep = hi_lep - lo_lep
echo "swing_lep = $&swing_lep"
meas tran hi_len find v(len) at=1172.5p
meas tran lo_len find v(len) at=672.5p
let swing_len = hi_len - lo_len
echo "swing_len = $&swing_len"
echo "high_le = $&hi_lep"
meas tran hi_lfp find v(lfp) at=735.0p
meas tran lo_lfp find v(lfp) at=1235.0p
let swing_lfp = hi_lfp - lo_lfp
echo "swing_lfp = $&swing_lfp"
meas tran hi_lfn find v(lfn) at=1235.0p
meas tran lo_lfn find v(lfn) at=735.0p
let swing_lfn = hi_lfn - lo_lfn
echo "swing_lfn = $&swing_lfn"
echo "high_lf = $&hi_lfp"
meas tran tail_min_le min v(xle.t) from=375p to=2000p
echo "tail_min_le = $&tail_min_le"

* clock to q of Le (opens on ckp rising) and Lf (opens on ckp falling)
meas tran tckq_le_rise0 trig ck val=0 rise=1 td=417.5p targ qe val=0 cross=1 td=417.5p
meas tran tckq_le_rise1 trig ck val=0 rise=1 td=792.5p targ qe val=0 cross=1 td=792.5p
meas tran tckq_le_rise2 trig ck val=0 rise=1 td=1292.5p targ qe val=0 cross=1 td=1292.5p
meas tran tckq_le_rise3 trig ck val=0 rise=1 td=1792.5p targ qe val=0 cross=1 td=1792.5p
let tckq_le_rise = (tckq_le_rise0 + tckq_le_rise1 + tckq_le_rise2 + tckq_le_rise3)/4
echo "tckq_le_rise = $&tckq_le_rise"
meas tran tckq_le_fall0 trig ck val=0 rise=1 td=667.5p targ qe val=0 cross=1 td=667.5p
meas tran tckq_le_fall1 trig ck val=0 rise=1 td=917.5p targ qe val=0 cross=1 td=917.5p
meas tran tckq_le_fall2 trig ck val=0 rise=1 td=1667.5p targ qe val=0 cross=1 td=1667.5p
let tckq_le_fall = (tckq_le_fall0 + tckq_le_fall1 + tckq_le_fall2)/3
echo "tckq_le_fall = $&tckq_le_fall"
meas tran tckq_lf_rise0 trig ck val=0 fall=1 td=480.0p targ qf val=0 cross=1 td=480.0p
meas tran tckq_lf_rise1 trig ck val=0 fall=1 td=855.0p targ qf val=0 cross=1 td=855.0p
meas tran tckq_lf_rise2 trig ck val=0 fall=1 td=1355.0p targ qf val=0 cross=1 td=1355.0p
meas tran tckq_lf_rise3 trig ck val=0 fall=1 td=1855.0p targ qf val=0 cross=1 td=1855.0p
let tckq_lf_rise = (tckq_lf_rise0 + tckq_lf_rise1 + tckq_lf_rise2 + tckq_lf_rise3)/4
echo "tckq_lf_rise = $&tckq_lf_rise"
meas tran tckq_lf_fall0 trig ck val=0 fall=1 td=730.0p targ qf val=0 cross=1 td=730.0p
meas tran tckq_lf_fall1 trig ck val=0 fall=1 td=980.0p targ qf val=0 cross=1 td=980.0p
meas tran tckq_lf_fall2 trig ck val=0 fall=1 td=1730.0p targ qf val=0 cross=1 td=1730.0p
let tckq_lf_fall = (tckq_lf_fall0 + tckq_lf_fall1 + tckq_lf_fall2)/3
echo "tckq_lf_fall = $&tckq_lf_fall"

* full-rate bits at the post mux: E[k] then O[k], read mid-bit
let errors = 0
meas tran ybit find y at=468.75p
if ybit > -0.1
  let errors = errors + 1
end
meas tran ybit find y at=531.25p
if ybit < 0.1
  let errors = errors + 1
end
meas tran ybit find y at=593.75p
if ybit < 0.1
  let errors = errors + 1
end
meas tran ybit find y at=656.25p
if ybit > -0.1
  let errors = errors + 1
end
meas tran ybit find y at=718.75p
if ybit < 0.1
  let errors = errors + 1
end
meas tran ybit find y at=781.25p
if ybit < 0.1
  let errors = errors + 1
end
meas tran ybit find y at=843.75p
if ybit > -0.1
  let errors = errors + 1
end
meas tran ybit find y at=906.25p
if ybit < 0.1
  let errors = errors + 1
end
meas tran ybit find y at=968.75p
if ybit < 0.1
  let errors = errors + 1
end
meas tran ybit find y at=1031.25p
if ybit < 0.1
  let errors = errors + 1
end
meas tran ybit find y at=1093.75p
if ybit > -0.1
  let errors = errors + 1
end
meas tran ybit find y at=1156.25p
if ybit > -0.1
  let errors = errors + 1
end
meas tran ybit find y at=1218.75p
if ybit > -0.1
  let errors = errors + 1
end
meas tran ybit find y at=1281.25p
if ybit > -0.1
  let errors = errors + 1
end
meas tran ybit find y at=1343.75p
if ybit > -0.1
  let errors = errors + 1
end
meas tran ybit find y at=1406.25p
if ybit < 0.1
  let errors = errors + 1
end
meas tran ybit find y at=1468.75p
if ybit < 0.1
  let errors = errors + 1
end
meas tran ybit find y at=1531.25p
if ybit > -0.1
  let errors = errors + 1
end
meas tran ybit find y at=1593.75p
if ybit < 0.1
  let errors = errors + 1
end
meas tran ybit find y at=1656.25p
if ybit > -0.1
  let errors = errors + 1
end
meas tran ybit find y at=1718.75p
if ybit < 0.1
  let errors = errors + 1
end
meas tran ybit find y at=1781.25p
if ybit < 0.1
  let errors = errors + 1
end
meas tran ybit find y at=1843.75p
if ybit > -0.1
  let errors = errors + 1
end
meas tran ybit find y at=1906.25p
if ybit > -0.1
  let errors = errors + 1
end
meas tran ybit find y at=1968.75p
if ybit < 0.1
  let errors = errors + 1
end
meas tran ybit find y at=2031.25p
if ybit < 0.1
  let errors = errors + 1
end
let bits = 26
echo "bits = $&bits"
echo "errors = $&errors"

* supply current of Le
meas tran i_latch avg i(vddle) from=375p to=2000p
let i_latch = -i_latch
echo "i_latch = $&i_latch"

* setup: the shortest data lead that still latches (output above 0.15 V)
let setup = 1
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let dd = v(s{$i}dp) - v(s{$i}dn)
  let qq = v(s{$i}qp) - v(s{$i}qn)
  meas tran tdat when dd=0 cross=1 td=607.5p
  meas tran qend find qq at=742.5p
  let lead = 687.5e-12 - tdat
  echo "setup copy $i: lead $&lead q $&qend"
  if qend > 0.15
    if lead < setup
      let setup = lead
    end
  end
end
echo "setup = $&setup"

* hold: the shortest data lag that still keeps the old bit
let hold = 1
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let dd = v(h{$i}dp) - v(h{$i}dn)
  let qq = v(h{$i}qp) - v(h{$i}qn)
  meas tran tdat when dd=0 cross=1 td=607.5p
  meas tran qend find qq at=742.5p
  let lag = tdat - 687.5e-12
  echo "hold copy $i: lag $&lag q $&qend"
  if qend > 0.15
    if lag < hold
      let hold = lag
    end
  end
end
echo "hold = $&hold"
let window = setup + hold
echo "window = $&window"
.endc
