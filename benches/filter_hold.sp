filter_hold : output droop of the filter cells while the guard gate holds
* =============================================================================
* filter_hold.sp : output droop while the guard gate holds
* =============================================================================

* ---- stimulus ---------------------------------------------------------------
* A steps once at 1 ns, with the kit's fastest 18.6 ps ramp, and the delayed
* net of each cell is held at the old level of A for the whole run. The guard
* gate then sees disagreeing inputs from 1 ns to 101 ns, and only the keeper
* holds X. ngspice joins a top-level node named xcell.net to that inner net
* of the flattened instance, so each source below drives the delay node itself.
.param edge  = 18.6p
.param load  = 23.4f

Vdd             vdd               0  {vdd}
Vhigh           in_high           0  pulse({vdd} 0      1n {edge} {edge} 1u 2u)
Vlow            in_low            0  pulse(0     {vdd}  1n {edge} {edge} 1u 2u)
Vhold_high      xhigh.delay       0  {vdd}
Vhold_low       xlow.delay        0  0
Vhold_long_high xlong_high.delay  0  {vdd}
Vhold_long_low  xlong_low.delay   0  0

* ---- zr_filter_short_1 ------------------------------------------------------
Xhigh  in_high  out_high  vdd 0  zr_filter_short_1
Xlow   in_low   out_low   vdd 0  zr_filter_short_1
Chigh  out_high 0  {load}
Clow   out_low  0  {load}

* ---- zr_filter_long_1 -------------------------------------------------------
Xlong_high  in_high  out_long_high  vdd 0  zr_filter_long_1
Xlong_low   in_low   out_long_low   vdd 0  zr_filter_long_1
Clong_high  out_long_high 0  {load}
Clong_low   out_long_low  0  {load}

.control
set num_threads=1
tran 10p 101n

* ---- start on the rails ----------------------------------------------------
* A cell that never reached its starting rail would read a droop from the
* wrong level, so the run stops instead.
let supply = v(vdd)[0]
meas tran high_start      find v(out_high)      at=0.9n
meas tran low_start       find v(out_low)       at=0.9n
meas tran long_high_start find v(out_long_high) at=0.9n
meas tran long_low_start  find v(out_long_low)  at=0.9n
if high_start < 0.9*supply
  echo "error: the short filter's output held high starts at $&high_start V, under 90% of VDD"
  quit 1
end
if low_start > 0.1*supply
  echo "error: the short filter's output held low starts at $&low_start V, over 10% of VDD"
  quit 1
end
if long_high_start < 0.9*supply
  echo "error: the long filter's output held high starts at $&long_high_start V, under 90% of VDD"
  quit 1
end
if long_low_start > 0.1*supply
  echo "error: the long filter's output held low starts at $&long_low_start V, over 10% of VDD"
  quit 1
end

* ---- droop from the rail ----------------------------------------------------
meas tran high_floor      min v(out_high)      from=1n to=101n
meas tran low_peak        max v(out_low)       from=1n to=101n
meas tran long_high_floor min v(out_long_high) from=1n to=101n
meas tran long_low_peak   max v(out_long_low)  from=1n to=101n
let droop_high      = (supply - high_floor)/supply*100
let droop_low       = low_peak/supply*100
let long_droop_high = (supply - long_high_floor)/supply*100
let long_droop_low  = long_low_peak/supply*100
echo "short_droop_pct = $&droop_high"
echo "short_droop_pct = $&droop_low"
echo "long_droop_pct = $&long_droop_high"
echo "long_droop_pct = $&long_droop_low"
quit
.endc

.end
