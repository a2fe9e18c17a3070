Input capacitance of {{CELL}} pin {{PIN}} at {{CORNER}}
* ---------------------------------------------------------------------------
* input_cap.sp - input capacitance of one pin by bisection
* ---------------------------------------------------------------------------
* cell {{CELL}}, pin {{PIN}}, side inputs {{WHEN}}, {{SIDE_NOTE}}
* corner {{CORNER}}: {{SECTION}}, {{VDD}} V, {{TEMP}} C
* Run by hand in this folder: ngspice -b deck.sp
* The pin and an ideal capacitor CX are driven by the same ramp through the
* same source resistance. CX is sized by bisection until its 50% edge comes
* with the pin's, once for a rising and once for a falling input. Each step
* prints one CT line, with low_ff and high_ff the bracket before its decision.

.lib "{{MODEL_LIB}}" {{SECTION}}
.include "{{NETLIST}}"
.temp {{TEMP}}

* Supplies and bulks
{{SUPPLY_SOURCES}}
* Side inputs held at their levels
{{SIDE_SOURCES}}
* Cell branch: the ramp is set per edge by alter below
* Outputs left open: {{OPEN_OUTPUTS}}
VSRC_PIN src_pin 0 pwl(0 0 1n 0)
RSRC_PIN src_pin {{PIN}} {{SOURCE_RESISTANCE_OHM}}
{{INSTANCE}}

* Capacitor branch: the same ramp and resistance into CX alone
VSRC_CAP src_cap 0 pwl(0 0 1n 0)
RSRC_CAP src_cap cap_pin {{SOURCE_RESISTANCE_OHM}}
CX cap_pin 0 1f

.control
* Thresholds in volts, from the Liberty header's percentages
let vdd = {{VDD}}
let input_rise_v = vdd * {{INPUT_THRESHOLD_PCT_RISE}} / 100
let input_fall_v = vdd * {{INPUT_THRESHOLD_PCT_FALL}} / 100
let slew_derate = {{SLEW_DERATE_FROM_LIBRARY}}

* Full-swing ramps: a slew of {{SLEW_NS}} ns spans the lower-to-upper
* thresholds in slew * slew_derate
let slew_ns = {{SLEW_NS}}
let rise_ramp_ns = slew_ns * slew_derate * 100 / ({{SLEW_UPPER_THRESHOLD_PCT_RISE}} - {{SLEW_LOWER_THRESHOLD_PCT_RISE}})
let fall_ramp_ns = slew_ns * slew_derate * 100 / ({{SLEW_UPPER_THRESHOLD_PCT_FALL}} - {{SLEW_LOWER_THRESHOLD_PCT_FALL}})

* Search window in fF, resolution {{RESOLUTION_FF}} fF
let source_resistance_ohm = {{SOURCE_RESISTANCE_OHM}}
let window_low_ff = {{LOW_FF}}
let window_high_ff = {{HIGH_FF}}
let bisection_steps = {{BISECTION_STEPS}}

* Transient window: the edge starts at edge_start_ns, and each run ends
* settle_time_constants times R_src x high_ff after the ramp, with high_ff
* the bracket's upper bound at that step. The largest CX of the step then
* crosses 50%, and a pin below high_ff settles to 0.1% of its charge.
* The bracket shrinks, so later steps run shorter.
let edge_start_ns = 0.1
let settle_time_constants = 7

* Step: 1/200 of the ramp (0.83 ps at the 0.1 ns slew). A 0.01 fF change of
* CX moves its 50% time by R_src x 0.01 fF (0.1 ps at 10 kohm), less than a
* step. The measures interpolate between steps, and both branches share
* every time point, so equal capacitances give equal times.
let steps_per_ramp = 200

foreach edge_rise 1 0
  * Edge: levels, threshold, and the sign that makes the charge positive
  * (i(VSRC_PIN) is negative while the source charges the pin)
  if $edge_rise eq 1
    set edge = rise
    let ramp_ns = rise_ramp_ns
    let input_v = input_rise_v
    let start_v = 0
    let end_v = vdd
    let charge_sign = -1
  else
    set edge = fall
    let ramp_ns = fall_ramp_ns
    let input_v = input_fall_v
    let start_v = vdd
    let end_v = 0
    let charge_sign = 1
  end
  let step_s = ramp_ns * 1e-9 / steps_per_ramp
  let edge_start_s = edge_start_ns * 1e-9

  * Both sources get the same ramp
  let ramp = 0 * vector(6)
  let ramp[1] = start_v
  let ramp[2] = edge_start_s
  let ramp[3] = start_v
  let ramp[4] = edge_start_s + ramp_ns * 1e-9
  let ramp[5] = end_v
  alter @VSRC_PIN[pwl] = ramp
  alter @VSRC_CAP[pwl] = ramp

  * Bisection: step 0 at the low bound, step 1 at the high bound, then
  * bisection_steps midpoints
  let low_ff = window_low_ff
  let high_ff = window_high_ff
  let step = 0
  while step le bisection_steps + 1
    if step eq 0
      let cap_ff = low_ff
    else
      if step eq 1
        let cap_ff = high_ff
      else
        let cap_ff = (low_ff + high_ff) / 2
      end
    end
    alter CX = cap_ff * 1e-15
    let settle_ns = settle_time_constants * source_resistance_ohm * high_ff * 1e-6
    let stop_s = (edge_start_ns + ramp_ns + settle_ns) * 1e-9
    * One step past stop_s, so the charge integral ends inside the run
    let tran_stop_s = stop_s + step_s
    tran $&step_s $&tran_stop_s 0 $&step_s

    * Pin and capacitor 50% times after their sources' 50% crossing
    meas tran t_cell TRIG v(src_pin) VAL=$&input_v {$edge}=1 TARG v({{PIN}}) VAL=$&input_v {$edge}=1
    meas tran t_cap TRIG v(src_cap) VAL=$&input_v {$edge}=1 TARG v(cap_pin) VAL=$&input_v {$edge}=1
    * Charge drawn from the source over the edge, per volt of swing
    meas tran charge INTEG i(VSRC_PIN) FROM=$&edge_start_s TO=$&stop_s
    let t_cell_ps = t_cell * 1e12
    let t_cap_ps = t_cap * 1e12
    let charge_ff = charge_sign * charge / vdd * 1e15

    * echo keeps six significant digits, too few to follow the bracket
    * through many halvings, so each value is printed as a mantissa of up to
    * 11 digits and an exponent. The decision below uses the printed values,
    * which makes it the same one a reader of the CT line makes. Keep the
    * line short: ngspice has crashed on variables of some 550 characters.
    set printed = ""
    foreach name cap_ff t_cell_ps t_cap_ps charge_ff low_ff high_ff
      let value = $name
      set sign = ""
      let value_sign = 1
      if value lt 0
        set sign = "-"
        let value_sign = -1
      end

      * Mantissa and exponent, trailing zeros dropped
      let magnitude = abs(value)
      let exponent = 0
      let mantissa = 0
      if magnitude gt 0
        let exponent = floor(log10(magnitude)) - 10
        let mantissa = floor(magnitude / 10^exponent + 0.5)
        if mantissa ge 1e11
          let exponent = exponent + 1
          let mantissa = floor(magnitude / 10^exponent + 0.5)
        end
        while mantissa eq 10 * floor(mantissa / 10)
          let mantissa = mantissa / 10
          let exponent = exponent + 1
        end
      end

      * Digits: the low five are padded with zeros behind a high part
      let mantissa_high = floor(mantissa / 100000)
      let mantissa_low = mantissa - 100000 * mantissa_high
      set digits = "{$&mantissa_low}"
      if mantissa_high gt 0
        set zeros = ""
        let limit = 10000
        while limit gt mantissa_low and limit ge 10
          set zeros = "{$zeros}0"
          let limit = limit / 10
        end
        set digits = "{$&mantissa_high}{$zeros}{$&mantissa_low}"
      end
      set printed = "{$printed} {$name}={$sign}{$digits}e{$&exponent}"
      let {$name}_printed = value_sign * mantissa * 10^exponent
    end
    echo CT edge_rise=$edge_rise step=$&step{$printed}

    * A CX edge at or after the pin's lies on the high side
    if step ge 2
      if t_cap_ps_printed ge t_cell_ps_printed
        let high_ff = cap_ff
      else
        let low_ff = cap_ff
      end
    end
    let step = step + 1
    destroy all
  end
end
.endc
.end
