/*
 * Written by celltiming.
 * command: liberty_writer_test LibertyWriter.FlopCaseFilesAreWriterOutput
 * tables: made up from slew and load, not measured
 */
library (celltiming_case_tt_025C_1v80) {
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
  default_operating_conditions : tt_025C_1v80;
  voltage_map (VGND, 0);
  voltage_map (VNB, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VPWR, 1.8);
  operating_conditions (tt_025C_1v80) {
    process : 1;
    voltage : 1.8;
    temperature : 25;
  }
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  lu_table_template (constraint_template_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  cell ("sky130_fd_sc_hd__edfxtp_1") {
    area : 25;
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "(D&DE) | (IQ&!DE)";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
    pin ("CLK") {
      direction : input;
      clock : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_transition : 1.5;
      capacitance : 0.0018;
      rise_capacitance : 0.0019;
      fall_capacitance : 0.0017;
    }
    pin ("D") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_transition : 1.5;
      capacitance : 0.0018;
      rise_capacitance : 0.0019;
      fall_capacitance : 0.0017;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.0627, 0.0725, 0.0925", \
                  "0.1852, 0.195, 0.215", \
                  "0.4352, 0.445, 0.465");
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.1028, 0.1175, 0.1475", \
                  "0.2253, 0.24, 0.27", \
                  "0.4753, 0.49, 0.52");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.0573, -0.0475, -0.0275", \
                  "0.0652, 0.075, 0.095", \
                  "0.3152, 0.325, 0.345");
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.0972, -0.0825, -0.0525", \
                  "0.0253, 0.04, 0.07", \
                  "0.2753, 0.29, 0.32");
        }
      }
    }
    pin ("DE") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_transition : 1.5;
      capacitance : 0.0018;
      rise_capacitance : 0.0019;
      fall_capacitance : 0.0017;
    }
    pin ("Q") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_transition : 1.5;
      function : "IQ";
      max_capacitance : 0.171214;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00132251, 0.00349805, 0.00925239, 0.0244727, 0.0647307, 0.171214");
          values ("0.3565, 0.36308008, 0.3804844, 0.42651912, 0.5482816, 0.8703456, 1.722212", \
                  "0.35976265, 0.36634273, 0.38374705, 0.42978177, 0.55154425, 0.87360825, 1.7254746", \
                  "0.36728322, 0.3738633, 0.39126763, 0.43730234, 0.55906482, 0.88112883, 1.7329952", \
                  "0.3846185, 0.39119858, 0.4086029, 0.45463762, 0.5764001, 0.8984641, 1.7503305", \
                  "0.42457775, 0.43115783, 0.44856215, 0.49459687, 0.61635935, 0.93842335, 1.7902897", \
                  "0.51668575, 0.52326583, 0.54067015, 0.58670487, 0.70846735, 1.0305313, 1.8823977", \
                  "0.729, 0.73558008, 0.7529844, 0.79901912, 0.9207816, 1.2428456, 2.094712");
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00132251, 0.00349805, 0.00925239, 0.0244727, 0.0647307, 0.171214");
          values ("0.028, 0.03704761, 0.06097855, 0.12427629, 0.2916997, 0.7345377, 1.905854", \
                  "0.03126265, 0.04031026, 0.0642412, 0.12753894, 0.29496235, 0.73780035, 1.9091167", \
                  "0.038783225, 0.047830835, 0.071761775, 0.13505951, 0.30248292, 0.74532093, 1.9166372", \
                  "0.0561185, 0.06516611, 0.08909705, 0.15239479, 0.3198182, 0.7626562, 1.9339725", \
                  "0.09607775, 0.10512536, 0.1290563, 0.19235404, 0.35977745, 0.80261545, 1.9739317", \
                  "0.18818575, 0.19723336, 0.2211643, 0.28446204, 0.45188545, 0.89472345, 2.0660397", \
                  "0.4005, 0.40954761, 0.43347855, 0.49677629, 0.6641997, 1.1070377, 2.278354");
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00132251, 0.00349805, 0.00925239, 0.0244727, 0.0647307, 0.171214");
          values ("0.1795, 0.18279004, 0.1914922, 0.21450956, 0.2753908, 0.4364228, 0.862356", \
                  "0.18276265, 0.18605269, 0.19475485, 0.21777221, 0.27865345, 0.43968545, 0.86561865", \
                  "0.19028323, 0.19357326, 0.20227543, 0.22529278, 0.28617402, 0.44720603, 0.87313923", \
                  "0.2076185, 0.21090854, 0.2196107, 0.24262806, 0.3035093, 0.4645413, 0.8904745", \
                  "0.24757775, 0.25086779, 0.25956995, 0.28258731, 0.34346855, 0.50450055, 0.93043375", \
                  "0.33968575, 0.34297579, 0.35167795, 0.37469531, 0.43557655, 0.59660855, 1.0225418", \
                  "0.552, 0.55529004, 0.5639922, 0.58700956, 0.6478908, 0.8089228, 1.234856");
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00132251, 0.00349805, 0.00925239, 0.0244727, 0.0647307, 0.171214");
          values ("0.0155, 0.02043506, 0.0334883, 0.06801434, 0.1593362, 0.4008842, 1.039784", \
                  "0.01876265, 0.02369771, 0.03675095, 0.07127699, 0.16259885, 0.40414685, 1.0430467", \
                  "0.026283225, 0.031218285, 0.044271525, 0.078797565, 0.17011942, 0.41166743, 1.0505672", \
                  "0.0436185, 0.04855356, 0.0616068, 0.09613284, 0.1874547, 0.4290027, 1.0679025", \
                  "0.08357775, 0.08851281, 0.10156605, 0.13609209, 0.22741395, 0.46896195, 1.1078618", \
                  "0.17568575, 0.18062081, 0.19367405, 0.22820009, 0.31952195, 0.56106995, 1.1999698", \
                  "0.388, 0.39293506, 0.4059883, 0.44051434, 0.5318362, 0.7733842, 1.412284");
        }
      }
    }
  }
}
