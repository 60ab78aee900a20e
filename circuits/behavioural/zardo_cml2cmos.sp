* ==============================================================================
* zardo_cml2cmos.sp : behavioural CML to CMOS clock converter
* ==============================================================================
* For fast debug decks only. An ideal comparator on inp - inn with an RC
* output, about 10 ps edges.

.subckt zardo_cml2cmos inp inn out outb vdd vss

Bo     o    vss  V = v(vdd)*(0.5 + 0.5*tanh((v(inp) - v(inn))/0.02))
Bob    ob   vss  V = v(vdd)*(0.5 - 0.5*tanh((v(inp) - v(inn))/0.02))
Ro     o    out  1k
Rob    ob   outb 1k
Co     out  vss  {5f*cscale}
Cob    outb vss  {5f*cscale}

.ends zardo_cml2cmos
