* supplies, the divider on its own
vsupply vdd 0 {vdd}
vdivider vddd 0 {vdd}

* 200 uA reference with its source's output resistance, drawn from the macro's supply through vreference
vreference vdd refsupply 0
iref refsupply iref 200u
rref refsupply iref 1meg

* enable and codes through the drivers' output resistance
venable en_drive 0 dc {vdd * enable} pwl(0 {vdd * enable} 1 {vdd * enable})
vb4 b4_drive 0 {vdd * (floor(bank / 16) - 2 * floor(bank / 32))}
vb3 b3_drive 0 {vdd * (floor(bank / 8) - 2 * floor(bank / 16))}
vb2 b2_drive 0 {vdd * (floor(bank / 4) - 2 * floor(bank / 8))}
vb1 b1_drive 0 {vdd * (floor(bank / 2) - 2 * floor(bank / 4))}
vb0 b0_drive 0 {vdd * (bank - 2 * floor(bank / 2))}
vt3 t3_drive 0 {vdd * (floor(tail / 8) - 2 * floor(tail / 16))}
vt2 t2_drive 0 {vdd * (floor(tail / 4) - 2 * floor(tail / 8))}
vt1 t1_drive 0 {vdd * (floor(tail / 2) - 2 * floor(tail / 4))}
vt0 t0_drive 0 {vdd * (tail - 2 * floor(tail / 2))}
renable en_drive en 1k
rb4 b4_drive b4 1k
rb3 b3_drive b3 1k
rb2 b2_drive b2 1k
rb1 b1_drive b1 1k
rb0 b0_drive b0 1k
rt3 t3_drive t3 1k
rt2 t2_drive t2 1k
rt1 t1_drive t1 1k
rt0 t0_drive t0 1k

* loop filter
vtune tune_drive 0 {tune}
rtune tune_drive vtune 1k
ctune vtune 0 10p

* divider input stages on the outputs
xdividerp outp ndivp vddd 0 divider_load
xdividern outn ndivn vddd 0 divider_load
