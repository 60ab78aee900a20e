* bias: swing DAC and core bias of zardo_bias
* ==============================================================================
* bias.sp : swing DAC steps and core bias of zardo_bias
* ==============================================================================
* Each code gets its own operating point. A DC sweep or a transient through the
* codes stops with "timestep too small" on the OSDI models at random codes,
* while every code converges on its own.

.options chgtol=1e-18

* ------------------------------------------------------------------------------
* Supply, enable and code
* ------------------------------------------------------------------------------
Vdd    vdd    0  DC {vdd} PWL(0 0 1n {vdd})
Ven    en     0  {vdd}
Vsw6   swing6 0  {vdd}
Vsw5   swing5 0  0
Vsw4   swing4 0  0
Vsw3   swing3 0  0
Vsw2   swing2 0  0
Vsw1   swing1 0  0
Vsw0   swing0 0  0

xbias swing6 swing5 swing4 swing3 swing2 swing1 swing0 en vbncore vbndrv vdd 0 zardo_bias

* ------------------------------------------------------------------------------
* Loads: driver and replica tails, core tails, bias lines
* ------------------------------------------------------------------------------
Ndrvld ddrv   vbndrv  0 0 nmos_slvt l=20n nfin=4000
Vddrv  ddrv   0  0.3
Ncorld dcore  vbncore 0 0 nmos_slvt l=20n nfin=600
Vdcore dcore  0  0.2
Cwdrv  vbndrv 0  {2f*wire*cscale}
Cwcore vbncore 0 {2f*wire*cscale}

* ------------------------------------------------------------------------------
* One-fin mirrors
* ------------------------------------------------------------------------------
Nprd   pdrv   vbndrv  0 0 nmos_slvt l=20n nfin=1
Vprd   pdrv   0  0.3
Nprc   pcore  vbncore 0 0 nmos_slvt l=20n nfin=1
Vprc   pcore  0  0.2
Nprc15 pc15   vbncore 0 0 nmos_slvt l=20n nfin=1
Vprc15 pc15   0  0.15

.control
op
let supply = v(vdd)
set vsup = "$&supply"
destroy all

* ------------------------------------------------------------------------------
* Code loop
* ------------------------------------------------------------------------------
let idrv = vector(128)
let icore = vector(128)
let ibias = vector(128)
let icore15 = vector(128)
let code = 0
while code < 128
  let rest = code
  let b6 = floor(rest/64)
  let rest = rest - 64*b6
  let b5 = floor(rest/32)
  let rest = rest - 32*b5
  let b4 = floor(rest/16)
  let rest = rest - 16*b4
  let b3 = floor(rest/8)
  let rest = rest - 8*b3
  let b2 = floor(rest/4)
  let rest = rest - 4*b2
  let b1 = floor(rest/2)
  let b0 = rest - 2*b1
  let x6 = $vsup*b6
  let x5 = $vsup*b5
  let x4 = $vsup*b4
  let x3 = $vsup*b3
  let x2 = $vsup*b2
  let x1 = $vsup*b1
  let x0 = $vsup*b0
  alter Vsw6 dc = $&x6
  alter Vsw5 dc = $&x5
  alter Vsw4 dc = $&x4
  alter Vsw3 dc = $&x3
  alter Vsw2 dc = $&x2
  alter Vsw1 dc = $&x1
  alter Vsw0 dc = $&x0
  op
  let a = -i(Vprd)
  let c = -i(Vprc)
  let c15 = -i(Vprc15)
  let t = -i(Vdd)
  set sa = "$&a"
  set sc = "$&c"
  set sc15 = "$&c15"
  set st = "$&t"
  destroy all
  let idrv[code] = $sa
  let icore[code] = $sc
  let icore15[code] = $sc15
  let ibias[code] = $st
  let code = code + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* steps over the codes in use, in % of the current below the step
let lower = idrv[32,109]
let upper = idrv[33,110]
let steps = (upper - lower)/lower*100
let dac_step_max_pct = vecmax(steps)
let dac_step_min_pct = vecmin(steps)
let lower = idrv[0,126]
let upper = idrv[1,127]
let steps = (upper - lower)/lower*100
let dac_step_min_all_pct = vecmin(steps)

let idrv_code0_ua = idrv[0]*1e6
let idrv_code32_ua = idrv[32]*1e6
let idrv_code64_ua = idrv[64]*1e6
let idrv_code96_ua = idrv[96]*1e6
let idrv_code127_ua = idrv[127]*1e6
let icore_code0_ua = icore[0]*1e6
let icore_code127_ua = icore[127]*1e6
let icore_d015_ua = icore15[64]*1e6
let bias_ma = ibias[64]*1e3
let bias_code127_ma = ibias[127]*1e3

echo "idrv_code0_ua = $&idrv_code0_ua"
echo "idrv_code32_ua = $&idrv_code32_ua"
echo "idrv_code64_ua = $&idrv_code64_ua"
echo "idrv_code96_ua = $&idrv_code96_ua"
echo "idrv_code127_ua = $&idrv_code127_ua"
echo "dac_step_max_pct = $&dac_step_max_pct"
echo "dac_step_min_pct = $&dac_step_min_pct"
echo "dac_step_min_all_pct = $&dac_step_min_all_pct"
echo "icore_code0_ua = $&icore_code0_ua"
echo "icore_code127_ua = $&icore_code127_ua"
echo "icore_d015_ua = $&icore_d015_ua"
echo "bias_ma = $&bias_ma"
echo "bias_code127_ma = $&bias_code127_ma"

* ------------------------------------------------------------------------------
* Disabled
* ------------------------------------------------------------------------------
alter Ven dc = 0
op
let vbncore_off_mv = v(vbncore)*1e3
let vbndrv_off_mv = v(vbndrv)*1e3
let bias_off_ua = -i(Vdd)*1e6
echo "vbncore_off_mv = $&vbncore_off_mv"
echo "vbndrv_off_mv = $&vbndrv_off_mv"
echo "bias_off_ua = $&bias_off_ua"
destroy all

* ------------------------------------------------------------------------------
* Power-up at code 64, from a supply ramp
* ------------------------------------------------------------------------------
alter Ven dc = $vsup
alter Vsw6 dc = $vsup
alter Vsw5 dc = 0
alter Vsw4 dc = 0
alter Vsw3 dc = 0
alter Vsw2 dc = 0
alter Vsw1 dc = 0
alter Vsw0 dc = 0
tran 10p 60n 0 100p uic
* settling: last time outside 1 % of the final value
let ipr = -i(Vprd)
let ipc = -i(Vprc)
let outdrv = abs(ipr/ipr[length(ipr)-1] - 1) gt 0.01
let outcore = abs(ipc/ipc[length(ipc)-1] - 1) gt 0.01
let vbndrv_settle_ns = 1e9*vecmax(time*outdrv)
let vbncore_settle_ns = 1e9*vecmax(time*outcore)
echo "vbndrv_settle_ns = $&vbndrv_settle_ns"
echo "vbncore_settle_ns = $&vbncore_settle_ns"
.endc
