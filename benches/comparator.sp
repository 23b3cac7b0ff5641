comparator resolve time
.include analog/preamp.spice
.include analog/latch.spice
.include analog/bias.spice
.include analog/comparator.spice

.param phase=0 vstart_mv=-100

* supply and bias, op-amp branch loaded by a resistor
vdd vdda 0 {vdd}
xbias vdda 0 ibop ibpre bias
rbop ibop 0 20k

* AGND pin
vagnd agnd 0 0.9
ragnd agnd vg 50
cagnd vg 0 1n

* integrator output, held well past the threshold, then stepped to 0.5 mV over it at 1 us
vint vsrc 0 pwl(0 {0.9+vstart_mv*1e-3} 1u {0.9+vstart_mv*1e-3} 1.001u 0.9005)
rint vsrc vint 50

* 10 MHz clock with its first edge at phase, enable and reset as from the controller
vclk clksrc 0 pulse(0 {vdd} {phase*1e-9} 1n 1n 49n 100n)
rclk clksrc clk 50
ven ensrc 0 pwl(0 0 300n 0 301n {vdd})
ren ensrc en 50
vrst rstsrc 0 pwl(0 {vdd} 250n {vdd} 251n 0)
rrst rstsrc rst 50

* comparator with the controller input as its load, band limit in as in the 1024-count run-down
vref phi_ref 0 {vdd}
xcmp vint vg clk en rst cmp ibpre 0 phi_ref vdda 0 comparator
ccmp cmp 0 20f

* Tighten reltol because the latch must resolve a few hundred uV on nodes near 1 V, which
* the default of 1e-3 blurs, and cap the step so that no edge of the latch is skipped.
.options reltol=1e-4

.control
set num_threads=1
option method=gear
save cmp vdda
foreach start -100 -0.5
  alterparam vstart_mv = $start

  * bisect over sampling edges 0 to 295 ns after the step on the 5 ns grid
  * A late edge is correct whenever any earlier edge was, because the set-reset latch holds,
  * so "cmp high after edge k" is monotonic in k and bisection finds the first correct edge.
  set lo = -1
  set hi = 60
  set resolve = -1
  repeat 6
    if $hi - $lo > 1
      let mid = floor(($lo + $hi)/2)
      set mid = $&mid
      let ph = 5*mid - 100*floor(mid/20)
      alterparam phase = $&ph
      reset
      let tedge = 1000e-9 + 5e-9*mid
      let tstop = tedge + 45e-9
      let tlate = tstop - 1e-9
      tran 1n $&tstop 0 0.5n
      let half = -1
      let before = -1
      let after = -1
      meas tran half find v(vdda) at=10n
      let half = half/2
      meas tran before find v(cmp) at=999n
      * Read the output a nanosecond before the stop, because the last time point can fall
      * short of tstop and a find there then finds nothing.
      meas tran after find v(cmp) at=$&tlate
      if before > half
        echo false crossing before the step with the edge at $mid x 5 ns
      end
      if after > half and before < half and before > -0.5
        let cross = -1
        meas tran cross when v(cmp)=$&half rise=1 from=1000n
        if cross > 0
          let nsec = (cross - 1000.5e-9)*1e9
          set resolve = $&nsec
          set hi = $mid
        else
          set lo = $mid
        end
      else
        set lo = $mid
      end
    end
  end

  * report, with the next grid step as a lower bound when no edge decided correctly
  if $hi > 59
    echo no correct decision within 295 ns of the step, 300 is printed as a lower bound
    set resolve = 300
  end
  if $start = -100
    echo resolve_ns = $resolve
  else
    echo resolve_small_step_ns = $resolve
  end
end
.endc
.end
