* ==============================================================================
* zardo_bias.sp : behavioural core bias and swing DAC
* ==============================================================================
* For fast debug decks only. Ideal currents into diode-connected tail devices,
* so that a one-fin mirror carries about 20 uA from vbncore and
* 25 uA * (0.5 + swing/128) from vbndrv at the typical corner.

.subckt zardo_bias swing6 swing5 swing4 swing3 swing2 swing1 swing0 en vbncore vbndrv vdd vss

* enable and code
Bon    on   vss  V = 0.5 + 0.5*tanh((v(en) - v(vdd)/2)/0.03)
Bcode  code vss  V = (64*v(swing6) + 32*v(swing5) + 16*v(swing4) + 8*v(swing3)
+                    + 4*v(swing2) + 2*v(swing1) + v(swing0))/v(vdd)

* core bias
Bcore  vss  vbncore I = 92u*v(on)
Ncore  vbncore vbncore vss vss nmos_slvt l=20n nfin=4
Rcore  vbncore vss 1meg

* drive bias
Bdrv   vss  vbndrv  I = 56u*(0.5 + v(code)/128)*v(on)
Ndrv   vbndrv vbndrv vss vss nmos_slvt l=20n nfin=2
Rdrv   vbndrv vss 1meg

.ends zardo_bias
