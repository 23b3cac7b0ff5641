latch decision time for 1 mV from the preamplifier's output impedance
.include analog/latch.spice

* The preamplifier at tt, extracted, seen from its outputs: 34.4 kohm differential (17.2 kohm a side)
* and a band limit of 3.21 MHz, which is 2.9 pF a side with its parasitics (about 2.0 pF of it drawn MIM).
* Its output common mode is 0.956 V at tt, 0.675 V at ss_cold and 1.21 V at ff_hot.
.param rside=17.2k cside=2.9p
.param vcm={vdd < 1.7 ? 0.675 : vdd > 1.9 ? 1.21 : 0.956}
.param vid_mv=1

vdd vdda 0 {vdd}

* a differential step of vid_mv at 50 ns, through the source impedance, settled (12 time constants)
* by the clock edge at 650 ns
vinp inps 0 pwl(0 {vcm} 50n {vcm} 51n {vcm+vid_mv*0.5e-3})
vinn inns 0 pwl(0 {vcm} 50n {vcm} 51n {vcm-vid_mv*0.5e-3})
rinp inps inp {rside}
rinn inns inn {rside}
cinp inp 0 {cside}
cinn inn 0 {cside}

* clock, enable and reset as from the controller, each through 50 ohm; rst high for the first 40 ns
* holds the set-reset latch at q = 0, and the clock low holds the StrongARM in precharge
vclk clksrc 0 pulse(0 {vdd} 650n 1n 1n 49n 100n)
rclk clksrc clk 50
ven ensrc 0 {vdd}
ren ensrc en 50
vrst rstsrc 0 pwl(0 {vdd} 40n {vdd} 41n 0)
rrst rstsrc rst 50

xlat inp inn clk en rst q vdda 0 latch
cq q 0 20f

.ic v(q)=0
.options reltol=1e-4

.control
set num_threads=1
option method=gear
save clk q vdda inp inn
let decision = -1
let wrong = 0

* the opposite input must leave q low
alterparam vid_mv = -1
reset
tran 20p 700n 0 20p
let half = -1
let qmax = -1
meas tran half find v(vdda) at=10n
let half = half/2
meas tran qmax max v(q) from=640n to=699n
if qmax > half
  echo the latch decided high for -1 mV
  let wrong = 1
end

* decision time for +1 mV: clock edge to q crossing half supply
alterparam vid_mv = 1
reset
tran 20p 700n 0 20p
let tclk = -1
let tq = -1
meas tran half find v(vdda) at=10n
let half = half/2
meas tran tclk when v(clk)=$&half rise=1 from=600n
meas tran tq when v(q)=$&half rise=1 from=600n
let vdiff = v(inp) - v(inn)
let vid = -1
meas tran vid find vdiff at=649n
let vdiff_mv = vid*1e3
echo input at the edge, mV: $&vdiff_mv
if tq > tclk and tclk > 0
  let decision = (tq - tclk)*1e9
end
if wrong > 0
  echo a wrong decision at -1 mV is printed as 1000 ns
  let decision = 1000
end
echo decision_ns = $&decision
.endc
.end
