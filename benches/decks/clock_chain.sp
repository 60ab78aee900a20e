* clock_chain: bench clock to the 4 and 2 GHz CMOS clocks, from rst_n
* ==============================================================================
* clock_chain.sp : clock buffer, dividers and converters from reset
* ==============================================================================
* The run starts from a supply ramp (uic) rather than an operating point. On
* the OSDI models the operating point of this deck can end in NaN.

.param swingcode = 64
.options chgtol=1e-18

* ------------------------------------------------------------------------------
* Supply, one source a block for its current
* ------------------------------------------------------------------------------
Vdd    vdd    0  DC {vdd} PWL(0 0 0.5n {vdd})
Vibias vdd vddbias  0
Vick   vdd vddck    0
Vid8   vdd vddd8    0
Vid4   vdd vddd4    0
Vic4   vdd vddc4    0
Vic2   vdd vddc2    0

* ------------------------------------------------------------------------------
* Bias, enabled from power-up
* ------------------------------------------------------------------------------
Vsw6   swing6 0  {vdd*(floor(swingcode/64)-2*floor(swingcode/128))}
Vsw5   swing5 0  {vdd*(floor(swingcode/32)-2*floor(swingcode/64))}
Vsw4   swing4 0  {vdd*(floor(swingcode/16)-2*floor(swingcode/32))}
Vsw3   swing3 0  {vdd*(floor(swingcode/8)-2*floor(swingcode/16))}
Vsw2   swing2 0  {vdd*(floor(swingcode/4)-2*floor(swingcode/8))}
Vsw1   swing1 0  {vdd*(floor(swingcode/2)-2*floor(swingcode/4))}
Vsw0   swing0 0  {vdd*(floor(swingcode)-2*floor(swingcode/2))}
xbias  swing6 swing5 swing4 swing3 swing2 swing1 swing0 vdd vbncore vbndrv vddbias 0 zardo_bias
Cwcore vbncore 0 {2f*wire*cscale}
Cwdrv  vbndrv  0 {2f*wire*cscale}
Ndrvld ddrv vbndrv 0 0 nmos_slvt l=20n nfin=1000
Vddrv  ddrv 0 0.3

* ------------------------------------------------------------------------------
* Bench clock, 8 GHz, 50 ohm, 15 ps edges
* ------------------------------------------------------------------------------
Vckp   ckinp0 0 PULSE({vdd-0.3} {vdd} 0 15p 15p 47.5p 125p)
Vckn   ckinn0 0 PULSE({vdd} {vdd-0.3} 0 15p 15p 47.5p 125p)
Rckp   ckinp0 ckinp 50
Rckn   ckinn0 ckinn 50

* ------------------------------------------------------------------------------
* rst_n, low for 2 ns, released through two inverters
* ------------------------------------------------------------------------------
Vrst   rst0 0 PWL(0 0 2n 0 2.02n {vdd})
Nrs1p  rst1 rst0 vdd vdd pmos_slvt l=20n nfin=2
Nrs1n  rst1 rst0 0   0   nmos_slvt l=20n nfin=2
Nrs2p  rstb rst1 vdd vdd pmos_slvt l=20n nfin=2
Nrs2n  rstb rst1 0   0   nmos_slvt l=20n nfin=2
Cwrst  rstb 0 {1f*wire*cscale}

* ------------------------------------------------------------------------------
* Clock chain
* ------------------------------------------------------------------------------
xclkbuf ckinp ckinn ck8p ck8n vbncore vddck 0 zardo_clkbuf
xdiv8   ck8p ck8n rstb ck4p ck4n vbncore vddd8 0 zardo_div2 itail=1m
xdiv4   ck4p ck4n rstb ck2p ck2n vbncore vddd4 0 zardo_div2 itail=0.5m
xc2c4   ck4p ck4n ck4 ck4b vddc4 0 zardo_cml2cmos
xc2c2   ck2p ck2n ck2g ck2b vddc2 0 zardo_cml2cmos

Cw8p   ck8p 0 {5f*wire*cscale}
Cw8n   ck8n 0 {5f*wire*cscale}
Cw4p   ck4p 0 {1f*wire*cscale}
Cw4n   ck4n 0 {1f*wire*cscale}
Cw2p   ck2p 0 {1f*wire*cscale}
Cw2n   ck2n 0 {1f*wire*cscale}
Cw4    ck4  0 {1f*wire*cscale}
Cw4b   ck4b 0 {1f*wire*cscale}
Cw2g   ck2g 0 {1f*wire*cscale}
Cw2b   ck2b 0 {1f*wire*cscale}

* ------------------------------------------------------------------------------
* Loads: latches and muxes on the 8 GHz spine, with static data
* ------------------------------------------------------------------------------
Vdhi   dhi 0 {vdd}
Vdlo   dlo 0 {vdd-0.3}
xla    dhi dlo ck8n ck8p la1 la2 vbncore vdd 0 zardo_latch_cml
xlb    dhi dlo ck8n ck8p lb1 lb2 vbncore vdd 0 zardo_latch_cml
xlc    dhi dlo ck8p ck8n lc1 lc2 vbncore vdd 0 zardo_latch_cml
xld    dhi dlo ck8n ck8p ld1 ld2 vbncore vdd 0 zardo_latch_cml
xle    dhi dlo ck8p ck8n le1 le2 vbncore vdd 0 zardo_latch_cml
xlf    dhi dlo ck8n ck8p lf1 lf2 vbncore vdd 0 zardo_latch_cml
xlg    dhi dlo ck8p ck8n lg1 lg2 vbncore vdd 0 zardo_latch_cml
xmpre  dhi dlo dlo dhi ck8p ck8n mp1 mp2 vbncore vdd 0 zardo_mux_cml ipd=0.8m
xmmain dhi dlo dlo dhi ck8p ck8n mm1 mm2 vbncore vdd 0 zardo_mux_cml ipd=1.9m
xmpost dhi dlo dlo dhi ck8p ck8n mq1 mq2 vbncore vdd 0 zardo_mux_cml ipd=1.2m

* ------------------------------------------------------------------------------
* Loads: CMOS tree and the eight flip-flop clock pins
* ------------------------------------------------------------------------------
Vdz    dz 0 0
xtreea dz dz ck2b ck2g ta1 ta2 vdd 0 zardo_mux2_cmos
xtreeb dz dz ck2b ck2g tb1 tb2 vdd 0 zardo_mux2_cmos
xtreec dz dz ck2b ck2g tc1 tc2 vdd 0 zardo_mux2_cmos
xtreed dz dz ck2b ck2g td1 td2 vdd 0 zardo_mux2_cmos
xtreee dz dz ck4b ck4  te1 te2 vdd 0 zardo_mux2_cmos
xtreeo dz dz ck4b ck4  to1 to2 vdd 0 zardo_mux2_cmos
Cffck  ck2g 0 {4f*cscale}

.control
tran 0.5p 14n 0 0.5p uic
let th = v(vdd)[length(time)-1]/2
set th = "$&th"

* ------------------------------------------------------------------------------
* Reset release and first edge
* ------------------------------------------------------------------------------
meas tran trst WHEN v(rstb)=$th RISE=1
meas tran tfirst WHEN v(ck2g)=$th RISE=1 TD=$&trst
let tquiet = trst - 0.5e-9
meas tran ck2g_reset_max MAX v(ck2g) from=$&tquiet to=$&trst
let div_first_edge_ns = tfirst*1e9
let div_first_edge_delay_ns = (tfirst - trst)*1e9
let rstb_rise_ns = trst*1e9
let ck2g_reset_v = ck2g_reset_max

* ------------------------------------------------------------------------------
* Frequency and duty after 6 ns, over whole periods
* ------------------------------------------------------------------------------
meas tran r2a WHEN v(ck2g)=$th RISE=1 TD=6n
meas tran f2a WHEN v(ck2g)=$th FALL=1 TD=$&r2a
meas tran r2b WHEN v(ck2g)=$th RISE=1 TD=$&f2a
meas tran f2b WHEN v(ck2g)=$th FALL=1 TD=$&r2b
meas tran r2c WHEN v(ck2g)=$th RISE=1 TD=$&f2b
meas tran f2c WHEN v(ck2g)=$th FALL=1 TD=$&r2c
meas tran r2d WHEN v(ck2g)=$th RISE=1 TD=$&f2c
meas tran f2d WHEN v(ck2g)=$th FALL=1 TD=$&r2d
meas tran r2e WHEN v(ck2g)=$th RISE=1 TD=$&f2d
let ck2g_freq_ghz = 4/(r2e - r2a)/1e9
let ck2g_duty_pct = 100*((f2a-r2a)+(f2b-r2b)+(f2c-r2c)+(f2d-r2d))/(r2e-r2a)

meas tran r4a WHEN v(ck4)=$th RISE=1 TD=6n
meas tran f4a WHEN v(ck4)=$th FALL=1 TD=$&r4a
meas tran r4b WHEN v(ck4)=$th RISE=1 TD=$&f4a
meas tran f4b WHEN v(ck4)=$th FALL=1 TD=$&r4b
meas tran r4c WHEN v(ck4)=$th RISE=1 TD=$&f4b
meas tran f4c WHEN v(ck4)=$th FALL=1 TD=$&r4c
meas tran r4d WHEN v(ck4)=$th RISE=1 TD=$&f4c
meas tran f4d WHEN v(ck4)=$th FALL=1 TD=$&r4d
meas tran r4e WHEN v(ck4)=$th RISE=1 TD=$&f4d
let ck4g_freq_ghz = 4/(r4e - r4a)/1e9
let ck4g_duty_pct = 100*((f4a-r4a)+(f4b-r4b)+(f4c-r4c)+(f4d-r4d))/(r4e-r4a)

* complements, as the tree sees them
meas tran rba WHEN v(ck2b)=$th RISE=1 TD=6n
meas tran fba WHEN v(ck2b)=$th FALL=1 TD=$&rba
meas tran rbb WHEN v(ck2b)=$th RISE=1 TD=$&fba
let ck2b_duty_pct = 100*(fba-rba)/(rbb-rba)
meas tran rca WHEN v(ck4b)=$th RISE=1 TD=6n
meas tran fca WHEN v(ck4b)=$th FALL=1 TD=$&rca
meas tran rcb WHEN v(ck4b)=$th RISE=1 TD=$&fca
let ck4b_duty_pct = 100*(fca-rca)/(rcb-rca)

* ------------------------------------------------------------------------------
* Levels, over the same periods
* ------------------------------------------------------------------------------
meas tran c8pmax MAX v(ck8p) from=$&r2a to=$&r2e
meas tran c8pmin MIN v(ck8p) from=$&r2a to=$&r2e
meas tran c8nmax MAX v(ck8n) from=$&r2a to=$&r2e
meas tran c8nmin MIN v(ck8n) from=$&r2a to=$&r2e
let clkbuf_swing_mv = 1e3*(c8pmax-c8pmin)
if (c8nmax-c8nmin) < (c8pmax-c8pmin)
  let clkbuf_swing_mv = 1e3*(c8nmax-c8nmin)
end
let clkbuf_high_mv = 1e3*c8pmax
meas tran c4pmax MAX v(ck4p) from=$&r2a to=$&r2e
meas tran c4pmin MIN v(ck4p) from=$&r2a to=$&r2e
meas tran c2pmax MAX v(ck2p) from=$&r2a to=$&r2e
meas tran c2pmin MIN v(ck2p) from=$&r2a to=$&r2e
let div8_swing_mv = 1e3*(c4pmax-c4pmin)
let div4_swing_mv = 1e3*(c2pmax-c2pmin)
meas tran tailck MIN v(xclkbuf.tail) from=$&r2a to=$&r2e
meas tran taild8 MIN v(xdiv8.ts) from=$&r2a to=$&r2e
meas tran taild4 MIN v(xdiv4.ts) from=$&r2a to=$&r2e
let clkbuf_tail_mv = 1e3*tailck
let div8_tail_mv = 1e3*taild8
let div4_tail_mv = 1e3*taild4
meas tran corehi MAX v(vbncore) from=$&r2a to=$&r2e
meas tran corelo MIN v(vbncore) from=$&r2a to=$&r2e
let vbncore_ripple_mv = 1e3*(corehi-corelo)

* ------------------------------------------------------------------------------
* Currents, over the same periods
* ------------------------------------------------------------------------------
meas tran ick AVG i(Vick) from=$&r2a to=$&r2e
meas tran id8 AVG i(Vid8) from=$&r2a to=$&r2e
meas tran id4 AVG i(Vid4) from=$&r2a to=$&r2e
meas tran ic4 AVG i(Vic4) from=$&r2a to=$&r2e
meas tran ic2 AVG i(Vic2) from=$&r2a to=$&r2e
meas tran ibs AVG i(Vibias) from=$&r2a to=$&r2e
let clkbuf_ma = ick*1e3
let div8_ma = id8*1e3
let div4_ma = id4*1e3
let c2c4_ma = ic4*1e3
let c2c2_ma = ic2*1e3
let bias_ma = ibs*1e3
let chain_ma = clkbuf_ma + div8_ma + div4_ma + c2c4_ma + c2c2_ma

echo "ck2g_freq_ghz = $&ck2g_freq_ghz"
echo "ck2g_duty_pct = $&ck2g_duty_pct"
echo "ck2b_duty_pct = $&ck2b_duty_pct"
echo "ck4g_freq_ghz = $&ck4g_freq_ghz"
echo "ck4g_duty_pct = $&ck4g_duty_pct"
echo "ck4b_duty_pct = $&ck4b_duty_pct"
echo "clkbuf_swing_mv = $&clkbuf_swing_mv"
echo "clkbuf_high_mv = $&clkbuf_high_mv"
echo "div8_swing_mv = $&div8_swing_mv"
echo "div4_swing_mv = $&div4_swing_mv"
echo "clkbuf_tail_mv = $&clkbuf_tail_mv"
echo "div8_tail_mv = $&div8_tail_mv"
echo "div4_tail_mv = $&div4_tail_mv"
echo "vbncore_ripple_mv = $&vbncore_ripple_mv"
echo "clkbuf_ma = $&clkbuf_ma"
echo "div8_ma = $&div8_ma"
echo "div4_ma = $&div4_ma"
echo "c2c4_ma = $&c2c4_ma"
echo "c2c2_ma = $&c2c2_ma"
echo "bias_ma = $&bias_ma"
echo "chain_ma = $&chain_ma"
echo "rstb_rise_ns = $&rstb_rise_ns"
echo "div_first_edge_ns = $&div_first_edge_ns"
echo "div_first_edge_delay_ns = $&div_first_edge_delay_ns"
echo "ck2g_reset_v = $&ck2g_reset_v"
.endc
