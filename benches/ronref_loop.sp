ronref loop gain at the amplifier output, Tian's double injection
* vbreak (0 V, inside the cell) sits between the amplifier output and vgh;
* run 1 drives it with 1 V ac, run 2 injects 1 A ac into vgh
* xfollow's source stays on vgh, so below ~0.3 MHz the slow loop also closes through it and
* the return ratio here flattens near 25 dB; pm_deg is the margin of the pull-up's loop

vsupply vdd 0 {vdd}
xdut vdd vgh 0 ronref
iinject 0 vgh dc 0 ac 0

.control
* operating point by a 10 us supply ramp, as the part powers up
optran 0 0 0 10n 30u 10u

alter @v.xdut.vbreak[acmag] = 1
alter @iinject[acmag] = 0
ac dec 40 1 1g
let voltageratio = -v(xdut.drive)/v(vgh)

alter @v.xdut.vbreak[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 1 1g
let currentthrough = i(v.xdut.vbreak)
let currentratio = -currentthrough/(currentthrough + 1)

* return ratio from the two injections
let loopgain = (ac1.voltageratio*currentratio - 1)/(ac1.voltageratio + currentratio + 2)
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)

meas ac ugf when gain_db=0 fall=1
meas ac phase_ugf find phase_deg at=ugf
let dc_gain = gain_db[0]
let dc_phase = phase_deg[0]

* a loop that is positive at dc has no margin
if abs(dc_phase) < 90
  let pm = 180 + phase_ugf
else
  let pm = -abs(dc_phase)
end
echo "pm_deg = $&pm"
echo "ugf_hz = $&ugf"
echo "dc_gain_db = $&dc_gain"
.endc
.end
