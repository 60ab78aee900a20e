* ==============================================================================
* tree.sp : CMOS 8:2 mux tree fed by kit flip-flops
* ==============================================================================
* Needs the kit cells: python3 -m zardo_sim.kit build/kit/asap7_cells.sp
* DFFHQNx1_ASAP7_75t_R INVx1_ASAP7_75t_R, then --include build/kit/asap7_cells.sp.
*
* Each input i carries serial bits 8k+i (k = 0..31) of PRBS7 (x^7 + x^6 + 1,
* seed 1111111). The flops hand the tree QN, so the cells' yb outputs carry
* the serial data in true polarity, and they are the nets even and odd.
*
* The 2 GHz edges fall on the rising 4 GHz edges, as from a divider. The
* first stage samples on ck2b (half a cycle after the flops launch) and the
* second on ck4b (half a slot after the first stage switches).

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vsup    vdd   0  {vdd}
vtree   vddt  0  {vdd}

.subckt clock_driver in out vdd vss
Nn      out  in  vss  vss  nmos_lvt  l=20n nfin=8
Np      out  in  vdd  vdd  pmos_lvt  l=20n nfin=8
.ends clock_driver

* ------------------------------------------------------------------------------
* Clocks, 15 ps edges into inverters
* ------------------------------------------------------------------------------
vck2    ck2i    0  pulse(0 {vdd} 242.5p 15p 15p 235p 500p)
vck2b   ck2bi   0  pulse({vdd} 0 242.5p 15p 15p 235p 500p)
vck4    ck4i    0  pulse(0 {vdd} 117.5p 15p 15p 110p 250p)
vck4b   ck4bi   0  pulse({vdd} 0 117.5p 15p 15p 110p 250p)
xckff   ck2i    ck2ff  vdd 0  clock_driver
xck2    ck2i    ck2    vdd 0  clock_driver
xck2b   ck2bi   ck2b   vdd 0  clock_driver
xck4    ck4i    ck4    vdd 0  clock_driver
xck4b   ck4bi   ck4b   vdd 0  clock_driver
cckff   ck2ff   0  {2f*wire*cscale}
cck2    ck2     0  {2f*wire*cscale}
cck2b   ck2b    0  {2f*wire*cscale}
cck4    ck4     0  {2f*wire*cscale}
cck4b   ck4b    0  {2f*wire*cscale}

* ------------------------------------------------------------------------------
* Data sources and kit flip-flops
* ------------------------------------------------------------------------------
* The sources carry the complement, as INVx1 inverts. Bit k sits on d from
* 250 ps + k*500 ps, half a cycle ahead of the flop edge that takes it.
vd0    dr0  0  pwl(0 {vdd} 1737.5p {vdd} 1752.5p 0 2237.5p 0 2252.5p {vdd} 2737.5p {vdd} 2752.5p 0
+ 3237.5p 0 3252.5p {vdd} 4737.5p {vdd} 4752.5p 0 6737.5p 0 6752.5p {vdd} 7737.5p {vdd} 7752.5p 0
+ 8237.5p 0 8252.5p {vdd} 9737.5p {vdd} 9752.5p 0 10237.5p 0 10252.5p {vdd} 10737.5p {vdd}
+ 10752.5p 0 11737.5p 0 11752.5p {vdd} 12737.5p {vdd} 12752.5p 0 14237.5p 0 14252.5p {vdd}
+ 14737.5p {vdd} 14752.5p 0 15237.5p 0 15252.5p {vdd} 15737.5p {vdd} 15752.5p 0)
vd1    dr1  0  pwl(0 {vdd} 1737.5p {vdd} 1752.5p 0 2237.5p 0 2252.5p {vdd} 2737.5p {vdd} 2752.5p 0
+ 3737.5p 0 3752.5p {vdd} 4737.5p {vdd} 4752.5p 0 6237.5p 0 6252.5p {vdd} 6737.5p {vdd} 6752.5p 0
+ 7237.5p 0 7252.5p {vdd} 7737.5p {vdd} 7752.5p 0 8237.5p 0 8252.5p {vdd} 9237.5p {vdd} 9252.5p 0
+ 11737.5p 0 11752.5p {vdd} 12237.5p {vdd} 12252.5p 0 12737.5p 0 12752.5p {vdd} 14737.5p {vdd}
+ 14752.5p 0)
vd2    dr2  0  pwl(0 {vdd} 1237.5p {vdd} 1252.5p 0 3737.5p 0 3752.5p {vdd} 4237.5p {vdd} 4252.5p 0
+ 4737.5p 0 4752.5p {vdd} 6737.5p {vdd} 6752.5p 0 8237.5p 0 8252.5p {vdd} 9737.5p {vdd} 9752.5p 0
+ 10237.5p 0 10252.5p {vdd} 11237.5p {vdd} 11252.5p 0 11737.5p 0 11752.5p {vdd} 12737.5p {vdd}
+ 12752.5p 0 13737.5p 0 13752.5p {vdd} 14237.5p {vdd} 14252.5p 0 15237.5p 0 15252.5p {vdd}
+ 15737.5p {vdd} 15752.5p 0)
vd3    dr3  0  pwl(0 {vdd} 1737.5p {vdd} 1752.5p 0 2237.5p 0 2252.5p {vdd} 3237.5p {vdd} 3252.5p 0
+ 3737.5p 0 3752.5p {vdd} 4737.5p {vdd} 4752.5p 0 5737.5p 0 5752.5p {vdd} 6237.5p {vdd} 6252.5p 0
+ 7237.5p 0 7252.5p {vdd} 7737.5p {vdd} 7752.5p 0 8237.5p 0 8252.5p {vdd} 8737.5p {vdd} 8752.5p 0
+ 9737.5p 0 9752.5p {vdd} 10237.5p {vdd} 10252.5p 0 12237.5p 0 12252.5p {vdd} 12737.5p {vdd}
+ 12752.5p 0 13737.5p 0 13752.5p {vdd} 15237.5p {vdd} 15252.5p 0)
vd4    dr4  0  pwl(0 {vdd} 737.5p {vdd} 752.5p 0 1737.5p 0 1752.5p {vdd} 2237.5p {vdd} 2252.5p 0
+ 4237.5p 0 4252.5p {vdd} 4737.5p {vdd} 4752.5p 0 5737.5p 0 5752.5p {vdd} 7237.5p {vdd} 7252.5p 0
+ 8237.5p 0 8252.5p {vdd} 8737.5p {vdd} 8752.5p 0 9237.5p 0 9252.5p {vdd} 10237.5p {vdd} 10252.5p 0
+ 10737.5p 0 10752.5p {vdd} 11237.5p {vdd} 11252.5p 0 12737.5p 0 12752.5p {vdd} 13237.5p {vdd}
+ 13252.5p 0 14737.5p 0 14752.5p {vdd} 15737.5p {vdd} 15752.5p 0)
vd5    dr5  0  pwl(0 {vdd} 737.5p {vdd} 752.5p 0 1237.5p 0 1252.5p {vdd} 2237.5p {vdd} 2252.5p 0
+ 2737.5p 0 2752.5p {vdd} 3237.5p {vdd} 3252.5p 0 4737.5p 0 4752.5p {vdd} 5237.5p {vdd} 5252.5p 0
+ 6737.5p 0 6752.5p {vdd} 7737.5p {vdd} 7752.5p 0 8737.5p 0 8752.5p {vdd} 9737.5p {vdd} 9752.5p 0
+ 10237.5p 0 10252.5p {vdd} 10737.5p {vdd} 10752.5p 0 11237.5p 0 11252.5p {vdd} 11737.5p {vdd}
+ 11752.5p 0 12237.5p 0 12252.5p {vdd} 12737.5p {vdd} 12752.5p 0)
vd6    dr6  0  pwl(0 {vdd} 237.5p {vdd} 252.5p 0 737.5p 0 752.5p {vdd} 1737.5p {vdd} 1752.5p 0
+ 2237.5p 0 2252.5p {vdd} 2737.5p {vdd} 2752.5p 0 3237.5p 0 3252.5p {vdd} 3737.5p {vdd} 3752.5p 0
+ 4237.5p 0 4252.5p {vdd} 4737.5p {vdd} 4752.5p 0 8237.5p 0 8252.5p {vdd} 11237.5p {vdd} 11252.5p 0
+ 11737.5p 0 11752.5p {vdd} 14237.5p {vdd} 14252.5p 0 15237.5p 0 15252.5p {vdd})
vd7    dr7  0  pwl(0 {vdd} 3237.5p {vdd} 3252.5p 0 3737.5p 0 3752.5p {vdd} 6237.5p {vdd} 6252.5p 0
+ 7237.5p 0 7252.5p {vdd} 9237.5p {vdd} 9252.5p 0 9737.5p 0 9752.5p {vdd} 10237.5p {vdd} 10252.5p 0
+ 10737.5p 0 10752.5p {vdd} 12237.5p {vdd} 12252.5p 0 14237.5p 0 14252.5p {vdd} 15237.5p {vdd}
+ 15252.5p 0 15737.5p 0 15752.5p {vdd})
xinv0  0 vdd  dr0  d0  INVx1_ASAP7_75t_R
xinv1  0 vdd  dr1  d1  INVx1_ASAP7_75t_R
xinv2  0 vdd  dr2  d2  INVx1_ASAP7_75t_R
xinv3  0 vdd  dr3  d3  INVx1_ASAP7_75t_R
xinv4  0 vdd  dr4  d4  INVx1_ASAP7_75t_R
xinv5  0 vdd  dr5  d5  INVx1_ASAP7_75t_R
xinv6  0 vdd  dr6  d6  INVx1_ASAP7_75t_R
xinv7  0 vdd  dr7  d7  INVx1_ASAP7_75t_R
xff0   0 vdd  ck2ff  d0  q0  DFFHQNx1_ASAP7_75t_R
xff1   0 vdd  ck2ff  d1  q1  DFFHQNx1_ASAP7_75t_R
xff2   0 vdd  ck2ff  d2  q2  DFFHQNx1_ASAP7_75t_R
xff3   0 vdd  ck2ff  d3  q3  DFFHQNx1_ASAP7_75t_R
xff4   0 vdd  ck2ff  d4  q4  DFFHQNx1_ASAP7_75t_R
xff5   0 vdd  ck2ff  d5  q5  DFFHQNx1_ASAP7_75t_R
xff6   0 vdd  ck2ff  d6  q6  DFFHQNx1_ASAP7_75t_R
xff7   0 vdd  ck2ff  d7  q7  DFFHQNx1_ASAP7_75t_R
cq0    q0   0  {1f*wire*cscale}
cq1    q1   0  {1f*wire*cscale}
cq2    q2   0  {1f*wire*cscale}
cq3    q3   0  {1f*wire*cscale}
cq4    q4   0  {1f*wire*cscale}
cq5    q5   0  {1f*wire*cscale}
cq6    q6   0  {1f*wire*cscale}
cq7    q7   0  {1f*wire*cscale}

* ------------------------------------------------------------------------------
* Tree: four cells at 2 GHz, two at 4 GHz
* ------------------------------------------------------------------------------
xs0     q0  q4  ck2b  ck2  s0  s0b  vddt 0  zardo_mux2_cmos
xs1     q2  q6  ck2b  ck2  s1  s1b  vddt 0  zardo_mux2_cmos
xs2     q1  q5  ck2b  ck2  s2  s2b  vddt 0  zardo_mux2_cmos
xs3     q3  q7  ck2b  ck2  s3  s3b  vddt 0  zardo_mux2_cmos
cs0     s0  0  {1f*wire*cscale}
cs1     s1  0  {1f*wire*cscale}
cs2     s2  0  {1f*wire*cscale}
cs3     s3  0  {1f*wire*cscale}
xeven   s0  s1  ck4b  ck4  evenb  even  vddt 0  zardo_mux2_cmos
xodd    s2  s3  ck4b  ck4  oddb   odd   vddt 0  zardo_mux2_cmos

* ------------------------------------------------------------------------------
* Loads: CML latch input pairs and wire
* ------------------------------------------------------------------------------
vbn     vbn  0  0.45
.subckt latch_input inp inn vbn vdd vss
Nip     outn  inp  tail  vss  nmos_slvt  l=20n nfin=20
Nin     outp  inn  tail  vss  nmos_slvt  l=20n nfin=20
Ntail   tail  vbn  vss   vss  nmos_slvt  l=20n nfin=8
Rp      vdd   outp  {750*rscale}
Rn      vdd   outn  {750*rscale}
.ends latch_input
xleven  even  evenb  vbn vdd 0  latch_input
xlodd   odd   oddb   vbn vdd 0  latch_input
ceven   even   0  {1f*wire*cscale}
cevenb  evenb  0  {1f*wire*cscale}
codd    odd    0  {1f*wire*cscale}
coddb   oddb   0  {1f*wire*cscale}

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
.control
set num_threads=1
* The kit flop has no operating point with its clock low (Newton ends in NaN
* at tt and ff), so the run starts from zero with uic and settles by 1.6 ns.
tran 0.5p 17n 0 1p uic
let thr = v(vdd)[0]/2
let start = 1.6n

* setup and hold of the first stage: flop outputs against ck2b
let setup = 1
let hold = 1
meas tran m.cklast when v(ck2b)=$&thr rise=LAST
foreach sig q0 q1 q2 q3 q4 q5 q6 q7
  meas tran m.last when v($sig)=$&thr cross=LAST
  let t = start
  while t < m.last
    meas tran m.tr when v($sig)=$&thr cross=1 td=$&t
    if m.tr < m.cklast
      meas tran m.ts when v(ck2b)=$&thr rise=1 td=$&m.tr
      if m.ts - m.tr < setup
        let setup = m.ts - m.tr
      end
      if m.ts < m.last
        meas tran m.tn when v($sig)=$&thr cross=1 td=$&m.ts
        if m.tn - m.ts < hold
          let hold = m.tn - m.ts
        end
      end
    end
    let t = m.tr + 0.1p
  end
end
let stage1_setup_ps = setup/1p
let stage1_hold_ps = hold/1p

* setup and hold of the second stage: first-stage outputs against ck4b
let setup = 1
let hold = 1
meas tran m.cklast when v(ck4b)=$&thr rise=LAST
foreach sig s0 s1 s2 s3
  meas tran m.last when v($sig)=$&thr cross=LAST
  let t = start
  while t < m.last
    meas tran m.tr when v($sig)=$&thr cross=1 td=$&t
    if m.tr < m.cklast
      meas tran m.ts when v(ck4b)=$&thr rise=1 td=$&m.tr
      if m.ts - m.tr < setup
        let setup = m.ts - m.tr
      end
      if m.ts < m.last
        meas tran m.tn when v($sig)=$&thr cross=1 td=$&m.ts
        if m.tn - m.ts < hold
          let hold = m.tn - m.ts
        end
      end
    end
    let t = m.tr + 0.1p
  end
end
let stage2_setup_ps = setup/1p
let stage2_hold_ps = hold/1p

* clock to output, from the last clock edge of either sense before each output edge
let worst = 0
foreach sig s0 s1 s2 s3 s0b s1b s2b s3b
  meas tran m.last when v($sig)=$&thr cross=LAST
  let t = start
  while t < m.last
    meas tran m.ty when v($sig)=$&thr cross=1 td=$&t
    let back = m.ty - 240p
    meas tran m.te when v(ck2b)=$&thr cross=1 td=$&back
    if m.ty - m.te > worst
      let worst = m.ty - m.te
    end
    let t = m.ty + 0.1p
  end
end
let stage1_cky_ps = worst/1p
let worst = 0
foreach sig even evenb odd oddb
  meas tran m.last when v($sig)=$&thr cross=LAST
  let t = start
  while t < m.last
    meas tran m.ty when v($sig)=$&thr cross=1 td=$&t
    let back = m.ty - 120p
    meas tran m.te when v(ck4b)=$&thr cross=1 td=$&back
    if m.ty - m.te > worst
      let worst = m.ty - m.te
    end
    let t = m.ty + 0.1p
  end
end
let stage2_cky_ps = worst/1p

* tree supply current over 28 whole cycles
meas tran m.itree avg i(vtree) from=2n to=16n
let tree_ma = -m.itree/1m

* bit order: sample each 125 ps slot of even and odd mid-bit

compose in0 values 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1
compose in1 values 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1
compose in2 values 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1
compose in3 values 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1
compose in4 values 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1
compose in5 values 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1
compose in6 values 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0
compose in7 values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0
let frames = 32
let span = 27
meas tran m.first when v(ck4b)=$&thr rise=1 td=0.8n
let first = m.first + stage2_cky_ps*1p + 62.5p
let order_ok = 1
let latency = -1
foreach slot 0 1 2 3
  let seq = vector(frames)*0
  let f = 0
  while f < frames
    let ts = first + f*500p + $slot*125p
    meas tran m.v find v(even) at=$&ts
    if m.v > thr
      let seq[f] = 1
    end
    let f = f + 1
  end
  let found = -1
  let lag = -1
  let count = 0
  let lat = 0
  while lat < 4
    foreach input 0 1 2 3 4 5 6 7
      let ref = in$input
      let miss = vecmax(abs(seq[lat,lat+span] - ref[0,span]))
      if miss = 0
        let found = $input
        let lag = lat
        let count = count + 1
      end
    end
    let lat = lat + 1
  end
  if count <> 1
    let found = -1
  end
  echo "even_slot$slot = $&found"
  if found <> 2*$slot + 0
    let order_ok = 0
  end
  if latency = -1
    let latency = lag
  end
  if lag <> latency
    let order_ok = 0
  end
end
foreach slot 0 1 2 3
  let seq = vector(frames)*0
  let f = 0
  while f < frames
    let ts = first + f*500p + $slot*125p
    meas tran m.v find v(odd) at=$&ts
    if m.v > thr
      let seq[f] = 1
    end
    let f = f + 1
  end
  let found = -1
  let lag = -1
  let count = 0
  let lat = 0
  while lat < 4
    foreach input 0 1 2 3 4 5 6 7
      let ref = in$input
      let miss = vecmax(abs(seq[lat,lat+span] - ref[0,span]))
      if miss = 0
        let found = $input
        let lag = lat
        let count = count + 1
      end
    end
    let lat = lat + 1
  end
  if count <> 1
    let found = -1
  end
  echo "odd_slot$slot = $&found"
  if found <> 2*$slot + 1
    let order_ok = 0
  end
  if latency = -1
    let latency = lag
  end
  if lag <> latency
    let order_ok = 0
  end
end
echo "latency_cycles = $&latency"

echo "stage1_setup_ps = $&stage1_setup_ps"
echo "stage1_hold_ps = $&stage1_hold_ps"
echo "stage1_cky_ps = $&stage1_cky_ps"
echo "stage2_setup_ps = $&stage2_setup_ps"
echo "stage2_hold_ps = $&stage2_hold_ps"
echo "stage2_cky_ps = $&stage2_cky_ps"
echo "tree_ma = $&tree_ma"
echo "order_ok = $&order_ok"
.endc
