* Comparator decision bench

* Solve with ngspice's KLU sparse solver: the same equations, solved faster
* than by its default solver on a deck of this size.
.option klu

.include cells/comparator.sp
.include cells/timer.sp

.param center = 1.4
.param span = 60m
.param tramp = 200n
.param tstart = 60n

* Supply each block behind its own 0.5 Ohm
* A zero-volt source in each branch reads that block's own current.
vsup vdd_src 0 {vdd}
vcmp vdd_src vin_cmp_r 0
rcmp vin_cmp_r vin_cmp 0.5
vtim vdd_src vin_tim_r 0
rtim vin_tim_r vin_tim 0.5

* Hold VREF behind 5 kOhm
vref ref_src 0 1.4
rref ref_src inp 5k

* Drive VOUT onto 300 pF
* The level ramps from center-span/2 to center+span/2 after tstart,
* once VREF's 12.5 ns kickback recovery has settled into its steady cycle.
vlevel level 0 pwl(0 {center-span/2} {tstart} {center-span/2} {tstart+tramp} {center+span/2})
rlevel level inm 20
cout inm 0 300p

* Enable through a kit inverter
* It sits on the bench's supply, outside the timer's branch.
ven en_src 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
xen en_src 0 0 vdd_src vdd_src en sky130_fd_sc_hd__inv_2

* Compare
xcmp clk inp inm outp outm vin_cmp 0 comparator

* Clock the comparator from the timer
xtimer outp outm en clk up clk_ctl rst_n vin_tim 0 timer

* Load the timer's outputs with their next stages
* The controller's inputs load UP with 80 fF, CLK_CTL with 46 fF and RST_N
* with 140 fF (routed, rtl/controller_cosim.inc).
cup up 0 80f
cctl clk_ctl 0 46f
crst rst_n 0 140f

* Probe the completion threshold on a second timer
* Both of its outputs ramp together through the latch's output resistance
* while it is disabled, so its NOR sees a balanced pair at every level. It
* has its own mismatch draw, like any other copy of the timer.
vprobe probe_src 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vdd})
rprobe_p probe_src probe_p 5k
rprobe_m probe_src probe_m 5k
* It sits on its own branch of the supply, outside the timer's energy.
rprb vdd_src vin_prb 0.5
xprobe probe_p probe_m 0 probe_clk probe_up probe_ctl probe_rst vin_prb 0 timer

.control
save v(clk) v(outp) v(outm) v(xtimer.done_n) v(inm) v(inp) v(vdd_src) i(vcmp) i(vtim) v(probe_p) v(xprobe.done_n)

* Find the trip point on a coarse ramp, about 0.5 mV a decision at tt
* This run only places the fine ramp and reads the probe on its slow ramp,
* so it takes steps of up to 25 ps; the fine ramp and the timing take 10 ps.
tran 5p 265n 0 25p
let supply = v(vdd_src)[0]
let half = supply/2
set supply_v = "$&supply"
set half_v = "$&half"
let t_flip = -1
meas tran t_flip when v(outm)=$&half rise=1 from=60n
if t_flip < 0
  echo "ERROR: no OUTM decision on the coarse ramp"
  quit 1
end
let t_edge = -1
meas tran t_edge when v(clk)=$&half rise=last to=$&t_flip
if t_edge < 0
  echo "ERROR: no clock edge before the first OUTM decision"
  quit 1
end
let trip_coarse = -1
meas tran trip_coarse find v(inm) at=$&t_edge
if trip_coarse < 0
  echo "ERROR: INM not read on the coarse ramp"
  quit 1
end
echo "coarse trip at INM = $&trip_coarse V"

* The trip lies between INM at the edge before and at this edge, so the fine
* ramp spans three coarse steps where a step is over 1 mV (a slow decision or
* a timeout lengthens the period), and 3 mV otherwise.
let t_prev_search = t_edge - 50p
let t_prev = -1
meas tran t_prev when v(clk)=$&half rise=last to=$&t_prev_search
if t_prev < 60n
  echo "ERROR: no clock edge on the coarse ramp before the decision's edge"
  quit 1
end
let inm_prev = -1
meas tran inm_prev find v(inm) at=$&t_prev
let coarse_step = trip_coarse - inm_prev
if coarse_step <= 0
  echo "ERROR: INM does not rise between the coarse ramp's last two edges"
  quit 1
end
let fine_span = 3m
if coarse_step*3 > fine_span
  let fine_span = coarse_step*3
end
echo "coarse step = $&coarse_step V, fine span = $&fine_span V"

* Read the completion threshold where the probe's NOR falls
let t_threshold = -1
meas tran t_threshold when v(xprobe.done_n)=$&half fall=1 from=60n
if t_threshold < 0
  echo "ERROR: the probe's completion never fell"
  quit 1
end
let threshold = -1
meas tran threshold find v(probe_p) at=$&t_threshold
if threshold <= 0
  echo "ERROR: completion threshold not read"
  quit 1
end
set threshold_v = "$&threshold"

* Refine on a ramp of 3 mV about it, 0.1 mV a decision at tt
* The coarse ramp's 25 ps steps can place its trip a few mV off for a sample
* whose decisions near the trip are slow, so where the fine ramp flips at its
* first edge, or never, it moves by nine tenths of its span and runs again.
set fine_center_v = "$&trip_coarse"
set fine_span_v = "$&fine_span"
set placed_v = 0
repeat 4
  alterparam center = $fine_center_v
  alterparam span = $fine_span_v
  alterparam tramp = 50n
  reset
  tran 5p 115n 0 10p
  let half = $half_v
  let shift = 0
  * OUTM's peak reaches half the supply only on an OUTM decision: a losing
  * output stops at the balanced level, 0.68 to 0.72 V at the three corners
  let outm_peak = -1
  meas tran outm_peak max v(outm) from=60n
  if outm_peak < half
    let shift = 0.9*$fine_span_v
  else
    let t_flip = -1
    meas tran t_flip when v(outm)=$&half rise=1 from=60n
    let t_after = -1
    meas tran t_after when v(clk)=$&half rise=last to=$&t_flip
    let t_search = t_after - 50p
    let t_before = -1
    meas tran t_before when v(clk)=$&half rise=last to=$&t_search
    if t_before < 60n
      let shift = -0.9*$fine_span_v
    end
  end
  if shift = 0
    set placed_v = 1
    break
  end
  let next_center = $fine_center_v + shift
  set fine_center_v = "$&next_center"
  echo "fine ramp moved by $&shift V to $fine_center_v V"
end
if $placed_v = 0
  echo "ERROR: the trip stays outside the fine ramp after four placements"
  quit 1
end
let inm_after = -1
let inm_before = -1
meas tran inm_after find v(inm) at=$&t_after
meas tran inm_before find v(inm) at=$&t_before
if inm_after < 0
  echo "ERROR: INM not read after the flip"
  quit 1
end
if inm_before < 0
  echo "ERROR: INM not read before the flip"
  quit 1
end
let trip = (inm_after + inm_before)/2
let trip_mv = (trip - 1.4)*1e3
let resolution_mv = (inm_after - inm_before)*1e3
echo "trip resolution = $&resolution_mv mV"
set trip_v = "$&trip"
set trip_mv_v = "$&trip_mv"

* Read the balanced level as the peak of the losing output near the trip
let losing = (v(outp) + v(outm))/2 - abs(v(outp) - v(outm))/2
let vmeta = -1
meas tran vmeta max losing from=60n to=110n
if vmeta < 0
  echo "ERROR: balanced level not read"
  quit 1
end
let vmeta_mv = vmeta*1e3
let margin_mv = ($threshold_v - vmeta)*1e3
set vmeta_mv_v = "$&vmeta_mv"
set margin_mv_v = "$&margin_mv"

* Time eight evaluations at trip + 1 mV from 60 ns, then step the level to
* trip - 1 mV in 1 ns at 90 ns and time eight more from 120 ns, once INM
* has settled on its 6 ns time constant (300 pF behind 20 Ohm) to within
* 0.02 mV. One run serves both signs, so VREF's kickback settles once.
alterparam center = $trip_v
alterparam span = -2m
alterparam tstart = 90n
alterparam tramp = 1n
reset
tran 5p 150n 0 10p
let half = $half_v
let supply = $supply_v
set t_decide_v = "-1"
foreach side 1 -1
  if $side = 1
    let t_from = 60n
    let t_until = 90n
  else
    let t_from = 120n
    let t_until = 150n
  end
  let sum_decide = 0
  let sum_fall = 0
  let sum_reset = 0
  let sum_rearm = 0
  let t_first = -1
  meas tran t_first when v(clk)=$&half rise=1 from=$&t_from
  if t_first < 0
    echo "ERROR: no clock edge in the window of side $side"
    quit 1
  end
  let t_rise = t_first
  let k = 1
  while k <= 8
    let t_done = -1
    meas tran t_done when v(xtimer.done_n)=$&half fall=1 from=$&t_rise
    if t_done < 0
      echo "ERROR: no completion after a clock edge"
      quit 1
    end
    let t_low = -1
    meas tran t_low when v(clk)=$&half fall=1 from=$&t_done
    if t_low < 0
      echo "ERROR: clock did not fall after completion"
      quit 1
    end
    let t_clear = -1
    meas tran t_clear when v(xtimer.done_n)=$&half rise=1 from=$&t_low
    if t_clear < 0
      echo "ERROR: completion did not clear after the clock fell"
      quit 1
    end
    let t_next = -1
    meas tran t_next when v(clk)=$&half rise=1 from=$&t_clear
    if t_next < 0
      echo "ERROR: no rearm after the completion cleared"
      quit 1
    end
    let sum_decide = sum_decide + t_done - t_rise
    let sum_fall = sum_fall + t_low - t_done
    let sum_reset = sum_reset + t_clear - t_low
    let sum_rearm = sum_rearm + t_next - t_clear
    let t_rise = t_next
    let k = k + 1
  end
  let t_last = t_rise
  if t_last > t_until
    echo "ERROR: the eight evaluations of side $side run past the level's step"
    quit 1
  end
  let charge = -1
  meas tran charge integ i(vcmp) from=$&t_first to=$&t_last
  if charge <= 0
    echo "ERROR: comparator supply charge not read"
    quit 1
  end
  let charge_timer = -1
  meas tran charge_timer integ i(vtim) from=$&t_first to=$&t_last
  if charge_timer <= 0
    echo "ERROR: timer supply charge not read"
    quit 1
  end
  let e_side = charge*supply/8*1e15
  let e_timer_side = charge_timer*supply/8*1e15
  let decide_side = sum_decide/8*1e9
  let fall_side = sum_fall/8*1e9
  let reset_side = sum_reset/8*1e9
  let rearm_side = sum_rearm/8*1e9
  echo "side $side: decide $&decide_side, fall $&fall_side, reset $&reset_side, rearm $&rearm_side ns, energy $&e_side fJ, timer $&e_timer_side fJ"
  let best = $t_decide_v
  if decide_side > best
    set t_decide_v = "$&decide_side"
    set t_fall_v = "$&fall_side"
    set t_reset_v = "$&reset_side"
    set t_rearm_v = "$&rearm_side"
    set e_v = "$&e_side"
    set e_timer_v = "$&e_timer_side"
  end
end

* Print the figures
echo "trip_mv = $trip_mv_v"
echo "t_decide_ns = $t_decide_v"
echo "t_fall_ns = $t_fall_v"
echo "t_reset_ns = $t_reset_v"
echo "t_rearm_ns = $t_rearm_v"
echo "vmeta_mv = $vmeta_mv_v"
echo "vmeta_margin_mv = $margin_mv_v"
echo "e_fj = $e_v"
echo "e_timer_fj = $e_timer_v"
.endc

.end
