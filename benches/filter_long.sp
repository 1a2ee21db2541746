filter_long : rejection and pass width of zr_filter_long_1
* =============================================================================
* filter_long.sp : rejection and pass width of zr_filter_long_1
* =============================================================================

* ---- stimulus ---------------------------------------------------------------
* Every edge is a straight ramp of 18.6 ps, the fastest transition of the kit's
* grid. With equal ramps the 50% width of a pulse is its flat top plus one
* ramp, so each source is given the width less one edge.
.param edge  = 18.6p
.param start = 100p
.param width = 1000p
.param load  = 23.4f

Vdd    vdd      0  {vdd}
Vhigh  in_high  0  pulse(0     {vdd}  {start} {edge} {edge} {width-edge} 10n)
Vlow   in_low   0  pulse({vdd} 0      {start} {edge} {edge} {width-edge} 10n)

* ---- cells under test -------------------------------------------------------
Xhigh  in_high  out_high  vdd 0  zr_filter_long_1
Xlow   in_low   out_low   vdd 0  zr_filter_long_1
Chigh  out_high 0  {load}
Clow   out_low  0  {load}

.control
set num_threads=1

* ---- pass width -------------------------------------------------------------
* The run lasts 4 ns, long enough for the slow corner's delayed edge to pass
* after the 1000 ps pulse has ended.
tran 2p 4n
let half = v(vdd)[0]/2
if vecmax(v(out_high)) < half
  echo "error: the pass pulse from low never reached the output"
  quit 1
end
if vecmin(v(out_low)) > half
  echo "error: the pass pulse from high never reached the output"
  quit 1
end
meas tran high_up   when v(out_high)=$&half rise=1
meas tran high_down when v(out_high)=$&half fall=1
meas tran low_down  when v(out_low)=$&half fall=1
meas tran low_up    when v(out_low)=$&half rise=1
let pass_high = (high_down - high_up)*1e12
let pass_low  = (low_up - low_down)*1e12
echo "pass_width_ps = $&pass_high"
echo "pass_width_ps = $&pass_low"

* ---- rejection width --------------------------------------------------------
* Bisection in ps between a 125 ps floor and the pass width above. The floor
* is the first trial, and a floor that passes stops the run at once. Nine more
* halvings leave a step of 1.7 ps, and the widest width seen rejected is
* printed, so the figure errs low by that step at most.
let shape = @vhigh[pulse]
let pass_width = (shape[5] + (shape[3] + shape[4])/2)*1e12
set high_passed   = "$&pass_width"
set low_passed    = "$&pass_width"
set high_rejected = 0
set low_rejected  = 0
set high_trial    = 125
set low_trial     = 125

repeat 10
  let shape = @vhigh[pulse]
  let shape[5] = $high_trial*1e-12 - (shape[3] + shape[4])/2
  alter @vhigh[pulse] = [ $&shape ]
  let shape = @vlow[pulse]
  let shape[5] = $low_trial*1e-12 - (shape[3] + shape[4])/2
  alter @vlow[pulse] = [ $&shape ]

  tran 2p 4n
  let half = v(vdd)[0]/2
  if vecmax(v(out_high)) > half
    set high_passed = $high_trial
  else
    set high_rejected = $high_trial
  end
  if vecmin(v(out_low)) < half
    set low_passed = $low_trial
  else
    set low_rejected = $low_trial
  end
  if $high_rejected < 125
    echo "error: a 125 ps pulse from low already moves the output"
    quit 1
  end
  if $low_rejected < 125
    echo "error: a 125 ps pulse from high already moves the output"
    quit 1
  end

  let next = ($high_rejected + $high_passed)/2
  set high_trial = "$&next"
  let next = ($low_rejected + $low_passed)/2
  set low_trial = "$&next"
end

echo "reject_ps = $high_rejected"
echo "reject_ps = $low_rejected"
quit
.endc

.end
