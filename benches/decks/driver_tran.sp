* driver_tran : zardo_driver edges, tap delay and post-cursor de-emphasis

* ==============================================================================
* Supply, bias and codes
* ==============================================================================
* Input swing per side: 0.40 V, 0.35 V at the slow corner
.param swin  = {vdd < 0.68 ? 0.35 : 0.40}
* Termination code for 50 ohm at this corner, from driver_dc
.param tcode = {vdd < 0.68 ? 55 : (vdd > 0.72 ? 11 : 32)}
.param ui    = 62.5p
.param edge  = 12p
.param per   = {16*ui}
.param start = {200p}

Vsup    vdd  0  {vdd}
Iref    vdd  vbn  250u
Nref    vbn  vbn  0  0  nmos_slvt l=20n nfin=10

Vmc     mc  0  dc 32
Vpc     pc  0  dc 0
Vrc     rc  0  dc 0
Vtc     tc  0  dc {tcode}
Bm5     main5  0  V = v(vdd)*(floor((v(mc)+0.25)/32) - 2*floor((v(mc)+0.25)/64))
Bm4     main4  0  V = v(vdd)*(floor((v(mc)+0.25)/16) - 2*floor((v(mc)+0.25)/32))
Bm3     main3  0  V = v(vdd)*(floor((v(mc)+0.25)/8)  - 2*floor((v(mc)+0.25)/16))
Bm2     main2  0  V = v(vdd)*(floor((v(mc)+0.25)/4)  - 2*floor((v(mc)+0.25)/8))
Bm1     main1  0  V = v(vdd)*(floor((v(mc)+0.25)/2)  - 2*floor((v(mc)+0.25)/4))
Bm0     main0  0  V = v(vdd)*(floor((v(mc)+0.25))    - 2*floor((v(mc)+0.25)/2))
Bp3     post3  0  V = v(vdd)*(floor((v(pc)+0.25)/8)  - 2*floor((v(pc)+0.25)/16))
Bp2     post2  0  V = v(vdd)*(floor((v(pc)+0.25)/4)  - 2*floor((v(pc)+0.25)/8))
Bp1     post1  0  V = v(vdd)*(floor((v(pc)+0.25)/2)  - 2*floor((v(pc)+0.25)/4))
Bp0     post0  0  V = v(vdd)*(floor((v(pc)+0.25))    - 2*floor((v(pc)+0.25)/2))
Br2     pre2   0  V = v(vdd)*(floor((v(rc)+0.25)/4)  - 2*floor((v(rc)+0.25)/8))
Br1     pre1   0  V = v(vdd)*(floor((v(rc)+0.25)/2)  - 2*floor((v(rc)+0.25)/4))
Br0     pre0   0  V = v(vdd)*(floor((v(rc)+0.25))    - 2*floor((v(rc)+0.25)/2))
Bt5     term5  0  V = v(vdd)*(floor((v(tc)+0.25)/32) - 2*floor((v(tc)+0.25)/64))
Bt4     term4  0  V = v(vdd)*(floor((v(tc)+0.25)/16) - 2*floor((v(tc)+0.25)/32))
Bt3     term3  0  V = v(vdd)*(floor((v(tc)+0.25)/8)  - 2*floor((v(tc)+0.25)/16))
Bt2     term2  0  V = v(vdd)*(floor((v(tc)+0.25)/4)  - 2*floor((v(tc)+0.25)/8))
Bt1     term1  0  V = v(vdd)*(floor((v(tc)+0.25)/2)  - 2*floor((v(tc)+0.25)/4))
Bt0     term0  0  V = v(vdd)*(floor((v(tc)+0.25))    - 2*floor((v(tc)+0.25)/2))

* ==============================================================================
* CML data: runs of eight bits, post one UI late, pre one UI early
* ==============================================================================
* Each side is a CML pre-driver output: a swing of swin behind its load
* resistor (0.4 V over 1.9, 1.2 and 0.8 mA), with 12 ps edges.
Vmsp    msp  0  PULSE({vdd-swin} {vdd} {start} {edge} {edge} {8*ui-edge} {per})
Vmsn    msn  0  PULSE({vdd} {vdd-swin} {start} {edge} {edge} {8*ui-edge} {per})
Vpsp    psp  0  PULSE({vdd-swin} {vdd} {start+ui} {edge} {edge} {8*ui-edge} {per})
Vpsn    psn  0  PULSE({vdd} {vdd-swin} {start+ui} {edge} {edge} {8*ui-edge} {per})
Vrsp    rsp  0  PULSE({vdd-swin} {vdd} {start-ui} {edge} {edge} {8*ui-edge} {per})
Vrsn    rsn  0  PULSE({vdd} {vdd-swin} {start-ui} {edge} {edge} {8*ui-edge} {per})
Rmsp    msp  mainp  210
Rmsn    msn  mainn  210
Rpsp    psp  postp  333
Rpsn    psn  postn  333
Rrsp    rsp  prep   500
Rrsn    rsn  pren   500
Cwmp    mainp  0  {3f*wire*cscale}
Cwmn    mainn  0  {3f*wire*cscale}
Cwpp    postp  0  {3f*wire*cscale}
Cwpn    postn  0  {3f*wire*cscale}
Cwrp    prep   0  {3f*wire*cscale}
Cwrn    pren   0  {3f*wire*cscale}

* ==============================================================================
* Stage, pads and far end
* ==============================================================================
Xdrv    prep pren mainp mainn postp postn pre2 pre1 pre0 main5 main4 main3 main2
+       main1 main0 post3 post2 post1 post0 term5 term4 term3 term2 term1 term0
+       txp txn vbn vdd 0 zardo_driver
Cwtp    txp  0  {10f*wire*cscale}
Cwtn    txn  0  {10f*wire*cscale}
Cpp     txp  0  {150f*cscale}
Cpn     txn  0  {150f*cscale}
Rfp     txp  vdd  50
Rfn     txn  vdd  50

.control
set num_threads=1
let tstop = 200p + 3*16*62.5p
let t0 = 200p + 2*16*62.5p
let time_a = t0 - 10p
let time_b = t0 + 8*62.5p - 10p
let time_c = t0 - 5p
let time_d = t0 + 4*62.5p
let time_e = t0 - 100p
let time_f = t0 + 0.5*62.5p
let time_g = t0 + 7.5*62.5p

* ------------------------------------------------------------------------------
* Main alone: edge and delay
* ------------------------------------------------------------------------------
tran 0.5p $&tstop 0 0.5p
let vout = v(txp) - v(txn)
let vin = v(msp) - v(msn)
meas tran vlow find vout at=$&time_a
meas tran vhigh find vout at=$&time_b
let v20 = vlow + 0.2*(vhigh - vlow)
let v80 = vlow + 0.8*(vhigh - vlow)
let v20r = vhigh - 0.2*(vhigh - vlow)
let v80r = vhigh - 0.8*(vhigh - vlow)
meas tran t_in_rise when vin=0 rise=1 from=$&time_c
meas tran t_out_rise when vout=0 rise=1 from=$&time_c
meas tran t_in_fall when vin=0 fall=1 from=$&time_d
meas tran t_out_fall when vout=0 fall=1 from=$&time_d
meas tran t20r when vout=$&v20 rise=1 from=$&time_c
meas tran t80r when vout=$&v80 rise=1 from=$&time_c
meas tran t80f when vout=$&v20r fall=1 from=$&time_d
meas tran t20f when vout=$&v80r fall=1 from=$&time_d
let edge_rise_ps = (t80r - t20r)*1e12
let edge_fall_ps = (t20f - t80f)*1e12
let main_delay_ps = 0.5*(t_out_fall - t_in_fall + t_out_rise - t_in_rise)*1e12
let swing_tran_mvppd = 1000*(vhigh - vlow)
echo "edge_rise_ps = $&edge_rise_ps"
echo "edge_fall_ps = $&edge_fall_ps"
echo "main_delay_ps = $&main_delay_ps"
echo "swing_tran_mvppd = $&swing_tran_mvppd"
meas tran smain_min min v(xdrv.smain) from=$&time_e to=$&tstop
meas tran smain_max max v(xdrv.smain) from=$&time_e to=$&tstop
echo "check_smain_min_v = $&smain_min"
echo "check_smain_max_v = $&smain_max"

* ------------------------------------------------------------------------------
* Post-cursor de-emphasis with main 32: the first UI after a transition over
* the eighth
* ------------------------------------------------------------------------------
foreach post 0 5 11 15
  alter vpc dc = $post
  tran 0.5p $&tstop 0 0.5p
  let vout = v(txp) - v(txn)
  meas tran vtrans find vout at=$&time_f
  meas tran vsteady find vout at=$&time_g
  let deemph = 20*log10(abs(vtrans/vsteady))
  echo "deemph_db_post$post = $&deemph"
end
.endc
