* ring bench: one pulse injected into the ring line, 64 cycles with one pulse of steady width

.include ring_lock.inc

* RING_EN rises at 12 ns, past the minimum low time after the supply ramp, so that a pulse made at
* power-up has died at stage 1. Four periods follow with no TRIG edge. TRIG rises at 32 ns and
* again 12.5 ns later, half a ring period from the returning pulse.
VDD VDD 0 PWL(0 0 0.5n {vdd})
VHALF HALF 0 {vdd/2}
VEN RING_EN 0 PWL(0 0 12n 0 12.03n {vdd})
VTRIG TRIG 0 PWL(0 0 32n 0 32.03n {vdd} 34.5n {vdd} 34.53n 0 44.5n 0 44.53n {vdd} 47n {vdd} 47.03n 0)

XR TRIG RING_EN VCN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31 TAP32 VDD 0 ring_line

* tap loads
CT1 TAP1 0 5f
CT2 TAP2 0 5f
CT3 TAP3 0 5f
CT4 TAP4 0 5f
CT5 TAP5 0 5f
CT6 TAP6 0 5f
CT7 TAP7 0 5f
CT8 TAP8 0 5f
CT9 TAP9 0 5f
CT10 TAP10 0 5f
CT11 TAP11 0 5f
CT12 TAP12 0 5f
CT13 TAP13 0 5f
CT14 TAP14 0 5f
CT15 TAP15 0 5f
CT16 TAP16 0 5f
CT17 TAP17 0 5f
CT18 TAP18 0 5f
CT19 TAP19 0 5f
CT20 TAP20 0 5f
CT21 TAP21 0 5f
CT22 TAP22 0 5f
CT23 TAP23 0 5f
CT24 TAP24 0 5f
CT25 TAP25 0 5f
CT26 TAP26 0 5f
CT27 TAP27 0 5f
CT28 TAP28 0 5f
CT29 TAP29 0 5f
CT30 TAP30 0 5f
CT31 TAP31 0 5f
CT32 TAP32 0 5f

* Newton tolerance: the step is held by its cap, and looser than the default it gave the same
* figures as the default for a third less CPU (run report Ring and restart benches on SKY130)
.options reltol=5e-3

.control
set num_threads=1
option klu
save half vcn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32
let run_end = 420n
let wanted = 64

* power-up, idle window and the first two passes
stop when time > 44n
tran 10p $&run_end 0 30p
let broken = time[length(time) - 1] lt 44n
let level = v(half)[0]
let n = length(time)
let later = time[1,n-1]

* tap pulses while RING_EN is low, and after it rises with no TRIG edge
let powerup_pulses = 0
let idle_pulses = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
  let hi = v(tap$k) gt level
  let rises = pos(hi[1,n-1] - hi[0,n-2])
  let powerup_pulses = powerup_pulses + mean(rises * (later gt 0.5n) * (later le 12n)) * (n - 1)
  let idle_pulses = idle_pulses + mean(rises * (later gt 12n) * (later le 32n)) * (n - 1)
end
print powerup_pulses idle_pulses

* first two passes at tap 1
let hi = v(tap1) gt level
let after = later gt 32n
let passes = mean(pos(hi[1,n-1] - hi[0,n-2]) * after) * (n - 1)
let ends = mean(pos(hi[0,n-2] - hi[1,n-1]) * after) * (n - 1)
let good_cycles = 0
if passes > 1.5 and ends > 0.5 and not broken
  meas tran r1 when v(tap1)=$&level rise=1 td=32n
  meas tran f1 when v(tap1)=$&level fall=1 td=32n
  meas tran r2 when v(tap1)=$&level rise=2 td=32n
  let period = r2 - r1
  let first_width = f1 - r1
  let first_width_ps = first_width * 1e12
  let width_change_pct = 0
  let last_finish = r1 + (wanted + 0.5) * period
  print first_width_ps

  * Each cycle's window is one period centred on its expected pass. The ring runs a few periods
  * at a time and stops at the first bad cycle.
  let cycle = 1
  let stale = 1
  while good_cycles < wanted
    let cycle = cycle + 1
    let start = r1 + (cycle - 1.5) * period
    let finish = start + period
    if finish > run_end
      break
    end
    if finish > time[length(time) - 1]
      let chunk_end = finish + 3 * period
      if chunk_end > last_finish
        let chunk_end = last_finish + 0.1n
      end
      delete all
      stop when time > $&chunk_end
      resume
      let stale = 1

      * a transient that gave up short of its stop leaves the count unread, not short
      if time[length(time) - 1] < chunk_end
        let broken = 1
        break
      end
    end

    * crossings of tap 1 through half the supply, interpolated between samples; the divisor is
    * set to 1 where there is no crossing
    if stale
      let n = length(time)
      let v0 = v(tap1)[0,n-2]
      let v1 = v(tap1)[1,n-1]
      let t0 = time[0,n-2]
      let t1 = time[1,n-1]
      let hi = v(tap1) gt level
      let up = pos(hi[1,n-1] - hi[0,n-2])
      let down = pos(hi[0,n-2] - hi[1,n-1])
      let edge = up + down
      let crossing = t0 + (t1 - t0) * (level - v0) / ((v1 - v0) * edge + 1 - edge)
      let stale = 0
    end

    * one pulse in the window, within 15% of the first width
    let inside = (crossing gt start) * (crossing le finish)
    let rises = mean(up * inside) * (n - 1)
    let falls = mean(down * inside) * (n - 1)
    let width = mean((down - up) * inside * crossing) * (n - 1)
    if abs(rises - 1) > 0.5 or abs(falls - 1) > 0.5 or abs(width - first_width) > 0.15 * first_width
      break
    end
    let good_cycles = good_cycles + 1
    let last_rise = mean(up * inside * crossing) * (n - 1)
    let change_pct = abs(width / first_width - 1) * 100
    if change_pct > width_change_pct
      let width_change_pct = change_pct
    end
    if cycle = 9
      let period_8_ps = (last_rise - r1) / 8 * 1e12
      echo "first eight cycles: width change $&width_change_pct %, period $&period_8_ps ps"
    end
  end
end
if broken
  let ended_ns = time[length(time) - 1] * 1e9
  echo "the transient ended at $&ended_ns ns, short of its stop: no count"
else
  print good_cycles
end

* mean period over the cycles counted
if good_cycles > 0.5 and not broken
  let period_ps = (last_rise - r1) / good_cycles * 1e12
  let period_error_pct = (period_ps / 5000 - 1) * 100
  print width_change_pct period_ps period_error_pct
end
let vcn = v(vcn)[0]
print vcn
.endc
.end
