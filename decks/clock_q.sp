Clock to Q of {{CELL}} at {{CORNER}}
* ---------------------------------------------------------------------------
* clock_q.sp - clock-to-Q sweep of one flop
* ---------------------------------------------------------------------------
* cell {{CELL}}, {{CLOCK}} -> {{OUTPUT}} rising_edge, data pin {{DATA}}, held "{{WHEN}}"
* corner {{CORNER}}: {{SECTION}}, {{VDD}} V, {{TEMP}} C
* Run by hand in this folder: ngspice -b deck.sp
* Three clock pulses a point: the first stores IQ = {{STORED_0}}, the second
* captures {{STORED_1}} and the third {{STORED_2}}. Prints one CT line per clock slew and
* load (slew_ns is the Liberty index_1 value, load_pf index_2,
* half_period_ns the window used), and an Error line for a point whose
* output has not settled after the last window doubling.

.lib "{{MODEL_LIB}}" {{SECTION}}
.include "{{NETLIST}}"
.temp {{TEMP}}

* Supplies and bulks
{{SUPPLY_SOURCES}}
* Held inputs
{{SIDE_SOURCES}}
* Clock and data: their waveforms are set per point by alter below
V{{CLOCK}} {{CLOCK}} 0 pwl(0 0 1n 0)
V{{DATA}} {{DATA}} 0 pwl(0 0 1n 0)

* Cell and ideal load; the cell's other outputs are left open: {{OPEN_OUTPUTS}}
{{INSTANCE}}
CLOAD {{OUTPUT}} 0 1f

.control
* Thresholds in volts, from the Liberty header's percentages
let vdd = {{VDD}}
let input_rise_v = vdd * {{INPUT_THRESHOLD_PCT_RISE}} / 100
let output_rise_v = vdd * {{OUTPUT_THRESHOLD_PCT_RISE}} / 100
let output_fall_v = vdd * {{OUTPUT_THRESHOLD_PCT_FALL}} / 100
let slew_lower_rise_v = vdd * {{SLEW_LOWER_THRESHOLD_PCT_RISE}} / 100
let slew_upper_rise_v = vdd * {{SLEW_UPPER_THRESHOLD_PCT_RISE}} / 100
let slew_lower_fall_v = vdd * {{SLEW_LOWER_THRESHOLD_PCT_FALL}} / 100
let slew_upper_fall_v = vdd * {{SLEW_UPPER_THRESHOLD_PCT_FALL}} / 100
let slew_derate = {{SLEW_DERATE_FROM_LIBRARY}}
let rise_ramp_per_slew = slew_derate * 100 / ({{SLEW_UPPER_THRESHOLD_PCT_RISE}} - {{SLEW_LOWER_THRESHOLD_PCT_RISE}})
let fall_ramp_per_slew = slew_derate * 100 / ({{SLEW_UPPER_THRESHOLD_PCT_FALL}} - {{SLEW_LOWER_THRESHOLD_PCT_FALL}})

* Data levels before each pulse, and the output rail after it
let data_0_v = {{DATA_0_V}}
let data_1_v = {{DATA_1_V}}
let data_2_v = {{DATA_2_V}}
let rail_0_v = {{RAIL_0_V}}
let rail_1_v = {{RAIL_1_V}}
let rail_2_v = {{RAIL_2_V}}

* The data pin moves with a 0.1 ns edge (Liberty slew) once the clock has
* fallen, so it is far from setup and hold of either clock edge
let data_ramp_ns = 0.1 * rise_ramp_per_slew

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
    * Clock ramps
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

    * Window: an unsettled point is run again with the half period doubled
    let window_doublings = 0
    let window_done = 0
    while window_done eq 0
      let half_period_ns = (half_period_base_ns + half_period_per_slew * ramp_ns + half_period_ns_per_pf * $load_pf) * 2^window_doublings
      let half_period_s = half_period_ns * 1e-9
      let edge_start_s = edge_start_ns * 1e-9
      let stop_s = edge_start_s + 6 * half_period_s
      * The run ends one to two steps past stop_s, on a whole number of steps
      * from zero: a stop a whole number of steps past the last corner of a
      * source was reached a rounding error short, and ngspice stopped there
      * with "timestep too small" (dfrtp_4 kit netlist, clear at 1.5 ns)
      let tran_stop_s = (floor(stop_s / step_s) + 2) * step_s

      * Clock: pulse k rises at edge_start + 2k half periods
      let clock = 0 * vector(26)
      let pulse = 0
      while pulse lt 3
        let rise_s = edge_start_s + 2 * pulse * half_period_s
        let fall_s = rise_s + half_period_s
        let at = 2 + 8 * pulse
        let clock[at] = rise_s
        let clock[at+2] = rise_s + rise_ramp_ns * 1e-9
        let clock[at+3] = vdd
        let clock[at+4] = fall_s
        let clock[at+5] = vdd
        let clock[at+6] = fall_s + fall_ramp_ns * 1e-9
        let pulse = pulse + 1
      end

      * Data: the level of pulse k + 1 once pulse k has fallen
      let data_1_s = edge_start_s + half_period_s + fall_ramp_ns * 1e-9
      let data_2_s = data_1_s + 2 * half_period_s
      let data = 0 * vector(10)
      let data[1] = data_0_v
      let data[2] = data_1_s
      let data[3] = data_0_v
      let data[4] = data_1_s + data_ramp_ns * 1e-9
      let data[5] = data_1_v
      let data[6] = data_2_s
      let data[7] = data_1_v
      let data[8] = data_2_s + data_ramp_ns * 1e-9
      let data[9] = data_2_v
      alter @V{{CLOCK}}[pwl] = clock
      alter @V{{DATA}}[pwl] = data
      alter CLOAD = $load_pf * 1e-12
      tran $&step_s $&tran_stop_s 0 $&step_s

      * Settle check: the output is at its rail before each next pulse
      let settle_0_s = edge_start_s + 2 * half_period_s
      let settle_1_s = edge_start_s + 4 * half_period_s
      meas tran settle_0_v find v({{OUTPUT}}) at=$&settle_0_s
      meas tran settle_1_v find v({{OUTPUT}}) at=$&settle_1_s
      meas tran settle_2_v find v({{OUTPUT}}) at=$&stop_s
      let settle_pct = 100 * abs(settle_0_v - rail_0_v) / vdd
      if 100 * abs(settle_1_v - rail_1_v) / vdd gt settle_pct
        let settle_pct = 100 * abs(settle_1_v - rail_1_v) / vdd
      end
      if 100 * abs(settle_2_v - rail_2_v) / vdd gt settle_pct
        let settle_pct = 100 * abs(settle_2_v - rail_2_v) / vdd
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
      echo Error: {{OUTPUT}} not settled at slew_ns=$slew_ns load_pf=$load_pf: $&settle_pct % of vdd from its rail after $&window_doublings doublings
    end

    * Pulses 1 and 2: each counts crossings from its own clock edge on
    let pulse_1_s = settle_0_s
    let pulse_2_s = settle_1_s
    meas tran pulse_1_delay TRIG v({{CLOCK}}) VAL=$&input_rise_v RISE=1 TD=$&pulse_1_s TARG v({{OUTPUT}}) VAL=$&output_{{EDGE_1}}_v {{EDGE_1}}=1 TD=$&pulse_1_s
    meas tran pulse_1_transition TRIG v({{OUTPUT}}) VAL=$&slew_{{FROM_1}}_{{EDGE_1}}_v {{EDGE_1}}=1 TD=$&pulse_1_s TARG v({{OUTPUT}}) VAL=$&slew_{{TO_1}}_{{EDGE_1}}_v {{EDGE_1}}=1 TD=$&pulse_1_s
    meas tran pulse_2_delay TRIG v({{CLOCK}}) VAL=$&input_rise_v RISE=1 TD=$&pulse_2_s TARG v({{OUTPUT}}) VAL=$&output_{{EDGE_2}}_v {{EDGE_2}}=1 TD=$&pulse_2_s
    meas tran pulse_2_transition TRIG v({{OUTPUT}}) VAL=$&slew_{{FROM_2}}_{{EDGE_2}}_v {{EDGE_2}}=1 TD=$&pulse_2_s TARG v({{OUTPUT}}) VAL=$&slew_{{TO_2}}_{{EDGE_2}}_v {{EDGE_2}}=1 TD=$&pulse_2_s

    * Liberty units: ns; transitions divided by slew_derate
    let {{DELAY_1}}_ns = pulse_1_delay * 1e9
    let {{TRANSITION_1}}_ns = pulse_1_transition * 1e9 / slew_derate
    let {{DELAY_2}}_ns = pulse_2_delay * 1e9
    let {{TRANSITION_2}}_ns = pulse_2_transition * 1e9 / slew_derate
    echo CT slew_ns=$slew_ns load_pf=$load_pf {{DELAY_1}}_ns=$&{{DELAY_1}}_ns {{TRANSITION_1}}_ns=$&{{TRANSITION_1}}_ns {{DELAY_2}}_ns=$&{{DELAY_2}}_ns {{TRANSITION_2}}_ns=$&{{TRANSITION_2}}_ns rise_ramp_ns=$&rise_ramp_ns fall_ramp_ns=$&fall_ramp_ns step_ps=$&step_ps half_period_ns=$&half_period_ns window_doublings=$&window_doublings
    destroy all
  end
end
.endc
.end
