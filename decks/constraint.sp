{{CONSTRAINT}} of {{DATA}} on {{CELL}} at {{CORNER}}
* ---------------------------------------------------------------------------
* constraint.sp - setup or hold bisection of one flop pin
* ---------------------------------------------------------------------------
* cell {{CELL}}, {{DATA}} {{CONSTRAINT}} {{DATA_EDGE}}_constraint against {{CLOCK}}, held "{{WHEN}}"
* corner {{CORNER}}: {{SECTION}}, {{VDD}} V, {{TEMP}} C
* Run by hand in this folder: ngspice -b deck.sp
* offset_ns is the time from the clock's threshold crossing to the data
* edge's for hold, from the data edge's to the clock's for setup, so a
* larger offset always passes. Clock pulse 0 stores IQ = {{STORED_IQ}}, pulse 1
* must capture {{CAPTURED_IQ}}.
*
* Each point first finds its reference: CLK to Q half a data ramp beyond
* the window's high end must agree with CLK to Q one ramp further out
* within a tenth of the pushout percentage, or the pair moves out by a
* ramp. Every pair prints a reference line (try=0, 1, ...). Then each
* search prints one line a step (pushout=1 the pushout criterion,
* pushout=0 pass-fail). The first search of a point takes the Liberty's
* criterion, the second the other one. A search starts in the full window
* (start=0), in a bracket of +-bracket_half_ns around an earlier result
* (start=1), or, for the hold agreement, next to the first search's bound
* (start=2): below its failing offset where that step captured a late Q,
* above its passing offset where CLK to Q there is past the pushout limit.
* The window's ends must straddle the boundary. A bracket that does not
* gives way to the full window, and otherwise the end that does not is
* moved out by the window's width (window=0, 1, ...) and both ends run
* again. A new high end beyond the reference's takes a new reference
* first. Offsets are counted in whole units of the window over
* 2^bisection_steps (index, low_index and high_index, the bracket before
* the step's decision), which print exactly where six digits of a time
* would not. clk_q_ns is printed only where captured=1.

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
let q_stored_v = {{Q_STORED_V}}
let q_captured_v = {{Q_CAPTURED_V}}
let is_hold = {{IS_HOLD}}

* Search: the window widens by its own width, so each widening adds a
* bisection step
let window_low_base_ns = {{WINDOW_LOW_NS}}
let window_high_base_ns = {{WINDOW_HIGH_NS}}
let base_steps = {{BISECTION_STEPS}}
let max_window_widenings = {{MAX_WINDOW_WIDENINGS}}
let max_reference_moves = {{MAX_REFERENCE_MOVES}}
let pushout_pct = {{PUSHOUT_PCT}}
let first_pushout = {{FIRST_PUSHOUT}}
let bracket_half_ns = {{BRACKET_HALF_NS}}
let bracket_steps = {{BRACKET_STEPS}}
let flat_pct = pushout_pct / 10
let q_load_pf = {{Q_LOAD_PF}}

* Window and time step
let edge_start_ns = {{EDGE_START_NS}}
let half_period_base_ns = {{HALF_PERIOD_BASE_NS}}
let half_period_per_slew = {{HALF_PERIOD_PER_SLEW}}
let half_period_ns_per_pf = {{HALF_PERIOD_NS_PER_PF}}
let max_step_per_slew = {{MAX_STEP_PER_SLEW}}
let max_step_ps = {{MAX_STEP_PS}}
let settle_pct_of_vdd = {{SETTLE_PCT_OF_VDD}}
let max_window_doublings = {{MAX_WINDOW_DOUBLINGS}}

* Points: related_pin_transition, constrained_pin_transition, and the
* searches each point runs. second_searches is 0 (none), 1 (in full) or
* 2 (only where the agreement rule asks). A centre point is an earlier
* point whose result of the same search centres the bracket, -1 for the
* full window, -2 for this point's first result and -3 for the value in
* the centres list. The lists are set entry by entry, because ngspice 45
* overwrote a vector made by compose after the first transient and
* destroy all, and each holds one unused entry, because ngspice will not
* index a vector of one value.
let clock_slews_ns = vector({{POINT_SLOTS}})
let data_slews_ns = vector({{POINT_SLOTS}})
let second_searches = vector({{POINT_SLOTS}})
let first_centre_points = vector({{POINT_SLOTS}})
let first_centres_ns = vector({{POINT_SLOTS}})
let second_centre_points = vector({{POINT_SLOTS}})
let second_centres_ns = vector({{POINT_SLOTS}})
{{POINT_VALUES}}
* Results that centre later brackets
let first_results_ns = vector({{POINT_SLOTS}})
let first_found = 0 * vector({{POINT_SLOTS}})
let second_results_ns = vector({{POINT_SLOTS}})
let second_found = 0 * vector({{POINT_SLOTS}})

foreach point {{POINTS}}
  let clock_slew_ns = clock_slews_ns[$point]
  let data_slew_ns = data_slews_ns[$point]

  * Ramps: clock pulses, the measured data edge and, for hold, the edge
  * that sets up the captured level first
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
  let reference_margin_ns = data_ramp_ns / 2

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

  * State of the point. Every vector that outlives a run is made here,
  * before the run's transient, since one made after it goes with destroy
  * all. Phase 0 is the reference's near run, 1 its far run, 2 a search
  * step and 3 the point's end.
  let window_doublings = 0
  let pushout_limit_ns = 0
  let reference_high_ns = window_high_base_ns
  let reference_moves = 0
  let reference_try = -1
  let near_captured = 0
  let near_clk_q_ns = 0
  let flat = 0
  let difference_pct = 0
  let phase = 0
  let next_phase = 0
  let search = 0
  let begin = 0
  let search_pushout = first_pushout
  let run_second = 0
  let start = 0
  let centre_point = -1
  let centre_ns = 0
  let window = 0
  let widenings = 0
  let moved = 0
  let window_low_ns = window_low_base_ns
  let window_high_ns = window_high_base_ns
  let window_steps = base_steps
  let width_ns = 0
  let bisection_steps = base_steps
  let top_index = 2^base_steps
  let offset_unit_ns = 0
  let step = 0
  let last_step = 1
  let index = 0
  let low_index = 0
  let high_index = 0
  let low_passed = 0
  let failing_captured = 0
  let passing_clk_q_ns = 0
  let first_passing_ns = 0
  let first_failing_ns = 0
  let first_failing_captured = 0
  let first_passing_clk_q_ns = 0
  let offset_ns = 0
  let lead_ns = 0
  while phase lt 3
    let next_phase = phase

    * Offset of this run
    if phase eq 0
      let offset_ns = reference_high_ns + reference_margin_ns + reference_moves * data_ramp_ns
    end
    if phase eq 1
      let offset_ns = reference_high_ns + reference_margin_ns + (reference_moves + 1) * data_ramp_ns
    end
    if phase eq 2
      let bisection_steps = window_steps
      let top_index = 2^bisection_steps
      let offset_unit_ns = (window_high_ns - window_low_ns) / top_index
      if step eq 0
        let index = 0
        let low_index = 0
        let high_index = top_index
      end
      if step eq 1
        let index = top_index
      end
      if step gt 1
        let index = (low_index + high_index) / 2
      end
      let offset_ns = window_low_ns + index * offset_unit_ns
    end

    * Timeline: pulse 0 high for a settle time, so that no data edge
    * comes near its rising edge, then pulse 1 crossing its threshold at
    * capture_s, lead_ns and the ramps after pulse 0 falls. lead_ns is the
    * first window's high end or the offset, whichever is larger, so no
    * data edge starts before pulse 0 falls and the clock's low phase
    * never shortens below the first window's.
    let lead_ns = abs(offset_ns)
    if lead_ns lt window_high_base_ns
      let lead_ns = window_high_base_ns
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

    * Capture: a level test at the settle time, which always gives a value
    meas tran q_stored_end_v find v({{OUTPUT}}) at=$&pulse_1_start_s
    meas tran q_settle_v find v({{OUTPUT}}) at=$&settle_s
    let captured = 0
    if abs(q_settle_v - q_captured_v) lt vdd / 2
      let captured = 1
    end

    * Clock to Q, only where Q took the captured level
    let passed = captured
    if captured eq 1
      meas tran clk_q TRIG v({{CLOCK}}) VAL=$&input_rise_v RISE=1 TD=$&pulse_1_start_s TARG v({{OUTPUT}}) VAL=$&output_{{Q_EDGE}}_v {{Q_EDGE}}=1 TD=$&pulse_1_start_s
      let clk_q_ns = clk_q * 1e9
      if phase eq 2
        if search_pushout eq 1
          if clk_q_ns gt pushout_limit_ns
            let passed = 0
          end
        end
      end
    end

    * Reference, near run: settled on both rails, or run again with the
    * settle time doubled
    if phase eq 0
      let settle_pct = 100 * abs(q_settle_v - q_captured_v) / vdd
      if 100 * abs(q_stored_end_v - q_stored_v) / vdd gt settle_pct
        let settle_pct = 100 * abs(q_stored_end_v - q_stored_v) / vdd
      end
      if settle_pct le settle_pct_of_vdd
        let next_phase = 1
      else
        if window_doublings ge max_window_doublings
          let next_phase = 1
          echo Error: {{OUTPUT}} not settled at clock_slew_ns=$&clock_slew_ns data_slew_ns=$&data_slew_ns: $&settle_pct % of vdd from its rail after $&window_doublings doublings
        else
          let window_doublings = window_doublings + 1
        end
      end
      let near_captured = captured
      if captured eq 1
        let near_clk_q_ns = clk_q_ns
      end
    end

    * Reference, far run: flat within a tenth of the pushout percentage,
    * or the pair moves out by a ramp
    if phase eq 1
      let reference_try = reference_try + 1
      let flat = 0
      let far_offset_ns = offset_ns
      let near_offset_ns = reference_high_ns + reference_margin_ns + reference_moves * data_ramp_ns
      if near_captured eq 1
        if captured eq 1
          let difference_pct = 100 * abs(clk_q_ns - near_clk_q_ns) / near_clk_q_ns
          if difference_pct le flat_pct
            let flat = 1
          end
        end
      end
      if flat eq 1
        let pushout_limit_ns = near_clk_q_ns * (1 + pushout_pct / 100)
        echo CT point=$point reference=1 try=$&reference_try window_high_ns=$&reference_high_ns moves=$&reference_moves clock_slew_ns=$&clock_slew_ns data_slew_ns=$&data_slew_ns data_ramp_ns=$&data_ramp_ns offset_ns=$&near_offset_ns captured=1 clk_q_ns=$&near_clk_q_ns far_offset_ns=$&far_offset_ns far_captured=1 far_clk_q_ns=$&clk_q_ns flat=1 pushout_limit_ns=$&pushout_limit_ns settle_ns=$&settle_ns window_doublings=$&window_doublings step_ps=$&step_ps
        let next_phase = 2
        if search eq 0
          let begin = 1
        end
      else
        if near_captured eq 1
          if captured eq 1
            echo CT point=$point reference=1 try=$&reference_try window_high_ns=$&reference_high_ns moves=$&reference_moves clock_slew_ns=$&clock_slew_ns data_slew_ns=$&data_slew_ns data_ramp_ns=$&data_ramp_ns offset_ns=$&near_offset_ns captured=1 clk_q_ns=$&near_clk_q_ns far_offset_ns=$&far_offset_ns far_captured=1 far_clk_q_ns=$&clk_q_ns flat=0 settle_ns=$&settle_ns window_doublings=$&window_doublings step_ps=$&step_ps
          else
            echo CT point=$point reference=1 try=$&reference_try window_high_ns=$&reference_high_ns moves=$&reference_moves clock_slew_ns=$&clock_slew_ns data_slew_ns=$&data_slew_ns data_ramp_ns=$&data_ramp_ns offset_ns=$&near_offset_ns captured=1 clk_q_ns=$&near_clk_q_ns far_offset_ns=$&far_offset_ns far_captured=0 flat=0 settle_ns=$&settle_ns window_doublings=$&window_doublings step_ps=$&step_ps
          end
        else
          if captured eq 1
            echo CT point=$point reference=1 try=$&reference_try window_high_ns=$&reference_high_ns moves=$&reference_moves clock_slew_ns=$&clock_slew_ns data_slew_ns=$&data_slew_ns data_ramp_ns=$&data_ramp_ns offset_ns=$&near_offset_ns captured=0 far_offset_ns=$&far_offset_ns far_captured=1 far_clk_q_ns=$&clk_q_ns flat=0 settle_ns=$&settle_ns window_doublings=$&window_doublings step_ps=$&step_ps
          else
            echo CT point=$point reference=1 try=$&reference_try window_high_ns=$&reference_high_ns moves=$&reference_moves clock_slew_ns=$&clock_slew_ns data_slew_ns=$&data_slew_ns data_ramp_ns=$&data_ramp_ns offset_ns=$&near_offset_ns captured=0 far_offset_ns=$&far_offset_ns far_captured=0 flat=0 settle_ns=$&settle_ns window_doublings=$&window_doublings step_ps=$&step_ps
          end
        end
        if reference_moves lt max_reference_moves
          let reference_moves = reference_moves + 1
          let next_phase = 0
        else
          echo Error: no flat reference at clock_slew_ns=$&clock_slew_ns data_slew_ns=$&data_slew_ns after $&reference_moves moves
          let next_phase = 3
        end
      end
    end

    * Search step: print, then move the bracket or the window
    if phase eq 2
      let pushout = search_pushout
      if captured eq 1
        echo CT point=$point pushout=$&pushout start=$&start window=$&window window_low_ns=$&window_low_ns window_high_ns=$&window_high_ns reference_try=$&reference_try step=$&step index=$&index low_index=$&low_index high_index=$&high_index offset_ns=$&offset_ns captured=1 clk_q_ns=$&clk_q_ns passed=$&passed
      else
        echo CT point=$point pushout=$&pushout start=$&start window=$&window window_low_ns=$&window_low_ns window_high_ns=$&window_high_ns reference_try=$&reference_try step=$&step index=$&index low_index=$&low_index high_index=$&high_index offset_ns=$&offset_ns captured=0 passed=0
      end
      if step eq 0
        let low_passed = passed
        let failing_captured = captured
      end

      * Ends: straddling, or the bracket gives way to the full window, or
      * widened at the end that does not, or the search stops here and
      * its reader fails it
      if step eq 1
        if passed eq 1
          let passing_clk_q_ns = clk_q_ns
        end
        if low_passed eq 0
          if passed eq 1
            let last_step = bisection_steps + 1
          end
        end
        if low_passed eq passed
          let moved = 0
          if start eq 1
            if window eq 0
              let window_low_ns = window_low_base_ns
              let window_high_ns = window_high_base_ns
              let window_steps = base_steps
              let moved = 1
            end
          end
          if moved eq 0
            if widenings lt max_window_widenings
              let width_ns = window_high_ns - window_low_ns
              if passed eq 1
                let window_low_ns = window_low_ns - width_ns
              else
                let window_high_ns = window_high_ns + width_ns
              end
              let window_steps = window_steps + 1
              let widenings = widenings + 1
              let moved = 1
            end
          end
          if moved eq 1
            if window_high_ns gt reference_high_ns
              let reference_high_ns = window_high_ns
              let reference_moves = 0
              let next_phase = 0
            end
            let window = window + 1
            let step = -1
          end
        end
      end
      if step gt 1
        if passed eq 1
          let high_index = index
          let passing_clk_q_ns = clk_q_ns
        else
          let low_index = index
          let failing_captured = captured
        end
      end
      let step = step + 1

      * Search end: its bounds centre later brackets
      if step gt last_step
        if last_step gt 1
          if search eq 1
            let first_passing_ns = window_low_ns + high_index * offset_unit_ns
            let first_failing_ns = window_low_ns + low_index * offset_unit_ns
            let first_failing_captured = failing_captured
            let first_passing_clk_q_ns = passing_clk_q_ns
            let first_results_ns[$point] = first_passing_ns
            let first_found[$point] = 1
          else
            let second_results_ns[$point] = window_low_ns + high_index * offset_unit_ns
            let second_found[$point] = 1
          end
        end
        let begin = 1
      end
    end

    * Next search of the point. The second runs in full, or for the hold
    * agreement only where the first search's bound leaves the other
    * criterion open: a late but captured Q at the failing offset of a
    * pushout search, a CLK to Q past the limit at the passing offset of a
    * pass-fail search.
    if begin eq 1
      let begin = 0
      let search = search + 1
      let run_second = 0
      if search eq 2
        if second_searches[$point] eq 1
          let run_second = 1
        end
        if second_searches[$point] eq 2
          if first_found[$point] eq 1
            if first_pushout eq 1
              if first_failing_captured eq 1
                let run_second = 2
              end
            else
              if first_passing_clk_q_ns gt pushout_limit_ns
                let run_second = 3
              end
            end
          end
        end
        if run_second eq 0
          let search = 3
        end
      end
      if search eq 3
        let next_phase = 3
      else
        let search_pushout = first_pushout
        let centre_point = first_centre_points[$point]
        let centre_ns = first_centres_ns[$point]
        if search eq 2
          let search_pushout = 1 - first_pushout
          let centre_point = second_centre_points[$point]
          let centre_ns = second_centres_ns[$point]
        end
        let start = 0
        if centre_point ge 0
          if search eq 1
            if first_found[centre_point] eq 1
              let start = 1
              let centre_ns = first_results_ns[centre_point]
            end
          else
            if second_found[centre_point] eq 1
              let start = 1
              let centre_ns = second_results_ns[centre_point]
            end
          end
        end
        if centre_point eq -2
          if first_found[$point] eq 1
            let start = 1
            let centre_ns = first_results_ns[$point]
          end
        end
        if centre_point eq -3
          let start = 1
        end
        let window_low_ns = window_low_base_ns
        let window_high_ns = window_high_base_ns
        let window_steps = base_steps
        if start eq 1
          let window_low_ns = centre_ns - bracket_half_ns
          let window_high_ns = centre_ns + bracket_half_ns
          let window_steps = bracket_steps
        end
        if run_second eq 2
          let start = 2
          let window_low_ns = first_failing_ns - 2 * bracket_half_ns
          let window_high_ns = first_failing_ns
          let window_steps = bracket_steps
        end
        if run_second eq 3
          let start = 2
          let window_low_ns = first_passing_ns
          let window_high_ns = first_passing_ns + 2 * bracket_half_ns
          let window_steps = bracket_steps
        end
        let window = 0
        let widenings = 0
        let step = 0
        let last_step = 1
        let next_phase = 2
        if window_high_ns gt reference_high_ns
          let reference_high_ns = window_high_ns
          let reference_moves = 0
          let next_phase = 0
        end
      end
    end
    let phase = next_phase
    destroy all
  end
end
.endc
.end
