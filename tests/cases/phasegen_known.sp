* Phase generator analysis against known capacitors

* PRE, DIS and the kit's pair follow the counter from ideal sources through 10 kohm into
* 10 fF, so each edge reaches 50% 70 ps plus 79.48 ps after its CLK rise. A 20 ps source
* edge into that RC gives a 50% point tau ln(2 (tau/tr) (exp(tr/tau) - 1)) after it starts.
.param vdd=1.8

* Clock and reset as in the bench
vclk clk 0 pulse(0 {vdd} 1n 60p 60p 1.19n 2.5n)
vreset reset_b 0 pwl(0 0 5.2n 0 5.26n {vdd})

* Ideal counter outputs: PRE high in states 01, 11 and 10, DIS high in state 11
vpre_drive pre_drive 0 pulse(0 {vdd} 6.1n 20p 20p 7.48n 10n)
vdis_drive dis_drive 0 pulse(0 {vdd} 8.6n 20p 20p 2.48n 10n)
rpre pre_drive pre 10k
rdis dis_drive dis 10k
rkit_pre pre_drive kit_pre 10k
rkit_dis dis_drive kit_dis 10k

* Node capacitance, 10 fF on each output with its coupling capacitor
cpre pre 0 8f
cdis dis 0 10f
ckit_pre kit_pre 0 10f
ckit_dis kit_dis 0 9f

* Aggressors. One falls by VDD in 10 ps at 9.75 ns through 2 fF onto PRE, held high in
* state 11, and rises at 14.76 ns, where PRE is the output that moves. The other rises at
* 7.25 ns through 1 fF onto the kit's DIS, held low in state 01, and falls at 10 ns, where
* DIS moves. A ramp of tr into a node of tau = 100 ps peaks at VDD Cc / 10 fF times
* (tau / tr) (1 - exp(-tr / tau)) = 0.951626, so 19.03% of VDD on PRE and 9.52% on the
* kit's DIS.
vaggressor aggressor 0 pulse({vdd} 0 9.75n 10p 10p 5n 10n)
vkit_aggressor kit_aggressor 0 pulse(0 {vdd} 7.25n 10p 10p 2.74n 10n)
ccouple aggressor pre 2f
ckit_couple kit_aggressor kit_dis 1f

* Supplies. vpg charges 100 fF once every counter cycle and vkit charges 50 fF once every
* CLK period, each through a switch, and other switches empty them to ground. Each charge
* draws C VDD squared, so 81 fJ and 162 fJ per CLK period. The first emptying comes before
* the first charge, because the operating point leaves each capacitor at half of VDD.
vpg vdd_pg 0 {vdd}
vkit vdd_kit 0 {vdd}
.model switch sw(vt=0.9 vh=0.1 ron=1k roff=1e12)
vcharge charge 0 pulse(0 {vdd} 7n 20p 20p 1n 10n)
vempty empty 0 pulse(0 {vdd} 2n 20p 20p 1n 10n)
scharge vdd_pg stored charge 0 switch
sempty stored 0 empty 0 switch
cstored stored 0 100f
vkit_charge kit_charge 0 pulse(0 {vdd} 6.35n 20p 20p 0.8n 2.5n)
vkit_empty kit_empty 0 pulse(0 {vdd} 5.1n 20p 20p 0.8n 2.5n)
skit_charge vdd_kit kit_stored kit_charge 0 switch
skit_empty kit_stored 0 kit_empty 0 switch
ckit_stored kit_stored 0 50f

.control
set num_threads=1
tran 1p 37n 0 1p
let vdd = v(vdd_pg)
let supply_current = -i(vpg)
let kit_supply_current = -i(vkit)
set wr_vecnames
set wr_singlescale
wrdata waveforms.txt clk reset_b pre dis kit_pre kit_dis vdd supply_current kit_supply_current
quit
.endc

.end
