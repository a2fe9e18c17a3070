* ---------------------------------------------------------------------------
* path.sp - one timed path through chained cells
* ---------------------------------------------------------------------------
* path {{PATH}} from {{VERILOG}}: {{FROM}} -> {{TO}}, {{KIND}} netlists
* stages: {{STAGES}}
* corner {{CORNER}}: {{SECTION}}, {{VDD}} V, {{TEMP}} C
* Run by hand in this folder: ngspice -b deck.sp
* Prints one CT line per input slew and end load: on_rise_N_ns and
* on_fall_N_ns are the arrivals at point N of the path, from the input's
* 50% crossing as it rises or falls, and half_period_ns the window used.

.lib "{{MODEL_LIB}}" {{SECTION}}
{{INCLUDES}}
.temp {{TEMP}}

* Supplies and bulks
VPWR ct_vpwr 0 {{VDD}}

* Inputs held by case analysis
{{CASE_SOURCES}}
* Path input: its ramp is set per point by alter below
V{{FROM}} {{FROM}} 0 pwl(0 0 1n 0)

* Cells of the path, in path order; open outputs on ct_open_ nodes
{{INSTANCES}}
* Wires
{{WIRES}}
* End load
CLOAD {{TO}} 0 1f

.control
* Thresholds in volts, from the Liberty header's percentages
let vdd = {{VDD}}
let input_rise_v = vdd * {{INPUT_THRESHOLD_PCT_RISE}} / 100
let input_fall_v = vdd * {{INPUT_THRESHOLD_PCT_FALL}} / 100
let output_rise_v = vdd * {{OUTPUT_THRESHOLD_PCT_RISE}} / 100
let output_fall_v = vdd * {{OUTPUT_THRESHOLD_PCT_FALL}} / 100
let slew_derate = {{SLEW_DERATE_FROM_LIBRARY}}

* Full-swing ramp time per ns of table slew, as in the load-delay deck
let rise_ramp_per_slew = slew_derate * 100 / ({{SLEW_UPPER_THRESHOLD_PCT_RISE}} - {{SLEW_LOWER_THRESHOLD_PCT_RISE}})
let fall_ramp_per_slew = slew_derate * 100 / ({{SLEW_UPPER_THRESHOLD_PCT_FALL}} - {{SLEW_LOWER_THRESHOLD_PCT_FALL}})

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
    * Ramps: rise at edge_start, fall one half period later
    let rise_ramp_ns = $slew_ns * rise_ramp_per_slew
    let fall_ramp_ns = $slew_ns * fall_ramp_per_slew
    let ramp_ns = rise_ramp_ns
    if fall_ramp_ns gt ramp_ns
      let ramp_ns = fall_ramp_ns
    end

    * Step: a share of the shorter ramp, capped
    let step_ps = max_step_per_slew * $slew_ns * 1000 * rise_ramp_per_slew
    if max_step_per_slew * $slew_ns * 1000 * fall_ramp_per_slew lt step_ps
      let step_ps = max_step_per_slew * $slew_ns * 1000 * fall_ramp_per_slew
    end
    if step_ps gt max_step_ps
      let step_ps = max_step_ps
    end
    let step_s = step_ps * 1e-12

    * Window: an end that has not settled by the end of a half period is
    * run again with the half period doubled
    let window_doublings = 0
    let window_done = 0
    while window_done eq 0
      let half_period_ns = (half_period_base_ns + half_period_per_slew * ramp_ns + half_period_ns_per_pf * $load_pf) * 2^window_doublings
      let rise_start_s = edge_start_ns * 1e-9
      let fall_start_s = (edge_start_ns + half_period_ns) * 1e-9
      let stop_s = (edge_start_ns + 2 * half_period_ns) * 1e-9
      let tran_stop_s = stop_s + step_s

      let ramp = 0 * vector(10)
      let ramp[2] = rise_start_s
      let ramp[4] = rise_start_s + rise_ramp_ns * 1e-9
      let ramp[5] = vdd
      let ramp[6] = fall_start_s
      let ramp[7] = vdd
      let ramp[8] = fall_start_s + fall_ramp_ns * 1e-9
      alter @V{{FROM}}[pwl] = ramp
      alter CLOAD = $load_pf * 1e-12
      tran $&step_s $&tran_stop_s 0 $&step_s

      * Settle check of the end: each half period ends within settle_pct_of_vdd of the rail
      meas tran on_rise_settle_v find v({{TO}}) at=$&fall_start_s
      meas tran on_fall_settle_v find v({{TO}}) at=$&stop_s
      let on_rise_settle_pct = 100 * abs(on_rise_settle_v - {{ON_RISE_RAIL}}) / vdd
      let on_fall_settle_pct = 100 * abs(on_fall_settle_v - {{ON_FALL_RAIL}}) / vdd
      if on_rise_settle_pct le settle_pct_of_vdd and on_fall_settle_pct le settle_pct_of_vdd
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
    if on_rise_settle_pct gt settle_pct_of_vdd
      echo Error: {{TO}} not settled at slew_ns=$slew_ns load_pf=$load_pf after input rise: $&on_rise_settle_pct % of vdd after $&window_doublings doublings
    end
    if on_fall_settle_pct gt settle_pct_of_vdd
      echo Error: {{TO}} not settled at slew_ns=$slew_ns load_pf=$load_pf after input fall: $&on_fall_settle_pct % of vdd after $&window_doublings doublings
    end

    * Arrivals along the path; each node moves once each way in the window
{{POINT_MEASURES}}
    echo CT slew_ns=$slew_ns load_pf=$load_pf {{POINT_FIELDS}} half_period_ns=$&half_period_ns window_doublings=$&window_doublings
    destroy all
  end
end
.endc
.end
