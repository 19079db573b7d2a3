* restart bench: RING_EN stops the ring at four pulse positions and restarts it after 10 ns

.include ring_lock.inc

* The first TRIG edge starts the ring. The control block measures the pulse, then rewrites both
* sources for the four restarts, keeping the part already simulated.
VDD VDD 0 PWL(0 0 0.5n {vdd})
VHALF HALF 0 {vdd/2}
VEN RING_EN 0 PWL(0 0 12n 0 12.03n {vdd})
VTRIG TRIG 0 PWL(0 0 13n 0 13.03n {vdd} 15.5n {vdd} 15.53n 0)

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
save half vcn xr.x1.outb xr.o32 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32

* first two passes at tap 1, and stage 1's discharge on the pulse's first return
stop when time > 20.5n
tran 10p 130n 0 40p
let broken = time[length(time) - 1] lt 20.5n
let level = v(half)[0]
let high = 2 * level
let n = length(time)
let t0 = time[0,n-2]
let t1 = time[1,n-1]
let after = t1 gt 13n
let hi = v(tap1) gt level
let start_passes = mean(pos(hi[1,n-1] - hi[0,n-2]) * after) * (n - 1)
let hi = v(xr.x1.outb) gt level
let fell = pos(hi[0,n-2] - hi[1,n-1]) * (v(xr.o32)[1,n-1] gt level) * after
let start_returns = mean(fell) * (n - 1)
print start_passes start_returns
let good_restarts = 0
if start_passes > 1.5 and abs(start_returns - 1) < 0.5 and not broken
  meas tran r1 when v(tap1)=$&level rise=1 td=13n
  meas tran r2 when v(tap1)=$&level rise=2 td=13n
  let v0 = v(xr.x1.outb)[0,n-2]
  let v1 = v(xr.x1.outb)[1,n-1]
  let discharge = mean(fell * (t0 + (t1 - t0) * (level - v0) / ((v1 - v0) * fell + 1 - fell))) * (n - 1)
  let period = r2 - r1
  let lead = r1 - 13n

  * The first restart falls in the middle of stage 1's discharge on the next return. Restart k
  * falls k - 1 quarter periods after the discharge on the first return of the pulse injected
  * before it, by which time that pulse has passed tap 1 again. RING_EN is low for 10 ns between
  * the midpoints of its edges. TRIG rises 1 ns after it, since at ss_cold the arming is not
  * ready until about 0.6 ns after RING_EN rises.
  set en_pwl = ( 0 0 12n 0 12.03n $&high )
  set trig_pwl = ( 0 0 13n 0 13.03n $&high 15.5n $&high 15.53n 0 )
  let fall = discharge + period - 15p
  foreach k 1 2 3 4
    if $k > 1
      let fall = inject + (discharge - 13n) + ($k - 1) / 4 * period - 15p
    end
    let fall_end = fall + 30p
    let rise = fall + 10n
    let rise_end = rise + 30p
    let inject = rise + 1n
    let inject_end = inject + 30p
    let trig_fall = inject + 2.5n
    let trig_fall_end = trig_fall + 30p
    let fall_$k = fall
    let inject_$k = inject
    set en_pwl = ( $en_pwl $&fall $&high $&fall_end 0 $&rise 0 $&rise_end $&high )
    set trig_pwl = ( $trig_pwl $&inject 0 $&inject_end $&high $&trig_fall $&high $&trig_fall_end 0 )
  end
  alter @ven[pwl] = [ $en_pwl ]
  alter @vtrig[pwl] = [ $trig_pwl ]
  let finish = inject + lead + 2 * period
  delete all
  stop when time > $&finish
  resume

  * a transient that gave up short of its stop leaves the restarts unread, not short
  if time[length(time) - 1] < finish
    let broken = 1
  end

  * stage 1 where RING_EN falls through half the supply the first time
  let stop_1 = fall_1 + 15p
  meas tran outb_at_stop find v(xr.x1.outb) at=$&stop_1
  meas tran o32_at_stop find v(xr.o32) at=$&stop_1
  let outb_at_stop_pct = outb_at_stop / high * 100
  let o32_at_stop_pct = o32_at_stop / high * 100
  print outb_at_stop_pct o32_at_stop_pct

  * After each restart: no tap pulse in the last half period of the low time, one rise at every
  * tap in the period after the injection, and one pass at tap 1 in the period after that. The
  * pulse in flight when RING_EN falls runs on for up to a ring period, so the quiet window does
  * not start until 7.5 ns after the fall.
  let n = length(time)
  let later = time[1,n-1]
  foreach k 1 2 3 4
    let flight = (later gt fall_$k) * (later le (fall_$k + 7.5n))
    let low = (later gt (fall_$k + 7.5n)) * (later le (fall_$k + 10n))
    let turn = inject_$k + lead + period - period / 64
    let first = (later gt inject_$k) * (later le turn)
    let second = (later gt turn) * (later le (turn + period))
    let run_on_$k = 0
    let low_pulses_$k = 0
    let rises_$k = 0
    let taps_once_$k = 0
    foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
      let hi = v(tap$j) gt level
      let up = pos(hi[1,n-1] - hi[0,n-2])
      let count = mean(up * first) * (n - 1)
      let run_on_$k = run_on_$k + mean(up * flight) * (n - 1)
      let low_pulses_$k = low_pulses_$k + mean(up * low) * (n - 1)
      let rises_$k = rises_$k + count
      let taps_once_$k = taps_once_$k + (abs(count - 1) lt 0.5)
    end
    let hi = v(tap1) gt level
    let passes_$k = mean(pos(hi[1,n-1] - hi[0,n-2]) * second) * (n - 1)
    print run_on_$k low_pulses_$k rises_$k taps_once_$k passes_$k
    if low_pulses_$k < 0.5 and rises_$k < 32.5 and not broken and taps_once_$k > 31.5 and abs(passes_$k - 1) < 0.5
      let good_restarts = good_restarts + 1
    end
  end
end
if broken
  let ended_ns = time[length(time) - 1] * 1e9
  echo "the transient ended at $&ended_ns ns, short of its stop: no count"
else
  print good_restarts
end
.endc
.end
