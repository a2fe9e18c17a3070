/*
 * ---------------------------------------------------------------------------
 * cells.lib - made-up cells of the timed-path unit tests
 * ---------------------------------------------------------------------------
 * Pins, functions and timing groups only, without tables.
 */
library (ct_paths_check) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;

  /* Y = !((A1 & A2) | B1), an unconditional group per input and one per sensitising state */
  cell ("test_a21oi") {
    area : 7.5;
    pin ("A1") {
      direction : input;
      rise_capacitance : 0.0023;
      fall_capacitance : 0.0022;
    }
    pin ("A2") {
      direction : input;
      rise_capacitance : 0.0024;
      fall_capacitance : 0.0023;
    }
    pin ("B1") {
      direction : input;
      rise_capacitance : 0.0017;
      fall_capacitance : 0.0016;
    }
    pin ("Y") {
      direction : output;
      function : "(!A1&!B1)|(!A2&!B1)";
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
      }
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        when : "A2&!B1";
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        when : "A1&!B1";
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        when : "!A1&!A2";
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        when : "!A1&A2";
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        when : "A1&!A2";
      }
    }
  }

  /* X = A, a single unconditional group */
  cell ("test_buf") {
    area : 3.75;
    pin ("A") {
      direction : input;
      rise_capacitance : 0.0018;
      fall_capacitance : 0.0017;
    }
    pin ("X") {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
      }
    }
  }

  /* Half adder: SUM is non-unate, so only its conditional groups are written */
  cell ("test_ha") {
    area : 12.5;
    pin ("A") {
      direction : input;
      rise_capacitance : 0.0031;
      fall_capacitance : 0.0030;
    }
    pin ("B") {
      direction : input;
      rise_capacitance : 0.0029;
      fall_capacitance : 0.0028;
    }
    pin ("COUT") {
      direction : output;
      function : "A&B";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
      }
    }
    pin ("SUM") {
      direction : output;
      function : "(A&!B)|(!A&B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!B";
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "B";
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        when : "!A";
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        when : "A";
      }
    }
  }
}
