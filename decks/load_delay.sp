* ---------------------------------------------------------------------------
* load_delay.sp - load-delay sweep of one arc state
* ---------------------------------------------------------------------------
* cell {{CELL}}, arc {{RELATED}} -> {{OUTPUT}} {{SENSE}}, when "{{WHEN}}"
* corner {{CORNER}}: {{SECTION}}, {{VDD}} V, {{TEMP}} C
* Run by hand in this folder: ngspice -b deck.sp
* Prints one CT line per slew and load (slew_ns is the Liberty index_1
* value, load_pf index_2, half_period_ns the window used), and an Error line
* for a point that has not settled after the last window doubling.

.lib "{{MODEL_LIB}}" {{SECTION}}
.include "{{NETLIST}}"
.temp {{TEMP}}

* Supplies and bulks
{{SUPPLY_SOURCES}}
* Side inputs held at their levels
{{SIDE_SOURCES}}
* Related input: its ramp is set per point by alter below
V{{RELATED}} {{RELATED}} 0 pwl(0 0 1n 0)

* Cell and ideal load; the cell's other outputs are left open: {{OPEN_OUTPUTS}}
{{INSTANCE}}
CLOAD {{OUTPUT}} 0 1f

.control
* Thresholds in volts, from the Liberty header's percentages
let vdd = {{VDD}}
let input_rise_v = vdd * {{INPUT_THRESHOLD_PCT_RISE}} / 100
let input_fall_v = vdd * {{INPUT_THRESHOLD_PCT_FALL}} / 100
let output_rise_v = vdd * {{OUTPUT_THRESHOLD_PCT_RISE}} / 100
let output_fall_v = vdd * {{OUTPUT_THRESHOLD_PCT_FALL}} / 100
let slew_lower_rise_v = vdd * {{SLEW_LOWER_THRESHOLD_PCT_RISE}} / 100
let slew_upper_rise_v = vdd * {{SLEW_UPPER_THRESHOLD_PCT_RISE}} / 100
let slew_lower_fall_v = vdd * {{SLEW_LOWER_THRESHOLD_PCT_FALL}} / 100
let slew_upper_fall_v = vdd * {{SLEW_UPPER_THRESHOLD_PCT_FALL}} / 100
let slew_derate = {{SLEW_DERATE_FROM_LIBRARY}}

* Full-swing ramp time per ns of table slew: a table slew s spans the
* lower-to-upper thresholds in s * slew_derate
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

    * Window: a point whose output has not settled by the end of a half
    * period is run again with the half period doubled, so the window
    * follows the cell and corner rather than the rule alone
    let window_doublings = 0
    let window_done = 0
    while window_done eq 0
      let half_period_ns = (half_period_base_ns + half_period_per_slew * ramp_ns + half_period_ns_per_pf * $load_pf) * 2^window_doublings
      let rise_start_s = edge_start_ns * 1e-9
      let fall_start_s = (edge_start_ns + half_period_ns) * 1e-9
      let stop_s = (edge_start_ns + 2 * half_period_ns) * 1e-9
      * One step past stop_s, so the settle check at stop_s lies inside the run
      let tran_stop_s = stop_s + step_s

      * The pwl vector is built with let, so its times keep full precision
      let ramp = 0 * vector(10)
      let ramp[2] = rise_start_s
      let ramp[4] = rise_start_s + rise_ramp_ns * 1e-9
      let ramp[5] = vdd
      let ramp[6] = fall_start_s
      let ramp[7] = vdd
      let ramp[8] = fall_start_s + fall_ramp_ns * 1e-9
      alter @V{{RELATED}}[pwl] = ramp
      alter CLOAD = $load_pf * 1e-12
      tran $&step_s $&tran_stop_s 0 $&step_s

      * Settle check: each half period ends within settle_pct_of_vdd of the rail
      meas tran on_rise_settle_v find v({{OUTPUT}}) at=$&fall_start_s
      meas tran on_fall_settle_v find v({{OUTPUT}}) at=$&stop_s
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
      echo Error: {{OUTPUT}} not settled at slew_ns=$slew_ns load_pf=$load_pf after input rise: $&on_rise_settle_pct % of vdd after $&window_doublings doublings
    end
    if on_fall_settle_pct gt settle_pct_of_vdd
      echo Error: {{OUTPUT}} not settled at slew_ns=$slew_ns load_pf=$load_pf after input fall: $&on_fall_settle_pct % of vdd after $&window_doublings doublings
    end

    * Input rise: output {{ON_RISE_EDGE}}
    meas tran on_rise_delay TRIG v({{RELATED}}) VAL=$&input_rise_v RISE=1 TARG v({{OUTPUT}}) VAL=$&output_{{ON_RISE_EDGE}}_v {{ON_RISE_EDGE}}=1
    meas tran on_rise_transition TRIG v({{OUTPUT}}) VAL=$&slew_{{ON_RISE_FROM}}_{{ON_RISE_EDGE}}_v {{ON_RISE_EDGE}}=1 TARG v({{OUTPUT}}) VAL=$&slew_{{ON_RISE_TO}}_{{ON_RISE_EDGE}}_v {{ON_RISE_EDGE}}=1

    * Input fall: output {{ON_FALL_EDGE}}
    meas tran on_fall_delay TRIG v({{RELATED}}) VAL=$&input_fall_v FALL=1 TARG v({{OUTPUT}}) VAL=$&output_{{ON_FALL_EDGE}}_v {{ON_FALL_EDGE}}=1
    meas tran on_fall_transition TRIG v({{OUTPUT}}) VAL=$&slew_{{ON_FALL_FROM}}_{{ON_FALL_EDGE}}_v {{ON_FALL_EDGE}}=1 TARG v({{OUTPUT}}) VAL=$&slew_{{ON_FALL_TO}}_{{ON_FALL_EDGE}}_v {{ON_FALL_EDGE}}=1

    * Liberty units: ns; transitions divided by slew_derate
    let {{ON_RISE_DELAY}}_ns = on_rise_delay * 1e9
    let {{ON_RISE_TRANSITION}}_ns = on_rise_transition * 1e9 / slew_derate
    let {{ON_FALL_DELAY}}_ns = on_fall_delay * 1e9
    let {{ON_FALL_TRANSITION}}_ns = on_fall_transition * 1e9 / slew_derate
    echo CT slew_ns=$slew_ns load_pf=$load_pf {{ON_RISE_DELAY}}_ns=$&{{ON_RISE_DELAY}}_ns {{ON_RISE_TRANSITION}}_ns=$&{{ON_RISE_TRANSITION}}_ns {{ON_FALL_DELAY}}_ns=$&{{ON_FALL_DELAY}}_ns {{ON_FALL_TRANSITION}}_ns=$&{{ON_FALL_TRANSITION}}_ns rise_ramp_ns=$&rise_ramp_ns fall_ramp_ns=$&fall_ramp_ns step_ps=$&step_ps half_period_ns=$&half_period_ns window_doublings=$&window_doublings
    destroy all
  end
end
.endc
.end
