* driver_dc : zardo_driver operating points, output resistance, termination sweep

* ==============================================================================
* Supply, bias and codes
* ==============================================================================
.param swin = {vdd < 0.68 ? 0.35 : 0.40}

Vsup    vdd  0  {vdd}
Iref    vdd  vbn  250u
Nref    vbn  vbn  0  0  nmos_slvt l=20n nfin=10

* Codes as decimal control voltages, decoded to static bits at vdd or 0
Vmc     mc  0  dc 32
Vpc     pc  0  dc 0
Vrc     rc  0  dc 0
Vtc     tc  0  dc 32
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

* Tap data, 1 or 0, as static CML levels (high at vdd)
Vdm     dm  0  dc 1
Vdp     dp  0  dc 1
Vdr     dr  0  dc 1
Bmp     mainp  0  V = v(vdd) - swin*(1 - v(dm))
Bmn     mainn  0  V = v(vdd) - swin*v(dm)
Bpp     postp  0  V = v(vdd) - swin*(1 - v(dp))
Bpn     postn  0  V = v(vdd) - swin*v(dp)
Brp     prep   0  V = v(vdd) - swin*(1 - v(dr))
Brn     pren   0  V = v(vdd) - swin*v(dr)

* The stage under test takes its positive inputs through AC probes
Vamp    mainp  mainpx  dc 0  ac 0
Vapp    postp  postpx  dc 0  ac 0
Varp    prep   prepx   dc 0  ac 0
Iatx    vdd    txp     dc 0  ac 0

* ==============================================================================
* Stage into the far end, and a copy with its pads forced
* ==============================================================================
Xdrv    prepx pren mainpx mainn postpx postn pre2 pre1 pre0 main5 main4 main3 main2
+       main1 main0 post3 post2 post1 post0 term5 term4 term3 term2 term1 term0
+       txp txn vbn vdd 0 zardo_driver
Rfp     txp  vdd  50
Rfn     txn  vdd  50
Isp     txp  0  dc 0
Isn     txn  0  dc 0

Xfrc    prep pren mainp mainn postp postn pre2 pre1 pre0 main5 main4 main3 main2
+       main1 main0 post3 post2 post1 post0 term5 term4 term3 term2 term1 term0
+       fp fn vbn vdd 0 zardo_driver
Vfp     fp  0  dc 0.7
Vfn     fn  0  dc 0.5

* Tail copies for the code-switch check: one at the tail's own drain, one at
* the common source it would see with no switch
Vcs1    cs1  0  dc 0.3
Ncs1    cs1  vbn  0  0  nmos_slvt l=20n nfin=320
Vcs2    cs2  0  dc 0.3
Ncs2    cs2  vbn  0  0  nmos_slvt l=20n nfin=320

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Termination alone: taps off, far end open, 4 mA drawn from txp
* ------------------------------------------------------------------------------
alter vmc dc = 0
alter vfp dc = 0.5
alter rfp = 1e12
alter isp dc = 4m
* One operating point a code: a DC sweep across the bit flips can settle on
* a false point at the code inverters.
setplot const
let rterm = vector(64)
let code = 0
while code < 64
  alter vtc dc = $&code
  op
  let const.rterm[code] = (v(vdd) - v(txp))/4m
  let code = code + 1
end
setplot const
let code = 0
let best = 0
let reversals = 0
while code < 64
  if rterm[code] > 50
    let best = code + 1
  end
  if code < 63
    if rterm[code + 1] >= rterm[code]
      let reversals = reversals + 1
    end
  end
  let code = code + 1
end
if abs(rterm[best - 1] - 50) < abs(rterm[best] - 50)
  let best = best - 1
end
let term_ohm_code0 = rterm[0]
let term_ohm_code63 = rterm[63]
let term_ohm_at_code = rterm[best]
let term_lsb_ohm = (rterm[best - 1] - rterm[best + 1])/2
let margin = best
if 63 - best < margin
  let margin = 63 - best
end
echo "term_code_50 = $&best"
echo "term_ohm_at_code = $&term_ohm_at_code"
echo "term_lsb_ohm = $&term_lsb_ohm"
echo "term_ohm_code0 = $&term_ohm_code0"
echo "term_ohm_code63 = $&term_ohm_code63"
echo "term_margin_codes = $&margin"
echo "term_reversals = $&reversals"
echo "rterm by code, eight a row:"
let row = 0
while row < 8
  let k = 8*row
  let r0 = rterm[k]
  let r1 = rterm[k + 1]
  let r2 = rterm[k + 2]
  let r3 = rterm[k + 3]
  let r4 = rterm[k + 4]
  let r5 = rterm[k + 5]
  let r6 = rterm[k + 6]
  let r7 = rterm[k + 7]
  echo "  $&k: $&r0 $&r1 $&r2 $&r3 $&r4 $&r5 $&r6 $&r7"
  let row = row + 1
end
set tcode = "$&best"

* Switch share of its leg, all legs on, 4 mA drawn
alter vtc dc = 63
op
let sw0 = 100*(v(vdd) - v(xdrv.lp0))/(v(xdrv.lp0) - v(txp))
let sw5 = 100*(v(vdd) - v(xdrv.lp5))/(v(xdrv.lp5) - v(txp))
echo "term_switch_pct_leg0 = $&sw0"
echo "term_switch_pct_leg5 = $&sw5"

* ------------------------------------------------------------------------------
* Swing and levels: main 32, taps at zero, far end in, code for 50 ohm
* ------------------------------------------------------------------------------
alter rfp = 50
alter isp dc = 0
alter vtc dc = $tcode
alter vmc dc = 32
alter vdm dc = 1
op
set p1 = "$&v(txp)"
set n1 = "$&v(txn)"
let steer_leak_pct = 100*(v(vdd) - v(txp))/(v(vdd) - v(txn))
echo "steer_leak_pct = $&steer_leak_pct"
echo "check_smain_v = $&v(xdrv.smain)"
echo "check_tmain5_v = $&v(xdrv.tmain5)"
alter vcs1 dc = $&v(xdrv.tmain5)
alter vcs2 dc = $&v(xdrv.smain)
alter vdm dc = 0
op
let unit_ua = -i(vcs1)/32*1e6
let switch_error_pct = 100*(i(vcs2) - i(vcs1))/i(vcs2)
echo "unit_current_ua = $&unit_ua"
echo "switch_error_pct = $&switch_error_pct"
set p0 = "$&v(txp)"
set n0 = "$&v(txn)"
let swing_mvppd = 1000*(($p1 - $n1) - ($p0 - $n0))
echo "swing_mvppd = $&swing_mvppd"
echo "high_p_v = $p1"
echo "low_p_v = $p0"
echo "high_n_v = $n0"
echo "low_n_v = $n1"

* ------------------------------------------------------------------------------
* Output resistance: 100 uA drawn from each pad in turn, far end removed
* ------------------------------------------------------------------------------
foreach state 1 0
  alter vdm dc = $state
  alter isp dc = 0
  alter isn dc = 0
  op
  set vp = "$&v(txp)"
  set vn = "$&v(txn)"
  alter isp dc = 100u
  op
  let rmeas = ($vp - v(txp))/100u
  let rout_p = 1/(1/rmeas - 1/50)
  echo "rout_p_ohm_d$state = $&rout_p"
  alter isp dc = 0
  alter isn dc = 100u
  op
  let rmeas = ($vn - v(txn))/100u
  let rout_n = 1/(1/rmeas - 1/50)
  echo "rout_n_ohm_d$state = $&rout_n"
end
alter isn dc = 0

* ------------------------------------------------------------------------------
* Tap branches at the low pad: pad conductance with the taps on, less the same
* with every tail off, on the forced copy
* ------------------------------------------------------------------------------
alter vdm dc = 1
alter vdp dc = 0
alter vdr dc = 0
alter vmc dc = 32
alter vpc dc = 0
alter vrc dc = 0
op
set low_taps0 = "$&v(txn)"
set high_taps0 = "$&v(txp)"
alter vpc dc = 10
alter vrc dc = 2
op
set low_preset = "$&v(txn)"
set high_preset = "$&v(txp)"
echo "low_preset44_v = $low_preset"
echo "check_spost_v = $&v(xdrv.spost)"
echo "check_spre_v = $&v(xdrv.spre)"
echo "check_smain_preset_v = $&v(xdrv.smain)"

* case 1: taps at zero, 2: 44-unit preset, 3: the preset forced to 0.365 V
foreach taps 1 0
  foreach case 1 2 3
    if $case = 1
      set level = $low_taps0
      set high = $high_taps0
      alter vmc dc = 32
      alter vpc dc = 0
      alter vrc dc = 0
    else
      set high = $high_preset
      alter vmc dc = 32
      alter vpc dc = 10
      alter vrc dc = 2
      if $case = 2
        set level = $low_preset
      else
        set level = 0.365
      end
    end
    if $taps = 0
      alter vmc dc = 0
      alter vpc dc = 0
      alter vrc dc = 0
    end
    alter vfp dc = $high
    alter vfn dc = $level - 2.5m
    op
    let i_lo = -i(vfn)
    set ilo = "$&i_lo"
    alter vfn dc = $level + 2.5m
    op
    let g = (-i(vfn) - $ilo)/5m
    set g_{$taps}_{$case} = "$&g"
  end
end
let branch_taps0_kohm = 1e-3/($g_1_1 - $g_0_1)
let branch_preset44_kohm = 1e-3/($g_1_2 - $g_0_2)
let branch_preset44_0v365_kohm = 1e-3/($g_1_3 - $g_0_3)
echo "branch_taps0_kohm = $&branch_taps0_kohm"
echo "branch_preset44_kohm = $&branch_preset44_kohm"
echo "branch_preset44_0v365_kohm = $&branch_preset44_0v365_kohm"

* ------------------------------------------------------------------------------
* Gate capacitance of each positive input, high then low, and the TX node
* capacitance with the far end in, at 8 GHz
* ------------------------------------------------------------------------------
alter vfp dc = 0.7
alter vfn dc = 0.5
alter vmc dc = 32
alter vpc dc = 15
alter vrc dc = 7
alter vamp ac = 1
alter vapp ac = 1
alter varp ac = 1
foreach state 1 0
  alter vdm dc = $state
  alter vdp dc = $state
  alter vdr dc = $state
  ac lin 1 8e9 8e9
  let cg_main = -imag(i(vamp))/(2*pi*8e9)*1e15
  let cg_post = -imag(i(vapp))/(2*pi*8e9)*1e15
  let cg_pre = -imag(i(varp))/(2*pi*8e9)*1e15
  echo "cgate_main_ff_d$state = $&cg_main"
  echo "cgate_post_ff_d$state = $&cg_post"
  echo "cgate_pre_ff_d$state = $&cg_pre"
end
alter vamp ac = 0
alter vapp ac = 0
alter varp ac = 0
alter iatx ac = 1
foreach state 1 0
  alter vdm dc = $state
  alter vdp dc = $state
  alter vdr dc = $state
  ac lin 1 8e9 8e9
  let ytx = 1/v(txp)
  let ctx = imag(ytx)/(2*pi*8e9)*1e15
  echo "ctx_ff_d$state = $&ctx"
end
.endc
