* ==============================================================================
* zardo_bias.sp : fixed core bias and swing DAC bias
* ==============================================================================
.subckt zardo_bias swing6 swing5 swing4 swing3 swing2 swing1 swing0 en vbncore vbndrv vdd vss

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
Nenp   enb   en     vdd  vdd  pmos_slvt l=20n nfin=2      $ static enable
Nenn   enb   en     vss  vss  nmos_slvt l=20n nfin=2

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
* Resistor from vdd into a subthreshold diode, 12 uA at tt, for the core bias.
* The current follows supply, temperature and rscale.
Nswr   ra    enb    vdd  vdd  pmos_slvt l=20n nfin=8      $ enable switch, small beside Rref
Rref   ra    nref   {44k*rscale}
Nref   nref  nref   vss  vss  nmos_slvt l=20n nfin=32     $ 0.4 uA/fin at Vgs 0.16 V (tt table), 0.53 V left on Rref
Noffr  nref  enb    vss  vss  nmos_slvt l=20n nfin=2      $ off state

* ------------------------------------------------------------------------------
* DAC unit gate
* ------------------------------------------------------------------------------
* Threshold-referenced loop: Nvt2 holds the gate-source voltage of Nvt1 across
* Rvt, and Npref carries that current. RCAL and VREF fix the swing current, so
* the DAC unit should not move, but the resistor reference above gave a unit
* 2.35 times larger at ff and 100 C than at ss and 0 C. Here the threshold
* rises at ss together with rscale, and Nvt1's drift cancels the rise of the
* DAC mirror with temperature, so the unit spans 1.68 over the corners and
* temperature ends and moves by 1.7% in a 5% supply step.
Npref  pref  pref   vdd  vdd  pmos_slvt l=20n nfin=47     $ 0.3 uA/fin at tt, the DAC legs copy it
Noffp  pref  en     vdd  vdd  pmos_slvt l=20n nfin=2      $ off state
Nvt1   tb    ta     vss  vss  nmos_slvt l=20n nfin=2      $ 4.2 uA/fin, Vgs 0.26 V at tt
Nvt2   pref  tb     ta   vss  nmos_slvt l=20n nfin=32     $ subthreshold, leaves Nvtp 0.17 V at ss, 0 C and 0.632 V
Rvt    ta    vss    {18.2k*rscale}                       $ 14 uA at tt
Nvtp   tb    pref   vdd  vdd  pmos_slvt l=20n nfin=24     $ about 0.6 of Npref's current
Rst    ra    tb     {1meg*rscale}                        $ start-up, 2 to 4% of Nvt1's current
Noffb  tb    enb    vss  vss  nmos_slvt l=20n nfin=2      $ off state

* ------------------------------------------------------------------------------
* Swing DAC, I = Iunit * (70 + code)
* ------------------------------------------------------------------------------
* Each leg is a PMOS source of 2^k unit fins with a switch of 2^k fins, so
* every leg is an exact copy of the unit. With the fixed leg of 70 units the
* working codes sit near 20 at ff, 58 at tt and 103 at ss, and 14 to 116 over
* the drift points. The rvt output pairs leave the tails less drain voltage
* than the slvt ones did, and with 60 units the slow corner needed code 126
* at 0.632 V. The legs all end on zdrv, which the follower below holds near 0.3 V,
* so the leg currents do not move with code.
* A 1-fin pull-up holds an idle leg at vdd. A floating leg node stops the
* operating point from converging.
Nsrcf  legf  pref   vdd  vdd  pmos_slvt l=20n nfin=70     $ 0.39 uA/fin at Vgs 0.16 V (tt table)
Nswf   legf  en     zdrv vss  nmos_slvt l=20n nfin=70     $ triode, 3 mV drop
Nsrc6  leg6  pref   vdd  vdd  pmos_slvt l=20n nfin=64
Nsw6   leg6  swing6 zdrv vss  nmos_slvt l=20n nfin=64
Nidl6  leg6  swing6 vdd  vdd  pmos_slvt l=20n nfin=1      $ idle pull-up
Nsrc5  leg5  pref   vdd  vdd  pmos_slvt l=20n nfin=32
Nsw5   leg5  swing5 zdrv vss  nmos_slvt l=20n nfin=32
Nidl5  leg5  swing5 vdd  vdd  pmos_slvt l=20n nfin=1
Nsrc4  leg4  pref   vdd  vdd  pmos_slvt l=20n nfin=16
Nsw4   leg4  swing4 zdrv vss  nmos_slvt l=20n nfin=16
Nidl4  leg4  swing4 vdd  vdd  pmos_slvt l=20n nfin=1
Nsrc3  leg3  pref   vdd  vdd  pmos_slvt l=20n nfin=8
Nsw3   leg3  swing3 zdrv vss  nmos_slvt l=20n nfin=8
Nidl3  leg3  swing3 vdd  vdd  pmos_slvt l=20n nfin=1
Nsrc2  leg2  pref   vdd  vdd  pmos_slvt l=20n nfin=4
Nsw2   leg2  swing2 zdrv vss  nmos_slvt l=20n nfin=4
Nidl2  leg2  swing2 vdd  vdd  pmos_slvt l=20n nfin=1
Nsrc1  leg1  pref   vdd  vdd  pmos_slvt l=20n nfin=2
Nsw1   leg1  swing1 zdrv vss  nmos_slvt l=20n nfin=2
Nidl1  leg1  swing1 vdd  vdd  pmos_slvt l=20n nfin=1
Nsrc0  leg0  pref   vdd  vdd  pmos_slvt l=20n nfin=1
Nsw0   leg0  swing0 zdrv vss  nmos_slvt l=20n nfin=1
Nidl0  leg0  swing0 vdd  vdd  pmos_slvt l=20n nfin=1

* ------------------------------------------------------------------------------
* Drive diode
* ------------------------------------------------------------------------------
* A plain diode would need vbndrv up to 0.65 V at code 127 with its feed
* above it. A flipped follower instead holds the diode drain at about 0.3 V,
* the drain voltage of the driver tails, and the DAC feeds that node.
Ndrv   zdrv  vbndrv vss  vss  nmos_slvt l=20n nfin=8      $ a fifth of a tail unit, 6.25 uA/fin at code 64, Vgs 0.29 V (tt table)
Nfol   vbndrv vbncore zdrv vss nmos_slvt l=20n nfin=4     $ zdrv = vbncore - 0.16 V at 0.3 uA/fin (tt table)
Nfolb  vbndrv pref  vdd  vdd  pmos_slvt l=20n nfin=4      $ 1.6 uA (tt table), small beside the DAC
Rbleed vbndrv vss   {10meg*rscale}                       $ DC path for a node of output conductances only
Cdrv   vbndrv vss   {100f*cscale}                        $ dominant pole of the follower loop
Noffd  vbndrv enb   vss  vss  nmos_slvt l=20n nfin=4      $ off state
Noffz  zdrv  enb    vss  vss  nmos_slvt l=20n nfin=1      $ off state

* Start-up. The follower bias alone takes about 20 ns to charge vbndrv from
* zero. While vbndrv is low the diode sinks nothing and zdrv rises past the
* 0.45 V threshold of this skewed inverter, which then pulls vbndrv up. In
* operation zdrv stays near 0.3 V and the pull-up is off.
Nkckp  kick  zdrv   vdd  vdd  pmos_slvt l=20n nfin=4      $ 4:1 on an rvt nmos, threshold 0.46 V (tt table)
Nkckn  kick  zdrv   vss  vss  nmos_rvt  l=20n nfin=1
Nkick  vbndrv kick  vdd  vdd  pmos_slvt l=20n nfin=2      $ off in operation

* ------------------------------------------------------------------------------
* Core diode
* ------------------------------------------------------------------------------
Nmc    pc    nref   vss  vss  nmos_slvt l=20n nfin=32     $ copies Nref
Npc    pc    pc     vdd  vdd  pmos_slvt l=20n nfin=2      $ 7 uA/fin at Vgs 0.33 V (tt table)
Noffq  pc    en     vdd  vdd  pmos_slvt l=20n nfin=1      $ off state
Npcore vbncore pc   vdd  vdd  pmos_slvt l=20n nfin=16    $ 8 x 12 uA
Ncore  vbncore vbncore vss vss nmos_slvt l=20n nfin=4     $ 24 uA/fin at Vgs 0.48 V (tt table), 20 in a tail with its drain at 0.2 V
Noffc  vbncore enb  vss  vss  nmos_slvt l=20n nfin=4      $ off state
Ccore  vbncore vss  {100f*cscale}                         $ 2 mV of clock kickback, 2 ns start

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cwenb  enb   vss {0.15f*wire*cscale}
Cwra   ra    vss {0.15f*wire*cscale}
Cwnref nref  vss {0.15f*wire*cscale}
Cwpref pref  vss {0.15f*wire*cscale}
Cwta   ta    vss {0.15f*wire*cscale}
Cwtb   tb    vss {0.15f*wire*cscale}
Cwlegf legf  vss {0.15f*wire*cscale}
Cwleg6 leg6  vss {0.15f*wire*cscale}
Cwleg5 leg5  vss {0.15f*wire*cscale}
Cwleg4 leg4  vss {0.15f*wire*cscale}
Cwleg3 leg3  vss {0.15f*wire*cscale}
Cwleg2 leg2  vss {0.15f*wire*cscale}
Cwleg1 leg1  vss {0.15f*wire*cscale}
Cwleg0 leg0  vss {0.15f*wire*cscale}
Cwzdrv zdrv  vss {0.15f*wire*cscale}
Cwpc   pc    vss {0.15f*wire*cscale}
Cwkick kick  vss {0.15f*wire*cscale}
.ends zardo_bias
