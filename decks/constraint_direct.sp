{{CONSTRAINT}} of {{DATA}} on {{CELL}} at {{CORNER}}, direct runs
* ---------------------------------------------------------------------------
* constraint_direct.sp - setup or hold runs at given offsets
* ---------------------------------------------------------------------------
* cell {{CELL}}, {{DATA}} {{CONSTRAINT}} {{DATA_EDGE}}_constraint against {{CLOCK}}, held "{{WHEN}}"
* corner {{CORNER}}: {{SECTION}}, {{VDD}} V, {{TEMP}} C
* Run by hand in this folder: ngspice -b deck.sp
* offset_ns is the time from the clock's threshold crossing to the data
* edge's for hold, from the data edge's to the clock's for setup, as in
* constraint.sp, whose timeline this deck repeats at the search's settle
* time. Clock pulse 0 stores IQ = {{STORED_IQ}}, pulse 1 must capture {{CAPTURED_IQ}}. One run
* a listed offset and Q load, each printing one CT line; clk_q_ns is
* printed only where captured=1.

.lib "{{MODEL_LIB}}" {{SECTION}}
.include "{{NETLIST}}"
.temp {{TEMP}}

* Supplies and bulks
{{SUPPLY_SOURCES}}
* Held inputs
{{SIDE_SOURCES}}
* Clock and data: their waveforms are set per step by alter below
V{{CLOCK}} {{CLOCK}} 0 pwl(0 0 1n 0)
V{{DATA}} {{DATA}} 0 pwl(0 0 1n 0)

* Cell and ideal load; the cell's other outputs are left open: {{OPEN_OUTPUTS}}
{{INSTANCE}}
CLOAD {{OUTPUT}} 0 {{Q_LOAD_PF}}p

.control
* Thresholds in volts, and the share of a full-swing ramp at which an
* edge crosses the input threshold
let vdd = {{VDD}}
let input_rise_v = vdd * {{INPUT_THRESHOLD_PCT_RISE}} / 100
let input_fall_v = vdd * {{INPUT_THRESHOLD_PCT_FALL}} / 100
let output_rise_v = vdd * {{OUTPUT_THRESHOLD_PCT_RISE}} / 100
let output_fall_v = vdd * {{OUTPUT_THRESHOLD_PCT_FALL}} / 100
let input_rise_share = {{INPUT_THRESHOLD_PCT_RISE}} / 100
let input_fall_share = 1 - {{INPUT_THRESHOLD_PCT_FALL}} / 100
let slew_derate = {{SLEW_DERATE_FROM_LIBRARY}}
let rise_ramp_per_slew = slew_derate * 100 / ({{SLEW_UPPER_THRESHOLD_PCT_RISE}} - {{SLEW_LOWER_THRESHOLD_PCT_RISE}})
let fall_ramp_per_slew = slew_derate * 100 / ({{SLEW_UPPER_THRESHOLD_PCT_FALL}} - {{SLEW_LOWER_THRESHOLD_PCT_FALL}})

* Levels
let data_stored_v = {{DATA_STORED_V}}
let data_captured_v = {{DATA_CAPTURED_V}}
let q_captured_v = {{Q_CAPTURED_V}}
let is_hold = {{IS_HOLD}}

* First window's high end, the shortest lead_ns, and the time step of the
* search this deck checks
let window_high_ns = {{WINDOW_HIGH_NS}}
let q_load_pf = {{Q_LOAD_PF}}
let edge_start_ns = {{EDGE_START_NS}}
let half_period_base_ns = {{HALF_PERIOD_BASE_NS}}
let half_period_per_slew = {{HALF_PERIOD_PER_SLEW}}
let half_period_ns_per_pf = {{HALF_PERIOD_NS_PER_PF}}
let max_step_per_slew = {{MAX_STEP_PER_SLEW}}
let max_step_ps = {{MAX_STEP_PS}}
let window_doublings = {{WINDOW_DOUBLINGS}}

* Point
let clock_slew_ns = {{CLOCK_SLEW_NS}}
let data_slew_ns = {{DATA_SLEW_NS}}

* Runs: offset and the capacitor on Q, set entry by entry as the points
* of constraint.sp are, with one unused entry
let run_offsets_ns = vector({{RUN_SLOTS}})
let run_loads_pf = vector({{RUN_SLOTS}})
{{RUN_VALUES}}
* Ramps
let clock_rise_ramp_ns = clock_slew_ns * rise_ramp_per_slew
let clock_fall_ramp_ns = clock_slew_ns * fall_ramp_per_slew
let data_ramp_ns = data_slew_ns * {{DATA_EDGE}}_ramp_per_slew
let data_share = input_{{DATA_EDGE}}_share
let prepare_ramp_ns = data_slew_ns * {{PREPARE_EDGE}}_ramp_per_slew
let prepare_share = input_{{PREPARE_EDGE}}_share
let ramp_ns = clock_rise_ramp_ns
if clock_fall_ramp_ns gt ramp_ns
  let ramp_ns = clock_fall_ramp_ns
end

* Step: a share of the shortest ramp, capped
let step_ps = max_step_per_slew * 1000 * clock_rise_ramp_ns
if max_step_per_slew * 1000 * clock_fall_ramp_ns lt step_ps
  let step_ps = max_step_per_slew * 1000 * clock_fall_ramp_ns
end
if max_step_per_slew * 1000 * data_ramp_ns lt step_ps
  let step_ps = max_step_per_slew * 1000 * data_ramp_ns
end
if max_step_per_slew * 1000 * prepare_ramp_ns lt step_ps
  let step_ps = max_step_per_slew * 1000 * prepare_ramp_ns
end
if step_ps gt max_step_ps
  let step_ps = max_step_ps
end
let step_s = step_ps * 1e-12

foreach run {{RUNS}}
  let offset_ns = run_offsets_ns[$run]
  let load_pf = run_loads_pf[$run]
  alter CLOAD = load_pf * 1e-12

  * Timeline: pulse 0 high for a settle time, so that no data edge
  * comes near its rising edge, then pulse 1 crossing its threshold at
  * capture_s, lead_ns and the ramps after pulse 0 falls, as
  * constraint.sp places it at the same offset
  let lead_ns = abs(offset_ns)
  if lead_ns lt window_high_ns
    let lead_ns = window_high_ns
  end
  let settle_ns = (half_period_base_ns + half_period_per_slew * ramp_ns + half_period_ns_per_pf * q_load_pf) * 2^window_doublings
  let edge_start_s = edge_start_ns * 1e-9
  let pulse_0_fall_s = edge_start_s + (clock_rise_ramp_ns + settle_ns) * 1e-9
  let pulse_0_low_s = pulse_0_fall_s + clock_fall_ramp_ns * 1e-9
  let capture_s = pulse_0_low_s + (clock_rise_ramp_ns + lead_ns + data_ramp_ns + 2 * prepare_ramp_ns) * 1e-9
  let pulse_1_start_s = capture_s - clock_rise_ramp_ns * input_rise_share * 1e-9
  let settle_s = capture_s + settle_ns * 1e-9
  let tran_stop_s = (floor(settle_s / step_s) + 2) * step_s

  let clock = 0 * vector(14)
  let clock[2] = edge_start_s
  let clock[4] = edge_start_s + clock_rise_ramp_ns * 1e-9
  let clock[5] = vdd
  let clock[6] = pulse_0_fall_s
  let clock[7] = vdd
  let clock[8] = pulse_0_low_s
  let clock[10] = pulse_1_start_s
  let clock[12] = pulse_1_start_s + clock_rise_ramp_ns * 1e-9
  let clock[13] = vdd

  * Data: setup moves to the captured level offset_ns before capture;
  * hold moves there lead_ns ahead and away offset_ns after capture
  let data_cross_s = capture_s - offset_ns * 1e-9
  let prepare_start_s = capture_s - (lead_ns + data_ramp_ns + prepare_ramp_ns + prepare_ramp_ns * prepare_share) * 1e-9
  if is_hold eq 1
    let data_cross_s = capture_s + offset_ns * 1e-9
  end
  let data_start_s = data_cross_s - data_ramp_ns * data_share * 1e-9
  let data = 0 * vector(10)
  let data[1] = data_stored_v
  if is_hold eq 1
    let data[2] = prepare_start_s
    let data[3] = data_stored_v
    let data[4] = prepare_start_s + prepare_ramp_ns * 1e-9
    let data[5] = data_captured_v
    let data[6] = data_start_s
    let data[7] = data_captured_v
    let data[8] = data_start_s + data_ramp_ns * 1e-9
    let data[9] = data_stored_v
  else
    let data[2] = data_start_s
    let data[3] = data_stored_v
    let data[4] = data_start_s + data_ramp_ns * 1e-9
    let data[5] = data_captured_v
    let data[6] = data_start_s + data_ramp_ns * 1e-9 + step_s
    let data[7] = data_captured_v
    let data[8] = data_start_s + data_ramp_ns * 1e-9 + 2 * step_s
    let data[9] = data_captured_v
  end
  alter @V{{CLOCK}}[pwl] = clock
  alter @V{{DATA}}[pwl] = data
  tran $&step_s $&tran_stop_s 0 $&step_s

  * Capture by the level at the settle time, then clock to Q
  meas tran q_settle_v find v({{OUTPUT}}) at=$&settle_s
  if abs(q_settle_v - q_captured_v) lt vdd / 2
    meas tran clk_q TRIG v({{CLOCK}}) VAL=$&input_rise_v RISE=1 TD=$&pulse_1_start_s TARG v({{OUTPUT}}) VAL=$&output_{{Q_EDGE}}_v {{Q_EDGE}}=1 TD=$&pulse_1_start_s
    let clk_q_ns = clk_q * 1e9
    echo CT run=$run offset_ns=$&offset_ns load_pf=$&load_pf captured=1 clk_q_ns=$&clk_q_ns
  else
    echo CT run=$run offset_ns=$&offset_ns load_pf=$&load_pf captured=0
  end
  destroy all
end
.endc
.end
