* ==============================================================================
* zardo_mux2_cmos.sp : behavioural CMOS 2:1 mux with retiming latch
* ==============================================================================
* Ideal view of the transistor cell of the same name. Switches onto hold
* capacitors take a and b on the rising edge of ck, and a line of 14 ps with
* 1 kohm outputs stands for the clock-to-output delay (about 16 ps at tt).
* No supply current is drawn.

.subckt zardo_mux2_cmos a b ck ckb y yb vdd vss

* ------------------------------------------------------------------------------
* Input loads of the transistor cell
* ------------------------------------------------------------------------------
Ca      a     vss  {0.1f*cscale}
Cb      b     vss  {0.1f*cscale}
Cck     ck    vss  {1.1f*cscale}
Cckb    ckb   vss  {1.1f*cscale}

* ------------------------------------------------------------------------------
* Latch of a, and master and slave of b
* ------------------------------------------------------------------------------
.model hold_switch sw vt=0 vh=0 ron=100 roff=1e12
Ea      ai    vss  a    vss  1
Eb      bi    vss  b    vss  1
Sa      ai    ha   ckb  ck   hold_switch
Sm      bi    hm   ckb  ck   hold_switch
Em      hmi   vss  hm   vss  1
Ss      hmi   hs   ck   ckb  hold_switch
Cha     ha    vss  10f
Chm     hm    vss  10f
Chs     hs    vss  10f

* ------------------------------------------------------------------------------
* Select on ck, delay and outputs
* ------------------------------------------------------------------------------
Bsel    sel   vss  v = v(ck,vss) > v(ckb,vss) ? v(ha,vss) : v(hs,vss)
Rsel    sel   line 1k
Tdelay  line  vss  late  vss  z0=1k td=14p
Rend    late  vss  1k
By      yd    vss  v = 2*v(late,vss)
Byb     ybd   vss  v = v(vdd,vss) - 2*v(late,vss)
Ry      yd    y    1k
Ryb     ybd   yb   1k

.ends zardo_mux2_cmos
