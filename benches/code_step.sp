* dioptra-lc bank code step: plates of 15 cells turning off, then on again, with the tank running
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../circuits/vco_bank.spice

* tank at mid codes: frequency, peak differential amplitude and common mode from the whole bench's
* deck on the extracted core, the common mode at slow_cold once its bias has settled after 70 ns
.param vcm = {vdd < 1.71 ? 0.71 : vdd < 1.89 ? 1.05 : 1.39}
.param amp = {vdd < 1.71 ? 0.70 : vdd < 1.89 ? 0.77 : 0.84}
.param freq = {vdd < 1.71 ? 2.31e9 : vdd < 1.89 ? 2.414e9 : 2.52e9}

vsupply vdd 0 {vdd}
venable en_drive 0 {vdd}
renable en_drive en 1k

* tank drive
* The differential swing is stiff, as the running tank holds it over these times. The common
* mode is held through 47 ohm, what the core presents to both tank nodes together below 100 MHz
* (AC of the whole deck on the extracted core: 42 ohm at slow_cold, 53 ohm at fast_hot).
vcommon common 0 {vcm}
rcommon common centre 47
vhalfp tankp centre sin(0 {amp / 2} {freq})
vhalfn centre tankn sin(0 {amp / 2} {freq})

* code lines through 1 kohm: B = 31, then 16 at 20 ns, then 31 again at 1120 ns
vb4 b4_drive 0 {vdd}
vb3 b3_drive 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 1120n 0 1120.1n {vdd})
vb2 b2_drive 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 1120n 0 1120.1n {vdd})
vb1 b1_drive 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 1120n 0 1120.1n {vdd})
vb0 b0_drive 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 1120n 0 1120.1n {vdd})
rb4 b4_drive b4 1k
rb3 b3_drive b3 1k
rb2 b2_drive b2 1k
rb1 b1_drive b1 1k
rb0 b0_drive b0 1k

xbank tankp tankp tankp tankp tankp tankp tankp tankp tankn tankn tankn tankn tankn tankn tankn tankn
+ b4 b3 b2 b1 b0 en voff von vdd 0 vco_bank

* one switching cell of each bit
.save v(tankp) v(tankn) v(b0) v(voff) v(von)
.save v(xbank.xbit3_0.bottomp) v(xbank.xbit3_0.bottomn) v(xbank.xbit2_0.bottomp) v(xbank.xbit2_0.bottomn)
.save v(xbank.xbit1_0.bottomp) v(xbank.xbit1_0.bottomn) v(xbank.xbit0_0.bottomp) v(xbank.xbit0_0.bottomn)

.control
* at 40 ps the plates land within 2 mV of a run at 20 ps
tran 40p 1420n 0 40p
let vtank = v(tankp) - v(tankn)
let code = v(b0)
let voff = v(voff)
let von = v(von)
let plate3p = v(xbank.xbit3_0.bottomp)
let plate3n = v(xbank.xbit3_0.bottomn)
let plate2p = v(xbank.xbit2_0.bottomp)
let plate2n = v(xbank.xbit2_0.bottomn)
let plate1p = v(xbank.xbit1_0.bottomp)
let plate1n = v(xbank.xbit1_0.bottomn)
let plate0p = v(xbank.xbit0_0.bottomp)
let plate0n = v(xbank.xbit0_0.bottomn)
set wr_singlescale
set wr_vecnames
wrdata code_step.txt vtank code voff von plate3p plate3n plate2p plate2n plate1p plate1n plate0p plate0n
.endc
.end
