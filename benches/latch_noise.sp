latch noise and preamp gain
.include analog/preamp.spice
.include analog/latch.spice
.include analog/bias.spice
.include analog/comparator.spice

.param vcm=0.9

* supplies, bias on its own source so that vdd carries the comparator alone
vdd vdda 0 {vdd}
vddb vddb 0 {vdd}
xbias vddb 0 ibop ibpre bias
rbop ibop 0 20k

* AGND pin and integrator output, AC on vint
vagnd agnd 0 0.9
ragnd agnd vg 50
cagnd vg 0 1n
vint vsrc 0 0.9 ac 1
rint vsrc vint 50

* one evaluation at 20 ns with balanced inputs, rst held high so the output starts defined
vclk clksrc 0 pulse(0 {vdd} 20n 1n 1n 49n 100n)
rclk clksrc clk 50
ven ensrc 0 {vdd}
ren ensrc en 50
vrst rstsrc 0 {vdd}
rrst rstsrc rst 50

* band limit on, as in 1024-count mode
xcmp vint vg clk en rst cmp ibpre 0 0 vdda 0 comparator
ccmp cmp 0 20f

* input pair of the latch at the start of evaluation
* This copies the latch's tail switch (on) and input pair with their drains held at 0.2 V,
* the middle of the integration from ground to one pfet threshold. Keep it equal to analog/latch.spice.
vddr vddr 0 {vdd}
vpcm pcm 0 {vcm}
vpin pin pcm 0 ac 1
xrt rtail 0 vddr vddr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1 rdp pin rtail vddr sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xr2 rdn pcm rtail vddr sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
vdp rdp 0 0.2
vdn rdn 0 0.2
hp hp 0 vdp 1
hdiff idiff hp vdn -1

.options sparse

.control
set num_threads=1

* operating point with the latch precharged
op
let cm = (v(xcmp.outp) + v(xcmp.outn))/2
let supply = -i(vdd)*1e6
echo preamp_cm_v = $&cm
echo comparator_supply_ua = $&supply
set cm = $&cm

* preamp gain and bandwidth with the latch as its load
ac dec 50 1k 1g
let gain = mag(v(xcmp.outp) - v(xcmp.outn))
let gain0 = -1
let f3db = -1
meas ac gain0 find gain at=1k
let corner = gain0/sqrt(2)
meas ac f3db when gain=corner fall=1
let f3db_mhz = f3db/1e6
if gain0 > 0 and f3db > 0
  echo preamp_gain = $&gain0
  echo preamp_f3db_mhz = $&f3db_mhz
else
  echo preamp AC measurement failed
end

* integration time from the gated clock edge until the x nodes reach 0.4 V, about one pfet threshold
tran 10p 40n 0 20p
let xmid = (v(xcmp.xlat.xp) + v(xcmp.xlat.xn))/2
let half = -1
let tclk = -1
let tx = -1
meas tran half find v(vdda) at=1n
let half = half/2
meas tran tclk when v(xcmp.xlat.clkb)=$&half fall=1
meas tran tx when xmid=0.4 rise=1
let tint = -1
if tclk > 0 and tx > tclk
  let tint = tx - tclk
end
set tint = $&tint

* input pair density at the preamp output level, thermal region
alterparam vcm = $cm
reset
noise v(idiff) vpin dec 10 1meg 1g
setplot noise1
let density = -1
let density = inoise_spectrum[20]
let freq = frequency[20]
let tint = $tint

* Estimate the latch noise as the input pair density over the 1/(2 t_int) noise bandwidth of
* the integration, because ngspice devices are silent in transient and the latch is clocked.
if tint > 0 and density > 0
  let noise_uv = density*sqrt(1/(2*tint))*1e6
  let tint_ps = tint*1e12
  let density_nv = density*1e9
  echo latch noise is an estimate from .noise: $&density_nv nV/rtHz at $&freq Hz over 1/(2 t_int) with t_int = $&tint_ps ps
  echo latch_noise_uv = $&noise_uv
else
  echo latch noise estimate failed
end
.endc
.end
