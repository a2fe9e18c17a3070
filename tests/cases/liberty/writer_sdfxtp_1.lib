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
  cell ("sky130_fd_sc_hd__sdfxtp_1") {
    area : 25;
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "(D&!SCE) | (SCD&SCE)";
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
    pin ("SCD") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_transition : 1.5;
      capacitance : 0.0018;
      rise_capacitance : 0.0019;
      fall_capacitance : 0.0017;
    }
    pin ("SCE") {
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
      max_capacitance : 0.162974;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131168, 0.00344101, 0.00902701, 0.0236811, 0.0621241, 0.162974");
          values ("0.3565, 0.36299344, 0.38002808, 0.42471608, 0.5419488, 0.8494928, 1.656292", \
                  "0.35976265, 0.36625609, 0.38329073, 0.42797873, 0.54521145, 0.85275545, 1.6595547", \
                  "0.36728322, 0.37377667, 0.3908113, 0.43549931, 0.55273202, 0.86027602, 1.6670752", \
                  "0.3846185, 0.39111194, 0.40814658, 0.45283458, 0.5700673, 0.8776113, 1.6844105", \
                  "0.42457775, 0.43107119, 0.44810583, 0.49279383, 0.61002655, 0.91757055, 1.7243698", \
                  "0.51668575, 0.52317919, 0.54021383, 0.58490183, 0.70213455, 1.0096785, 1.8164778", \
                  "0.729, 0.73549344, 0.75252808, 0.79721608, 0.9144488, 1.2219928, 2.028792");
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131168, 0.00344101, 0.00902701, 0.0236811, 0.0621241, 0.162974");
          values ("0.028, 0.03692848, 0.06035111, 0.12179711, 0.2829921, 0.7058651, 1.815214", \
                  "0.03126265, 0.04019113, 0.06361376, 0.12505976, 0.28625475, 0.70912775, 1.8184767", \
                  "0.038783225, 0.047711705, 0.071134335, 0.13258033, 0.29377533, 0.71664833, 1.8259972", \
                  "0.0561185, 0.06504698, 0.08846961, 0.14991561, 0.3111106, 0.7339836, 1.8433325", \
                  "0.09607775, 0.10500623, 0.12842886, 0.18987486, 0.35106985, 0.77394285, 1.8832918", \
                  "0.18818575, 0.19711423, 0.22053686, 0.28198286, 0.44317785, 0.86605085, 1.9753998", \
                  "0.4005, 0.40942848, 0.43285111, 0.49429711, 0.6554921, 1.0783651, 2.187714");
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131168, 0.00344101, 0.00902701, 0.0236811, 0.0621241, 0.162974");
          values ("0.1795, 0.18274672, 0.19126404, 0.21360804, 0.2722244, 0.4259964, 0.829396", \
                  "0.18276265, 0.18600937, 0.19452669, 0.21687069, 0.27548705, 0.42925905, 0.83265865", \
                  "0.19028323, 0.19352995, 0.20204727, 0.22439127, 0.28300762, 0.43677963, 0.84017922", \
                  "0.2076185, 0.21086522, 0.21938254, 0.24172654, 0.3003429, 0.4541149, 0.8575145", \
                  "0.24757775, 0.25082447, 0.25934179, 0.28168579, 0.34030215, 0.49407415, 0.89747375", \
                  "0.33968575, 0.34293247, 0.35144979, 0.37379379, 0.43241015, 0.58618215, 0.98958175", \
                  "0.552, 0.55524672, 0.56376404, 0.58610804, 0.6447244, 0.7984964, 1.201896");
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131168, 0.00344101, 0.00902701, 0.0236811, 0.0621241, 0.162974");
          values ("0.0155, 0.02037008, 0.03314606, 0.06666206, 0.1545866, 0.3852446, 0.990344", \
                  "0.01876265, 0.02363273, 0.03640871, 0.06992471, 0.15784925, 0.38850725, 0.99360665", \
                  "0.026283225, 0.031153305, 0.043929285, 0.077445285, 0.16536982, 0.39602782, 1.0011272", \
                  "0.0436185, 0.04848858, 0.06126456, 0.09478056, 0.1827051, 0.4133631, 1.0184625", \
                  "0.08357775, 0.08844783, 0.10122381, 0.13473981, 0.22266435, 0.45332235, 1.0584217", \
                  "0.17568575, 0.18055583, 0.19333181, 0.22684781, 0.31477235, 0.54543035, 1.1505298", \
                  "0.388, 0.39287008, 0.40564606, 0.43916206, 0.5270866, 0.7577446, 1.362844");
        }
      }
    }
  }
}
