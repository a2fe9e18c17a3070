Timed path {{PATH}} launched by the clear, {{KIND}} netlists at {{CORNER}}
* ---------------------------------------------------------------------------
* clear_path.sp - one timed path launched by a flop's clear
* ---------------------------------------------------------------------------
* path {{PATH}} from {{VERILOG}}: {{FROM}} -> {{TO}}, {{KIND}} netlists
* launching flop {{FLOP}}: {{CLEAR_PIN}} -> {{OUTPUT_PIN}} clear {{SENSE}}, clock port {{CLOCK}}, data port {{DATA}}
* stages: {{STAGES}}
* corner {{CORNER}}: {{SECTION}}, {{VDD}} V, {{TEMP}} C
* Run by hand in this folder: ngspice -b deck.sp
* A clock pulse on {{CLOCK}} first stores IQ = 1 through {{DATA}}; a half period
* after the clock has fallen, {{FROM}} asserts the clear with the swept slew.
* Prints one CT line per slew and end load: on_{{LAUNCH_EDGE}}_N_ns is the arrival at
* point N of the path from the clear's 50% crossing, as {{OUTPUT_PIN}} of {{FLOP}}
* moves to its cleared level, and half_period_ns the window used.

.lib "{{MODEL_LIB}}" {{SECTION}}
{{INCLUDES}}
.temp {{TEMP}}

* Supplies and bulks
VPWR ct_vpwr 0 {{VDD}}

* Inputs held by case analysis
{{CASE_SOURCES}}
* Clock, data and clear: the clock and clear waveforms are set per point by
* alter below
V{{CLOCK}} {{CLOCK}} 0 pwl(0 0 1n 0)
V{{DATA}} {{DATA}} 0 {{DATA_STORE_V}}
V{{FROM}} {{FROM}} 0 pwl(0 0 1n 0)

* Cells of the path, in netlist order; open outputs on ct_open_ nodes
{{INSTANCES}}
* Wires
{{WIRES}}
* Extra load on the last net, beside the capturing flop's {{END_PIN}}
CLOAD {{END_NET}} 0 1f

.control
* Thresholds in volts, from the Liberty header's percentages
let vdd = {{VDD}}
let input_rise_v = vdd * {{INPUT_THRESHOLD_PCT_RISE}} / 100
let input_fall_v = vdd * {{INPUT_THRESHOLD_PCT_FALL}} / 100
let output_rise_v = vdd * {{OUTPUT_THRESHOLD_PCT_RISE}} / 100
let output_fall_v = vdd * {{OUTPUT_THRESHOLD_PCT_FALL}} / 100
let slew_derate = {{SLEW_DERATE_FROM_LIBRARY}}
let rise_ramp_per_slew = slew_derate * 100 / ({{SLEW_UPPER_THRESHOLD_PCT_RISE}} - {{SLEW_LOWER_THRESHOLD_PCT_RISE}})
let fall_ramp_per_slew = slew_derate * 100 / ({{SLEW_UPPER_THRESHOLD_PCT_FALL}} - {{SLEW_LOWER_THRESHOLD_PCT_FALL}})

* Clear levels, and the end net's rail with IQ = 1 and once cleared
let released_v = {{RELEASED_V}}
let asserted_v = {{ASSERTED_V}}
let stored_rail_v = {{STORED_RAIL_V}}
let cleared_rail_v = {{CLEARED_RAIL_V}}

* The storing clock pulse has a fixed 0.1 ns edge (Liberty slew)
let store_ramp_ns = 0.1 * rise_ramp_per_slew

* Window and time step
let edge_start_ns = {{EDGE_START_NS}}
let half_period_base_ns = {{HALF_PERIOD_BASE_NS}}
let half_period_per_slew = {{HALF_PERIOD_PER_SLEW}}
let half_period_ns_per_pf = {{HALF_PERIOD_NS_PER_PF}}
let max_step_per_slew = {{MAX_STEP_PER_SLEW}}
let max_step_ps = {{MAX_STEP_PS}}
let settle_pct_of_vdd = {{SETTLE_PCT_OF_VDD}}
let max_window_doublings = {{MAX_WINDOW_DOUBLINGS}}

foreach slew_ns {{SLEWS_NS}}
  foreach load_pf {{LOADS_PF}}
    * Clear ramp
    let ramp_ns = $slew_ns * {{ASSERT_EDGE}}_ramp_per_slew
    let step_ps = max_step_per_slew * ramp_ns * 1000
    if step_ps gt max_step_ps
      let step_ps = max_step_ps
    end
    let step_s = step_ps * 1e-12

    * Window: a point whose end net has not settled is run again with the
    * half period doubled
    let window_doublings = 0
    let window_done = 0
    while window_done eq 0
      let half_period_ns = (half_period_base_ns + half_period_per_slew * ramp_ns + half_period_ns_per_pf * $load_pf) * 2^window_doublings
      let half_period_s = half_period_ns * 1e-9
      let edge_start_s = edge_start_ns * 1e-9
      let assert_s = edge_start_s + 2 * half_period_s
      let stop_s = assert_s + half_period_s
      * The run ends on a whole number of steps from zero, one to two steps
      * past stop_s: a stop a whole number of steps past a source corner can
      * fall a rounding error short of it, and ngspice stops there with
      * "timestep too small"
      let tran_stop_s = (floor(stop_s / step_s) + 2) * step_s

      * Storing pulse, then the clear edge with the clock low
      let clock = 0 * vector(10)
      let clock[2] = edge_start_s
      let clock[4] = edge_start_s + store_ramp_ns * 1e-9
      let clock[5] = vdd
      let clock[6] = edge_start_s + half_period_s
      let clock[7] = vdd
      let clock[8] = edge_start_s + half_period_s + store_ramp_ns * 1e-9
      let clear = 0 * vector(6)
      let clear[1] = released_v
      let clear[2] = assert_s
      let clear[3] = released_v
      let clear[4] = assert_s + ramp_ns * 1e-9
      let clear[5] = asserted_v
      alter @V{{CLOCK}}[pwl] = clock
      alter @V{{FROM}}[pwl] = clear
      alter CLOAD = $load_pf * 1e-12
      tran $&step_s $&tran_stop_s 0 $&step_s

      * Settle check: stored before the clear, cleared at the end
      meas tran stored_v find v({{END_NET}}) at=$&assert_s
      meas tran cleared_v find v({{END_NET}}) at=$&stop_s
      let settle_pct = 100 * abs(stored_v - stored_rail_v) / vdd
      if 100 * abs(cleared_v - cleared_rail_v) / vdd gt settle_pct
        let settle_pct = 100 * abs(cleared_v - cleared_rail_v) / vdd
      end
      if settle_pct le settle_pct_of_vdd
        let window_done = 1
      else
        if window_doublings ge max_window_doublings
          let window_done = 1
        else
          let window_doublings = window_doublings + 1
          destroy all
        end
      end
    end
    if settle_pct gt settle_pct_of_vdd
      echo Error: {{END_NET}} not settled at slew_ns=$slew_ns load_pf=$load_pf: $&settle_pct % of vdd from its rail after $&window_doublings doublings
    end

    * Arrivals along the path, counted from the clear edge on
{{POINT_MEASURES}}
    echo CT slew_ns=$slew_ns load_pf=$load_pf {{POINT_FIELDS}} half_period_ns=$&half_period_ns window_doublings=$&window_doublings
    destroy all
  end
end
.endc
.end
