* ==============================================================================
* zardo_clkbuf.sp : behavioural CML buffer of the 8 GHz clock
* ==============================================================================
* For fast debug decks only. An ideal 3 mA tail steers between the two loads
* by the input. The output capacitors stand in for the clock pins it drives.

.subckt zardo_clkbuf inp inn outp outn vbn vdd vss

* steering
Boutn  outn vss  I = 1.5m*(1 + tanh((v(inp) - v(inn))/0.06))
Boutp  outp vss  I = 1.5m*(1 - tanh((v(inp) - v(inn))/0.06))

* loads
Rp     vdd  outp {117*rscale}
Rn     vdd  outn {117*rscale}
Cp     outp vss  {30f*cscale}
Cn     outn vss  {30f*cscale}

* bias line is not used
Rvbn   vbn  vss  1G

.ends zardo_clkbuf
